vco merge check: the extracted vco with its phase buffers, divider and dummies at one band and vctrl
* cells/essaline.sp is included ahead of this deck for essaline_clock.
.param band=5 vc=0.9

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

* buffers, divider (N = 8) and dummies with the top's wire loads, 50 fF of route on each phase
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vpd pd 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pd vdd 0 essaline_clock
croute0 ph0 0 50f
croute1 ph1 0 50f
croute2 ph2 0 50f
croute3 ph3 0 50f
croute4 ph4 0 50f
croute5 ph5 0 50f
croute6 ph6 0 50f
croute7 ph7 0 50f

* Start from the settled cycle: from a bare start with the divider's
* power-down pull-downs in place ngspice finds no operating point.
.include benches/settled_cycle.sp
.options method=trap
.end
