* sampler: TSPC D flip-flop, q takes d at the rising edge of clk
.subckt sampler clk d q vdd vss

* input stage, transparent while clk is low
* xn1 is long on purpose: its slow pull-down of x balances the discharge of y, so the
* decision flips within a few ps of zero skew between d and clk instead of about 30 ps late.
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ restores x within a 625 ps low phase
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ high Vt, holds a low x for 10 ns at 105 C
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ sets the decision skew near zero

* precharged stage
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ high Vt, holds a low y, small clock load
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast y discharge after the edge
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ small clock load

* output stage, holds while clk is low
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ high Vt, holds a low qb for 10 ns at 105 C
xn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ small clock load
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ matches xn4

* qb keeper
* While clk is held low, as in power-down with the reference held low, nothing
* else drives qb, and a qb left near mid-rail puts the output inverter into
* conduction (8 uA at ff and 105 C). A weak inverter from q holds qb at its
* rail. Its pull-down goes through xn5, so it lets go as soon as y falls, and
* the decision point moves by 0.6 ps at tt where a pull-down to vss moved it
* by 1.1 ps.
xpk qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long and narrow, loses to xn4 and xn5
xnk qb q n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long and narrow, holds a low qb only while y is high

* output inverter
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ 2x nmos for equal edges
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, drives one gate and wire

* wire loads
cw_n1 n1 vss 1f
cw_x x vss 1f
cw_y y vss 1f
cw_n2 n2 vss 1f
cw_qb qb vss 1f
cw_n3 n3 vss 1f
.ends sampler
