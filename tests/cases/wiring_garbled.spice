* vco, extracted by Magic
.subckt vco p0 p1 vss
Cw0 p0 p1 2f
Cw1 p0 vss three
.ends
