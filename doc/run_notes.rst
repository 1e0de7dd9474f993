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

Phase spacing
-------------

The spacing bench (``benches/spacing.sp``, post script ``essaline/spacing.py``)
holds vi, the ring, the eight phase buffers, the divider on aux0 and
div_dummy on the other aux outputs, with the top's wire loads from
``cells/essaline.sp``, four lane samplers and 50 fF of route on every phase.
It runs at band 7 with vctrl held at 0.96 V, which gave 797 MHz at tt with the
first-cut buffer and no mismatch. The larger input pair of the resized buffer
loads the ring a little more, so the same point now runs at 768 to 804 MHz over
the mismatch samples. Each run is one mismatch draw. The post script takes
the rising edges of ph0 to ph7 at VDD/2 from 5 ns on, averages each adjacent
spacing over the whole cycles in the record (about eight), and prints the worst
error against T/8 (``error_ps``) and the rms of the eight errors (``rms_ps``).
``power_mw`` is drawn from vdd and the lane supply, so it holds the eight
buffers, the 32 samplers, the divider and its dummies, but not vi and the ring.

Both runs below are ``signoff sim signoff/essaline.toml spacing --corner tt
--samples 20`` on the schematic, with the sign-off tool's fixed seeds, before
and after the buffer was resized. A sample took one to two minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples at tt
     - First-cut buffer
     - Resized buffer
   * - worst error_ps (limit 8)
     - 15.7
     - 13.7
   * - median error_ps
     - 8.2
     - 7.3
   * - samples over 8 ps
     - 12
     - 8
   * - rms of all spacing errors
     - 5.1 ps
     - 4.8 ps
   * - duty cycle of the phases
     - 47.6 to 51.7 %
     - 47.3 to 49.9 %
   * - power_mw (mean)
     - 4.61
     - 5.00

The row still fails. To split the error, scratch copies of the same deck
were run with mismatch in only the ring or only the buffers (every other
device's mismatch switched off through its ``mult``), with seeds of their own.
Each entry is the rms of the eight spacing errors of one draw.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - First-cut buffer
     - Resized buffer
   * - ring only
     - 1.5, 2.1 ps (seeds 1, 2)
     - 1.5, 2.5 ps (seeds 3, 4)
   * - buffers only
     - 3.1, 3.3, 3.8, 2.6 ps (seeds 1 to 4)
     - 3.6, 5.5 ps (seeds 3, 4)

The ring alone is about 2 ps rms against its 0.7 ps share. The buffers alone
are well above what their one-buffer mismatch predicts (1.58 ps in the bench
below gives 2.2 ps on a spacing), and in these few draws the resized buffer
did no better than the first cut in place, although the 20-sample run above
improved slightly. The one-buffer bench drives each copy from a stiff ramp,
so it leaves out whatever the buffers do to the ring nodes they load (the
pair's kickback through its gate-drain and gate-source capacitance is the
likely path). The buffer's mismatch must therefore be judged in place, with
buffer-only mismatch in the spacing deck and more draws than were run here.

Phase buffer mismatch
---------------------

The buffer's delay mismatch was measured on copies of one buffer in a single
transient, each copy a separate mismatch draw, driven like the phbuf bench
through 2 kohm from complementary 0 to 1.3 V ramps of 300 ps. These ramps give
the 8 mV/ps differential slope at the crossing that the ring gives in the
spacing bench. Each copy carries 66 fF on out and 8 fF on aux. The figures are
the rms spread of the rising-edge delay over 24 copies at tt. A linear sum of
per-device sensitivities (a 10 mV step in series with each gate) was used to
rank the devices, and it reads 15 to 25 % below these figures.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - First-cut buffer
     - Resized buffer
   * - rising-edge delay mismatch, 24 draws (budget 1.3 ps)
     - 2.02 ps
     - 1.58 ps
   * - falling-edge delay mismatch
     - 3.77 ps
     - 2.32 ps
   * - input pair gate area, each side
     - 1.05 µm²
     - 1.26 µm²
   * - input charge per swing, inp and inn (phbuf bench)
     - 3.8 and 12.2 fF
     - 5.0 and 13.4 fF
   * - delay, rising and falling (phbuf bench)
     - 253 and 251 ps
     - 257 and 252 ps
   * - duty cycle (phbuf bench)
     - 49.8 %
     - 49.6 %
   * - buffer power (phbuf bench, power_mw_nom)
     - 0.51 mW
     - 0.57 mW

In the first-cut buffer the rising edge's mismatch came in about equal parts
from the input pair, the NMOS mirror, the low-Vt first inverter and the small
devices of the chain. The pair is held near its limit by the ring's load and
sets about 0.9 ps on its own (7.4 mV of differential offset over 8 mV/ps). The
resized buffer has a 20 % larger pair, a longer tail, a standard-Vt first
inverter and wider devices on the chain's rising path. It still misses the
1.3 ps budget, and it draws about 12 % more than the first cut.

The phbuf bench (``make phbuf``) was also run at the crossings, with the
resized buffer:

.. list-table::
   :header-rows: 1

   * - Figure at 800 MHz, vring 1.0 V
     - ss, 1.71 V, -40 °C
     - ff, 1.71 V, 105 °C
   * - delay, rising and falling
     - 323 and 346 ps
     - 285 and 255 ps
   * - duty cycle
     - 51.9 %
     - 47.6 %
   * - out rise and fall, 10 to 90 %
     - 105 and 61 ps
     - 81 and 68 ps
   * - buffer power
     - 0.47 mW
     - 0.53 mW

The commands were ``signoff sim benches/blocks.toml phbuf --corner
ss_1v71_105c --at temp=-40`` and ``signoff sim benches/blocks.toml phbuf
--corner ff_1v89_m40c --at vdd=1.71 --at temp=105``. The buffer works at both,
and at 800 MHz the duty cycle stays within 47 to 53 % over vring from 0.6 to
1.3 V.
