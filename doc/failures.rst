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
   beside devices now follow a dollar sign.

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

Phase detector without frequency memory
   The first detector made up from a static NAND of refi and its armed flag,
   with a weak latch behind a transmission gate to hold it. When refi fell
   the NAND's PMOS pulled the output up against the latch, and at tt and ss
   it won, so up dropped with refi. With fb 25 % slow it gave up 27 % and dn
   9 % of the time, where an ideal detector gives 54 % and 0. The detector
   is now a TSPC design. The output node falls only on an input's rising
   edge while its armed node is high, and is restored only when the reset
   clears the armed node, so up and dn hold through any number of edges of
   the other input. The charge bench (``pfdcharge``) holds it at every
   corner.

Copy of refbuf slower at ss
   The dummy load on fbi was a MIM plate, which followed the capacitor corner
   while the sampler clock and logic entry on refi follow the transistors, so
   the copy was 21 ps slower than refbuf at ss in the lock bench. The dummy is
   now the gates of a clock inverter (four 1.5/3 µm pairs), sized so that the
   copy matches refbuf within 1 ps at every corner in ``make pfdcp``. In the
   lock bench the copy is still 16.6 ps slower at ss (20.9 ps before), so most
   of the difference there is probably the divider's slower fb edge, which the
   dummy can't correct.

Fast fb edges lost in the reset
   The first TSPC version kept the old reset path (a NOR with series PMOS and
   two delay inverters) and gave up and dn pulses of 380 to 400 ps at tt. In
   the first charge run an fb edge 0.5 ns after each third reference edge fell
   inside the reset and was lost, and fb 50 % fast gave 55 % of the ideal
   charge. The NOR of yu and yd now drives rst directly, and the precharge
   PMOS, input stack, clear NMOS and NOR are wider. The pulses are now about
   240 ps at tt and 300 ps at ss, and an edge is lost only when it comes
   within 400 ps (tt) or 550 ps (ss) of the edge that started the reset.

Reference watch aliased on a slow divided clock
   The first reference watch passed a single refi toggle into the fb domain.
   In the logic bench around the loop model at ss, the first search trial
   (band 4 at VDD/2) gives fb near 52 MHz, so the toggle flipped twice between
   most fb edges and looked still. ref_missing rose, the refi side took it for
   a returning reference and restarted the sequence every few cycles, and the
   search never finished. The watch now passes a 4-bit Gray count of refi
   edges, which aliases only with fb near f_REF/16.

Coarse tuning grid in the model bench
   With each band measured at 0.70 V, the preset and 1.20 V only, the model
   took K_CCO at a lock point as the slope of a whole segment. The ring's
   tuning bends near the preset (band 7 at tt rises by 1.95 GHz/V below it and
   by 1.1 GHz/V above it), so f_BW at N = 8 came out at 3.3 MHz where the
   lock bench measures about 4.1 MHz, and lock points just below the preset
   took the steep lower slope. The grid now has a point 40 mV below the
   preset and one 80 mV above it, where the search leaves the lock points.

Agreement run started the model off the transistors' state
   The first agreement run at tt gave step_error_pct = 20.5 % with the two
   frequency peaks within 0.1 MHz of each other. The pump's enable, four
   cycles before the step, leaves the transistors' loop ringing (divided
   periods from 798 to 807 MHz) with C1 1.6 mV above vctrl, and the model
   started with both capacitors at vctrl, so it lagged the transistors for
   the first 60 ns. The model's C1 now starts at the transistors' C1 voltage,
   and the same record then agrees within about 5 %.

Kick steps hidden by the ring's start-up settling
   The first kick run fitted each segment's crossings with a shared period
   and a cubic drift. After the start the converter's mirror gate settles
   with its own pole (about 5 ns), and the period was still creeping by
   0.5 ps a cycle when the kicks began. The null kicks read 1.3 mrad, about
   40 % of a full kick's step, at tt. The fit now carries one decaying
   exponential with a fitted time constant, and the same record gives 0.15 mrad
   on the null kick and a fit residual of 13 fs.

Edge noise of a whole buffer held at its trip
   Holding all of refbuf at its DC trip and dividing the output noise by the
   output slope gave 1.5 ps at tt, because the second inverter's DC gain
   multiplies the first one's noise, flicker included, which a passing edge
   never sees. Each stage now has its own instance with the node ahead of it
   held by a source, and refbuf gives 0.15 ps.

Operating point stalled by dynamic gates at mid-rail
   With the pfd and the lane samplers on the held refbuf and phbuf outputs,
   the DC sweep through the trip ran for minutes and the noise analyses did
   not converge. The loads in the noise decks are capacitors of the same
   estimated size.

Preset leaves C1 short of VDD/2
   From power-up the start-up circuit must charge C1 through R1 and its own
   output resistance, and with preset held it takes 1.9 µs at tt and 3.8 µs at
   ss, 1.71 V and -40 °C for C1 to come within 10 mV of the preset level. The
   sequencer releases preset after 1.36 µs, so the band search counts with
   vctrl 79 mV (tt) to 137 mV (slow cold) below the level in its first window,
   and vctrl falls to 0.75 V at release at slow cold (``benches/startup.sp``).
   The settling run of the lock bench starts C1 at VDD/2 and does not show it.
   Fixed in commit d70a194 (entries "Preset on vctrl alone sagged through R1"
   and "Release dip from the switches' channel charge" below).

Top band short of 800 MHz at ss
   Measured on the first ring with its converter, lane loads and the top's
   wire loads at ss, the top band gave 764 MHz at vctrl = 1.1 V and 801 MHz
   only at 1.2 V, with vring at 1.40 and 1.43 V. The mirror was out of
   headroom there, and a ring twice as wide gained only 21 % at the same
   vring because its own capacitance grew with it. The fix was the secondary
   input: at twice the primary it sets most of the speed, and the ring gives
   943 MHz at vring = 1.25 V at ss where the first ring gave 615 MHz.

Ring latched or ran in a slow mode at low vring
   A ring whose secondary input was four times its primary (3, 12 and 12 µm)
   gave 1.10 GHz at vring = 1.25 V at ss, but with its converter it ran at
   196 MHz at tt in band 0 at vctrl = 0.95 V, stage 1 leading stage 0 by
   3/8 of a period, and it stopped at vring near 0.7 V. The cross-coupled
   load held the latch against the weak primary. The primary is now 6 µm and
   the loads 9 µm, which oscillates at vring = 0.7 V at tt (135 MHz). The ring
   bench starts each point from a snapshot of the wanted cycle and fails any
   point whose stage 1 does not lag stage 0 by 1/8 of a period.

Bottom band stopped at the bottom of the window
   Re-weighting the band mirror to (3 + band) units, to bring band 0 under
   400 MHz at ff, left band 0 with 135 µA at tt at vctrl = 0.7 V, too little
   for the ring to run. With a base of 9.5 I_ctrl the ring still latched at
   ff in band 0 at 0.7 V (192 µA, vring 0.70 V): one stage held against its
   input and took the whole current. At ff the ring stops below about 270 µA,
   and with the first converter I_ctrl at 0.7 V was half of that at 0.8 V.
   M1 is now four times wider (160/0.5 µm), which raises I_ctrl at 0.7 V from
   20 to 30 µA at ff, and the base is 10 I_ctrl with 1.5 I_ctrl a band.
   Band 0 at 0.8 V at ff then runs above 400 MHz on the schematic (see the
   run notes), so the ring needs a lower stopping current before both ends
   can be met.

Peaking above 2 dB at low N
   The model bench at tt puts the worst peaking at 2.67 dB (N = 4, band 1),
   over the specification's 2 dB, with 2.0 to 2.3 dB at N = 5 and 6. In the
   low bands the loop settles at 0.84 to 0.88 V, where K_CCO/N is up to 1.6
   times its value at N = 8, so f_BW rises to 4.7 to 5.1 MHz and the
   converter's pole (27 MHz there) and the C2 pole eat the phase margin
   (43° against 51° at N = 8). Not fixed yet.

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

Ring bench over its time limit
   On a loaded machine the first ring bench took over 15 minutes at ss and
   over 30 at ff, most of it in points rerun with a 60 ns record because
   they held fewer than three cycles in the first one. Points are now rerun
   only below two whole cycles, with a 20 ns record after 5 ns, the first
   record starts after 3 ns, and the bench's limit is 45 minutes.

Line-up taken while the ring was still settling
   With the pump on from the start, the detector's first pulse raised vctrl
   by 16 mV at ff, and the ring's period was still 0.7 % short at fb edges 3
   and 4, where the line-up took it. The reference came 150 ps early, the
   steady cycles drifted to 70 ps and the correction read the wrong sign.
   The line-up now waits until 82 ns and takes the period from edges 7 and 8.

Converter pole lowered by the band switches
   With the band segments switched at their gates through 1 µm transmission
   gates, the gates' resistance and the segments' gate capacitance put the
   converter's pole near 14 MHz at tt. Its phase at 4 MHz was -16°, where
   the first loop's converter gave -7°, and the model bench refused a
   single-pole fit (7.5° off between -3° and -60°). An AC run of vi alone
   with 8 µm gates gave 20 MHz (-11° at 4 MHz). The gates are now 8 µm, the
   pole is fitted up to -30° of phase, and C2 went from 0.8 to 0.3 pF to win
   back phase margin.

Bandwidth above 5 MHz at N = 4
   On the model bench's tt parameters from the first ring, f_BW in the
   searched band ran from 3.9 MHz (N = 7) to 4.9 MHz (N = 4), and with the
   lower converter pole and C2 = 0.3 pF it reached 5.2 MHz. R1 is now 3.5
   units of R2 (three in series and a parallel pair), which scales f_BW by
   0.875, and C1 went from 20 to about 24 pF, the value of the first
   review's fix. These are estimates on the model with the first ring's
   tuning table. The sign-off run gives the figures of the present ring.

Phase spacing over its limit
   The attempts, each the spacing bench with 20 mismatch samples at tt:

   1. The first buffer on the first ring, schematic: 15.7 ps worst, 12
      samples over 8 ps.
   2. The resized buffer on the first ring, schematic: 13.7 ps, 8 over.
   3. The resized buffer on the faster ring, schematic: 25.5 ps, 18 over.
   4. The same on the extracted vco at 800 MHz with the nominal pattern
      trimmed (commit ebf0595): 15.15 ps, 15 over.
   5. The AC-coupled buffer on the single-path ring with a 3 µm p-channel
      input (commits 1d1fe0b to 6e725b6): 7.22 ps, none over, 1.99 ps rms
      per spacing. The row was met, but the ring was too slow at ss (entry
      below).
   6. The previous ring with the AC-coupled buffer, a fallback check in a
      scratch tree: 11.04 ps, 8 over, 4.87 ps rms.
   7. The AC-coupled buffer on the ring with a 6 µm p-channel input (commit
      65f35b8): 5.14 ps, none over, 2.16 ps rms per spacing. Met.

   Attempts 1 to 4 failed because the mismatch of the previous buffer and
   the alternating pattern of the dual-path ring were each above their
   share (entries below).

Operating point of the AC-coupled phase buffers at ss
   Decks that started the vco and its phase buffers from a bare differential
   start found no operating point at ss: gmin and source stepping failed,
   singular at a buffer's coupled node a, and ngspice fell back to its
   transient operating point, which takes over 10 CPU-minutes. It was seen in
   the noise bench's kick run and, in the clean-clone run of dbd3468, in the
   model bench's vco runs under the pump-diode fault at ss. The model bench's
   vco and detector-reset decks, the noise kick deck and the agreement tuning
   deck now start from the settled-cycle snapshot
   (``benches/settled_cycle.sp``) with each buffer's a and b held. In the
   clean-clone run of eb8c20a the pump-diode fault's model bench finished at
   every corner and the fault was caught. The lock fit, merge and ring decks
   still start bare and did not stall in that run.

Bandwidth under 3 MHz at ss with the new ring and buffers
   With the single-path ring and its p-channel input (commit 65f35b8) and the
   AC-coupled phase buffers, the model bench gave f_BW of 2.82 MHz at ss at
   N = 8 (design run, R1 = 3.2 units): the ring's elasticity at the lock
   point is lower than the dual-path ring's. With R1 at 4 units (commit
   ef90e3a) ss read 3.44 MHz, but ff, at 4.00 MHz with 3.2 units, would
   have come to about 5.0 MHz. R1 is now 11/3 units (14.7 kohm), which
   centres the two between 3 and 5 MHz.

Bandwidth above 5 MHz at ff
   With R1 = 3.5 units the sign-off run of 20 December 2026 (commit 2ea06a4)
   gave f_BW from 4.53 to 5.31 MHz at ff over N (the top at N = 4 to 6, where
   the loop settles low in band 0 and K_CCO/N is largest), while ss fell to
   3.36 MHz at N = 8. The spread over the corners is 1.58 against the 1.67 the
   3 to 5 MHz window allows, so R1 went to 3.2 units (12.8 kohm), which the
   model puts at 3.10 MHz at ss and 4.90 MHz at ff on the same fitted
   parameters. The first try drew the five parallel units as one device with
   m = 5, which the kit's resistor ignores (the lpf bench read 16.0 kohm), so
   they are now five devices.

Contacts of the first vco layout
   Magic's full rules gave 3,360 errors on the first draw of the vco. The
   li over every contact needs 0.08 um beyond it on two opposite sides
   (li.5), and a gate contact must sit 0.235 um from p diffusion (licon.9
   with psdm.5a). The gate pads now start 0.22 um above the diffusion, and
   the li of each source and drain column reaches 0.08 um past its top
   contact.

Tap implants between ring tiles
   The end taps of two neighbouring ring tiles left their implants 0.35 um
   apart, under the 0.38 um minimum (psdm.1 and nsdm.1 in the KLayout deck).
   The tiles are now 1.0 um apart instead of 0.6 um.

Mirror guard ring sized from the wrong row
   The n-tap ring of the mirror took its right side from the last row, but
   the row with M4 is longer by its diffusion break, so its tap came 0.17 um
   from the ring (diff/tap.3). The ring now clears the widest row.

Phase nets loaded by their own wiring
   The first layout ran the eight phase tracks on met3 in a bundle above the
   ring tiles at 0.8 um pitch. The extraction gave 31.6 to 34.9 fF on each
   phase net, mostly coupling between neighbours (6.8 fF from p0 to p1). The
   tracks now run over the tiles, spread over their height, the met1 tracks
   stop at their last tap and the risers are 1.3 um apart. The input fingers
   of each side are also grouped in pairs (two secondary, two primary, two
   secondary) instead of alternating, so fewer gates of two phases sit side
   by side. This gives 20.8 to 21.6 fF.

   stop at their last tap and the risers are 1.3 um apart, which gives 21.4
   to 22.5 fF.

Phase spacing over its limit on the extracted vco
   With the drawn vco in the spacing bench (band 5 at 0.92 V, 20 mismatch
   samples at tt), the worst adjacent spacing error is 17.2 ps against 8 ps,
   with 13 samples over. This is better than the 25.5 ps of the last
   schematic run, which held another band, but the cause found there (ring
   and buffer mismatch, each above its share) stands. Not fixed.

Settling run too short at ss on the extracted vco
   At ss the extracted vco settles in band 7 at vctrl = 0.947 V, where the
   loop's phase closes with a time constant near 27 reference cycles (about
   R1 C1). The settling run stopped 50 cycles after lock was declared, with
   the phase still 14 ps off and moving 1 ps a cycle, so the phase spread
   over the last 20 cycles was 23.6 ps against 20 ps and ``locked`` read 0.
   The run now goes on for 100 cycles after lock. This has not been rerun.

Extracted vco still settling at the end of a fit run
   The fit runs start the vco from its operating point, and the extracted
   block's frequency still falls by about 0.05 % a cycle 20 ns in (800.9 to
   798.9 MHz in band 5 at 0.9 V and tt), because its mirror and vring settle
   more slowly than the schematic's. The two K_CCO points taken from 8 to
   20 ns read the vco about 0.2 % fast, so the tt transistor run started with
   fb drifting late by about 15 ps a cycle and its ripple (0.26 mV) is a
   correction, not the steady spur. Those two points now run 40 ns and are
   read after 24 ns. This has not been rerun.

Stand-in table too coarse at ss
   With each band fitted at 0.8 V, VDD/2 and 1.2 V, the table is linear over
   the 0.345 V between VDD/2 and 1.2 V at ss, where band 7 of the extracted
   vco bends (K_CCO 1.02 GHz/V at 0.947 V against a chord of 0.81 GHz/V). The
   settling run locked where the transistors run 3.9 % faster, so the
   transistor run needed a start shift of -30 mV and began pulling in. Every
   band is now fitted at 1.0 V as well (32 fit runs in place of 24), and the
   bench's time limit went from 60 to 90 minutes for the longer fit.

Agreement at tt with the extracted vco
   The agreement bench at tt missed its row with the vco's extraction in the
   whole loop: 25.9 % of the 8 MHz step against 20 % (6.8 % on the schematic
   before the vco was drawn). Both runs peak near 809 MHz and end within
   0.2 MHz, so the miss lies in the path between. The transistor run began
   the step with 101 ps of phase error. The lock bench's transistor run at tt
   drifted the same way, and there the cause was the two K_CCO points that set
   its start, read while the extracted vco was still settling (entry above).
   The clean-clone run after that move gave 25.0 % at tt, with 95.9 ps of
   phase error at the step, the transistors at 799.5 MHz before it and the
   model starting at 802.0 MHz from the same vctrl. That 0.3 % offset is most
   of the miss. The model bench reads each tuning point 3 to 9 ns after the
   vco starts, while the extracted vco still drifts by 0.05 % a cycle at
   20 ns, so its tuning reads fast. Reading the points later is the likely
   mend and has not been made, so the row is pending.

Model bench short of ring cycles at ff
   On the extracted vco at ff, band 0 at 0.70 V runs near 250 MHz, and the
   model bench's record of 11 ns held only two rising edges, so the bench
   stopped in the clean-clone run on commit 7a6e710. A point that is short
   of cycles now runs again with a record three times longer, and the other
   points keep theirs. The bench alone at ff then met all its rows.

Sampler offset read from its first decision
   The sampler's first decision after the operating point flips at a lead of
   0.8 ps at tt and ff and 2.0 ps at ss, and sign_offset_ps reads that. With
   fb at a constant lead the decision settles from the third reference edge
   and then flips at 4.6, 8.9 and 2.9 ps, so the first decision understates
   the offset. The monitor cases take the settled offset at ss. sign_offset_ps
   still reads the first decision.

Loop outputs late at the slow corner
   In the first routed run of ctrl, preset and en, which leave on refi's
   falling edge, missed setup by 0.38 ns at the slow corner, because every
   output had the 3 ns output delay meant for the chip's test program. That
   left them 2 ns for the tree, the flip-flop (1.14 ns at ss and 1.60 V) and
   the output buffer. band, n, preset and en drive switch gates inside the
   IP, so their output delay is now 1 ns, and the refi paths then met with
   1.05 ns to spare.

Crossing bounds by source name
   The first constraints picked the Gray buses by their source registers
   (``fb_gray*``, ``ref_gray*``). Synthesis merges a Gray count's top bit
   with the top bit of its binary counter, so ``fb_count[5]`` into
   ``gray_meta[5]`` and ``ref_count[3]`` into ``watch_meta[3]`` were left
   out and timed as related clocks. A timing check of the synthesised
   netlist showed it before the first routed run. The bounds now name the
   destination registers and the source clock.

Cold preset slower since the filter changed
   At the crossings with the extracted vco (startup bench, commit 097c989),
   C1 took 3.97 µs at ss, 1.71 V and -40 °C to come within 10 mV of the
   preset level from 0 V. The earlier record gave 3.78 µs, before C1 grew
   from 22.0 to 26.2 pF at that crossing and R1 fell to 3.2 units. The first
   search window now sees vctrl 149 mV below the level (137 mV before). This
   is the case of the entry "Preset leaves C1 short of VDD/2" above. Until
   its fix in commit d70a194, rst_n had to be held 4 µs after power-up.

Agreement missed at tt because the tuning was read too early
   The model bench read each tuning point 3 to 9 ns after the vco started from
   its operating point. There the ring is held still and vring sits at 1.27 V
   against 1.14 V once it runs (band 5 at 0.9 V, tt, extracted vco), and the
   drop at the start kicks the converter's mirror, which recovers with its
   pole (about 7 ns). The points read 802 to 803 MHz where an 80 ns run
   settles at 800.0 MHz, and that 0.3 % put the agreement run's lock point
   off the transistors (25.0 % against 20 % at tt). As a second attempt each
   point was started from the running vring of a short start run and read
   after four ring cycles, with a drift check across the window. That gave
   4.93 % at tt (agreement bench, commit 8c00413) and kept the model rows at
   tt. It has not been run at ss and ff, and it makes the model bench about
   70 % slower, so the bench still reads the points early.

Logic power over its budget line
   The routed logic draws 2.10 mW at typical in the flow's estimate (flow
   bench on commit 6ff1f49, refi and fb at 100 MHz, default activity) against
   the 0.3 mW that the power budget gives it. With every data activity at
   zero it is still 1.50 mW, so the clock tree and the clock pins of the 178
   flip-flops set it, not the switching of the counters. Not fixed. Gating
   the clock of the registers that hold still in lock is the likely mend.
   The whole IP stays under the 10 mW limit at about 9.4 mW.

Sign-off over CI's time limit
   A clean-clone ``.ci/run`` on commit a97edaf took 105 min 46 s on 8 cores
   and 530 CPU-minutes, against CI's hard limit of 120 minutes, and a 2-core
   machine could not have finished it. The extraction draws every finger and
   mirror unit of the vco as its own device (345 transistors), every bench
   that holds the buffers carried 32 lane samplers (352 transistors), and the
   benches ran every band at every point, each read before the vco had
   settled. The command benches now read the vco with its exact parallel
   devices merged to 50 (within 0.002 % of the unmerged netlist in frequency
   and supply current at every corner, row vco_merge_agreement), the lanes
   are a load dummy of the samplers' four clocked devices (row
   lane_load_charge), and each bench runs only the points its rows need. The
   clean-clone run of commit 8ddf9d9 took 27 min 16 s and 109.5 CPU-minutes.
   The run notes give the profile before and after.

Ring bench read before the converter's mirror settled
   At the start of each point vring dropped by about 0.28 V, which kicked
   the mirror gate by about 6 mV, and the gate recovered with a time constant
   near 5 ns. Band 0 at 0.70 V at tt read 272.16 MHz against 269.90 MHz after
   60 ns, 0.84 % fast. Each point now runs twice: a short start gives the
   period and the mean vring, and the read starts from that vring with the
   outputs spaced an eighth of a period apart. The read agrees with a 60 ns
   run within 0.033 % at every corner (ringbench --settling).

Lane load dummy with its output foot on ground
   The first sampler_load had the clocked NMOS of the output stage with its
   source on vss. Its clock charge per edge came out 5.0 % above a sampler's
   with d low, because in the sampler that source sits on a node that the
   precharged stage moves. The source now sits on the dummy's x port, held at
   the level the sampler's own node holds, and the worst difference is 3.3 %
   (ss, d low).

Detector's first pulse kicked the transistor run at ff
   Started from the operating point, the detector gave one long pulse when
   the reference took over. At ff it moved vctrl by 20 mV and left C1 0.4 mV
   high, so fb walked 17 ps a period through the ten cycles and the spur read
   -63.1 dBc. The detector now starts reset through an initial condition, and
   the spur reads -72.5 dBc there (lock bench, working tree).

Spacing snapshot with the divider's clock high
   The spacing bench starts the ring from a snapshot of its settled cycle. A
   snapshot taken with p0 above p4 leaves the divider's clock high at the
   operating point, and ngspice then needed over 2,000 iterations (5.5 to
   25 s) to find it, more than the short record saved. The snapshot is taken
   with p0 below p4.

Stage sweeps stepping gmin at -40 °C
   The noise bench sweeps each buffer stage through its trip at fine steps.
   At ff and -40 °C every DC point of those sweeps needed gmin stepping (a
   lone refbuf inverter does it too), which cost about 570 s of the model
   bench. The sweeps now run coarse and then fine across each trip only,
   going back along each chain, with the same trip points.

Agreement met with each loop in its own lock
   The row missed at tt (25.0 %) because the model started at the
   transistors' vctrl with a tuning table 0.3 % fast, and the transistor loop
   started from the stand-in's vctrl, 180 to 210 ps off its own lock phase at
   the step with an R1 C1 tail still moving. The agreement bench now starts
   the model at its own lock point and the transistors from a vctrl
   interpolated between two settled vco points 20 mV apart, with en high from
   the start and the reference lined up from the pump's net current while it
   copies fb, then trimmed once after two cycles. The model's table still
   reads 0.16 to 0.29 % fast, which no longer matters. In the clean-clone run
   of commit 8ddf9d9 the row reads 3.55, 2.91 and 1.90 % at tt, ss and ff.

Bench parameters overridden by a deck's defaults
   The command benches wrote their ``.param`` lines ahead of the plain deck
   they include, and ngspice keeps the last definition of a parameter. Where a
   deck gives a parameter a default (the lock bench's ``band=7`` in its fit
   and held decks), the deck's value won over the bench's. The lock bench met
   it first and set its values after the include. Every command bench now
   builds its deck through one function that puts the values after the
   includes, and a test holds the order.

Preset on vctrl alone sagged through R1
   With the preset on vctrl alone, C1 charged through R1, and R1's current
   pulled vctrl 30 mV below the level on average in the first count window at
   tt (startup bench from C1 = C2 = 0 V). A switch across R1 in the filter now
   closes while preset is high, so C1 charges with vctrl, and the new
   start-up cell drives both through a pass switch of under 600 Ω. The worst
   sag is 0.37 mV over the corners and crossings (row preset_cold_sag, at
   most 5 mV, commit d70a194).

Release dip from the switches' channel charge
   The first version of the new start-up cell released its pass switch and
   the switch across R1 with a fast edge, and their channel charge pulled
   vctrl down by 53 to 63 mV at release. Both are now driven through a buffer
   that falls over about 10 ns, so the pass switch opens last and the
   divider takes most of the charge back. The dip is 12 to 20 mV and vctrl
   settles within 1.3 mV of its value at release.

Nominal spacing error from the vco's phase tracks
   Without mismatch the spacing bench gave 2.25 ps worst at tt on the
   extracted vco, and 0.03 ps on its schematic. The tracks couple unevenly
   (p7 to p0 by 1.75 fF against 3.0 to 3.2 fF between the other neighbours,
   and five of the pairs three stages apart 0.3 fF less than the other
   three). The top now adds six coupling trims and per-node ground loads that
   make up every difference of 0.2 fF or more, which gives 0.45 ps (row
   phase_spacing_nominal, commit ebf0595). They must be taken again when the
   vco is redrawn.

Dummied aux outputs behind the divider's
   div_dummy held all four copies of the flops' first-stage clock PMOS on
   vdd, but in a flop that device has a channel only while d is low, which
   each Johnson stage is for half the time. The aux outputs with dummies were
   7 ps behind the one with the divider. Two of the four copies now sit on
   vss, and the dummied outputs lie within 1.5 ps of the divider's mean edge
   (commit ebf0595).

Alternating spacing error from the dual-path secondary
   In the previous ring the secondary input (from two stages back) was twice
   the primary, so stages 0 and 2 formed one ring and stages 1 and 3
   another, tied only by the primaries. Mismatch that skewed one pair
   against the other was corrected only weakly, and 75 % of the ring's
   random spacing error alternated in sign from one spacing to the next.
   Each output is now driven mostly by the previous stage, with a
   one-finger secondary and a p-channel input (commit 1d1fe0b). The ring's
   random part fell from 3.46 to 0.87 ps rms per spacing and the
   alternating share from 75 to 34 % (extracted vco, 20 seeds).

Single-path ring held the common-mode state
   The first drawn single-path ring (primary 12 µm, no secondary, 3 µm
   p-channel input, 9 µm loads) passed DRC and LVS, but the extracted vco
   held the common-mode state (stages 0 and 2 high, 1 and 3 low) and gave 0
   cycles at every corner in the start row. The p-channel input holds that
   state once nothing pulls the high stages down. A one-finger secondary
   (3 µm) was put back, and the start row gives 10, 8 and 12 cycles at tt,
   ss and ff (commit 1d1fe0b).

Ring with a 3 µm p-channel input too slow at ss
   With the new buffers the extracted vco reached only 896 MHz at band 7
   and vctrl = 1.2 V at ss. The loop locked in band 7 at 0.996 V, where
   K_CCO fell to 0.52 GHz/V, the model bench's bandwidth read 1.75 MHz at
   ss and the lock bench at ss lost lock. The ring bench's range row had
   passed, because it checks only that band 7 reaches 800 MHz and not the
   gain at the lock point. The p-channel input is now 6 µm in two fingers,
   which gives 1020 MHz there, and the lock bench at ss locks (commit
   65f35b8).

Ramp drive understated the buffer's mismatch
   The one-buffer bench drove each copy with complementary 300 ps ramps,
   which match the ring's slope at the crossing but not the slow tail
   around it, where the previous buffer decided. It read 1.6 ps an edge,
   against 3.4 ps with the ring's own waveform, which matched the spacing
   deck in place. The buffer candidates were compared with the ring's
   waveform through 2 kohm.

Spacing snapshot without the buffer's first output
   The AC-coupled buffer's node a needs about 60 ns to reach its bias, so
   the spacing bench's snapshot holds it. With a alone held, a b caught
   mid-edge put the wrong charge on a through the gate-drain capacitance,
   and the spacings drifted for tens of ns (0.70 instead of 0.34 ps
   nominal). The snapshot now holds b as well, at an instant when every b
   is near a rail (commit 6e725b6).

Noise kick run without an operating point at ss
   With the new buffer the noise bench's kick run, started from a bare
   differential start, found no operating point at ss (singular at a
   buffer's a). ngspice fell back to its transient operating point, which
   ran for over 10 CPU-minutes. The deck now starts from the spacing
   bench's snapshot with a and b held.

Noise sweep window missed the buffer's trip at ff
   The noise bench swept the first phase-buffer stage from 0.2 to 1.0 V, and
   at ff the new buffer's trip lay outside that window, so the bench
   failed. The stage is now swept over the whole supply (commit f4dfc3a).

Monitor counts off where the logic changed its sampling rate
   With the monitor summing the lock detector's differences, a window that
   held a change between sampling every cycle and once a block read 6 to 14
   edges off (1,042 for 1,030 edges with fb at 1.005 f_REF, logic bench on
   the first gated RTL), because the samples' delay to the monitor differs
   between the two rates. The monitor now samples the Gray count on its own at
   every block's end and takes the difference a block later, so its windows
   are whole blocks of samples at either rate.

Register bank never reset in d_cosim
   The gated register bank is reset by the synchronised reset, whose flip-flops
   start at zero in a two-state simulator, so it never fell and the bank kept
   N = 0 (the cosim check read n3 low). Every clock gate now also runs while
   reset is held, so the reset branch is taken on a clock edge.

Gray counter too slow for fb
   Taking the counter's parity from its six bits put four XOR cells after the
   flip-flops, and five bits missed fb's 2.5 ns by 0.234 ns at the slow
   corner. A flip-flop now holds the parity, loaded with the parity of the
   next code, so it also follows the code from any state within one edge.

Loop outputs past their budget behind two gates
   With preset, en and pd on the event-gated clock, refi reached them through
   two gates and five buffers, and preset missed its 1 ns output budget by
   0.164 ns at the slow corner. They are clocked one gate nearer refi.

refi without a clock tree
   Leaving refi's few ungated sinks without a tree, as fb has, made the skew
   to the gated trees so large that hold repair added delay cells worth
   55 µW and the locked-state figure rose to 0.424 mW. refi keeps its tree.

Floating nodes in power-down
   With the reference held low, the monitor sampler's qb and the divider's
   flip-flops' qb float, and their output inverters drew 8.1 µA (sampler) and
   up to 43 µA (divider at tt and -40 C); the operating point then depended on
   gmin. The sampler now has a weak keeper on qb, and pd pulls each of the
   divider's qb low. The phase buffers' off pfets leaked
   2.7 µA each at ff and 105 C with their outputs low: xp1 sits on a high-Vt
   header that pd turns off, and xp3 and xp4 are high-Vt. The detector's dummy
   load got a high-Vt header and the reference buffer high-Vt pfets. ff at
   105 C fell from 40.75 to 9.35 µA, of which the logic's leakage is 5.33 µA.

Divider keepers left the loop decks without an operating point
   Keepers on the divider's qb made every flip-flop a latch, and the lock
   bench's fit deck, which starts the vco and its buffers bare, then went to
   ngspice's transient operating point and sat there for minutes at tt. A
   power-down pull-down on qb in their place still did it. The decks that hold
   the vco with its buffers and divider (the lock bench's fit, the merge check)
   now start from the settled cycle, as the spacing and model decks do, and
   converge in about two seconds; the divider holds qb with pd alone. The ring
   bench, which keeps its own scaled start of the ring, stalled the same way at
   ss in a clean-clone run (no result in 20 minutes). It now also starts the
   phase buffers' coupled nodes and first inverter outputs as in the settled
   cycle, and ran its 16 points at ss in under two minutes.

Settled cycle out of date after the buffer change
   With the power-down devices the phase buffers' coupled nodes settle about
   25 mV lower, so from the old snapshot they drifted for tens of ns, and the
   agreement bench's tuning run at ss read the vco 0.012 % apart across its
   window, over its 0.01 % check. The snapshot was taken again from an 80 ns
   nominal spacing run at tt with the new buffers, at an instant where every
   first-inverter output is within 100 mV of a rail.

Power-down deck read a negative current
   The power-down deck first set the divider's qb high for its keeper state.
   With pd pulling each qb low, the divider discharged inside the measurement
   window and that state read -0.53 uA at ff and -40 C. The deck no longer
   sets the divider, which pd holds, and every state reads positive.

Lock bench's transistor run without an fb edge
   From its bare start the whole-top transistor deck also went to ngspice's
   transient operating point once the divider had keepers, and fb never
   crossed, so the bench's measures failed. It starts from the settled cycle
   under the top's instance, as the agreement bench's step deck does, and a
   test holds both copies to the snapshot.

Gray counter on fb_half missed setup between its two edges
   The first version of the counter on fb_half checked the whole code's parity
   before each step, so bits 5 to 1 on the falling edge waited for bit 0 from
   the rising edge through a six-input parity and a mux. At the slow corner
   with fb at 391 MHz that half period missed setup by 0.24 ns. Bits 5 to 1 are
   now a Gray counter of their own, and bit 0 is loaded from a flip-flop that
   holds their parity, so each half-period path is a flip-flop and an
   inverter. The slow corner's setup slack went to 0.44 ns.

Skipping refi in the tree builder dropped every gated tree
   To give refi one buffer instead of a root and two leaves, refi was first
   named in the tree builder's skip list. The builder finds the gated clocks by
   tracing from refi through the gates, so it then built no tree at all, and
   seq_gate drove its 38 flip-flops with a 1.9 ns edge. The trees are now built
   for the six gated clocks by name, and refi's buffer is placed before them.

Reference watch set ref_missing after reset
   With the watch on fb_half and two quiet samples to set ref_missing, its
   pipeline left reset full of the block count's reset value, so the first two
   samples looked still before the first refi edge had crossed. lock_lost then
   read 1 at reset in the registers case and in both monitor-in-lock cases.
   The pipeline now leaves reset as if the count had just stepped twice.

Reference watch too slow with three quiet samples
   Three quiet samples on fb_half, which would tolerate fb up to 6 f_REF as
   the watch on fb did, dropped lock 110 ns after the first missing reference
   edge, over the logic bench's 100 ns. Two quiet samples drop it at 85 ns and
   tolerate fb up to 4 f_REF, above the 391 MHz fb can reach.

Operand isolation of the decision sum raised the logic's power
   Feeding the window's decision adder with the block's count only at a
   block's end, so that the adder would not switch with every decision, put
   the isolating gates on q_sample and the block count, which switch on every
   cycle. The routed netlist grew by 66 cells and the locked-state power went
   from 0.282 to 0.307 mW in the gate-level estimate. The change was dropped.

Lock fell late in the routed logic after the reference stopped
   Run through the reference-loss case at gate level, with 1 ns of
   clock-to-output on every flip-flop, the routed logic dropped lock 105 ns
   after the first missing reference edge, over the logic bench's 100 ns,
   where the RTL gave 85 ns. In lock the reference count changes on the same
   edges on which fb_half samples it, so with real delays a sample can land
   after the change, and the watch then needs one more sample of 20 ns. In
   lock fb is within a count of f_REF, where the count changes between every
   two samples, so one quiet sample now drops the lock output and the two
   that set ref_missing restart the loop as before. Lock falls 60 ns after the
   first missing edge in the RTL and 80 ns in the routed logic. The flow bench's gate-level run now takes
   the routed logic through the reference-loss and power-down cases, held by
   the own row logic_gate_modes.

Waking from power-down drove the ring below ground
   In power-down each phase buffer's coupled node sits at VDD and its ring
   node near 0.18 V, so the 133 fF coupling capacitor holds about 1.6 V. pd
   fell on the edge that raised preset, so the buffers' feedback closed and
   pulled the coupled nodes down while the ring had no supply yet, and the
   capacitors dragged the ring nodes with them. The wake bench, run at tt with
   pdph falling with pd, gave ring nodes at -0.49 V and vring at -0.39 V,
   below -0.2 V for 34 ns, and all eight phases high together for 18 ns. The
   buffers and the divider now have their own power-down, pdph, which the
   logic releases at the end of the preset state, 180 ns after pd falls on a
   wake by a write. The ring then runs at full swing, and the lowest ring node
   is -0.04 V at every corner.

A release a few cycles after preset was still too early
   From the cold filter that power-down leaves, vctrl needs 22 to 55 ns to
   reach the window and the ring some cycles more to reach its swing, so a
   release a few reference cycles after preset would repeat the failure above
   at the slow corners. In the wake bench the ring starts 40 ns after pd falls
   at tt. The release at the end of the preset state leaves about 140 ns of
   margin, and the buffers' bias settles through the search's first settle
   wait.

A single pmos pass could not make the reference gate's latch
   The first latch for refbuf's gate passed refon through one PMOS gated by
   the reference, so that it was transparent while the reference was low
   without an inverted copy of it. The PMOS passes a low only down to its
   threshold, raised by body effect, and en stopped at 0.97 V at tt, above
   the forward inverter's switching point, so the gate never closed and
   refi kept running. Two PMOS stacks gated by the reference now pull en or
   its complement fully high, and a weak cross-coupled pair holds them.

The routed logic's state machine is recoded
   The logic bench read the sequencer's state to check the buffers' release
   against the preset state. Synthesis recodes the state machine one-hot,
   so the routed netlist's state is eight nets of other meaning, and every
   gate-level case stopped. The release is now read on the logic's outputs,
   from rst_n rising or preset rising to pdph falling, in the RTL and the
   routed netlist alike.

The lock bench's capacitance run could not start at the slow, cold crossing
   The fit ended with an AC analysis at vctrl = 0.853 V for the converter's
   input capacitance. AC needs an operating point, and a running ring has
   none: at ss, 1.71 V and -40 °C gmin and source stepping failed and the
   transient operating point did not settle in 25 minutes. The capacitance
   now comes from a 10 mV step of vctrl with the ring running, as the charge
   over whole ring cycles, within 0.9 % of the AC figure at the corners.

A fit point at the slow, cold crossing held two ring edges
   Band 7 at the low end of its curve runs near 440 MHz at ss, 1.71 V and
   -40 °C, so its 6 ns record held two ring edges and the fit stopped. A
   point with fewer than three edges is now run again alone with a record
   three times as long, as the model bench's vco fit already did.

The spacing was read before the buffers' bias had settled
   Each draw was read 4 to 8.6 ns after it started from the tt snapshot,
   against a bias time constant of 12 to 15 ns, and comparing three cycles
   could not see the tail: runs to 90 ns moved a draw by up to 1.3 ps. Each
   draw now starts its coupled nodes from a run of its own buffers, with an
   exponential fitted to their per-cycle means, and prints its residue.

The gated refbuf's stage sweep found three trips
   The jitter estimate sweeps refbuf's input stage at DC to find its trip.
   With the gate's latch in the cell, the sweep near mid-rail found the
   latch in either state, and the stage's output crossed its level three
   times, so the model bench stopped. The stage deck now holds the latch's
   output open, as it is whenever the loop runs.

A ring stopped by power-down looked started at once
   The wake bench took the ring as started once p0 and p4 were 0.5 V apart.
   After power-down entered from a running ring, the ring at ss, 1.71 V and
   -40 °C kept its nodes apart for the whole 500 ns, so a second wake read
   as started at 0 ns. The start is now the first rising edge of p0 - p4
   through 0.5 V.
