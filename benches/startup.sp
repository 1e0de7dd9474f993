start-up bench: vctrl through the band search from a cold filter, preset level, release and leakage

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* Preset through a kit inverter as from the logic, high from reset release
* at t = 0 and released at 1.36 us, the end of the third count window.
vpresetb presetbs 0 pwl(0 0 1.36u 0 1.3601u {vdd})
rpresetb presetbs presetb 200
xdrvp preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdrvn preset presetb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
cw_preset preset 0 5f

vpd pd 0 0
xdut preset pd vctrl vdds 0 startup

* Everything else on vctrl: filter, converter and pump with en low. The
* band follows the search from 100 through 110 to 101, each trial code set
* at the end of the window before, so the converter's band switching kicks
* vctrl as it does in the search.
vb2 band2 0 {vdd}
vband1b band1s 0 pwl(0 {vdd} 0.56u {vdd} 0.5601u 0 0.96u 0 0.9601u {vdd})
rband1b band1s band1b 200
xb1p band1 band1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xb1n band1 band1b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
vband0b band0s 0 pwl(0 {vdd} 0.96u {vdd} 0.9601u 0)
rband0b band0s band0b 200
xb0p band0 band0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xb0n band0 band0b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
cw_band1 band1 0 5f
cw_band0 band0 0 5f
xlpf vctrl preset 0 lpf
xvi vctrl band2 band1 band0 vring ipump vdd 0 vi
vring vring 0 1.2
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 0
xcp up upb dn dnb ipump en vctrl vdd 0 cp
cw_vctrl vctrl 0 10f
.ic v(vctrl)=0 v(xlpf.vz)=0

* reference copy held in preset on a light load, for the level
vheldb heldb 0 0
xhelddrvp held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhelddrvn held heldb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xheld held pd level vdd 0 startup
cw_level level 0 10f

* released copies with vctrl held at the ends of the control window
vrel rel 0 0
vleaklo leaklo 0 0.7
vleakhi leakhi 0 1.2
vsuplo suplo 0 {vdd}
vsuphi suphi 0 {vdd}
xrello rel pd leaklo suplo 0 startup
xrelhi rel pd leakhi suphi 0 startup

.options method=trap
.control
set num_threads=1
tran 1n 2u 0 1n
let vsup = v(vdd)[0]

* level and supply current in preset
meas tran vlevel find v(level) at=1.3u
meas tran isup avg i(vdds) from=1.2u to=1.3u
let preset_v = vlevel
let preset_error_mv = (vlevel - vsup/2)*1000
let preset_supply_ua = -isup*1e6

* Worst deviation of vctrl from the level in each count window, which
* starts 8 cycles after its trial code is set.
meas tran vmax1 max v(vctrl) from=0.24u to=0.56u
meas tran vmin1 min v(vctrl) from=0.24u to=0.56u
meas tran vmax2 max v(vctrl) from=0.64u to=0.96u
meas tran vmin2 min v(vctrl) from=0.64u to=0.96u
meas tran vmax3 max v(vctrl) from=1.04u to=1.36u
meas tran vmin3 min v(vctrl) from=1.04u to=1.36u
let up1 = abs(vmax1 - vlevel)
let down1 = abs(vmin1 - vlevel)
let up2 = abs(vmax2 - vlevel)
let down2 = abs(vmin2 - vlevel)
let up3 = abs(vmax3 - vlevel)
let down3 = abs(vmin3 - vlevel)
let sag1_mv = (up1 + down1 + abs(up1 - down1))/2*1000
let sag2_mv = (up2 + down2 + abs(up2 - down2))/2*1000
let sag3_mv = (up3 + down3 + abs(up3 - down3))/2*1000
let sag12_mv = (sag1_mv + sag2_mv + abs(sag1_mv - sag2_mv))/2
let sag_mv = (sag12_mv + sag3_mv + abs(sag12_mv - sag3_mv))/2

* C1 at release, the worst of vctrl after release, and vctrl once C2 has
* shared with C1
meas tran vctrlrel find v(vctrl) at=1.359u
meas tran vzrel find v(xlpf.vz) at=1.359u
meas tran vafter find v(vctrl) at=1.99u
let release_c1_error_mv = (vzrel - vlevel)*1000
let release_step_mv = (vafter - vctrlrel)*1000
meas tran vmaxrel max v(vctrl) from=1.36u to=1.99u
meas tran vminrel min v(vctrl) from=1.36u to=1.99u
let uprel = abs(vmaxrel - vlevel)
let downrel = abs(vminrel - vlevel)
let release_peak_mv = (uprel + downrel + abs(uprel - downrel))/2*1000
let after_release_v = vafter

* released: current from the cell into vctrl, and supply current
meas tran ilo avg i(vleaklo) from=1.5u to=2u
meas tran ihi avg i(vleakhi) from=1.5u to=2u
meas tran islo avg i(vsuplo) from=1.5u to=2u
meas tran ishi avg i(vsuphi) from=1.5u to=2u
let leak_0p70_na = ilo*1e9
let leak_1p20_na = ihi*1e9
let released_supply_na = -(islo + ishi)/2*1e9
print preset_v preset_error_mv preset_supply_ua sag1_mv sag2_mv sag3_mv sag_mv release_c1_error_mv release_step_mv release_peak_mv after_release_v leak_0p70_na leak_1p20_na released_supply_na
.endc
.end
