* sampler bench: monitor sampler with the divided clock 100 ps early and late
.options method=trap
.param skew=100p

vdd vdd 0 {vdd}

* 100 MHz reference and divided clock, 100 ps edges
* The divided clock repeats early, early, late, late against the reference
* every 40 ns, so each of the four transitions between decisions occurs.
vref ref 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vfb fb 0 pwl(0 0
+ {1.9n+100p-skew} 0 {2n+100p-skew} {vdd} {6.9n+100p-skew} {vdd} {7n+100p-skew} 0
+ {11.9n+100p-skew} 0 {12n+100p-skew} {vdd} {16.9n+100p-skew} {vdd} {17n+100p-skew} 0
+ {21.9n+100p+skew} 0 {22n+100p+skew} {vdd} {26.9n+100p+skew} {vdd} {27n+100p+skew} 0
+ {31.9n+100p+skew} 0 {32n+100p+skew} {vdd} {36.9n+100p+skew} {vdd} {37n+100p+skew} 0
+ 40n 0 r=0)
rref ref refs 200
rfb fb fbs 200

* Stand-in for refbuf and for its copy in pfd: two kit inverters each
xbr1n refb refs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbr1p refb refs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbr2n refi refb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbr2p refi refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbf1n fbb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf1p fbb fbs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbf2n fbi fbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbf2p fbi fbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_refb refb 0 1f
cw_fbb fbb 0 1f
cw_refi refi 0 5f
cw_fbi fbi 0 5f

xdut refi fbi q vdd 0 sampler

* q load: one kit inverter and wire
xqn qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_q q 0 5f

* hold test: 10 ns clock phases, d moving in the middle of each phase
vclkh clkh 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdh dh 0 pulse(0 {vdd} 7n 100p 100p 19.9n 40n)
xhold clkh dh qh vdd 0 sampler
cw_qh qh 0 5f

* clock input charge, from a source that drives only the clock pin
vclk clkc 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
xcap clkc 0 qc vdd 0 sampler

.control
set num_threads=1
tran 1p 202n 0 10p
let vsup = v(vdd)[0]
let vhalf = 0.5*vsup

* decisions
let cycles = 20
let wrong = 0
let late_wrong = 0
let droop = 0
let k = 0
while k lt cycles
  let tedge = 2n + k*10n
  let tmid = tedge + 5n
  let tlate = tedge + 9.7n
  let tstart = tedge + 1n
  let tstop = tedge + 10n
  let early = (k % 4) lt 2
  meas tran qmid find v(q) at=$&tmid
  meas tran qlate find v(q) at=$&tlate
  meas tran qmin min v(q) from=$&tstart to=$&tstop
  meas tran qmax max v(q) from=$&tstart to=$&tstop
  if early
    let wrong = wrong + (qmid lt 0.8*vsup)
    let late_wrong = late_wrong + (qlate lt 0.8*vsup)
    let d = vsup - qmin
  else
    let wrong = wrong + (qmid gt 0.2*vsup)
    let late_wrong = late_wrong + (qlate gt 0.2*vsup)
    let d = qmax
  end
  if d gt droop
    let droop = d
  end
  let k = k + 1
end

* hold test decisions, q = 0, 1, 0, 1 ... from the edge at 2 ns on
let hold_droop = 0
let k = 0
while k lt 10
  let tstart = 3n + k*20n
  let tstop = 22n + k*20n
  meas tran qhmin min v(qh) from=$&tstart to=$&tstop
  meas tran qhmax max v(qh) from=$&tstart to=$&tstop
  if k % 2
    let d = vsup - qhmin
  else
    let d = qhmax
  end
  if d gt hold_droop
    let hold_droop = d
  end
  let k = k + 1
end

* clock to q at the last late and early decisions
meas tran tckq_fall trig v(refi) val=$&vhalf rise=19 targ v(q) val=$&vhalf fall=last
meas tran tckq_rise trig v(refi) val=$&vhalf rise=17 targ v(q) val=$&vhalf rise=last

* buffer delays
meas tran tref trig v(ref) val=$&vhalf rise=1 targ v(refi) val=$&vhalf rise=1
meas tran tfbi trig v(fb) val=$&vhalf rise=1 targ v(fbi) val=$&vhalf rise=1

* clock pin charge over one rising edge
meas tran qclk integ i(vclk) from=0.9n to=1.5n
let clk_cap_ff = -qclk/vsup*1e15

let wrong_signs = wrong
let late_wrong_signs = late_wrong
let q_droop_mv = droop*1000
let hold_droop_mv = hold_droop*1000
let clk_to_q_fall_ps = tckq_fall*1e12
let clk_to_q_rise_ps = tckq_rise*1e12
let refbuf_delay_ps = tref*1e12
let buffer_skew_ps = (tfbi - tref)*1e12
print wrong_signs late_wrong_signs q_droop_mv hold_droop_mv clk_to_q_rise_ps clk_to_q_fall_ps clk_cap_ff refbuf_delay_ps buffer_skew_ps

* Bisect the skew at which the first decision changes sign, positive when fb
* must be early. Each trial reruns only the first reference edge.
set lower = -40e-12
set upper = 40e-12
repeat 8
  let early_try = ($lower + $upper)/2
  set early_try = "$&early_try"
  alterparam skew = $early_try
  reset
  tran 1p 6n 0 5p
  meas tran qfirst find v(q) at=6n
  if qfirst gt 0.5*v(vdd)[0]
    set upper = "$early_try"
  else
    set lower = "$early_try"
  end
end
let sign_offset_ps = ($lower + $upper)/2*1e12
print sign_offset_ps
.endc
.end
