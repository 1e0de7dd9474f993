* lock bench: preset level of vctrl, the top held in preset with the pump off as in the band search
.include ../cells/essaline.sp
.include lock_logic.sp

vdd vdd 0 {vdd}

* preset high, en and pd low and refon high through the logic's output drivers
vpresetb presetb 0 0
venb enb 0 {vdd}
xpreset presetb preset vdd 0 lock_driver
xen enb en vdd 0 lock_driver
vpdb pdb 0 {vdd}
xpd pdb pd vdd 0 lock_driver
vrefonb refonb 0 0
xrefon refonb refon vdd 0 lock_driver

* clocks at rest
vref ref 0 0
vfb fb 0 0

xcontrol ref refi fb q vctrl ipump preset en pd refon vdd 0 essaline_control
xvco vctrl 0 0 0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f

.control
set num_threads=1
op
let preset = v(vctrl)
echo "preset_v = $&preset"
quit
.endc
.end
