* lock bench: the whole top on transistors with its lane loads and the logic's levels, the reference lined up at hold
.include ../cells/essaline.sp
.include lock_logic.sp
.include lock_loads.sp

* With closed = 1 preset is low and en high from the start, otherwise both
* change at release.
.param band=7 divide=8 vctrl0=0.9 vz0=0.9 closed=1 release=1
.param hold=40n runstop=200n lead=0 copy_fb=1 first_edge=3 second_edge=4
.param step_cycles=0 step_shift=0 period=10n

vdd vdd 0 {vdd}

* the logic's static levels through its output drivers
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
vpresetb presetb 0 pwl(0 {closed*vdd} {release} {closed*vdd} {release+100p} {vdd})
venb enb 0 pwl(0 {vdd-closed*vdd} {release} {vdd-closed*vdd} {release+100p} 0)
xpreset presetb preset vdd 0 lock_driver
xen enb en vdd 0 lock_driver
vpdb pdb 0 {vdd}
xpd pdb pd vdd 0 lock_driver
vpdphb pdphb 0 {vdd}
xpdph pdphb pdph vdd 0 lock_driver
vrefonb refonb 0 0
xrefon refonb refon vdd 0 lock_driver

* Reference. Until a quarter period before its first lined-up edge it copies
* fb (copy_fb = 1), so the detector sees matched edges while the ring
* settles, or it stays low (copy_fb = 0).
vrefpulse refpulse 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
vhandover handover 0 pwl(0 {vdd-copy_fb*vdd} 1 {vdd-copy_fb*vdd} 1.0000001 {vdd})
brefsource refsource 0 v = v(handover) < {vdd/2} ? v(fb) : v(refpulse)
rref refsource ref 200

xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en pd pdph refon vdd 0 essaline
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

.ic v(xpll.vctrl)={vctrl0} v(xpll.xcontrol.xlpf.vz)={vz0}
* The vco and its buffers start from the settled cycle of
* benches/settled_cycle.sp, here under the top's instance xpll. From a bare
* start with the divider's power-down pull-downs in place ngspice finds no
* operating point.
.ic v(xpll.p0)=-0.0010 v(xpll.p1)=0.0013 v(xpll.p2)=0.3827 v(xpll.p3)=1.0434 v(xpll.p4)=1.0798 v(xpll.p5)=0.8939 v(xpll.p6)=0.2694 v(xpll.p7)=-0.0283
.ic v(xpll.xvco.vring)=1.1140
.ic v(xpll.xclock.xph0.a)=1.4277 v(xpll.xclock.xph1.a)=1.2743 v(xpll.xclock.xph2.a)=0.7505 v(xpll.xclock.xph3.a)=0.4845
.ic v(xpll.xclock.xph4.a)=0.4972 v(xpll.xclock.xph5.a)=0.4848 v(xpll.xclock.xph6.a)=0.7909 v(xpll.xclock.xph7.a)=1.3813
.ic v(xpll.xclock.xph0.b)=0.0048 v(xpll.xclock.xph1.b)=0.0238 v(xpll.xclock.xph2.b)=1.7615 v(xpll.xclock.xph3.b)=1.7810
.ic v(xpll.xclock.xph4.b)=1.7832 v(xpll.xclock.xph5.b)=1.7003 v(xpll.xclock.xph6.b)=0.0993 v(xpll.xclock.xph7.b)=0.0040
* The detector starts reset, with both sides precharged. Left to the
* operating point it started with a pulse that kicked vctrl by 20 mV at ff
* and left C1 0.4 mV high.
.ic v(xpll.xcontrol.xpfd.au)={vdd} v(xpll.xcontrol.xpfd.ad)={vdd} v(xpll.xcontrol.xpfd.yu)={vdd} v(xpll.xcontrol.xpfd.yd)={vdd} v(xpll.xcontrol.xpfd.rst)=0
.options method=trap

.csparam level={vdd}
.csparam half={vdd/2}
.csparam hold={hold}
.csparam runstop={runstop}
.csparam lead={lead}
.csparam period={period}
.csparam copy_fb={copy_fb}
.csparam first_edge={first_edge}
.csparam second_edge={second_edge}
.csparam step_cycles={step_cycles}
.csparam step_shift={step_shift}
.control
set num_threads=1
stop when time = $&hold
tran 5p $&runstop 0 20p

* Line-up. The fb edge two periods after the last one is predicted from the
* period between rising edges first_edge and second_edge, and the reference
* leads it by lead.
meas tran lastfb when v(fb)=$&half rise=LAST
meas tran fbfirst when v(fb)=$&half rise=$&first_edge
meas tran fbsecond when v(fb)=$&half rise=$&second_edge
let lineup = lastfb + 2*(fbsecond - fbfirst) - lead - 50p
alter @vrefpulse[pulse] = [ 0 $&level $&lineup 100p 100p 4.9n 10n ]
if copy_fb > 0.5
  * both clocks are low a quarter period before the first lined-up edge
  let handover = lineup - period/4
  let handed = handover + 10p
  alter @vhandover[pwl] = [ 0 0 $&handover 0 $&handed $&level ]
end
delete all

* Phase step. From edge step_cycles on (the first lined-up edge being 0) the
* reference moves by step_shift, in the same run so that the ring keeps its
* phase.
if step_cycles > 0
  let steptime = lineup + (step_cycles - 0.25)*period
  let shifted = lineup + step_shift
  stop when time = $&steptime
  resume
  alter @vrefpulse[pulse] = [ 0 $&level $&shifted 100p 100p 4.9n 10n ]
  delete all
end
resume

write held.raw v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.vctrl) v(xpll.xcontrol.xlpf.vz) v(en) i(vdd)
rusage all
quit
.endc
.end
