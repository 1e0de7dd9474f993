* refbuf: reference input buffer
.subckt refbuf ref refi vdd vss

* input inverter
xn1 mid ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, keeps pin load near 4 fF
xp1 mid ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 2.5x nmos for equal edges

* output inverter
xn2 refi mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 26 fF, 10-90 edges near 65 ps
xp2 refi mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 3x nmos for equal output edges

cw_mid mid vss 1f
.ends refbuf
