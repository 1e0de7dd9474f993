Noise sources of the jitter estimate
====================================

ngspice has no periodic noise analysis, and its devices are silent in a
transient. Every noise figure of Essaline is therefore an estimate from
simulated sensitivities and device noise. The noise bench
(``essaline/noisebench.py``) makes the six sources that the loop model's
``integrated_jitter()`` takes, at one corner and one operating point (band and
vctrl). The kicks run on the vco as the netlist gives it, which in sign-off is
the drawn block's extraction. Two parts stay on the schematic, because
``.noise`` must name the devices or sense a current inside the block: the ring
devices on the kicked node, held at the kicked run's voltages, and the
converter (the vi subcircuit of ``cells/vi.sp``) for its noise at vctrl. The
other blocks are schematics with their estimated wire loads.

Ring
----

We follow Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE JSSC 1998, sections III and IV.

The impulse sensitivity function (ISF) comes from one transient of the
loaded vco (``benches/noise_ring.sp``, with the KLU solver): the vco, the
eight phase buffers with four lane sampler loads (the sampler's clock-charge
dummy) and 50 fF of route on every phase, the divider on aux0, the dummies on
the other aux outputs, an idle pump on ipump, and the top's wire loads. vctrl
and the band are held by sources. A PWL current source puts short charge
kicks (2 ps ramps, 4 ps flat) into ring node p0, spaced 5.618 cycles apart so
that they walk through the cycle by the golden ratio. In the full run 15 kicks
carry dq = 0.7 fC (about 1 % of q_max), 6 repeat the phase of the kick before
at half the charge, and 3 carry none. The reduced run has 7 kicks: 6 full
ones and one null, with no half kicks.

The phase step of each kick is read from the rising zero crossings of
p0 - p4. The settled crossings between kicks are fitted with one period shared
by every segment, one offset per segment, and the start-up settling (see
below). A kick's step is the jump in offset across it. Then

    Γ(x) = Δφ·q_max/Δq,   q_max = C_node·V_swing

where C_node is read from the voltage step a kick leaves on p0, and V_swing is
p0's peak-to-peak swing. The null kicks give the numerical floor of the
reading, and the half kicks the linearity.

The noise current at p0 comes from the devices whose drain or source is on
p0, picked from the ring subcircuit of ``cells/ring.sp``. In the present
ring these are the primary and secondary inputs, the p-channel input and the
load (xmn0a, xms0a, xmu0a and xmp0a), so the p-channel input's noise is
counted with the rest. Each is
copied into ``benches/noise_pins.sp`` with every terminal held by a source at
the transient's voltages, at 16 points of one clean cycle, and its drain
current noise is read through its own source. This gives i_n²(x, f), white
and flicker, with the noise modulation α(x) built in.

The ring's single-sideband noise sums, for each device,

    L(Δf) = [ ⟨g·i_n(x, Δf)⟩² + ⟨g²·i_n²(x, f_osc)⟩ − ⟨g·i_n(x, f_osc)⟩² ] / (8π²·Δf²)

with g = Δφ/Δq the sensitivity in rad/C and ⟨⟩ the mean over the cycle. The
first term is the noise at the offset itself, flicker included, reaching the
phase through the mean of the effective ISF (c0/2 in the paper's notation).
The rest is the white noise near the harmonics. For a white source with no
modulation it reduces to Γ_rms²·(i_n²/Δf)/(8π²·q_max²·Δf²). The eight ring
nodes are alike by symmetry (p[k] and p[k+4] are one stage's pair, and the
stages are equal), so the sum over devices is multiplied by 8. This is a
stated assumption: only p0 is kicked.

Converter, R1 and pump
----------------------

``benches/noise_blocks.sp`` holds each block at the operating point:

* The schematic's vi, renamed noise_vi in the deck, with vctrl on a source
  and the ring current flowing into a source at the kick run's mean vring
  (``v(xvco.vring)``). Its short-circuit output noise is referred to
  vctrl by ngspice's input noise (V²/Hz), so the converter's own pole is
  divided out and the model puts it back.
* R1 in the filter with the pump open. vctrl is held at its DC value through
  a noiseless 1 TΩ resistor and loaded by a vco. Below the
  C2 pole this is 4kT·R1·(C1/(C1 + C2))².
* The pump with up and dn both asserted, fed by the ipump of a vco of its
  own, its output held at vctrl. The output current noise (A²/Hz) includes
  the pump mirror's noise and that of the converter's diode as it reaches
  the pump. The model
  scales it by the on-time share t_reset·f_REF.

Reference path and phase buffers
--------------------------------

The edge jitter is the white estimate σ_t = σ_v/slope, taken one stage at a
time. ``benches/noise_stages.sp`` has an instance of refbuf or phbuf for each
stage, with the node ahead of the stage held by a source. A DC sweep finds the
stage's trip, taken where its output sits at the next stage's trip (mid-rail
for the last stage). Each stage is swept first over its whole range at ten
times the fine step, and then at the fine step (2 mV, or 0.5 mV for the first
phbuf stage) across the coarse step that crosses and one coarse step either
side. The fine sweeps go back along each chain from its last stage, because a
stage's level is the trip of the stage after it. A trip outside its fine sweep
fails the bench. ``.noise`` at the trip gives the output noise, integrated from
1 kHz to 10 GHz, and the slope is that of the same node at that level in a
transient: the refbuf edge in ``benches/noise_blocks.sp`` (100 ps edges
through 200 Ω) and phbuf 0 in the kick run before the first kick. The stages
add in power.

The phase buffer's stages are a to b, b to c and c to out. Its first stage is
held at the coupled node a, so the noise of the feedback resistor that biases
a is left out. That noise is about 0.17 mV rms in all, mostly below 12 MHz.
The first stage is swept over the whole supply, because its trip at ff lies
outside a narrower window.

Holding the stage's input removes the gained-up noise of the stages before
it, which held a whole two-inverter refbuf at its DC trip and gave 1.5 ps at
tt. A single stage held at its trip still has its DC gain, so this remains an
upper-side estimate. The refbuf and phbuf loads are capacitors in this deck
(38 fF and 68 fF), because the TSPC gates they stand for stall the operating
point at mid-rail.

The pfd's TSPC stages and the divider have no DC trip to hold. The reference
path is taken as four refbuf edges (refbuf, its copy in the pfd, the pfd and
the divider), that is twice the refbuf figure. This is an assumption, not a
simulation.

Running
-------

``make noise CORNER=...`` runs the full bench at band 7, at the vctrl that
gives 800 MHz, interpolated between the vco's frequencies at 0.70, 0.95 and
1.20 V (from the model bench's vco deck). ``make phase-noise`` fits the loop
at ss with the model bench's block fits, runs the reduced bench at the N = 8
lock point, and writes ``doc/phase_noise.png``. The model bench runs the
reduced bench itself (``noisebench.estimate(corner, band, vctrl,
reduced=True)``) and prints a few of its figures with the prefix ``noise_``.

The plot in the repository comes from a run on a fresh clone of commit
54ad50c, before the reduced bench went from 9 kicks to 7 and before the model
bench's vco table was cut to the points near the preset.

Results
-------

Every value below is an estimate from simulated sensitivities and device
noise.

The full bench ran at band 7 at tt and ss (``make noise CORNER=tt`` and
``CORNER=ss_1v71_105c``) on 20 December 2026, with the bench recorded in
commit 7cff800: the converter and the ring as separate schematic cells
(before they became the one vco block) with their wire loads, whole lane
samplers as loads, the default solver and a single fine sweep per stage. No
later full run is recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - vctrl, free-running frequency
     - 0.967 V, 806.5 MHz
     - 1.197 V, 799.3 MHz
   * - C_node (from the flat-top kicks), V_swing
     - 52.5 fF, 1.34 V
     - 54.8 fF, 1.51 V
   * - q_max
     - 70.6 fC
     - 82.5 fC
   * - Γ_rms, Γ mean (c0 = 2 × mean)
     - 0.632, 0.431 (c0 = 0.862)
     - 0.459, 0.253 (c0 = 0.506)
   * - null-kick floor, linearity of the half kicks
     - 0.095 mrad, 3.2 %
     - 0.13 mrad, 8.7 %
   * - ring L(100 kHz), L(1 MHz)
     - -75.5, -99.8 dBc/Hz
     - -76.1, -103.1 dBc/Hz
   * - vi at vctrl, 100 kHz and 1 MHz
     - 1.32e-15, 4.01e-16 V²/Hz
     - 1.79e-15, 6.28e-16 V²/Hz
   * - R1 at vctrl, 100 kHz and 1 MHz
     - 2.44e-16, 2.42e-16 V²/Hz
     - 3.52e-16, 3.48e-16 V²/Hz
   * - pump, both sources on, 100 kHz and 1 MHz
     - 5.49e-23, 1.66e-23 A²/Hz
     - 6.95e-23, 2.19e-23 A²/Hz
   * - refbuf edge, reference path (twice refbuf)
     - 157 fs, 314 fs
     - 254 fs, 508 fs
   * - phbuf edge
     - 474 fs
     - 746 fs
   * - kick run time reported by ngspice, bench CPU after the operating point
     - 975 s, 748 s
     - 901 s, 611 s

At both corners the ring's ISF has a large mean. A positive kick into p0
advances the phase at almost every point of the cycle, because the added
charge also lifts the ring's common mode (vring), which speeds every stage.
The flicker noise of the ring devices therefore reaches the output through c0,
and L falls by 24 dB (tt) and 27 dB (ss) from 100 kHz to 1 MHz. The PMOS load
(xmp0a) and the short-channel NMOS (xmn0a, xms0a) share the flicker part.
The linearity is the worst half kick against the ISF interpolated at its
phase, as a share of the full kicks' rms step. At tt it uses the four half
kicks with a full kick within 0.35 rad on either side. The ss run was made
before that limit was added and uses all six.

The reduced bench ran inside the model bench at each corner on the working
tree, not on a clean clone, with the vco from its extraction (parallel
devices merged) and the lane-load dummy. It ran in the band searched at
N = 8, at that band's lock point. The jitter is the model's, integrated from
10 kHz to 50 MHz at 800 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, vctrl
     - 5, 0.899 V
     - 7, 0.917 V
     - 2, 0.943 V
   * - Γ_rms (6 full kicks)
     - 0.539
     - 0.572
     - 0.702
   * - jitter from ring, vi, R1, cp
     - 1.11, 3.93, 3.30, 1.87 ps
     - 1.42, 3.93, 3.23, 1.97 ps
     - 1.58, 3.33, 2.80, 1.62 ps
   * - jitter from reference path, phase buffers
     - 0.13, 0.55 ps
     - 0.19, 0.97 ps
     - 0.09, 0.34 ps
   * - jitter in all
     - 5.60 ps
     - 5.72 ps
     - 4.91 ps
   * - ``noise_cpu_s``
     - 50 s
     - 49 s
     - 106 s

Limits of the estimate
----------------------

* Only p0 is kicked, and the other seven nodes are taken to be alike.
* The device noise is read with vring held, so the ring's own noise does not
  move vring. The converter's noise at vring is the vi source.
* The kicks are 5.6 cycles apart. The settling fit takes out the start-up,
  but any slower tail of a kick (through vring and the mirror gate) is only
  partly counted.
* The half kicks repeat a phase instead of stepping on, and the true period
  differs from the 800 MHz guess, so the 15 full kicks leave gaps in the
  cycle (1.25 rad at most at tt, 0.76 rad at ss in the full runs). Γ_rms, c0
  and L all use the ISF interpolated across those gaps. The reduced bench has
  only 6 full kicks, so it leans on that interpolation more.
* The edge estimates hold each stage at its DC trip, where it has its full
  small-signal gain, so they are on the high side. The pfd and divider are
  not simulated (four refbuf edges are assumed).
