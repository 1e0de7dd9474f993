Design failures
===============

Each failure met while building the loop, with its cause and the fix. Figures
are from schematic runs at tt unless a corner is named.

Parallel devices simulated as one
   The kit's transistor and MIM capacitor subcircuits take ``mult`` only for
   mismatch, so the mirrors of vi and the C1 array were a single device each
   (C1 simulated as 1.5 pF). Every parallel device now carries ``m=N`` beside
   ``mult=N``.

Inline comments broke the netlist
   A ``*`` after the device parameters was read as a subcircuit name. Reasons
   beside devices now follow `` $ ``.

Deep n-well diode stalled the transient
   The kit's p-well to deep n-well diode under M1 warned that IKR was too
   small and took 21 Newton iterations a time point, ten times the run time
   of vi and ring together. It was replaced by its reverse-biased capacitance
   (25 fF for 120 µm²).

M1 left saturation at the top of the window
   With the standard PMOS (threshold near 1 V) in the diode of vi, the drain
   of M1 fell to 0.5 V at vctrl = 1.2 V and G_m R2 dropped from 0.77 to 0.3.
   The diode and mirrors now use low-Vt PMOS of 3/1 µm units, which keeps the
   drain at 0.87 V at ss and 1.71 V, and G_m R2 between 0.55 and 0.82 over the
   window at every corner.

Ring stuck in a slow mode
   With standard PMOS loads and vring near 1 V the cross-coupled loads barely
   conducted, and the ring ran at 350 MHz where 700 MHz was expected. The loads
   are now low-Vt PMOS (6/0.35 µm) in a well tied to vring.

Ring too slow with its real load
   Two phase-buffer inputs add about 20 fF to each ring node. With them, 800
   MHz needs vring near 1.2 V and about 1 mA. The ring devices were made 1.5
   times wider and the base of the ring mirror was raised from 4 to 8 I_ctrl.
   With the lane loads and the top-level wire loads the top band still reaches
   800 MHz at ss only at vctrl = 1.2 V, so the loop does not lock there yet.

Whole loop on transistors too slow for CI
   A 100 ns closed-loop slice at tt took 590 s with a 5 ps step (20,134
   points). CI therefore runs the specification's two runs, and the whole run
   on transistors is the make target ``lock-full`` with a 20 ps maximum step,
   which gives about 60 points per ring cycle.

Pump enabled with dn held
   The first ten-cycle transistor run enabled the pump one period before the
   first reference edge. The detector had been holding dn since the last fb
   edge, so vctrl was pulled down by 28 mV at ff and the correction read the
   wrong sign. The bench now enables the pump 1 ns after the first pair of
   edges, once the detector has reset, as the sequencer does on a refi edge.

Slow acquisition from band 5
   From band 5 the ring started 15 % slow, the loop slipped cycles for 1.7 µs
   and the phase error then decayed with a 0.4 µs time constant (R1 C1 with
   24 pF), so the settling run had not locked after 3.4 µs. The bench now
   presets band 7, the band the search would pick at VDD/2 (764 MHz at tt),
   and C1 is 20 pF. The settling run then locks 1.1 µs after release.

Transistor run did not start in lock
   The ten-cycle transistor run lined the reference up from a separate
   pre-run, but the ring's phase after start-up differed between the two runs
   by about 2 ns, so the run started 2 ns off lock and its ripple gave a spur
   of -25 dBc. The run now stops after 30 ns, lines the reference up with the
   last divided edge and resumes, all in one simulation.

Phase detector reset too slow
   Long-channel delay inverters gave 833 ps up and down pulses. They were
   replaced by short-channel inverters and two of four removed, giving about
   350 ps at tt.

Pump offset from the output pairs
   The inverter and transmission-gate paths that make up and upb (and dn and
   dnb) differed by about 10 ps, which counts twice in the pump window and gave
   -37 ps of static offset. A weak cross-coupled pair between the paths and
   first-stage sizes chosen by a sweep brought it to within ±14 ps over the
   corners at 10 µA.

Divider fell into wrong cycles
   A plain shift-register divider has wrong cycles at N = 6 and 8. One gate in
   the chain, q2 = q1 & (q0 | q2), breaks them, and every start state now
   reaches the right cycle within 13 clocks.

Divider output edges
   fb rose in about 200 ps with a 0.1 V dip, and q3 showed a 0.25 V bump at
   ss. A larger fb driver, a skewed first inverter, a wider second-stage NMOS
   and skewed q inverters fixed both.

No lock at ss
   At ss the ring's top band gives about 570 MHz at VDD/2, so the loop starts
   30 % slow. While it slips cycles the phase detector gave dn for 11 % of the
   time against 23 % up, because reference edges that land in its 450 ps
   reset are lost, and the net pump current was only 0.7 µA. vctrl rose by a
   few millivolts a microsecond and the settling run did not lock in 3.5 µs.
   Not fixed yet: the ring needs more speed at ss, and the detector a shorter
   blind window. Listed in the pending rows.

Model step response returned NaN
   The loop's transfer function in seconds has polynomial coefficients from
   1 down to about 1e-40, and python-control's step response overflowed in
   the matrix exponential. The model rescales the loop to nanoseconds before
   it computes a step in the time domain.

Phase spacing over its limit
   The first spacing run (20 mismatch samples at tt, first-cut phase buffer)
   gave a worst adjacent spacing error of 15.7 ps, with 12 of the 20 samples
   over 8 ps. One buffer alone had about 2.0 ps rms of rising-edge delay
   mismatch against the 1.3 ps budget, from the input pair, the small NMOS
   mirror, the low-Vt first inverter and the small devices of the inverter
   chain in roughly equal parts. The buffer was resized (see below and the
   run notes), and its mismatch in the one-buffer bench fell to 1.6 ps, but
   the row still fails (worst 13.7 ps). The ring's own mismatch gives about
   2 ps rms per spacing against its 0.7 ps share, and the buffers in place
   give more spacing error than the one-buffer bench predicts. Not fixed yet.

Larger mirror made the buffer worse
   Growing the phase buffer's NMOS mirror from 1.5/0.25 to 3/0.5 µm halved its
   threshold mismatch but raised the buffer's delay mismatch, and a 3/0.25 µm
   mirror did the same. The rising output follows amp rising, and amp rises
   only as fast as the mirror's output device lets go of it, so a slower
   diode node makes the release both later and more sensitive to the mirror's
   mismatch. The mirror is now 2.2/0.3 µm, the best of the sizes tried.

Raised trip point made the buffer worse
   A wider PMOS in the first inverter (trip point above 0.8 V) raised the
   delay mismatch of the rising edge by about 15 %. A lower trip point helps
   the rising edge but delays the falling one, and the duty cycle then drifts
   to 55 %. The first inverter is now 3/2.2 µm with standard Vt, and the
   falling path of the chain was widened to keep the duty cycle within a few
   percent of 50 %.

Threshold steps read the buffer's mismatch low
   A linear sum of per-device sensitivities (a 10 mV step in series with each
   gate, weighted by the kit's threshold mismatch) gave 15 to 25 % less delay
   mismatch than Monte Carlo samples of the same buffer. The steps were kept to
   rank the devices, and every mismatch figure quoted comes from Monte Carlo
   samples.
