* lpf: series R1-C1 with shunt C2
.subckt lpf vctrl vss
* R1: four 4 kohm units, the same unit as R2 in vi, so R1/R2 = 4 tracks.
* With A = 1/8 and the measured K_CCO and G_m R2 this puts f_BW near 4 MHz.
xr1a vctrl r1b vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr1b r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr1c r1c r1d vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr1d r1d vz vss sky130_fd_pr__res_high_po_0p35 l=3.05
* C1 20 pF. With R1 at 16 kohm the zero sits near f_BW/8, between the
* f_BW/6.7 of the plan and the 24 pF that would slow the settling tail.
xc1 vz vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 mult=16 m=16
* C2 0.8 pF, pole near 3.5 f_BW
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
cw_r1b r1b vss 1f
cw_r1c r1c vss 1f
cw_r1d r1d vss 1f
cw_vz vz vss 3f
.ends lpf
