* model bench: converter, pump currents and preset level against vctrl
* Parameters from the bench: band, vring.

vdd vdd 0 {vdd}
vc vctrl 0 0.95
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

* up copy: vi's pump mirror feeds a pump held with up on
xviu vctrl band2 band1 band0 iringu ipumpu vdd 0 vi
vringu iringu 0 {vring}
xcpu vdd 0 0 vdd ipumpu vdd outu vdd 0 cp
vsenseu vctrl outu 0

* down copy
xvid vctrl band2 band1 band0 iringd ipumpd vdd 0 vi
vringd iringd 0 {vring}
xcpd 0 vdd vdd 0 ipumpd vdd outd vdd 0 cp
vsensed vctrl outd 0

* start-up circuit in preset, with everything else that hangs on vctrl
vpreset preset 0 {vdd}
xstartup preset vpreset_ctrl vdd 0 startup
xlpf vpreset_ctrl 0 lpf
xvip vpreset_ctrl band2 band1 band0 iringp ipumpp vdd 0 vi
vringp iringp 0 {vring}
xcpp 0 vdd 0 vdd ipumpp 0 vpreset_ctrl vdd 0 cp

.control
op
let level = v(vpreset_ctrl)
echo "preset_v = $&level"
dc vc 0.65 1.25 0.005
let iup = -i(vsenseu)
let idn = i(vsensed)
wrdata model_dc.txt v(xviu.vs) iup idn
quit
.endc
