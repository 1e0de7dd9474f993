ring tuning point: the vco and its loaded phase buffers at one band and vctrl
* cells/essaline.sp must be included ahead of this deck for essaline_clock,
* so that the ring sees the top's wire loads, the divider and its dummies.
.param band=7 vc=0.95 start_v=1

vdd vdd 0 {vdd}
vc vctrl 0 {vc}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* vco on its own supply, so that i(vvco) is the converter and ring alone
vvco vddvco 0 {vdd}
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vddvco 0 vco
vpump ipump 0 {vdd/2}
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f
cw_band2 band2 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f

* buffers, divider and dummies as in the top, N = 8
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vpd pd 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pd vdd 0 essaline_clock

* lane loads: four sampler loads and 50 fF of route on each phase, d low on every lane
.include benches/lanes.sp
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane vlane vlane 0 lanes

* Start from a snapshot of the wanted cycle, with the stages 1/8 of a period
* apart, so the run reaches it within a cycle and not a slower mode that a
* ring with secondary inputs can also hold at low vring. vring
* and the outputs scale with start_v, which the read run sets to the ring's
* mean vring from a start-up run, so the start does not kick vpb.
.ic v(p0)=0 v(p4)={start_v} v(p1)={0.3*start_v} v(p5)={0.7*start_v} v(p2)={0.7*start_v} v(p6)={0.3*start_v}
+ v(p3)={start_v} v(p7)=0 v(xvco.vring)={start_v}

* The phase buffers' coupled nodes and first inverter outputs start as in the
* settled cycle (benches/settled_cycle.sp). Left to the operating point with
* the divider's power-down pull-downs in place, the run at ss went to ngspice's
* transient operating point and did not finish in 20 minutes.
.ic v(xclock.xph0.a)=1.4277 v(xclock.xph1.a)=1.2743 v(xclock.xph2.a)=0.7505 v(xclock.xph3.a)=0.4845
.ic v(xclock.xph4.a)=0.4972 v(xclock.xph5.a)=0.4848 v(xclock.xph6.a)=0.7909 v(xclock.xph7.a)=1.3813
.ic v(xclock.xph0.b)=0.0048 v(xclock.xph1.b)=0.0238 v(xclock.xph2.b)=1.7615 v(xclock.xph3.b)=1.7810
.ic v(xclock.xph4.b)=1.7832 v(xclock.xph5.b)=1.7003 v(xclock.xph6.b)=0.0993 v(xclock.xph7.b)=0.0040

* KLU finds the operating point with vring held where SPARSE needs gmin stepping.
.options method=trap klu
.end
