model bench: vco with its phase buffers, lane loads and an idle pump at one band and vctrl
* cells/essaline.sp must be included ahead of this deck for essaline_clock.
* vctrl steps by {step} at {tstep}. A step past the run's end leaves it flat.
.param band=7 vc=0.95 step=-0.02 tstep=1

vdd vdd 0 {vdd}
vc vctrl 0 pulse({vc} {vc+step} {tstep} 20p 20p 1 2)
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* the drawn block
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco

* idle pump on ipump, its output held at vctrl
vsense ipump ipump_cp 0
xcp 0 vdd 0 vdd ipump_cp vdd vout vdd 0 cp
vout vout 0 {vc}

* the top's wire loads
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f
cw_band2 band2 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f

* buffers and divider as in the top, N = 8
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

* Start from the settled cycle of the spacing bench, so the ring
* does not settle into one of the slower modes it can also hold at low vring,
* with each phase buffer's coupled node a and first output b held as well:
* from a bare differential start the operating point can leave the buffers
* at their trip, where it does not converge at ss.
.include benches/settled_cycle.sp
* KLU takes about 15 % less analysis time here than the default solver,
* with the same time points. The .noise decks keep sparse, since KLU fails there.
.options method=trap klu
.end
