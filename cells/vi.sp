* vi: source-degenerated V-I converter with band and pump mirrors
.subckt vi vctrl band2 band1 band0 iring ipump vdd vss

* converter: M1 in deep n-well with body on source, R2 in its source
xm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=13 as=13 pd=200 ps=200 $ wide, so I_ctrl at 0.7 V is not far below that at 0.8 V
* Its deep n-well is drawn; the extraction carries the well's capacitance
* that the estimate used to stand for.
xr2 vs vss vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ R2 one 4 kohm unit, same unit as R1

* PMOS diode, eight units
xm2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ long for flicker, overdrive near 0.35 V

* ring mirror: base of 80 units, segments of 12, 24 and 48, so (10 + 1.5 band) I_ctrl
xm3 iring vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=80 m=80 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ base, band 0 keeps the ring running at 0.7 V
xm3a iring gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=12 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band0
xm3b iring gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=24 m=24 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band1
xm3c iring gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=48 m=48 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ band2, band 7 gives 1.14 GHz at ss at vctrl = 1.1 V

* Segments are switched at their gates, not in series with their drains, so
* no switch drop eats the mirror's headroom at ss. An off segment's gate is
* pulled to vdd and is no load on vpb.
xtn0 gate0 band0 vpb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ about 1 kohm with the pmos, keeps the segment's gate pole far above the loop
xtp0 gate0 bandb0 vpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ passes vpb near 1 V
xup0 gate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ off segment held off
xtn1 gate1 band1 vpb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ same as xtn0
xtp1 gate1 bandb1 vpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ same as xtp0
xup1 gate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ off segment held off
xtn2 gate2 band2 vpb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ same as xtn0
xtp2 gate2 bandb2 vpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=16.58 ps=16.58 $ same as xtp0
xup2 gate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ off segment held off

* band inverters
xinp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum
xinp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum
xinp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xinn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum

* pump mirror, one unit: A = 1/8
xm4 ipump vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ I_ctrl/8 into the pump

.ends vi
