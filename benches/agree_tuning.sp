* agreement bench: the vco's settled frequency at two control voltages around the lock point
* The vco runs with its phase buffers, divider and lane loads and an idle pump, as in the top.
* Each level gets its own run from the operating point, since the ring settles faster from a
* cold start than after a step in vctrl.
* Parameters from the bench: band, low, high and dwell.
.param level={low}
.csparam dwell={dwell}
.csparam high={high}

vdd vdd 0 {vdd}
.include ../cells/essaline.sp
.include lock_loads.sp

vc vctrl 0 {level}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco

* idle pump, enabled, its output on vctrl
xcp 0 vdd 0 vdd ipump vdd vctrl vdd 0 cp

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

vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

* Start from the settled cycle of the spacing bench, with each phase
* buffer's coupled node a and first output b held as well. From a bare
* differential start the buffers' coupled nodes were still drifting to their
* bias (time constant near 12 ns) in the read window, and the frequency moved
* by 0.0101 % across it at tt, over the bench's 0.01 % bound.
.include settled_cycle.sp
.options method=trap

.control
set num_threads=1
set wr_singlescale
tran 5p $&dwell 0 20p
wrdata agree_tuning_low.txt v(p0) v(p4)
alterparam level=$&high
reset
tran 5p $&dwell 0 20p
wrdata agree_tuning_high.txt v(p0) v(p4)
rusage all
quit
.endc
