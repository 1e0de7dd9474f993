phase spacing: the vco and its eight loaded phase buffers at 800 MHz, one mismatch draw a run
* cells/essaline.sp must be included ahead of this deck for essaline_clock.
* band 4, which the search picks on the extracted vco at tt, and the vctrl that gives 800 MHz there
.param band=4 vc=0.918

vdd vdd 0 {vdd}
vc vctrl 0 {vc}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* buffers, divider (N = 8) and dummies with the top's wire loads
* The kit draws mismatch instance by instance in the order of the deck, so
* xclock must stay the first instance. spacing_buffers.sp then gives its
* buffers the same draw.
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vpd pd 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pd vdd 0 essaline_clock

* lane loads: four sampler loads and 50 fF of route on each phase, d low on two lanes and high on two
.include benches/lanes.sp
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 vlane 0 lanes

* vco on its own supply, so that vdd and vlane carry the clock side alone
vvco vddvco 0 {vdd}
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vddvco 0 vco
vpump ipump 0 {vdd/2}
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f

* Start from the settled cycle (see that deck for how it was taken). The bench
* adds .ic lines after it for the read run, which override the snapshot.
.include benches/settled_cycle.sp
.options method=trap
.end
