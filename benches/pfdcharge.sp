pfd charge bench: refbuf, pfd, cp and lpf with fb 25 % slow and 50 % fast against a 100 MHz reference
.param fbperiod=13.3333333n
.param fbdelay=1.8333333n
.param tedge=100p
.options method=trap

vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
ven en 0 {vdd}

* reference pin and feedback clock
* At 75 and 150 MHz the fb edges fall at three phases of the reference, 3.33 ns
* apart. The two values of fbdelay place them at six phases spread evenly over
* the period, the nearest 0.83 ns from a reference edge.
vrefs refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {5n-tedge} 10n)
rref refs ref 200
vfbs fbs 0 pulse(0 {vdd} {fbdelay} {tedge} {tedge} {fbperiod/2-tedge} {fbperiod})
rfb fbs fb 200

xrefbuf ref refi vdda vdda 0 refbuf
* logic clock entry and routing
clogic refi 0 20f

xpfd refi fb fbi up upb dn dnb 0 vddp 0 pfd
xmonitor refi fbi q vddt 0 sampler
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

* static pumps at the starting vctrl, for the ideal detector's current
vhold h 0 0.95
iru vddt iu 10u
vau h hu 0
xcpu vddt 0 0 vddt iu vddt hu vddt 0 cp
ird vddt id 10u
vad h hd 0
xcpd 0 vddt vddt 0 id vddt hd vddt 0 cp

.control
set num_threads=1

tran 2p 80n 0 10p
write pfdcharge_slow_a.raw v(ref) v(fb) v(up) v(dn) v(vctrl) i(vq) i(vau) i(vad)

alterparam fbdelay=3.5n
reset
tran 2p 80n 0 10p
write pfdcharge_slow_b.raw v(ref) v(fb) v(up) v(dn) v(vctrl) i(vq) i(vau) i(vad)

alterparam fbperiod=6.66666667n
alterparam fbdelay=1.8333333n
reset
tran 2p 80n 0 10p
write pfdcharge_fast_a.raw v(ref) v(fb) v(up) v(dn) v(vctrl) i(vq) i(vau) i(vad)

alterparam fbdelay=3.5n
reset
tran 2p 80n 0 10p
write pfdcharge_fast_b.raw v(ref) v(fb) v(up) v(dn) v(vctrl) i(vq) i(vau) i(vad)
.endc
.end
