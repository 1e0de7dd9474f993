* flat vco cut down for the view test, inner nets named as the extraction names them
.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xxvi_xm1 xvi_vpb vctrl xvi_vs xvi_vs sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=13 as=13 pd=200 ps=200
xxvi_xm3 vring xvi_vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 mult=80 m=80 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxring_xmn0a p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
c0 vring vss 21.3f
c1 xvi_vpb vss 96.1f
.ends vco
