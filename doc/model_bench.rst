Model bench and agreement bench
===============================

The model bench is one command bench (``python3 -m essaline.modelbench``)
that simulates every block the loop model needs at the corner it is given,
writes the fitted ``LoopParameters`` to ``params.json`` in its run folder and
then runs the model. Nothing is carried over from another bench or corner, so
every figure it prints comes from simulations made in the same run. A step
that can't run makes the bench exit non-zero, after it has printed what it
measured up to that point. The block fits live in ``essaline/loopfit.py``,
which the noise bench's phase noise plot uses as well, and the measurements
in ``essaline/measure.py``.

Block benches
-------------

Each block bench is a plain deck in ``benches/model_*.sp``. The script
includes it after the corner's header, netlist and the top
(``cells/essaline.sp``), sets its parameters (``.param`` lines, or
``alterparam`` between the transients of one vco run) and reads what it
writes. The transient decks (``model_vco.sp`` and ``model_pfd.sp``) use the
KLU solver.

The converter and the ring are one drawn block, the vco, and in sign-off its
netlist is one flat extraction. Nothing can be attached to vring or to the
converter's mirror node, so every fit goes through the vco's ports: vctrl,
the band bits, ipump and the eight ring outputs. Inner nets are only probed,
by their extracted names (``v(xvco.vring)``). The bench prints
``vco_extracted`` (1 for the extraction, 0 for the schematic) and writes the
same in the ``source`` of ``params.json``.

.. list-table::
   :header-rows: 1

   * - Deck
     - What runs
     - Parameters it gives
   * - ``model_dc.sp``
     - DC sweep of vctrl from 0.65 to 1.25 V on a band 7 vco whose ipump
       feeds the reference of a pump held with up on, then again with dn on.
       An operating point of the start-up circuit in preset with the filter,
       a second vco and a disabled pump on its vctrl
     - ``i_up``, ``i_dn``, ``preset_v``, and ``gm_r2`` from the slope of
       ipump
   * - ``model_vco.sp``
     - transient of the vco at one band and vctrl with its phase buffers,
       lane loads, divider, an idle pump on ipump and the top's wire loads,
       for every band at every point of the vco table. At the stepped points
       of band 7, once the frequency is recorded, vctrl steps down by 20 mV
       and the run goes on for 30 ns
     - ``tuning``, and from the band 7 steps ``vi_pole_hz`` and the vco's
       load on vctrl, which is added to ``c2``
   * - ``model_pfd.sp``
     - 42 ns transient of refbuf, pfd, the monitor sampler, cp, lpf and the
       vco with its phase buffers and divider, in the band searched at N = 8
       at the preset, with the reference and the divided clock from equal
       sources (200 Ω, 100 ps edges), so both detector inputs arrive together
     - ``t_reset``, the mean width of the up and dn pulses
   * - ``model_lpf.sp``
     - AC run of lpf driven at vctrl, at the preset
     - ``r1``, ``c1``, ``c2``
   * - ``model_preset.sp``
     - 1.4 µs transient from C1 = C2 = 0 V with preset held high by a kit
       inverter, holding the start-up cell, lpf, vi in band 7 with vring
       from the vco table, and an idle pump
     - ``preset_r``, ``switch_r``

The vco table
-------------

Every band runs at the preset level, 40 mV below it and 80 mV above it. The
search counts at the preset and most lock points lie close to it, where the
ring's tuning bends, so the points on either side keep K_CCO at the lock
point near its local slope. Band 7 is stepped at the lower and the upper
point, which gives the converter's pole at both and the vco's load on vctrl.

The bands the search picks (see below) come from the frequencies at the
preset. When a searched band's lock point at some N lies past the three
points, the end of the window on that side (0.70 or 1.20 V) is run as well,
in every band and with a step in band 7, because the bands share one grid. At
tt and ff, N = 4 locks in band 0 near 0.79 V, so 0.70 V is added and the
table has 32 points. At ss every searched lock point lies between the three
points and the table has 24. The bench prints the count as ``vco_points``. A
neighbouring band whose lock point lies past the table is evaluated on the
end slope of its tuning.

A point whose record holds too few ring cycles (band 0 at 0.70 V on the
extracted vco at ff runs near 250 MHz) is run once more on its own with a
record three times as long, so the other points keep their figures.

The pump mirror shares its gate (vpb) with the ring mirror, so the current
out of ipump after a vctrl step shows the converter's pole. The ring's
switching rides on that current at the ring's rate, so we average it over
each ring cycle (between rising crossings of p0 - p4) and fit the cycle
means that start 1 ns or more after the step with a + b·exp(-t/τ). The fit is
refused when the exponential does not start within 30 % of the level before
the step, since that means the response is not one pole. We step band 7
alone, because every band segment's gate then hangs on vpb and its pole is
the lowest of the bands. Between the stepped points the pole is interpolated,
and outside them it is held at the end values. The vco's load on vctrl is the
charge that the vctrl source delivers across the same step, integrated over
whole ring cycles, over the step. It holds M1's gate, bootstrapped by its
source, and the top's 10 fF of wire. The median over the steps is added to
C2.

I_ctrl is printed as ipump times 8 and ``gm_r2`` as R2 times the slope of
I_ctrl, with R2 taken as R1/3.2. Both rest on the design's ratios (one pump
unit against eight diode units, and R1 of 3.2 units of R2), so they are for
reading only and the model does not use them.

The filter values come from the response near the zero:
R1·C1 = (1 - v_z)/(jω·v_z) and I/(jω) = C2 + C1·v_z.

Preset from a cold filter
-------------------------

The loop's lock time starts at reset release with C1 and C2 at 0 V, as after
power-up. While preset is high the start-up cell drives vctrl, and a switch
in lpf shorts R1. The model holds this as a source of ``preset_v`` behind
``preset_r`` on vctrl and a resistance ``switch_r`` across R1, so the filter
follows a two-node network until release.

``loopfit.fit_preset`` fits both resistances to vctrl and C1's node from
``model_preset.sp`` up to 1.36 µs, the release, with the level fixed at
``preset_v`` and the model's own C1 and C2. Every point of the record weighs
as much as the time it stands for. The bench prints the fit's worst error on
either node (``preset_fit_error_mv``) and its worst error where the search
relies on it, vctrl in the three count windows and C1 at release
(``preset_fit_window_error_mv``). It also prints the modelled vctrl's worst
deviation from the level in the windows (``preset_window_error_mv``) and C1's
residual at release (``c1_release_residual_mv``).

Note that the worst fit error lies in the first nanoseconds, where the pass
switch's resistance changes with its voltage, which one resistance can't
follow. The windows are far from it. The step of about -1 mV that the
switches' channel charge leaves on vctrl at release is not modelled.

Both keys are optional in ``params.json``. Without ``preset_r`` the preset is
ideal and holds both capacitors at ``preset_v`` from the start, as in the
logic bench's typed parameter sets.

Figures
-------

The band the search picks at each N is found from the table at the preset
with the sequencer's rule (keep a trial code when at most 32 divided edges
come in 32 reference cycles). The band stays fixed after the search, so the
loop is judged in that band at each N. Each neighbour whose lock point lies in
the window is evaluated too and printed beside the judged figures
(``neighbour_bandwidth_min_mhz``, ``neighbour_bandwidth_max_mhz``,
``neighbour_peaking_db``), because a search that counts with vctrl off its
preset level could pick one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bandwidth_mhz``
     - the case nearest a limit of 3 to 5 MHz (or furthest outside), over N
       in the searched band; ``bandwidth_min_mhz`` and ``bandwidth_max_mhz``
       beside it
   * - ``peaking_db``
     - the worst peaking over N in the searched band
   * - ``vi_pole_mhz``, ``vi_phase_deg``
     - the lowest converter pole and the largest phase lag it adds at f_BW
   * - ``vco_load_ff``
     - the vco's load on vctrl, added to C2
   * - ``ipump_POINT_ua``, ``ictrl_POINT_ua``, ``vring_b7_POINT_v``
     - the pump current and I_ctrl at each table point (``bottom``,
       ``below``, ``preset``, ``above``, ``top``, as run), and the ring's
       supply in band 7 there
   * - ``vco_extracted``
     - 1 when the vco came from its extraction, 0 for its schematic
   * - ``fbw_n8_mhz``, ``vctrl_n8_v``, ``icp_n8_ua``, ``kcco_n8_ghz_per_v``
     - the operating point at N = 8 in the searched band (and ``_n4_``)
   * - ``jitter_ps``, ``jitter_SOURCE_ps``
     - integrated jitter at 800 MHz from 10 kHz to 50 MHz, from the noise
       bench's sources in its reduced mode at the N = 8 lock point, an
       estimate from simulated sensitivities and device noise
   * - ``lock_time_us``
     - the longest time from reset release to lock over N = 4 to 8, from the
       RTL's sequence around the model with this corner's ``params.json``,
       starting from a cold filter
   * - ``preset_r_ohm``, ``preset_switch_r_ohm``
     - the fitted ``preset_r`` and ``switch_r``
   * - ``preset_fit_error_mv``, ``preset_fit_window_error_mv``,
       ``preset_window_error_mv``, ``c1_release_residual_mv``
     - the preset fit's errors and the modelled cold start (see above)
   * - ``searched_band``
     - the band the search picks at N = 8
   * - ``vco_cpu_s``, ``fit_cpu_s``, ``preset_cpu_s``, ``loop_cpu_s``,
       ``lock_time_cpu_s``, ``noise_cpu_s``
     - CPU seconds of the vco table, of all block fits (the vco table
       included), of the preset run and its fit, of the model's loop
       figures, of the logic bench's lock times and of the noise bench
   * - ``bench_cpu_s``
     - CPU seconds of the whole bench, its ngspice runs included

When some N has no band it can settle in, or the logic declares no lock at
some N, the row's figure is left out and the cause goes to the log, so the
row fails rather than showing a best case.

Runs on the working tree
------------------------

The figures below come from one ``signoff sim`` of the model bench per corner
on the working tree, not on a clean clone. The vco came from its extraction
with its parallel devices merged, and the lane loads were the sampler's
clock-charge dummy.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``bench_cpu_s``
     - 270 s
     - 203 s
     - 456 s
   * - ``vco_points``
     - 32
     - 24
     - 32
   * - ``bandwidth_mhz`` (nearest a limit)
     - 3.456
     - 3.137
     - 4.643
   * - ``peaking_db``
     - 1.196
     - 1.026
     - 1.392
   * - ``jitter_ps``
     - 5.602
     - 5.719
     - 4.915
   * - ``lock_time_us``
     - 2.705
     - 2.675
     - 3.005

With the preset fitted from a cold filter (commit 78a3434, the same command
on the working tree at each corner) the bench gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``bench_cpu_s``
     - 322 s
     - 241 s
     - 455 s
   * - ``preset_r_ohm``
     - 675
     - 814
     - 555
   * - ``preset_switch_r_ohm``
     - 66
     - 106
     - 42
   * - ``preset_fit_error_mv``
     - 19.6
     - 28.0
     - 12.6
   * - ``preset_fit_window_error_mv``
     - 0.008
     - 0.33
     - 0.002
   * - ``preset_window_error_mv``
     - 0.0009
     - 0.041
     - 0.000004
   * - ``c1_release_residual_mv``
     - 0
     - 0
     - 0
   * - ``lock_time_us``
     - 2.715
     - 2.675
     - 3.055

The preset run and its fit cost 0.5 to 0.8 s, and the machine's load varied
between these runs and the ones above. At ff, N = 4 locks 50 ns later than with the ideal preset, because the
new start-up cell's level is 10 mV higher (0.940 V) and the loop has further
to pull in to its lock point in band 0 at 0.788 V. The run notes (section
"Lock time from a cold filter") give the lock time at each N.

The bench before the vco table was cut down (every band at five points, steps
at 0.70 V, the preset and 1.20 V, nine ISF kicks in the noise bench) used
1,996, 2,301 and 3,785 s of CPU at tt, ss and ff in the clean-clone run of commit a97edaf.

Agreement bench
---------------

The agreement between the model and the whole loop on transistors is a
separate bench now (``python3 -m essaline.agreebench``). Its method starts
each loop in its own lock: the model at its own lock point for N·f_REF, and
the transistors from their own settled tuning points.
