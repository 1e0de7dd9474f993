Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second reading of the plan and the specification added the ring
start-up case at the end of the table. Each finding is kept here with its fix
and the run that covers it. Where nothing covers it yet, the table says so.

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
     - C1 = 24 pF. R1 became four R2 units (16 kohm) once the measured
       K_CCO and G_m R2 were known, which puts the zero near f_BW/9 and the
       C2 pole near 3 f_BW.
     - Not covered yet. The model bench that prints peaking at every corner
       and N is not built.
   * - DR2
     - In lock the fb and refi edges coincide, so logic clocked on refi can't
       count divided edges. Lock would never be declared.
     - Serious
     - A Gray counter clocked by fb, read through two flip-flops on refi's
       falling edge.
     - Not covered yet. The logic is not built.
   * - DR3
     - At ss the top band can miss 800 MHz at VDD/2 after extraction, and
       the search gave up although raising vctrl would reach it.
     - Serious
     - The code found is a start point, and search_fail is set only when
       lock fails within 300 cycles. The top band must reach 1.35 GHz at
       1.1 V at ss on the schematic.
     - Still open. With the phase buffers and lane loads the top band
       reaches 800 MHz at ss only at vctrl = 1.2 V on the schematic (the
       lock bench's ring fit), far short of 1.35 GHz at 1.1 V, and the loop
       does not lock at ss. The ring bench and the logic are not built.
   * - DR4
     - The static phase error is measured from the reference pin, so the
       whole refbuf delay (100 to 240 ps) adds to it.
     - Serious
     - pfd holds a copy of refbuf on its fb input, with a dummy so that fbi
       and refi carry the same load.
     - The lock bench prints refbuf_delay_ps and copy_delay_ps beside
       phase_error_ps at every corner. The copy is 8 ps slower than refbuf
       at tt and 0.3 ps at ff, because fb arrives with a sharper edge than the
       reference pin. At ss it is 21 ps slower, just over the 20 ps budget,
       because the MIM dummy follows the capacitor corner. Still open at ss.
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
     - The lock bench prints spur_dbc with ripple_mv and kcco_ghz_per_v at
       every corner: -85 dBc at tt and -98 dBc at ff. Not measured at ss,
       where the loop does not lock yet.
   * - DR7
     - The PMOS diode and mirror of vi are not degenerated and add more
       noise at vctrl than R1.
     - Moderate
     - Budget jitter at ss with a line for vi. The mirror uses low-Vt PMOS
       of 3/1 um units, so that the overdrive stays near 0.3 V while M1
       keeps its headroom at 1.71 V.
     - Not covered yet. The noise benches and the model are not built.
   * - DR8
     - A change of N in lock leaves vctrl outside the control window.
     - Moderate
     - Any write to CTRL restarts the sequence.
     - Not covered yet. The logic is not built.
   * - DR9
     - A missing reference leaves lock asserted while vctrl decays.
     - Moderate
     - An fb-domain counter drops lock after 8 divided edges with no
       reference edge.
     - Not covered yet. The logic is not built.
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
