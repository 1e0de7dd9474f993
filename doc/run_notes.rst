Run notes
=========

These notes record the long runs that CI does not repeat, with the command
that made each figure. Every figure here comes from the schematic (no layout
exists yet) on one ngspice thread.

CPU time of the closed loop
---------------------------

Before the whole run was tried, a 100 ns closed-loop slice was measured at tt.
It held every analog block as transistors, the 32 lane samplers and their
50 fF routes, about 810 transistors in all. The cells were the first cuts of
that time (ring primary devices 4 µm, ring mirror base 4 I_ctrl), and the step
was held at 5 ps.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Accepted points
     - CPU time
   * - slice, first-cut cells, 5 ps step
     - 100 ns
     - 20,134
     - 590 s
   * - ten-cycle transistor run of the lock bench, 20 ps step
     - 150 ns
     - 8,767
     - 373 s

Matrix loading takes 70 % of the time, about 9 ms for each Newton iteration.
At 2.5 to 6 s of CPU for every simulated nanosecond, a whole run from preset
(about 2 µs) takes one to three hours a corner, well over the 30 minutes that
CI allows. CI therefore holds the lock rows through the specification's two
runs:

* the settling run, with the ring and divider replaced by a behavioural
  oscillator fitted at the corner to five points of the ring (vctrl from 0.8
  to 1.2 V in the preset band, with the phase buffers, lane loads and top-level
  wire loads), and every other block on transistors;
* ten reference cycles on transistors alone, started with vctrl at the
  settling run's locked value and the reference lined up with the divided
  clock.

``locked`` is 1 when the settling run locks and the transistor run shows one
divided edge in each of the ten cycles and a change on C1 of the sign the
phase error asks for. The static phase error, ripple, spur and settling time
come from the settling run, and the power and buffer delays from the
transistor run. The whole run on transistors is ``make lock-full``.

Whole loop on transistors at tt
-------------------------------

``make lock-full`` ran the whole loop on transistors alone at tt for 2 µs, from
band 7 and vctrl = VDD/2, with preset released at 100 ns and the reference's
first edge 2 ns ahead of the divided clock's. It locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - locked (last 20 cycles)
     - 1
   * - static phase error
     - 10.7 ps (spread 12.9 ps)
   * - settling time after release
     - 1.69 µs
   * - ripple at f_REF, K_CCO, spur
     - 0.064 mV, 1.47 GHz/V, -66.5 dBc
   * - power, buffers loaded
     - 6.32 mW
   * - refbuf and copy delay
     - 108.0 ps and 116.5 ps
   * - accepted points and CPU time
     - 103,080 and 3,848 s (64 minutes)

An earlier whole run, made before the 5 fF wire loads on refi, fb and the
static control inputs were added to the top, also locked (7.8 ps, 1.68 µs,
6.32 mW, 4,094 s of CPU).

Timed sign-off run
------------------

``signoff run signoff/essaline.toml`` on 8 cores took 16 minutes of wall time
and 42 minutes of CPU on 20 December 2026 (SIGNOFF OPEN). The lock bench takes
most of it: at each corner about 4 minutes for the five-point ring fit,
3 minutes for the settling run and 5 to 9 minutes for the ten transistor
cycles, with the three corners in parallel.

Logic bench
-----------

``python3 -m essaline.logicbench`` was run on 20 December 2026 with the loop
model of ``essaline.model`` and the typed parameter sets
``tests/cases/logic_ss.json`` and ``tests/cases/logic_ff.json``, so every
closed-loop figure below comes from the model, not from a fitted corner. The
Icarus reset test gave unknown_outputs = 0, and all 38 cocotb cases passed
(failures = 0).

.. list-table:: Cold start, time from reset release to lock declared (model)
   :header-rows: 1

   * - N
     - ss band
     - ss lock (µs)
     - ff band
     - ff lock (µs)
   * - 4
     - 1
     - 2.675
     - 0
     - 2.895
   * - 5
     - 3
     - 2.675
     - 0
     - 2.675
   * - 6
     - 5
     - 2.675
     - 1
     - 2.675
   * - 7
     - 7
     - 2.675
     - 2
     - 2.675
   * - 8
     - 7
     - 2.725
     - 4
     - 2.655

Preset and the search take 1.36 µs and the first lock window 1.28 µs, so
2.64 µs is the shortest lock time the sequence allows. With these parameter
sets the loop settles within the first window after release at every N but
N = 4 at ff, which needs one more window.

.. list-table:: Other closed-loop cases (model)
   :header-rows: 1

   * - Case
     - ss
     - ff
   * - code 7 counts 26 at VDD/2: count, lock time
     - 26, 2.745 µs
     - 26, 2.745 µs
   * - N from 8 to 4: lock after the write, vctrl range
     - 2.645 µs, 0.855 to 0.990 V
     - 2.945 µs, 0.778 to 0.945 V
   * - N from 4 to 8: lock after the write, vctrl range
     - 2.645 µs, 0.855 to 1.033 V
     - 2.645 µs, 0.800 to 0.945 V
   * - 2 µs reference loss: lock falls after the first missing edge
     - 75 ns
     - 75 ns
   * - 2 µs reference loss: lock again after the reference returns
     - 2.73 µs
     - 2.66 µs
   * - top band 2 % and 5 % out of reach: search_fail, no lock, no restart
     - yes
     - yes

In the reference loss the pump pulls vctrl from 0.99 V to about 0.55 V at ss
in 2 µs, as in the design review's case, and the restart presets it again.

With fb forced at 0.995 and 1.005 × f_REF lock was held for at most 2.74 µs
at a time, and with fb at f_REF it was declared after 2.655 µs and held for
327 µs (more than 1,000 windows of 32 cycles) at every skew.

The whole bench takes about 60 s on one core from an empty build folder.
About 20 s of it is the Verilator build, and about 25 s the import of scipy
and python-control inside the simulator. ``make cosim`` builds the d_cosim library in about 20 s.

With the logic fault ``tests/faults/lock_window_32.patch`` applied to a copy
of the project, the same bench gave failures = 10: the six cases with fb forced
0.5 to 3 % off f_REF, which held lock for up to 3.7 µs, and the four cases
with the top band out of reach, which declared lock.
Phase detector and pump at the corners
--------------------------------------

The detector in ``cells/pfd.sp`` is a TSPC design whose up and dn hold until
the reset. We check it with two benches on the schematic of refbuf, pfd,
sampler, cp and lpf, wired as in the loop and fed through 200 ohm with 100 ps
edges. The pump runs from the bench's 10 µA reference.

``pfdcharge`` runs fb at 75 MHz (25 % slow) and at 150 MHz (50 % fast)
against the 100 MHz reference. It integrates the current into the filter from
40 to 80 ns and divides it by the net charge that an ideal detector would
deliver over the same window with the same up and dn currents (taken from two
static pumps held at 0.95 V). The ideal detector is worked out from the edge
trains at the ref and fb pins, so a wrong-way result reads negative. At these
ratios the fb edges fall at only three phases of the reference, so the bench
runs each case twice, with fb delayed by 1.83 ns and by 3.5 ns. The six
phases are then spread evenly over the period, the nearest 0.83 ns from a
reference edge, and the figure is the worse of the two runs.

``pfdcp`` gives the pump currents, the refbuf and copy delays, the up and dn
widths at zero skew (the reset pulse) and the static pump offset, the skew at
which the net charge per cycle is zero.

Corners
~~~~~~~

Commands: ``signoff sim signoff/essaline.toml pfdcharge --corner C``,
``make pfdcp CORNER=C`` and ``make refbuf CORNER=C``, one at a time on one
thread each.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
   * - net charge, fb 25 % slow (% of ideal, worse phase)
     - 91.1
     - 91.1
     - 91.5
   * - net charge, fb 50 % fast (% of ideal, worse phase)
     - 88.0
     - 88.2
     - 86.7
   * - static pump offset (ps)
     - -1.5
     - -9.2
     - 2.7
   * - up and dn width at zero skew (ps)
     - 243 and 240
     - 301 and 299
     - 198 and 195
   * - refbuf and copy delay, rising (ps)
     - 104.9 and 105.5
     - 131.0 and 131.3
     - 84.2 and 85.2
   * - refbuf delay, falling, 100 ps edges (ps)
     - 121.6
     - 147.1
     - 103.2

The detector's timing is not what keeps the share near 90 %. At tt with fb
slow (first phase) up is asserted 58.0 % of the time and dn 1.7 %, against
the ideal 56.3 % and 0, and those times at the static currents give 99.9 % of
the ideal charge. The rest is lost in the pump's switching spikes at each
comparison (charge sharing and injection). The previous detector, run
through the same deck at tt, gave 9.7 % with fb slow and 16.8 % with fb fast.

The charge deck took 73 s of CPU at tt (four runs of 80 ns).

Crossings
~~~~~~~~~

The same benches at the crossings of the specification's ranges, outside CI.
The first two use ``--at temp=-40`` on ss and ``--at vdd=1.71 --at temp=105``
on ff. For the last two, resistors and capacitors at the corner opposite the
transistors, the decks were copied into ``build/`` with the kit's
``res_low``/``cap_low`` (or ``high``) models in place of the corner's.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss at -40 °C
     - ff at 1.71 V, 105 °C
     - ss, low R and C
     - ff, high R and C
   * - net charge, fb 25 % slow (%)
     - 91.2
     - 90.6
     - 90.4
     - 91.7
   * - net charge, fb 50 % fast (%)
     - 90.4
     - 87.9
     - 87.9
     - 87.2
   * - static pump offset (ps)
     - 9.1
     - -8.7
     - -9.2
     - 2.7
   * - up and dn width at zero skew (ps)
     - 325 and 324
     - 235 and 231
     - 301 and 299
     - 198 and 195
   * - refbuf and copy delay (ps)
     - 126.8 and 125.1
     - 101.1 and 102.2
     - 131.0 and 131.3
     - 84.2 and 85.2

Nothing failed at the crossings. The refbuf and copy delays do not move with
the passives, because no resistor or capacitor is left in either path.

Hold and blind window
~~~~~~~~~~~~~~~~~~~~~

Two short scratch decks in ``build/`` (not kept) looked at the dynamic nodes
and at the window in which an edge is lost.

In the hold deck one input gives a single edge while the other toggles for
five reference periods (50 ns). At ss and at ff with 1.71 V and 105 °C (the
leakiest crossing) up, and in the mirrored run dn, stayed above 1.708 V, the
armed node above 1.62 V and the output node below 0.05 V.

In the blind-window deck fb asserts dn, the reference edge starts the reset,
and a second fb edge follows at a swept lag (pin to pin). The second edge is
lost up to the lag below and caught from 50 ps later.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
   * - last lag at which the edge is lost (ps)
     - 400
     - 550
     - 300

The first TSPC version, with the old reset path, lost edges up to 550 ps at
tt and 700 ps at ss. During acquisition an edge in this window costs a cycle
of pump time, so the window was shortened (see the design failures). The
charge bench places no edge within 0.83 ns of another and so does not include
this loss.

Lock bench with the new detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/essaline.toml lock --corner C`` was run on this
detector before the later cells from other branches were merged, so the ring,
divider and top are those of the first loop. The settling run now locks at ss
as well, with vctrl at 1.199 V at the top of the window (the ring is still
short of speed there). The delays come from the ten transistor cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
   * - locked
     - 1
     - 1
     - 1
   * - static phase error, settling run (ps)
     - -1.8
     - 0.5
     - 6.5
   * - settling time after release (µs)
     - 2.63
     - 2.52
     - 1.11
   * - refbuf and copy delay (ps)
     - 110.7 and 119.7
     - 137.5 and 154.1
     - 89.3 and 93.3

In the loop the copy is 9.0 ps (tt), 16.6 ps (ss) and 3.9 ps (ff) slower
than refbuf, against 0.6, 0.3 and 1.0 ps in ``pfdcp``, where both inputs come
through 200 ohm with 100 ps edges. In the loop fb comes from the divider's
driver, so the difference is most likely the slower fb edge. This was not
checked by a separate run. The first loop gave 8.4, 20.9 and 0.3 ps with the
MIM dummy.

Not run: the whole loop on transistors from preset (``make lock-full``) with
the new detector, and a mismatch run of the pump offset.
