* refbuf: reference input buffer, gated by on
.subckt refbuf ref refi on vdd vss

* enable latch
* The gate must open and close only while ref is low, or a change of on
* during a high phase would cut a pulse short on refi. Two pmos stacks gated
* by ref itself set en or enb while ref is low, and a weak cross-coupled pair
* holds them while it is high. No inverted copy of ref is needed, so nothing
* on vdd switches with ref while on rests, and pmos pull-ups give full levels.
xpo onb on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ inverter for on, minimum, static
xno onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same
xps1 ns ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ set, open while ref is low; wide, so the pair in series overrides the keeper
xps2 en onb ns vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ set while on is high
xpr1 nr ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ reset, same as xps1
xpr2 enb on nr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ reset while on is low
xpk1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pair, weak
xnk1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, so the stacks override it
xpk2 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xpk1
xnk2 en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xnk1
cw_en en vss 0.5f
cw_enb enb vss 0.5f
cw_ns ns vss 0.2f
cw_nr nr vss 0.2f

* input gate, nand of ref and en
* It stands where the input inverter was. The two nmos in series are each
* twice that inverter's, so mid falls about as fast, with ref on top, next to
* mid, and en below, where it rests.
xn1 mid ref nx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98 nf=1 $ 2x the old inverter's 0.84, for the stack
xn1e nx en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98 nf=1 $ same as xn1
xp1 mid ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ about 3x the old nmos for equal edges; high Vt, because the copy in pfd can rest with fb high in power-down
xp1e mid en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds mid high while gated; minimum, it never drives an edge
cw_nx nx vss 0.2f

* output inverter
xn2 refi mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 26 fF, 10-90 edges near 65 ps
xp2 refi mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 4x nmos for equal output edges; high Vt, because refi rests low in power-down, where a regular one leaks 0.4 uA at ff and 105 C

cw_mid mid vss 1f
.ends refbuf
