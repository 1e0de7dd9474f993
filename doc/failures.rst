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
Phase detector without frequency memory
   The first detector made up from a static NAND of refi and its armed flag,
   with a weak latch behind a transmission gate to hold it. When refi fell the
   NAND's PMOS pulled the output up against the latch, and at tt and ss it won,
   so up dropped with refi and fb 25 % slow gave about half of an ideal
   detector's up time. The detector is now a TSPC design. The output node falls
   only on an input's rising edge while its armed node is high, and is restored
   only when the reset clears the armed node, so up and dn hold through any
   number of edges of the other input. The charge bench (``pfdcharge``) holds
   it at every corner.

Copy of refbuf slower at ss
   The dummy load on fbi was a MIM plate, which followed the capacitor corner
   while the sampler clock and logic entry on refi follow the transistors, so
   the copy was 21 ps slower than refbuf at ss in the lock bench. The dummy is
   now the gates of a clock inverter (four 1.5/3 µm pairs), sized so that the
   copy matches refbuf within 1 ps at tt in ``make pfdcp``.

Fast fb edges lost in the reset
   The first TSPC version kept the old reset path (a NOR with series PMOS and
   two delay inverters) and gave up and dn pulses of 380 to 400 ps at tt. In
   the first charge run an fb edge 0.5 ns after each third reference edge fell
   inside the reset and was lost, and fb 50 % fast gave 55 % of the ideal
   charge. The NOR of yu and yd now drives rst directly and the output node
   pull-up is wider, which brought the pulses to about 240 ps at tt and 300 ps
   at ss.

Reference watch aliased on a slow divided clock
   The first reference watch passed a single refi toggle into the fb domain.
   In the logic bench around the loop model at ss, the first search trial
   (band 4 at VDD/2) gives fb near 52 MHz, so the toggle flipped twice between
   most fb edges and looked still. ref_missing rose, the refi side took it for
   a returning reference and restarted the sequence every few cycles, and the
   search never finished. The watch now passes a 4-bit Gray count of refi
   edges, which aliases only with fb near f_REF/16.
Band code lost in the ring fit
   The fit across bands set the band bits with one ``alterparam`` command
   holding all three, and ngspice applied only the first. Band 7 ran as
   band 1 and gave 12 % more current than band 0 instead of 88 %. Each bit
   now has its own ``alterparam`` line.

Ring too slow for a fit point at 0.7 V
   At ff, band 0 at vctrl = 0.7 V runs near 85 MHz after a slow start, which
   leaves too few cycles in a 26 ns fit run. The fit across bands starts at
   0.8 V, below the lowest vring the band search tries at VDD/2, and the
   settling run reports whether vring stayed inside the fitted range.

Fitted ring off the transistors at the lock point
   The ring fit across bands interpolates between points up to 0.2 V of vring
   apart. At ff the transistor ring ran 1.1 % fast at the settling run's lock
   point, so the transistor run's phase walked by about 100 ps a cycle. The
   bench now measures the transistor ring 20 mV either side of the lock point
   and starts the transistor run with vctrl and C1 moved by the error over
   K_CCO (-4.2 mV at ff, -0.09 mV at tt).

Pump enable kicked the transistor run
   Enabling the pump 1 ns after the first lined-up edge pushed vctrl up by
   3.4 mV at tt and moved fb by about 100 ps (early at tt, late at ff), so the
   cycles meant to be steady were a correction and the ripple read 0.56 mV at
   tt. en is now high from the start, as the logic holds it in lock, and the
   reference copies fb until it is lined up. The ripple at tt is then
   0.025 mV.

Reference handed over too early
   The first version of that fix switched the reference from its copy of fb
   to the lined-up pulse at the hold. The fb edge between the hold and the
   first lined-up edge then found no reference edge, dn stayed on for 10 ns
   and pulled vctrl down by 55 mV. The handover is now a quarter period
   before the first lined-up edge, where both clocks are low.

Lock at ss at the top of the window
   With the detector that holds its outputs, the settling run at ss pulls in
   from band 7 and declares lock 3.69 µs after release, but vctrl settles at
   1.199 V, K_CCO there is 0.31 GHz/V, and during pull-in vctrl overshoots
   the window and vring leaves the ring fit by 12 mV. The lock point itself
   is inside the fit by 0.4 mV. Not fixed here: the ring's speed at ss is
   being reworked.

Line-up taken while the ring was still settling
   With the pump on from the start, the detector's first pulse raised vctrl
   by 16 mV at ff, and the ring's period was still 0.7 % short at fb edges 3
   and 4, where the line-up took it. The reference came 150 ps early, the
   steady cycles drifted to 70 ps and the correction read the wrong sign.
   The line-up now waits until 82 ns and takes the period from edges 7 and 8.
