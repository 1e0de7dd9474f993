* model bench: preset from C1 = C2 = 0 V at reset release, with the filter, converter and idle pump on vctrl
* Parameters from the bench: band, vring.
.param band=7 vring=1.2

vdd vdd 0 {vdd}

* preset high from reset on, from a kit inverter
vpresetb presetb 0 0
xdrvp preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdrvn preset presetb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
cw_preset preset 0 5f

xstartup preset pd vctrl vdd 0 startup
xlpf vctrl preset 0 lpf

* converter with the ring's supply held, and the pump held off
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
xvi vctrl band2 band1 band0 vring ipump vdd 0 vi
vring vring 0 {vring}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 0
vpd pd 0 0
xcp up upb dn dnb ipump en vctrl vdd 0 cp
cw_vctrl vctrl 0 10f
.ic v(vctrl)=0 v(xlpf.vz)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
tran 0.5n 1.4u 0 2n
wrdata model_preset.txt v(vctrl) v(xlpf.vz)
rusage all
quit
.endc
