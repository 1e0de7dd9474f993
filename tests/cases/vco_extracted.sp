* flat vco cut down for the view test, written as the extraction writes it
.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
X0 vss p6 p4 vss sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X1 vring xvi_vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=1
X2 xvi_vpb vctrl xvi_vs xvi_vs sky130_fd_pr__nfet_01v8 ad=0.8 pd=10.6 as=0.8 ps=10.6 w=5 l=0.5
Cw0 band0 band1 3.94625e-15
Cw1 xvi_vpb xvi_vs 1.28094e-14
.ends vco
