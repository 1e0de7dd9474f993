* model bench: pump currents and preset level against vctrl, through the vco's ports
* Parameter from the bench: band.
.param upon=1

vdd vdd 0 {vdd}
vc vctrl 0 0.95
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

* vco feeding a pump whose output is held at vctrl, up on for the first sweep
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco
vipump ipump ipump_cp 0
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*(1-upon)}
vdnb dnb 0 {vdd*upon}
xcp up upb dn dnb ipump_cp vdd out vdd 0 cp
vsense vctrl out 0
cw_ipump ipump 0 10f

* start-up circuit in preset, with everything else that hangs on vctrl
vpreset preset 0 {vdd}
vpd pd 0 0
xstartup preset pd vpreset_ctrl vdd 0 startup
xlpf vpreset_ctrl preset 0 lpf
xvcop vpreset_ctrl band2 band1 band0 ipumpp pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 vdd 0 vco
xcpp 0 vdd 0 vdd ipumpp 0 vpreset_ctrl vdd 0 cp

.control
set wr_singlescale
op
let level = v(vpreset_ctrl)
echo "preset_v = $&level"
dc vc 0.65 1.25 0.005
let ipump = i(vipump)
let iup = -i(vsense)
wrdata model_dc_up.txt ipump iup
alterparam upon=0
reset
dc vc 0.65 1.25 0.005
let idn = i(vsense)
wrdata model_dc_dn.txt idn
quit
.endc
