* ring: four current-fed differential stages with cross-coupled loads
.subckt ring vring p7 p6 p5 p4 p3 p2 p1 p0 vss

* The primary input, from the previous stage, does five sixths of the
* pull-down. A strong secondary input, from two stages back, made stages 0
* and 2 one ring and stages 1 and 3 another, tied only by the primary, and
* mismatch skewed the even phases against the odd ones. The one-finger
* secondary kept here is needed for start-up: without it the p-channel
* input holds the common-mode state (stages 0 and 2 high, 1 and 3 low)
* and the ring never starts.

* stage 0
xmn0a p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input, low Vt and shortest length for speed at low vring
xmn0b p4 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xms0a p0 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input, one finger: enough to break the common-mode latch, and more brings back the even-odd skew
xms0b p4 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xmu0a p0 p3 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input, two fingers: the loads alone make the rising edge late at ss, and at 3 um the vco tops out near 900 MHz there
xmu0b p4 p7 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmp0a p0 p4 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load, shortest low-Vt length; a weaker load is slower at ss
xmp0b p4 p0 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 1
xmn1a p1 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xmn1b p5 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xms1a p1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xms1b p5 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xmu1a p1 p4 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmu1b p5 p0 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmp1a p1 p5 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp1b p5 p1 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 2
xmn2a p2 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xmn2b p6 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xms2a p2 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xms2b p6 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xmu2a p2 p5 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmu2b p6 p1 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmp2a p2 p6 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp2b p6 p2 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

* stage 3
xmn3a p3 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xmn3b p7 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ primary input
xms3a p3 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xms3b p7 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ secondary input
xmu3a p3 p6 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmu3b p7 p2 vring vring sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p-channel input
xmp3a p3 p7 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load
xmp3b p7 p3 vring vring sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cross-coupled load

.ends ring
