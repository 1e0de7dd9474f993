* lpf: series R1-C1 with shunt C2, and a switch across R1 while preset is high
.subckt lpf vctrl preset vss
* R1 is 11/3 units of R2 (14.7 kohm): three in series, then one unit in
* parallel with two in series, all the same 4 kohm unit as R2 in vi so that
* R1/R2 tracks over process. With A = 1/8 this puts f_BW near 3.2 MHz (ss,
* N = 8) to 4.6 MHz (ff) on the model bench's fitted parameters, the middle
* of the 3 to 5 MHz window. At 3.2 units (12.8 kohm) the ring with its
* p-channel input and the AC-coupled phase buffers gave 2.82 MHz at ss,
* under the floor, because its elasticity at the lock point is lower; at 4
* units ff would reach about 5.0 MHz.
xr1a vctrl r1b vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ 4 kohm unit, 0.35 um wide
xr1b r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
xr1c r1c r1d vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
xr1d r1d vz vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit, in parallel with the two below
xr1e r1d r1e vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit
xr1f r1e vz vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ same unit, in series with xr1e
* C1 about 24 pF puts the zero near 470 kHz, f_BW/7 to f_BW/10
xc1 vz vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 mult=19 m=19 $ 19 x 1.25 pF
* C2 0.3 pF puts its pole near 35 MHz, clear of the converter's own pole
* near 20 MHz, which is what limits the phase margin.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ one 0.3 pF plate
* While preset is high this switch shorts R1, so the start-up cell charges
* C1 as fast as C2 and vctrl does not sag by R1's current in the band search.
* Released, its gate is 0.7 V or more below both ends, so it leaves R1 alone.
* It adds about 10 fF at vctrl, which the filter bench counts in C2.
xsw vctrl preset vz vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ low Vt, under 900 ohm at mid-rail at ss, 1.71 V, -40 C
cw_r1b r1b vss 1f
cw_r1c r1c vss 1f
cw_r1d r1d vss 1f
cw_r1e r1e vss 1f
cw_vz vz vss 3f
.ends lpf
