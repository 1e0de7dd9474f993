phase spacing: the vco and its eight loaded phase buffers at 800 MHz, one mismatch draw a run
* cells/essaline.sp must be included ahead of this deck for essaline_clock.
* band 5, which the search picks on the extracted vco at tt, and the vctrl that gives 800 MHz there
.param band=5 vc=0.910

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

* Start from a snapshot of the settled cycle, taken 12.52 ns into a nominal
* 14 ns run at tt that started from a snapshot of a nearby point. The
* spacings then settle to about 0.1 ps in three cycles instead of five.
* The snapshot has p0 below p4, so the divider's clock is low at the operating
* point. With it high, the operating point takes over a thousand gmin steps,
* about as long as the cycles it saves.
.ic v(p0)=0.001 v(p1)=-0.001 v(p2)=0.014 v(p3)=0.477 v(p4)=1.121 v(p5)=0.982 v(p6)=0.479 v(p7)=-0.022
.ic v(xvco.vring)=1.150
.options method=trap
.end
