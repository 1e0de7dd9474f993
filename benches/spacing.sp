phase spacing: the vco and its eight loaded phase buffers at 800 MHz, one mismatch draw a run
* cells/essaline.sp must be included ahead of this deck for essaline_clock.
* band 4, which the search picks on the extracted vco at tt, and the vctrl that gives 800 MHz there
.param band=4 vc=0.918

vdd vdd 0 {vdd}
vc vctrl 0 {vc}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* vco on its own supply, so that vdd and vlane carry the clock side alone
vvco vddvco 0 {vdd}
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vddvco 0 vco
vpump ipump 0 {vdd/2}
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f

* buffers, divider (N = 8) and dummies with the top's wire loads
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 vdd 0 essaline_clock

* lane loads: four sampler loads and 50 fF of route on each phase, d low on two lanes and high on two
.include benches/lanes.sp
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 vlane 0 lanes

* Start from a snapshot of the settled cycle, taken 35.83 ns into a nominal
* 40 ns run at tt that itself started from the previous ring's snapshot. The
* phase buffers' coupled nodes (a) are held as well, because from the
* operating point they need about 60 ns to reach their bias. Their first
* inverter outputs (b) are held too, and the instant is one at which every b
* is within 69 mV of a rail. With b left to the operating point, a buffer
* whose b is mid-edge in the snapshot starts with the wrong charge on a
* through the gate-drain capacitance, and its spacings drift by up to 1 ps
* over tens of ns. With every b near a rail, no c, out or aux rests near
* mid-rail at the operating point, which at ff stalls the solver. At ss and
* ff the same snapshot leaves the spacings moving by about 0.5 ps over the
* record, inside the bench's 1 ps check. A snapshot for each corner would need
* .if on the supply, which makes ngspice fail on the kit's parameters.
* b0 is low, so the divider's clock is low at the operating point. With it
* high, the operating point takes over a thousand gmin steps, about as long as
* the cycles it saves.
.ic v(p0)=0.002 v(p1)=0.428 v(p2)=1.049 v(p3)=1.078 v(p4)=0.884 v(p5)=0.259 v(p6)=-0.026 v(p7)=-0.001
.ic v(xvco.vring)=1.115
.ic v(xclock.xph0.a)=1.296 v(xclock.xph1.a)=0.773 v(xclock.xph2.a)=0.518 v(xclock.xph3.a)=0.528
.ic v(xclock.xph4.a)=0.515 v(xclock.xph5.a)=0.859 v(xclock.xph6.a)=1.416 v(xclock.xph7.a)=1.456
.ic v(xclock.xph0.b)=0.023 v(xclock.xph1.b)=1.737 v(xclock.xph2.b)=1.780 v(xclock.xph3.b)=1.784
.ic v(xclock.xph4.b)=1.731 v(xclock.xph5.b)=0.066 v(xclock.xph6.b)=0.003 v(xclock.xph7.b)=0.004
.options method=trap
.end
