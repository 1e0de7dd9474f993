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

Model bench and agreement bench
-------------------------------

Every figure in this section comes from the schematic on one ngspice thread,
with the model (``essaline/model``) fitted in the same run. Each run was made
with ``signoff sim signoff/essaline.toml BENCH --corner CORNER`` on a machine
shared with other runs, so the wall times are long against the CPU times.

Agreement at tt
~~~~~~~~~~~~~~~

``signoff sim signoff/essaline.toml agree --corner tt`` gave
``step_error_pct = 5.55`` (limit 20 %). The search's band at N = 8 was 7, and
the three points around its lock point put it at 0.962 V with K_CCO =
1.40 GHz/V and I_cp = 9.0 µA. The transistor run recorded 295 ns after the
step in 20,243 accepted points, with 1,557 s of ngspice analysis time
(the whole bench used 1,235 s of CPU and 32 minutes of wall time).

.. list-table::
   :header-rows: 1

   * - Time after the step
     - Transistors
     - Model
     - Difference, share of 8 MHz
   * - 10 ns
     - 798.52 MHz
     - 798.65 MHz
     - 1.6 %
   * - 50 ns
     - 804.99 MHz
     - 804.65 MHz
     - -4.2 %
   * - 90 ns
     - 808.85 MHz
     - 808.43 MHz
     - -5.3 %
   * - peak
     - 809.35 MHz at 119 ns
     - 809.11 MHz at 129 ns
     -
   * - 287 ns
     - 808.50 MHz
     - 808.54 MHz
     - 0.4 %

The transistors' loop was still ringing from the pump's enable when the step
came (divided periods from 798 to 807 MHz over the four cycles before it),
which the model follows because it starts from the transistors' vctrl and C1.
The first run of the bench, with the model's C1 at vctrl, gave 20.5 % (see
the failure notes).

Model bench at tt
~~~~~~~~~~~~~~~~~

``signoff sim signoff/essaline.toml model --corner tt`` fitted every block and
ran the loop cases and the RTL's cold starts. It then stopped with exit 1,
because the noise bench is not in the project yet, so the jitter was not run
and no row of the bench is judged from this run. It used 2,154 s of CPU
(48 minutes of wall time), most of it in the 40 ring points.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - preset level
     - 0.889 V
   * - R1, C1, C2
     - 15.99 kΩ, 19.61 pF, 0.790 pF
   * - up and dn pulse with coincident inputs
     - 245 ps and 237 ps
   * - G_m R2 at 0.70, 0.89 and 1.20 V
     - 0.63, 0.79, 0.86
   * - converter pole at 0.70, 0.89 and 1.20 V
     - 19.5, 29.4, 41.0 MHz
   * - band 7 at 0.70, 0.85, 0.89, 0.97 and 1.20 V
     - 315, 614, 685, 810, 1035 MHz
   * - N = 8: band, vctrl, I_cp, K_CCO, f_BW, peaking
     - 7, 0.962 V, 8.99 µA, 1.55 GHz/V, 4.08 MHz, 1.38 dB
   * - N = 4: band, vctrl, I_cp, K_CCO, f_BW, peaking
     - 0, 0.875 V, 6.85 µA, 1.26 GHz/V, 4.89 MHz, 2.30 dB
   * - f_BW over N and band (12 cases)
     - 2.96 to 5.08 MHz
   * - worst peaking, lowest phase margin
     - 2.67 dB, 43.4°
   * - lowest converter pole at a lock point, its phase at f_BW
     - 27.4 MHz, -10.5°
   * - pump offset at N = 8 (fb lag that balances the charges)
     - -3.1 ps
   * - lock time from reset release, N = 4 to 8
     - 2.655 to 2.675 µs

The cases at the edges of the bandwidth range are neighbour bands, with lock
points outside the two points beside the preset. N = 8 in band 6 settles at
0.993 V, where the table's slope from 0.97 to 1.20 V (1.0 GHz/V) gives
2.96 MHz, and N = 4 in band 1 settles at 0.845 V, just below the lower point,
where it gives 5.08 MHz and 2.67 dB.

The model bench was also started at ss_1v71_105c and ff_1v89_m40c, with
``--out`` folders of their own. Both runs were stopped from outside after 26
and 32 minutes, while the ring bench was repeating its slow points, so no
figure at ss or ff comes from them. The agreement bench was run at tt only.
