* agreement bench: the whole loop on transistors in lock, then a 1 % step in the reference frequency
* Parameters from the bench, with no defaults here because a later .param would override the bench's:
* band, divide, vc (vctrl and C1 at the start), hold, settle_edge (the first of the two fb edges
* that give the period), balance_gain (reference period over R1 and the pump current), trim_cycles,
* lock_cycles, period, step_period and record (after the step).
.csparam hold={hold}
.csparam settle_edge={settle_edge}
.csparam balance_gain={balance_gain}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam lock_span={lock_cycles*period}
.csparam trim_span={trim_cycles*period}
.csparam period={period}
.csparam step_period={step_period}
.csparam step_width={step_period/2-100p}
.csparam record={record}
.csparam stop={hold+(trim_cycles+lock_cycles+4)*period+record}

vdd vdd 0 {vdd}
.include ../cells/essaline.sp
.include lock_logic.sp
.include lock_loads.sp

* The logic's locked outputs are static, each through an output driver as in the lock bench.
vband2b band2b 0 {vdd*(1-floor(band/4))}
vband1b band1b 0 {vdd*(1-floor(band/2)+2*floor(band/4))}
vband0b band0b 0 {vdd*(1-band+2*floor(band/2))}
vn3b n3b 0 {vdd*(1-floor(divide/8))}
vn2b n2b 0 {vdd*(1-floor(divide/4)+2*floor(divide/8))}
vn1b n1b 0 {vdd*(1-floor(divide/2)+2*floor(divide/4))}
vn0b n0b 0 {vdd*(1-divide+2*floor(divide/2))}
xband2 band2b band2 vdd 0 lock_driver
xband1 band1b band1 vdd 0 lock_driver
xband0 band0b band0 vdd 0 lock_driver
xn3 n3b n3 vdd 0 lock_driver
xn2 n2b n2 vdd 0 lock_driver
xn1 n1b n1 vdd 0 lock_driver
xn0 n0b n0 vdd 0 lock_driver

* Preset and pd low and the pump enabled from the start, as the logic holds them in lock.
vpresetb presetb 0 {vdd}
venb enb 0 0
xpreset presetb preset vdd 0 lock_driver
xen enb en vdd 0 lock_driver
vpdb pdb 0 {vdd}
xpd pdb pd vdd 0 lock_driver
vpdphb pdphb 0 {vdd}
xpdph pdphb pdph vdd 0 lock_driver
vrefonb refonb 0 0
xrefon refonb refon vdd 0 lock_driver

* reference
* Until a quarter period before the first lined-up edge the reference copies fb, so the
* detector sees matched edges while the ring comes up. The control block then lines the
* pulse source up on fb and hands over to it.
vrefpulse refpulse 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
vhandover handover 0 pwl(0 0 1 0 1.0000001 {vdd})
brefsource refsource 0 v = v(handover) < {vdd/2} ? v(fb) : v(refpulse)
rref refsource ref 200

* loop and lane loads
xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en pd pdph refon vdd 0 essaline
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

* The vco and its buffers start from the settled cycle of
* benches/settled_cycle.sp, as in the tuning runs, here under the top's
* instance xpll, so the ring settles as fast and ngspice finds an operating
* point with the divider's power-down pull-downs in place.
.ic v(xpll.vctrl)={vc} v(xpll.xcontrol.xlpf.vz)={vc}
.ic v(xpll.p0)=-0.0010 v(xpll.p1)=0.0013 v(xpll.p2)=0.3827 v(xpll.p3)=1.0434 v(xpll.p4)=1.0798 v(xpll.p5)=0.8939 v(xpll.p6)=0.2694 v(xpll.p7)=-0.0283
.ic v(xpll.xvco.vring)=1.1140
.ic v(xpll.xclock.xph0.a)=1.4277 v(xpll.xclock.xph1.a)=1.2743 v(xpll.xclock.xph2.a)=0.7505 v(xpll.xclock.xph3.a)=0.4845
.ic v(xpll.xclock.xph4.a)=0.4972 v(xpll.xclock.xph5.a)=0.4848 v(xpll.xclock.xph6.a)=0.7909 v(xpll.xclock.xph7.a)=1.3813
.ic v(xpll.xclock.xph0.b)=0.0048 v(xpll.xclock.xph1.b)=0.0238 v(xpll.xclock.xph2.b)=1.7615 v(xpll.xclock.xph3.b)=1.7810
.ic v(xpll.xclock.xph4.b)=1.7832 v(xpll.xclock.xph5.b)=1.7003 v(xpll.xclock.xph6.b)=0.0993 v(xpll.xclock.xph7.b)=0.0040
.options method=trap

.control
set num_threads=1

* line-up on the next fb edge but one, predicted from the period once the ring has come up
stop when time = $&hold
tran 5p $&stop 0 20p
meas tran lastfb when v(fb)=$&half rise=LAST
meas tran settledfb when v(fb)=$&half rise=$&settle_edge
let settled_next = settle_edge + 1
meas tran nextfb when v(fb)=$&half rise=$&settled_next
* The pump's net current while the reference copies fb shows across R1. The reference is
* lined up later than fb by the lag at which that current would balance.
let across_r1 = v(xpll.vctrl) - v(xpll.xcontrol.xlpf.vz)
meas tran copy_offset avg across_r1 from=$&settledfb to=$&nextfb
let balance = copy_offset * balance_gain
echo "balance = $&balance"
* the pulse source's edge crosses half way 50 ps after its start
let lineup = lastfb + 2*(nextfb - settledfb) - 50p + balance
let handover = lineup - 2.5n
let handed = handover + 10p
alter @vrefpulse[pulse] = [ 0 $&supply $&lineup 100p 100p 4.9n 10n ]
alter @vhandover[pwl] = [ 0 0 $&handover 0 $&handed $&supply ]
delete all

* The reference's own edges reach the detector a little apart from the copies of fb, so the
* net current is read again over the last trim cycle. The next edge is placed ahead of fb's
* predicted edge by the advance the reference had over that cycle, plus the advance that balances it.
let trimstop = lineup + trim_span + 6n
stop when time = $&trimstop
resume
let across_r1 = v(xpll.vctrl) - v(xpll.xcontrol.xlpf.vz)
let trim_from = lineup + trim_span - period
let trim_to = lineup + trim_span
meas tran trim_offset avg across_r1 from=$&trim_from to=$&trim_to
let trim = trim_offset * balance_gain
echo "trim = $&trim"
let before_from = trim_from - 2.5n
let before_to = trim_to - 2.5n
meas tran ref_from when v(ref)=$&half rise=1 td=$&before_from
meas tran fb_from when v(fb)=$&half rise=1 td=$&before_from
meas tran fb_to when v(fb)=$&half rise=1 td=$&before_to
let fb_next = 2*fb_to - fb_from
let lead = ref_from - fb_from + trim
echo "lead = $&lead"
* the pulse source's start to its edge at the reference pin
let source_delay = ref_from - trim_from
let lineup = fb_next + lead - source_delay
echo "lineup = $&lineup"
alter @vrefpulse[pulse] = [ 0 $&supply $&lineup 100p 100p 4.9n 10n ]
delete all

* step: stop in the low half of the last long period, then move the next edge and the period
let stepstop = lineup + lock_span + 6n
stop when time = $&stepstop
resume
let stepedge = lineup + lock_span + step_period
alter @vrefpulse[pulse] = [ 0 $&supply $&stepedge 100p 100p $&step_width $&step_period ]
delete all
let recordstop = lineup + lock_span + record
stop when time = $&recordstop
resume

write agree_step.raw v(ref) v(fb) v(xpll.vctrl) v(xpll.xcontrol.xlpf.vz)
rusage all
quit
.endc
