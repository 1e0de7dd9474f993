* vco: the drawn block, the V-I converter and the ring with vring inside.
* It is drawn as one (layout/vco.py), because vring carries the ring's whole
* supply current and its wiring is part of the ring. vi and ring have no
* estimated wire loads; the extraction carries them.

.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xvi vctrl band2 band1 band0 vring ipump vdd vss vi
xring vring p7 p6 p5 p4 p3 p2 p1 p0 vss ring
.ends vco
