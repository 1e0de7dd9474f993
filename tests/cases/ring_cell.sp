* two-stage ring cut down for the device picker
.subckt ring vring p7 p6 p5 p4 p3 p2 p1 p0 vss
xmn0a p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xmn0b p4 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ primary
xmp0a p0 p4 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load
xmn1a p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate on p0 only
cw_p0 p0 vss 2f
.ends ring
