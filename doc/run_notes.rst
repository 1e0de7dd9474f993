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

Noise sources at tt and ss
--------------------------

``make noise CORNER=tt`` and ``make noise CORNER=ss_1v71_105c`` ran the full
noise bench (24 kicks) on the schematic, one after the other, on 20 December
2026. Both took band 7 at the vctrl that the ring bench's three points put at
800 MHz: 0.967 V at tt (the kick run then ran at 806.5 MHz) and 1.197 V at ss
(799.3 MHz). Every figure is an estimate from simulated sensitivities and
device noise, and the table in doc/phase_noise.rst holds them. The main ones:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Γ_rms, c0, q_max
     - 0.632, 0.862, 70.6 fC
     - 0.459, 0.506, 82.5 fC
   * - free-running ring L(1 MHz)
     - -99.8 dBc/Hz
     - -103.1 dBc/Hz
   * - kick run: points, time reported by ngspice
     - 28,907, 975 s
     - 28,907, 901 s
   * - bench CPU after the operating point
     - 748 s
     - 611 s

The ring's operating point search (three ring bench points) added about five
minutes of wall time at each corner on the shared machine. With the lane
samplers on every phase a 30 ns trial of the kick deck took 127 s, against
84 s with 80 fF in place of the samplers on seven phases, so the bench keeps
the samplers.

``make phase-noise`` was tried once at ss on the same day and did not finish.
The model bench's fit (every band at three points, the slow bands, the
converter, detector and filter benches) took about 40 minutes of wall time on
the shared machine, and the bench's 40-minute limit stopped the reduced noise
run that follows it. No doc/phase_noise.png was made. The limit is now 90
minutes, and the fitted parameters are kept in the run folder as params.json.
