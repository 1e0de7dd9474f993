* phbuf: ring stage pair to a CMOS phase, with out and aux drivers
.subckt phbuf inp inn out aux vdd vss

* tail
* The tail is a long PMOS held fully on, not a mirrored current source. A local
* reference mirror added about 1 ps rms of delay mismatch, and this tail lowers
* the current at high common mode, which offsets the faster edges of a larger swing.
xmt tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 nf=1 $ about 80 uA at tt, 4.5 um2 for matching

* input pair in its own well, and mirror
xm1 diode inp tail tail sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.2 $ 1.05 um2, short L for headroom at vring 1.3 V
xm2 amp inn tail tail sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.2 $ matches xm1, shared drain keeps amp light
xm3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ mirror, small gate for a fast pole
xm4 amp diode vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ matches xm3

* inverter chain
* amp slews fast only up to the tail voltage, so the first inverter trips low, near 0.7 V.
xi1n n1 amp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vt sets the 0.7 V trip point
xi1p n1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ strong enough for a fast n1 rise, duty near 50 %
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ speeds the falling edge for duty
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ fanout 3 into xi3
xi3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 nf=1 $ fanout 3 into the drivers
xi3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 2x nmos for equal edges
xi4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ out driver, 4 sampler clocks and 50 fF
xi4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ about 100 ps rise into 66 fF
xi5n aux n3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ aux driver, one divider clock input
xi5p aux n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14 nf=1 $ 2x nmos for equal edges

* wire loads
cw_tail tail vss 1f
cw_diode diode vss 1f
cw_amp amp vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
.ends phbuf
