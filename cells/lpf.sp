* lpf: series R1-C1 with shunt C2
.subckt lpf vctrl vss
* R1: four 4 kohm units, the same unit as R2 in vi, so R1/R2 = 4 tracks.
* With A = 1/8 and the measured K_CCO and G_m R2 this puts f_BW near 4 MHz.
xr1a vctrl r1b vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ 4 kohm unit, 0.35 um wide
xr1b r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
xr1c r1c r1d vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
xr1d r1d vz vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
* C1 20 pF puts the zero near f_BW/8. At 24 pF the R1 C1 settling tail
* grows to 0.4 us.
xc1 vz vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 mult=16 m=16 $ 16 x 1.25 pF
* C2 0.8 pF, pole near 3.5 f_BW
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7 $ one 0.8 pF plate
cw_r1b r1b vss 1f
cw_r1c r1c vss 1f
cw_r1d r1d vss 1f
cw_vz vz vss 3f
.ends lpf
