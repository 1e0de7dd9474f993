* lock bench: vco fit, the vco with the clock half of the top, its lane loads and an idle pump
* The pump sits idle with en high, so ipump flows into the pump's own diode.

.include ../cells/essaline.sp
.include lock_loads.sp

* vctrl steps by {step} at {tstep}, for the input capacitance. The default
* tstep lies past every run's end, so the fit points see a flat vctrl.
.param band=7 vc=0.9 step=0.01 tstep=1

vdd vdd 0 {vdd}
vc vctrl 0 pulse({vc} {vc+step} {tstep} 20p 20p 1 2)
vband2 band2 0 {vdd*floor(band/4)}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* the drawn block
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco

* idle pump, its current sensed on ipump
vsense ipump pump 0
xcp 0 vdd 0 vdd pump vdd vctrl vdd 0 cp

* the top's wire loads
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f
cw_band2 band2 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f

* buffers and divider, N = 8
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vpd pd 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pd vdd 0 essaline_clock

* lane loads
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

* Start from the settled cycle: from a bare start with the divider's
* power-down pull-downs in place ngspice finds no operating point.
.include settled_cycle.sp
.options method=trap
.end
