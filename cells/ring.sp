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
