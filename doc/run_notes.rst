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

Ring range on the schematic
---------------------------

The ring bench (``signoff sim signoff/essaline.toml ring --corner ...``) runs
vi, ring and the eight phase buffers with their lane loads, the divider and
its dummies and the top's wire loads, on the schematic with its estimated
wire loads. The cells are those of the commit that added this section: a ring
with 6 µm primary and 12 µm secondary inputs and 9 µm loads, and a ring
mirror of (10 + 1.5 band) I_ctrl whose segments are switched at their gates.

At tt the bench met all three rows (16 minutes on a loaded machine):
low_mhz 322.0, high_mhz 1529.7 and overlap_pct 145.0. At ss it met them too
(21 minutes): low_mhz 328.2, high_mhz 1199.7 and overlap_pct 97.0. At ff
the bench ran past its 30-minute limit of that time in slow reruns, so its
figures here come from the same run's records, read by the bench's own
``point_figures``: low_mhz 293.7, high_mhz 1892.0 and overlap_pct 203.1.

.. list-table:: Frequency, vring and ring current at tt (1.8 V, 27 °C)
   :header-rows: 1

   * - Band
     - vctrl 0.70 V
     - 0.95 V
     - 1.20 V
   * - 0
     - 322 MHz, 0.800 V, 340 µA
     - 704 MHz, 1.006 V, 837 µA
     - 1007 MHz, 1.159 V, 1352 µA
   * - 1
     - 370 MHz, 0.825 V, 390 µA
     - 782 MHz, 1.046 V, 959 µA
     - 1104 MHz, 1.207 V, 1542 µA
   * - 2
     - 414 MHz, 0.849 V, 441 µA
     - 855 MHz, 1.083 V, 1080 µA
     - 1192 MHz, 1.250 V, 1726 µA
   * - 3
     - 455 MHz, 0.872 V, 490 µA
     - 924 MHz, 1.118 V, 1200 µA
     - 1273 MHz, 1.289 V, 1902 µA
   * - 4
     - 494 MHz, 0.893 V, 541 µA
     - 989 MHz, 1.150 V, 1319 µA
     - 1347 MHz, 1.325 V, 2071 µA
   * - 5
     - 531 MHz, 0.914 V, 590 µA
     - 1051 MHz, 1.181 V, 1436 µA
     - 1415 MHz, 1.358 V, 2230 µA
   * - 6
     - 567 MHz, 0.933 V, 639 µA
     - 1109 MHz, 1.209 V, 1552 µA
     - 1476 MHz, 1.387 V, 2380 µA
   * - 7
     - 603 MHz, 0.952 V, 689 µA
     - 1165 MHz, 1.236 V, 1667 µA
     - 1530 MHz, 1.414 V, 2518 µA

.. list-table:: Frequency, vring and ring current at ss (1.71 V, 105 °C)
   :header-rows: 1

   * - Band
     - vctrl 0.70 V
     - 0.95 V
     - 1.20 V
   * - 0
     - 328 MHz, 0.841 V, 373 µA
     - 620 MHz, 1.042 V, 798 µA
     - 843 MHz, 1.187 V, 1212 µA
   * - 1
     - 372 MHz, 0.872 V, 428 µA
     - 686 MHz, 1.085 V, 912 µA
     - 917 MHz, 1.234 V, 1366 µA
   * - 2
     - 413 MHz, 0.900 V, 483 µA
     - 747 MHz, 1.125 V, 1025 µA
     - 981 MHz, 1.274 V, 1508 µA
   * - 3
     - 450 MHz, 0.927 V, 537 µA
     - 804 MHz, 1.162 V, 1134 µA
     - 1038 MHz, 1.310 V, 1638 µA
   * - 4
     - 487 MHz, 0.953 V, 591 µA
     - 857 MHz, 1.196 V, 1241 µA
     - 1087 MHz, 1.341 V, 1756 µA
   * - 5
     - 523 MHz, 0.977 V, 645 µA
     - 907 MHz, 1.227 V, 1344 µA
     - 1130 MHz, 1.368 V, 1861 µA
   * - 6
     - 558 MHz, 1.001 V, 698 µA
     - 952 MHz, 1.256 V, 1443 µA
     - 1167 MHz, 1.392 V, 1956 µA
   * - 7
     - 592 MHz, 1.023 V, 753 µA
     - 995 MHz, 1.283 V, 1538 µA
     - 1200 MHz, 1.412 V, 2041 µA

.. list-table:: Frequency, vring and ring current at ff (1.89 V, -40 °C)
   :header-rows: 1

   * - Band
     - vctrl 0.70 V
     - 0.95 V
     - 1.20 V
   * - 0
     - 294 MHz, 0.753 V, 303 µA
     - 799 MHz, 0.962 V, 883 µA
     - 1196 MHz, 1.117 V, 1502 µA
   * - 1
     - 347 MHz, 0.775 V, 349 µA
     - 889 MHz, 0.999 V, 1013 µA
     - 1319 MHz, 1.163 V, 1719 µA
   * - 2
     - 395 MHz, 0.795 V, 394 µA
     - 976 MHz, 1.033 V, 1142 µA
     - 1430 MHz, 1.205 V, 1934 µA
   * - 3
     - 440 MHz, 0.813 V, 439 µA
     - 1057 MHz, 1.064 V, 1270 µA
     - 1531 MHz, 1.243 V, 2145 µA
   * - 4
     - 483 MHz, 0.831 V, 483 µA
     - 1135 MHz, 1.094 V, 1398 µA
     - 1626 MHz, 1.279 V, 2354 µA
   * - 5
     - 523 MHz, 0.848 V, 528 µA
     - 1209 MHz, 1.122 V, 1525 µA
     - 1720 MHz, 1.314 V, 2558 µA
   * - 6
     - 561 MHz, 0.864 V, 572 µA
     - 1282 MHz, 1.149 V, 1651 µA
     - 1811 MHz, 1.346 V, 2758 µA
   * - 7
     - 598 MHz, 0.879 V, 616 µA
     - 1350 MHz, 1.174 V, 1777 µA
     - 1892 MHz, 1.375 V, 2953 µA

A few more points of the same deck were run with the bench's code and the
corner's models outside the sign-off tool (``tuning_deck`` with the points
below). At ss the top band gives 1138 MHz at vctrl = 1.1 V (vring 1.373 V,
1.88 mA), which meets the 1.05 GHz that leaves room for a 20 to 25 % slower
extracted ring. At ff band 0 gives 520 MHz at vctrl = 0.8 V, so the bottom
band misses the 400 MHz we aimed for there, although it gives 294 MHz at
0.7 V. At ff the ring stops below about 270 µA (see the design failures), and
I_ctrl at 0.8 V is 1.7 times that at 0.7 V, so both can't hold with this ring.

Lock points
-----------

The search keeps the fastest band whose frequency at VDD/2 is not above
800 MHz. The lock point is where that band reaches 800 MHz, and the
elasticity comes from the two points around it, against the pump current
(which follows I_ctrl) and against the ring's own current. The points at
VDD/2 and around each lock point were run like the extra points above, with
the bench's deck and code outside the sign-off tool.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band at VDD/2
     - Lock vctrl
     - Elasticity (I_ctrl, ring)
     - K_CCO
   * - tt
     - 2 (775 MHz at 0.90 V, band 3 839 MHz)
     - 0.916 V
     - 0.73, 0.75
     - 1.60 GHz/V
   * - ss
     - 5 (778 MHz at 0.855 V, band 6 822 MHz)
     - 0.871 V
     - 0.66, 0.72
     - 1.41 GHz/V
   * - ff
     - 0 (790 MHz at 0.945 V, band 1 880 MHz)
     - 0.951 V
     - 0.77, 0.79
     - 1.73 GHz/V

The elasticity misses 0.8 at every corner although the mirror is far from
its limit there. Because the ring's swing follows vring, its elasticity is
1 - dln(vring)/dln(I), and vring rises by about a third of the current's
relative change at vring = 1.15 V (ss). With G_m R2 = 0.83 at the ss lock
point the loop's G_m R2 times elasticity is 0.54, close to the 0.5 that the
4 MHz crossover at tt assumed, so the first estimate of f_BW at ss is
4.3 MHz (I_cp 8.35 µA, R1 18.4 kΩ, K_CCO 1.41 GHz/V, N = 8, without the
converter's pole).

At the tt lock point (band 2, vctrl = 0.916 V, interpolated between the 0.90
and 0.95 V points) the ring draws 989 µA and the converter 77 µA of I_ctrl
plus 9.7 µA into the pump, so ring and vi take 1.94 mW at 800 MHz, inside the
3.5 mW budget.

Converter
---------

A DC sweep of vi alone (vring held at 1.0 V, band 7) gives G_m R2 as the
slope of the source voltage of M1, with M1 at 160/0.5 µm.

.. list-table::
   :header-rows: 1

   * - Corner
     - G_m R2 at 0.70 V
     - at 0.95 V
     - at 1.20 V
     - I_ctrl at 0.70, 0.80, 1.10 V
   * - tt
     - 0.74
     - 0.87
     - 0.90
     - 33.9, 53.3, 117.4 µA
   * - ss
     - 0.74
     - 0.85
     - 0.88
     - 37.2, 54.2, 109.3 µA
   * - ff
     - 0.72
     - 0.87
     - 0.91
     - 30.2, 52.6, 127.5 µA

Ring sizes against a fixed vring
--------------------------------

To choose the ring we drove vring from a voltage source in a copy of the ring
deck at ss, with the same buffers and loads, so that each size was compared at
the vring the mirror can give. Widths are for one device of each pair, all at
0.15 µm except the 0.35 µm loads.

.. list-table::
   :header-rows: 1

   * - Primary, secondary, load (µm)
     - f at vring 1.25 V
     - f at 1.35 V
     - Current at 1.25 V
   * - 6, 3, 6 (first ring)
     - 615 MHz
     - 717 MHz
     - 0.79 mA
   * - 12, 6, 12
     - 745 MHz
     - 866 MHz
     - 1.59 mA
   * - 9, 9, 12
     - 888 MHz
     - 1030 MHz
     - 1.71 mA
   * - 6, 12, 12
     - 1014 MHz
     - 1176 MHz
     - 1.79 mA
   * - 3, 12, 12
     - 1095 MHz
     - 1269 MHz
     - 1.77 mA
   * - 6, 12, 9 (chosen)
     - 943 MHz
     -
     - 1.42 mA

The 3, 12, 12 ring was the fastest, but it latched at low vring (see the
design failures). At tt with vring = 0.7 V the chosen ring runs at 135 MHz,
and the one with 6 µm loads at 133 MHz.

Before the change, the first ring with its converter at ss gave the top band
667, 764 and 801 MHz at vctrl = 0.95, 1.1 and 1.2 V (vring 1.30, 1.40 and
1.43 V), and band 0 185 MHz at 0.7 V and 629 MHz at 1.2 V.

Common-mode start
-----------------

``make ringstart`` (bands 0 and 7 at VDD/2, started with stages 0 and 2 high
and 1 and 3 low) counted 3 cycles from 30 ns at tt, ss and ff with the new
cells, so the row ring_common_mode_start holds at the three corners.

The same bench ran once at the crossings of the specification's ranges,
through ``signoff sim benches/crossings.toml ringstart --corner NAME``. It
counted 3 cycles in both bands at every one of them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, supply, temperature
     - Resistors and capacitors
     - started_cycles
   * - ss_1v71_m40c
     - ss, 1.71 V, -40 °C
     - high
     - 3
   * - ff_1v71_105c
     - ff, 1.71 V, 105 °C
     - low
     - 3
   * - ss_1v71_105c_rc_low
     - ss, 1.71 V, 105 °C
     - low
     - 3
   * - ff_1v89_m40c_rc_high
     - ff, 1.89 V, -40 °C
     - high
     - 3

The ring bench itself was not run at the crossings. ``make tuning`` (the
seven-point sweep that writes doc/tuning_curves.png) was started at tt and
stopped after 16 of its 56 points, because it would not have finished in the
time left, so the plot is not in the repository yet.

Phase spacing
-------------

This section describes the first ring and the previous phase buffer (a PMOS
pair with a mirror load). Both were replaced, see "Phase buffer candidates"
and "Ring redesign for spacing".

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

The ring and vi were then redesigned for speed, and band 7 at 0.96 V ran at
1170 MHz. The bench now holds band 2 with vctrl = 0.925 V, because the search
picks band 2 at tt (768 MHz at 0.9 V). The same 20-sample command with those
cells and the resized buffer gave a worse spacing:

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples at tt
     - Redesigned ring, band 2, resized buffer
   * - worst error_ps (limit 8)
     - 25.5
   * - median error_ps
     - 11.9
   * - samples over 8 ps
     - 18
   * - rms of all spacing errors
     - 8.5 ps
   * - frequency
     - 790 to 829 MHz
   * - duty cycle of the phases
     - 47.3 to 51.0 %
   * - power_mw (mean)
     - 5.13

No split between ring and buffers was run with the redesigned ring.

Phase buffer mismatch
---------------------

This section describes the previous phase buffer and a ramp drive that, as
"Phase buffer candidates" shows, understates its mismatch by about 2x.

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

This run used the lock bench's earlier transistor loop, which enabled the pump
1 ns after the line-up. The bench now uses the lock bench's held loop, with
the pump on from the start, and has not been run since that change.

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

Crossings of the unchanged blocks
---------------------------------

Before the corners count as closed, each block that is not being redesigned
ran its shortest bench once at four crossings of the specification's ranges.
The pfd, ring, vi and phbuf are left out because they are being redesigned,
and run their own crossings. Every figure below comes from the schematic with
estimated wire loads, on one ngspice thread, through ``signoff sim`` on
``benches/crossings.toml``. That configuration holds the three specification
corners and two corners of its own that swap the passives against the
transistors. CI does not run it.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - R and C
     - Options after ``signoff sim benches/crossings.toml BENCH``
   * - slow cold
     - ss
     - 1.71 V
     - -40 °C
     - high
     - ``--corner ss_1v71_105c --at temp=-40``
   * - fast hot
     - ff
     - 1.71 V
     - 105 °C
     - low
     - ``--corner ff_1v89_m40c --at vdd=1.71 --at temp=105``
   * - ss, low R and C
     - ss
     - 1.71 V
     - 105 °C
     - low
     - ``--corner ss_low_rc``
   * - ff, high R and C
     - ff
     - 1.89 V
     - -40 °C
     - high
     - ``--corner ff_high_rc``

Note that ``--at vdd=1.71,temp=105`` is read as a list of supplies and
rejected, so each parameter takes its own ``--at``. The same benches were also
run at ss_1v71_105c and ff_1v89_m40c (and startup and lpf at tt) so that each
crossing can be set against its neighbours.

Pass rules
~~~~~~~~~~

Only the sampler has a row of the specification. For the others we hold each
figure to the budget it feeds, or, where there is none, to the span of the
specification corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Passes when
   * - refbuf
     - its delay matches the copy in pfd within the 20 ps that the static
       phase error budget allows (``copy_mismatch_ps`` of the pfdcp bench)
   * - div
     - every ``ratio_*`` equals N, for N = 4 to 8 at 250, 800 and 1,600 MHz
       and from the seven forced start states
   * - div_dummy
     - its clock load differs from the divider's by no more than at ss or ff
       (``cin_mismatch_pct``, 1.49 % at ss and 0.10 % at ff)
   * - sampler
     - ``wrong_signs`` and ``late_wrong_signs`` are 0 (row sampler_sign)
   * - cp
     - the offset stays within the 42 ps that the static phase error budget
       gives the pump (``offset_ps``)
   * - startup
     - the preset level lies in the control window of 0.70 to 1.20 V, and the
       released leakage into vctrl, as a static phase error
       I_leak · T_REF / I_cp, stays below 15 ps
   * - lpf
     - R1, C1 and C2 lie within 0.5 % of the span of the ss and ff corners,
       whose loop figures the model bench covers

Results
~~~~~~~

.. csv-table::
   :header: Block, Bench, Crossing, Figure, Result

   refbuf, refbuf, slow cold, "delay 127 to 179 ps, refi edges 75 to 91 ps, copy mismatch -1.7 ps", pass
   refbuf, refbuf, fast hot, "delay 101 to 136 ps, refi edges 74 to 77 ps, copy mismatch 1.2 ps", pass
   refbuf, refbuf, "ss, low R and C", "equal to ss: delay 131 to 170 ps, refi edges 91 to 96 ps, copy mismatch 0.3 ps", pass
   refbuf, refbuf, "ff, high R and C", "equal to ff: delay 84 to 126 ps, refi edges 56 to 64 ps, copy mismatch 1.0 ps", pass
   div, div, slow cold, "every ratio equal to N (28 cases), clock to fb 281 to 283 ps, spread over N at most 0.5 ps", pass
   div, div, fast hot, "every ratio equal to N (28 cases), clock to fb 197 to 199 ps, spread over N at most 0.34 ps", pass
   div, div, "ss, low R and C", "equal to ss: every ratio equal to N, clock to fb 271 to 276 ps, spread at most 0.2 ps", pass
   div, div, "ff, high R and C", "equal to ff: every ratio equal to N, clock to fb 167 to 168 ps, spread at most 0.1 ps", pass
   div_dummy, div, slow cold, "clock load 16.77 fF against the divider's 16.73 fF (0.25 %)", pass
   div_dummy, div, fast hot, "clock load 18.68 fF against the divider's 18.45 fF (1.24 %)", pass
   div_dummy, div, "ss, low R and C", "equal to ss: 17.76 fF against 17.50 fF (1.49 %)", pass
   div_dummy, div, "ff, high R and C", "equal to ff: 18.12 fF against 18.11 fF (0.10 %)", pass
   sampler, sampler, slow cold, "wrong signs 0 and 0, clock to q 136 and 244 ps, sign offset -10.5 ps", pass
   sampler, sampler, fast hot, "wrong signs 0 and 0, clock to q 93 and 171 ps, sign offset 8.9 ps", pass
   sampler, sampler, "ss, low R and C", "equal to ss: wrong signs 0 and 0", pass
   sampler, sampler, "ff, high R and C", "equal to ff: wrong signs 0 and 0", pass
   cp, pfdcp, slow cold, "up 9.46 to 9.52 µA, down 9.90 to 9.94 µA, mismatch 4.9 %, offset 9.1 ps", pass
   cp, pfdcp, fast hot, "up 9.76 to 9.92 µA, down 9.97 to 10.07 µA, mismatch 3.1 %, offset -8.7 ps", pass
   cp, pfdcp, "ss, low R and C", "currents equal to ss (up 9.73 to 9.86 µA, down 9.94 to 10.01 µA), mismatch 2.9 %, offset -9.2 ps", pass
   cp, pfdcp, "ff, high R and C", "currents equal to ff (up 9.74 to 9.81 µA, down 9.95 to 10.12 µA), mismatch 3.8 %, offset 2.7 ps", pass
   startup, startup, slow cold, "level 0.850 V (VDD/2 - 5 mV), leakage 0.7 pA", pass
   startup, startup, fast hot, "level 0.842 V (VDD/2 - 13 mV), leakage 5.0 nA out of the cell (5.1 ps)", pass
   startup, startup, "ss, low R and C", "level 0.846 V (VDD/2 - 9 mV), leakage 0.17 nA (0.17 ps)", pass
   startup, startup, "ff, high R and C", "level 0.930 V (VDD/2 - 15 mV), leakage 0.5 pA", pass
   lpf, lpf, slow cold, "R1 17.20 kΩ, C1 22.03 pF, C2 0.889 pF", pass
   lpf, lpf, fast hot, "R1 14.69 kΩ, C1 17.32 pF, C2 0.696 pF", pass
   lpf, lpf, "ss, low R and C", "R1 13.78 kΩ (0.2 % below ff), C1 17.32 pF, C2 0.696 pF", pass
   lpf, lpf, "ff, high R and C", "R1 18.32 kΩ (0.2 % above ss), C1 22.03 pF, C2 0.889 pF", pass

The delays of refbuf are the 50 % delays with 100 ps and 200 ps input edges
and the refi edges are 10 to 90 %. At slow cold the fall delay with 200 ps
edges is 179 ps, 8 ps more than at ss, which the copy in pfd follows. The pump
currents are those of the static pumps over vctrl = 0.70 to 1.20 V with 10 µA
into ipump, and the mismatch is the worst over that window. The offset is
that of the pump with the present pfd, which is being redesigned, so it must
be measured again with the new one.

At the corners that swap the passives, refbuf, div, div_dummy and the sampler
contain no kit resistor or capacitor, and their figures came out exactly equal
to those of ss and ff. R1 (res_high_po) also follows the transistor corner
file. At 1.71 V and 105 °C with low R it is 13.78 kΩ under ss and 14.69 kΩ
under ff, and with high R it rises by 6 % from -40 to 105 °C.

The largest leakage is that of the released start-up circuit at fast hot,
where its top PMOS passes 5 nA from the supply into vctrl. With the pump
disabled, cp also leaks 12 nA there (``off_na``), against 0.4 nA at ss. Both
are small against the loop's 10 µA.

Start-up from a cold filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are of the start-up cell and filter before commit d70a194,
whose cold start is in section "Preset from a cold filter". The bench no
longer prints the C1 time.

The startup bench also starts vctrl and C1 from 0 V, as after power-up, and
holds preset for 1.36 µs, the length of preset and the band search. The start-up
circuit charges C1 through R1 and its own output resistance, so C1 is far from
settled when the search counts, at every corner and worst at slow cold. The
table gives the mean of vctrl over each of the three count windows less the
preset level, C1 at release, vctrl after release, and the time C1 takes to
come within 10 mV of the level with preset held.

.. csv-table::
   :header: Corner, Window 1 (mV), Window 2 (mV), Window 3 (mV), C1 at release (mV), vctrl after release (V), C1 within 10 mV (µs)

   tt, -79, -34, -14, -34, 0.855, 1.90
   ss_1v71_105c, -108, -58, -31, -75, 0.773, 2.56
   ff_1v89_m40c, -49, -14, -4, -10, 0.920, 1.36
   slow cold, -137, -92, -64, -100, 0.752, 3.78
   fast hot, -59, -18, -6, -14, 0.829, 1.47
   "ss, low R and C", -92, -34, -13, -21, 0.826, 1.65
   "ff, high R and C", -61, -28, -13, -55, 0.877, 2.18

This is not a failure at a crossing alone, since tt and ss show it too, but
slow cold is the worst case. Whether the search then picks a faster band than
it should is for the loop to show. The lock bench's settling run starts vctrl
and C1 at VDD/2 and does not cover it. It is kept in the design failures, and
the switch across R1 and the new start-up cell have since fixed it.

A run took 3 s (lpf), 6 s (startup), 15 to 25 s (refbuf, sampler), 80 to
105 s (pfdcp) and 290 to 365 s (div) of wall time on the shared machine.

Not run
~~~~~~~

The model bench was not run at the corners that swap the passives, so the
loop bandwidth and peaking with ss transistors and low R and C (or ff with
high) are not known. It needs vi and the ring, which are being redesigned.
Nothing was run at the crossings on an extracted layout.

Sign-off runs of 20 December 2026
---------------------------------

Two clean-clone runs of ``.ci/run`` (a fresh clone of main, an empty HOME,
``CI=true``) were made on 8 cores at the end of the work on the loop.

The first, on commit 2ea06a4 with R1 = 3.5 units, took 46 minutes in all,
of which 2,644 s in ``signoff run``'s spec check and 79 s in its faults. It
ended SIGNOFF FAIL on two items that the pending list did not hold. The
bandwidth row gave 5.31 MHz at ff (N = 4 to 6 settle low in band 0), which
moved R1 to 3.2 units (see the design failures). The agreement bench at ff
was ended from outside the run by a kill meant for other processes, so it
printed nothing and the row read as not measured. It is not a result of the
design. Every other row gave what the README's table from the second run
repeats within the changes R1 brought, and both faults were caught (the
logic fault with 10 failures of the logic bench, the detector fault with
-136.8 % of an ideal detector's charge at ff).

The second, on commit f0b9c63 with R1 = 3.2 units, is the run behind the
README's results. It took 69 minutes (4,021 s in the spec check, 74 s in the
two faults). Every row printed as expected (bandwidth 4.53, 3.10 and 4.90 MHz
and agreement 6.8, 8.5 and 3.9 % at tt, ss and ff, with 1,237, 956 and
1,217 s of CPU in the agreement runs). It ended SIGNOFF FAIL only on the
pending rows of range_low, range_high and band_overlap, which sign-off judges
on the schematic while no layout exists and which pass there, so the rows
were taken off the pending list.

The third fault, ``vi_pump_two_units`` (two units in the pump mirror of vi,
aimed at the bandwidth row), was entered after the second run. A run of the
faults check alone on a clone was stopped before it printed, because it also
reran the whole specification on a clean copy and slowed the second run. By
then its model bench had fitted the patched copy at tt and ss, and those
parameters, put through the bench's own loop cases, give f_BW of 8.24 and
7.55 MHz against the 5 MHz limit. The catch has not been printed by a whole
``signoff run`` yet.

vco layout
----------

The vco is drawn by ``layout/vco.py`` (``make layout``) and checked with
``signoff run signoff/vco.toml --only drc,lvs,pex,faults`` and ``signoff
extract signoff/vco.toml vco``. The figures below are from that run on commit
18926b0, on the extracted layout (capacitance only). The per-net totals are
summed by ``python3 layout/wiring.py build/signoff/vco/netlists/vco.spice NET
...``, which counts every capacitor at both its ends.

==========================  ====================================
Check                       Result
==========================  ====================================
DRC, KLayout deck           no violation
DRC, Magic full rules       no violation
LVS                         47 devices and 15 ports match
Layout fault                caught by LVS
vco.area_um2                5501.7
vco.wiring_fF               944.5
==========================  ====================================

=========  ==============  =========  ==============
Net        Wiring (fF)     Net        Wiring (fF)
=========  ==============  =========  ==============
p0         21.46           p4         20.77
p1         21.61           p5         20.80
p2         20.83           p6         21.28
p3         20.95           p7         21.18
vring      130.21          xvi_vpb    149.80
xvi_gate0  60.78           xvi_gate1  75.60
xvi_gate2  94.61           xvi_vs     69.32
vctrl      20.05           ipump      3.76
=========  ==============  =========  ==============

The eight phase nets lie within 4.0 % of each other (range over mean). Every
phase net has the same length on each layer, so the spread comes from which
nets run beside it. The layout fault ``ring_load_gate_on_drain`` fails LVS
with 18 low-Vt PMOS groups in the layout against 14 in the schematic. It was
also applied to a copy of the repository by hand, where ``make layout`` and
``signoff extract signoff/vco.toml vco`` failed the same way and matched again
once the patch was reversed.

The eight phase nets lie within 5.2 % of each other (range over mean). The
rest of the spread comes from their neighbours, since every phase net has the
same length on each layer. The layout fault ``ring_load_gate_on_drain`` was
applied to a copy of the repository, rebuilt with ``make layout`` and run
through ``signoff extract signoff/vco.toml vco``, which failed with four more
pfet_01v8_lvt in the layout than in the schematic. It has not been run by
``signoff run``'s faults check.

vco extracted against schematic
-------------------------------

With the drawn vco in place (``make layout``, layout of commit 54841cd), we
swept band 7 alone over eleven control voltages from 0.70 to 1.20 V with
``signoff sim benches/tuning.toml band7 --corner CORNER`` for the extracted
vco (capacitance only) and the same command with ``--schematic``. The bench is
the ring bench's deck (``benches/ring.sp``), so the vco carries its eight
phase buffers, their samplers and route, the divider and its dummies, all on
the schematic. The decks that ran were read in the run folders: the extracted
runs hold the flat vco that Magic extracted and no ``vi`` or ``ring``
subcircuit, and the bench prints ``vco_extracted = 1`` for them.

The ratio is the extracted frequency over the schematic one at the same
vctrl. The 800 MHz point is the vctrl where the extracted band 7 reaches
800 MHz, and the schematic's frequency there is interpolated linearly
between its two neighbouring points.

Corner          Band 7 at 1.20 V,   Band 7 at 1.20 V,   Ratio  800 MHz point,    800 MHz point,    Ratio
                schematic           extracted                  extracted         schematic

tt              1537 MHz            1273 MHz            0.828  0.848 V           968 MHz           0.827
ss_1v71_105c    1204 MHz            1002 MHz            0.832  0.919 V           960 MHz           0.833
ff_1v89_m40c    1905 MHz            1561 MHz            0.820  0.812 V           972 MHz           0.823
==============  ==================  ==================  =====  ================  ================  =====

Over the eleven points of each corner the ratio stays within 0.819 and
0.836. The ring current and vring agree within 1.5 % between the two views
(for example 2512 and 2517 µA, 1.417 and 1.414 V at tt and 1.20 V), so the
slowdown comes from the drawn capacitance. Each phase net carries 21 to 23 fF
of wiring (section "vco layout"), which we take to be most of it. The ratio is above the 0.45 to 0.8 of a bare ring because the
schematic already carried the phase buffers and the top's wire loads.

Band 7 still reaches 800 MHz at ss inside the control window, at 0.92 V, and
runs at 1002 MHz at the window's upper end. The band mirror (M3 base of 80
units, segments of 12, 24 and 48) needs no new weights for the top band.

Ring range on the extracted vco
-------------------------------

The ring bench (``signoff sim signoff/essaline.toml ring --corner CORNER``)
now holds the vco in place of vi and ring. vring is inside the vco, so the
ring's current is no longer sensed. The bench gives the vco a supply of its
own and takes the ring current as that supply's current less nine pump
currents (the converter's diode of eight units and the pump mirror's own
unit). On the schematic at tt this reads within 1 µA of the current that the
old bench sensed at band 0 and 0.70 V (339 against 340 µA). The bench prints
``vco_extracted = 1`` when the netlist it was given holds the flat extracted
vco.

The sign-off tool printed the three rows as not measured, because the locked
rows name the cell ``ring`` and the bench now holds ``vco``. The figures
below are the bench's own output.

==============  ===========  ============  ===========  ====================
Corner          low_mhz      high_mhz      overlap_pct  View
                (max 400)    (min 800)     (min 5)
==============  ===========  ============  ===========  ====================
tt              319.9        1537.1        142.4        schematic
tt              272.1        1272.5        141.5        extracted
ss_1v71_105c    277.2        1002.4        95.0         extracted
ff_1v89_m40c    251.9        1561.2        198.7        extracted
==============  ===========  ============  ===========  ====================

Every corner meets the three limits on the extracted vco. The tables below
hold every point at tt and ss. The ff run's points are not tabulated here.

.. list-table:: Frequency, vring and ring current of the extracted vco at tt (1.8 V, 27 °C)
   :header-rows: 1

   * - Band
     - vctrl 0.70 V
     - 0.95 V
     - 1.20 V
   * - 0
     - 272 MHz, 0.803 V, 341 µA
     - 589 MHz, 1.012 V, 836 µA
     - 838 MHz, 1.163 V, 1352 µA
   * - 1
     - 312 MHz, 0.830 V, 393 µA
     - 653 MHz, 1.052 V, 959 µA
     - 919 MHz, 1.210 V, 1541 µA
   * - 2
     - 348 MHz, 0.854 V, 443 µA
     - 714 MHz, 1.088 V, 1080 µA
     - 993 MHz, 1.253 V, 1725 µA
   * - 3
     - 383 MHz, 0.878 V, 495 µA
     - 771 MHz, 1.123 V, 1201 µA
     - 1060 MHz, 1.293 V, 1901 µA
   * - 4
     - 416 MHz, 0.900 V, 544 µA
     - 824 MHz, 1.155 V, 1319 µA
     - 1121 MHz, 1.328 V, 2069 µA
   * - 5
     - 447 MHz, 0.921 V, 593 µA
     - 876 MHz, 1.185 V, 1437 µA
     - 1177 MHz, 1.361 V, 2227 µA
   * - 6
     - 478 MHz, 0.941 V, 643 µA
     - 924 MHz, 1.213 V, 1553 µA
     - 1227 MHz, 1.390 V, 2375 µA
   * - 7
     - 508 MHz, 0.960 V, 693 µA
     - 971 MHz, 1.241 V, 1668 µA
     - 1272 MHz, 1.417 V, 2512 µA

.. list-table:: Frequency, vring and ring current of the extracted vco at ss (1.71 V, 105 °C)
   :header-rows: 1

   * - Band
     - vctrl 0.70 V
     - 0.95 V
     - 1.20 V
   * - 0
     - 277 MHz, 0.848 V, 372 µA
     - 521 MHz, 1.049 V, 796 µA
     - 707 MHz, 1.192 V, 1208 µA
   * - 1
     - 315 MHz, 0.879 V, 428 µA
     - 576 MHz, 1.092 V, 910 µA
     - 768 MHz, 1.239 V, 1360 µA
   * - 2
     - 350 MHz, 0.908 V, 483 µA
     - 627 MHz, 1.132 V, 1021 µA
     - 821 MHz, 1.279 V, 1501 µA
   * - 3
     - 383 MHz, 0.936 V, 538 µA
     - 675 MHz, 1.168 V, 1131 µA
     - 868 MHz, 1.314 V, 1630 µA
   * - 4
     - 414 MHz, 0.962 V, 592 µA
     - 719 MHz, 1.202 V, 1237 µA
     - 909 MHz, 1.345 V, 1745 µA
   * - 5
     - 443 MHz, 0.987 V, 645 µA
     - 760 MHz, 1.233 V, 1339 µA
     - 944 MHz, 1.372 V, 1849 µA
   * - 6
     - 472 MHz, 1.010 V, 699 µA
     - 798 MHz, 1.261 V, 1437 µA
     - 975 MHz, 1.395 V, 1943 µA
   * - 7
     - 500 MHz, 1.032 V, 753 µA
     - 833 MHz, 1.288 V, 1531 µA
     - 1002 MHz, 1.415 V, 2026 µA

Start from the common-mode state
--------------------------------

Two benches start the vco with stages 0 and 2 high and stages 1 and 3 low,
in bands 0 and 7 with vctrl fed from VDD/2 through 2 kohm. The ringstart
bench of the loop's configuration keeps its 80 fF stand-ins on the phase
outputs and starts with ``uic``. It prints 3 when the fourth rising zero
crossing of p0 - p4 after 30 ns exists. The vco's own start bench
(``benches/start.sp``, row vco_start of the vco's configuration) loads each
buffer as the top does (four samplers and 50 fF on out, div_dummy on aux)
and counts the rising crossings of p0 - p4 through +0.25 V from 30 to 50 ns.
It holds the state through the operating point instead of ``uic``, because
``uic`` also starts the converter's gates at 0 V and its first step lifts
vring to 2.4 V. From that state all four stages settle to about 0.63 V and
hold there for about 2.5 ns before the ring breaks out and oscillates
(band 0, schematic, tt).

============================================================  ============  ==========  ==========
Command                                                       View          Band 0      Band 7
============================================================  ============  ==========  ==========
``signoff sim signoff/vco.toml start --corner tt``            schematic     12 cycles   20 cycles
``signoff sim signoff/vco.toml start --corner tt``            extracted     10 cycles   16 cycles
``signoff sim signoff/essaline.toml ringstart --corner tt``   schematic     3 (met)     3 (met)
``signoff sim signoff/essaline.toml ringstart --corner tt``   extracted     3 (met)     3 (met)
============================================================  ============  ==========  ==========

The schematic runs were made with ``--schematic``. Neither bench was run at
ss or ff.

Tuning curves of the extracted vco
----------------------------------

``doc/tuning_curves.png`` comes from ``make tuning`` at tt
(``signoff sim benches/tuning.toml tuning --corner tt``) on the extracted vco
of the layout of commit 54841cd, with the phase buffers and their loads on
the schematic. Every band was swept over seven control voltages from 0.70 to
1.20 V. The plot's title names the corner, the view and the command. The
same run printed the band search's result at VDD/2.

=============================  ==============
Figure at tt, extracted vco    Value
=============================  ==============
searched_band                  5
lock_vctrl_v                   0.901
lock_kcco_ghz_per_v            1.54
lock_elasticity                0.68
lock_ring_elasticity           0.71
=============================  ==============

The lock point is interpolated linearly between 0.867 and 0.950 V, and the
curves bend down, so the true 800 MHz point lies slightly below 0.90 V.

Phase spacing on the extracted vco
----------------------------------

This section describes the previous ring and phase buffer.

The spacing bench now holds the vco on a supply of its own, so ``power_mw``
still counts the clock side alone. It runs band 5, which the band search
picks on the extracted vco at tt, with vctrl at 0.92 V. The command was
``signoff sim signoff/essaline.toml spacing --corner tt --samples 20 -j 1``
(extracted vco, the sign-off tool's fixed seeds). The figures below were
read from each sample's record with the bench's own post script, since the
tool printed the row as not measured (it names the cell ``ring``).

=====================================  ====================
Figure over 20 samples at tt           Extracted vco
=====================================  ====================
worst error_ps (limit 8)               17.2
median error_ps                        9.5
samples over 8 ps                      13
rms of all spacing errors              6.7 ps
frequency                              803 to 856 MHz
duty cycle of the phases               47.2 to 50.0 %
power_mw (mean)                        5.25
=====================================  ====================

The row still fails. The frequency ran 0 to 7 % above 800 MHz, because the
first sample at 0.90 V ran at 772 MHz and the point was moved up before the
tool's 20 samples were run. About 0.91 V would centre it. The run at 0.90 V
was stopped after that sample and is not counted here. The bench now holds
0.910 V with equal loads on the phase nodes, which gives 799.7 MHz at tt
(section "Nominal spacing error").

Lock bench on the vco
---------------------

Since vi and the ring are drawn as one block, the settling run's stand-in takes
the place of the whole vco. Before the run the vco is simulated with the
clock half of the top, the 32 lane samplers and their routes, and the pump
sitting idle with en high, so that ipump flows into the pump's own diode. Each
of the eight bands is run at vctrl = 0.8 V, VDD/2 and 1.2 V (24 runs of
20 ns, the frequency taken after 8 ns). VDD/2 is there because every trial of
the band search counts at the preset level. A last run gives the capacitance
into vctrl (mostly M1's gate, reduced by its source degeneration). This
section describes the first version, where that run was an AC analysis; it
is now a step of vctrl with the ring running (section "Lock bench at the
crossings").

The stand-in (``lock_vco``) then holds three pieces:

* a capacitor on vctrl with the measured input capacitance;
* a current from vdd into ipump, the band's fitted pump current against
  vctrl, which falls to zero as ipump comes within about 0.1 V of vdd, as the
  PMOS mirror does when the pump is disabled;
* a current into a 1 nF phase node, the band's fitted frequency in GHz, so the
  behavioural divider reads vco cycles from it.

The band bits pass through smooth selections (``lock_band_select``) and weight
the eight tables, so a band change in the search has no discontinuity. The
tables are linear between the fitted points and run on for 0.3 V past each
end on the end slopes. The bench fails if any band lacks a point, or if a
band's frequency or pump current does not rise with vctrl. It reports the
fitted range (``fit_vctrl_low_v``, ``fit_vctrl_high_v``), how far vctrl left
it after release (``fit_overshoot_mv``), and ``fit_covered``, which must be 1
for ``locked``. The stand-in does not carry the converter's pole, so the
settling run is a little better damped than the transistors.

The transistor run and the full run now come from one deck generator. Both
hold the logic's levels through the kit inverters and the lane loads from
``lock_loads.sp``. The full run keeps the reference low until its line-up,
and the held loop copies fb until a quarter period before its first lined-up
edge. ``vco_extracted`` is printed with every run, 1 when the corner's
netlist holds the flat extraction of the vco and 0 for the schematic.

Results
~~~~~~~

Each column is one ``signoff sim signoff/essaline.toml lock --corner CORNER``
run of commit 45bf7e0 (``--schematic`` for the first), with the logic from
``make cosim`` and, for the extracted runs, ``build/gds/vco.gds`` from
``make layout`` after main was merged (commit 7b23eba, same bench code).
``vco_extracted`` was 0 in the first run and 1 in the others, and the decks
under the run folders include the flat extracted vco (capacitance only). The
other blocks are schematic with their estimated wire loads. Two of these runs
shared the machine at a time with other work, so wall times are long.

Model bench on the vco
----------------------

The model bench now fits everything through the vco's ports (see the model
bench notes): the tuning of every band from the vco loaded by its phase
buffers, lanes and divider, the converter's pole and the vco's load on vctrl
from a 20 mV vctrl step in band 7, and the pump currents from its ipump. Each
run below is one ``signoff sim`` on one corner, with its own ``--out`` folder,
and its figures are copied from the bench's own log. CPU time is the bench's
``bench_cpu_s`` (this process and its ngspice runs, the noise bench and the
logic bench included).

Schematic vco at tt
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/essaline.toml model --corner tt --schematic`` on commit
2399fbd met every row of the bench on the schematic. It used 1,449 s of CPU
and 25 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_1v71_105c, extracted
     - Run
   * - band 0 / band 7 at VDD/2 (MHz)
     - 644 / 1077
     - 531 / 890
     - 435 / 726
     - vco fit
   * - pump current at 0.8 / VDD/2 / 1.2 V, band 0 (µA)
     - 6.73 / 9.32 / 17.43
     - 6.74 / 9.33 / 17.44
     - 6.84 / 8.05 / 15.62
     - vco fit
   * - vctrl input capacitance (pF)
     - 0.125
     - 0.137
     - 0.143
     - vco fit, AC at VDD/2
   * - searched band
     - 2
     - 5
     - 7
     - settling
   * - lock declared, time from reset release (µs)
     - 1, 2.65
     - 1, 2.65
     - 1, 2.65
     - settling
   * - vctrl at lock (V), range after release (V)
     - 0.911, 0.852 to 0.930
     - 0.900, 0.872 to 0.938
     - 0.947, 0.832 to 0.988
     - settling
   * - fit_covered, overshoot beyond the fit (mV)
     - 1, 0
     - 1, 0
     - 1, 0
     - settling
   * - locked_settling, phase spread (ps)
     - 1, 1.4
     - 1, 0.45
     - 0, 23.6
     - settling
   * - static phase error (ps)
     - 3.4
     - 1.8
     - not printed
     - settling
   * - K_CCO at the lock point (GHz/V), fit error (%)
     - 1.62, 0.29
     - 1.57, -0.04
     - 1.02, 3.86
     - K_CCO points
   * - steady / stepped phase error (ps)
     - -0.9 / 48.2
     - 28.6 / 130.7
     - 109.3 / 272.3
     - transistor
   * - correction on C1 (mV), right_sign, right_count
     - +0.101, 1, 1
     - +0.204, 1, 1
     - +0.299, 1, 1
     - transistor
   * - ripple at f_REF (mV), spur (dBc)
     - 0.074, -64.5
     - 0.264, -53.7
     - 0.868, not printed
     - transistor
   * - power, buffers loaded (mW)
     - 6.75
     - 7.26
     - 6.87
     - transistor
   * - refbuf / copy delay (ps)
     - 113.8 / 119.5
     - 113.9 / 119.5
     - 144.1 / 153.9
     - transistor
   * - locked
     - 1
     - 1
     - 0
     - both
   * - fit, wall time (min)
     - 15.1
     - 25.9
     - 27.3
     - vco fit
   * - settling run CPU (s), accepted points
     - 376, 89,291
     - 443, 87,802
     - 258, 85,885
     - settling
   * - transistor run CPU (s), accepted points
     - 626, 11,300
     - 984, 11,258
     - 662, 10,662
     - transistor

At tt the extracted vco runs at 0.82 to 0.83 of the schematic's frequency in
every band, so the search picks band 5 in place of band 2 and the loop
settles at nearly the same vctrl. The pump current does not change with the
extraction. At ss the top band gives 726 MHz at VDD/2, the search keeps band 7,
and the settling run reaches 800 MHz at vctrl = 0.947 V, well inside the fit
and the window.

The waveforms were read. In each settling run the search tries band 4, then
6 or 2, then the last bit, with vctrl held at 0.889 V (tt) or 0.847 V (ss) by
the start-up circuit, and lock is declared 128 cycles after the first window
that holds. In the tt transistor runs the reference step of -100 ps moves fb
from about 0 to 90 ps late (schematic) and 61 to 166 ps late (extracted),
and vctrl and C1 rise at once. In the extracted tt run fb was already
drifting late by about 15 ps a cycle before the step, because the two K_CCO
points read the still-settling vco about 0.2 % fast (see the design
failures), so its ripple and spur come from a correction, not a steady
state.

At ss ``locked`` is 0 because the settling run stopped too early: lock was
declared and held, but the phase was still closing (14 ps off at the end,
1 ps a cycle) with a time constant near 27 cycles. The transistor run at ss
still shows the right count and sign, but it is no steady lock either. The
stand-in ran 3.9 % slow at the lock point against the two K_CCO points, because
band 7 bends between VDD/2 and 1.2 V and the table is linear there, so the run
started with vctrl moved by -30 mV, and fb then drifted late by 47 ps in its
first cycle. Its ripple (0.87 mV) is a pull-in correction. The settling run now goes
on for 100 cycles after lock, and the K_CCO points now read the vco after
24 ns of a 40 ns run. Neither change has been run at any corner yet.

Not run
~~~~~~~

The ff_1v89_m40c run on the extracted vco was started last and was stopped
before its transistor run. Its fit (32 minutes of wall time) gave band 0 to
band 7 at VDD/2 as 656, 731, 801, 868, 931, 991, 1049 and 1104 MHz, the pump
current as 6.67, 11.08 and 19.23 µA at 0.8 V, VDD/2 and 1.2 V, and 0.133 pF
into vctrl, so the search will pick band 1 or band 2, whose VDD/2 frequency
sits at the count threshold. The whole run on transistors
(``make lock-full``) has not been run on the vco top. Its deck, which now
comes from the same generator as the transistor run, was only run for 3 ns on
the extracted vco at tt, which shows that it reads and finds its operating
point. ``make pfdcp`` and ``signoff sim signoff/essaline.toml
pfdcharge --corner tt`` were run on the new top and still print their figures
(net charge 91.2 % slow and 88.2 % fast at tt).

.. list-table::
   :header-rows: 1

   * - Fitted figure
     - tt, schematic vco
   * - preset level, R1, C1, C2
     - 0.889 V, 12.79 kΩ, 23.28 pF, 0.302 pF
   * - vco load on vctrl (added to C2)
     - 119 fF
   * - I_ctrl at 0.70, 0.89 and 1.20 V (8 × ipump)
     - 34.3, 72.1, 139.5 µA
   * - G_m R2 at 0.70, 0.89 and 1.20 V (from ipump)
     - 0.74, 0.84, 0.87
   * - converter pole at 0.70, 0.89 and 1.20 V
     - 16.0, 21.6, 30.1 MHz
   * - band 0 and band 7 at 0.70, 0.89 and 1.20 V
     - 320, 628, 1017 MHz and 612, 1053, 1537 MHz
   * - searched band at N = 8
     - 2
   * - N = 8: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.910 V, 9.51 µA, 1.58 GHz/V, 3.73 MHz, 1.10 dB
   * - N = 4: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.748 V, 5.45 µA, 1.67 GHz/V, 4.41 MHz, 1.21 dB
   * - bandwidth row (f_BW range over N), peaking row
     - 4.49 MHz (3.73 to 4.49), 1.21 dB
   * - lowest phase margin, lowest converter pole at a lock point
     - 52.7°, 17.5 MHz (-14.2° at f_BW)
   * - jitter row and its sources (ring, vi, R1, cp, reference, buffers)
     - 5.71 ps (1.40, 3.95, 3.34, 1.89, 0.13, 0.55 ps)
   * - lock time row, N = 4 to 8
     - 3.065 µs (2.655 to 3.065 µs)

Extracted vco at tt
~~~~~~~~~~~~~~~~~~~

After the vco layout reached main (``make layout``), ``signoff sim
signoff/essaline.toml model --corner tt`` on commit 12258f5 simulated the
vco's flat extraction (capacitance only) in every deck of the bench. The decks
in the run folder hold the extracted vco (348 device lines and no vi or ring
instance), and the bench printed ``vco_extracted = 1``. The other blocks are
schematics with their estimated wire loads, and the converter's noise comes
from the schematic's vi. sign-off's values.csv labels the rows "schematic"
because the bench also lists those blocks. Every row of the bench was met. It
used 2,450 s of CPU and 44 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, extracted vco
     - tt, schematic vco
   * - vco load on vctrl (added to C2)
     - 128 fF
     - 119 fF
   * - converter pole at 0.70, 0.89 and 1.20 V
     - 14.6, 20.0, 28.0 MHz
     - 16.0, 21.6, 30.1 MHz
   * - band 7 at 0.70, 0.89 and 1.20 V
     - 508, 871, 1272 MHz
     - 612, 1053, 1537 MHz
   * - band 0 at 0.89 V
     - 517 MHz
     - 628 MHz
   * - searched band at N = 8
     - 5
     - 2
   * - N = 8: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.901 V, 9.27 µA, 1.51 GHz/V, 3.46 MHz, 1.17 dB
     - 0.910 V, 9.51 µA, 1.58 GHz/V, 3.73 MHz, 1.10 dB
   * - N = 4: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.797 V, 6.65 µA, 1.32 GHz/V, 4.26 MHz, 1.19 dB
     - 0.748 V, 5.45 µA, 1.67 GHz/V, 4.41 MHz, 1.21 dB
   * - bandwidth row (f_BW range over N), peaking row
     - 3.46 MHz (3.46 to 4.26), 1.19 dB
     - 4.49 MHz (3.73 to 4.49), 1.21 dB
   * - lowest phase margin, lowest converter pole at a lock point
     - 53.2°, 17.3 MHz (-13.8° at f_BW)
     - 52.7°, 17.5 MHz (-14.2° at f_BW)
   * - jitter row and its sources (ring, vi, R1, cp, reference, buffers)
     - 5.58 ps (1.09, 3.92, 3.28, 1.87, 0.13, 0.55 ps)
     - 5.71 ps (1.40, 3.95, 3.34, 1.89, 0.13, 0.55 ps)
   * - lock time row
     - 2.725 µs
     - 3.065 µs

The extracted vco runs at 0.82 to 0.83 of its schematic at the preset, in
every band, so the search picks band 5 at N = 8 where the schematic gave band
2. The bandwidth at N = 8 falls by 7 % because K_CCO at the lock point falls
with it.

Extracted vco at ss
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/essaline.toml model --corner ss_1v71_105c`` on commit
12258f5, with the extracted vco (``vco_extracted = 1``, the decks checked as
at tt), met every row of the bench. It used 3,004 s of CPU and 54 minutes of
wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, extracted vco
   * - preset level, R1, C1, C2, vco load on vctrl
     - 0.846 V, 14.63 kΩ, 26.16 pF, 0.341 pF, 132 fF
   * - I_ctrl at 0.70, 0.85 and 1.20 V (8 × ipump)
     - 37.6, 62.8, 124.9 µA
   * - converter pole at 0.70, 0.85 and 1.20 V
     - 13.7, 17.2, 19.3 MHz
   * - band 7 at 0.70, 0.81, 0.85, 0.93 and 1.20 V
     - 500, 660, 714, 808, 1002 MHz
   * - searched band at N = 8
     - 7
   * - N = 8: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.919 V, 9.42 µA, 1.18 GHz/V, 3.14 MHz, 1.02 dB
   * - N = 4: vctrl, I_cp, K_CCO, f_BW, peaking
     - 0.818 V, 7.19 µA, 0.98 GHz/V, 3.90 MHz, 1.02 dB
   * - bandwidth row (f_BW range over N), peaking row
     - 3.14 MHz (3.14 to 3.90), 1.02 dB
   * - lowest phase margin, lowest converter pole at a lock point
     - 54.2°, 16.5 MHz (-13.3° at f_BW)
   * - jitter row and its sources (ring, vi, R1, cp, reference, buffers)
     - 5.73 ps (1.46, 3.92, 3.23, 1.97, 0.19, 0.97 ps)
   * - lock time row
     - 2.675 µs

The top band reaches 800 MHz at ss at about 0.92 V, well inside the control
window, so the band mirror needs no re-weighting. The bandwidth row has 4.6 %
of margin at ss. A neighbour band (band 6 at N = 8, which a search made before
C1 has settled could pick) settles near 1.0 V, where the table's slope above
0.93 V gives 2.20 MHz. That case is printed and not judged.

ff and the agreement bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at ff_1v89_m40c on the extracted vco was started twice and
stopped from outside both times, first to free a core for the agreement bench
and then at the end of the working session, while it was still in the vco
runs (10 of 40 points after 35 minutes). No figure at ff on the extracted vco
comes from it.

``signoff sim signoff/essaline.toml agree --corner tt`` on commit 1d6a455
(extracted vco, ``vco_extracted = 1``) missed the agreement row: the largest
difference in per-cycle output frequency after the 8 MHz step was 25.9 % of
the step, against 20 %. The settled band was 5, with the lock point at
0.900 V (K_CCO 1.59 GHz/V, I_cp 9.26 µA, converter pole 23.1 MHz). Both runs
peak near 809 MHz (model 808.9 MHz at 159 ns, transistors 809.3 MHz at 149 ns)
and end within 0.2 MHz. The transistor run started with 101 ps of phase error
at the step. The transistor run took 1,671 s of CPU (20,887 points), the bench
2,255 s. The cause has not been found yet.

vco start at the crossings
--------------------------

The vco's own start bench (``benches/start.sp``) ran once at each crossing
corner of ``benches/ring_crossings.toml`` with ``signoff sim
benches/ring_crossings.toml start --corner CORNER -j 1``, on the extracted
vco (layout script of commit 44c1951, capacitance only), with the phase buffers and
their loads on the schematic. Every crossing meets the row's 3 cycles.

====================  =======  =======  ==============
Corner                Band 0   Band 7   started_cycles
====================  =======  =======  ==============
ss_1v71_m40c          7        12       7
ff_1v71_105c          11       19       11
ss_1v71_105c_rc_low   9        16       9
ff_1v89_m40c_rc_high  9        17       9
====================  =======  =======  ==============

The lock and model benches were not run at the crossings.

Clean-clone run on the extracted vco
------------------------------------

``.ci/run`` ran on a fresh clone of commit 7a6e710 with an empty HOME and
CI=true, on 8 cores. It took 97 minutes (5,703 s for the loop's rows, 77 s
for its two faults). Every bench that holds the vco ran its extraction. The
loop's configuration ended SIGNOFF FAIL, so the vco's configuration did not
run in it, on these rows:

* bandwidth, peaking, jitter and lock time, because the model bench stopped
  at ff: band 0 at 0.70 V gave only two ring cycles in its record on the
  extracted vco, which runs near 250 MHz there. The bench now runs such a
  point again with a record three times longer.
* model agreement, 25.0 % at tt against 20 % (12.3 % at ss, 15.4 % at ff),
  now in the pending list with its cause as far as it is known.

Every other row printed as expected. Locked 1 at every corner, static phase
error 1.3, 0.5 and 5.1 ps, spur -72.6, -63.2 and -68.5 dBc, power 7.27,
6.89 and 7.89 mW at tt, ss and ff. The lock bench's stand-in was 0.58 % off
the transistors at ss with its fourth fit voltage. The ring bench gave band 0
at 0.70 V of 272, 277 and 251 MHz and band 7 at 1.20 V of 1276, 1006 and
1565 MHz, and the spacing bench 18.7 ps worst over 20 samples at tt (18 over
8 ps). Sign-off printed the range and overlap rows as met on the schematic,
because the locked rows name the ring, which has no layout of its own, and
it could not judge the spacing row on the spacing deck, which holds the vco.

The vco's own configuration was then run by hand in the same clone. DRC
(KLayout deck and Magic's full rules), LVS and extraction passed, and so did
the layout fault, but vco_start failed as held on the schematic, because the
start bench listed the phase buffers and their loads as blocks of the
configuration. They are now included by the deck itself. ``signoff run
signoff/vco.toml`` on a fresh clone of the commit with that change then
ended SIGNOFF PASS: DRC, LVS, extraction (5,501.7 µm²), the layout fault
caught by LVS, and vco_start met with 10, 8 and 12 cycles at tt, ss and ff
(band 0 the worst; band 7 gave 17, 13 and 21).

The model bench at ff was then run alone on a fresh clone of commit 897d8c9
(``signoff sim signoff/essaline.toml model --corner ff_1v89_m40c``, extracted
vco, 3,232 s of CPU). Band 0 at 0.70 V ran again with the longer record, and
the bench met bandwidth (4.64 MHz, 3.86 at N = 8 and 4.57 at N = 4), peaking
(1.39 dB), jitter (4.91 ps) and lock time (3.01 µs), with band 2 searched at
N = 8.


Monitor sampler decision offset
-------------------------------

The monitor cases drive q from a model of the monitor sampler, whose decision
flips at a lead of fb over ref measured here on transistors. We took the deck
that ``signoff sim signoff/essaline.toml sampler --corner CORNER`` composed
(``cells/sampler.sp`` with the bench's stand-in buffers, 200 ohm sources,
100 ps edges and the inverter load, schematic with wire loads) and replaced
its divided clock by a 100 MHz pulse that leads the reference by a constant
``skew``. Its control block stepped ``skew`` over a fixed list with
``alterparam``, ran 200 ns (trap, 5 ps maximum step, one thread) at each
value and read q 5 ns after each of the 20 reference edges. These runs used
ngspice 45 on copies of the composed decks under build/, outside the
sign-off tool.

.. list-table:: Settled decision offset (schematic)
   :header-rows: 1

   * - Corner
     - Leads stepped (ps)
     - Last lead read as late (ps)
     - First lead read as early (ps)
     - Offset (ps)
   * - tt
     - 4.5 to 6.5 by 0.25
     - 4.5
     - 4.75
     - 4.6
   * - ss_1v71_105c
     - 8.0 to 10.5 by 0.25
     - 8.75
     - 9.0
     - 8.9
   * - ff_1v89_m40c
     - 2.0 to 4.5 by 0.25
     - 2.75
     - 3.0
     - 2.9

Coarser runs of 60 ns over -2 to 12 ps by 1 ps at tt and ss placed these
ranges first. The first decision after the operating point reads early at a
smaller lead than the later ones, and from the third reference edge on every
decision at a given lead is the same. The sampler bench's own bisection reads
only that first decision, and its ``sign_offset_ps`` gave 0.78, 2.03 and 0.78 ps at tt,
ss and ff in the same session, 2 to 7 ps below the settled figures above.
The logic bench takes the settled offset at ss, 8.9 ps, as its constant and
draws decisions at random within 6 ps of it, which reaches down to the ff
offset.

The three sampler bench runs gave wrong_signs = 0, and a clock-to-q delay of
101 and 182 ps (rising and falling q) at tt, 133 and 255 ps at ss, and 80 and
137 ps at ff.

Logic bench with the monitor
----------------------------

``make logic`` (``python3 -m essaline.logicbench``) and then ``signoff sim
signoff/essaline.toml logic --corner tt`` were run on the code of commit
829c2ac, each taking about 85 s. Both printed unknown_outputs = 0, cases = 47, failures = 0
and monitor_failures = 0, and the sign-off tool printed the rows logic_bench,
monitor_cases and reset_unknowns as met. The reset test now runs 11 µs, past
the first monitor window. The monitor cases read the third window through the
register port (RTL in Verilator, with the sampler played from the offsets
above).

.. list-table:: Monitor cases, third window
   :header-rows: 1

   * - Case
     - Count
     - Expected
     - STATUS
     - PHASE
   * - fb 1 % slow
     - 1,013
     - 1,013.66
     - 0x33
     - 0x40
   * - fb 1 % fast
     - 1,035
     - 1,034.34
     - 0x13
     - 0x3f
   * - fb 0.5 % slow
     - 1,019
     - 1,018.91
     - 0x02
     - 0x3e
   * - fb 0.5 % fast
     - 1,029
     - 1,029.15
     - 0x22
     - 0x41
   * - fb leads by 100 ps
     - 1,024
     - 1,024
     - 0x21
     - 0x80
   * - fb lags by 100 ps
     - 1,024
     - 1,024
     - 0x01
     - 0x00
   * - fb leads by 9 ps (random decisions)
     - 1,024
     - 1,024
     - 0x01
     - 0x3a
   * - fb held low
     - 0
     - 0
     - 0x1c
     - 0x00
   * - fb at 2.5 × f_REF
     - 2,047
     - 2,047 (saturated)
     - 0x16
     - 0x40

STATUS bit 4 is freq_flag, bit 3 no_clock and bit 5 phase_early. The lock
bits vary with the case, because the sequencer runs in every case and a clock
0.5 % or 1 % off takes and drops lock. In the random case PHASE 0x3a means
464 to 471 early decisions of 1,024, about 3 standard deviations below half
with that case's seed, inside the case's bound of 8 from 0x40.

Logic through the OpenROAD flow
-------------------------------

``signoff sim signoff/essaline.toml flow --corner tt`` ran the flow bench:
``flow/run.sh`` from an empty ``build/flow``, two OpenROAD threads, then the
figures from the flow's reports. The figures come from the routed layout
with OpenRCX's parasitics, at the kit's Liberty corners ss_100C_1v60 (slow),
ff_n40C_1v95 (fast) and tt_025C_1v80 (typical), with a 5 % derate. It ran
twice, on commit fea1e5e before the frequency monitor was in ctrl (9 minutes
26 seconds) and on commit 6ff1f49 with it (12 minutes 41 seconds, while
other runs shared the machine).

.. list-table::
   :header-rows: 1

   * - Figure
     - fea1e5e, no monitor
     - 6ff1f49, with the monitor
   * - route_violations, antenna_violations
     - 0, 0
     - 0, 0
   * - setup_slack_slow_ns, hold_slack_slow_ns
     - 0.178, 0.227
     - 0.128, 0.150
   * - setup_slack_fast_ns, hold_slack_fast_ns
     - 1.623, 0.077
     - 1.603, 0.072
   * - cell_count, area_um2
     - 646, 6,813
     - 939, 9,797
   * - core_area_um2
     - 19,590
     - 28,011
   * - power_mw (typical), power_slow_mw, power_fast_mw
     - 1.424, 1.130, 1.642
     - 2.102, 1.668, 2.429

All six locked flow rows printed as met both times. The power is the timer's
estimate with refi and fb at 100 MHz and its default activity. An OpenROAD
session on the layout of 6ff1f49 with the typical Liberty alone gave
1.50 mW with every data activity at zero (0.99 mW on fea1e5e), so the logic
is above the 0.3 mW of the architecture's power budget whatever its
activity.

Global routing took 150 s and detailed routing 345 s of the 675 s of stage
time on 6ff1f49. Pin access takes about two minutes in each of them.

Crossings with the extracted vco
--------------------------------

Before the corners count as closed, each block's shortest bench ran once at
the four crossings of the specification's ranges, in one record. The vco's
benches (start and ringstart) ran on ``benches/ring_crossings.toml``, which
gives the vco its layout, so every run extracted build/gds/vco.gds
(``make layout``), matched it by LVS and simulated the extraction
(capacitance only). The other blocks ran on ``benches/crossings.toml`` on
their schematics with estimated wire loads. The cells and layout are those of
commit 097c989, and the configurations those of commit 30b5b0b. Every run was
one bench at one crossing on one ngspice thread, two at a time at most::

   signoff sim benches/ring_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH_CROSSING
   signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH_CROSSING

Both files now name the crossings alike. In ``benches/crossings.toml`` the
slow-cold and fast-hot crossings are corners of their own in place of
``--at`` options, and the corners that swap the passives took the names of
the vco's file (ss_low_rc became ss_1v71_105c_rc_low, ff_high_rc became
ff_1v89_m40c_rc_high).

.. list-table:: Crossing corners
   :header-rows: 1

   * - Crossing
     - Corner
     - Transistors
     - Supply
     - Temperature
     - R and C
   * - slow cold
     - ss_1v71_m40c
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - fast hot at low supply
     - ff_1v71_105c
     - ff
     - 1.71 V
     - 105 °C
     - low
   * - ss, low R and C
     - ss_1v71_105c_rc_low
     - ss
     - 1.71 V
     - 105 °C
     - low
   * - ff, high R and C
     - ff_1v89_m40c_rc_high
     - ff
     - 1.89 V
     - -40 °C
     - high

Results
~~~~~~~

The start and ringstart figures are held to their rows (vco_start and
ring_common_mode_start, at least 3 cycles), the sampler to sampler_sign, and
pfd with cp to pfd_net_charge_slow and pfd_net_charge_fast. The others are
held to the blocks' own checks of the earlier crossings (section "Crossings of
the unchanged blocks"). The phase buffer has no row and no budget at a
corner, so it passes when all nine of its cases give output edges at half
the supply, and its duty cycle at 800 MHz is given for reference. Every figure passed.

.. list-table:: Block benches at the crossings
   :header-rows: 1

   * - Block (bench), check
     - slow cold
     - fast hot
     - ss, low R and C
     - ff, high R and C
   * - vco (start, extracted), started_cycles at least 3
     - 7 (band 0), 12 (band 7), pass
     - 11, 19, pass
     - 9, 16, pass
     - 9, 17, pass
   * - ring from common mode (ringstart, extracted vco), started_cycles at least 3
     - 3, pass
     - 3, pass
     - 3, pass
     - 3, pass
   * - phbuf (phbuf), output edges in every case
     - 9 of 9, delay 323 and 346 ps, duty 49.8 to 52.8 %, pass
     - 9 of 9, 285 and 255 ps, 47.4 to 49.0 %, pass
     - 9 of 9, 333 and 329 ps, 48.5 to 51.3 %, pass
     - 9 of 9, 193 and 190 ps, 49.7 to 50.4 %, pass
   * - div (div), every ratio equal to N (28 cases)
     - 28 of 28, clock to fb 280.6 to 283.4 ps, pass
     - 28 of 28, 197.0 to 199.2 ps, pass
     - 28 of 28, 271.1 to 275.5 ps, pass
     - 28 of 28, 167.0 to 167.7 ps, pass
   * - div_dummy (div), clock load mismatch at most 1.49 %
     - 0.25 %, pass
     - 1.24 %, pass
     - 1.49 %, pass
     - 0.10 %, pass
   * - refbuf (pfdcp), copy mismatch within 20 ps
     - -1.7 ps, pass
     - 1.2 ps, pass
     - 0.3 ps, pass
     - 1.0 ps, pass
   * - pfd and cp (pfdcharge), net charge at least 80 %, fb slow and fast
     - 91.4 and 90.5 %, pass
     - 90.7 and 88.1 %, pass
     - 90.6 and 88.0 %, pass
     - 91.6 and 87.5 %, pass
   * - cp (pfdcp), offset within 42 ps
     - 9.1 ps, pass
     - -8.8 ps, pass
     - -9.3 ps, pass
     - 2.7 ps, pass
   * - sampler (sampler), wrong_signs and late_wrong_signs 0
     - 0 and 0, pass
     - 0 and 0, pass
     - 0 and 0, pass
     - 0 and 0, pass
   * - startup (startup), preset in 0.70 to 1.20 V, leakage below 15 ps
     - 0.850 V, 0.7 pA, pass
     - 0.842 V, 5.0 nA (5.0 ps), pass
     - 0.846 V, 0.17 nA (0.17 ps), pass
     - 0.930 V, 0.5 pA, pass
   * - lpf (lpf), R1, C1, C2 within 0.5 % of the ss to ff span
     - 13.76 kΩ, 26.16 pF, 0.341 pF, pass
     - 11.75 kΩ, 20.56 pF, 0.264 pF, pass
     - 11.03 kΩ (0.2 % below ff), 20.56 pF, 0.264 pF, pass
     - 14.66 kΩ (0.2 % above ss), 26.16 pF, 0.341 pF, pass

The phbuf delays are rising and falling at 800 MHz with vring = 1.0 V, and the
duty range covers the five cases at 800 MHz (vring 0.6 to 1.3 V). At 1.6 GHz,
twice the top of the range, the duty cycle reaches 64 % at slow cold. The div
clock-to-fb delays span every N at 250, 800 and 1,600 MHz. The lpf span is
that of ss_1v71_105c (14.63 kΩ, 26.16 pF, 0.341 pF) and ff_1v89_m40c
(11.05 kΩ, 20.56 pF, 0.264 pF), run in the same session. The leakage of
startup is the larger of the two released leakages into vctrl, as a static
phase error I_leak · T_REF / I_cp.

The refbuf bench itself gave delays of 127 to 179 ps at slow cold, 101 to
136 ps at fast hot, 131 to 170 ps (ss, low R and C) and 84 to 126 ps (ff, high
R and C) with 100 ps and 200 ps input edges. The pump currents were 9.46 to
10.12 µA over vctrl = 0.70 to 1.20 V at every crossing, with a mismatch of
2.9 to 4.9 %. Most figures agree with the earlier crossings within rounding
(the pump offsets within 0.15 ps). The lpf changed with R1 = 3.2 units, the
charge shares moved by up to 0.3 points, and the startup bench's cold-filter
figures are slower (below).

Three things in the waveforms are worth knowing:

* ringstart counts 3 at most (it looks for a fourth rise of p0 - p4 through
  0 V after 30 ns), and it starts with ``uic``. A copy of its slow-cold deck
  with band 0 written out (``build/crossings/check/``, not kept) showed vring
  at 2.49 V in the first time step, the hazard that the start bench avoids,
  and then a clean ring of ±0.99 V differential at 376 MHz from 30 to 50 ns.
  The start bench's 7 cycles in the same 20 ns agree.
* In pfdcharge at ff, 1.89 V and -40 °C, the operating point holds both up and
  dn high. The first reference edge resets them, and in the slow run the
  detector then stays one edge behind an ideal one until the reference gives
  two edges in a row, at 41.05 ns, just inside the 40 to 80 ns window. Up is
  low there for 1.2 ns where the ideal detector holds it high, so that
  crossing's share of 91.6 % reads low, not high. The specification's
  ff_1v89_m40c corner starts the same way (``signoff sim
  benches/crossings.toml pfdcharge --corner ff_1v89_m40c``, 91.4 and 87.0 %),
  so the bench's figure at ff reads low in CI too.
* The startup bench from a cold filter (the cell before commit d70a194) is
  slower at slow cold than in the earlier record. C1 needs 3.97 µs to come within 10 mV of the preset level
  (3.78 µs before), and the search windows see vctrl 149, 99 and 69 mV below
  it (137, 92 and 64 mV before). At fast hot it is 1.47 µs, with the passives
  swapped 1.69 µs (ss) and 2.15 µs (ff), and 2.59 µs at ss_1v71_105c.

Runs took 2 to 8 s (lpf, startup), 21 to 27 s (refbuf, sampler), 94 to 121 s
(pfdcharge, pfdcp), 137 to 446 s (ringstart and start, each with its
extraction), 388 to 484 s (phbuf) and 494 to 519 s (div) of wall time on the
shared machine. The startup runs were made again after the first four stopped
on an unknown subcircuit, because vi had been dropped from the library of
``benches/crossings.toml``. It is listed again.

Not run
~~~~~~~

The ring bench (range and overlap), the spacing bench, the lock bench and the
model bench were not run at the crossings, so the range, bandwidth, peaking,
lock and static phase error at the crossings are not known. No crossing was
run with mismatch samples.

Sign-off cost
-------------

CI must finish within 120 minutes, on a machine that may have only 2 cores,
so sign-off has a budget of 200 CPU-minutes. The clean-clone ``.ci/run`` of
commit a97edaf (empty HOME, 8 cores, little else running) took 105 min 46 s
of wall time and 530 CPU-minutes (user 527, system 3). Each bench's folder
time in that run (first file to last, in minutes of wall time on a machine
running eight jobs, so close to CPU time for the single-threaded benches):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Sum
   * - lock
     - 52.4
     - 48.7
     - 65.6
     - 166.6
   * - model
     - 35.1
     - 40.3
     - 65.5
     - 140.9
   * - agree
     - 36.9
     - 34.4
     - 48.7
     - 120.0
   * - spacing, 20 samples at tt
     -
     -
     -
     - 70.1
   * - ring
     - 16.9
     - 17.9
     - 22.0
     - 56.8
   * - ringstart, pfdcharge, sampler, logic, flow
     -
     -
     -
     - 20.6
   * - faults (2), vco configuration, unit tests
     -
     -
     -
     - about 8

What changed:

* The command benches read the extracted vco with its exact parallel devices
  merged (``essaline/netlist.py``), 345 transistors to 50. The merge bench
  holds it to the unmerged netlist: 0.0003, 0.00004 and 0.0018 % at tt, ss
  and ff in frequency and supply current (row vco_merge_agreement). On the
  vco with its buffers at tt it cut the analysis from 38.4 to 11.9 s.
* The lane samplers became ``sampler_load``, their four clocked devices, in
  every bench that needs the buffers' load but not the lanes' outputs (352
  transistors to 128). Its clock charge per edge is within 3.05, 3.27 and
  2.91 % of a sampler's at tt, ss and ff (row lane_load_charge). With the
  merge, the whole top on transistors now runs at 0.5 to 1.0 CPU-s a
  simulated ns, against 4.6 before.
* The ring bench reads each band at the window's two ends only (16 points),
  each from a start at its own settled vring.
* The lock bench fits its stand-in at 11 points (every band at the preset
  level, and three more on the searched band over the preset ±0.12 V), with
  two more points for K_CCO, against 32 and 2 before. The
  settling run takes steps of up to 200 ps, and the transistor run starts
  with the detector reset and lines up after 42 ns instead of 82 ns.
* The model bench runs only the vco points the search and the lock points
  need (24 to 32 instead of 40 and more), seven ISF kicks, and stage sweeps
  that refine only across each trip.
* The agreement is a bench of its own that starts each loop in its own lock
  and records to twice the model's peak (340 to 420 ns after the step).
* The spacing bench is a command bench on the merged vco, started from a
  snapshot of its settled cycle, with 8.2 ns a sample instead of 14.
* With the total well inside the budget, the fault on the model's bandwidth
  row (cp_reference_diode_wide) runs in CI like the others.

The clean-clone ``.ci/run`` of commit 8ddf9d9 (21 December 2026, empty HOME,
CI=true, 8 cores, little else running) took 27 min 16 s of wall time and
109.5 CPU-minutes (user 107.8, system 1.7), with SIGNOFF OPEN on the loop
(only phase_spacing and logic_power failed, both pending) and SIGNOFF PASS on
the vco. Its spec stage took 806 s and its faults 645 s. Each bench's CPU in
minutes (``bench_cpu_s`` where the bench prints it, otherwise its folder time,
which is close to CPU time for one thread):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Sum
     - Budget
   * - lock
     - 6.5
     - 5.4
     - 7.9
     - 19.8
     - 45
   * - model
     - 5.1
     - 4.1
     - 7.2
     - 16.4
     - 36
   * - agree
     - 8.1
     - 7.1
     - 8.0
     - 23.2
     - 45
   * - spacing, 20 samples at tt
     -
     -
     -
     - 5.1
     - 10
   * - ring
     - 2.1
     - 2.0
     - 2.8
     - 6.9
     - 15
   * - flow (user and system time of its steps)
     -
     -
     -
     - 5.4
     - 25
   * - merge
     - 0.6
     - 0.5
     - 0.8
     - 2.0
     -
   * - ringstart, pfdcharge, sampler, sampler_load, logic
     -
     -
     -
     - 5.8
     -
   * - faults: model bench with the pump fault (7.7, 3.3, 4.3), pfdcharge,
       logic
     -
     -
     -
     - 17.6
     -
   * - vco configuration (start bench, DRC, LVS, extraction), unit tests
     -
     -
     -
     - 6.9
     -
   * - the others and the faults together
     -
     -
     -
     - 32.3
     - 15
   * - total
     -
     -
     -
     - 109.5
     - 200

Every line is inside its budget but the last group, which now holds the
model-row fault (15.3 CPU-minutes) that the plan put outside the lines. The
whole run is 90 CPU-minutes inside the 200. On 2 cores it would take about
55 minutes. The longest single bench runs 8.4 minutes, so the wall time on
8 cores is set by the number of benches rather than by one of them.

The clean-clone ``.ci/run`` of commit 4d45f26 (22 December 2026, empty HOME,
CI=true, 8 cores, nothing else simulating on the machine) is the first whole
run on the cells with power-down. It took 23 min 34 s of wall time and
89.8 CPU-minutes (user 88.3, system 1.5), both from ``time``, which is 89.8 of
the 200 CPU-minutes and 24 of the 35 minutes of wall time on 8 cores. The
loop's configuration ended SIGNOFF OPEN (logic_power pending) and the vco's
SIGNOFF PASS. The previous clean-clone run, on commit eb8c20a, took 21 min 6 s
and 82.5 CPU-minutes with other simulations on the machine from about five
minutes in.

The first table gives each bench's own figures as printed in its log, in
seconds. ``bench_cpu_s`` is the CPU time of the bench's Python process and
its ngspice children, and ``bench_wall_s`` its wall time, which only the
model and agreement benches print. The powerdown bench runs twice at each
corner (-40 and 105 °C), and its column holds the sum of the two. The flow
prints only its wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
     - Sum
   * - lock
     - bench_cpu_s
     - 332.2
     - 260.4
     - 434.9
     - 1,027.4
   * - model
     - bench_cpu_s
     - 238.9
     - 211.2
     - 376.1
     - 826.2
   * - model
     - bench_wall_s
     - 233.8
     - 206.7
     - 383.5
     - 824.0
   * - agree
     - bench_cpu_s
     - 331.4
     - 288.7
     - 455.3
     - 1,075.4
   * - agree
     - bench_wall_s
     - 339.3
     - 296.4
     - 466.6
     - 1,102.3
   * - ring
     - bench_cpu_s
     - 76.9
     - 72.4
     - 107.4
     - 256.6
   * - merge
     - bench_cpu_s
     - 23.1
     - 19.7
     - 36.8
     - 79.6
   * - powerdown, -40 and 105 °C
     - bench_cpu_s
     - 36.4
     - 29.5
     - 39.1
     - 105.0
   * - spacing, 20 samples and the nominal run
     - bench_cpu_s
     - 194.4
     -
     -
     - 194.4
   * - logic (52 cases)
     - bench_cpu_s
     - 36.4
     -
     -
     - 36.4
   * - fault cp_reference_diode_wide, model bench
     - bench_cpu_s
     - 238.9
     - 218.4
     - 364.9
     - 822.1
   * - fault cp_reference_diode_wide, model bench
     - bench_wall_s
     - 232.0
     - 211.7
     - 358.3
     - 802.1
   * - fault logic_lock_window, logic bench
     - bench_cpu_s
     - 30.2
     -
     -
     - 30.2
   * - fault logic_seq_gate_latch_high, logic bench
     - bench_cpu_s
     - 32.3
     -
     -
     - 32.3
   * - flow
     - wall, "flow took"
     - 230
     -
     -
     - 230

The deck benches (ringstart, pfdcharge, sampler, sampler_load and startup)
and the fault pfd_feedback_on_refi, which reruns pfdcharge, print neither
``bench_cpu_s`` nor ngspice's analysis time, so their CPU is counted in the
whole run's figure only. The printed ``bench_cpu_s`` add up to 4,485.6 s
(74.8 CPU-minutes). The remaining 15.0 CPU-minutes hold the flow, the deck
benches, the vco configuration, the unit tests and the set-up (package
install, layout, d_cosim library). A spacing sample takes 8.3 to
11.2 CPU-seconds and the nominal run 8.5.

The lines of the budget hold for the lock (17.1 of 45 CPU-minutes), model
(13.8 of 36), agreement (17.9 of 45), spacing (3.2 of 10) and ring (4.3 of
15), and the flow took 3.8 minutes of wall time against its 25. The last
line, the other benches and the faults together, does not. Its printed part
(merge, powerdown, logic and the three faults that print their CPU) is
18.4 CPU-minutes against 15, and the pump fault's model bench is 13.7 of
them. That fault sits in the line only because it runs in CI, and the whole
run stays inside its 200 CPU-minutes with it.

The second table gives the check times from each configuration's
``report.json``, in seconds of wall time. Sign-off runs the benches of a
check in parallel, so a check's time is shorter than the sum of its benches'
CPU. The items of a check carry no time of their own. Each fault reruns its
rows in a sign-off run of its own, whose spec check time is in that run's
``report.json``.

.. list-table::
   :header-rows: 1

   * - Configuration, check
     - Result
     - Time (s)
   * - essaline, spec
     - open, 32 of 33 items (logic_power pending)
     - 714.8
   * - essaline, faults
     - pass, 4 of 4 caught
     - 575.1
   * - fault cp_reference_diode_wide, spec (bandwidth, three corners)
     - caught, 1.55 MHz at ss
     - 573.2
   * - fault pfd_feedback_on_refi, spec (pfd_net_charge_slow, three corners)
     - caught, -136.7 % at ff
     - 53.5
   * - fault logic_lock_window, spec (logic_bench)
     - caught, 10 failures
     - 24.4
   * - fault logic_seq_gate_latch_high, spec (logic_bench)
     - caught, 27 failures
     - 26.5
   * - essaline, lock, logic, liberty, arcs, reference, rebuilt, goals
     - pass or not applicable
     - 0
   * - vco, drc
     - pass
     - 3.7
   * - vco, lvs
     - pass, 55 devices and 15 ports match
     - 1.1
   * - vco, pex
     - pass, 971.3 fF of wiring
     - 1.1
   * - vco, spec (vco_start, three corners)
     - pass, 9 cycles at ss
     - 97.2
   * - vco, faults
     - pass, 1 of 1 caught
     - 1.9

The lock, model and agreement benches take most of the run, about
2,930 CPU-seconds together. The pump fault's bandwidth row caught it at every
corner, with 1.55 MHz at ss and no corner above 1.92 MHz. The deck benches
print no CPU, so their total was not measured.

Whole loop on transistors with the extracted vco
------------------------------------------------

``make lock-full`` at tt on a fresh clone of commit dd1a5cf (the lock bench's
new decks, the merged vco and the lane dummy) ran the whole top on
transistors from preset band 7 for 2 µs, with vco_extracted = 1. It locked
(locked = 1) and settled 1.45 µs after release. Over the last 20 cycles the
phase error is -9.07 ps with a spread of 2.93 ps, the ripple 0.022 mV, the
spur -74.2 dBc with the measured K_CCO of 1.81 GHz/V at vctrl = 0.849 V, and
the power 7.23 mW. The refbuf and copy delays are 110.3 and 119.6 ps. The
transient took 1,501 s of CPU (1,534 s for the bench) against 14,559 s on the
same cells before the merge and the lane dummy, and the whole command 25 min
41 s on one core. On the plot (``doc/lock_transient.png``) the loop slips one
cycle near 0.2 µs and then settles exponentially.

Lane load dummy at the crossings
--------------------------------

The sampler_load bench (``signoff sim benches/crossings.toml sampler_load
--corner C``, schematic) ran once at each crossing of the specification's
ranges. The dummy's clock charge per edge stays within 5 % of a sampler's at
every one: 2.89 % at ss_1v71_m40c, 3.05 % at ff_1v71_105c, 3.27 % at
ss_1v71_105c_rc_low and 2.91 % at ff_1v89_m40c_rc_high, each the worst of
rising and falling edges with d low and high (d low is the larger every
time, with the dummy drawing less than the sampler). The merge bench, the
ring, lock, model, agreement and spacing benches were not run at the
crossings.

Preset from a cold filter
-------------------------

After power-up the filter is empty, and the band search counts with vctrl
held at the preset level. The preset must therefore charge C1 as well as
vctrl within the first count window and hold both through the search. We
reworked two cells for this in commit d70a194, and every figure in this
section comes from design runs of that commit on the schematic, not from a
clean-clone run.

Circuit
~~~~~~~

The start-up cell (``cells/startup.sp``) is a divider of two
res_high_po_1p41 resistors of about 1.2 kΩ each, with the upper half wired
straight to vdd and an NMOS switch (w = 16 µm) at the bottom that cuts its
current on release. A low-Vt NMOS pass switch (w = 24 µm) connects the
midpoint to vctrl. Once released, the upper half pulls the midpoint up to
vdd, so the pass switch's gate sits at least 0.7 V below both of its ends
and it stays off over the whole control window.

Both switches are driven through a slow buffer whose output falls over about
10 ns, so the pass switch opens last and slowly. The divider then takes back
most of the switches' channel charge. With a fast release the same cell
pulled vctrl down by 53 to 63 mV.

The filter (``cells/lpf.sp``) now has the port list ``lpf vctrl preset vss``
and a low-Vt NMOS switch (w = 16 µm) across R1 that is on while preset is
high. With R1 shorted the cell charges C1 as fast as C2, so vctrl no longer
sags by R1's current during the search. Released, the switch's gate is 0.7 V
or more below both ends. It adds about 10 fF at vctrl, which the lpf bench
counts in C2. At tt the lpf bench gives R1 = 12.793 kΩ, C1 = 23.293 pF,
C2 = 0.3116 pF and the zero at 534.1 kHz, against 23.283 pF, 0.3016 pF and
534.3 kHz without the switch.

The preset level lies within -8.5 to +10.5 mV of VDD/2 at the seven corners
below. It is 12.3, 12.4 and 9.9 mV above the previous cell's level at tt, ss
and ff.

Start-up bench
~~~~~~~~~~~~~~

``benches/startup.sp`` starts vctrl and C1 from 0 V with the filter, the
converter and an idle pump on vctrl, as after power-up. Preset is high from
reset release and falls at 1.36 µs, the end of the third count window. The
band follows the search (100, then 110, then 101) through kit inverters, so
the converter's band switching kicks vctrl as it does in the search. The
bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sag1_mv``, ``sag2_mv``, ``sag3_mv``
     - worst deviation of vctrl from the level in each count window (0.24 to
       0.56, 0.64 to 0.96 and 1.04 to 1.36 µs after reset release)
   * - ``sag_mv``
     - the worst of the three, held by the row preset_cold_sag (at most 5 mV
       at every corner)
   * - ``release_c1_error_mv``
     - C1 less the level at release
   * - ``preset_supply_ua``, ``released_supply_na``
     - supply current with preset high and after release
   * - ``leak_0p70_na``, ``leak_1p20_na``
     - current from the released cell into vctrl at 0.70 and 1.20 V,
       positive into vctrl (the previous deck printed the opposite sign)
   * - ``release_step_mv``
     - vctrl once C2 has shared with C1, less vctrl at release
   * - ``release_peak_mv``
     - worst deviation of vctrl from the level after release

The time C1 took to settle is no longer printed, because C1 now follows
vctrl. ``tests/test_startup_deck.py`` runs the deck's control block on known
waveforms.

We ran ``signoff sim signoff/essaline.toml startup --corner C`` at the three
corners and ``signoff sim benches/crossings.toml startup --corner C`` at the
four crossings, one at a time on one thread. The crossing runs are the
startup bench's record of ``make crossings`` for the new cell.

.. csv-table:: Start-up bench from a cold filter (schematic, commit d70a194)
   :header: Corner, Sag in windows 1 / 2 / 3 (mV), C1 at release (mV), Level (V), Supply in preset (µA), Supply released (nA), Into vctrl at 0.70 / 1.20 V (nA), Release step / peak (mV)

   tt, 0.009 / 0.001 / 0.001, 0.000, 0.9008, 722, 0.009, -0.0007 / -0.0012, -1.02 / 14.8
   ss_1v71_105c, 0.370 / 0.002 / 0.001, 0.000, 0.8588, 584, 0.25, -0.056 / -0.057, -0.85 / 12.3
   ff_1v89_m40c, 0.0004 / 0.0002 / 0.0001, 0.000, 0.9397, 906, 0.009, -0.0007 / -0.0012, -1.25 / 17.8
   ss_1v71_m40c, 0.214 / 0.002 / 0.002, 0.000, 0.8531, 625, 0.007, -0.0007 / -0.0012, -0.85 / 14.0
   ff_1v71_105c, 0.002 / 0.002 / 0.003, 0.003, 0.8627, 759, 0.22, -0.056 / -0.057, -0.94 / 16.1
   ss_1v71_105c_rc_low, 0.019 / 0.001 / 0.001, -0.000, 0.8655, 768, 0.25, -0.056 / -0.057, -1.04 / 13.4
   ff_1v89_m40c_rc_high, 0.016 / 0.001 / 0.000, 0.000, 0.9365, 685, 0.009, -0.0007 / -0.0012, -1.04 / 20.0

The worst sag is 0.37 mV (ss_1v71_105c, first window), so the row is met at
every corner and crossing. C1 comes within 1 mV of the level 0.09 to 0.22 µs
after reset release. The small negative current into vctrl at 105 °C is
junction leakage. We read the waveforms at ss_1v71_105c,
ff_1v89_m40c_rc_high and, for the release, at tt. Each run took 0.7 to 1.3 s
of ngspice analysis time.

Release
~~~~~~~

At release the switches' channel charge still pulls vctrl down by 12.3 to
20.0 mV for a few nanoseconds (``release_peak_mv``), and the divider takes
most of it back. Once C2 has shared with C1, vctrl sits 0.85 to 1.25 mV below
its value at release (``release_step_mv``). That step is left out of the loop
model.

Check without the switch
~~~~~~~~~~~~~~~~~~~~~~~~

To see that the row catches a preset on vctrl alone, we ran a scratch copy of
the bench with the switch across R1 removed. The new cell then sags by 22.95,
6.53 and 1.84 mV in the three windows at tt, and by 27.4, 10.1 and 3.6 mV at
ss_1v71_m40c, with C1 12.1 and 24.8 mV low at release. The previous start-up
cell with the switch sags by 69 mV at tt and 157 mV at ss_1v71_m40c, and the
previous cell without the switch leaves the first window 30 mV low on average
at tt.

Not run: Monte Carlo of the start-up cell, and the whole loop on transistors
from a cold filter.

Lock time from a cold filter
----------------------------

The model's lock time now starts from a cold filter as well (commit
78a3434). Every figure here comes from ``signoff sim signoff/essaline.toml
model --corner C``, one corner at a time while designing, not from a
clean-clone run.

The new deck ``benches/model_preset.sp`` is a 1.4 µs transient from
C1 = C2 = 0 V with preset held high by a kit inverter. It holds the start-up
cell, the filter, vi in band 7 with vring from the bench's vco table, and an
idle pump, and takes about 0.15 s of ngspice time. ``essaline/loopfit.py``
fits two resistances to vctrl and C1's node up to 1.36 µs: ``preset_r``, the
preset's source resistance, and ``switch_r``, the switch across R1. The level
stays at ``preset_v``, and C1 and C2 are the model's own. The time-stepped
model then starts from C1 = C2 = 0 V at reset release, and while preset is
high the filter follows the two-node network that the fitted preset drives.
Both keys are optional in ``params.json``, and without ``preset_r`` the
preset stays ideal, as in the logic bench's typed parameter sets.

.. csv-table:: Preset fit and lock time from a cold filter (model bench, commit 78a3434)
   :header: Corner, preset_r (Ω), switch_r (Ω), Fit error worst / in windows (mV), Modelled vctrl deviation in windows (mV), C1 at release (mV), lock_time_us at N = 4 / 5 / 6 / 7 / 8

   tt, 675, 66, 19.6 / 0.008, 0.0009, 0, 2.715 / 2.675 / 2.675 / 2.675 / 2.655
   ss_1v71_105c, 814, 106, 28.0 / 0.33, 0.041, 0, 2.675 / 2.675 / 2.675 / 2.675 / 2.655
   ff_1v89_m40c, 555, 42, 12.6 / 0.002, 0.000004, 0, 3.055 / 2.715 / 2.675 / 2.675 / 2.655

The row's lock time is the worst over N: 2.715, 2.675 and 3.055 µs, against
2.705, 2.675 and 3.005 µs with the ideal preset. The large worst-case fit
error lies in the first nanoseconds, where the pass switch's resistance
changes with its voltage. Where the search relies on the fit it is small. At
ss the transistors are 0.37 mV below the level at the start of the first
window, against 0.04 mV in the model.

With the previous start-up cell (71 mV of sag in the first window) tt still
searched the same bands, and N = 4 locked at 2.735 µs. N = 4 at ff moved from
3.005 to 3.055 µs because of the new cell's higher level (0.940 against
0.930 V), from which the loop has further to pull in to its lock point in
band 0 at 0.788 V.

.. csv-table:: CPU of the model bench (bench_cpu_s)
   :header: Corner, Before (s), Commit 78a3434 (s)

   tt, 265, 322
   ss_1v71_105c, 203, 241
   ff_1v89_m40c, 456, 455

The before figures come from older runs, and the machine's load varied
between them. The preset step itself costs 0.5 to 0.8 s (``preset_cpu_s``).

Phase spacing split in place
----------------------------

This section describes the previous ring (primary 6 µm, secondary 12 µm, no
p-channel input) and the previous phase buffer. The split led to the redesign
of both in the sections that follow.

To find where the spacing error comes from, we split it in place on the
spacing bench at tt with the extracted, merged vco, the eight phase buffers,
the divider, the dummies and the lane loads, run with ``signoff sim ...
spacing --corner tt -j 1`` from a scratch copy of the project. The clock path
was that of commit 9b000a1, before the equal phase-node loads of the next
section, so this nominal deck carries the pattern fixed there. The
deck held band 5, and we lowered vc from 0.92 to 0.90 V, which gave 800.9 MHz
nominally (0.92 V gives 831.6 MHz). Each draw is one sample of ``--samples
20``, so the seeds are 1 to 20 and every split uses the same seeds. The kit's
mismatch is a threshold shift alone, with a sigma of A/sqrt(w·l·mult), and the
inner device takes no multiplier. We switched off the mismatch of a block by
adding ``mult=1e12`` to each of its transistors in the netlist that the bench
reads, which leaves every current alone.

Without mismatch the deck already has a fixed spacing pattern. The eight
errors from ph0-ph1 to ph7-ph0 are -0.81, 2.15, -1.44, 0.45, -0.38, -1.48,
-0.81 and 2.31 ps, which is 1.41 ps rms and 2.31 ps worst. The random part of
a draw below is its errors less this pattern.

Split
~~~~~

For the vco only, every transistor of phbuf, div, div_ff, div_ffm,
div_dummy and sampler_load had ``mult=1e12``. For the buffers only, every
transistor of the vco (merged lines keep their ``m=k`` and take
``mult=1e12`` in place of ``mult=k``), div, div_ff, div_ffm, div_dummy and
sampler_load had it.

.. list-table:: Split of the spacing error, tt, 800 MHz, seeds 1 to 20
   :header-rows: 1

   * - Mismatch in
     - rms per spacing
     - random part rms
     - worst
     - draws over 8 ps
     - frequency
   * - nothing (nominal)
     - 1.41 ps
     - 0
     - 2.31 ps
     - 0
     - 800.9 MHz
   * - vco only
     - 3.56 ps
     - 3.46 ps
     - 8.92 ps (seed 3)
     - 3
     - 771 to 827 MHz
   * - phase buffers only
     - 5.02 ps
     - 4.76 ps
     - 13.86 ps (seed 16)
     - 13
     - 788 to 822 MHz
   * - div, dummies and lane loads only
     - 1.40 ps
     - 0.03 ps
     - 2.36 ps
     - 0
     -
   * - everything
     - 6.26 ps
     - 6.16 ps
     - 16.56 ps (seed 12)
     - 13
     -

.. list-table:: rms of the eight spacing errors of each draw (ps)
   :header-rows: 1

   * - Mismatch in
     - Seeds
     - rms
   * - vco only
     - 1 to 10
     - 2.46, 4.31, 5.68, 3.85, 4.28, 3.20, 2.08, 6.76, 3.70, 1.54
   * - vco only
     - 11 to 20
     - 4.02, 4.41, 1.92, 1.51, 1.70, 2.09, 3.15, 4.29, 2.01, 2.53
   * - phase buffers only
     - 1 to 10
     - 7.62, 2.88, 4.97, 4.86, 3.70, 2.35, 6.97, 5.14, 6.65, 4.21
   * - phase buffers only
     - 11 to 20
     - 4.76, 5.06, 4.81, 2.55, 4.23, 6.64, 3.60, 4.59, 4.01, 6.51

With the buffers alone the frequency still moves (788 to 822 MHz), because
the poly resistor of the converter is not a transistor and kept its mismatch.
The run with mismatch in div, div_dummy and sampler_load alone shows the same
range and moves no spacing by more than 0.08 ps, so the resistor does not
bear on the split.

The split adds up draw by draw. With the seeds equal, each device gets the
same draw in every run, and the vco-only errors plus the buffer-only errors
plus the rest-only errors, less twice the nominal pattern, match the whole
deck's errors within 0.05 ps rms (0.19 ps worst). The random parts of the
ring and of the buffers are uncorrelated (correlation 0.10).

The buffers carry 60 % of the random mean square and the ring 32 %, and the
nominal pattern adds 1.4 ps rms on top. The two parts differ in shape. Of the
ring's random mean square, 75 % lies in the pattern that alternates in sign
from one spacing to the next (seed 8 gives -6.4, 8.3, -5.4, 5.1, -7.0, 4.4,
-7.6 and 8.7 ps), against 20 % for the buffers, close to the 25 % that
independent buffer delays give. The even phases move against the odd ones
because the secondary inputs tie stage 0 to stage 2 and stage 1 to stage 3
more strongly than the primaries tie the two pairs together, so mismatch that
skews one pair against the other is corrected only weakly.

Sensitivity by device group
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We stepped one device at a time on the nominal deck (tt, 800 MHz, no
mismatch) and read the change of all eight spacings. The step is a DC source
in series with the gate that lowers it by 10 mV, run once with +10 mV and once
with -10 mV, and the table uses the difference. For the buffers we placed a
copy of phbuf with the source on ph2's buffer only. For the ring we put the
source on the stage 1, side a device of the extracted vco (the merged line, so
every finger moves). The other buffers and ring devices follow by rotation.
We checked that on the primary input, where the side b device gave side a's
response turned by four phases within 0.01 ps. The responses are linear,
since a 30 mV step gave three times the 10 mV change within 0.2 %.

Note that the kit's mismatch is a shift of each device's ``delvto`` with
sigma A/sqrt(w·l·mult), where A is ``sw_mm_vth0_<model>`` in the kit's global
model parameters (3.356 mV·µm for nfet_01v8, 5.856 for pfet_01v8, 5.456 for
nfet_01v8_lvt and 10.89 for pfet_01v8_lvt). For nfet_01v8 alone the term
sits inside the threshold offset that the model scales by its geometry
factor, so its sigma is larger by that factor (1.67 at 3/0.15). A ``delvto``
does not move the drain current as much as the same gate shift does. We
measured the ratio k on each size with 1.0 V across gate and source and 0.9 V
across drain and source. It is 0.64 for the ring load (0.51 to 0.74 over
bias), 0.93 for the ring inputs, 0.86 for the short pfets and 0.97 to 1.04 for
the nfets. A device's share is then its sigma times k times the norm of its
eight spacing changes per mV. Eight copies of each device (eight buffers, or
four stages by two sides) add, so this norm already gives the rms per
spacing.

.. csv-table:: Spacing sensitivity per device, tt, 800 MHz
   :header: Group, Device, W/L (µm), sigma (mV), k, Largest change per 10 mV (ps), Norm (ps/mV), rms per spacing (ps)

   buffer input pair, xm1, p 8.4/0.15, 5.22, 0.86, 1.79, 0.254, 1.14
   buffer input pair, xm2, p 8.4/0.15, 5.22, 0.86, 1.50, 0.212, 0.95
   buffer mirror, xm3, n 2.2/0.3, 5.81, 1.01, 2.66, 0.375, 2.20
   buffer mirror, xm4, n 2.2/0.3, 5.81, 1.01, 3.53, 0.498, 2.92
   buffer tail, xmt, p 10/2, 1.31, 0.99, 2.64, 0.374, 0.48
   buffer i1, xi1n, n 3/0.15, 8.35, 1.04, 1.95, 0.276, 2.40
   buffer i1, xi1p, p 2.2/0.15, 10.19, 0.86, 0.18, 0.026, 0.23
   buffer i2, xi2n, n 2.5/0.15, 9.49, 1.04, 0.04, 0.005, 0.05
   buffer i2, xi2p, p 4/0.15, 7.56, 0.86, 0.53, 0.075, 0.49
   buffer i3, xi3n, n 3.5/0.15, 7.52, 1.02, 0.43, 0.060, 0.46
   buffer i3, xi3p, p 5/0.15, 6.76, 0.86, 0.05, 0.007, 0.04
   buffer output driver i4, xi4n, n 5/0.15, 5.99, 0.97, 0.01, 0.002, 0.01
   buffer output driver i4, xi4p, p 10/0.15, 4.78, 0.86, 0.57, 0.081, 0.33
   buffer aux driver i5, xi5n, n 0.64/0.15, 32.77, 1.02, 0.00, 0.000, 0.01
   buffer aux driver i5, xi5p, p 1.28/0.15, 13.36, 0.83, 0.00, 0.001, 0.01
   ring primary input, xmn1a, n lvt 6/0.15, 5.75, 0.93, 0.18, 0.031, 0.17
   ring secondary input, xms1a, n lvt 12/0.15, 4.07, 0.93, 3.84, 0.726, 2.75
   ring load, xmp1a, p lvt 9/0.35, 6.14, 0.64, 4.26, 0.725, 2.85

.. csv-table:: Contribution of each group to the rms per spacing, tt, 800 MHz
   :header: Group, Sigma as a gate shift (ps), Sigma times k (ps)

   buffer input pair, 1.72, 1.48
   buffer mirror, 3.62, 3.66
   buffer tail, 0.49, 0.48
   buffer i1, 2.32, 2.41
   buffer i2, 0.57, 0.49
   buffer i3, 0.45, 0.46
   buffer output driver i4, 0.39, 0.33
   buffer aux driver i5, 0.01, 0.01
   ring primary input, 0.18, 0.17
   ring secondary input, 2.95, 2.75
   ring load, 4.45, 2.85
   all buffer groups (RSS), 4.73, 4.71
   all ring groups (RSS), 5.34, 3.96
   buffers and ring (RSS), 7.13, 6.15

Both tables agree with the split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked both sides draw by draw. We read every device's ``delvto`` from
ngspice in each of the 20 draws of the split and summed its rotated
responses. For the buffers this predicts 4.83 ps rms against the 4.76 ps
measured, with 0.32 ps rms left over. For the ring it predicts 4.86 ps with
k = 1, and a fit of k per device type gives 0.91 to 0.92 for the inputs and
0.57 for the load, with 0.19 ps rms left over, in line with the ratios
measured on single devices. Two ring draws (seeds 1 and 8) replayed as gate
sources on a deck without mismatch gave the k = 1 prediction within 0.22 ps,
so the responses add and the difference lies in k. The sum of the groups
(6.15 ps) therefore matches the whole deck's random part (6.16 ps). The
ring's 3.96 ps (3.74 ps with the fitted k) against its 3.46 ps from the draws
is within what 20 draws can tell, because the ring's error is mostly the one
alternating pattern, which each draw samples only once.

Where area or topology pays
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every group's share falls as 1/sqrt(area) only while its sensitivity holds,
and the limit needs far more than area. In the whole deck the worst error was
2.65 times the rms, so 8 ps needs about 3.0 ps rms per spacing. With the
1.41 ps nominal pattern that leaves 2.7 ps for mismatch, against 6.16 ps now,
so the mismatch variance must fall by a factor of 5.3. With the pattern
removed (next section) the factor is still about 4.

In the buffer, the mirror (3.66 ps) and the first inverter's nfet (2.40 ps)
carry 86 % of the variance. Both act through the slow edge of the amp node,
on which 10 mV of trip point costs 2 ps. Four times the mirror's area and four
times xi1n's would bring the buffers from 4.71 to about 2.8 ps if the
sensitivities held, but a larger mirror holds amp longer and a larger xi1n
loads it, so the gain would be smaller. A buffer whose output edge does not
wait for the mirror to let go of amp, for example one with a fully
differential first stage, pays more than area.

In the ring, the secondary inputs and the loads set the error (2.75 and
2.85 ps), and 75 % of it is the alternating pattern. Twice the area of both
would take the ring from 3.96 to about 2.8 ps, again if the sensitivities
held, at the cost of more capacitance on every ring node. A ring whose even
and odd stages are tied more firmly, so that more than the primary inputs
restore the alternating pattern, pays more. Removing that pattern alone would
leave about 1.7 ps of the ring's 3.46 ps.

The nominal pattern (1.41 ps rms) comes from the vco layout, because the
schematic vco gives 0.03 ps in the same deck. The next section finds its
cause and removes it.

What was run
~~~~~~~~~~~~

Every bench run was at tt on the extracted vco, at band 5 and vc = 0.90 V,
with ``-j 1``. The splits used seeds 1 to 20. The steps, the replays of two
ring draws as gate sources and the 30 mV checks ran without mismatch. Seed 8's
replay was also run at vc = 0.88 and 0.92 V (767 and 829 MHz), and its rms
moved by 11 % over that range, a little more than the period did, so the
frequency spread of the draws (771 to 827 MHz, from the converter's mismatch)
adds only a small scatter to the split. One nominal run held the schematic
vco (968 MHz at the same vc). The ratio k and the draws' ``delvto`` values
come from short ngspice decks on single devices and from the draws' own decks
without a transient. Nothing was run at ss_1v71_105c or ff_1v89_m40c. The
converter's mismatch, which only moves the frequency, and the divider, dummy
and lane-load devices (0.03 ps in the split) were not stepped. The bench
itself was not changed for the split, and a run cost 8 to 25 CPU-s (about
12 s at the nominal point).

Nominal spacing error
---------------------

Without mismatch the spacing bench gave 2.25 ps worst at tt on the extracted
vco (band 5, vc = 0.92 V, 831.6 MHz). We found the cause with scratch runs of
the nominal deck at tt, 8 to 17 CPU-s each, and fixed it in commit ebf0595.
The figures below are from design runs of ``signoff sim
signoff/essaline.toml spacing --corner C [--samples 20]`` on the extracted,
merged vco with the phase buffer of that commit, not from a clean-clone run.

Cause
~~~~~

The ring's own differential crossings already carry the error, and the
buffers add at most 0.5 ps to it. With each phase node's capacitances set to
the average over the eight and nothing else changed, the error falls to
0.01 ps, so the ring itself is even and its tracks are the whole cause (the
schematic vco gives 0.03 ps). Other suspects made no difference:

* With every lane's d low the error is 2.245 ps, so the lane loads play no
  part.
* Changing the divider's dummies moved the aux edges by up to ±12 ps and the
  phases by less than 0.01 ps.
* Equalising only each node's total capacitance to ground gave 2.27 and
  2.45 ps in two versions, no better.

It is the uneven coupling that matters. In the extraction p7 and p0 couple by
1.75 fF where the other neighbours couple by 3.0 to 3.2 fF, and five of the
pairs three stages apart couple 0.3 fF less than the other three. Trims that
make up every difference give 0.31 ps, and keeping only the trims of 0.2 fF or
more gives 0.44 ps. The rest comes from the vco's internal vring node.

Fix
~~~

The top (``cells/essaline.sp``) now places six coupling trims between the
phase nodes (the largest is 1.46 fF from p7 to p0) and ground loads of 5.00 to
7.14 fF on each node, in place of 5 fF on every node. The values follow the
present extraction of the vco and must be taken again when the vco is
redrawn. They slow the loaded ring by about 2 %, so the bench now holds
vc = 0.910 V (0.92 V before) for 800 MHz at tt.

The dummies were not equal either. In a flop the first-stage clock PMOS has a
channel only while d is low, and each Johnson stage is low half the time, but
``cells/div_dummy.sp`` held all four of its copies on vdd. The aux outputs
with dummies were 7 ps behind the one with the divider. Two of the four copies
now sit on vss, and the dummied outputs lie within 1.5 ps of the divider's
mean edge, which itself moves by ±5 ps with the divider's state.

The bench starts from a new snapshot, taken 12.52 ns into a 14 ns nominal run,
and the spacings settle to 0.044 ps. Its stop time went from 8.2 to 8.6 ns,
so draws down to about 750 MHz need no second run. It prints ``mismatch``
(0 in the nominal run, 1 in a sample) ahead of ``error_ps`` and ``rms_ps``,
and the new row phase_spacing_nominal holds the nominal run's worst error at
tt to 1.0 ps.

.. list-table:: Spacing bench before and after commit ebf0595
   :header-rows: 1

   * - Corner, run
     - Worst error (ps)
     - Frequency (MHz)
     - CPU (s)
   * - tt, nominal
     - 2.25 → 0.45
     - 831.6 → 799.7
     - 8.1 → 8.3
   * - tt, 20 samples
     - 15.97 → 15.15 (13 → 15 samples over 8 ps)
     - 802 to 858 → 771 to 826
     - 218.7 → 200.9 in all
   * - ss_1v71_105c, nominal
     - 2.28 → 0.47
     - 728 → 703
     - 20.7 → 23.6
   * - ff_1v89_m40c, nominal
     - 1.98 → 0.41
     - 944 → 905
     - 17.9 → 15.8

Over the 20 samples the mean rms per spacing went from 5.68 to 5.75 ps, so
the row phase_spacing is still far from met (design review, DR26).

Not run on the new loads: the ring, lock, model and agreement benches, whose
figures the 2 % slower ring will move, and mismatch samples at ss or ff.

Trims retaken on the new ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trims were taken again from the extraction of each redrawn vco, first for
the ring of commit 1d1fe0b (commit 6e725b6) and then for the ring of commit
65f35b8. The pattern of the tracks stayed the same. In the present extraction
p7 and p0 couple by 2.07 fF where the other neighbours couple by 3.65 to
3.82 fF, five of the pairs three stages apart couple 0.12 to 0.18 fF less
than the other three, and p1 to p7 have 0.2 to 2.2 fF less to ground than p0.
The top now makes up p7 to p0 to the mean of the other neighbours (1.66 fF),
the five weaker three-apart pairs to the mean of the other three (0.12 to
0.18 fF, which are now trimmed even though they are under 0.2 fF), and each
node's ground load to that of p0 (5.00 to 7.18 fF).

.. list-table:: Nominal spacing error on the new ring and buffer, design runs
   :header-rows: 1

   * - Commit, corner
     - Band, vctrl
     - Worst error (ps)
     - Frequency (MHz)
   * - 6e725b6, tt
     - 6, 0.908 V
     - 0.34
     -
   * - 65f35b8, tt
     - 4, 0.918 V
     - 0.403
     - 799.53
   * - 65f35b8, ss_1v71_105c
     - 4, 0.918 V
     - 1.70
     -
   * - 65f35b8, ff_1v89_m40c
     - 4, 0.918 V
     - 0.87
     -

The row phase_spacing_nominal applies at tt only, so the ss and ff figures
are for reference. Note that the nominal error at ss is above the 1.0 ps
line of tt.

Phase buffer candidates
-----------------------

The split in place gave 60 % of the random variance to the previous phase
buffer, so we compared new buffer topologies on two benches at tt. The first
is one buffer, driven through 2 kohm by the ring's own waveform and run as 24
mismatch draws, and reads the rms of each edge's delay. The second is the
spacing deck with mismatch in the buffers alone, seeds 1 to 10, and reads the
rms per spacing and the worst spacing error. These were scratch runs ahead of
commit c8fef87.

.. list-table:: Phase buffer candidates at tt
   :header-rows: 1

   * - Candidate
     - One buffer, rms rise / fall
     - Delay, power (one buffer)
     - In place, rms per spacing
     - In place, worst
   * - previous buffer (PMOS pair, mirror load)
     - 3.4 / 4.0 ps
     - 310 ps, 0.55 mW
     - 5.25 ps
     - 12.9 ps (785 MHz, 4.59 mW)
   * - B, Bazes self-biased complementary pair
     - 4.43 / 3.19 ps
     -
     - not run
     - not run
   * - C, previous topology, 1.5x pair, 2x mirror
     - 2.91 / 2.93 ps
     - +14 % power
     - 4.40 ps
     - 10.75 ps (5.24 mW, ring 8 % slower)
   * - A, AC-coupled inverter at its own trip (chosen)
     - 0.87 / 0.86 ps
     - 172 ps, 0.42 mW
     - 1.77 ps (1.36 ps without the nominal part)
     - 5.00 ps

The previous buffer decides near the ring's differential crossing, which
lies near 0.07 V. There p[k] leaves its tail slowly, and the amplifier's
output waits for the mirror to let go. B's NMOS half is off at that crossing,
so it acts as a PMOS pair on a weak load. C is better but loads the ring too
much. A senses the falling edge of p[k+4] instead, at about 7 mV/ps, and
loads the ring through one capacitor in series with a gate.

Ring waveform against the ramp drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier one-buffer bench (section "Phase buffer mismatch") drove each
copy with complementary 300 ps ramps. They gave the ring's slope at the
crossing but not the slow tail around it, and the previous buffer read 1.6 ps
there. Driven by the ring's own waveform the same buffer reads 3.4 ps, which
is what the spacing deck showed in place. The ramp drive therefore
understated the buffer's mismatch by about 2x, and every candidate above was
judged with the ring's waveform.

How the chosen buffer works
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The falling edge of inn (p[k+4] for phase k) is coupled through a 133 fF
MIM capacitor into node a. A first inverter (output b) is held at its own
trip point by a 110 kohm feedback resistor from b to a, and two more
inverters drive out and aux, so out rises on that edge. Because a settles at
the mean of b, part of the first inverter's threshold offset cancels. inp is
left open, because p[k+4] is p[k] half a period later, so one input keeps the
nominal spacing and every ring node carries one buffer. The sizes are in the
Essaline datasheet, section "Ring and phase buffers".

inn draws 24.9 fF per swing, against 18.4 fF across both pins of the previous
buffer. At tt and vc = 0.89 V the ring ran at about 791 MHz against
785 MHz with the previous buffer (+0.8 %). At ss the heavier load does slow
the ring (section "Speed at ss" below).

phbuf bench
~~~~~~~~~~~

The phbuf bench now settles for 60 ns before it measures. The figures are
from design runs of the phbuf bench on commit c8fef87, one corner each.

.. list-table:: phbuf bench at 800 MHz, commit c8fef87
   :header-rows: 1

   * - Corner
     - Delay rise / fall (ps)
     - Duty cycle
     - power_mw_nom
     - CPU (s)
   * - tt
     - 154 / 132 (257 / 252 before)
     - 46.9 to 49.0 %
     - 0.446 (0.57 before)
     - 378
   * - ss_1v71_105c
     - 195 / 169
     - 45.9 to 48.9 %
     - 0.395
     - 353
   * - ff_1v89_m40c
     - 119 / 90
     - 46.3 to 48.6 %
     - 0.527
     - 400

Start-up settling
~~~~~~~~~~~~~~~~~

The coupling capacitor and the feedback resistor give a time constant near
12 ns. From power-up the coupled node a is within 3 mV of its bias at 47 ns
and within 1 mV at 109 ns. A deck that starts from the operating point must
therefore wait about 60 ns, which is why the spacing bench starts from a
snapshot that holds a.

Operating point
~~~~~~~~~~~~~~~

At the operating point a and b sit at the first inverter's trip, so c, out
and aux can rest near mid-rail. At ff and -40 °C this stalls the solver in
the divider and the samplers. The decks that start from a snapshot hold each
buffer's a and b, with every b near a rail. A b caught mid-edge puts the
wrong charge on a through the gate-drain capacitance, and the spacings then
drift for tens of ns (0.70 instead of 0.34 ps nominal on the spacing bench).
A variant whose second inverter trips 60 mV above the first keeps every
output low at the operating point at every corner, but it loads b and
measured 1.4 ps an edge in place, over the 1.1 ps share, so it was not used.

The noise bench's phase-buffer stages now follow the new chain (a to b, b to
c, c to out, see "Noise sources of the jitter estimate", section "Reference
path and phase buffers").

Ring redesign for spacing
-------------------------

The split in place showed that 75 % of the previous ring's random mean square
lay in one pattern that alternates in sign from one spacing to the next. Its
secondary input, from two stages back, was twice as wide as its primary, so
stages 0 and 2 formed one ring and stages 1 and 3 another, tied only by the
primaries. Mismatch that skews one pair against the other was corrected only
weakly, and the even phases moved against the odd ones.

We searched for a ring in which each output is driven mostly by the previous
stage. Every candidate was run on the schematic vco with mismatch in the vco
alone, seeds 1 to 10, at tt and 800 MHz. The sizes are the widths in µm of
the primary input, the secondary input, a p-channel input (driven by the
same node as the primary) and the cross-coupled load. The n-channel devices
are 0.15 µm long and the p-channel devices 0.35 µm. "ss top" is the
schematic frequency of band 7 at vctrl = 1.2 V at ss, where the previous
ring gives 1203 MHz (1005 MHz extracted).

.. list-table:: Ring candidates, schematic vco, vco-only mismatch, tt
   :header-rows: 1

   * - Primary / secondary / p input / load (µm)
     - rms per spacing
     - Alternating share
     - ss top (MHz)
   * - 6 / 12 / 0 / 9 (previous ring)
     - 6.45 ps
     - 91 %
     - 1203
   * - 9 / 9 / 0 / 9
     - 4.55 ps
     - 78 %
     - 1127
   * - 12 / 12 / 0 / 9
     - 5.12 ps
     - 84 %
     -
   * - 8 / 4 / 0 / 9
     - 1.72 ps
     - 11 %
     - 970
   * - 12 / 0 / 0 / 9
     - 0.82 ps
     - 5 %
     - 774, no start in band 0
   * - 9 / 0 / 0 / 9
     - 0.88 ps
     -
     -
   * - 12 / 0 / 0 / 6
     - 0.89 ps
     -
     - 710
   * - 6 / 12 / 6 / 9
     - 2.36 ps
     - 33 %
     - 1641
   * - 8 / 4 / 6 / 9
     - 1.61 ps
     - 14 %
     - 1414
   * - 12 / 0 / 6 / 9
     - 1.08 ps
     - 32 %
     - 1268
   * - 12 / 0 / 3 / 9
     - 0.96 ps
     - 19 %
     - 1068
   * - 12 / 3 / 3 / 9
     - 1.23 ps
     -
     - 1134
   * - 18 / 3 / 3 / 9
     - 1.03 ps
     -
     - 1047
   * - 15 / 3 / 0 / 9
     - 1.00 ps
     -
     - 817
   * - 15 / 3 / 3 / 9 (commit 1d1fe0b)
     - 1.11 ps
     - 8 %
     - 1091
   * - 15 / 3 / 6 / 9 (commit 65f35b8)
     - 1.20 ps
     -
     - 1191.6

The 12 / 0 / 6 / 9 ring with a 9 or 12 µm p-channel input, or with 6 µm
loads, gave 1.12 to 1.17 ps, and a standard-Vt 6 µm p-channel input gave
0.71 ps but only 903 MHz at ss top. The parts of 12 / 0 / 6 / 9 were 0.40 ps
from the n-channel inputs, 0.87 ps from the p-channel input and 0.26 ps from
the loads.

Dropping the secondary removes the alternating pattern, but a ring without
one is slow at ss and, as the first drawn ring showed, can hold the
common-mode state. The p-channel input speeds the rising edge, and a
one-finger secondary (3 µm) is kept only so that the ring can't hold that
state. The p-channel input is now the largest source of the ring's error.

First drawn ring
~~~~~~~~~~~~~~~~

The 12 / 0 / 3 / 9 ring was drawn first. It passed DRC and LVS, but the
extracted vco held the common-mode state (stages 0 and 2 high, 1 and 3 low)
and gave 0 cycles at every corner in the start row. We then chose 15 / 3 /
3 / 9, whose parts are 0.34 ps from the primary, 0.28 ps from the secondary,
0.76 ps from the p-channel input and 0.42 ps from the loads (1.11 ps in all,
8 % alternating). Its layout has five primary fingers and one secondary
finger per side, mirrored, with the p-channel fingers at the ends of the
PMOS row and no added diffusion breaks.

.. list-table:: Extracted vco, 20 seeds, band 5 at 0.931 V (800.0 MHz), vco-only mismatch, previous buffer and the trims of commit ebf0595
   :header-rows: 1

   * - Figure
     - Previous ring
     - Ring of commit 1d1fe0b
   * - random part, rms per spacing
     - 3.46 ps
     - 0.87 ps
   * - total, rms per spacing
     - 3.56 ps
     - 1.16 ps
   * - worst spacing error
     - 8.92 ps
     - 3.67 ps
   * - draws over 8 ps
     - 3
     - 0
   * - alternating share
     - 75 %
     - 34 %
   * - nominal pattern, worst / rms
     - 2.31 / 1.41 ps
     - 1.81 / 0.77 ps

Speed at ss
~~~~~~~~~~~

The 3 µm p-channel input was too slow at ss once the new buffers loaded it.
The extracted vco reached only 896 MHz at band 7 and vctrl = 1.2 V there.
The loop locked at ss in band 7 at vctrl = 0.996 V, where K_CCO fell to
0.52 GHz/V, so the model bench's bandwidth row read 1.75 MHz at ss (3 to
5 MHz) and the lock bench at ss lost lock. The ring bench's range row had
passed at 896 MHz, because range checks only that band 7 reaches 800 MHz and
says nothing of the gain at the lock point.

As a fallback we ran the previous ring with the new buffer in a scratch
tree. It gave 11.04 ps worst spacing over 20 samples (8 over 8 ps, 4.87 ps
rms) and a bandwidth of 2.83 MHz at ss, also a miss, because the new
buffer's heavier load slows the previous ring at ss as well. Its lock at ss
held (5.96 mW).

.. list-table:: Band 7 at vctrl = 1.2 V at ss against the p-channel input width
   :header-rows: 1

   * - p-channel input
     - Schematic (MHz)
     - Extracted (MHz)
   * - 3 µm, one finger (commit 1d1fe0b)
     - 1091
     - 897.7
   * - 6 µm, two fingers (commit 65f35b8)
     - 1191.6
     - 1020.1
   * - 9 µm
     - 1271.8
     - 1103.8

We chose 6 µm in two fingers (commit 65f35b8). The 9 µm input was not
measured for mismatch.

Range, overlap and start
~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench on the extracted vco, ``signoff sim signoff/essaline.toml ring
--corner C -j 1``, design runs:

.. list-table:: Ring bench, extracted vco (previous ring in brackets)
   :header-rows: 1

   * - Commit, corner
     - Band 0 at 0.70 V (MHz)
     - Band 7 at 1.20 V (MHz)
     - Overlap
     - CPU (s)
   * - 1d1fe0b, tt
     - 300.5 (269.9)
     - 1142.1 (1276.6)
     - 121.5 % (144.4)
     - 141 (102)
   * - 1d1fe0b, ss_1v71_105c
     - 298.7 (275.2)
     - 895.9 (1004.8)
     - 79.6 % (96.6)
     - 177 (84)
   * - 1d1fe0b, ff_1v89_m40c
     - 293.2 (250.2)
     - 1413.5 (1568.0)
     - 170.2 % (203.8)
     - 181 (145)
   * - 65f35b8, ss_1v71_105c
     - 324.7
     - 1019.8
     - 86.6 %
     -
   * - 65f35b8, ff_1v89_m40c
     - 318.5
     - 1560.3
     - 172.4 %
     -

The ring bench was not run at tt on commit 65f35b8. On commit 1d1fe0b the
ringstart bench gave 3 cycles at every corner, and the ring drew 1318 µA at
800 MHz at tt against 1242 µA before (+6 %, about +0.14 mW). The converter
(``cells/vi.sp``) is unchanged. The search now picks band 6 at tt on that
ring (lock bench, vctrl 0.909 V in lock), and band 4 on the ring of commit
65f35b8.

vco sign-off
~~~~~~~~~~~~

``signoff run signoff/vco.toml`` gave SIGNOFF PASS (DRC, LVS and extraction)
on both rings. The ring of commit 1d1fe0b extracted to 353 devices (58 after
merging), and its start row read 10, 8 and 12 cycles at tt, ss and ff. On
commit 65f35b8 the start row read 9 cycles. The fault ring_load_gate_on_drain
still applies (its patch was refreshed for the changed lines of
``ring_stage()``) and is caught. The vco's area went from 5,554.7 to
6,716.4 µm² (+21 %) with the 6 µm input.

Loop on the new ring
~~~~~~~~~~~~~~~~~~~~

Design runs of ``signoff sim signoff/essaline.toml BENCH --corner C -j 1``
on commit 65f35b8:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
   * - model, tt
     - bandwidth 3.29 MHz, peaking 1.24 dB, jitter 5.70 ps, lock_time 3.105 µs
   * - model, ff_1v89_m40c
     - bandwidth 3.51 MHz, peaking 1.52 dB, jitter 4.41 ps, lock_time 3.365 µs
   * - lock, ss_1v71_105c
     - locked, static phase error -4.57 ps, spur -70.2 dBc, power 5.82 mW

The lock bench at tt ran on the ring of commit 1d1fe0b with the new buffer.
It locked with a static phase error of 1.05 ps, a spur of -78.2 dBc and
6.51 mW, against 7.26 mW on commit 8ddf9d9. With the logic's 2.10 mW flow
estimate the whole IP comes to about 8.6 mW at tt, under 10 mW. The model
bench at ss and the lock bench at tt and ff were not run on commit 65f35b8.

Phase spacing on the new ring and buffer
----------------------------------------

The spacing bench holds band 4 at vctrl = 0.918 V, because the search ends on
band 4 at tt on the ring of commit 65f35b8 (band 4 gives 779.6 MHz and band 5
825.0 MHz at 0.901 V). It starts from a snapshot taken 35.83 ns into a
nominal 40 ns run at tt, which holds each buffer's a and b with every b
within 69 mV of a rail. The runs were ``signoff sim signoff/essaline.toml
spacing --corner C -j 1 [--samples 20]``, design runs on the commits named.

.. list-table:: Spacing bench, 20 samples at tt, design runs
   :header-rows: 1

   * - Figure
     - 1d1fe0b ring, commit 6e725b6
     - 65f35b8
   * - band, vctrl
     - 6, 0.908 V
     - 4, 0.918 V
   * - worst error_ps (limit 8)
     - 7.22
     - 5.14
   * - samples over 8 ps
     - 0
     - 0
   * - rms per spacing
     - 1.99 ps
     - 2.16 ps
   * - nominal worst error
     - 0.34 ps
     - 0.403 ps
   * - frequency
     - 776 to 812 MHz
     - 777 to 814 MHz
   * - duty cycle of the phases
     - 52.1 to 53.0 %
     -
   * - power_mw
     - 3.36 to 3.50
     -
   * - CPU
     -
     - 8.2 to 13.9 s a draw, about 235 s in all

On commit 65f35b8 the rms of each spacing over the 20 samples is:

.. csv-table:: rms per spacing over 20 samples, tt, commit 65f35b8 (ps)
   :header: ph0-ph1, ph1-ph2, ph2-ph3, ph3-ph4, ph4-ph5, ph5-ph6, ph6-ph7, ph7-ph0, all

   1.79, 2.52, 1.64, 2.33, 2.53, 1.95, 2.24, 2.08, 2.16

Against commit ebf0595 (previous ring and buffer, 15.15 ps worst, 15 samples
over 8 ps, 5.75 ps mean rms), the worst error fell by about 3x and no sample
is over. The clock-side power (the eight buffers, the samplers, the divider
and its dummies) fell from 4.6 to 5.0 mW to 3.36 to 3.50 mW. The 20 samples
cost about 235 CPU-s against 200.9 s before.

The nominal error is 0.403 ps at tt, 1.70 ps at ss and 0.87 ps at ff (section
"Nominal spacing error"). The mismatch samples were run at tt only, where the
row applies. The split and the sensitivity table were not taken again on the
new ring and buffer.

Power-down and the logic's power
--------------------------------

Commit d715532 added power-down (CTRL bit 6 and the pd output), the MONITOR
register at address 6 and seven clock gates to ctrl, and changed the analog
cells for power-down. Commit d78f36e then had pd pull the divider's nodes
low in place of its keepers. The power-down current, the logic bench and the
flow figures below come from the clean-clone run of commit 4d45f26 (section
"Sign-off cost"). The split by block, the running-mode table, the power
split of the logic and the attempts on logic_power are design runs on
d715532, or on the working tree just before it where a figure is marked as
before.

Cells changed for power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Change
   * - startup
     - pull-down on vctrl while pd is high
   * - phbuf
     - pd opens the feedback path and pulls the coupled node a high, xp1 on a
       high-Vt header that pd turns off, xp3 and xp4 high-Vt
   * - sampler
     - weak keeper on qb
   * - div
     - pd pulls each qb low (keepers on d715532), high-Vt PMOS devices
   * - pfd
     - pd port, high-Vt header on the dummy load
   * - refbuf
     - high-Vt PMOS devices
   * - top
     - pd routed to the start-up cell, the phase buffers, the divider and the
       detector

The vco, the pump and the filter did not change. The sampler's keeper and the
divider's pull-downs were needed because with the reference held low the
internal nodes of the sampler and the divider floated, their output inverters drew current and the operating point
depended on gmin. The high-Vt devices took ff at 105 °C from 40.75 to
9.35 µA in the design runs (design failures, section "Floating nodes in
power-down").

Power-down current
~~~~~~~~~~~~~~~~~~

The powerdown bench solves the top's operating point in power-down with the
reference held low, on transistors, with the vco's extraction and the other
blocks' schematics. It adds the logic's leakage, from a Yosys synthesis of
``rtl/ctrl.sv`` (about 800 cells) with each cell's ``cell_leakage_power``
taken from the kit's Liberty view nearest the corner. The routed netlist's
clock-tree and hold buffers, taps and fill are not in that count. The row
powerdown_current allows 10 µA at every corner at -40 and 105 °C.

.. list-table:: powerdown bench, clean-clone run of 4d45f26 (µA)
   :header-rows: 1

   * - Corner
     - current_ua, -40 / 105 °C
     - analog_ua, -40 / 105 °C
     - logic_leakage_ua, -40 / 105 °C
   * - tt
     - 0.0021 / 1.362
     - 0.00013 / 0.712
     - 0.0020 / 0.650
   * - ss_1v71_105c
     - 0.0010 / 3.604
     - 0.00006 / 0.142
     - 0.0010 / 3.462
   * - ff_1v89_m40c
     - 0.0041 / 9.272
     - 0.0013 / 3.902
     - 0.0028 / 5.370

The worst point, ff at 105 °C, leaves 7.3 % of the limit. These are the clean-clone run on bd70293, whose deck no longer sets the divider's qb (the run on 4d45f26 gave 9.208 µA there, with the divider discharging into the window). The design run on
d715532 gave 9.349 µA there, with 4.022 µA analog, which split by block as
follows. The present cells were not split.

.. list-table:: Analog power-down current by block, ff at 105 °C, design run on d715532
   :header-rows: 1

   * - Block
     - Current (µA)
   * - vco
     - about 1.96
   * - pfd
     - 1.64
   * - startup
     - 0.157
   * - monitor sampler
     - 0.104
   * - eight phase buffers
     - 0.096
   * - div
     - 0.052
   * - cp
     - 0.012
   * - refbuf
     - 0.0003

With the reference running in power-down, the detector, the reference buffer
and the monitor sampler keep toggling, and the analog top draws 11.4 to
17.6 µA over the six points (ref_running_ua). That figure leaves out the
logic's clocks.

Running mode on the changed cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shorter benches ran again on the cells of d715532 as design runs, at the
corners named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - d715532
   * - spacing, worst over 20 samples
     - tt
     - 5.14 ps
     - 5.54 ps
   * - spacing, nominal run
     - tt
     - 0.40 ps
     - 0.336 ps
   * - spacing, rms per spacing
     - tt
     - 2.16 ps
     - 2.01 ps
   * - spacing bench power
     - tt
     - 3.53 mW
     - 3.70 mW
   * - phbuf delay_rise_ps / delay_fall_ps
     - tt
     - 153.5 / 140.4 ps
     - 164.1 / 150.0 ps
   * - phbuf duty cycle
     - tt
     -
     - 48.87 %
   * - pfd and cp net charge, slow / fast
     - tt
     - 91.1 / 88.1 %
     - 91.09 / 88.08 %
   * - sampler decision point
     - tt
     -
     - moved by -0.62 ps
   * - sampler wrong signs
     - every corner
     - 0
     - 0
   * - lane load against a sampler
     - tt
     - 3.05 %
     - 2.84 %
   * - clock to fb
     - ss_1v71_105c
     - 271 ps
     - 341 ps

The divider's clock to fb at ss grew by 70 ps with keepers and high-Vt devices.
With the pd pull-downs that replaced the keepers (commit d78f36e) the divider
bench at ss (``signoff sim benches/blocks.toml div``, design run on ce84266)
gives 292.6 ps at 1.6 GHz and 296.9 ps at 250 MHz, and divides by 4 to 8 at
1.6 GHz. In the Before column the spacing errors, the net charge and the lane
load are from the clean-clone run on eb8c20a, and the power, the delays and
clock to fb from design runs on the cells before the change. On the present
cells the clean-clone run of 4d45f26 gives a worst spacing error of 5.69 ps
over the 20 samples, 0.417 ps in the nominal run and 3.73 mW there, a net
charge of 91.09 and 88.08 % at tt, no wrong sign at any corner, and a lane
load within 2.84 % at tt.

Logic bench
~~~~~~~~~~~

The logic bench (``python3 -m essaline.logicbench``) of the clean-clone run
of 4d45f26 ran 52 cases with failures = 0 and monitor_failures = 0, in
36.4 s of CPU (bench_cpu_s). The reset test left no unknown output.

.. list-table:: New cases
   :header-rows: 1

   * - Case
     - Parameters
     - Result
   * - monitor turned on in lock
     - ss, ff
     - count 1,024, STATUS 0x01, lock held
   * - power-down in lock, CTRL 0x48 for 20 µs, then 0x08
     - ss, ff
     - pd high 5 ns after the write, vctrl and C1 at 0.0 mV after 20 µs,
       relock 2.66 µs after the second write with one sequence
   * - monitor turned off and on again
     - forced
     - registers held over 3 windows, then 1,014 against 1,013.66 expected

Lock times from reset release were 2.715 to 2.795 µs at ss and 2.715 to
3.035 µs at ff over N = 4 to 8 (cold start), 2.715 µs with fb forced at
f_REF and 1.44 µs with the band override.

Two faults on the logic ran as patches on a copy in the same run. The
logic_lock_window patch (lock window of 32 cycles) gave 10 failures, and
logic_seq_gate_latch_high (the sequencer's clock gate built by hand with its
latch open while refi is high) gave 27. Both were caught.

The model bench at ss in the same run, with the RTL's sequence from a cold
filter, gave a bandwidth of 3.22 MHz, peaking of 1.07 dB, 5.25 ps rms of
jitter and a lock time of 2.715 µs.

Flow
~~~~

The flow bench (``python3 -m essaline.flowbench``) took 230 s of wall time in
the clean-clone run of 4d45f26, against 261 s and 6.6 CPU-minutes in a design
run on d715532, with the same figures. It builds the clock trees from clkbuf_4
alone, without dummy loads or insertion-delay balancing, and fb and
sample_clock get no tree (``flow/README.rst``).

.. list-table:: Flow bench, clean-clone run of 4d45f26
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations, antenna_violations
     - 0, 0
   * - setup_slack_slow_ns, hold_slack_slow_ns
     - 0.005, 0.210
   * - setup_slack_fast_ns, hold_slack_fast_ns
     - 1.547, 0.104
   * - power_mw, typical, locked-state VCD
     - 0.425
   * - power_default_mw, power_default_max_mw
     - 2.225, 2.558
   * - annotated_rtl_pct, annotated_pct
     - 1.44, 24.5
   * - flops, clock_gates, flops_every_cycle
     - 192, 7, 24
   * - cell_count, area_um2, core_area_um2
     - 1,125, 11,129, 32,619

An OpenSTA report per instance on the layout and VCD of the design run on
d715532 splits the 0.425 mW.

.. list-table:: Logic power in the locked state, typical, design run on d715532
   :header-rows: 1

   * - Part
     - Power (µW)
   * - other logic cells
     - 158
   * - the 17 flip-flops on fb
     - 90
   * - flip-flops clocked once a block or less
     - 56
   * - clock-tree buffers
     - 54
   * - the monitor's decision flip-flops
     - 21
   * - hold buffers
     - 17
   * - block counter
     - 17
   * - clock gates
     - 16

Much of the other logic is the fb counter's next state and the reference
watch's compare, which switch at 100 MHz, and the decision count.

Attempts on logic_power
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Power at typical
   * - 1
     - the flow as first built, no clock gates
     - 2.10 mW, default activity
   * - 2
     - clock gates, sampling once a block in lock, trees of clkbuf_8, q idle
       in the VCD
     - 0.400 mW, locked state
   * - 3
     - block counter merged with the reference count, a flip-flop for the
       Gray parity, event-gated sequencer, trees of clkbuf_4, q drawn at
       typical's decision offset (4.6 ps)
     - 0.425 mW, locked state
   * - 4
     - divided-edge count and reference watch on fb divided by two, block
       count as a 3-bit Gray code, one clock buffer on refi in place of its
       tree, and the activity from a gate-level simulation of the routed
       netlist
     - 0.282 mW, locked state (0.350 mW from the RTL's VCD), and 0.284 mW
       after the lock output's mend

The second attempt left q idle in the VCD and the third draws it, so the
monitor's decision count toggles only in the third and the two figures are
not on the same activity. The first three attempts are design runs. The
fourth met the row, and its figures are those of the clean-clone runs of
0ea102c and 91a03a1
(section "The logic on its power line").

Not run
~~~~~~~

The phase buffer and divider benches, which are not sign-off rows, ran at one
corner each: the phase buffer at tt on the cells of d715532, and the divider
at ss on those of ce84266. The noise bench
has not run on the cells with power-down. The powerdown bench has not run at
the crossings of the specification's ranges.

The logic on its power line
---------------------------

The row logic_power holds the routed logic's power at the flow's typical
corner in a simulated locked state (N = 8, monitor on) to the plan's 0.3 mW.
Every figure here is from the flow bench of the clean-clone ``.ci/run`` on
commit 91a03a1 unless another run is named. A design run of the flow bench on
the same RTL and flow files gave the same figures, as an earlier clean-clone
run on commit 0ea102c did for its own RTL (0.282 mW), so the flow repeats
itself exactly.

Activity from the routed netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until now the activity came from a VCD of the RTL, whose names match about a
quarter of the routed netlist's pins. OpenSTA gave the rest an activity
propagated through the cells, which overstates the combinational power. The
bench now simulates the routed netlist itself (``6_final.v``) in Icarus with
the kit's functional cell models, closed around the loop model by the same
``locked_trace`` case, and annotates every pin but one unconnected tie
output. The functional models switch combinational cells in zero time, so
the figure has no glitch power. On the RTL of commit c314c79 the two
activities gave 0.425 mW (RTL) and 0.341 mW (gate-level): sequential cells
183 and 180 µW, combinational cells 173 and 91 µW, the clock network 69 and
70 µW. The flip-flops' clock activity agreed within 1 %.

Clocking
~~~~~~~~

Gate-level activity alone left 0.341 mW. Of it, the 17 flip-flops on fb took
about 77 µW and refi's tree of a root and two leaves 33 µW, for six pins.
The logic now divides fb by two in one flip-flop, fb_half, and the
divided-edge count and the reference watch run from fb_half (``rtl/README.rst``,
sections "Divided edge counter" and "Reference loss"). The block count became
a 3-bit Gray code, so the watch can sample it at half rate without aliasing
in the search. refi drives its three gates and the block count through one
``clkbuf_4``, and trees are built for the gated clocks only (``flow/README.rst``).
In lock eight flip-flops now take every edge, against 24.

.. list-table:: Flow bench, clean-clone run of 91a03a1
   :header-rows: 1

   * - Figure
     - Value
   * - power at typical, locked state, gate-level / RTL's VCD
     - 0.284 / 0.352 mW
   * - power at typical, default activity, and the highest corner
     - 2.515 / 2.897 mW
   * - pins annotated, gate-level / RTL's VCD by pins
     - 99.97 / 25.5 %
   * - flip-flops, clocked every cycle in lock, clock gates
     - 194, 8, 7
   * - setup slack, slow / fast
     - 0.254 / 1.008 ns
   * - hold slack, slow / fast
     - 0.241 / 0.105 ns
   * - route and antenna violations
     - 0, 0
   * - cells, cell area, core area
     - 1,100, 10,938 µm², 32,619 µm²
   * - gate-level run: lock after reset release, monitor count
     - 2.80 µs, 1,024
   * - gate-level mode cases: failures, lock falls after the reference stops
     - 0 of 2, 80 ns (60 ns in the RTL's logic bench)
   * - flow bench time, and of it the gate-level step
     - 744 s wall beside the other benches, 29 s

An OpenROAD session of its own on that layout and the gate-level VCD splits
the 0.284 mW by group into sequential cells 145 µW, combinational cells
67 µW and the clock network 73 µW, and by kind of cell as below.

.. list-table:: Locked-state power by kind of cell (µW)
   :header-rows: 1

   * - Cells
     - Power
   * - 195 flip-flops, of which the eight on every edge about 55 and the 18 on fb_half about 53
     - 160
   * - logic cells
     - 47
   * - clock buffers: refi's buffer 18, the gated trees 21
     - 39
   * - seven clock gates
     - 18
   * - hold buffers
     - 13
   * - other buffers from the repair
     - 8

The fb_half watch first gated the lock output with ref_missing, two quiet
samples. In the gate-level run of the reference-loss case, on the routed
netlist of 0ea102c, lock then fell 105 ns after the first missing reference
edge, over the logic bench's 100 ns, against 85 ns in the RTL (design
failures, "Lock fell late in the routed logic after the reference stopped").
One quiet sample now gates the lock output, and the gate-level run takes the
routed logic through reference loss and power-down on every flow bench run.

Two trials did not help. A denser floorplan (45 % utilisation, placement
density 0.70, core 21,891 µm²) gave 0.281 mW in a design run, within the
noise of the placement, and was not kept. Feeding the decision adder only at
a block's end raised the figure to 0.307 mW (design failures, "Operand
isolation of the decision sum raised the logic's power").

The lock bench's 6.23 mW at tt and the logic's 0.284 mW put the IP at about
6.51 mW, under the 10 mW limit. The power-down bench's synthesis of the
logic gives, with the analog part, 9.25 µA at ff and 105 °C (analog 3.90 µA,
logic 5.35 µA), against 9.27 µA before.

Sign-off cost of the run on 91a03a1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of 91a03a1 (empty HOME, CI=true, 8 cores,
nothing else running) exited 0 in 68 min 52 s of wall time and
271.6 CPU-minutes (user 268.7, system 2.9). Both configurations ended
SIGNOFF PASS: the loop's spec group passed 34 of 34 items in 2,181 s, its
faults group caught all four in 1,616 s, and the vco's spec check took
267 s. The earlier clean-clone run of 0ea102c, before the lock output's mend
and the gate-level mode cases, took 61 min 15 s and 233.5 CPU-minutes with
the same verdicts (33 of 33 items). Both are over the budget of 200
CPU-minutes and 35 minutes on 8 cores, so the budget is not met.

The machine ran every bench more slowly than the one of the run on 4d45f26,
and more slowly in the second run than in the first. The merge bench, which
the logic does not enter, took 79.3 s of CPU at tt in the run of 91a03a1 and
64.5 s rerun alone on the idle machine, against 23 s on 4d45f26. The flow
bench took 744 s of wall time against 230 s, of which 29 s is the
gate-level step with its two mode cases.

.. list-table:: CPU by bench from the printed bench_cpu_s (CPU-minutes)
   :header-rows: 1

   * - Bench
     - 91a03a1
     - 0ea102c
     - 4d45f26
   * - lock, three corners
     - 51.5
     - 41.6
     - 17.1
   * - agreement, three corners
     - 56.6
     - 49.6
     - 17.9
   * - model, three corners
     - 41.6
     - 34.0
     - 13.8
   * - ring, three corners
     - 13.0
     - 10.8
     - 4.3
   * - spacing, nominal and 20 samples
     - 12.1
     - 8.7
     - 3.2
   * - pump fault's model bench, three corners
     - 39.0
     - 33.1
     - 13.7

Nothing was changed to bring the run back within its budget, because its
excess is, as far as we can tell, the machine's speed. The flow, the deck benches, the vco
configuration, the unit tests and the set-up print no bench_cpu_s and are in
the whole run's figure only.

Not run
~~~~~~~

The lock bench, the agreement bench and the power-down bench ran only in the
clean-clone run. ``make lock-full`` was not run on the new logic. The
gate-level simulation has no cell delays, so no glitch power was estimated.


Wake from power-down
--------------------

The wake bench (``benches/wake.sp``, command ``essaline/wake.py``) starts the
whole top from its power-down operating point, with the detector's latches
and the monitor sampler's keeper set by ``.ic`` as in the power-down bench,
the vco extracted and every other block on its schematic. The logic's
outputs come through kit inverters as in the lock bench. pd falls and preset
rises at 20.4 ns, on refi's second falling edge, and pdph falls 180 ns later,
which is the logic bench's interval from preset to the release on a wake by
a write. The run ends 30 ns after the release, because at ss the first
phase comes about 10 ns after it. The reference runs throughout. The
commands were ``signoff sim signoff/essaline.toml wake --corner C`` at the
three corners and ``signoff sim benches/ring_crossings.toml wake --corner C``
at the four crossings, on commit 33fe562 (run W of the datasheet, whose
table gives the figures). Each run took 98 to 111 CPU-seconds of bench time
with seven runs sharing the machine with other work.

pdph is driven by an inv_1, as the lock bench drives every logic output, and
takes about 3 ns to fall through the 0.4 pF of the buffers' headers and its
wire. The lowest ring node comes 2 to 5 ns after the release, when the
coupled nodes fall and their capacitors pull on the running ring, and no
node went below -0.05 V.

To see that the bench finds the failure it guards, a copy of the tt deck with
pdph falling at 20.4 ns, with pd, was run to 120 ns by hand on 33fe562. The
ring nodes reached -0.49 V and vring -0.39 V, a node stayed below -0.2 V for
34 ns, and all eight phases were high together for 17.8 ns, close to the
review's -0.50 V, -0.39 V and 18 ns at tt. That run took 47 s of analysis.
The release-order fault is aimed at the logic bench rather than at this
bench, which would cost a run at every corner.

The logic bench's release case checks pdph against the preset state after
reset, and the power-down cases after a wake by a write and by a pulse of
rst_n. In the release case the preset state lasts 175 ns from the synchronised
reset and pdph falls 180 ns after it began. On a wake by a write the state
lasts 180 ns and pdph falls 185 ns after it began, that is 180 ns after
preset rises.

Not run: a wake with the reference stopped, and power-down entry on
transistors from a locked loop.


Lock bench at the crossings
---------------------------

The fit's last run used to be an AC analysis at vctrl = 0.853 V for the
converter's input capacitance. At the slow, cold crossing (ss, 1.71 V,
-40 °C) it asked ngspice for the operating point of a running ring, where
gmin and source stepping fail and the transient operating point did not
settle in 25 minutes. The run is now a transient: vctrl steps by 10 mV at
40 ns with the ring running, and the capacitance is the charge that the
vctrl source delivers over whole ring cycles, from the last ring edge before
the step to the first edge 36 ns after it, divided by the step. That is the
load the loop filter sees, the converter averaged over ring cycles. The run
keeps 5 ps steps, because at 20 ps the figure came out 1 % low at tt. A fit
point whose record holds fewer than three ring edges is run again alone with
a record three times as long. Only band 7 at the low end of its curve at ss,
1.71 V and -40 °C (about 440 MHz) needed it.

.. list-table:: vctrl's input capacitance, lock bench on 8119708 (pF)
   :header-rows: 1

   * - Corner
     - AC run
     - Step
     - Difference
   * - tt
     - 0.14649
     - 0.14567
     - -0.56 %
   * - ss_1v71_105c
     - 0.15180
     - 0.15048
     - -0.87 %
   * - ff_1v89_m40c
     - 0.14366
     - 0.14297
     - -0.48 %
   * - ss_1v71_m40c
     - did not settle
     - 0.15542
     -

With the step, the lock bench on 8119708 met every row at the three
corners: static phase error 1.24, 2.72 and 3.37 ps, reference spur -78.45,
-69.04 and -67.66 dBc, and power 6.23, 6.00 and 6.86 mW at tt, ss and ff.
Before the change the tt figures were 1.20 ps, -78.21 dBc and 6.23 mW. At ff
the spur moved by 2 dB, with the ripple on vctrl going from 0.046 to
0.058 mV from a slightly different start.

The lock bench was then run at the four crossings with
``signoff sim benches/crossings.toml lock --corner C``. That configuration has
no rows, so the figures were judged by hand against the specification's
limits. The power limit holds at tt only and is given here for information.

.. list-table:: Lock bench at the crossings (8119708, extracted vco)
   :header-rows: 1

   * - Corner
     - Band
     - Lock after release (µs)
     - Phase error (ps)
     - Spur (dBc)
     - Power (mW)
     - Count check
     - CPU (min)
   * - ss_1v71_m40c
     - 7
     - 2.793
     - 23.32
     - -58.59
     - 5.33
     - 10 edges, right count and sign
     - 6.5
   * - ff_1v71_105c
     - 3
     - 2.713
     - -6.41
     - -70.25
     - 6.30
     - 10 edges, right count and sign
     - 6.7
   * - ss_1v71_105c_rc_low
     - 5
     - 2.713
     - -5.91
     - -75.74
     - 6.02
     - 10 edges, right count and sign
     - 6.0
   * - ff_1v89_m40c_rc_high
     - 4
     - 2.713
     - 10.51
     - -60.64
     - 6.75
     - 10 edges, right count and sign
     - 8.7

Every crossing met every row's limit. At ss, 1.71 V and -40 °C the loop
locks at the top of band 7 with a phase spread of 11.2 ps, and the fit is
off by 0.29 %. The first run there failed on the short band-7 record above,
which the rerun of short points mends.


Spacing from a settled bias
---------------------------

Each spacing draw used to start from the tt snapshot of the coupled nodes and
be read 4 to 8.6 ns later, against the phase buffers' bias time constant of
12 to 15 ns. Each draw now takes three runs with the same seed. A ring run of
the whole clock for 4.4 ns from the snapshot gives the draw's own ring cycle
and a handover instant. A run of the draw's eight buffers alone
(``benches/spacing_buffers.sp``) replays that cycle for 16 cycles, and one
exponential with a time constant shared by the eight buffers is fitted to
the per-cycle mean of each coupled node. Each node's value at the end, less
the settling the fit says is left, starts the read run of the whole clock by
``.ic``, read over three cycles as before. The same fit on the read run gives
each draw's settle residue: residue_mv, the read less the fitted final bias
(worst buffer), must be at most 1.5 mV or the draw fails, and residue_ps,
the same for the spacing, is printed. The kit draws mismatch instance by
instance in deck order, so the clock now comes before the vco in
``benches/spacing.sp`` for the buffers' deck to get the same draw, and the 20
samples are other draws than before.

.. list-table:: Spacing at tt, 20 samples and nominal (commit a06f1ca)
   :header-rows: 1

   * - Bench
     - Worst of 20 (ps)
     - Nominal (ps)
     - CPU for 21 runs
   * - before, old draws
     - 5.69 (sample 11)
     - 0.417
     - 214 s
   * - old method, new draws
     - 6.68 (sample 2)
     - 0.417
     - 301 s on a busier machine
   * - settled, new draws
     - 6.50 (sample 2)
     - 0.393
     - 481 s

The residues at tt ran from -0.17 to +0.13 ps and from -0.79 to +0.89 mV.
Runs of the old deck to 90 ns, long enough to settle, give 0.398 ps for the
nominal (read 0.393), 6.54 ps for sample 2 (6.50) and 4.43 ps for sample 7
(4.50), so the reads land within about 0.07 ps of the settled state. The
nominal at ss_1v71_105c went from 2.01 ps to 0.433 ps (90 ns run: 0.384 ps,
residues +0.166 ps and 1.12 mV), and at ff_1v89_m40c from 0.66 to 0.392 ps
(residues -0.069 ps and -0.61 mV). Sign-off runs the spacing bench at tt
only.

Two points remain. The buffers alone settle up to about 0.7 mV away from
their bias in the whole clock, even when fed the whole clock's own settled
cycle with full loads, which leaves up to about 0.1 ps of settling in the
read; the cause was not found. At ss the ring run starts from the tt
snapshot, so vring has not settled in 4.4 ns, and a mismatch draw there
could exceed the 1.5 mV bound. No mismatch draws were run at ss.



Reference gate
--------------

refbuf's input inverter is now a NAND of the reference and en, where en is
refon through a latch that changes only while the reference is low. The
latch has no inverted copy of the reference: two PMOS stacks gated by the
reference set en or its complement while it is low, and a weak
cross-coupled pair holds them while it is high. With refon low and the
reference running, nothing on vdd switches in refbuf, and refi rests low, so
the detector, the monitor sampler and the logic's clocks stop too. The pfd's
copy of refbuf has its gate tied open, so fb keeps the reference's delay.

A scratch deck, not kept, drove refbuf with the pfd, the monitor sampler and
25 fF on refi from a 100 MHz source through 200 ohm, and moved refon through
every phase of the reference: up and down in the high phase, up and down in
the low phase, and at the rising and the falling edge. At tt, at ss, 1.71 V
and -40 °C, and at ff, 1.71 V and 105 °C every refi pulse was whole (5.04 to
5.05 ns), the gate opened and closed only at the next low phase, and the
supply current with refon low and the reference running was 0.023, 0.008
and 1.02 µA against 12.7, 11.7 and 13.4 µA with the gate open. The refbuf
block bench at tt on the gated cell gave 106.5 ps rising and 146.2 ps
falling delay with 100 ps input edges, against 116.3 and 140.5 ps for the
inverter, and the same 75 ps output edges. In a DC sweep of its input the
latch is bistable near mid-rail, so the jitter estimate's stage deck holds
en open while it sweeps the input stage.

On the commit that adds the gate, the power-down bench gave 9.64, 3.70 and
1.46 µA at ff, ss and tt at 105 °C with the reference running, against 9.61,
3.66 and 1.40 µA with it held low, each with the logic's leakage from the
synthesised netlist. The wake bench now raises refon at the write: refi had
no edge before the write at any corner and its shortest pulse was 5.04 to
5.05 ns, with every other figure as in run W.

The flow bench prints the routed netlist's leakage in the kit's ff view at
100 °C, the view the power-down bench takes at ff and 105 °C. With the gate
it is 6.71 µA for 1,120 cells, against 5.45 µA for the 785 cells of the
power-down bench's own synthesis. The routed netlist adds hold buffers
(30 clkdlybuf4s15 and 35 dlygate4sd3, about 0.42 µA before the gate), the
clock tree (about 0.16 µA) and resized cells. With it the power-down current
at ff and 105 °C would be about 10.9 µA, over the 10 µA line, so the margin
the row shows (0.36 µA) is not there on the routed logic. A split of the
analog 3.8 µA at ff and 105 °C by block gave the vco 2.43, the detector 0.88,
the phase buffers and divider 0.17, the start-up cell 0.15, refbuf 0.13, the
pump 0.01 and the monitor sampler 0.0003 µA (scratch deck with a supply for
each block, on the gate's commit). This is listed as open.


Sign-off cost of the run on ceb50f1
-----------------------------------

The clean-clone ``.ci/run`` of ceb50f1 (empty HOME, CI=true, 8 cores,
nothing else running) exited 0 in 31 min 28 s of wall time and
121.7 CPU-minutes (user 119.8, system 1.9), within the budget of 200
CPU-minutes and 35 minutes. Both configurations ended SIGNOFF PASS: the
loop's spec group passed 35 of 35 items in 900 s, its faults group caught
all six in 829 s, and the vco's configuration passed its checks in about
two minutes. The machine ran the benches 2 to 3 times faster than the one
of the run on 91a03a1, so most of the change from that run's 271.6
CPU-minutes is the machine's.

.. list-table:: CPU by bench from the printed bench_cpu_s, run on ceb50f1
   :header-rows: 1

   * - Bench
     - CPU-minutes
   * - lock, three corners
     - 24.7
   * - agreement, three corners
     - 21.9
   * - model, three corners
     - 16.0
   * - pump fault's model bench, three corners
     - 14.0
   * - spacing, nominal and 20 samples, read from a settled bias
     - 8.2
   * - ring, three corners
     - 5.2
   * - wake, three corners
     - 5.1
   * - logic bench and the four logic faults
     - 3.0
   * - power-down, six points
     - 2.0
   * - merge, three corners
     - 1.6

The flow bench took 331 s of wall time and prints no bench_cpu_s, nor do the
deck benches, the vco's configuration, the unit tests and the set-up; they
are in the whole run's figure only. The plan's lines for the new work were
wake 15, power-down with the reference running 5 and spacing 10
CPU-minutes. The wake bench took 5.1, the power-down bench with both
reference states 2.0, and the spacing bench 8.2.

Not run
~~~~~~~

``make lock-full`` was not run on the present cells. The noise bench, the
phase buffer bench and the divider bench were not run on them either. No
wake with the reference stopped was simulated on transistors, and power-down
entry from a locked loop was simulated only in the logic bench, not on
transistors.


Power-down entry and reference loss on transistors
--------------------------------------------------

The wake deck takes a second power-down and wake by hand: ``signoff sim
benches/crossings.toml wake_cycle --corner C`` runs ``essaline.wake
--cycle``. The loop wakes as in the wake bench, the logic's outputs enter
power-down again on the falling edge 60 ns after the release (pd and pdph
rise, preset and refon fall) with the ring and the phases running, and a
second write wakes it 500 ns later. Run X of the datasheet is this cycle at
the three corners and the four crossings, on the deck of commit 8941950, with
the figures read from the records by that commit's ``essaline/wake.py``; the
datasheet gives them by corner. It took 250 to 294 CPU-seconds a corner.
The first four corners ran with the wake command before that commit, which
read the same records the same way except for the ring's start (then a
level of 0.5 V between p0 and p4, now a rising edge): at ss, 1.71 V and
-40 °C the ring held its nodes apart through the whole power-down, and the
level read the second wake's start as 0 ns. The records were read again
with the committed code.

On entry the coupled nodes rise with pdph and push on the running ring. No
ring node went more than 21 mV above vring, the ring's n-well, or below
-0.04 V, the phases were all low 2.8 to 4.2 ns after the entry, and refi had
no edge from a cycle after the entry until the second write. vctrl was 3.9
to 12.9 mV at the second wake, and the second wake's lowest node (-0.018 to
-0.046 V) and its ring at the release matched the first.

The reference's loss and return were run at tt with the lock bench's
settling deck: every control block on transistors, the logic through
d_cosim and the fitted stand-in for the vco and the divider, from the CI
run's fit on c75060f. A scratch copy of ``benches/lock_settling.sp``, not
kept, fed the reference through a behavioural source that multiplies the
100 MHz pulse by a window, switched while the reference is low, so it stops
low from 4.0 to 6.0 µs. The run to 9.5 µs took 188 s of analysis. Lock came
2.71 µs after reset release, fell 74 ns after the first missing reference
edge, and came back 2.84 µs after the reference returned, with preset
rising 205 ns after the return. Every one of refi's 750 pulses was whole
(5.038 to 5.043 ns), and refon stayed high. One fault showed: lock rose
again for 98 ns from 102 ns after the return, before the restart dropped it.
The lock output is the locked state gated by ref_quiet, which probably
clears as soon as the reference moves again, before reference_back restarts
the loop. The logic bench's reference-loss case does not check for it. It
is listed as open.

Not run: the reference's loss and return at ss and ff, and power-down
entered from a locked loop with the pump on. The cycle enters it with preset
high and the pump off, as the wake leaves the loop. The reference stopping
high was not run.
