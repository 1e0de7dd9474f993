* vi: source-degenerated V-I converter with band and pump mirrors
.subckt vi vctrl band2 band1 band0 iring ipump vdd vss

* converter: M1 in deep n-well with body on source, R2 in its source
xm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=3.25 as=3.25 pd=50 ps=50 $ wide and long for G_m R2 near 0.8
* The kit's p-well to deep n-well diode model stalls the transient solver,
* so we put in its reverse-biased capacitance instead (120 um2, 46 um edge).
cdnw vs vdd 25f
xr2 vs vss vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ R2 one 4 kohm unit, same unit as R1

* PMOS diode, eight units
xm2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ long for flicker, overdrive near 0.35 V

* ring mirror: base 64 units, segments 8, 16 and 32
xm3 iring vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=64 m=64 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ base, 8x I_ctrl
xm3a sega vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band0, I_ctrl
xm3b segb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=16 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band1, 2x I_ctrl
xm3c segc vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=32 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band2, 4x I_ctrl

* band switches, sized for under 50 mV drop
xswa iring bandb0 sega vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 120 uA at most
xswb iring bandb1 segb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ 240 uA at most
xswc iring bandb2 segc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=32.58 ps=32.58 $ 480 uA at most

* band inverters
xinp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum
xinp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum
xinp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum

* pump mirror, one unit: A = 1/8
xm4 ipump vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ I_ctrl/8 into the pump

* wire loads
cw_vpb vpb vss 20f
cw_vs vs vss 2f
cw_sega sega vss 1f
cw_segb segb vss 1f
cw_segc segc vss 2f
cw_bandb0 bandb0 vss 1f
cw_bandb1 bandb1 vss 1f
cw_bandb2 bandb2 vss 1f
.ends vi
