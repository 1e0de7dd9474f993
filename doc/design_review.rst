Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second reading of the plan and the specification added the ring
start-up case. DR10 to DR15 came from reading the first loop's netlists and
waveforms, DR16 to DR21 from a review of the plan's second revision,
DR22 to DR24 from drawing the vco, DR25 to DR31 from a review of the third
landing, DR32 to DR37 from a review of the plan's third revision, and DR38
to DR51 from a review of the fourth landing and of the plan's fourth
revision. DR41 to DR46, DR49 and DR50 concern the logic's lifetime, the duty
monitor and the drawn phase buffers, which are not built yet, and are not
listed below. Each
finding is kept here with its fix and the run that covers it. Where nothing
covers it yet, the table says so. DR1 to DR21 quote the clean-clone sign-off
run of 20 December 2026 on commit 2ea06a4 (the schematic), and DR19 and DR22
to DR24 the later clean-clone run on commit 7a6e710 (the extracted vco).
DR25 to DR37 quote the clean-clone ``.ci/run`` of 21 December 2026 on commit 8ddf9d9, unless another run is named. DR26, DR27, DR33 and
DR35 quote design runs of ``signoff sim`` on the commits they name. Those
marked open are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The crossover follows R1/R2 but the zero and the C2 pole follow the
       absolute R and C. With C1 = 14 pF, peaking reaches 2.3 to 2.7 dB at ff.
     - Serious
     - C1 = 23.75 pF. R1 is 3.2 R2 units (12.8 kohm) and C2 0.3 pF, set
       from the measured K_CCO, G_m R2 and converter pole, which puts the
       zero near f_BW/7 and the C2 pole near 40 MHz.
     - The model bench with each corner's own R and C at every N: peaking
       at most 1.08, 0.98 and 1.27 dB at tt, ss and ff (row peaking).
   * - DR2
     - In lock the fb and refi edges coincide, so logic clocked on refi can't
       count divided edges. Lock would never be declared.
     - Serious
     - A Gray counter clocked by fb, read through two flip-flops on refi's
       falling edge.
     - Logic bench, forced fb at f_REF with skews of 0, ±100 ps and ±5 ns,
       and at 0.5 to 2 × f_REF: each count within 1 of 32 f_fb/f_REF, lock
       declared only at f_REF (row logic_bench, 0 failures of 38 cases).
   * - DR3
     - At ss the top band can miss 800 MHz at VDD/2 after extraction, and
       the search gave up although raising vctrl would reach it.
     - Serious
     - The code found is a start point, and search_fail is set only when
       lock fails within 300 cycles. The top band must reach 1.35 GHz at
       1.1 V at ss on the schematic.
     - The logic bench's case with code 7 counting 26 at VDD/2 still
       declares lock, and band tables 2 % and 5 % out of reach end in
       search_fail with no restart. The faster ring gives band 7 1178 MHz at
       ss at 1.2 V on the schematic (ring bench).
   * - DR4
     - The static phase error is measured from the reference pin, so the
       whole refbuf delay (100 to 240 ps) adds to it.
     - Serious
     - pfd holds a copy of refbuf on its fb input, with a dummy so that fbi
       and refi carry the same load.
     - The lock bench prints refbuf_delay_ps and copy_delay_ps beside
       phase_error_ps. The copy is 5.7, 9.7 and 2.5 ps slower than refbuf at
       tt, ss and ff, within the 20 ps budget, and the static phase error is
       1.3, -1.1 and 5.0 ps (row static_phase_error).
   * - DR5
     - The closed-loop run steps at about 5 ps, so a whole run on
       transistors takes far longer than the CI budget.
     - Serious
     - The 100 ns slice was measured first (run notes). The whole run is
       the make target ``lock-full``; CI holds the lock row through the
       specification's two runs.
     - Run notes: the slice, the timed whole run at tt and the timed
       ``signoff run``.
   * - DR6
     - K_VCO is up to 2.6 GHz/V, so 2 mV of ripple gives -31.8 dBc.
     - Moderate
     - Ripple budget 1.2 mV. The pump steers its current to a dump node held
       at vctrl and has half-size dummy switches.
     - The lock bench prints spur_dbc with ripple_mv and kcco_ghz_per_v,
       now from the transistor run: -90.7, -60.9 and -67.1 dBc at tt, ss and
       ff (row reference_spur).
   * - DR7
     - The PMOS diode and mirror of vi are not degenerated and add more
       noise at vctrl than R1.
     - Moderate
     - Budget jitter at ss with a line for vi. The mirror uses low-Vt PMOS
       of 3/1 um units, so that the overdrive stays near 0.3 V while M1
       keeps its headroom at 1.71 V.
     - The model bench's jitter by source at ss: vi 4.44, R1 3.71, pump
       2.16, ring 1.30 ps, total 6.38 ps rms, an estimate from simulated
       sensitivities and device noise (row jitter).
   * - DR8
     - A change of N in lock leaves vctrl outside the control window.
     - Moderate
     - Any write to CTRL restarts the sequence.
     - Logic bench, N from 8 to 4 and 4 to 8 in lock at ss and ff
       parameters: lock returns within 5 µs and the model's vctrl stays
       inside 0.70 to 1.20 V (row logic_bench).
   * - DR9
     - A missing reference leaves lock asserted while vctrl decays.
     - Moderate
     - An fb-domain counter drops lock after 8 divided edges with no
       reference edge.
     - Logic bench, a 2 µs reference loss at ss and ff parameters: lock
       falls after 75 ns and returns within 2.8 µs (row logic_bench).
   * - Ring common mode
     - An even ring has a static common-mode state (stages 0 and 2 with both
       outputs high, 1 and 3 with both low). If current returns into that
       state a preset does not clear it.
     - Moderate
     - In this ring the secondary input of each stage comes from the stage
       two places back, which sits in the same common-mode state, so the
       high stages are pulled down and the state can't hold. No forcing
       devices were needed.
     - The ``ringstart`` bench starts the ring from that state in the
       slowest and fastest bands at every corner and counts cycles.
   * - DR10
     - The first pfd dropped up and dn with its inputs (a static NAND
       fought by a weak latch), so with fb 25 % slow it gave about a third
       of a true PFD's net charge and wrong-way pulses at tt and ss.
     - Serious
     - A TSPC detector whose up and dn hold until the reset, whatever the
       inputs do, with a NOR of the two output nodes driving the reset
       directly (pulses of about 240 ps at tt and 300 ps at ss).
     - Rows pfd_net_charge_slow and pfd_net_charge_fast (charge bench, at
       least 80 % of an ideal detector's, right sign, every corner):
       91.1 and 88.1 % at tt, 91.2 and 88.4 % at ss, 91.4 and 86.9 % at ff. The lock bench's settling run at every corner.
   * - DR11
     - At ss the top band reached 800 MHz only at vctrl = 1.2 V, because the
       ring's frequency there was set by the voltage the mirror could give
       it.
     - Serious
     - The secondary input (from two stages back) is now twice the primary,
       which raises the frequency at a given vring, and the band segments
       are switched at their gates so no switch drop eats the mirror's
       headroom. The mirror gives (10 + 1.5 band) I_ctrl and M1 is four
       times wider.
     - The ring bench at every corner (range and overlap items on the
       schematic): band 0 at 0.70 V gives 313, 322 and 282 MHz and band 7 at 1.20 V 1504, 1178 and 1862 MHz at tt, ss and ff, with at least 95 % overlap. Band 7 at ss gives 1138 MHz at vctrl = 1.1 V
       (ring bench deck run outside the sign-off tool). Still short: band 0
       at ff gives 520 MHz at vctrl = 0.8 V against the 400 MHz aim, because
       this ring stops below about 270 µA at ff.
   * - DR12
     - The converter's mirror puts a pole inside the loop, which a model
       without it would miss.
     - Serious
     - The model carries the converter's measured pole at the lock point.
       With the gate-switched segments the pole fell to about 14 MHz at tt,
       so the segment gates were widened (about 20 MHz in an AC run of vi)
       and C2 went from 0.8 to 0.3 pF.
     - The model bench prints vi_pole_mhz and vi_phase_deg beside
       bandwidth and peaking: the lowest pole at a lock point is 17.2, 16.2 and 18.9 MHz at tt, ss and ff, adding -14.4, -14.6 and -14.4 degrees at f_BW.
   * - DR13
     - The spur came from the settling run, whose stand-in ring puts no
       kickback on vctrl.
     - Moderate
     - The transistor run starts from the settling run's final state, takes
       ripple and spur over its first steady cycles and checks the
       correction's sign after a 100 ps reference phase step.
     - Row reference_spur from the transistor run: -90.7, -60.9 and -67.1 dBc at tt, ss and ff, with 0.0034, 0.1215 and 0.0504 mV of ripple, and the right sign after the step at every corner.
   * - DR14
     - The phase spacing was over its limit before layout.
     - Moderate
     - The phase buffer was resized for delay mismatch (input pair, tail,
       mirror, first inverter).
     - Spacing bench, 20 samples at tt: not met (see DR21).
   * - DR15
     - The copy of refbuf was 21 ps slower than refbuf at ss because its MIM
       dummy followed the capacitor corner. The lock bench preset its band
       from a table.
     - Minor
     - A gate-load dummy in place of the MIM plate. The settling run is now
       a cold start and its band is the one the logic's search picks.
     - The lock bench prints refbuf_delay_ps, copy_delay_ps and
       searched_band, and the model bench its searched_band: searched band 3, 6 and 0 at tt, ss and ff in the lock bench, and 3, 6 and 0 in the model bench, and the copy within 10 ps of refbuf.
   * - DR16
     - At ss the first loop would settle near the top of the window, where
       the ring is no longer elastic, and f_BW would fall near 2.2 MHz.
     - Serious
     - The faster ring puts every corner's lock point near the preset.
       Its elasticity there is 0.66 to 0.77 against the 0.8 aim, since the
       ring's swing follows vring, so the bandwidth row is what decides.
     - The model bench prints f_BW, vctrl, I_cp and K_CCO at N = 8 and
       N = 4: at N = 8 f_BW is 3.10 MHz at ss (vctrl 0.848 V, I_cp 7.88 µA, K_CCO 1.38 GHz/V) and at N = 4 4.85 MHz at ff (vctrl 0.756 V, I_cp 5.41 µA, K_CCO 2.12 GHz/V), and the bandwidth row gives 4.53, 3.10 and 4.90 MHz at tt, ss and ff.
   * - DR17
     - A fixed 32-cycle window with a tolerance of ±1 declared lock on any
       frequency within 3 %.
     - Serious
     - A running difference of reference cycles and divided edges,
       restarted at ±2, lock after 128 cycles and dropped at ±2.
     - Logic bench: fb at 0.97 to 1.03 × f_REF never holds lock, and the
       band tables 2 % and 5 % out of reach end in search_fail (row
       logic_bench, 0 failures of 38 cases). The logic fault
       ``lock_window_32`` is caught by it.
   * - DR18
     - The logic can't start in lock in the short transistor runs, whose
       pump would never turn on.
     - Serious
     - The settling run holds the logic through d_cosim from reset
       release. The runs that start in lock hold its locked outputs as
       static levels through kit inverters, with the searched band.
     - The lock bench prints searched_band, lock_declared and
       lock_declared_us: lock declared 2.65 µs after reset release at every corner.
   * - DR19
     - A drawn vco can't be split for the settling run.
     - Serious
     - The top instantiates vco. The settling run's stand-in replaces the
       whole vco, with each band's frequency and pump current against vctrl
       and its input capacitance fitted to the extracted vco at the corner
       (every band at the preset level and the searched band over 0.12 V
       either side of it, each point read after the vco has settled).
     - The lock bench on the extracted vco (vco_extracted = 1 in every run).
   * - DR20
     - The agreement bench would take over 30 minutes a corner.
     - Serious
     - It fits only what the step needs and records about 290 ns after it.
     - Row model_agreement: 6.8, 8.5 and 3.9 % at tt, ss and ff, with the transistor run taking 1,237, 956 and 1,217 s of CPU.
   * - DR21
     - At 2.4 ps rms per spacing the spacing row fails about one design in
       nine.
     - Moderate
     - Budget of 2.0 ps rms per spacing (ring 0.7, buffer 1.3).
     - Not met. The spacing bench gives 17.2 ps worst over 20 samples at
       tt on the extracted vco (25.5 ps on the schematic). The ring alone
       gives about 2 ps rms per spacing and one buffer 1.6 ps rms. The row
       stays pending.
   * - DR22
     - The drawn ring is slower than its schematic, so the search lands in a
       higher band and the top band could miss 800 MHz at ss.
     - Moderate
     - None needed. The extracted vco runs at 0.82 to 0.83 of its schematic
       at every corner, and band 7 reaches 800 MHz at ss at 0.92 V, inside
       the window. The searched band at N = 8 moves from 2 to 5 at tt and
       from 6 to 7 at ss.
     - Ring bench on the extracted vco (band 7 at 1.20 V is 1276, 1002 and
       1561 MHz at tt, ss and ff) and the band 7 sweep in the run notes.
   * - DR23
     - A stand-in table that is linear between VDD/2 and 1.2 V puts the ss
       lock point 3.9 % off the transistors, because band 7 bends there.
     - Moderate
     - Every band is fitted at 1.0 V as well.
     - Lock bench at ss on the extracted vco: the stand-in is 0.58 % off the
       transistors at the lock point (fit_error_pct), the start shift is
       -4.2 mV, and the row locked holds.
   * - DR24
     - The eight phase nets must see the same wiring, or the drawn ring adds
       spacing error of its own.
     - Moderate
     - Four identical stage tiles under eight full-length met3 tracks, each
       riser the full tile height.
     - Extraction: 20.8 to 21.6 fF on each phase net, a spread of 4 %.
   * - DR25
     - The agreement run started the model at the transistors' vctrl, so a
       0.3 % offset in the model's tuning table was 2.4 MHz before the
       8 MHz step, and the row read 25.0 % at tt.
     - Serious
     - Each loop starts in its own lock. The model starts at its own lock
       point for 8 f_REF. The transistors start from their own settled
       tuning points, with en high from the start, and the reference lined
       up with fb.
     - Row model_agreement: 3.55, 2.91 and 1.90 % at tt, ss and ff, with both loops within 0.02 % of 800 MHz before the step and the transistors -3.8, -5.8 and -2.6 ps from their own lock phase at it.
   * - DR26
     - Phase spacing is random error of the buffers in place (6.3 ps rms
       per spacing, 18.7 ps worst over 20 samples at tt).
     - Serious
     - Closed. The split at tt and 800 MHz put 60 % of the random variance
       in the buffers and 32 % in the ring, 75 % of it in a pattern that
       alternates from one spacing to the next (run notes, sections "Phase
       spacing split in place" and "Sensitivity by device group"). The phase
       buffer now AC-couples the ring's fast falling edge into an inverter
       held at its own trip (commit c8fef87). The ring drives each output
       from the previous stage, with a one-finger secondary against the
       common-mode state (commit 1d1fe0b) and a 6 µm p-channel input for
       speed at ss (commit 65f35b8).
     - Row phase_spacing: 5.14 ps worst over 20 samples at tt on commit
       65f35b8, 2.16 ps rms per spacing, no sample over 8 ps (design run,
       run notes, section "Phase spacing on the new ring and buffer").
   * - DR27
     - From a cold filter the start-up circuit needs up to 3.97 µs (ss,
       1.71 V, -40 °C) to bring C1 to the preset level, while preset lasts
       160 ns.
     - Serious
     - A start-up cell that drives vctrl from a kit-resistor divider
       through a wide pass switch, and a switch across R1 while preset is
       high, so C1 charges with vctrl (commit d70a194). The model's lock
       time starts from C1 = C2 = 0 V, with the preset fitted at each corner
       as a source behind a resistance and the switch across R1 (commit
       78a3434). rst_n needs no extra hold after power-up.
     - Row preset_cold_sag (startup bench from C1 = C2 = 0 V, at most 5 mV
       in every count window): 0.37 mV worst over the three corners and the
       four crossings, with C1 within 1 mV of the level 0.09 to 0.22 µs after
       reset release (design runs on commit d70a194, schematic). Row
       lock_time from a cold filter: 2.715, 2.675 and 3.055 µs at tt, ss and
       ff (model bench, design runs on commit 78a3434). The startup deck's
       control block and the model's cold start have unit tests.
   * - DR28
     - The whole ``.ci/run`` took close to two hours on 8 cores (about
       530 CPU-minutes), against CI's limit of 120 minutes, and a 2-core
       machine could not finish it.
     - Serious
     - A CPU budget for every bench from a measured profile. The command
       benches read the extracted vco with its exact parallel devices
       merged, the lane samplers are a load dummy of their clocked devices,
       and each bench runs only the points its rows need, each read once
       the vco has settled.
     - The clean-clone ``.ci/run``: 27 min 16 s on 8 cores and 109.5 CPU-minutes, against 105 min 46 s and 530 before.
   * - DR29
     - The logic spends 2.10 mW at tt by the flow's estimate against its
       0.3 mW line.
     - Moderate
     - Fixed. Seven kit clock gates run each clock only while its logic has
       work, and the locked-state power is taken from a gate-level
       simulation of the routed netlist in lock with the monitor on, the
       default-activity figure printed beside it.
     - The own row logic_power: 0.284 mW at typical (0.352 mW from the RTL's
       VCD, 2.52 mW at the default activity), clean-clone ``.ci/run`` of
       22 December 2026 on commit 91a03a1.
   * - DR30
     - The locked range, overlap and spacing rows named the ring, which is
       drawn inside the vco, so sign-off could not judge the spacing row.
     - Moderate
     - The rows name the vco. Their benches hold the vco's extraction with
       the other blocks on their schematics, which is why sign-off labels
       range and overlap "met on the schematic".
     - Sign-off measures the spacing row on the spacing bench (15.97 ps worst over 20 samples at tt, 6.07 ps rms per spacing).
       The README says which blocks each row holds extracted.
   * - DR31
     - The fault on a model row (the pump's reference diode) ran only at
       release, so CI never showed that the bandwidth row catches it.
     - Moderate
     - The fault runs in CI, because the whole run holds the budget with it (its model bench reruns took 15.3 CPU-minutes).
     - CI's faults group: caught by spec:bandwidth, 1.52 to 1.89 MHz over the three corners.
   * - DR32
     - The CPU budget did not add up, and the lock and agreement lines sat
       below the transistor runs' floor of 4.6 CPU-s a simulated ns.
     - Serious
     - Lines of 191 CPU-minutes in all, with the transistor runs made
       faster by merging the extraction's 345 transistors to 50 (within
       0.002 % of the unmerged netlist in frequency and current at every
       corner) and by the lane dummy (352 lane devices to 128, clock charge
       within 3.3 % of a sampler).
     - Rows vco_merge_agreement and lane_load_charge, and the profile of the
       clean-clone run in the run notes (The clean-clone ``.ci/run``: 27 min 16 s on 8 cores and 109.5 CPU-minutes, against 105 min 46 s and 530 before.).
   * - DR33
     - The spacing budget had no line for the nominal error, which is
       2.3 ps and raises the chance of a miss from under 1 % to 7 to 24 %.
     - Serious
     - Closed. A nominal line of 1.0 ps (row phase_spacing_nominal). The
       cause is the drawn vco's uneven phase-track coupling (p7 to p0 couple
       by about 2 fF against 3 to 4 fF between the other neighbours). The
       top adds coupling trims and per-node ground loads that even it out,
       and the divider's dummies load the aux outputs like the divider
       (commit ebf0595). The trims were taken again from the extraction of
       each redrawn vco (commits 6e725b6 and 65f35b8).
     - Row phase_spacing_nominal: 0.40 ps at tt on commit 65f35b8, a design
       run (1.70 and 0.87 ps at ss and ff, where the row does not apply).
       The bench prints a mismatch flag beside its errors.
   * - DR34
     - The agreement's transistor loop was not in its own lock at the step:
       its phase was 178 to 209 ps off and its R1 C1 tail swung by about
       5 % of the step during the record.
     - Moderate
     - vctrl and C1 start from the transistors' own settled tuning points,
       the phase at the step is checked within 20 ps and the record runs
       to about twice the measured peak.
     - The agreement bench prints both loops' frequency before the step,
       the phase at the step and the record length (3.55, 2.91 and 1.90 % at tt, ss and ff, with both loops within 0.02 % of 800 MHz before the step and the transistors -3.8, -5.8 and -2.6 ps from their own lock phase at it).
   * - DR35
     - A preset on vctrl alone charges C1 through R1, so vctrl sags by
       about 31 mV at the first count window at tt and the search can pick
       band 6 instead of 5.
     - Moderate
     - The switch across R1 holds C1's node with vctrl while preset is high
       (commit d70a194).
     - Row preset_cold_sag: 0.009, 0.370 and 0.0004 mV at tt, ss and ff,
       and 0.214 mV at ss, 1.71 V, -40 °C (design runs on commit d70a194,
       schematic). Without the switch the same bench gives 22.95 mV at tt.
       The model's fitted preset follows the transistors within 0.008, 0.33
       and 0.002 mV in the count windows (commit 78a3434).
   * - DR36
     - A monitor enable in CTRL would restart the sequence and drop lock
       for about 2.65 µs.
     - Moderate
     - Fixed. The enable has its own register, MONITOR at address 6, whose
       write neither restarts the loop nor lets a window begun before it
       report.
     - The logic-bench cases ss_monitor_in_lock and ff_monitor_in_lock:
       lock held and the first whole window read 1,024 (run on 91a03a1).
   * - DR37
     - The 56 flip-flops that clock every cycle in lock cost 0.44 to
       0.49 mW, above the 0.3 mW line before any gating.
     - Moderate
     - Fixed. In lock the Gray count is sampled once a block of eight cycles,
       and the count and the reference watch run from fb divided by two, so
       eight flip-flops take every edge.
     - The flow bench's flops_every_cycle (8 of 194) and the own row
       logic_power, met at 0.284 mW (run on 91a03a1).
   * - DR38
     - Waking from power-down drives the ring's nodes to -0.50 V and vring
       to -0.39 V at tt, below -0.2 V for 28 to 38 ns, because the phase
       buffers' coupling capacitors pull the ring down while it has no
       supply.
     - Serious
     - Fixed. The buffers and the divider have their own power-down, pdph,
       which falls after the ring runs (DR48). The wake bench, with pdph
       falling with pd as before, reproduced -0.49 V, -0.39 V and 34 ns at
       tt (design run on 33fe562).
     - The wake bench and the own row wake_ring_low: the lowest ring node
       -0.040, -0.037 and -0.042 V and the lowest vring 0.163, 0.195 and
       0.153 V at tt, ss and ff (run W of the datasheet, extracted).
   * - DR48
     - A release a few reference cycles after preset can come before the
       ring runs, from the cold filter, most of all at ss, 1.71 V and
       -40 °C.
     - Serious
     - Fixed. The logic releases pdph on the falling edge after the preset
       state ends, 180 ns after pd falls on a wake by a write. The ring
       starts 29 to 64 ns after pd falls and is at full swing at the
       release at every corner and crossing.
     - The logic-bench cases release, power_down and power_down_reset at
       ss and ff check the release against the preset state, and the fault
       logic_buffers_released_with_pd is aimed at them. The wake bench at
       the four crossings met wake_ring_low, -0.046 V at ss, 1.71 V and
       -40 °C (run W).
   * - DR39
     - Each spacing draw is read 4 to 8.6 ns after its start, against the
       phase buffers' bias time constant of 12 to 15 ns, and the settle
       check can't see that tail.
     - Moderate
     - Fixed. Each draw's coupled nodes start from a run of that draw's
       buffers alone, driven by the draw's own ring cycle, with an
       exponential fitted to their per-cycle means, and every draw prints
       its settle residue (run notes, section "Spacing from a settled
       bias").
     - The spacing bench: 6.50 ps worst of 20 draws and 0.393 ps nominal at
       tt on a06f1ca, within 0.07 ps of runs to 90 ns; residues within
       0.9 mV. phase_spacing and phase_spacing_nominal met.
   * - DR40, DR47
     - With the reference running in power-down, the reference buffer,
       the detector and the monitor sampler toggle, and the analog top
       draws 11.4 to 17.6 µA. Keeping refi running for the wake write would
       cost about 30 µA at ff and 105 °C.
     - Serious
     - Fixed for the reference. refon, low in power-down, closes a gate at
       refbuf's input through a latch that changes only while the
       reference is low, so refi rests low. A write raises refon while the
       host holds reg_write (at least two reference cycles), and a reset
       clears pd, so the loop wakes by either route with the reference
       gated. Open for the routed logic: its leakage is about 1.25 µA above
       the synthesis that the row counts, which would put ff and 105 °C
       near 10.9 µA.
     - powerdown_current, now the larger of the reference running and held
       low: 9.64, 3.70 and 1.46 µA at ff, ss and tt at 105 °C in the
       clean-clone run on ceb50f1. The logic-bench power-down cases check that refi stops and
       restarts by both routes, and the fault logic_refon_stuck_high is
       aimed at them. The flow bench prints the routed leakage.
   * - DR51
     - The new benches would break the CPU and wall-time budgets.
     - Serious
     - The wake bench takes about 1.7 CPU-minutes a corner, the
       release-order and reference-gate faults are aimed at the logic
       bench, and each spacing draw starts from a short run of its own
       buffers (8.0 CPU-minutes for 21 runs).
     - The clean-clone run on ceb50f1: 121.7 CPU-minutes and 31 min 28 s
       on 8 cores, within the budget, with the profile by bench in the run
       notes.
