Noise sources of the jitter estimate
====================================

ngspice has no periodic noise analysis, and its devices are silent in a
transient. Every noise figure of Essaline is therefore an estimate from
simulated sensitivities and device noise. The noise bench
(``essaline/noisebench.py``) makes the six sources that the loop model's
``integrated_jitter()`` takes, at one corner and one operating point (band and
vctrl). All of it runs on the schematic with its estimated wire loads.

Ring
----

We follow Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE JSSC 1998, sections III and IV.

The impulse sensitivity function (ISF) comes from one transient of the
loaded ring (``benches/noise_ring.sp``): vi, the ring, the eight phase buffers
with four lane sampler clocks and 50 fF of route on every phase, the divider
on aux0, the dummies on the other aux outputs, and the top's wire loads. vctrl
and the band are held by sources. A PWL current source puts short charge
kicks (2 ps ramps, 4 ps flat) into ring node p0, spaced 5.618 cycles apart so
that they walk through the cycle by the golden ratio. In the full run 15 kicks
carry dq = 0.7 fC (about 1 % of q_max), 6 repeat the phase of the kick before
at half the charge, and 3 carry none.

The phase step of each kick is read from the rising zero crossings of
p0 - p4. The settled crossings between kicks are fitted with one period shared
by every segment, one offset per segment, and the start-up settling (see
below). A kick's step is the jump in offset across it. Then

    Γ(x) = Δφ·q_max/Δq,   q_max = C_node·V_swing

where C_node is read from the voltage step a kick leaves on p0, and V_swing is
p0's peak-to-peak swing. The null kicks give the numerical floor of the
reading, and the half kicks the linearity.

The noise current at p0 comes from the devices whose drain is on p0 (xmn0a,
xms0a and xmp0a in today's ring, picked from ``cells/ring.sp``). Each is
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

* vi with vctrl on a source and the ring current flowing into a source at
  the kick run's mean vring. Its short-circuit output noise is referred to
  vctrl by ngspice's input noise (V²/Hz), so the converter's own pole is
  divided out and the model puts it back.
* R1 in the filter with the pump open. vctrl is held at its DC value through
  a noiseless 1 TΩ resistor and loaded by the converter's gate. Below the
  C2 pole this is 4kT·R1·(C1/(C1 + C2))².
* The pump with up and dn both asserted, fed by its own copy of vi, its
  output held at vctrl. The output current noise (A²/Hz) includes the pump
  mirror's noise and that of vi's diode as it reaches the pump. The model
  scales it by the on-time share t_reset·f_REF.

Reference path and phase buffers
--------------------------------

The edge jitter is the white estimate σ_t = σ_v/slope, taken one stage at a
time. ``benches/noise_stages.sp`` has an instance of refbuf or phbuf for each
stage, with the node ahead of the stage held by a source. A DC sweep finds the
stage's trip, taken where its output sits at the next stage's trip (mid-rail
for the last stage). ``.noise`` there gives the output noise, integrated from
1 kHz to 10 GHz, and the slope is that of the same node at that level in a
transient: the refbuf edge in ``benches/noise_blocks.sp`` (100 ps edges
through 200 Ω) and phbuf 0 in the kick run before the first kick. The stages
add in power.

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
gives 800 MHz from three points of the ring bench. ``make phase-noise`` fits
the loop at ss with the model bench, runs the reduced bench (9 kicks, no half
kicks, one null) at the N = 8 lock point, and writes ``doc/phase_noise.png``.
The model bench calls ``noisebench.sources(corner, band, vctrl,
reduced=True)`` itself.
