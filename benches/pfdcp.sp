pfd and charge pump bench: refbuf, pfd, cp and lpf at f_REF = 100 MHz

.param skew=0
.param tedge=100p
.options method=trap

* supplies, one per block for the power figures
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
ven en 0 {vdd}

* reference pin and feedback clock, fb lags by skew
vrefs refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {5n-tedge} 10n)
rref refs ref 200
vfbs fbs 0 pulse(0 {vdd} {1n+skew} {tedge} {tedge} {5n-tedge} 10n)
rfb fbs fb 200

xrefbuf ref refi vdda vdda 0 refbuf
* logic clock entry and routing
clogic refi 0 20f

xpfd refi fb fbi up upb dn dnb 0 vddp 0 pfd
* monitor sampler, refi samples fbi, on the test supply
xmonitor refi fbi q vddt 0 sampler
* logic input
cq q 0 2f

* routing between pfd and cp
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f

* pump reference current, stands in for the pump mirror of vi
iref vddt ipump 10u
xcp up upb dn dnb ipump en vctrl vddc 0 cp
vq vctrl vlpf 0
xlpf vlpf 0 0 lpf
.ic v(vctrl)=0.95 v(vlpf)=0.95 v(xlpf.vz)=0.95

* static pumps for the DC currents, vctrl held by vhold
vhold h 0 0.95
iru vddt iu 10u
vau h hu 0
xcpu vddt 0 0 vddt iu vddt hu vddt 0 cp
ird vddt id 10u
vad h hd 0
xcpd 0 vddt vddt 0 id vddt hd vddt 0 cp
* en low with up or dn asserted
iro1 vddt io1 10u
vao1 h ho1 0
xcpo1 vddt 0 0 vddt io1 0 ho1 vddt 0 cp
iro2 vddt io2 10u
vao2 h ho2 0
xcpo2 0 vddt vddt 0 io2 0 ho2 vddt 0 cp

.control
set num_threads=1

* pump currents over the control window
dc vhold 0.7 1.2 0.05
let iup = -i(vau)
let idn = i(vad)
let mis = 200*abs(iup-idn)/(iup+idn)
let ioff = abs(i(vao1)) + abs(i(vao2))
meas dc iu070 find iup at=0.7 > /dev/null
meas dc iu095 find iup at=0.95 > /dev/null
meas dc iu120 find iup at=1.2 > /dev/null
meas dc id070 find idn at=0.7 > /dev/null
meas dc id095 find idn at=0.95 > /dev/null
meas dc id120 find idn at=1.2 > /dev/null
let misw = vecmax(mis)
let ioffw = vecmax(ioff)
let x = iu070*1e6
echo "iup_0p70_ua = $&x"
let x = iu095*1e6
echo "iup_0p95_ua = $&x"
let x = iu120*1e6
echo "iup_1p20_ua = $&x"
let x = id070*1e6
echo "idn_0p70_ua = $&x"
let x = id095*1e6
echo "idn_0p95_ua = $&x"
let x = id120*1e6
echo "idn_1p20_ua = $&x"
echo "mismatch_pct = $&misw"
let x = ioffw*1e9
echo "off_na = $&x"

* zero skew on the lpf
tran 1p 80n 0 10p
let vh = v(vdda)[0]/2
meas tran tdr trig v(ref) val=vh rise=1 td=60n targ v(refi) val=vh rise=1 td=60n > /dev/null
meas tran tdf trig v(fb) val=vh rise=1 td=60n targ v(fbi) val=vh rise=1 td=60n > /dev/null
meas tran wup trig v(up) val=vh rise=1 td=60n targ v(up) val=vh fall=1 td=60n > /dev/null
meas tran wdn trig v(dn) val=vh rise=1 td=60n targ v(dn) val=vh fall=1 td=60n > /dev/null
meas tran aur trig v(up) val=vh rise=1 td=60n targ v(upb) val=vh fall=1 td=60n > /dev/null
meas tran auf trig v(up) val=vh fall=1 td=60n targ v(upb) val=vh rise=1 td=60n > /dev/null
meas tran adr trig v(dn) val=vh rise=1 td=60n targ v(dnb) val=vh fall=1 td=60n > /dev/null
meas tran adf trig v(dn) val=vh fall=1 td=60n targ v(dnb) val=vh rise=1 td=60n > /dev/null
let x = tdr*1e12
echo "refbuf_delay_ps = $&x"
let x = tdf*1e12
echo "copy_delay_ps = $&x"
let x = (tdf-tdr)*1e12
echo "copy_mismatch_ps = $&x"
let x = wup*1e12
echo "up_width_ps = $&x"
let x = wdn*1e12
echo "dn_width_ps = $&x"
let x = aur*1e12
echo "up_align_rise_ps = $&x"
let x = auf*1e12
echo "up_align_fall_ps = $&x"
let x = adr*1e12
echo "dn_align_rise_ps = $&x"
let x = adf*1e12
echo "dn_align_fall_ps = $&x"

* ripple at f_REF, last four cycles
let vcos = v(vlpf)*cos(2*pi*1e8*time)
let vsin = v(vlpf)*sin(2*pi*1e8*time)
meas tran fc integ vcos from=40n to=80n > /dev/null
meas tran fs integ vsin from=40n to=80n > /dev/null
meas tran vmax max v(vlpf) from=60n to=70n > /dev/null
meas tran vmin min v(vlpf) from=60n to=70n > /dev/null
let x = 2/40n*sqrt(fc^2+fs^2)*1e3
echo "ripple_mv = $&x"
let x = (vmax-vmin)*1e3
echo "ripple_pp_mv = $&x"

* power over one cycle
meas tran ia avg i(vdda) from=60n to=70n > /dev/null
meas tran ip avg i(vddp) from=60n to=70n > /dev/null
meas tran ic avg i(vddc) from=60n to=70n > /dev/null
let pa = -ia*v(vdda)[0]*1e6
let pp = -ip*v(vdda)[0]*1e6
let pc = -ic*v(vdda)[0]*1e6
let x = pa+pp+pc
echo "refbuf_uw = $&pa"
echo "pfd_uw = $&pp"
echo "cp_uw = $&pc"
echo "power_uw = $&x"

* net charge per cycle against skew
meas tran q0 integ i(vq) from=59n to=69n > /dev/null
set q0s = "$&q0"
alterparam skew=30p
reset
tran 1p 70n 0 10p
meas tran qp integ i(vq) from=59n to=69n > /dev/null
set qps = "$&qp"
alterparam skew=-30p
reset
tran 1p 70n 0 10p
meas tran qm integ i(vq) from=59n to=69n > /dev/null
let q0v = $q0s
let qpv = $qps
let k = (qpv-qm)/60e-12
let x = -q0v/k*1e12
echo "offset_ps = $&x"
.endc
.end
