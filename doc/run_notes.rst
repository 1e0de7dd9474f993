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
