Essaline datasheet
==================

Essaline is a phase-locked loop for SKY130 that makes an eight-phase receive
clock of 400 to 800 MHz from a 100 MHz reference. Four serial lanes share the
eight phases, and each phase drives one sampler clock input in every lane. The
IP runs from one 1.8 V supply and holds a small control block that presets the
loop, picks the oscillator's band, declares lock and runs a frequency and
phase monitor for the chip's test program.

The loop is self-biased. Its V-I converter is source-degenerated instead of
being built around an op-amp (Zhang et al., "Compact 0.3-to-1.125 GHz
self-biased phase-locked loop for system-on-chip clock generation in 0.18 µm
CMOS", section 2.1). The control voltage vctrl sets a current I_ctrl through
an NMOS in deep n-well and a degeneration resistor R2. A PMOS mirror copies
I_ctrl into a four-stage differential ring, scaled by the three-bit band code,
and into the charge pump at A = 1/8. Because the pump current follows I_ctrl
and not the ring's own current, the loop's open-loop crossover

    f_BW = (A / 2π) · (R1 / R2) · f_REF · (G_m R2) · ε

does not depend on N or on the band. Here G_m R2 is the converter's
degeneration factor and ε the ring's elasticity (I/f)·df/dI. R1 and R2 are
built from the same res_high_po unit, so their ratio tracks over process.
The closed-loop -3 dB frequency of the phase transfer lies above f_BW.

The converter and the ring are drawn as one block, the vco. Every other
analog block is a hand-written schematic with an estimated wire load on every
net, and the control logic is SystemVerilog.

Block diagram
-------------

::

    ref ─► refbuf ─refi─► pfd ─up, dn─► cp ─┬─ vctrl ─► vco ─p[7:0]─► phbuf ×8 ─► ph[7:0]
                           ▲            ▲   ├─ lpf       │ (vi, ring)    │ aux0
                           │            │   └─ startup   │               ▼
                           │            └──── ipump ─────┘       div (N = 4 to 8)
                           └──────────────────── fb ◄────────────────────┘

    ctrl (on refi) ─► band[2:0] to vco, n[3:0] to div, preset to startup and lpf, en to cp, lock
    sampler (refi samples fbi) ─q─► ctrl

``doc/block_diagram.png`` shows the same blocks (``make
block-diagram``).

.. figure:: block_diagram.png
   :width: 100%

   Blocks of Essaline, drawn by ``doc/block_diagram.py``. It is a drawing,
   not a simulation.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - refbuf
     - reference input buffer, a NAND gate and an inverter, gated by refon
       through a latch that changes only while the reference is low
   * - pfd
     - a copy of refbuf on fb, then a TSPC phase-frequency detector whose up
       and dn outputs hold until its reset
   * - cp
     - current-steering charge pump at I_ctrl/8, with a dump node held at
       vctrl, off while en is low
   * - lpf
     - R1 = 14.7 kΩ (11/3 units of R2) in series with C1 = 23.75 pF, and C2 = 0.3 pF in shunt,
       on res_high_po and cap_mim_m3_1. A switch across R1 closes while
       preset is high, so C1 charges with vctrl
   * - startup
     - holds vctrl at VDD/2 while preset is high, from a resistor divider
       through a pass switch that is released slowly. It draws 0.58 to
       0.91 mA while preset is high and no current once released
   * - vco
     - the drawn block. The converter (vi) sets I_ctrl from vctrl, feeds
       the ring (10 + 1.5 band) times I_ctrl and sends I_ctrl/8 out on
       ipump. The ring has four current-fed differential stages with
       cross-coupled PMOS loads, each output driven mainly from the previous
       stage
   * - phbuf
     - eight phase buffers. Each couples the falling edge of one ring node
       through a capacitor into an inverter held at its own trip, and
       drives one phase output and a small aux output
   * - div
     - TSPC divider for N = 4 to 8 on aux0, retimed so that its delay does
       not depend on N. Dummies load the seven other aux outputs equally
   * - sampler
     - TSPC flip-flop. refi samples the pfd's copy of fb (fbi) for the phase
       monitor. The lane samplers are the same cell
   * - ctrl
     - control logic on refi: reset sequencer, band search, lock detection,
       reference watch, monitor and registers

Ring and phase buffers
----------------------

Each ring stage pulls its two outputs down through a primary input driven by
the previous stage. A small p-channel input on the same node speeds the
rising edge, and cross-coupled PMOS loads hold the pair. The secondary input,
from two stages back, is a single finger. It is there only so that the ring
can't hold its common-mode state (stages 0 and 2 high, 1 and 3 low). A strong
secondary would tie stages 0 and 2 into one ring and 1 and 3 into another,
and mismatch would then skew the even phases against the odd ones. The
n-channel inputs sit on vss and the p-channel devices on vring, the converter's
output.

.. list-table:: Ring devices, each stage and side
   :header-rows: 1

   * - Device
     - Type
     - W/L (µm), fingers
   * - primary input (xmn)
     - nfet_01v8_lvt
     - 15/0.15, 5
   * - secondary input (xms)
     - nfet_01v8_lvt
     - 3/0.15, 1
   * - p-channel input (xmu)
     - pfet_01v8_lvt
     - 6/0.35, 2
   * - cross-coupled load (xmp)
     - pfet_01v8_lvt
     - 9/0.35, 3

The phase buffer for phase k takes ring node p[k+4], which is p[k] half a
period later, and leaves its other input open. Every ring node therefore
carries one buffer input (24.9 fF per swing). The falling edge of
p[k+4] is coupled through a MIM capacitor into node a, where a feedback
resistor from b holds the first inverter at its own trip point. Two more
inverters drive out and aux, so ph[k] rises on that falling edge. Because a
settles at the mean of b, part of the first inverter's threshold offset
cancels. The bias settles with a time constant near 12 ns, and a is within
1 mV of it 109 ns after power-up.

.. list-table:: Phase buffer devices
   :header-rows: 1

   * - Device
     - Part
     - Size
   * - coupling capacitor (xcc)
     - cap_mim_m3_1
     - 8 × 8 µm, 133 fF
   * - feedback resistor (xrf)
     - res_xhigh_po_0p69
     - L = 35 µm, 110 kΩ
   * - first inverter (xn1, xp1)
     - nfet_01v8, pfet_01v8_lvt
     - 4.5/0.15, 5/0.35
   * - second inverter (xn2, xp2)
     - nfet_01v8, pfet_01v8
     - 3/0.15, 5/0.15
   * - out driver (xn3, xp3)
     - nfet_01v8, pfet_01v8
     - 7/0.15, 10/0.15
   * - aux driver (xn4, xp4)
     - nfet_01v8, pfet_01v8
     - 0.64/0.15, 1.28/0.15

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V ± 5 %
   * - ref
     - input
     - 100 MHz reference, CMOS levels
   * - ph[7:0]
     - output
     - eight phases of N × f_REF. ph[k] lags ph[0] by k·45°
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released in the
       reference domain
   * - reg_addr[3:0], reg_wdata[7:0], reg_write
     - input
     - register port, sampled on the rising edge of the buffered reference
   * - reg_rdata[7:0]
     - output
     - read data of the register at reg_addr, combinational
   * - lock
     - output
     - lock declared and the reference present

The analog top (``cells/essaline.sp``) and the logic (``rtl/ctrl.sv``) are
delivered separately and are joined by the nets below. The lane samplers are
not part of the IP. Every phase output was characterised with four lane loads
and 50 fF of route, and a heavier load will slow the edges and move the phase
spacing. Each lane load (``cells/sampler_load.sp``) holds the four clocked
devices of the sampler (``cells/sampler.sp``) as gate capacitors, and the own
row lane_load_charge holds its clock charge per edge within 5 % of a
sampler's.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Description
   * - refi
     - refbuf
     - ctrl, sampler
     - buffered reference, the logic's clock
   * - fb
     - div
     - pfd, ctrl
     - divided clock
   * - q
     - sampler
     - ctrl
     - the sign of fbi at each refi edge
   * - band[2:0]
     - ctrl
     - vco
     - band code of the ring mirror
   * - n[3:0]
     - ctrl
     - div
     - division ratio N, 4 to 8
   * - preset
     - ctrl
     - startup, lpf
     - holds vctrl and C1 at VDD/2
   * - en
     - ctrl
     - cp
     - enables the charge pump
   * - pd
     - ctrl
     - startup, pfd
     - the loop's power-down: pulls vctrl to 0 V and turns off the
       detector's dummy load
   * - refon
     - ctrl
     - refbuf
     - opens the reference gate. Low in power-down, so refi rests low; a
       register write or a reset raises it
   * - pdph
     - ctrl
     - phbuf, div
     - the phase buffers' and the divider's power-down: turns the buffers
       off with their outputs low and holds the divider. It is released at
       the end of the preset state, after pd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - °C
   * - reference frequency
     -
     - 100
     -
     - MHz
   * - division ratio N
     - 4
     -
     - 8
     -
   * - output frequency, N × f_REF
     - 400
     -
     - 800
     - MHz

The specification defines three corners, and every analog figure in this
datasheet comes from one of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_1v71_105c
     - ss
     - 1.71 V
     - 105 °C
     - high
   * - ff_1v89_m40c
     - ff
     - 1.89 V
     - -40 °C
     - low

Start-up and calibration
------------------------

The logic runs on refi. While rst_n is low the start-up circuit holds vctrl at
VDD/2 and the pump is off. Its release passes through a two-stage synchronizer,
so the logic leaves reset on the second refi edge after rst_n rises. rst_n
needs no extra hold after power-up. From a cold filter (C1 = C2 = 0 V at
reset release) the preset brings C1 within 1 mV of its level in 0.09 to
0.22 µs and holds vctrl within 5 mV of it through every count window of the
search (row preset_cold_sag, 0.37 mV worst over the corners in run H, and
met at every crossing in run E).

The preset level lies within -8.5 to +10.5 mV of VDD/2 (0.901 V at tt). The startup
bench of run H puts it 0.8 mV above VDD/2 at tt, 3.8 mV above at ss and
5.3 mV below at ff.

After reset the sequence runs without help from the host:

1. Preset. preset stays high and en low for 16 reference cycles. pdph holds
   the phase buffers and the divider off through the preset state, so the
   phases and fb stay low, and falls on the falling edge after it ends.
   The buffers' bias then settles through the first settle wait of the
   search.
2. Band search. With vctrl still at VDD/2, the logic tries one band bit at a
   time from the top. For each bit it sets the trial code, waits 8 cycles for
   the ring to settle, and counts divided edges over the next 32 cycles. The
   bit is kept when the count is 32 or less. The search therefore ends on the
   fastest band that is not above the target at VDD/2, or on band 0 when
   every band is above it, as at N = 4. The loop settles with vctrl at or
   above VDD/2, except in band 0, where it can settle below VDD/2. Preset
   and the search take 136 cycles (1.36 µs).
3. Closing the loop. preset falls and en rises together on a falling edge of
   refi, half a period after the phase detector has compared and reset.
4. Lock detection. The logic keeps a running difference d of reference cycles
   and divided edges. A lock window starts with d = 0 and starts again
   whenever d reaches +2 or -2. Lock is declared at the end of the first
   block of eight cycles after a window has run for 128 cycles. From then on
   d keeps counting and lock is dropped when d reaches +2 or -2. In lock the
   logic counts divided edges once a block, to save clock power, and judges
   d on samples up to 2.5 blocks old, so lock falls within about 21 cycles of
   the divided clock stopping, and a divided clock 0.5 % off holds lock for
   at most 280 cycles. Every divided edge is still counted.

The shortest lock time this sequence allows is 2.64 µs. In the lock bench's
settling run (the logic in Verilator through d_cosim, every control block on
transistors and a stand-in fitted at 11 points of the extracted vco) lock was
declared 2.71 µs after reset release at all three corners (run H).

With the band override enabled (CTRL bit 4) the search is skipped and the code
written to BAND is used from the start of preset. A write to CTRL starts the
sequence again. For example, to run at N = 6 with band 3 forced, write 0x03 to
BAND and then 0x16 to CTRL. STATUS reads 0x01 once lock is declared.

The logic also handles the cases below.

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - no lock within 500 cycles of closing the loop
     - search_fail is set, and the sequencer parks with the loop closed
   * - lock dropped and not declared again within 500 cycles
     - the first time the sequence starts again. The second time
       search_fail is set and the sequencer parks
   * - 16 reference cycles with no divided edge while the loop is closed
     - as for a dropped lock
   * - reference stopped
     - lock falls within eight divided edges of the last reference edge
   * - reference back after a loss
     - lock_lost is set and the sequence starts again at once
   * - write to CTRL
     - the sequence starts again and search_fail is cleared

In the parked state lock detection keeps running, so lock can still be
declared there, but the sequencer does not restart by itself.

Power-down
~~~~~~~~~~

Writing 0x48 to CTRL (power_down with N = 8) powers the loop down at the
write's edge. Half a reference cycle later en and preset fall and pd and pdph
rise, and refon falls. refbuf's gate closes in the reference's low phase, so
refi rests low after a whole last pulse, and the detector, the monitor
sampler and the logic's clocks stop. pd turns on a pull-down on vctrl in the
start-up cell, so vctrl falls
to 0 V and C1 follows through R1 (about 0.3 µs), the converter, the ring
mirror and the pump mirror carry no current, and the ring stops. In each
phase buffer pdph opens the feedback resistor's path and pulls the coupled
node high, so the first inverter draws no current and the phase and the
divider clock are held low. The phases and fb then stay low, lock reads 0, band and N hold, and the
monitor holds as if it were off. The vco, the pump and the filter needed no
change for power-down. The start-up cell holds the pull-down, each phase
buffer has a switch in its feedback path, a pull-up on its coupled node and a
high-Vt header, and the top routes pd and pdph to them. A weak keeper holds
the monitor sampler's internal node and pdph pulls the divider's, which would
otherwise float with the reference held low. The divider and the reference buffer use high-Vt PMOS
devices and the detector's dummy load sits on a high-Vt header, to cut their
leakage when hot.

The loop is woken either by writing CTRL again with power_down clear (0x08
at N = 8) or by a pulse on rst_n. Either starts the sequence from preset, as
after reset, from the cold filter that power-down leaves. On a write, pd
falls and preset rises together half a cycle after the write's edge. On a
pulse of rst_n they change as rst_n falls. The preset charges C1 and C2 as
from reset and the ring starts as vctrl passes its threshold. pdph stays
high until the preset state has ended, 180 ns after pd falls on a write, so
the buffers' feedback closes only once the ring runs at full swing. Were the
buffers released with pd, their coupling capacitors, charged to about 1.6 V
in power-down, would drag the ring's nodes and its n-well below ground (see
the design failures). The loop locks within 5 µs (lock time from a cold
filter, model with the RTL's sequence). In the logic bench the loop relocked
2.66 µs after the waking write at ss and ff, and 2.80 and 2.72 µs after the
rst_n pulse at ss and ff, with one sequence each time (run H).

The reference may keep running or stop while the loop is powered down. To
wake the loop by a write, the reference must run, and the host holds
reg_write, with the address and the data, for at least two reference cycles.
reg_write raises refon at once, but refbuf's latch takes it only while the
reference is low, so refi's first rising edge can come a whole period after
the write begins, and the write must still be held then. That edge takes the
write, pd falls on the next falling edge and holds refon high from then on. A
shorter write is not taken, refon falls again and refi stops, so the host can
simply write again. The logic bench holds the waking write for three cycles.
A pulse of rst_n clears pd at once and raises refon, so the reference gate
opens with the reset.

The wake bench (``benches/wake.sp``, ``essaline/wake.py``) runs the whole
top on transistors, with the extracted vco, from the power-down operating
point through this sequence for a wake by a write, with the reference
running and the logic's outputs through their drivers, to 30 ns after pdph
falls. The own row wake_ring_low holds every ring node and vring above
-0.2 V, and every corner met it in run H. The bench also raises refon at the
write and checks refi. In run H refi had no edge before the write at any
corner and its shortest pulse was 5.04 ns.

The same deck also runs a whole cycle by hand (``signoff sim
benches/crossings.toml wake_cycle --corner C``). The loop wakes, powers down
again 60 ns after the release with the ring and the phases running, stays
down for 500 ns and wakes a second time. Run X is that cycle at the three
corners and four crossings, on the deck of commit 8941950 with its
``essaline/wake.py`` reading the records. In the first wake every figure
below is the wake bench's. The ring's start is the first rising edge of
p0 - p4 through 0.5 V after pd falls.

.. list-table:: Wake from power-down (run X, extracted)
   :header-rows: 1

   * - Corner
     - Lowest ring node (V)
     - Lowest vring (V)
     - Ring starts after pd (ns)
     - vring at release (V)
     - Ring swing at release (V)
     - First phase after release (ns)
   * - tt
     - -0.040
     - 0.163
     - 42.3
     - 1.088
     - 1.062
     - 7.7

   * - ss_1v71_105c
     - -0.037
     - 0.195
     - 50.1
     - 1.092
     - 1.069
     - 9.3

   * - ff_1v89_m40c
     - -0.042
     - 0.153
     - 34.3
     - 1.061
     - 1.042
     - 7.0

   * - ss_1v71_m40c
     - -0.046
     - 0.207
     - 66.3
     - 1.057
     - 1.040
     - 8.3

   * - ff_1v71_105c
     - -0.019
     - 0.237
     - 29.5
     - 1.031
     - 0.970
     - 7.0

   * - ss_1v71_105c_rc_low
     - -0.039
     - 0.189
     - 36.4
     - 1.179
     - 1.160
     - 6.8

   * - ff_1v89_m40c_rc_high
     - -0.039
     - 0.155
     - 48.9
     - 1.000
     - 0.962
     - 10.9

No phase rose before the release at any of them. The lowest ring node
comes 2 to 5 ns after the release, when the coupled nodes fall. The bench
takes about 1.7 CPU-minutes a corner and the whole cycle 4.2 to 4.9.

On entry the buffers' coupled nodes rise when pdph does and push on the
running ring, so the cycle holds the ring's nodes against vring, their
n-well, as well as against ground. In run X no ring node rose more than
21 mV above vring or went below -0.04 V, every phase was low within 4.2 ns
of the entry, refi had no edge from a cycle after the entry until the
second waking write, and vctrl was below 13 mV when the loop woke again.
The second wake met the row as the first did.

.. list-table:: Power-down entered from a running ring, and the second wake (run X, extracted)
   :header-rows: 1

   * - Corner
     - Lowest node on entry (V)
     - Ring over vring on entry (V)
     - Phases low after entry (ns)
     - vctrl at the second wake (mV)
     - Lowest node, second wake (V)
     - Ring starts after pd, second wake (ns)
   * - tt
     - -0.031
     - 0.015
     - 3.3
     - 7.6
     - -0.041
     - 29.3

   * - ss_1v71_105c
     - -0.028
     - 0.011
     - 4.2
     - 12.9
     - -0.037
     - 24.1

   * - ff_1v89_m40c
     - -0.032
     - 0.017
     - 2.8
     - 3.9
     - -0.042
     - 22.6

   * - ss_1v71_m40c
     - -0.037
     - 0.018
     - 4.0
     - 6.8
     - -0.046
     - 40.0

   * - ff_1v71_105c
     - -0.010
     - -0.000
     - 3.0
     - 7.9
     - -0.018
     - 25.2

   * - ss_1v71_105c_rc_low
     - -0.030
     - 0.007
     - 4.1
     - 8.4
     - -0.039
     - 26.7

   * - ff_1v89_m40c_rc_high
     - -0.028
     - 0.021
     - 2.9
     - 6.2
     - -0.038
     - 22.1

.. list-table:: Power-down current (run H)
   :header-rows: 1

   * - Corner
     - Temperature
     - Total, reference running (µA)
     - Total, reference held low (µA)
     - Analog, reference running (µA)
     - Logic leakage (µA)
   * - tt
     - -40 °C
     - 0.019
     - 0.0022
     - 0.017
     - 0.0020
   * - tt
     - 105 °C
     - 1.461
     - 1.405
     - 0.803
     - 0.658
   * - ss_1v71_105c
     - -40 °C
     - 0.016
     - 0.0010
     - 0.015
     - 0.0010
   * - ss_1v71_105c
     - 105 °C
     - 3.703
     - 3.663
     - 0.187
     - 3.516
   * - ff_1v89_m40c
     - -40 °C
     - 0.026
     - 0.0042
     - 0.024
     - 0.0028
   * - ff_1v89_m40c
     - 105 °C
     - 9.643
     - 9.609
     - 4.189
     - 5.455

The row powerdown_current holds the larger of the two totals to 10 µA at
each corner's process and supply, at -40 and 105 °C. The reference runs at
100 MHz through 200 ohm, or is held low. The analog part is the top on
transistors at its power-down operating point, the vco from its extraction
and the other blocks from their schematics, and with the reference running
it is averaged over whole cycles. With the gate closed a running reference
adds 0.06 µA or less. The logic's part is the leakage of a Yosys synthesis of
``rtl/ctrl.sv`` (785 cells), each cell taken at its ``cell_leakage_power`` in
the kit's Liberty view nearest the corner. The routed netlist's clock-tree
and hold buffers and resized cells are not in that count. The flow bench
gives the routed netlist 6.71 µA in the ff view at 100 °C against 5.45 µA for
the synthesis, which would take the total at ff and 105 °C to about 10.9 µA
(see Known limitations). A split of the analog part at ff and 105 °C by
block, with the reference held low and the detector reset, gave the vco
2.43 µA, the detector with its copy of refbuf 0.88, the phase buffers and
the divider 0.17, the start-up cell 0.15, refbuf 0.13, the pump 0.01 and the
monitor sampler 0.0003 µA (run notes, section "Reference gate").

Before the gate, a running reference toggled the reference buffer, the
detector and the monitor sampler, and the analog top drew 11.4 to 17.6 µA
over the same six points (run A).

Registers
---------

A write takes effect when reg_write is high at a rising refi edge, so the host
holds it for one reference cycle, except the write that wakes the loop from
power-down, held for at least two (see Power-down). Addresses 7 to 15 read
zero and ignore writes.

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Access
     - Reset
     - Bits
   * - CTRL
     - 0
     - read/write
     - 0x08
     - 7 start, 6 power_down, 4 band override enable, 3:0 N
   * - STATUS
     - 1
     - read, bit 1 write 1 to clear
     - 0x00
     - 5 phase_early, 4 freq_flag, 3 no_clock, 2 search_fail, 1 lock_lost,
       0 lock
   * - BAND
     - 2
     - read/write
     - 0x04
     - 2:0 the band in use on read, the override code on write
   * - FREQ_LO
     - 3
     - read
     - 0x00
     - 7:0 monitor count, bits 7:0
   * - FREQ_HI
     - 4
     - read
     - 0x00
     - 2:0 monitor count, bits 10:8
   * - PHASE
     - 5
     - read
     - 0x00
     - 7:0 sampler sum, upper 8 bits
   * - MONITOR
     - 6
     - read/write
     - 0x00
     - 0 monitor on

.. list-table:: CTRL
   :header-rows: 1

   * - Bit
     - Name
     - Description
   * - 7
     - start
     - reads 0. Any write to CTRL restarts the sequence, so writing 0x80
       with the other fields unchanged restarts without changing them
   * - 6
     - power_down
     - 1 powers the loop down and stops refi. A write with 0, held for at
       least two reference cycles, starts the sequence from preset
   * - 5
     - reserved
     - reads 0
   * - 4
     - override
     - 1 skips the band search and uses the code written to BAND
   * - 3:0
     - N
     - division ratio, 4 to 8. Values below 4 are taken as 4 and above 8
       as 8

.. list-table:: STATUS
   :header-rows: 1

   * - Bit
     - Name
     - Description
   * - 7:6
     - reserved
     - read 0
   * - 5
     - phase_early
     - the sampler sum of the last window is over 512
   * - 4
     - freq_flag
     - the monitor count is more than 8 away from 1,024
   * - 3
     - no_clock
     - the monitor count is zero
   * - 2
     - search_fail
     - the sequencer has parked without lock. Cleared by a write to CTRL
   * - 1
     - lock_lost
     - sticky. Set when lock is dropped or the reference returns after a
       loss, cleared by writing 1 to this bit (it reads as cleared at once)
   * - 0
     - lock
     - same as the lock output

Monitor
~~~~~~~

The monitor counts divided edges over windows of 1,024 reference cycles, so a
locked loop reads 1,024 in FREQ_HI and FREQ_LO. A count more than 8 away from
1,024 (0.78 %) sets freq_flag. With the count's own ±1 this flags an output
1 % off and passes one 0.5 % off. A count of zero sets no_clock.

Over the same window the sampler's output q is summed. The sampler is clocked
by refi and samples fbi, the pfd's copy of the divided clock, so q is 1 when
the divided clock's edge has already arrived at the reference edge. PHASE
reads the upper 8 bits of the sum, and phase_early is set when the sum is over
512, that is when the divided clock leads on more than half of the reference
edges. The static phase error has no trim, so the monitor only reports it.

The monitor is off after reset. The test program writes 0x01 to MONITOR
before it reads FREQ_LO, FREQ_HI and PHASE. The write starts a new window
within four blocks (32 cycles) and never restarts the loop or counts a window
begun before it, so the monitor can be turned on in lock while the lanes run.
Windows then run back to back, and each window's count, flags and sum are held
until the next window ends, so the first results are ready about 10.6 µs after
the write. Until a window has ended the count, PHASE and the three flags read
zero, so a count of zero with no_clock clear means that no window has ended
yet. Writing 0x00 turns the monitor off, and its counters and results then
hold their values without a clock. The count saturates at 2,047 rather than wrapping. The transistor
sampler's settled decision offset is 2.9 to 8.9 ps over the three corners
(the run notes, section "Monitor sampler decision offset"), well inside the
100 ps skew that the monitor cases check in both directions.

Results
-------

Every figure below names its source in one of three ways:

* Extracted means the vco's extraction (capacitance only), with every other
  block on its schematic with estimated wire loads.
* Schematic means every block on its schematic with estimated wire loads.
* Model means the Python loop model, with its parameters fitted at the corner
  from block simulations of the extracted vco and the other blocks'
  schematics in the same run.

The command benches read the extraction with its exact parallel devices
merged. Transistors of one model and size with the same gate, bulk and pair
of drain and source become one instance with m and mult set to their count,
and their junction areas and perimeters are averaged, which takes the vco
from 361 transistors to 58. The kit scales its mismatch as
1/sqrt(l·w·mult), so a merged device draws the combined mismatch of the
devices it replaces. The own row vco_merge_agreement holds the merged vco to
the unmerged one. In every bench that loads the phase buffers the lane
samplers are the lane loads described under Ports.

Most figures come from run H below. A figure from another run names that run
or its command where it appears.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - H
     - ``.ci/run`` on a fresh clone of commit ceb50f1 (empty HOME, CI=true,
       8 cores, nothing else running), with the phase buffers released at
       the end of the preset state, the reference gate and the spacing read
       from a settled bias
     - essaline SIGNOFF PASS (spec 35 of 35 items, faults 6 of 6 caught),
       vco SIGNOFF PASS. 31 min 28 s of wall time, 121.7 CPU-minutes (run
       notes, section "Sign-off cost of the run on ceb50f1")
   * - A
     - ``.ci/run`` on a fresh clone of commit 91a03a1 (empty HOME, CI=true,
       8 cores, nothing else running), with the logic on fb divided by two
     - essaline SIGNOFF PASS (spec 34 of 34 items, faults 4 of 4 caught),
       vco SIGNOFF PASS. 68 min 52 s of wall time, 271.6 CPU-minutes, over
       sign-off's 200 on a machine that ran each analog bench 2.8 to 3.8
       times slower than the one of the earlier runs (run notes, section
       "Sign-off cost of the run on 91a03a1")
   * - X
     - ``signoff sim benches/crossings.toml wake_cycle --corner C`` at the
       three corners and the four crossings, on the deck of commit 8941950,
       its figures read by that commit's ``essaline/wake.py`` (extracted vco)
     - every ring node and vring above -0.05 V through both wakes and the
       power-down between them
   * - W
     - ``signoff sim signoff/essaline.toml wake`` at tt, ss_1v71_105c and
       ff_1v89_m40c, and ``signoff sim benches/ring_crossings.toml wake`` at
       the four crossings, on commit 33fe562 (extracted vco)
     - wake_ring_low met at every corner and crossing
   * - B
     - ``make lock-full`` at tt on a fresh clone of commit dd1a5cf
       (extracted vco, one core)
     - locked. 1,534 s of CPU, 25 min 41 s for the whole command
   * - E
     - ``signoff sim signoff/essaline.toml startup --corner C`` at each
       corner and ``signoff sim benches/crossings.toml startup --corner C``
       at each crossing, on commit d70a194 (schematic), design runs
     - row preset_cold_sag met at every corner and crossing
   * - F
     - ``signoff sim signoff/essaline.toml BENCH --corner C`` on commit
       65f35b8, design runs on the working tree, one corner each (extracted
       vco). The spacing bench ran 20 samples at tt and its nominal run at
       every corner
     - phase_spacing 5.14 ps worst at 777 to 814 MHz, no sample over 8 ps
   * - G
     - design runs on commit d715532, one corner each: the powerdown bench at
       each corner with the analog current split by block, and the spacing
       and phase buffer benches at tt
     - powerdown_current met, 9.35 µA at ff and 105 °C

The earlier clean-clone runs on commits 4d45f26 and bd70293, before the
logic's clocking changed, gave every analog figure of run A unchanged and
ended SIGNOFF OPEN with logic_power pending (23 min 34 s and 89.8
CPU-minutes, and 25 min 3 s and 96.2 CPU-minutes).

The faults of run H include cp_reference_diode_wide, a pump fault that the
bandwidth row catches at every corner (1.55 MHz at ss, none above 1.92 MHz).
It runs in CI with the other five and not only in the release check. Four
faults in the logic are aimed at the logic bench, among them the buffers
released with pd and refon tied high, which fail 6 and 4 of its checks.

Jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 14 8 12

   * - Row
     - Limit
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
     - Source
     - Run
     - Status
   * - range_low, band 0 at vctrl = 0.70 V
     - ≤ 400 MHz
     - 327
     - 324
     - 319
     - extracted, ring bench
     - H
     - met
   * - range_high, band 7 at vctrl = 1.20 V
     - ≥ 800 MHz
     - 1275
     - 1015
     - 1554
     - extracted, ring bench
     - H
     - met
   * - band_overlap, smallest of adjacent bands
     - ≥ 5 %
     - 126
     - 86
     - 172
     - extracted, ring bench
     - H
     - met
   * - phase_spacing, worst adjacent error over 20 mismatch samples
     - ≤ 8 ps
     - 6.50
     - not run
     - not run
     - extracted, spacing bench
     - H
     - met
   * - phase_spacing_nominal, worst adjacent error without mismatch (own row)
     - ≤ 1 ps at tt
     - 0.393
     - not run
     - not run
     - extracted, spacing bench
     - H
     - met
   * - lock_typical, locked
     - 1
     - 1
     -
     -
     - extracted, lock bench (both runs)
     - H
     - met
   * - lock_every_corner, locked
     - 1
     - 1
     - 1
     - 1
     - extracted, lock bench (both runs)
     - H
     - met
   * - static_phase_error
     - ±150 ps
     - 1.6
     - 2.0
     - 3.3
     - extracted, settling run
     - H
     - met
   * - reference_spur
     - ≤ -32 dBc
     - -79.7
     - -70.4
     - -70.9
     - extracted, transistor run
     - H
     - met
   * - reference_spur_stretch
     - ≤ -35 dBc
     - -79.7
     - -70.4
     - -70.9
     - extracted, transistor run
     - H
     - stretch, met
   * - power, buffers loaded
     - ≤ 10 mW at tt
     - 6.23
     - 6.00
     - 6.86
     - extracted, transistor run
     - H
     - met (judged at tt)
   * - powerdown_current, worst of -40 and 105 °C, reference running or
       held low (µA)
     - ≤ 10 µA
     - 1.46
     - 3.70
     - 9.64
     - extracted vco at its operating point, other blocks schematic, logic
       leakage from Liberty
     - H
     - met
   * - wake_ring_low, lowest ring node and vring through a wake (own row, V)
     - ≥ -0.2 V
     - -0.040
     - -0.037
     - -0.042
     - extracted vco, other blocks schematic, wake bench
     - H
     - met
   * - bandwidth, open-loop crossover f_BW, nearest a limit over N = 4 to 8
     - 3 to 5 MHz
     - 3.72
     - 3.22
     - 4.51
     - model
     - H
     - met
   * - peaking, worst over N
     - ≤ 2 dB
     - 1.11
     - 1.07
     - 1.30
     - model
     - H
     - met
   * - jitter, 10 kHz to 50 MHz, estimate
     - ≤ 10 ps rms
     - 5.45
     - 5.25
     - 4.64
     - model with simulated noise
     - H
     - met
   * - jitter_stretch, estimate
     - ≤ 7 ps rms
     - 5.45
     - 5.25
     - 4.64
     - model with simulated noise
     - H
     - stretch, met
   * - lock_time from reset release, worst over N
     - ≤ 5 µs
     - 3.04
     - 2.72
     - 3.36
     - model with the RTL's sequence, from a cold filter
     - H
     - met
   * - model_agreement after a 1 % reference step
     - ≤ 20 %
     - 4.17
     - 3.98
     - 3.33
     - model against extracted, agreement bench
     - H
     - met
   * - sampler_sign, wrong signs at ±100 ps
     - 0
     - 0
     - 0
     - 0
     - schematic, sampler bench
     - H
     - met
   * - logic_bench, failed cases
     - 0
     - 0
     -
     -
     - RTL in Verilator around the model
     - H
     - met
   * - monitor_cases, failed cases
     - 0
     - 0
     -
     -
     - RTL in Verilator
     - H
     - met
   * - reset_unknowns, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - H
     - met
   * - flow_route, router violations
     - 0
     - 0
     -
     -
     - OpenROAD flow, sky130hd
     - H
     - met
   * - flow_antenna, antenna violations
     - 0
     - 0
     -
     -
     - OpenROAD flow, sky130hd
     - H
     - met
   * - flow_setup_slow, setup slack, 5 % derate
     - ≥ 0 ns
     - 0.359 ns
     -
     -
     - OpenROAD flow, slow corner
     - H
     - met
   * - flow_hold_slow, hold slack, 5 % derate
     - ≥ 0 ns
     - 0.238 ns
     -
     -
     - OpenROAD flow, slow corner
     - H
     - met
   * - flow_setup_fast, setup slack, 5 % derate
     - ≥ 0 ns
     - 1.037 ns
     -
     -
     - OpenROAD flow, fast corner
     - H
     - met
   * - flow_hold_fast, hold slack, 5 % derate
     - ≥ 0 ns
     - 0.123 ns
     -
     -
     - OpenROAD flow, fast corner
     - H
     - met
   * - vco_start, cycles from the common-mode state, worst band
     - ≥ 3 cycles
     - 10
     - 9
     - 13
     - extracted, start bench (``signoff run signoff/vco.toml``)
     - H
     - met
   * - ring_common_mode_start (own row)
     - ≥ 3 cycles
     - 3
     - 3
     - 3
     - extracted, ringstart bench
     - H
     - met
   * - preset_cold_sag, vctrl from its preset level, cold filter (own row)
     - ≤ 5 mV
     - 0.009
     - 0.37
     - 0.0004
     - schematic, startup bench
     - H
     - met
   * - vco_merge_agreement, merged against unmerged vco (own row)
     - ≤ 0.1 %
     - 0.00003
     - 0.00003
     - 0.00003
     - extracted, merge bench
     - H
     - met
   * - lane_load_charge, lane load against a sampler (own row)
     - ≤ 5 %
     - 2.84
     - 3.14
     - 2.64
     - schematic, lane load bench
     - H
     - met
   * - pfd_net_charge_slow, fb 25 % slow (own row)
     - ≥ 80 % of ideal
     - 91.1
     - 91.2
     - 91.3
     - schematic, charge bench
     - H
     - met
   * - pfd_net_charge_fast, fb 50 % fast (own row)
     - ≥ 80 % of ideal
     - 88.1
     - 88.3
     - 86.8
     - schematic, charge bench
     - H
     - met
   * - logic_power, the logic's power at typical, locked state (own row)
     - ≤ 0.3 mW
     - 0.287
     -
     -
     - routed layout, OpenROAD flow's estimate from a gate-level simulation
       of the routed netlist in lock
     - H
     - met
   * - logic_gate_modes, failed mode cases of the routed logic (own row)
     - 0
     - 0
     -
     -
     - routed netlist at gate level, reference loss and power-down cases,
       woken by a write and by rst_n, around the loop model
     - H
     - met

The logic rows run once, because no process corner bears on a Verilator or
Icarus run, and the flow runs its own slow and fast corners. The logic bench
of run H ran 56 cases, the monitor cases included. The flow's estimate of the
locked state takes its activity from a gate-level simulation of the routed
netlist, closed around the loop model at N = 8 with the monitor on. Its
combinational cells switch in zero time there, so glitch power is left out.
The same state from the RTL's VCD, which reaches a quarter of the pins and
leaves the rest to the timer's propagation, gives 0.353 mW, and the default
activity 2.37 mW at typical (2.73 mW at the highest corner). The power limit
applies at tt alone, and the figures at ss and ff are printed for reference.
The mismatch run of the spacing bench runs at tt only.

Read from a settled bias, the spacing bench's nominal run gives 0.433 ps at
ss and 0.392 ps at ff (design runs on a06f1ca), where the 1 ps line does not
apply. Before, read before the bias had settled, it gave 1.70 and 0.87 ps
(run F, on an earlier phase buffer). Per spacing, ph0-ph1 to ph7-ph0, the 20 samples at tt vary
by 1.79, 2.52, 1.64, 2.33, 2.53, 1.95, 2.24 and 2.08 ps rms (run F), 2.16 ps
over all eight. Run H's samples were not split by spacing, and they are
other draws than run F's, because the bench's deck order changed.

Sign-off judges range_low, range_high, band_overlap and phase_spacing on the
vco, which holds the ring, and the ring and spacing benches ran its
extraction (they print vco_extracted = 1 and vco_devices = 58). It notes the
two stretch rows as met on the schematic because the lock and model benches
also hold blocks that have no layout, although both ran the extracted vco.

Benches
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - ring
     - every band at the two ends of the control window, 0.70 and 1.20 V,
       with the phase buffers, the divider and the lane loads. Each point
       starts from a snapshot of the ring's cycle to find its settled vring,
       and is read in a second run that starts from that vring, so nothing
       kicks the converter's mirror gate
   * - spacing
     - the vco, its phase buffers, the divider and the lane loads at band 4
       and vctrl = 0.918 V, one mismatch draw a run. A short run from the
       snapshot of the settled cycle gives the draw's own ring cycle, which
       is replayed into the draw's buffers alone for 16 cycles, and an
       exponential fitted to their coupled nodes gives the settled bias. The
       whole clock then starts from the ring's state and that bias, and the
       spacings are averaged over three cycles. Each draw prints how far its
       coupled nodes are read from their fitted settled bias
       (``residue_mv``, at most 1.5 mV) and its spacings from theirs
       (``residue_ps``)
   * - lock
     - the specification's two runs. The settling run holds the logic in
       Verilator through d_cosim, every control block on transistors and a
       stand-in for the vco fitted at 11 points: every band at the preset
       level, and the searched band at the preset ±0.12 V and at a first
       guess of its lock point. The transistor run holds the whole loop on
       transistors, started in lock. Two more vco points 20 mV either side
       of the lock point give K_CCO, which sets that start
   * - model
     - block benches at the corner that fit the loop model, then the model.
       The vco runs only at the points that the band search and the lock
       points need, and the ring's impulse sensitivity comes from seven
       charge kicks
   * - agree
     - the model and the whole loop on transistors after a 1 % reference
       step at N = 8, each started in its own lock. The model starts at its
       own lock point for 8 f_REF. The transistors start with vctrl and C1
       at the lock point of their own settled tuning points. Before the step
       each loop must run within 0.05 % of 8 f_REF and the transistors'
       phase must lie within 20 ps of their own lock phase. The record runs
       to twice the model's predicted peak
   * - merge
     - the merged and the unmerged vco at band 5 and VDD/2, with its phase
       buffers as load, compared in frequency and supply current
   * - sampler_load
     - the clock charge per edge of a lane load against a lane sampler, both
       edges with d low and high, on an 800 MHz clock from a kit driver

Other characteristics
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v71_105c
     - ff_1v89_m40c
     - Source, run
   * - band searched at N = 8 (lock bench / model bench)
     - 4 / 5
     - 7 / 7
     - 1 / 2
     - extracted, A
   * - lock declared after reset release (µs)
     - 2.71
     - 2.71
     - 2.71
     - extracted, settling run, A
   * - vctrl in lock at N = 8 (V)
     - 0.918
     - 0.905
     - 0.969
     - extracted, settling run, A
   * - K_CCO at the lock point (GHz/V)
     - 1.38
     - 1.09
     - 1.43
     - extracted, two transistor points, A
   * - ripple at f_REF on vctrl (mV)
     - 0.018
     - 0.065
     - 0.052
     - extracted, transistor run, A
   * - refbuf delay / copy delay in the pfd (ps)
     - 123.8 / 129.9
     - 157.5 / 167.7
     - 106.6 / 115.1
     - extracted, transistor run, A
   * - f_BW at N = 8 / N = 4 (MHz)
     - 3.72 / 3.85
     - 3.22 / 3.80
     - 4.03 / 3.96
     - model, A
   * - vco area
     - 6,716 µm²
     -
     -
     - layout, commit 65f35b8

The extracted vco runs at 0.82 to 0.83 of its schematic at every corner. Band
7 at vctrl = 1.20 V gives 1273 MHz against 1537 MHz at tt, 1002 against
1204 MHz at ss and 1561 against 1905 MHz at ff (``signoff sim
benches/tuning.toml band7 --corner CORNER``, with and without
``--schematic``, on the layout of commit 54841cd, run notes, section "vco
extracted against schematic"). That comparison is on the previous ring. The ring bench of run A, on the
present ring with its 6 µm p-channel input, gives 1275, 1015 and 1554 MHz
there. At ss the loop locks in band 7 with vctrl at 0.905 V.

Whole loop on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

Run B holds every analog block on transistors, with the extracted vco and the
logic's outputs as static levels (band 7 forced, N = 8). Preset is released
at 100 ns, and the reference's first edge comes 2 ns ahead of a divided
edge. The loop slips
one cycle near 0.2 µs and then settles exponentially (see the plots). The lock
bench of run A is set beside it, but that bench holds the present ring and
settles in band 4 at tt, so vctrl, K_CCO and the power differ between the two.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Run B, whole loop
     - Run A, lock bench
   * - locked
     - 1
     - 1
   * - settled after release of preset
     - 1.45 µs
     -
   * - static phase error
     - -9.07 ps, spread 2.93 ps
     - 1.29 ps, spread 0.66 ps (settling run)
   * - ripple at f_REF on vctrl
     - 0.022 mV
     - 0.018 mV
   * - reference spur
     - -74.2 dBc
     - -78.2 dBc
   * - power
     - 7.23 mW
     - 6.23 mW
   * - vctrl in lock
     - 0.849 V (band 7)
     - 0.918 V (band 4)
   * - K_CCO at the lock point
     - 1.81 GHz/V
     - 1.38 GHz/V
   * - refbuf delay / copy delay
     - 110.3 / 119.6 ps
     - 123.8 / 129.9 ps
   * - CPU
     - 1,534 s
     - 332 s

Power by block
~~~~~~~~~~~~~~

The power row is the mean supply current of the whole top on transistors over
the steady cycles of the lock bench's transistor run, times vdd. It includes
the phase buffers driving their lane loads, but not the lane loads' own
supply, nor the logic, whose outputs are static levels in that run. No run
splits the total by block, so the table sets the design budget beside the
nearest figures that a bench measured on its own.

.. list-table::
   :header-rows: 1

   * - Block at tt
     - Budget (mW)
     - Figure (mW)
     - Source, run
   * - ring and vi
     - 3.5
     - 1.94
     - schematic, ring bench points at the 800 MHz lock point in band 2
       (run notes, section "Lock points")
   * - eight phase buffers with loads
     - 3.8
     - 3.57 (0.446 each)
     - schematic, phbuf bench at 800 MHz, commit c8fef87 (run notes,
       section "Phase buffer candidates")
   * - div, pfd, cp, refbuf, startup, sampler
     - 1.2
     - not measured on their own
     -
   * - logic
     - 0.3
     - 0.284 in the locked state (own row logic_power). 0.352 from the
       RTL's VCD and 2.52 with the default activity
     - routed layout, the OpenROAD flow's estimate at typical, from a
       gate-level simulation of the routed ctrl in lock at N = 8 with the
       monitor on, A
   * - total
     - 8.8 (limit 10)
     - 6.23 on transistors, about 6.51 with the logic's 0.284
     - extracted, lock bench transistor run, and the flow's estimate, A

The phase buffers are now within their share of the budget, and the vco well
under its own. The spacing bench, which holds the eight buffers with their
lane loads, the divider and its dummies, drew 3.36 to 3.50 mW from vdd and the
lanes' supply over its 20 mismatch samples at tt (design run on commit
6e725b6), against 4.6 to 5.0 mW with the previous buffer. The ring of commit
1d1fe0b draws 1318 µA at 800 MHz at tt against 1242 µA for the previous
ring, about 0.14 mW more. With the power-down changes to the phase buffers
and the divider, the spacing bench drew 3.70 mW at tt against 3.53 mW before
(design runs on commit d715532 and before it), and its nominal run in run A
drew 3.73 mW.

Jitter by source
~~~~~~~~~~~~~~~~

The integrated jitter is an estimate from simulated sensitivities and device
noise. The ring's noise comes from the impulse sensitivity function, read from
seven small charge kicks in one transient of the loaded vco, and the device
noise from ``.noise`` at the cycle's bias points. The converter, R1, the pump
and the phase buffers come from ``.noise`` at their operating points. The loop
model shapes each source by its own transfer to the output. The figures below
come from the model bench of run A at ss, the corner of the jitter budget,
with the kicks on the extracted vco and the converter's noise from the
schematic vi.

.. list-table::
   :header-rows: 1

   * - Source at ss, 10 kHz to 50 MHz
     - Budget (ps rms)
     - Estimate (ps rms)
   * - ring
     - 4
     - 0.84
   * - vi, with R2 and the PMOS mirror
     - 4.5
     - 3.62
   * - R1 and cp
     - 4
     - 3.69 (R1 3.09, cp 2.03)
   * - div, pfd and refbuf
     - 1
     - 0.25
   * - phase buffers
     - 1
     - 0.30
   * - sum in power (limit 10, stretch 7)
     - 7.4
     - 5.25

The pfd and the divider have no DC trip at which their noise can be read, so
the reference path is taken as four refbuf edges. Only one ring node is
kicked, and the other seven are taken to be alike.

Plots
-----

.. figure:: tuning_curves.png
   :width: 80%

   Tuning curves of the extracted vco at tt, every band over seven control
   voltages from 0.70 to 1.20 V. Made by ``make tuning`` (``signoff sim
   benches/tuning.toml tuning --corner tt``) on the extracted vco of the
   layout of commit 54841cd, with the phase buffers and their loads on the
   schematic.

.. figure:: lock_transient.png
   :width: 80%

   Whole loop on transistors at tt with the extracted vco, vctrl and phase
   error from preset, band 7 forced (run B). Made by ``make lock-full``
   (``signoff sim benches/full.toml lock_full --corner tt``). Preset is
   released at the dashed line. The loop slips one cycle near 0.2 µs and
   then settles exponentially to -9.07 ps at vctrl = 0.849 V.

.. figure:: phase_noise.png
   :width: 80%

   Output phase noise by source at ss, an estimate from simulated
   sensitivities and device noise. Made by ``make phase-noise`` (``signoff
   sim benches/noise.toml phase_noise --corner ss_1v71_105c``), which fits
   the loop with the model bench and runs the reduced noise bench at the
   N = 8 lock point, with the kicks on the extracted vco and the converter's
   noise from the schematic vi. The plot is the run on a fresh clone of
   commit 54ad50c, made before the reduced bench went from 9 kicks to 7. It
   locked in band 7 at vctrl = 0.917 V and gave 5.74 ps rms from 10 kHz to
   50 MHz in all (ring 1.47, vi 3.93, R1 3.24, cp 1.98, reference path 0.19
   and buffers 0.97 ps) on the previous ring and buffer, against 5.25 ps
   from the model bench at ss in run A on the present ones.

.. figure:: vco_layout.png
   :width: 50%

   The drawn vco, 6,716 µm². Made by ``make layout-png`` from the layout of
   ``layout/vco.py`` at commit 65f35b8. It is a drawing, not a simulation. The ring's four
   stage tiles are at the top under the eight phase tracks, the mirror array
   in the middle, and M1 in its deep n-well with R2 at the bottom.

Known limitations
-----------------

Every row is met. The items below are limits of what was simulated, and the
last two are open items.

* The logic's power, 0.287 mW at typical against its 0.3 mW line, comes from
  a simulation of the routed netlist whose combinational cells switch in
  zero time, so it leaves out glitch power. The combinational cells take
  66 µW of it. The RTL's VCD with the timer's propagated activity, which
  overstates the combinational power, gives 0.353 mW. The whole IP comes to
  about 6.52 mW at tt (6.23 mW on transistors in run H).
* The noise bench, the phase buffer bench and the divider bench have not run
  on the present cells. The phase buffer bench ran on the cells of commit
  d715532 at tt only and the divider bench at ss only (run notes, section
  "Power-down and the logic's power").
* Phase spacing is met with mismatch at tt alone. The worst adjacent
  spacing error over 20 mismatch samples, read from a settled bias, is
  6.50 ps against 8 ps, with none over (run H). No mismatch samples were run
  at ss or ff, where the nominal error is 0.433 and 0.392 ps (design runs on
  a06f1ca). At ss the spacing bench's ring run starts from the tt snapshot,
  so a draw there could fail its 1.5 mV settle bound. Seven attempts are
  recorded in the design failures.
* The converter's noise in the jitter estimate comes from the schematic vi,
  and the pfd and divider noise is assumed, not simulated.
* The model, ring, spacing, agreement, merge and lane load benches were not
  run at the crossings of the specification's ranges (slow and cold, fast
  and hot at low supply, passives against transistors). The lock bench met
  every row's limit at the four crossings (run notes, section "Lock bench at
  the crossings"), and the wake bench met its row there (run W). Every
  block's shortest bench ran there, the vco's start benches on its extraction and the other blocks on
  their schematics, and each met its row or its own check (run notes,
  section "Crossings with the extracted vco"). The startup bench from a
  cold filter met its row at every crossing (run E).
* Open: the power-down current counts the logic's leakage on a synthesis of
  the RTL. The routed netlist leaks about 1.25 µA more in the same Liberty
  view (clock tree, hold buffers and resized cells), which would put the
  current at ff and 105 °C near 10.9 µA, over the 10 µA line (run notes,
  section "Reference gate"). It stands on the pending list. The vco's
  2.4 µA of leakage at ff and 105 °C is the largest part of the analog
  share.
* Open: after a reference loss in lock, the lock output rises again for
  about 100 ns when the reference returns, before the sequence restarts
  (tt, control blocks on transistors, logic in d_cosim; run notes, section
  "Power-down entry and reference loss on transistors"). A host that reads
  lock in that window sees a false lock. It stands on the pending list.
