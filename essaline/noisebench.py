"""Noise sources of the jitter estimate: the ring from its impulse sensitivity, the blocks from .noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate from simulated sensitivities
and device noise (Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators", IEEE JSSC 1998, sections III and IV).

The kicks run on the vco as the netlist gives it, which in sign-off is its
flat extraction. Two parts stay on the schematic, because .noise must name
the devices or sense a current inside the block: the ring devices on the
kicked node, pinned at the bias points of the kicked run, and the
converter (the vi subcircuit of cells/vi.sp) for its noise at vctrl.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from essaline import loopfit, measure, rawfile, spice
from essaline.spice import BenchError, compose

RING_DECK = Path("benches/noise_ring.sp")
PINS_DECK = Path("benches/noise_pins.sp")
BLOCKS_DECK = Path("benches/noise_blocks.sp")
STAGES_DECK = Path("benches/noise_stages.sp")
RING_CELL = Path("cells/ring.sp")
VI_CELL = Path("cells/vi.sp")
CONVERTER_NAME = "noise_vi"

RING_NODES = ("p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7")
KICKED = "p0"
TARGET = 800e6

# kick run
FIT_START = 8e-9
WARM_UP = 15e-9
RISE = 2e-12
FLAT = 4e-12
DQ = 0.7e-15
SETTLE_CYCLES = 1.5
GOLDEN = (math.sqrt(5) - 1) / 2

# After the start the converter's mirror gate settles with its own pole
# (about 5 ns), and the period creeps by up to 0.5 ps a cycle when the kicks
# begin. The fit takes it out as one exponential, with the time constant
# picked from this list (0 leaves it out).
SETTLING_TAU = (0.0,) + tuple(np.geomspace(1e-9, 20e-9, 25))
FULL = {"kicks": 24, "spacing": 5, "halves": True}
REDUCED = {"kicks": 7, "spacing": 5, "halves": False}
STEPS_PER_CYCLE = 200
FLAT_SLOPE = 1e9

# noise grids
BIAS_POINTS = 16
SPECTRUM = (1e3, 10e9, 5)
BLOCK_SPECTRUM = (1e3, 100e6, 5)
EDGE_BAND = (1e3, 10e9)
SWEEP_COARSE = 10
REPORT_F = (100e3, 1e6)

# loop block noise: (name, output, input source)
LOOP_NOISE = (("vi", "svi", "vc"), ("r1", "vctrl_r1", "vr1"), ("cp", "scp", "vc"))

# edge stages: (held source, output node, output direction on the clock's rising edge)
EDGE_STAGES = {
    "refbuf": (("vin_rb1", "xrb1.mid", "fall"), ("vin_rb2", "refi_rb2", "rise")),
    "phbuf": (("vin_pa", "xpa.b", "rise"), ("vin_pb", "xpb.c", "fall"), ("vin_pc", "out_pc", "rise")),
}
REFBUF_EDGE = ("xrefbuf_tr.mid", "refi_tr")
PHBUF_EDGE = ("xclock.xph0.b", "xclock.xph0.c", "ph0")


# decks



# kick schedule

def kick_schedule(count, spacing, period, dq=DQ, start=WARM_UP, halves=True):
    """Kick start times and charges.

    Kicks are spacing + GOLDEN cycles apart, so they step through the cycle by
    the golden ratio and spread evenly for any period near the guess. With
    halves, every fourth kick comes a whole number of cycles after the one
    before, at the same phase and half the charge, for the linearity check.
    Every eighth carries no charge and shows the numerical floor of the phase
    reading.
    """
    times, charges = [], []
    moment = start
    for index in range(count):
        half = halves and index % 4 == 3
        if index > 0:
            moment += (spacing + (0 if half else GOLDEN)) * period
        if half:
            charge = dq / 2
        else:
            charge = 0.0 if index % 8 == 5 else dq
        times.append(moment)
        charges.append(charge)
    return np.array(times), np.array(charges)


def kick_source(times, charges, node=KICKED):
    """A PWL current source into node with one trapezoid pulse of the given charge at each time."""
    width = FLAT + RISE
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / width
        points.append(f"{start:.6e} 0 {start + RISE:.6e} {current:.6e} "
                      f"{start + RISE + FLAT:.6e} {current:.6e} {start + 2 * RISE + FLAT:.6e} 0")
    return f"ikick 0 {node} pwl({' '.join(points)})"


def kick_centres(times):
    return np.asarray(times, dtype=float) + RISE + FLAT / 2


# phase reading

def kick_shifts(crossings, centres, period_guess, settle=SETTLE_CYCLES, start=FIT_START):
    """Phase of each kick in the cycle and the phase step it caused.

    crossings are the rising zero crossings of the output, centres the kick
    times. The crossings between two kicks, once settle cycles have passed,
    lie on lines t = a_s + T k with one period T shared by every segment and
    k the global crossing count. The start-up settling is shared too, as a
    slow drift (k^2) and one decaying exponential whose time constant is the
    one of SETTLING_TAU that fits best. A kick's step is the jump in a_s
    across it, dphi = -2 pi (a_after - a_before)/T, so a kick that brings the
    crossings earlier advances the phase. Its phase x in [0, 2 pi) is taken
    from the line before it, with x = 0 at a rising crossing.

    Returns period (s), x (rad), dphi (rad), the fit residual (s rms) and the
    time constant picked (s).
    """
    crossings = _ascending("crossings", crossings)
    centres = _ascending("kick times", centres)
    period_guess = measure.positive("period guess", period_guess)
    if len(centres) < 1:
        raise measure.MeasureError("no kicks")
    steps = np.diff(crossings)
    if np.any(steps > 1.5 * period_guess) or np.any(steps < 0.5 * period_guess):
        raise measure.MeasureError("the crossings skip or repeat a cycle, the period guess is off "
                                   "or the ring stalled")

    segment = np.searchsorted(centres, crossings)
    begin = np.concatenate(([start], centres + settle * period_guess))
    usable = crossings > begin[segment]
    segments = len(centres) + 1
    count = np.bincount(segment[usable], minlength=segments)
    if np.any(count < 3):
        short = int(np.flatnonzero(count < 3)[0])
        raise measure.MeasureError(f"segment {short} has {count[short]} settled crossings, "
                                   "at least 3 are needed")

    k = np.arange(len(crossings))[usable]
    times = crossings[usable]
    span = (k - k.mean()) / max(np.ptp(k), 1)
    best = None
    for tau in SETTLING_TAU:
        design = np.zeros((len(k), segments + 3))
        design[np.arange(len(k)), segment[usable]] = 1.0
        design[:, segments] = k
        design[:, segments + 1] = span ** 2
        if tau > 0:
            design[:, segments + 2] = np.exp(-(times - times[0]) / tau) * period_guess
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        residual = float(np.sqrt(np.mean((times - design @ solution) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    residual, tau, solution = best
    offsets, period = solution[:segments], solution[segments]
    if not 0.7 * period_guess < period < 1.3 * period_guess:
        raise measure.MeasureError(f"fitted period {period:.4g} s is far from the guess {period_guess:.4g} s")

    dphi = -2 * math.pi * np.diff(offsets) / period
    x = 2 * math.pi * np.mod((centres - offsets[:-1]) / period, 1.0)
    return {"period": float(period), "x": x, "dphi": dphi, "residual": residual, "tau": float(tau)}


def node_charge(t, v, centres, charges, period):
    """Node capacitance from the step each kick leaves on the node, and the node's swing.

    The step is read a pulse width after the kick's end against the same
    point one period earlier. Only kicks that land where the node is flat
    (under FLAT_SLOPE) and in the upper half of its swing are used. On a
    slope the kick's own phase shift adds to the step, and at the low level
    the conducting NMOS takes much of the charge back within the pulse.
    Returns (capacitance, swing, kicks used); every charged kick is used when
    none lands on the flat top.
    """
    t = measure.samples("t", t)
    v = measure.matching("node", v, t)
    clean = (t < centres[0] - 0.1 * period) & (t > centres[0] - 3 * period)
    if not np.any(clean):
        raise measure.MeasureError("no record before the first kick")
    low, high = float(np.min(v[clean])), float(np.max(v[clean]))
    flat, every = [], []
    for centre, charge in zip(centres, charges):
        if charge <= 0:
            continue
        after = centre + FLAT / 2 + RISE + 2e-12
        before = after - period
        step = np.interp(after, t, v) - np.interp(before, t, v)
        slope = (np.interp(before + 1e-12, t, v) - np.interp(before - 1e-12, t, v)) / 2e-12
        every.append(charge / step)
        if abs(slope) < FLAT_SLOPE and np.interp(before, t, v) > (low + high) / 2:
            flat.append(charge / step)
    if not every:
        raise measure.MeasureError("no charged kick to read the node capacitance from")
    used = flat or every
    capacitance = float(np.median(used))
    if capacitance <= 0:
        raise measure.MeasureError("the kicks lowered the node, the kick source is reversed")
    return capacitance, high - low, len(flat)


def linearity(x, dphi, charges, dq, reach=0.35):
    """Worst |2 dphi_half - dphi_full(x)| over the half kicks, as a share of the full kicks' rms step.

    dphi_full(x) is interpolated from the full kicks at the half kick's own
    phase, because a half kick lands a whole guessed period after its partner
    and the true period differs. Only half kicks with a full kick within
    reach (rad) on either side are used, so that a steep part of the ISF is
    not mistaken for nonlinearity. Returns (worst share, half kicks used),
    with NaN when none is usable.
    """
    full = charges == dq
    half = charges == dq / 2
    order = np.argsort(x[full])
    sorted_x = x[full][order]
    grid, values = periodic_grid(x[full], dphi[full])
    rms = math.sqrt(np.mean(values ** 2))
    worst, used = math.nan, 0
    for index in np.flatnonzero(half):
        above = np.searchsorted(sorted_x, x[index])
        lower = sorted_x[above - 1] if above > 0 else sorted_x[-1] - 2 * math.pi
        upper = sorted_x[above] if above < len(sorted_x) else sorted_x[0] + 2 * math.pi
        if x[index] - lower > reach or upper - x[index] > reach:
            continue
        expected = np.interp(x[index], grid, values, period=2 * math.pi)
        share = abs(2 * dphi[index] - expected) / rms
        worst = share if used == 0 else max(worst, share)
        used += 1
    return worst, used


# impulse sensitivity

def periodic_grid(x, y, points=720):
    """Samples y(x) on [0, 2 pi), x in any order, linear between them and wrapped at 2 pi."""
    x = np.mod(np.asarray(x, dtype=float), 2 * math.pi)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 4:
        raise measure.MeasureError("at least four ISF samples are needed")
    order = np.argsort(x)
    x, y = x[order], y[order]
    grid = np.arange(points) * 2 * math.pi / points
    wrapped_x = np.concatenate((x[-1:] - 2 * math.pi, x, x[:1] + 2 * math.pi))
    wrapped_y = np.concatenate((y[-1:], y, y[:1]))
    return grid, np.interp(grid, wrapped_x, wrapped_y)


def isf_figures(x, gamma):
    """rms and mean of the ISF over the cycle (the mean is c0/2 in the paper's notation)."""
    _, values = periodic_grid(x, gamma)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def white_phase_noise(gamma_rms, si, q_max, offset):
    """L(df) = Gamma_rms^2 (i_n^2/df) / (8 pi^2 q_max^2 df^2), linear, for a white current source."""
    offset = np.asarray(offset, dtype=float)
    return gamma_rms ** 2 * si / (8 * math.pi ** 2 * q_max ** 2 * offset ** 2)


def ring_phase_noise(x, sensitivity, bias_x, spectra, f, f_osc, nodes=len(RING_NODES)):
    """Single-sideband L(f), linear, of a ring whose nodes all look like the kicked one.

    sensitivity is dphi/dq (rad/C) at the kick phases x. spectra maps each
    device to an array (bias point, frequency) of its short-circuit noise
    current at the node (A^2/Hz) on the grid f, at the phases bias_x. For
    each device the noise at the offset comes through the mean of the
    effective ISF (Gamma alpha), and the white noise near the harmonics
    through the rest of its power. The sum over devices is multiplied by the
    number of like nodes. Returns (L total, {device: L}).
    """
    f = _ascending("frequencies", f)
    grid, g = periodic_grid(x, sensitivity)
    high = int(np.argmin(np.abs(np.log(f / f_osc))))
    parts = {}
    for device, values in spectra.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (len(bias_x), len(f)) or np.any(values < 0) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"device {device} has a garbled spectrum")
        root = np.array([periodic_grid(bias_x, np.sqrt(values[:, j]))[1] for j in range(len(f))])
        baseband = np.mean(g * root, axis=1) ** 2
        white = np.mean(g ** 2 * root[high] ** 2) - np.mean(g * root[high]) ** 2
        parts[device] = nodes * (baseband + white) / (8 * math.pi ** 2 * f ** 2)
    total = sum(parts.values())
    return total, parts


def bias_points(t, waves, period, before, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole cycle that ends before `before`.

    waves maps node names to records on t. The cycle starts at a rising
    crossing of p0 - p4 so that the phases line up with the kick phases.
    """
    t = measure.samples("t", t)
    difference = measure.matching("p0", waves["p0"], t) - measure.matching("p4", waves["p4"], t)
    edges = measure.rising_edges(t, difference, 0.0)
    edges = edges[edges < before - period]
    if len(edges) < 1:
        raise measure.MeasureError("no whole cycle before the first kick")
    start = edges[-1]
    phases = np.arange(count) * 2 * math.pi / count
    at = start + phases / (2 * math.pi) * period
    return phases, {node: np.interp(at, t, measure.matching(node, wave, t)) for node, wave in waves.items()}


# ngspice noise records

def read_spectrum(path):
    """Frequency (Hz) and density of a wrdata noise record in V/sqrt(Hz), returned squared."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"noise record {path} is missing or garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < 2:
        raise BenchError(f"noise record {path} has {data.shape[1]} columns and {len(data)} rows, "
                         "not a frequency and a density")
    f, density = data[:, 0], data[:, 1]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(density < 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"noise record {path} is not an ascending spectrum of positive densities")
    return f, density ** 2


def edge_jitter(density, f, slope):
    """rms edge jitter (s) from a node's voltage noise (V^2/Hz on f) and its slope at the crossing (V/s)."""
    f = _ascending("frequencies", f)
    density = measure.matching("density", density, f)
    slope = abs(float(slope))
    if slope <= 0 or not math.isfinite(slope):
        raise measure.MeasureError("the crossing slope must be a finite number other than zero")
    variance = np.sum((density[1:] + density[:-1]) / 2 * np.diff(f))
    return math.sqrt(variance) / slope


# ring devices

def node_devices(cell=RING_CELL, node=KICKED):
    """Instance lines of the ring devices whose drain or source is node, from the cell file.

    Returns [(name, terminal lines)] where each entry is the device line with
    the node's terminal renamed, so that the bench can pin it on a source of
    its own and read that device's noise current alone.
    """
    try:
        lines = Path(cell).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"ring cell {cell} is missing: {error}") from None
    ports, devices, inside = None, [], False
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "ring":
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x") and len(fields) > 5 \
                and fields[5].startswith("sky130_fd_pr__") and node in (fields[1], fields[3]):
            devices.append(fields)
    if ports is None or not devices:
        raise BenchError(f"{cell} has no ring subcircuit with devices on {node}")
    result = []
    for index, fields in enumerate(devices):
        renamed = [f"pin{index}" if name == node and position in (1, 3) else name
                   for position, name in enumerate(fields)]
        renamed = [("0" if name == ports[-1] else name) if 1 <= position <= 4 else name
                   for position, name in enumerate(renamed)]
        result.append((fields[0], " ".join(renamed)))
    return result


# running

def operating_point(corner, band=None, vctrl=None):
    """band and vctrl of the run, band 7 and its 800 MHz point from the vco at three voltages unless given."""
    band = 7 if band is None else int(band)
    if vctrl is None:
        window = (0.70, 0.95, 1.20)
        f = loopfit.tuning(corner, [band], window)[band]["f"]
        if not np.all(np.diff(f) > 0) or not f[0] <= TARGET <= f[-1]:
            raise BenchError(f"band {band} does not reach {TARGET / 1e6:.0f} MHz inside the window "
                             "with a rising frequency")
        vctrl = np.interp(TARGET, f, window)
    return band, float(vctrl)


def schematic_converter(cell=VI_CELL, name=CONVERTER_NAME):
    """The schematic's vi subcircuit, renamed so that it can't clash with the netlist's own."""
    try:
        text = Path(cell).read_text()
    except OSError as error:
        raise BenchError(f"vco cell {cell} is missing: {error}") from None
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1:2] == ["vi"]:
            inside = True
            line = f".subckt {name} " + " ".join(fields[2:])
        if inside:
            lines.append(line.split("$")[0].rstrip())
            if fields and fields[0].lower() == ".ends":
                lines[-1] = f".ends {name}"
                break
    if not lines or not lines[-1].startswith(".ends"):
        raise BenchError(f"{cell} has no complete vi subcircuit")
    return "\n".join(lines)


def ring_run(corner, band, vctrl, reduced=False, dq=DQ):
    """Kick transient of the loaded ring; returns the ISF, the node charge and the bias points."""
    plan = REDUCED if reduced else FULL
    period_guess = 1 / TARGET
    times, charges = kick_schedule(plan["kicks"], plan["spacing"], period_guess, dq, halves=plan["halves"])
    stop = times[-1] + plan["spacing"] * period_guess
    step = period_guess / STEPS_PER_CYCLE
    nodes = " ".join(f"v({node})" for node in RING_NODES)
    control = f"""alterparam band={band}
alterparam vc={vctrl:g}
reset
tran {step:.4g} {stop:.6g} 0 {step:.4g}
rusage all
wrdata {corner.folder}/kick.txt {nodes} v(xvco.vring) {' '.join(f'v({node})' for node in PHBUF_EDGE)}"""
    deck = compose(RING_DECK, corner.top, kick_source(times, charges), control)
    log = corner.run("noise_ring", deck)
    cpu, points = spice.cpu_seconds(log)

    path = corner.folder / "kick.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the kick run has no readable record: {error}") from None
    if data.shape[1] != len(RING_NODES) + 2 + len(PHBUF_EDGE) or len(data) < 100:
        raise BenchError("the kick run's record is garbled")
    t = data[:, 0]
    waves = {node: data[:, 1 + index] for index, node in enumerate(RING_NODES)}
    waves["vring"] = data[:, 1 + len(RING_NODES)]
    phbuf = data[:, 2 + len(RING_NODES):]

    centres = kick_centres(times)
    crossings = measure.rising_edges(t, waves["p0"] - waves["p4"], 0.0)
    shifts = kick_shifts(crossings, centres, period_guess)
    period = shifts["period"]
    capacitance, swing, flat_kicks = node_charge(t, waves[KICKED], centres, charges, period)
    q_max = capacitance * swing

    full = charges == dq
    null = charges == 0
    sensitivity = shifts["dphi"][full] / dq
    gamma = sensitivity * q_max
    gamma_rms, gamma_dc = isf_figures(shifts["x"][full], gamma)
    phases, voltages = bias_points(t, waves, period, centres[0])
    return {
        "period": period, "x": shifts["x"][full], "sensitivity": sensitivity, "gamma": gamma,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "q_max": q_max, "c_node": capacitance,
        "swing": swing, "tau": shifts["tau"], "floor_rad": float(np.sqrt(np.mean(shifts["dphi"][null] ** 2))) if null.any() else math.nan,
        "linearity": linearity(shifts["x"], shifts["dphi"], charges, dq), "residual": shifts["residual"],
        "flat_kicks": flat_kicks,
        "bias_x": phases, "bias": voltages, "cpu": cpu, "points": points,
        "t": t, "phbuf": phbuf, "first_kick": centres[0],
        "kicks": len(times),
    }


def crossing_slope(t, v, level, before, period):
    """Mean slope (V/s) of v's rising crossings of level in the four periods before `before`."""
    t = measure.samples("t", t)
    v = measure.matching("v", v, t)
    edges = measure.rising_edges(t, v, level)
    edges = edges[(edges < before) & (edges > before - 4 * period)]
    if len(edges) < 1:
        raise measure.MeasureError("no rising edge to take the slope from")
    delta = 2e-12
    slopes = [(np.interp(edge + delta, t, v) - np.interp(edge - delta, t, v)) / (2 * delta) for edge in edges]
    return float(np.mean(slopes))


def device_noise(corner, ring):
    """Short-circuit noise current of each device on the kicked node at every bias point."""
    devices = node_devices()
    bias = ring["bias"]
    kicked = bias[KICKED]
    pins = [node for node in RING_NODES if node != KICKED] + ["vring"]
    lines = [f"vpin_{node} {node} 0 dc {bias[node][0]:.6g}" for node in pins]
    for index, (_, line) in enumerate(devices):
        lines += [line, f"vd{index} pin{index} 0 dc {kicked[0]:.6g} ac 1",
                  f"hs{index} s{index} 0 vd{index} 1"]
    start, stop, per_decade = SPECTRUM
    runs, plot = [], 1
    for point in range(len(ring["bias_x"])):
        for node in pins:
            runs.append(f"alter vpin_{node} dc = {bias[node][point]:.6g}")
        for index in range(len(devices)):
            runs.append(f"alter vd{index} dc = {kicked[point]:.6g}")
        for index in range(len(devices)):
            runs.append(f"noise v(s{index}) vd{index} dec {per_decade} {start:g} {stop:g}")
            runs.append(f"setplot noise{plot}")
            runs.append(f"wrdata {corner.folder}/device_{point}_{index}.txt onoise_spectrum")
            plot += 2
    deck = compose(PINS_DECK, None, "\n".join(lines), "\n".join(runs))
    corner.run("noise_pins", deck)

    spectra, f = {}, None
    for index, (name, _) in enumerate(devices):
        rows = []
        for point in range(len(ring["bias_x"])):
            f, density = read_spectrum(corner.folder / f"device_{point}_{index}.txt")
            rows.append(density)
        spectra[name] = np.array(rows)
    return f, spectra


def block_noise(corner, band, vctrl, vring):
    """.noise of vi, R1 and the pump at the operating point, and of every refbuf and phbuf stage at its trip.

    Returns the three spectra, the stage spectra and the stage trips.
    """
    start, stop, per_decade = BLOCK_SPECTRUM
    edge_start, edge_stop = EDGE_BAND
    folder = corner.folder
    parameters = f"""alterparam band={band}
alterparam vc={vctrl:g}
alterparam vr={vring:.6g}
reset"""

    # loop blocks and the refbuf edge
    runs = [parameters]
    for plot, (name, output, source) in enumerate(LOOP_NOISE):
        kind = "inoise" if name == "vi" else "onoise"
        runs += [f"noise v({output}) {source} dec {per_decade} {start:g} {stop:g}",
                 f"setplot noise{2 * plot + 1}", f"wrdata {folder}/{name}.txt {kind}_spectrum"]
    runs += ["tran 1p 4n 0 2p",
             f"wrdata {folder}/refbuf_edge.txt {' '.join(f'v({node})' for node in REFBUF_EDGE)}"]
    corner.run("noise_blocks", compose(BLOCKS_DECK, None, schematic_converter(), "\n".join(runs)))
    loop = {name: read_spectrum(folder / f"{name}.txt") for name, _, _ in LOOP_NOISE}

    # Stage sweeps: coarse over the whole range, then fine across each trip.
    # The fine runs go back along each chain from its last stage, since a
    # stage's level is the trip of the stage after it.
    plans = {chain: [sweep_range(source, corner.vdd) for source, _, _ in stages]
             for chain, stages in EDGE_STAGES.items()}
    runs = ["reset"]
    for chain, stages in EDGE_STAGES.items():
        for index, (source, node, _) in enumerate(stages):
            low, high, step = plans[chain][index]
            runs += [f"dc {source} {low:.6g} {high:.6g} {step * SWEEP_COARSE:g}",
                     f"wrdata {folder}/coarse_{chain}_{index}.txt v({node})"]
    corner.run("noise_sweeps", compose(STAGES_DECK, None, "", "\n".join(runs)))
    coarse = {chain: [read_sweep(folder / f"coarse_{chain}_{index}.txt") for index in range(len(stages))]
              for chain, stages in EDGE_STAGES.items()}

    trips = {chain: [None] * len(stages) for chain, stages in EDGE_STAGES.items()}
    levels = {chain: corner.vdd / 2 for chain in EDGE_STAGES}
    for back in range(max(len(stages) for stages in EDGE_STAGES.values())):
        runs, due = ["reset"], []
        for chain, stages in EDGE_STAGES.items():
            index = len(stages) - 1 - back
            if index < 0:
                continue
            source, node, _ = stages[index]
            first, last = crossing_window(*coarse[chain][index], levels[chain])
            runs += [f"dc {source} {first:.6g} {last:.6g} {plans[chain][index][2]:g}",
                     f"wrdata {folder}/sweep_{chain}_{index}.txt v({node})"]
            due.append((chain, index))
        corner.run(f"noise_fine{back}", compose(STAGES_DECK, None, "", "\n".join(runs)))
        for chain, index in due:
            fine = read_sweep(folder / f"sweep_{chain}_{index}.txt")
            trip = stage_trip(*merged_sweep(coarse[chain][index], fine), levels[chain])
            if not fine[0][0] <= trip <= fine[0][-1]:
                raise measure.MeasureError(f"a {chain} stage trips at {trip:.4g} V, outside its fine sweep")
            trips[chain][index] = (trip, levels[chain])
            levels[chain] = trip

    # second run: each stage at its trip
    runs, plot = ["reset"], 1
    for chain, stages in EDGE_STAGES.items():
        for index, (source, node, _) in enumerate(stages):
            runs.append(f"alter {source} dc = {trips[chain][index][0]:.6g}")
        for index, (source, node, _) in enumerate(stages):
            runs += [f"noise v({node}) {source} dec {per_decade} {edge_start:g} {edge_stop:g}",
                     f"setplot noise{plot}", f"wrdata {folder}/stage_{chain}_{index}.txt onoise_spectrum"]
            plot += 2
    corner.run("noise_stages", compose(STAGES_DECK, None, "", "\n".join(runs)))
    stages = {chain: [read_spectrum(folder / f"stage_{chain}_{index}.txt") for index in range(len(chain_stages))]
              for chain, chain_stages in EDGE_STAGES.items()}

    try:
        edge = np.loadtxt(folder / "refbuf_edge.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the refbuf edge record is missing or garbled: {error}") from None
    if edge.shape[1] != 1 + len(REFBUF_EDGE):
        raise BenchError("the refbuf edge record is garbled")
    return loop, stages, trips, edge


def read_sweep(path):
    """Swept source value and node voltage of a DC sweep record."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"sweep record {path} is missing or garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < 3:
        raise BenchError(f"sweep record {path} is garbled")
    return data[:, 0], data[:, 1]


def sweep_range(source, vdd):
    """First and last value and fine step of a stage's input sweep: the whole supply.

    The phase buffer's first stage, held at its coupled node a, has the
    highest gain, so its fine step is finer.
    """
    return 0.0, vdd, (0.5e-3 if source == "vin_pa" else 2e-3)


def crossing_window(inputs, outputs, level):
    """Inputs of a coarse sweep from the point before its one crossing of level to the point after the next."""
    inputs = measure.samples("sweep inputs", inputs)
    k = crossing(measure.matching("sweep outputs", outputs, inputs), level)
    return float(inputs[max(k - 1, 0)]), float(inputs[min(k + 2, len(inputs) - 1)])


def merged_sweep(coarse, fine):
    """A coarse sweep with its points inside the fine sweep's span replaced by the fine ones."""
    (coarse_in, coarse_out), (fine_in, fine_out) = coarse, fine
    outside = (coarse_in < fine_in[0]) | (coarse_in > fine_in[-1])
    inputs = np.concatenate((coarse_in[outside], fine_in))
    outputs = np.concatenate((coarse_out[outside], fine_out))
    order = np.argsort(inputs, kind="stable")
    return inputs[order], outputs[order]


def crossing(outputs, level):
    """Index k of the one step from outputs[k] to outputs[k + 1] that crosses level."""
    found = np.flatnonzero(np.diff(outputs >= level))
    if len(found) != 1:
        raise measure.MeasureError(f"a stage output crosses {level:.3g} V {len(found)} times "
                                   "in its sweep, not once")
    return int(found[0])


def stage_trip(inputs, outputs, level):
    """Input at which a swept stage output crosses level, which it must cross exactly once."""
    k = crossing(outputs, level)
    if outputs[k] == level:
        return float(inputs[k])
    return float(inputs[k] + (level - outputs[k]) * (inputs[k + 1] - inputs[k]) / (outputs[k + 1] - outputs[k]))


def stage_trips(sweeps, last_level):
    """Input value and output level at which each stage of a chain is taken.

    The last stage is taken where its output crosses last_level, and every
    stage before it where its output crosses the next stage's trip. Returns
    [(input, level)] in chain order.
    """
    result = []
    level = last_level
    for inputs, outputs in reversed(sweeps):
        trip = stage_trip(inputs, outputs, level)
        result.append((trip, float(level)))
        level = trip
    return result[::-1]


def edge_slopes(t, waves, levels, directions, before, period):
    """Slope magnitude (V/s) of each node at its level, on the edge direction given for it.

    Each slope is the mean over the crossings in the four periods before `before`.
    """
    slopes = []
    for wave, level, direction in zip(waves, levels, directions):
        sign = 1 if direction == "rise" else -1
        slopes.append(crossing_slope(t, sign * np.asarray(wave, dtype=float), sign * level,
                                     before, period))
    return slopes


def chain_jitter(spectra, slopes):
    """rms jitter (s) of an edge through a chain of stages: the stages' edge_jitter in root sum of squares."""
    if len(spectra) != len(slopes) or not spectra:
        raise measure.MeasureError("every stage needs a spectrum and a slope")
    return math.sqrt(sum(edge_jitter(density, f, slope) ** 2 for (f, density), slope in zip(spectra, slopes)))


def sources(corner, band=None, vctrl=None, reduced=False):
    """Noise sources for the model's integrated_jitter() at band and vctrl.

    Every value is an estimate from simulated sensitivities and device noise.
    """
    return estimate(corner, band, vctrl, reduced)[0]


def estimate(corner, band=None, vctrl=None, reduced=False):
    """The noise sources and the figures that made them, (sources, figures)."""
    band, vctrl = operating_point(corner, band, vctrl)
    begun = spice.bench_cpu()
    ring = ring_run(corner, band, vctrl, reduced)
    f, spectra = device_noise(corner, ring)
    f_osc = 1 / ring["period"]
    L_ring, parts = ring_phase_noise(ring["x"], ring["sensitivity"], ring["bias_x"], spectra, f, f_osc)

    vring = float(np.mean(ring["bias"]["vring"]))
    loop, stages, trips, edge = block_noise(corner, band, vctrl, vring)

    jitter = {}
    for chain, t, waves, before, period in (
            ("refbuf", edge[:, 0], edge[:, 1:].T, edge[-1, 0], 2e-9),
            ("phbuf", ring["t"], ring["phbuf"].T, ring["first_kick"], ring["period"])):
        levels = [level for _, level in trips[chain]]
        directions = [direction for _, _, direction in EDGE_STAGES[chain]]
        slopes = edge_slopes(t, waves, levels, directions, before, period)
        jitter[chain] = chain_jitter(stages[chain], slopes)
    # refbuf, its copy in the pfd, the pfd and the divider, each taken as one refbuf
    reference = 2 * jitter["refbuf"]

    ring_f = f[(f >= 1e3) & (f <= 100e6)]
    ring_L = np.interp(np.log(ring_f), np.log(f), L_ring)
    result = {
        "ring": {"f": ring_f.tolist(), "L_dbc": (10 * np.log10(ring_L)).tolist()},
        "vi": {"f": loop["vi"][0].tolist(), "sv": loop["vi"][1].tolist()},
        "r1": {"f": loop["r1"][0].tolist(), "sv": loop["r1"][1].tolist()},
        "cp": {"f": loop["cp"][0].tolist(), "si": loop["cp"][1].tolist()},
        "reference_path": {"jitter_s": reference},
        "buffers": {"jitter_s": jitter["phbuf"]},
    }
    figures = {
        "band": band, "vctrl_v": vctrl, "f_osc_mhz": f_osc / 1e6, "kicks": ring["kicks"],
        "gamma_rms": ring["gamma_rms"], "gamma_dc": ring["gamma_dc"], "c0": 2 * ring["gamma_dc"],
        "q_max_fc": ring["q_max"] * 1e15, "c_node_ff": ring["c_node"] * 1e15,
        "c_node_kicks": ring["flat_kicks"], "swing_v": ring["swing"],
        "dq_fc": DQ * 1e15, "floor_mrad": ring["floor_rad"] * 1e3,
        "linearity": ring["linearity"][0], "linearity_kicks": ring["linearity"][1],
        "fit_residual_fs": ring["residual"] * 1e15, "settling_tau_ns": ring["tau"] * 1e9,
        "refbuf_jitter_fs": jitter["refbuf"] * 1e15, "reference_jitter_fs": reference * 1e15,
        "phbuf_jitter_fs": jitter["phbuf"] * 1e15,
        "kick_cpu_s": ring["cpu"], "kick_points": ring["points"],
    }
    for offset in REPORT_F:
        label = f"{offset / 1e3:g}k" if offset < 1e6 else f"{offset / 1e6:g}m"
        figures[f"ring_L_{label}_dbc"] = 10 * math.log10(float(np.interp(math.log(offset), np.log(f), L_ring)))
        for name, part in parts.items():
            figures[f"ring_{name}_{label}_dbc"] = 10 * math.log10(float(np.interp(math.log(offset), np.log(f), part)))
        for name, key in (("vi", "sv"), ("r1", "sv"), ("cp", "si")):
            spectrum = result[name]
            figures[f"{name}_{key}_{label}"] = float(np.exp(np.interp(math.log(offset), np.log(spectrum["f"]),
                                                                      np.log(spectrum[key]))))
    figures["cpu_s"] = spice.bench_cpu() - begun
    return result, figures


# output phase noise

def output_spectra(params, n, band, vctrl, noise, f):
    """Each source's single-sideband phase noise at the locked output, linear, on the grid f.

    The shaping is the model's own (integrated_jitter), so integrating these
    spectra gives its jitter figures. The buffers' white jitter is added at
    the output and is left out here.
    """
    from essaline.model import OpenLoop

    loop = OpenLoop(params, n, band, vctrl)
    f = _ascending("frequencies", f)
    gain = loop(f)
    error = np.abs(1 / (1 + gain)) ** 2
    tuning = (loop.kvco / f) ** 2 * np.abs(loop.h_vi(f)) ** 2 * error
    tracking = np.abs(loop.n * gain / (1 + gain)) ** 2
    ring = noise["ring"]
    phase = {
        "ring": 2 * 10 ** (log_log(ring["f"], np.asarray(ring["L_dbc"]) / 10, f)) * error,
        "vi": 10 ** log_log(noise["vi"]["f"], np.log10(noise["vi"]["sv"]), f) * tuning,
        "r1": 10 ** log_log(noise["r1"]["f"], np.log10(noise["r1"]["sv"]), f) * tuning,
        "cp": (10 ** log_log(noise["cp"]["f"], np.log10(noise["cp"]["si"]), f) * params.t_reset
               * params.f_ref * np.abs(loop.impedance(f)) ** 2 * tuning),
        "reference_path": ((2 * math.pi * params.f_ref * noise["reference_path"]["jitter_s"]) ** 2
                           / (params.f_ref / 2) * tracking),
    }
    return {name: spectrum / 2 for name, spectrum in phase.items()}


def log_log(given_f, log_values, f):
    """log10 of a spectrum at f, linear in log f inside the given range, end slopes outside."""
    x = np.log10(np.asarray(given_f, dtype=float))
    y = np.asarray(log_values, dtype=float)
    target = np.log10(f)
    result = np.interp(target, x, y)
    low = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (target - x[0])
    high = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (target - x[-1])
    return np.where(target < x[0], low, np.where(target > x[-1], high, result))


def phase_noise_plot(corner, png, reduced=True):
    """Fit the loop at the corner with the model bench, estimate the noise at its N = 8 lock point, plot it.

    Returns the figures, with the model's jitter by source.
    """
    from essaline import plots
    from essaline.model import integrated_jitter, lock_point

    fitted = {}
    params, searched = loopfit.fit_parameters(corner, fitted)
    params.to_json(str(corner.folder / "params.json"))
    band = searched[8]
    vctrl = lock_point(params, band, 8)
    if vctrl is None:
        raise BenchError(f"band {band} has no lock point at N = 8 inside the window")
    noise, figures = estimate(corner, band, vctrl, reduced)
    jitter = integrated_jitter(params, 8, band, vctrl, noise)

    f = np.logspace(4, math.log10(50e6), 400)
    spectra = output_spectra(params, 8, band, vctrl, noise, f)
    for name, spectrum in spectra.items():
        figures[f"jitter_{name}_ps"] = jitter[name]
        check = math.sqrt(2 * np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(f))) / (2 * math.pi * 8 * params.f_ref)
        figures[f"plotted_{name}_ps"] = check * 1e12
    figures["jitter_buffers_ps"] = jitter["buffers"]
    figures["jitter_ps"] = jitter["total"]
    mode = "reduced" if reduced else "full"
    view = "extracted vco" if loopfit.vco_extracted(corner) else "schematic vco"
    figures["vco_extracted"] = int(view == "extracted vco")
    plots.phase_noise_png(png, f, spectra, jitter,
                          f"Output phase noise at {corner.name}, {band=}, vctrl {vctrl:.3f} V, N = 8\n"
                          f"estimate from ISF and .noise, {view} (make phase-noise, {mode})")
    return figures


def _ascending(name, values):
    values = measure.samples(name, values)
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name} must be ascending")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int, help="band code, 7 unless given")
    parser.add_argument("--vctrl", type=float, help="control voltage in V, the band's 800 MHz point unless given")
    parser.add_argument("--reduced", action="store_true", help="fewer kicks, for a corner in about 5 minutes")
    parser.add_argument("--json", metavar="PATH", help="write the sources and figures here, "
                        "noise_sources.json in the run folder unless given")
    parser.add_argument("--plot", metavar="PNG",
                        help="fit the loop with the model bench, run at its N = 8 lock point and plot "
                             "the output phase noise by source here")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        if arguments.plot:
            figures = phase_noise_plot(corner, arguments.plot, arguments.reduced)
            result = None
        else:
            result, figures = estimate(corner, arguments.band, arguments.vctrl, arguments.reduced)
    except (BenchError, measure.MeasureError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    if result is not None:
        Path(arguments.json or corner.folder / "noise_sources.json").write_text(json.dumps({"corner": corner.name, "sources": result,
                                                    "figures": figures}, indent=1))
    # A figure that the run could not make (the linearity without half kicks) is left out.
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
