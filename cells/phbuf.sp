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
*
* With pd high the feedback path opens and a is pulled high, so b is low, c
* high, out and aux low, and no inverter rests at its trip. Each buffer has
* its own pd inverter, so pdb stays a short local net instead of one line
* coupled to all eight coupled nodes. The pfets that are then off with the
* whole supply across them are the low-Vt xp1 and the drivers. We put xp1
* under a high-Vt header that pd turns off and made the drivers high-Vt, which
* takes the buffer from 2.7 uA to about 10 nA at ff and 105 C. Together they
* add 10 ps to each edge's delay at tt and leave the duty and the edge rates
* as they were.
.subckt phbuf inp inn out aux pd vdd vss

* coupling and bias
xcc inn a sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, passes 0.8 of the ring swing to a past the gate
xrf f a vss sky130_fd_pr__res_xhigh_po_0p69 l=35 $ 110 kohm, corner far below 400 MHz, under 50 mV of droop; 0.69 wide for matching

* power-down
* The switch sits on the b side of xrf so that a carries only the pull-up's
* drain, and the snapshot decks that hold a and b still set xrf's charge. It
* must be a transmission gate. An nmos alone passes the high half of b's swing
* through a far higher resistance than the low half, which moved a's bias and
* the duty cycle by 4 % and slowed the ring by 1 % in the spacing bench.
xmpdi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, drives three gates
xppdi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long, it is off in power-down, where a short one leaks 64 nA at ff and 105 C
xmsw f pdb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, b's swing costs 0.03 mW on all eight
xpsw f pd b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, the same
xppu a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, the only device added on a

* first inverter, trip near 0.86 V
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ sets the trip low enough for a duty near 54 %
xp1 b a vh vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ low Vt, drives b with a only 0.25 V below the trip
xhd vh pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ header of xp1, high Vt, off in power-down; 8x xp1, so that it adds 2 ps

* second inverter
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ on the rising path, wide for matching
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ speeds the falling edge for duty

* drivers
xn3 out c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ speeds the falling edge for duty
xp3 out c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1 $ rising edge into 4 sampler clocks and 50 fF; high Vt, off in power-down, 1.4x for the weaker drive
xn4 aux c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ aux driver, one divider clock input
xp4 aux c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 nf=1 $ high Vt as xp3, 2.8x nmos for equal edges

* wire loads
cw_a a vss 1f
cw_b b vss 1f
cw_c c vss 1f
cw_f f vss 0.5f
cw_vh vh vss 1f
cw_pdb pdb vss 0.5f
.ends phbuf
