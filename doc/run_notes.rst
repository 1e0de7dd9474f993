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

Lock bench with the logic in the loop
-------------------------------------

The lock bench now starts cold. Its settling run begins with rst_n asserted,
and from its release at 50 ns the control logic (``ctrl`` behind
``ctrl_cosim``, in Verilator through d_cosim) runs the whole sequence around
the transistor control blocks: preset, the band search, release and lock
detection. The logic reads rst_n, refi, fb and q through adc bridges and
drives lock, en, preset, band and n through dac bridges and one kit inverter
each (the library's inv_1 sizes). Every bridge and the d_cosim output switch
in 20 ps. The logic's outputs leave d_cosim inverted, so the inverters give
the analog blocks the right polarity.

The ring and divider of the settling run are a stand-in on vring. Before the
run, vi and the clock half of the top with its lane loads are simulated at
seven points (bands 0 and 7 at vctrl = 0.8, 0.95 and 1.2 V, and band 7 at
1.1 V). The stand-in draws the fitted current and runs at the fitted
frequency against vring, so one table serves every band the search tries.
The points of both bands must lie on one rising curve. The bench reports
whether the lock point lies inside the fitted range (``fit_covered``) and how
far vring left it while vctrl overshot during pull-in (``fit_overshoot_mv``). The stand-in's divider divides by the N on the logic's n
outputs. The run stops 50 reference cycles after lock is declared, because
the lock detector counts slipped cycles only and the phase is still settling
when it fires.

Two more runs of vi and the clock half, at the searched band and 20 mV either
side of the settled vctrl, give K_CCO at the lock point and the transistor
ring's frequency there. The fitted ring is up to 1.1 % off the transistors at
that point (ff), which would walk the phase by 100 ps a cycle, so the
transistor run starts with vctrl and C1 both moved by that error over K_CCO
(``start_shift_mv``).

The transistor run holds the whole top on transistors with its lane loads
for ten reference cycles. The logic does not act in it. Its locked outputs
are static levels through the same kit inverters: the searched band, N = 8,
preset low and en high. vctrl and C1 start at the settling run's final
values. Until 2.5 ns before the first lined-up reference edge the reference
source copies fb, so the pump, which is on from the start, sees matched edges
while the ring settles. The detector starts in an unknown state, and its
first pulse kicks vctrl (16 mV at ff), which settles through R1 and C2 over
about 40 ns. At 82 ns the next fb edges are predicted from the period of fb
edges 7 and 8, and the reference is lined up to lead them by the settling
run's phase error. Cycles
1 to 3 give the ripple at f_REF on vctrl and the power. Before the sixth edge
the reference moves 100 ps earlier, and the change on C1 over the last five
cycles, less the drift of cycles 1 to 4 carried on, must be upward
(``right_sign``). Each of the ten cycles must hold one divided edge
(``right_count``).

``locked`` is 1 when the settling run locks (every divided period within
0.1 % and the phase spread under 20 ps over its last 20 cycles), the logic
declares lock and holds it to the end, the lock point lies inside the fit,
and the transistor run shows the right count and sign. The static phase error comes
from the settling run. The spur, ripple, power and buffer delays come from the
transistor run, and K_CCO from the two points at the lock point. The bench
prints a line naming the run of each figure.

Results of the lock bench
~~~~~~~~~~~~~~~~~~~~~~~~~

All figures are from the schematic, on 20 December 2026. The settling run,
the ring fit and the K_CCO points come from ``signoff sim
signoff/essaline.toml lock --corner CORNER`` with the detector that holds its
outputs and the logic from ``make cosim``. At tt and ff the transistor run
was repeated with the bench's own transistor stage on the same settled state
after the fixes above (tt with the line-up at 42 ns, ff at 82 ns). At ss
every figure comes from one such run with the line-up at 42 ns. The ring at
ss is the first cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
     - Run
   * - searched band
     - 7
     - 7
     - 6
     - settling
   * - lock declared, time from reset release (µs)
     - 1, 2.73
     - 1, 3.69
     - 1, 2.65
     - settling
   * - locked
     - 1
     - 1
     - 1
     - both
   * - static phase error, spread (ps)
     - 9.29, 5.79
     - 12.5, 6.9
     - 5.82, 0.31
     - settling
   * - vctrl at lock (V)
     - 0.963
     - 1.199
     - 0.931
     - settling
   * - vring overshoot beyond the fit (mV)
     - 0
     - 12.4
     - 0
     - settling
   * - K_CCO at the lock point (GHz/V), fit error (%)
     - 1.43, 0.02
     - 0.31, 0.00
     - 2.14, 1.12
     - K_CCO points
   * - ripple at f_REF on vctrl (mV)
     - 0.025
     - 0.145
     - 0.131
     - transistor
   * - reference spur (dBc)
     - -75.1
     - -73.0
     - -57.1
     - transistor
   * - steady phase error in the transistor run (ps)
     - -2.3
     - 13.5
     - -29.0
     - transistor
   * - correction on C1 after the 100 ps step (mV), right_sign
     - +0.080, 1
     - +0.199, 1
     - +0.001, 1
     - transistor
   * - right_count (divided edges in 10 cycles)
     - 1 (10)
     - 1 (10)
     - 1 (10)
     - transistor
   * - power, buffers loaded (mW)
     - 6.33
     - 6.04
     - 6.89
     - transistor
   * - refbuf / copy delay (ps)
     - 110.8 / 117.2
     - 139.6 / 151.2
     - 88.4 / 91.3
     - transistor
   * - settling run CPU (s), accepted points
     - 535, 89,798
     - 542, 111,720
     - 613, 90,098
     - settling
   * - transistor run CPU (s), accepted points
     - 635, 8,837
     - 382, 8,616
     - 784, 12,622
     - transistor

At ss the loop locks at the top of the control window, where the ring has
almost no gain left, so the spur figure there rests on a K_CCO of 0.31 GHz/V.

The ff transistor run is not yet steady. Its phase error over the steady
cycles is -29 ps against 5.8 ps in the settling run, and the correction after
the step (+0.001 mV against a drift of -0.065 mV over the same cycles) has the
right sign by a margin too small to trust. The bench with the line-up at
82 ns has not been run at tt or ss.
