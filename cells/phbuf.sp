* phbuf: ring node to a CMOS phase, with out and aux drivers
* The falling edge of inn (p[k+4] for phase k) is coupled through xcc into an
* inverter that xrf holds at its own trip point, and two more inverters drive
* out and aux, so out rises on that edge. Because a settles at the average of
* b, part of the first inverter's threshold offset is cancelled, and no node
* before out is slow. inp is left open. p[k+4] is p[k] half a period later, so
* one input keeps the nominal spacing and loads every ring node once.
*
* Why this topology. The candidates were run at tt on the same two benches: one
* buffer driven by the ring's own waveform (24 mismatch draws, rms an edge), and
* the spacing deck with mismatch in the buffers only (10 draws, rms a spacing).
* - The previous buffer, a PMOS pair with a mirror load, decides near the ring's
*   crossing at 0.07 V. There p[k] leaves its tail slowly, and the amplifier
*   output waits for the mirror to let go. It measured 3.4 ps with 310 ps of
*   delay, and 5.3 ps in place.
* - A Bazes self-biased complementary pair has its NMOS half off at that
*   crossing, so it acts as a PMOS pair on a weak load. It measured 4.4 ps.
* - The previous topology with a 1.5x pair and a 2x mirror measured 2.9 ps, and
*   4.4 ps in place. It drew 14 % more power and slowed the ring by 8 %.
* - This buffer measured 0.9 ps with 170 ps of delay, and 1.8 ps in place, at
*   less power. It senses the fast falling edge instead of the slow tail, and
*   it loads the ring through one capacitor in series with a gate.
* We pay with the bias settling time. xcc and xrf give a time constant near
* 12 ns, so the coupled node needs about 60 ns from the operating point.
* At the operating point a and b sit at the trip, so c, out and aux can rest
* near mid-rail (ff, -40 C), where the divider and samplers stall the solver.
* A deck that starts the ring from a snapshot should hold a and b as well,
* with b near a rail: a b caught mid-edge puts the wrong charge on a through
* the gate-drain capacitance, and the spacing then drifts for tens of ns. A second
* inverter tripping 60 mV above the first keeps every output low there, but it
* loads b and measured 1.4 ps an edge in place, over the 1.1 ps share.
.subckt phbuf inp inn out aux vdd vss

* coupling and bias
xcc inn a sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, passes 0.8 of the ring swing to a past the gate
xrf b a vss sky130_fd_pr__res_xhigh_po_0p69 l=35 $ 110 kohm, corner far below 400 MHz, under 50 mV of droop; 0.69 wide for matching

* first inverter, trip near 0.86 V
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ sets the trip low enough for a duty near 54 %
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ low Vt, drives b with a only 0.25 V below the trip

* second inverter
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ on the rising path, wide for matching
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ speeds the falling edge for duty

* drivers
xn3 out c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ speeds the falling edge for duty
xp3 out c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ rising edge into 4 sampler clocks and 50 fF, wide for matching
xn4 aux c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ aux driver, one divider clock input
xp4 aux c vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14 nf=1 $ 2x nmos for equal edges

* wire loads
cw_a a vss 1f
cw_b b vss 1f
cw_c c vss 1f
.ends phbuf
