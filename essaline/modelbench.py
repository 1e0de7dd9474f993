"""Model bench: loop parameters from block benches at the corner, then the loop model.

We simulate the blocks at the sign-off corner, write the model's parameters to
params.json in the run folder and print the model's figures. With --agree the
same script fits only what a reference step needs, runs the whole loop on
transistors through the step and compares the model with it.
"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from essaline import lockbench, measure, rawfile
from essaline.measure import MeasureError
from essaline.spice import BenchError, Corner, compose, cpu_seconds

F_REF = 100e6
WINDOW = (0.70, 1.20)
DIVIDES = (4, 5, 6, 7, 8)
BANDS = tuple(range(8))
GRID_NAMES = ("bottom", "below", "preset", "above", "top")
BELOW_PRESET = 0.04
ABOVE_PRESET = 0.08
BANDWIDTH_LIMITS = (3e6, 5e6)
SEARCH_CYCLES = 32
BENCHES = Path(__file__).resolve().parent.parent / "benches"

# agreement run
STEP_DIVIDE = 8
STEP_PERIOD = 1 / 101e6
CYCLES_BEFORE_STEP = 4
STEP_SPAN = 0.04
RECORD_AFTER_STEP = 290e-9
STEP_LEAD = 50e-12
VCTRL = "xpll.vctrl"
VZ = "xpll.xcontrol.xlpf.vz"


# measurements

STEP_DELAY = 1e-9
TAU_GRID = np.geomspace(0.2e-9, 200e-9, 400)


def cycle_means(t, v, edges):
    """Mean of v over each whole cycle between successive edges: (cycle centres, means)."""
    t, v = measure._waveform(t, v, "v")
    edges = measure._edges("cycle edges", edges)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the cycle edges run past the record")
    if len(edges) < 2:
        raise MeasureError("at least two cycle edges are needed")
    means = np.array([measure._average(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return (edges[:-1] + edges[1:]) / 2, means


def step_pole(t, current, edges, step_time, delay=STEP_DELAY, before=3):
    """Pole in Hz of a current's response to a step at step_time, from its ring-cycle means.

    The ring's switching rides on the current at the cycle rate, so we average
    it over each ring cycle first. The means that start delay or more after the
    step are fitted with a + b exp(-(t - step_time)/tau), tau taken from
    TAU_GRID and refined around the best. The means of the `before` cycles
    that end before the step give the start level, which the fitted
    exponential must come back to at the step.
    """
    step_time = measure._number("step time", step_time)
    centres, means = cycle_means(t, current, edges)
    ends = edges[1:]
    starts = edges[:-1]
    early = means[ends <= step_time]
    if len(early) < before:
        raise MeasureError(f"{len(early)} whole cycles before the step, {before} are needed")
    level = float(np.mean(early[-before:]))
    used = starts >= step_time + delay
    if np.count_nonzero(used) < 6:
        raise MeasureError(f"{np.count_nonzero(used)} whole cycles after the step, 6 are needed")
    x = centres[used] - step_time
    y = means[used]

    def fit(tau):
        design = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
        solution, *_ = np.linalg.lstsq(design, y, rcond=None)
        return float(np.sum((design @ solution - y) ** 2)), solution

    residuals = [fit(tau)[0] for tau in TAU_GRID]
    best = int(np.argmin(residuals))
    if best in (0, len(TAU_GRID) - 1):
        raise MeasureError("the step response has no time constant inside the fitted range")
    fine = np.geomspace(TAU_GRID[best - 1], TAU_GRID[best + 1], 101)
    tau = float(fine[int(np.argmin([fit(value)[0] for value in fine]))])
    _, (final, amplitude) = fit(tau)
    if tau > x[-1] / 2:
        raise MeasureError(f"the record after the step is short for a time constant of {tau * 1e9:.3g} ns")
    change = final - level
    if change == 0 or abs(final + amplitude - level) > 0.3 * abs(change):
        raise MeasureError("the fitted response does not start from the level before the step, "
                           "so it is not one pole")
    return 1 / (2 * np.pi * tau)


def step_charge_capacitance(t, current, edges, step_time, step_v, after=3e-9):
    """Capacitance that a voltage source sees from the charge it delivers across its own step.

    current is the source's current as ngspice gives it (into its positive
    node through the source), so the charge into the load is its negative.
    The charge is integrated over whole ring cycles, from the last edge before
    the step to the first edge after step_time + after, so the ring's
    kickback drops out, and taken against the mean over the cycles before.
    """
    t, current = measure._waveform(t, current, "current")
    edges = measure._edges("cycle edges", edges)
    step_time = measure._number("step time", step_time)
    step_v = measure._number("step", step_v)
    if step_v == 0:
        raise MeasureError("the step is zero")
    earlier = edges[edges < step_time]
    later = edges[edges >= step_time + after]
    if len(earlier) < 3 or len(later) < 1:
        raise MeasureError("the step needs two whole cycles before it and one after the charge window")
    base = measure._average(t, current, earlier[-3], earlier[-1])
    charge = -(measure._average(t, current, earlier[-1], later[0]) - base) * (later[0] - earlier[-1])
    capacitance = charge / step_v
    if capacitance <= 0:
        raise MeasureError("the load took charge against the step, the current's sign is reversed")
    return float(capacitance)


def pulse_widths(t, v, threshold, start=0.0):
    """Widths of the high pulses of v that rise at or after start, each from its rise to its fall."""
    rises = measure.rising_edges(t, v, threshold)
    falls = measure.rising_edges(t, -np.asarray(v, dtype=float), -threshold)
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no complete high pulse after the start")
    return np.array(widths)


def reset_pulse(t, up, dn, threshold, start, pulses=2):
    """Mean up and dn pulse widths after start, with coincident inputs."""
    up_widths = pulse_widths(t, up, threshold, start)
    dn_widths = pulse_widths(t, dn, threshold, start)
    if len(up_widths) < pulses or len(dn_widths) < pulses:
        raise MeasureError(f"{len(up_widths)} up and {len(dn_widths)} dn pulses, {pulses} of each are needed")
    return float(np.mean(up_widths)), float(np.mean(dn_widths))


def filter_values(frequencies, current, vz, spread=0.05):
    """R1, C1 and C2 of the loop filter from its response to 1 V at vctrl.

    current is the current into vctrl and vz the voltage on C1, both complex.
    At each frequency the branch gives R1 C1 = (1 - vz) / (j w vz) and the
    admittance I / (j w) = C2 + C1 vz, so C1 = Im(I / j w) / Im(vz). We keep
    the frequencies within a decade of the zero and take the medians.
    """
    frequencies = measure._samples("frequencies", frequencies)
    try:
        current = np.asarray(current, dtype=complex)
        vz = np.asarray(vz, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("the filter response is not complex numbers") from None
    if current.shape != frequencies.shape or vz.shape != frequencies.shape:
        raise MeasureError("the filter response and its frequencies differ in length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vz))) or np.any(vz == 0):
        raise MeasureError("the filter response holds zero, NaN or infinite values")

    omega = 2 * np.pi * frequencies
    tau = ((1 - vz) / (1j * omega * vz)).real
    if np.median(tau) <= 0:
        raise MeasureError("the filter has no zero: vz does not lag vctrl")
    zero = omega * np.median(tau)
    used = (zero >= 0.1) & (zero <= 10) & (np.abs(vz.imag) > 1e-3)
    if np.count_nonzero(used) < 3:
        raise MeasureError("fewer than 3 frequencies lie within a decade of the filter's zero")

    admittance = current[used] / (1j * omega[used])
    c1 = admittance.imag / vz[used].imag
    c2 = admittance.real - c1 * vz[used].real
    r1 = tau[used] / c1
    for name, values in (("R1", r1), ("C1", c1), ("C2", c2)):
        if np.any(values <= 0):
            raise MeasureError(f"{name} comes out negative")
        if np.ptp(values) > spread * np.median(values):
            raise MeasureError(f"{name} varies by more than {spread:.0%} over the frequencies used")
    return float(np.median(r1)), float(np.median(c1)), float(np.median(c2))


def slope_at(x, y, points):
    """dy/dx of a sampled curve at the given points, from central differences."""
    x = measure._samples("x", x)
    y = measure._samples("y", y)
    if len(x) != len(y) or len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep must have at least 3 strictly increasing points")
    points = measure._samples("points", points)
    if np.any(points < x[0]) or np.any(points > x[-1]):
        raise MeasureError("a point lies outside the sweep")
    return np.interp(points, x, np.gradient(y, x))


def nearest_limit(values, low, high):
    """The value with the least margin to [low, high]: the furthest outside, else the nearest a limit."""
    values = measure._samples("values", values)
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


def divided_frequencies(edges, divide):
    """Output frequency over each divided period: (end time of the period, N / period)."""
    edges = measure._edges("divided edges", edges)
    if len(edges) < 2:
        raise MeasureError("at least two divided edges are needed")
    return edges[1:], divide / np.diff(edges)


def step_error_pct(model_edges, transistor_edges, divide, step_time, step_hz, cycles=5):
    """Largest difference in per-cycle output frequency after step_time, in percent of step_hz.

    The divided periods that end after step_time are paired in order, the
    first with the first, over the shorter of the two records.
    """
    step_hz = measure._positive("step_hz", step_hz)
    ends_m, model = divided_frequencies(model_edges, divide)
    ends_t, transistors = divided_frequencies(transistor_edges, divide)
    model = model[ends_m > step_time]
    transistors = transistors[ends_t > step_time]
    count = min(len(model), len(transistors))
    if count < cycles:
        raise MeasureError(f"{count} divided periods after the step, {cycles} are needed")
    difference = np.abs(model[:count] - transistors[:count])
    return float(np.max(difference) / step_hz * 100)


def searched_band(frequency_of, divide, f_ref=F_REF):
    """The band that the sequencer's binary search settles on.

    For each bit from the top the trial code is kept when the divided edges
    over SEARCH_CYCLES reference cycles number at most SEARCH_CYCLES. We take
    the floor of the expected count, which is what the counter reads in
    steady state. frequency_of(band) gives the output frequency at the preset.
    """
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        count = np.floor(SEARCH_CYCLES * frequency_of(trial) / (divide * f_ref))
        if count <= SEARCH_CYCLES:
            code = trial
    return code


# other benches and the model, one place each

def noise_sources(corner, band, vctrl):
    """Noise sources at the operating point, from the noise bench in its reduced mode."""
    try:
        from essaline import noisebench
    except ImportError as error:
        raise BenchError(f"the noise bench can't be imported: {error}") from error
    return noisebench.sources(corner, band, vctrl, reduced=True)


def cold_starts(params_path, folder):
    """Time from reset release to lock declared at each N, from the RTL's sequence around the model, or None."""
    try:
        from essaline.logicbench import lock_times as logic_lock_times
    except ImportError as error:
        raise BenchError(f"the logic bench can't be imported: {error}") from error
    return logic_lock_times(str(params_path), DIVIDES, folder=str(folder))


def loop_model():
    try:
        from essaline import model
    except ImportError as error:
        raise BenchError(f"the loop model can't be imported: {error}") from error
    return model


# block benches

def run_deck(corner, deck, parameters):
    # A run that writes nothing must not leave the last run's record to be read as its own.
    for stale in corner.folder.glob(f"{deck}*.txt"):
        stale.unlink()
    lines = [f"model bench, {deck}"]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    lines += [f".include {corner.top}", f".include {BENCHES / deck}.sp", ".end", ""]
    return corner.run(deck, "\n".join(lines))


def load(corner, name, columns):
    path = corner.folder / name
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name} can't be read: {error}") from error
    if data.shape[1] != columns or len(data) < 3:
        raise BenchError(f"{name} has {data.shape[1]} columns and {len(data)} rows, {columns} columns expected")
    return data


def printed(log, name):
    found = [line for line in log.splitlines() if line.strip().startswith(f"{name} =")]
    if len(found) != 1:
        raise BenchError(f"the log gives {name} {len(found)} times")
    try:
        return float(found[0].split("=", 1)[1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]}") from None


# vco runs: the drawn block at one band and vctrl, loaded as in the top

def vco_extracted(corner):
    """1 when the corner's netlist holds the vco as a flat extraction, 0 when it holds the schematic."""
    return lockbench.vco_extracted(corner.netlist)


def vco_source(corner):
    view = "extracted" if vco_extracted(corner) else "schematic"
    return f"vco {view}, the other blocks on the schematic"


VCO_DECK = BENCHES / "model_vco.sp"
VCO_VECTORS = "v(p0) v(p4) v(p1) v(p5) v(xvco.vring) i(vsense) i(vc)"
SETTLE = 3e-9
RECORD = 6e-9
STEP_V = -0.02
AFTER_STEP = 30e-9
LAG_TOLERANCE = 0.03


# A point with too few ring cycles in its record (band 0 at 0.7 V on the
# extracted vco at ff runs near 250 MHz) is run again with a record this much
# longer, and only that point, so the others keep their figures.
SLOW_FACTOR = 3


def record_length(band, slow=False):
    return RECORD * 15 / (8 + band) * (SLOW_FACTOR if slow else 1)


def vco_deck(top, points, folder, slow=False, prefix="vco"):
    """model_vco.sp with one transient for each (band, vctrl, stepped) point.

    A stepped point moves vctrl by STEP_V once its frequency has been
    recorded and runs AFTER_STEP longer, for the converter's pole and the
    vco's load on vctrl.
    """
    runs = []
    for index, (band, vctrl, stepped) in enumerate(points):
        step_time = SETTLE + record_length(band, slow)
        stop = step_time + (AFTER_STEP if stepped else 0.0)
        runs.append(f"""alterparam band={band}
alterparam vc={vctrl:.6g}
alterparam step={STEP_V:g}
alterparam tstep={step_time if stepped else 1.0:.6g}
reset
tran 5p {stop:.6g} 0 20p
wrdata {prefix}_{index}.txt {VCO_VECTORS}""")
    return compose(VCO_DECK, top, "", "\n".join(runs))


def vco_point(data, band, stepped, slow=False):
    """Frequency, stage lag, vring and ipump before the step; pole and vctrl load after it."""
    t = data[:, 0]
    step_time = SETTLE + record_length(band, slow)
    stage0 = data[:, 1] - data[:, 2]
    stage1 = data[:, 3] - data[:, 4]
    edges = measure.rising_edges(t, stage0, 0.0)
    early = edges[(edges >= SETTLE) & (edges <= step_time)]
    if len(early) < 3:
        raise MeasureError(f"{len(early)} ring cycles before the step, at least 2 whole ones are needed")
    period = (early[-1] - early[0]) / (len(early) - 1)
    later = measure.rising_edges(t, stage1, 0.0)
    lags = [np.min(later[later > edge] - edge) / period for edge in early[:-1] if np.any(later > edge)]
    result = {
        "f": 1 / period,
        "lag": float(np.median(lags)),
        "vring": measure._average(t, data[:, 5], early[0], early[-1]),
        "ipump": measure._average(t, data[:, 6], early[0], early[-1]),
    }
    if stepped:
        result["pole"] = step_pole(t, data[:, 6], edges, step_time)
        result["load"] = step_charge_capacitance(t, data[:, 7], edges, step_time, STEP_V)
    return result


def vco_table(corner, bands, vctrls, stepped_band=None, stepped_points=()):
    """Each band at each control voltage, with steps on stepped_band at the indices stepped_points.

    Returns {band: {"f", "vring", "ipump", "pole", "load": arrays over vctrls}},
    with NaN for the pole and load where no step was made.
    """
    points = [(band, float(vctrl), band == stepped_band and index in stepped_points)
              for band in bands for index, vctrl in enumerate(vctrls)]
    corner.run("vco", vco_deck(corner.top, points, corner.folder))
    measured, short = {}, []
    for index, (band, vctrl, stepped) in enumerate(points):
        data = load(corner, f"vco_{index}.txt", 8)
        try:
            measured[index] = vco_point(data, band, stepped)
        except MeasureError as error:
            if stepped:
                raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None
            short.append(index)
    if short:
        slow_points = [points[index] for index in short]
        corner.run("vco_slow", vco_deck(corner.top, slow_points, corner.folder, slow=True, prefix="vco_slow"))
        for slow_index, index in enumerate(short):
            band, vctrl, stepped = points[index]
            data = load(corner, f"vco_slow_{slow_index}.txt", 8)
            try:
                measured[index] = vco_point(data, band, stepped, slow=True)
            except MeasureError as error:
                raise BenchError(f"band {band} at {vctrl:g} V, longer record: {error}") from None
    table = {}
    for index, (band, vctrl, stepped) in enumerate(points):
        point = measured[index]
        if abs(point["lag"] - 0.125) > LAG_TOLERANCE:
            raise BenchError(f"band {band} at {vctrl:g} V: stage 1 lags stage 0 by {point['lag']:.3f} "
                             "of a period, not 1/8, so the ring runs in another mode")
        row = table.setdefault(band, {"pole": [], "load": []})
        for name in ("pole", "load"):
            row[name].append(point.pop(name, np.nan))
        for name, value in point.items():
            row.setdefault(name, []).append(value)
    return {band: {name: np.array(values) for name, values in row.items()} for band, row in table.items()}


def stepped_values(grid, values):
    """A stepped quantity at every grid point, linear between the points that were stepped."""
    values = np.asarray(values, dtype=float)
    known = np.isfinite(values)
    if not np.any(known):
        raise BenchError("no step was made in the band")
    return np.interp(grid, np.asarray(grid)[known], values[known])


def tuning(corner, bands, vctrls):
    """Output frequency and ring supply of each band at each control voltage."""
    return vco_table(corner, bands, vctrls)


# other blocks

PUMP_RATIO = 1 / 8
R1_UNITS = 3.2


def pump_sweep(corner, band):
    """Preset level, and the vco's ipump and the pump's up and down currents over vctrl."""
    log = run_deck(corner, "model_dc", {"band": band})
    up = load(corner, "model_dc_up.txt", 3)
    dn = load(corner, "model_dc_dn.txt", 2)
    if up.shape[0] != dn.shape[0] or np.any(up[:, 0] != dn[:, 0]):
        raise BenchError("the up and down sweeps do not share their control voltages")
    sweep = {"vctrl": up[:, 0], "ipump": up[:, 1], "i_up": up[:, 2], "i_dn": dn[:, 1]}
    for name in ("ipump", "i_up", "i_dn"):
        if np.any(sweep[name] <= 0):
            raise BenchError(f"{name} is not positive over the sweep")
    return printed(log, "preset_v"), sweep


def degeneration(sweep, grid, r1):
    """G_m R2 at the grid points, from the slope of ipump.

    I_ctrl is ipump over the pump mirror's ratio and R2 is R1 over its
    number of units, both by construction, so this figure is only as good as
    those ratios at the corner. The model does not use it.
    """
    return slope_at(sweep["vctrl"], sweep["ipump"], grid) / PUMP_RATIO * r1 / R1_UNITS


def detector_reset(corner, band, vctrl):
    run_deck(corner, "model_pfd", {"band": band, "vc": vctrl})
    data = load(corner, "model_pfd.txt", 4)
    return reset_pulse(data[:, 0], data[:, 1], data[:, 3], corner.vdd / 2, start=20e-9)


def loop_filter(corner, vctrl):
    run_deck(corner, "model_lpf", {"vc": vctrl})
    data = load(corner, "model_lpf.txt", 6)
    current = -(data[:, 1] + 1j * data[:, 2])
    return filter_values(data[:, 0], current, data[:, 4] + 1j * data[:, 5])


def grid_for(preset_v):
    """The window's ends, the preset, and a point on either side of it.

    The search leaves every lock point between about 0.04 V below the preset
    and 0.1 V above it, and the ring's tuning bends there, so the points on
    either side keep K_CCO at the lock point close to the local slope.
    """
    if not WINDOW[0] + BELOW_PRESET < preset_v < WINDOW[1] - ABOVE_PRESET:
        raise BenchError(f"the preset level {preset_v:.3f} V leaves no room in the control window")
    return [WINDOW[0], preset_v - BELOW_PRESET, preset_v, preset_v + ABOVE_PRESET, WINDOW[1]]


def parameters(corner, grid, preset_v, sweep, table, stepped, widths, filter_rc, source):
    """The model's parameter set. The vco's load on vctrl goes into C2, since both are shunt on vctrl."""
    model = loop_model()
    r1, c1, c2 = filter_rc
    load_c = float(np.nanmedian(table[stepped]["load"]))
    return model.LoopParameters(
        corner=corner.name, source=source, f_ref=F_REF, vdd=corner.vdd,
        r1=r1, c1=c1, c2=c2 + load_c, window=list(WINDOW), preset_v=preset_v,
        vctrl_points=list(grid),
        i_up=list(np.interp(grid, sweep["vctrl"], sweep["i_up"])),
        i_dn=list(np.interp(grid, sweep["vctrl"], sweep["i_dn"])),
        t_reset=float(np.mean(widths)), vi_pole_hz=list(stepped_values(grid, table[stepped]["pole"])),
        tuning={str(band): list(row["f"]) for band, row in table.items()},
        gm_r2=list(degeneration(sweep, grid, r1)))


def common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, stepped):
    r1, c1, c2 = filter_rc
    figures["preset_v"] = preset_v
    figures["up_width_ps"], figures["dn_width_ps"] = (w * 1e12 for w in widths)
    figures["r1_kohm"], figures["c1_pf"], figures["c2_pf"] = r1 * 1e-3, c1 * 1e12, c2 * 1e12
    figures["vco_load_ff"] = float(np.nanmedian(table[stepped]["load"])) * 1e15
    up = np.interp(grid, sweep["vctrl"], sweep["i_up"])
    dn = np.interp(grid, sweep["vctrl"], sweep["i_dn"])
    figures["pump_mismatch_pct"] = float(np.max(200 * np.abs(up - dn) / (up + dn)))


def point_figures(figures, names, grid, sweep, table, stepped, params):
    ipump = np.interp(grid, sweep["vctrl"], sweep["ipump"])
    row = table[stepped]
    poles = stepped_values(grid, row["pole"])
    for index, point in enumerate(names):
        figures[f"ipump_{point}_ua"] = ipump[index] * 1e6
        figures[f"ictrl_{point}_ua"] = ipump[index] / PUMP_RATIO * 1e6
        figures[f"gm_r2_{point}"] = params.gm_r2[index]
        figures[f"vi_pole_{point}_mhz"] = poles[index] * 1e-6
        figures[f"vring_b{stepped}_{point}_v"] = row["vring"][index]
        figures[f"ipump_ring_b{stepped}_{point}_ua"] = row["ipump"][index] * 1e6
    for band, band_row in table.items():
        for index, point in enumerate(names):
            figures[f"band{band}_{point}_mhz"] = band_row["f"][index] * 1e-6


# model bench

def fit_parameters(corner, figures):
    """Every block bench the model needs, at the corner; the parameters and the band the search picks at each N."""
    figures["vco_extracted"] = vco_extracted(corner)

    # pump and preset through the vco's ipump
    preset_v, sweep = pump_sweep(corner, 7)
    grid = grid_for(preset_v)

    # Every band at every grid point. Band 7 carries the steps, at the
    # window's ends and the preset, since every segment's gate is then on the
    # converter's mirror node and its pole is the lowest of the bands.
    table = vco_table(corner, BANDS, grid, stepped_band=7, stepped_points=(0, 2, 4))
    at_preset = {band: row["f"][GRID_NAMES.index("preset")] for band, row in table.items()}
    searched = {n: searched_band(at_preset.__getitem__, n) for n in DIVIDES}

    # detector and filter
    widths = detector_reset(corner, searched[8], preset_v)
    filter_rc = loop_filter(corner, preset_v)

    params = parameters(corner, grid, preset_v, sweep, table, 7, widths, filter_rc,
                        f"model bench at {corner.name}, {vco_source(corner)}")
    common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, 7)
    point_figures(figures, GRID_NAMES, grid, sweep, table, 7, params)
    return params, searched


def loop_cases(params, searched, figures):
    """Bandwidth and peaking at every N in the searched band, with its neighbours that can settle printed beside."""
    model = loop_model()
    cases = []
    unsettled = []
    for n in DIVIDES:
        found = False
        for band in (searched[n] - 1, searched[n], searched[n] + 1):
            if str(band) not in params.tuning:
                continue
            vctrl = model.lock_point(params, band, n)
            if vctrl is None:
                continue
            found = True
            cases.append((n, band, vctrl, model.loop_figures(params, n, band, vctrl)))
        if not found:
            unsettled.append(n)
    figures["searched_band"] = searched[8]
    figures["cases"] = len(cases)
    for n in unsettled:
        print(f"no band the search can reach settles at N = {n}", file=sys.stderr)
    figures["unsettled_divides"] = len(unsettled)

    # The band is fixed once the search has picked it, so the judged figures
    # come from the searched band at each N. The neighbours, which a search
    # made before C1 has settled could pick, are printed beside them.
    neighbours = [case for case in cases if case[1] != searched[case[0]]]
    if neighbours:
        figures["neighbour_bandwidth_min_mhz"] = min(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_bandwidth_max_mhz"] = max(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_peaking_db"] = max(case[3]["peaking_db"] for case in neighbours)
    cases = [case for case in cases if case[1] == searched[case[0]]]
    unsettled = [n for n in DIVIDES if not any(case[0] == n for case in cases)]
    figures["unsettled_divides"] = len(unsettled)

    if cases:
        bandwidths = [case[3]["bandwidth_hz"] for case in cases]
        figures["bandwidth_min_mhz"] = min(bandwidths) * 1e-6
        figures["bandwidth_max_mhz"] = max(bandwidths) * 1e-6
        figures["peaking_db"] = max(case[3]["peaking_db"] for case in cases)
        figures["vi_pole_mhz"] = min(case[3]["vi_pole_hz"] for case in cases) * 1e-6
        figures["vi_phase_deg"] = min(case[3]["vi_phase_deg_at_fbw"] for case in cases)
        figures["phase_margin_deg"] = min(case[3]["phase_margin_deg"] for case in cases)
        # A divide ratio that can't settle leaves the row without a figure rather than a best case.
        if not unsettled:
            figures["bandwidth_mhz"] = nearest_limit(bandwidths, *BANDWIDTH_LIMITS) * 1e-6
    for n in (8, 4):
        own = [case for case in cases if case[0] == n and case[1] == searched[n]]
        if own:
            _, band, vctrl, loop = own[0]
            figures[f"fbw_n{n}_mhz"] = loop["bandwidth_hz"] * 1e-6
            figures[f"vctrl_n{n}_v"] = vctrl
            figures[f"icp_n{n}_ua"] = loop["i_cp"] * 1e6
            figures[f"kcco_n{n}_ghz_per_v"] = loop["kvco_hz_per_v"] * 1e-9
            figures[f"peaking_n{n}_db"] = loop["peaking_db"]
    return cases


def pump_offset(params, vctrl, up_width, dn_width):
    """Phase lag of fb at which the pump's up and down charges balance in lock, in s."""
    i_up, i_dn = params.pump_currents(vctrl)
    return (i_dn * dn_width - i_up * up_width) / i_up


def jitter(corner, params, searched, figures):
    """Integrated jitter at 800 MHz, in the band of N = 8 at its lock point."""
    vctrl = figures.get("vctrl_n8_v")
    if vctrl is None:
        raise BenchError("the searched band has no lock point at N = 8, so there is no operating point for the noise")
    sources = noise_sources(corner, searched[8], vctrl)
    result = loop_model().integrated_jitter(params, 8, searched[8], vctrl, sources)
    figures["jitter_ps"] = result["total"]
    for name, value in result.items():
        if name != "total":
            figures[f"jitter_{name}_ps"] = value


def lock_times(params_path, folder, figures):
    times = cold_starts(params_path, folder)
    if sorted(times) != list(DIVIDES):
        raise BenchError(f"the logic bench gave lock times for N = {sorted(times)}")
    missing = [n for n, value in times.items() if value is None]
    for n in missing:
        print(f"the logic bench declared no lock at N = {n}", file=sys.stderr)
    figures["unlocked_divides"] = len(missing)
    for n, value in times.items():
        if value is not None:
            figures[f"lock_time_n{n}_us"] = value * 1e6
    if not missing:
        figures["lock_time_us"] = max(times.values()) * 1e6


def model_bench(corner, figures):
    params, searched = fit_parameters(corner, figures)
    params_path = corner.folder / "params.json"
    params.to_json(str(params_path))
    loop_cases(params, searched, figures)
    if "vctrl_n8_v" in figures:
        offset = pump_offset(params, figures["vctrl_n8_v"], figures["up_width_ps"] * 1e-12,
                             figures["dn_width_ps"] * 1e-12)
        figures["pump_offset_n8_ps"] = offset * 1e12
    lock_times(params_path, corner.folder / "logic", figures)
    jitter(corner, params, searched, figures)


# agreement bench

def settled_band(corner, preset_v):
    """The search's band at N = 8, trying only the codes the search itself tries, and its frequency at the preset."""
    measured = {}

    def frequency_of(band):
        if band not in measured:
            measured[band] = tuning(corner, [band], [preset_v])[band]["f"][0]
        return measured[band]

    band = searched_band(frequency_of, STEP_DIVIDE)
    return band, frequency_of(band)


def step_grid(corner, band, preset_v, at_preset):
    """Three control voltages around the band's lock point at N = 8.

    A straight line from the preset to the window's end on the target's side
    gives the first estimate, and the three points are placed STEP_SPAN either
    side of it, so the lock point and K_CCO come from close points.
    """
    target = STEP_DIVIDE * F_REF
    end = WINDOW[1] if at_preset < target else WINDOW[0]
    at_end = tuning(corner, [band], [end])[band]["f"][0]
    if not min(at_preset, at_end) <= target <= max(at_preset, at_end):
        raise BenchError(f"band {band} does not reach {target * 1e-6:.0f} MHz inside the control window")
    estimate = preset_v + (target - at_preset) * (end - preset_v) / (at_end - at_preset)
    return [estimate - STEP_SPAN, estimate, estimate + STEP_SPAN]


def step_deck(band, vctrl, vdd, stop, raw, top):
    """The lock bench's held loop, with the reference period shortened after a few cycles in lock.

    The run stops in the low half of the last long reference period and moves
    the source's next edge and period, so the first short period starts from
    an edge that came in lock.
    """
    controls = "vpresetb presetb 0 {vdd}\nvenb enb 0 0"
    saved = f"v(ref) v(fb) v({VCTRL}) v({VZ})"
    # held_loop always moves the reference once, and a zero shift leaves it where it was.
    deck = "whole loop on transistors, reference step\n" + lockbench.held_loop(
        f"{vctrl:.6f}", f"{vctrl:.6f}", controls, band, vdd, lockbench.HOLD, stop, (3, 4), STEP_LEAD,
        (1, 0.0), saved, raw, top)
    # vctrl and the ring outputs sit at the top's own level since the vco
    # became one block, and the held loop's start values must reach them there.
    deck = deck.replace("xpll.xcontrol.vctrl", VCTRL).replace("xpll.xclock.p", "xpll.p")
    anchor = "delete all\nresume\n"
    if deck.count(anchor) != 1 or "@vrefpulse[pulse]" not in deck:
        raise BenchError("the lock bench's held loop no longer ends in one resume of the vrefpulse source")
    last_long = CYCLES_BEFORE_STEP * lockbench.PERIOD
    step = f"""delete all
let stepstop = lineup + {last_long + 6e-9:.6e}
stop when time = $&stepstop
resume
let stepedge = lineup + {last_long + STEP_PERIOD:.6e}
alter @vrefpulse[pulse] = [ 0 {vdd:.4f} $&stepedge 100p 100p {STEP_PERIOD / 2 - 100e-12:.6e} {STEP_PERIOD:.6e} ]
delete all
resume
"""
    return deck.replace(anchor, step)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_start(ref_edges, fb_edges):
    """The last long reference edge (the step) and the first divided edge after the period before it."""
    periods = np.diff(ref_edges)
    short = np.flatnonzero(periods < (lockbench.PERIOD + STEP_PERIOD) / 2)
    if len(short) == 0 or short[0] < 2:
        raise BenchError("the transistor run shows no reference step after a few cycles")
    step = ref_edges[short[0]]
    start = step - lockbench.PERIOD / 2
    following = fb_edges[fb_edges > start]
    if len(following) == 0:
        raise BenchError("the transistor run has no divided edge after the step")
    return step, start, following[0]


def agreement(corner, figures):
    model = loop_model()

    # what the step needs
    figures["vco_extracted"] = vco_extracted(corner)
    preset_v, sweep = pump_sweep(corner, 7)
    grid_for(preset_v)
    band, at_preset = settled_band(corner, preset_v)
    grid = step_grid(corner, band, preset_v, at_preset)
    table = vco_table(corner, [band], grid, stepped_band=band, stepped_points=(1,))
    widths = detector_reset(corner, band, grid[1])
    filter_rc = loop_filter(corner, grid[1])
    params = parameters(corner, grid, preset_v, sweep, table, band, widths, filter_rc,
                        f"agreement bench at {corner.name}, {vco_source(corner)}")
    params.to_json(str(corner.folder / "params.json"))
    common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, band)
    point_figures(figures, ("low", "middle", "high"), grid, sweep, table, band, params)
    lock_vctrl = model.lock_point(params, band, STEP_DIVIDE)
    if lock_vctrl is None:
        raise BenchError(f"band {band} has no lock point at N = {STEP_DIVIDE} inside the window")
    figures["step_band"] = band
    figures["lock_vctrl_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = params.kvco(band, lock_vctrl) * 1e-9
    figures["icp_ua"] = sum(params.pump_currents(lock_vctrl)) / 2 * 1e6

    # transistors
    raw = corner.folder / "step.raw"
    stop = lockbench.HOLD + 20e-9 + CYCLES_BEFORE_STEP * lockbench.PERIOD + RECORD_AFTER_STEP
    before = children_cpu()
    log = corner.run("step", step_deck(band, lock_vctrl, corner.vdd, stop, raw, corner.top))
    figures["agree_cpu_s"] = children_cpu() - before
    # ngspice times its analysis by the clock, which runs ahead of the CPU time on a busy machine.
    figures["agree_analysis_s"], figures["agree_points"] = cpu_seconds(log)
    record = rawfile.read(raw)
    t = record["time"]
    threshold = corner.vdd / 2
    ref_edges = measure.rising_edges(t, record["v(ref)"], threshold)
    fb_edges = measure.rising_edges(t, record["v(fb)"], threshold)
    # Before the line-up the reference source copies fb, whose periods can be as short as the step's.
    step, start, first_fb = step_start(ref_edges[ref_edges > lockbench.HOLD + 2 * lockbench.PERIOD], fb_edges)
    vctrl = float(np.interp(start, t, record[f"v({VCTRL})"]))
    vz = float(np.interp(start, t, record[f"v({VZ})"]))
    figures["step_vctrl_v"] = vctrl
    figures["step_vz_v"] = vz
    figures["step_phase_error_ps"] = float(measure.nearest_delays([step], fb_edges)[0] * 1e12)
    figures["record_after_step_ns"] = (t[-1] - step) * 1e9

    # model from the same state
    loop = model.TimeSteppedLoop(params, band, STEP_DIVIDE, vctrl=vctrl, t=start)
    phase = STEP_DIVIDE - loop.frequency * (first_fb - start)
    if not 0 <= phase < STEP_DIVIDE:
        raise BenchError("the divided edge after the step is more than one divided period away")
    loop = model.TimeSteppedLoop(params, band, STEP_DIVIDE, vctrl=vctrl, t=start, phase=phase)

    # The pump's enable leaves the transistors' loop still ringing a few cycles later, with C1
    # a millivolt or two away from vctrl, so the model's C1 starts where the transistors' is.
    if not hasattr(loop, "c1_voltage"):
        raise BenchError("the model's loop has no C1 voltage to start from")
    loop.c1_voltage = vz
    figures["model_start_mhz"] = loop.frequency * 1e-6
    model_edges = loop.advance(t[-1], list(ref_edges[ref_edges > start]), band, STEP_DIVIDE, False, True)

    # per-cycle frequency after the step
    transistor_edges = fb_edges[fb_edges > start]
    step_hz = STEP_DIVIDE * (1 / STEP_PERIOD - F_REF)
    figures["step_error_pct"] = step_error_pct(model_edges, transistor_edges, STEP_DIVIDE, step, step_hz)
    ends, frequency = divided_frequencies(fb_edges, STEP_DIVIDE)
    figures["transistor_before_mhz"] = float(frequency[ends <= step][-1] * 1e-6)
    for name, edges in (("model", model_edges), ("transistor", transistor_edges)):
        ends, frequency = divided_frequencies(edges, STEP_DIVIDE)
        after = ends > step
        figures[f"{name}_peak_mhz"] = float(np.max(frequency[after]) * 1e-6)
        figures[f"{name}_peak_ns"] = float((ends[after][np.argmax(frequency[after])] - step) * 1e9)
        figures[f"{name}_end_mhz"] = float(frequency[after][-1] * 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--agree", action="store_true",
                        help="compare the model with the whole loop on transistors after a reference step")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    figures = {}
    failure = None
    try:
        corner = Corner()
        (agreement if arguments.agree else model_bench)(corner, figures)
    except (BenchError, MeasureError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        failure = error
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["bench_cpu_s"] = own.ru_utime + own.ru_stime + children_cpu()
    figures["bench_wall_s"] = time.monotonic() - began

    # What was measured before a failure is still printed, for the log.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
