* vco, extracted by Magic
.subckt vco p0 p1 vss
X0 p0 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
Cw0 p0 p1 2f
Cw1 p0 vss 3e-15
Cw2 p1 vss 1.5e-15
.ends
