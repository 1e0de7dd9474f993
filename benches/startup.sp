start-up bench: preset level, vctrl and C1 from 0 V, release step and leakage

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* Preset from a kit inverter, released at 1.36 us where the sequencer ends
* the band search. vctrl and C1 start from 0 V as after power-up.
vpresetb presetbs 0 pwl(0 0 1.36u 0 1.3601u {vdd})
rpresetb presetbs presetb 200
xdrvp preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdrvn preset presetb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
cw_preset preset 0 5f

xdut preset vctrl vdds 0 startup

* everything else on vctrl: filter, converter at band 4, pump held off
xlpf vctrl 0 lpf
vb2 band2 0 {vdd}
vb1 band1 0 0
vb0 band0 0 0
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

* held in preset on a light load for the settled level
vheldb heldb 0 0
xhelddrvp held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhelddrvn held heldb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xheld held level vdd 0 startup
cw_level level 0 10f

* held in preset with the filter alone, for the time C1 takes to settle
xsettle held settle vdd 0 startup
xsettlelpf settle 0 lpf
cw_settle settle 0 10f
.ic v(settle)=0 v(xsettlelpf.vz)=0

* released copies with vctrl held at the window ends
vrel rel 0 0
vleaklo leaklo 0 0.7
vleakhi leakhi 0 1.2
vsuplo suplo 0 {vdd}
vsuphi suphi 0 {vdd}
xrello rel leaklo suplo 0 startup
xrelhi rel leakhi suphi 0 startup

.options method=trap
.control
set num_threads=1
tran 1n 4u 0 2n
let vsup = v(vdd)[0]

* settled level
meas tran vlevel find v(level) at=1.3u
meas tran isup avg i(vdds) from=1.2u to=1.3u
let preset_v = vlevel
let preset_error_mv = (vlevel - vsup/2)*1000
let preset_supply_ua = -isup*1e6
let vnear = vlevel - 0.01
meas tran tsettle when v(xsettlelpf.vz)=$&vnear rise=1
let c1_settle_us = tsettle*1e6

* Mean vctrl over the three count windows of the band search, which start
* 8 cycles after each trial code is set, and C1 at release.
meas tran vsearch1 avg v(vctrl) from=0.24u to=0.56u
meas tran vsearch2 avg v(vctrl) from=0.64u to=0.96u
meas tran vsearch3 avg v(vctrl) from=1.04u to=1.36u
meas tran vctrlrel find v(vctrl) at=1.359u
meas tran vzrel find v(xlpf.vz) at=1.359u
let search1_error_mv = (vsearch1 - vlevel)*1000
let search2_error_mv = (vsearch2 - vlevel)*1000
let search3_error_mv = (vsearch3 - vlevel)*1000
let release_c1_error_mv = (vzrel - vlevel)*1000

* vctrl after release, once C2 has shared with C1
meas tran vafter find v(vctrl) at=1.99u
let release_step_mv = (vafter - vctrlrel)*1000
let after_release_v = vafter

* released leakage into vctrl and from the supply
meas tran ilo avg i(vleaklo) from=1.5u to=2u
meas tran ihi avg i(vleakhi) from=1.5u to=2u
meas tran islo avg i(vsuplo) from=1.5u to=2u
meas tran ishi avg i(vsuphi) from=1.5u to=2u
let leak_0p70_na = -ilo*1e9
let leak_1p20_na = -ihi*1e9
let released_supply_na = -(islo + ishi)/2*1e9
print preset_v preset_error_mv preset_supply_ua c1_settle_us search1_error_mv search2_error_mv search3_error_mv release_c1_error_mv release_step_mv after_release_v leak_0p70_na leak_1p20_na released_supply_na
.endc
.end
