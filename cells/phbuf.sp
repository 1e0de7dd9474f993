* phbuf: ring stage pair to a CMOS phase, with out and aux drivers
.subckt phbuf inp inn out aux vdd vss

* tail
* The tail is a long PMOS held fully on, not a mirrored current source. A local
* reference mirror added about 1 ps rms of delay mismatch, and this tail lowers
* the current at high common mode, which offsets the faster edges of a larger swing.
xmt tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ about 75 uA at tt, long for matching

* input pair and mirror
* The rising output edge follows amp rising, and amp rises only as fast as xm4
* lets go of it. A larger mirror matches better but holds amp longer, so 2.2/0.3
* is the measured optimum, not the largest that fits.
xm1 diode inp tail tail sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96 $ 1.26 um2, 20 % over the first cut, the ring's load limit
xm2 amp inn tail tail sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96 $ matches xm1
xm3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 ad=0.64 as=0.64 pd=4.98 ps=4.98 nf=1 $ mirror, see above
xm4 amp diode vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 ad=0.64 as=0.64 pd=4.98 ps=4.98 nf=1 $ matches xm3

* inverter chain
* The first inverter trips low on the rising amp, where amp is fastest and the
* mirror has mostly let go. Standard Vt matches better than low Vt at equal area.
xi1n n1 amp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ sets the trip point near 0.8 V
xi1p n1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 nf=1 $ fast enough on the falling amp for duty near 50 %
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 nf=1 $ speeds the falling edge for duty
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ on the rising path, wide for matching
xi3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 nf=1 $ on the rising path, wide for matching
xi3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ fanout 3 into the drivers
xi4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ out driver, 4 sampler clocks and 50 fF
xi4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ rising edge into 66 fF, wide for matching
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
