Model bench and agreement bench
===============================

The model bench is one command bench (``python3 -m essaline.modelbench``)
that simulates every block the loop model needs at the corner it is given,
writes the fitted ``LoopParameters`` to ``params.json`` in its run folder and
then runs the model. Nothing is carried over from another bench or corner, so
every figure it prints comes from simulations made in the same run. A step
that can't run makes the bench exit non-zero, after it has printed what it
measured up to that point.

Block benches
-------------

Each block bench is a plain deck in ``benches/model_*.sp``. The script sets
its parameters (``.param`` lines), includes it after the corner's header,
netlist and the top (``cells/essaline.sp``) and reads what it writes.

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
     - DC sweep of vctrl from 0.65 to 1.25 V on a vco whose ipump feeds the
       reference of a pump held with up on, then again with dn on. An
       operating point of the start-up circuit in preset with the filter, a
       second vco and a disabled pump on its vctrl
     - ``i_up``, ``i_dn``, ``preset_v``, and ``gm_r2`` from the slope of
       ipump
   * - ``model_vco.sp``
     - transient of the vco at one band and vctrl with its phase buffers,
       lane loads, divider, an idle pump on ipump and the top's wire loads,
       every band at every grid voltage. In band 7, once the frequency is
       recorded, vctrl steps down by 20 mV and the run goes on for 30 ns
     - ``tuning``, and from the band 7 steps ``vi_pole_hz`` and the vco's
       load on vctrl, which is added to ``c2``
   * - ``model_pfd.sp``
     - 42 ns transient of refbuf, pfd, the monitor sampler, cp, lpf and the
       vco with its phase buffers and divider, with the reference and the
       divided clock from equal sources (200 Ω, 100 ps edges), so both
       detector inputs arrive together
     - ``t_reset``, the mean width of the up and dn pulses
   * - ``model_lpf.sp``
     - AC run of lpf driven at vctrl
     - ``r1``, ``c1``, ``c2``

The grid is 0.70 V, the preset level less 40 mV, the preset level, the
preset level plus 80 mV, and 1.20 V. The search leaves every lock point
between about 40 mV below the preset and 100 mV above it, and the ring's
tuning bends there, so the two points beside the preset keep K_CCO at the lock
point near its local value. With the three points 0.70 V, preset and 1.20 V
alone, band 7 at tt rises by 1.95 GHz/V below the preset and by 1.1 GHz/V
above it, and the model put f_BW at N = 8 at 3.3 MHz against 4.1 MHz with the
point above the preset.

The pump mirror shares its gate (vpb) with the ring mirror, so the current
out of ipump after a vctrl step shows the converter's pole. The ring's
switching rides on that current at the ring's rate, so we average it over
each ring cycle (between rising crossings of p0 - p4) and fit the cycle
means that start 1 ns or more after the step with a + b·exp(-t/τ). The fit is
refused when the exponential does not start within 30 % of the level before
the step, since that means the response is not one pole. We step band 7
alone, because every band segment's gate then hangs on vpb and its pole is
the lowest of the bands. The vco's load on vctrl is the charge that the vctrl
source delivers across the same step, integrated over whole ring cycles, over
the step. It holds M1's gate, bootstrapped by its source, and the top's
10 fF of wire.

I_ctrl is printed as ipump times 8 and ``gm_r2`` as R2 times the slope of
I_ctrl, with R2 taken as R1/3.2. Both rest on the design's ratios (one pump
unit against eight diode units, and R1 of 3.2 units of R2), so they are for
reading only and the model does not use them.

The filter values come from the response near the zero:
R1·C1 = (1 - v_z)/(jω·v_z) and I/(jω) = C2 + C1·v_z.

Figures
-------

The band the search picks at each N is found from the table at the preset
with the sequencer's rule (keep a trial code when at most 32 divided edges
come in 32 reference cycles). The band stays fixed after the search, so the
loop is judged in that band at each N. Each neighbour whose lock point lies in
the window is evaluated too and printed beside the judged figures
(``neighbour_bandwidth_min_mhz``, ``neighbour_bandwidth_max_mhz``,
``neighbour_peaking_db``), because a search made before C1 has settled after
power-up could pick one.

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
     - the pump current and I_ctrl at each grid point, and the ring's supply
       in band 7 there
   * - ``vco_extracted``
     - 1 when the vco came from its extraction, 0 for its schematic
   * - ``fbw_n8_mhz``, ``vctrl_n8_v``, ``icp_n8_ua``, ``kcco_n8_ghz_per_v``
     - the operating point at N = 8 in the searched band (and ``_n4_``)
   * - ``jitter_ps``, ``jitter_SOURCE_ps``
     - integrated jitter at 800 MHz from 10 kHz to 50 MHz, from the noise
       bench's sources, an estimate from simulated sensitivities and device
       noise
   * - ``lock_time_us``
     - the longest time from reset release to lock over N = 4 to 8, from the
       RTL's sequence around the model with this corner's ``params.json``
   * - ``searched_band``
     - the band the search picks at N = 8

When some N has no band it can settle in, or the logic declares no lock at
some N, the row's figure is left out and the cause goes to the log, so the
row fails rather than showing a best case.

Agreement bench
---------------

``python3 -m essaline.modelbench --agree`` fits only what a reference step
needs. It finds the band of N = 8 by running the three trial codes of the
search at the preset, places three control voltages 40 mV apart around that
band's lock point (estimated from the preset and the window's end), and adds
the pump currents, the converter pole and the vco's load on vctrl from steps
at those voltages, the reset pulse and the filter.

The whole loop then runs on transistors with the lock bench's ``held_loop``
(the top, lane loads, the logic's locked outputs as static levels through kit
inverters, the pump on from the start and the reference copying fb until it
is lined up), with vctrl and C1 preset to the fitted lock point. The top holds
the vco as one instance (xvco), so in sign-off this run holds its extraction,
and the bench reads vctrl at the top's own level (``v(xpll.vctrl)``). After four
reference cycles in lock the reference period is cut from 10 ns to
9.90099 ns, which moves the output by 8 MHz, and the run records about
290 ns after that. The model starts half a reference period before the step
with the transistors' vctrl and C1 voltage there, and with its phase set so
that its next divided edge falls on the transistors' next divided edge. It is
then driven by the same reference edges.

``step_error_pct`` is the largest difference in output frequency, taken over
each divided period after the step, between the model and the transistors, as
a share of the 8 MHz step. The specification's limit is 20 %.
