* refbuf: reference input buffer
.subckt refbuf ref refi vdd vss

* input inverter
xn1 mid ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, keeps pin load near 4 fF
xp1 mid ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ about 3x nmos for equal edges; high Vt, because the copy in pfd can rest with fb high in power-down

* output inverter
xn2 refi mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 26 fF, 10-90 edges near 65 ps
xp2 refi mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 4x nmos for equal output edges; high Vt, because refi rests low in power-down, where a regular one leaks 0.4 uA at ff and 105 C

cw_mid mid vss 1f
.ends refbuf
