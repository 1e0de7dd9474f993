phase spacing: the vco and its eight loaded phase buffers at 800 MHz, one mismatch draw a run
.include cells/essaline.sp
* band 5, which the search picks on the extracted vco at tt, near its 800 MHz point
.param band=5 vc=0.92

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

* lane loads: four samplers and 50 fF of route on each phase
vlane vlane 0 {vdd}
xlane00 ph0 0 lane00 vlane 0 sampler
xlane01 ph0 0 lane01 vlane 0 sampler
xlane02 ph0 vlane lane02 vlane 0 sampler
xlane03 ph0 vlane lane03 vlane 0 sampler
xlane10 ph1 0 lane10 vlane 0 sampler
xlane11 ph1 0 lane11 vlane 0 sampler
xlane12 ph1 vlane lane12 vlane 0 sampler
xlane13 ph1 vlane lane13 vlane 0 sampler
xlane20 ph2 0 lane20 vlane 0 sampler
xlane21 ph2 0 lane21 vlane 0 sampler
xlane22 ph2 vlane lane22 vlane 0 sampler
xlane23 ph2 vlane lane23 vlane 0 sampler
xlane30 ph3 0 lane30 vlane 0 sampler
xlane31 ph3 0 lane31 vlane 0 sampler
xlane32 ph3 vlane lane32 vlane 0 sampler
xlane33 ph3 vlane lane33 vlane 0 sampler
xlane40 ph4 0 lane40 vlane 0 sampler
xlane41 ph4 0 lane41 vlane 0 sampler
xlane42 ph4 vlane lane42 vlane 0 sampler
xlane43 ph4 vlane lane43 vlane 0 sampler
xlane50 ph5 0 lane50 vlane 0 sampler
xlane51 ph5 0 lane51 vlane 0 sampler
xlane52 ph5 vlane lane52 vlane 0 sampler
xlane53 ph5 vlane lane53 vlane 0 sampler
xlane60 ph6 0 lane60 vlane 0 sampler
xlane61 ph6 0 lane61 vlane 0 sampler
xlane62 ph6 vlane lane62 vlane 0 sampler
xlane63 ph6 vlane lane63 vlane 0 sampler
xlane70 ph7 0 lane70 vlane 0 sampler
xlane71 ph7 0 lane71 vlane 0 sampler
xlane72 ph7 vlane lane72 vlane 0 sampler
xlane73 ph7 vlane lane73 vlane 0 sampler
croute0 ph0 0 50f
croute1 ph1 0 50f
croute2 ph2 0 50f
croute3 ph3 0 50f
croute4 ph4 0 50f
croute5 ph5 0 50f
croute6 ph6 0 50f
croute7 ph7 0 50f

* Start from a differential state so the ring settles within the first 5 ns.
.ic v(p0)=0 v(p4)=1 v(p1)=0 v(p5)=1
.options method=trap

.control
set num_threads=1
tran 2p 14n 0 5p
write spacing.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(p0) v(p4) v(xvco.vring) i(vdd) i(vlane)
.endc
.end
