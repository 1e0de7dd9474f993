# Essaline

Essaline is a self-biased ring PLL for SKY130. From a 100 MHz reference it makes
an eight-phase receive clock of 400 to 800 MHz that four serial lanes share. It
runs from one 1.8 V supply (1.71 to 1.89 V) at junction temperatures from -40 to
105 °C.

The loop follows the self-biased technique with a source-degenerated V-I
converter in place of an op-amp (Zhang et al., "Compact 0.3-to-1.125 GHz
self-biased phase-locked loop for system-on-chip clock generation in 0.18 µm
CMOS", section 2.1). The control voltage sets a current I_ctrl through M1 and
R2. A PMOS mirror copies it into the ring, scaled by the band code, and into the
charge pump at A = 1/8. Because the pump follows I_ctrl and not the ring current,
the crossover f_BW = (A/2π)(R1/R2) f_REF (G_m R2) ε does not depend on N or on
the band. R1 and R2 are built from the same 4 kohm units, so their ratio tracks
over process.

```
 ref ─► refbuf ─refi─► pfd ─up,dn─► cp ──┬── vctrl ─► vi ──ipump──────────────► cp
                        ▲ (refbuf copy)   │   lpf       └──iring (band[2:0])──► ring ─p[7:0]─► phbuf ×8 ─► ph[7:0]
                        │                 └── startup                                          │ aux (phbuf 0)
                        └─────── fb ◄── div (N = 4..8) ◄──────────────────────────────────────┘
                                 monitor sampler: refi samples fbi ─► q
```

## Blocks

Every block is a hand-written SPICE subcircuit in `cells/`, on kit devices,
with junction areas on every transistor and an estimated wire load on every
net. `cells/essaline.sp` connects them.

| Cell | What it is |
|---|---|
| vi | M1 (nfet_01v8, 40/0.5 µm, deep n-well, body on source) with R2 = 4 kohm, a low-Vt PMOS diode of eight 3/1 µm units, the ring mirror (base 8 I_ctrl, band segments I_ctrl, 2 I_ctrl, 4 I_ctrl) and the pump mirror (I_ctrl/8) |
| ring | four current-fed dual-delay-path differential stages, low-Vt NMOS inputs (primary 6 µm, secondary 3 µm) and cross-coupled low-Vt PMOS loads in a well on vring |
| phbuf | PMOS-input differential pair with mirror load, then inverters to the phase output and a small aux output |
| div | TSPC divider, N = 4 to 8, with fb retimed so its delay does not depend on N |
| div_dummy | the clock devices of div, loading the seven unused aux outputs equally |
| refbuf | reference input buffer, an inverter pair |
| pfd | a refbuf copy on fb with a matching dummy load, then the phase-frequency detector with about 190 ps of reset delay |
| cp | current-steering pump with a dump node held at vctrl by a follower, and half-size dummy switches |
| lpf | R1 = 16 kohm (four R2 units), C1 = 20 pF, C2 = 0.8 pF, on cap_mim_m3_1 |
| startup | two low-Vt PMOS diodes and a transmission gate that hold vctrl at VDD/2 during preset |
| sampler | TSPC flip-flop, used as lane sampler load and as the monitor's phase sampler |

The control logic, the loop model, the monitor and the layout are not built
yet. Until the logic exists, the band code, N, preset and the pump enable are
static levels in the benches.

## Results

The loop locks at 800 MHz (N = 8) on the schematic at tt and ff. At ss the
ring is too slow: its top band reaches 800 MHz only at the top of the control
window, and the loop does not pull in. Every figure below is from the schematic
(no layout exists yet). Unless a row says otherwise it comes from the
sign-off run of `signoff/essaline.toml` of 20 December 2026 (SIGNOFF OPEN, 16
minutes on 8 cores), whose lock bench runs the specification's two-run form
(see `doc/run_notes.rst`): the settling run with a fitted oscillator, and ten
reference cycles on transistors alone.

| Figure | tt | ss_1v71_105c | ff_1v89_m40c | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 0 | 1 | 1 (at tt) | both runs |
| static phase error (ps) | 18.8 | not locked | 0.3 | within ±150 | settling run |
| reference spur (dBc) | -85.5 | not locked | -98.0 | -32 | settling run |
| ripple at f_REF on vctrl (mV) | 0.0072 | not locked | 0.0013 | | settling run |
| K_CCO at the locked vctrl (GHz/V) | 1.47 | 1.29 | 1.94 | | ring fit |
| settling time after release (µs) | 1.67 | not locked | 1.24 | | settling run |
| power, buffers loaded (mW) | 6.31 | 4.53 | 6.90 | 10 (at tt) | transistor run |
| refbuf / copy delay (ps) | 108.1 / 116.5 | 134.1 / 155.0 | 87.0 / 87.3 | | transistor run |
| monitor sampler, wrong signs | 0 | 0 | 0 | 0 | sampler bench |
| ring start from the common-mode state (cycles) | 3 | 3 | 3 | 3 (own row) | ringstart bench |

The whole loop on transistors alone, from preset band 7 with the reference 2 ns
ahead of the divided clock, was run at tt with `make lock-full` on 20 December 2026:

| Figure | Value |
|---|---|
| locked (last 20 cycles: every divided period within 0.1 %, phase error spread 12.9 ps) | 1 |
| static phase error (ps) | 10.7 |
| settling time after release (µs) | 1.69 |
| reference spur (dBc), from 0.064 mV of ripple and K_CCO = 1.47 GHz/V | -66.5 |
| power, buffers loaded (mW) | 6.32 |
| refbuf / copy delay (ps) | 108.0 / 116.5 |
| accepted time points / CPU time | 103,080 / 3,848 s |

The lock transient of that run is `doc/lock_transient.png`. The rows that are not
met yet, and every part of the specification not built yet, are listed with
their reasons in `signoff/pending`.

## Running it

The project needs the machine's ngspice, the sign-off command `signoff` and
Python 3.11 with the packages in `requirements.txt`. `signoff` is the project's
sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
every failed check is on the pending list in `signoff/pending`, which the test
command prints.

Two commands set up a fresh machine. The first runs the main job, the whole
loop on transistors at tt from preset, and writes `doc/lock_transient.png`
(about 70 minutes on one core):

    python3 -m pip install -r requirements.txt && make lock-full

The second passes the tests, the unit tests and then `signoff run` on every
configuration in `signoff/`:

    python3 -m pip install -r requirements.txt && make test

`make lock`, `make sampler` and `make ringstart` run one bench at tt
(`CORNER=ss_1v71_105c` for another corner).
