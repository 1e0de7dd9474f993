* vco: the drawn block, the V-I converter and the ring with vring inside.
* vi and ring are its two parts. The block is drawn as one (layout/vco.py):
* vring carries the ring's whole supply current, so its wiring is part of the
* ring. The drawn block has no estimated wire loads; its extraction carries
* them.

.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xvi vctrl band2 band1 band0 vring ipump vdd vss vi
xring vring p7 p6 p5 p4 p3 p2 p1 p0 vss ring
.ends vco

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

* ring: four current-fed dual-delay-path differential stages
.subckt ring vring p7 p6 p5 p4 p3 p2 p1 p0 vss

* The secondary input, from two stages back, is twice the primary, because
* its earlier phase sets most of the speed at a given vring. The primary
* alone must still overpower a load, or the latch holds the ring still
* at vring near 0.7 V, so the loads are narrower than the secondary.

* stage 0
xmn0a p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary, low Vt for speed at low vring
xmn0b p4 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xms0a p0 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary, twice the primary
xms0b p4 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xmp0a p0 p4 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load, shortest low-Vt length
xmp0b p4 p0 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 1
xmn1a p1 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xmn1b p5 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xms1a p1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xms1b p5 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xmp1a p1 p5 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp1b p5 p1 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 2
xmn2a p2 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xmn2b p6 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xms2a p2 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xms2b p6 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xmp2a p2 p6 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp2b p6 p2 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 3
xmn3a p3 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xmn3b p7 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xms3a p3 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xms3b p7 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ secondary
xmp3a p3 p7 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp3b p7 p3 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

.ends ring
