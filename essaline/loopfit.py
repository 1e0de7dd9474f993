"""Loop parameters from block benches at the corner, shared by the model and noise benches."""

import dataclasses
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from essaline import lockbench, measure, rawfile
from essaline.measure import (MeasureError, filter_values, reset_pulse, slope_at, step_charge_capacitance,
                              step_pole)
from essaline.spice import BenchError, Corner, bench_cpu, clear, compose, parameter_deck

F_REF = 100e6
WINDOW = (0.70, 1.20)
DIVIDES = (4, 5, 6, 7, 8)
BANDS = tuple(range(8))
GRID_NAMES = ("bottom", "below", "preset", "above", "top")
NEAR_PRESET = ("below", "preset", "above")
BELOW_PRESET = 0.04
ABOVE_PRESET = 0.08
SEARCH_CYCLES = 32
BENCHES = Path(__file__).resolve().parent.parent / "benches"


# band search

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


def loop_model():
    try:
        from essaline import model
    except ImportError as error:
        raise BenchError(f"the loop model can't be imported: {error}") from error
    return model


# block benches

def run_deck(corner, deck, parameters):
    clear(corner.folder, f"{deck}*.txt")
    return corner.run(deck, parameter_deck(f"model bench, {deck}", [corner.top, f"{BENCHES / deck}.sp"], parameters))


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
STEP_V = -0.02
AFTER_STEP = 30e-9
LAG_TOLERANCE = 0.03


# A point with too few ring cycles in its record (band 0 at 0.7 V on the
# extracted vco at ff runs near 250 MHz) is run again with the lock bench's
# longer record, and only that point, so the others keep their figures.
record_length = lockbench.record_length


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
        "vring": measure.average(t, data[:, 5], early[0], early[-1]),
        "ipump": measure.average(t, data[:, 6], early[0], early[-1]),
    }
    if stepped:
        result["pole"] = step_pole(t, data[:, 6], edges, step_time)
        result["load"] = step_charge_capacitance(t, data[:, 7], edges, step_time, STEP_V)
    return result


def vco_table(corner, bands, vctrls, stepped_band=None, stepped_points=(), name="vco"):
    """Each band at each control voltage, with steps on stepped_band at the indices stepped_points.

    Returns {band: {"f", "vring", "ipump", "pole", "load": arrays over vctrls}},
    with NaN for the pole and load where no step was made. name names the
    run and its records.
    """
    points = [(band, float(vctrl), band == stepped_band and index in stepped_points)
              for band in bands for index, vctrl in enumerate(vctrls)]
    corner.run(name, vco_deck(corner.top, points, corner.folder, prefix=name))
    measured, short = {}, []
    for index, (band, vctrl, stepped) in enumerate(points):
        data = load(corner, f"{name}_{index}.txt", 8)
        try:
            measured[index] = vco_point(data, band, stepped)
        except MeasureError as error:
            if stepped:
                raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None
            short.append(index)
    if short:
        slow_points = [points[index] for index in short]
        slow_name = f"{name}_slow"
        corner.run(slow_name, vco_deck(corner.top, slow_points, corner.folder, slow=True, prefix=slow_name))
        for slow_index, index in enumerate(short):
            band, vctrl, stepped = points[index]
            data = load(corner, f"{slow_name}_{slow_index}.txt", 8)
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

    The search leaves most lock points between about 0.04 V below the preset
    and 0.1 V above it, and the ring's tuning bends there, so the points on
    either side keep K_CCO at the lock point close to the local slope. N = 4
    at tt and ff locks 90 to 140 mV below the preset, in band 0, so an end of
    the window joins the fit where a lock point lies past the inner three.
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


# preset from a cold filter

# The sequencer holds preset for 16 cycles from reset release and counts each
# trial code over 32 cycles, 8 cycles after setting it. It releases preset
# at the end of the third window.
RELEASE = 1.36e-6
COUNT_WINDOWS = ((0.24e-6, 0.56e-6), (0.64e-6, 0.96e-6), (1.04e-6, 1.36e-6))
SAMPLE_STEP = 1e-9
PRESET_START = (1e3, 300.0)
PRESET_BOUNDS = (1.0, 1e7)


def preset_transient(corner, band, vring):
    """Time, vctrl and C1's node from C1 = C2 = 0 V with preset high, from model_preset.sp."""
    run_deck(corner, "model_preset", {"band": band, "vring": vring})
    return load(corner, "model_preset.txt", 3)


def fit_preset(data, params):
    """Source resistance of the preset and its switch's across R1, fitted to a cold start.

    data holds time, vctrl and C1's node from reset release to past RELEASE.
    The level is params.preset_v, and the filter is the model's own. Returns
    preset_r, switch_r, the fit's worst error on either node up to RELEASE,
    and its worst error where the search relies on it (vctrl in the count
    windows, C1 at the release), in V.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 3:
        raise BenchError(f"the preset record has shape {data.shape}, three columns expected")
    if not np.all(np.isfinite(data)):
        raise BenchError("the preset record holds a value that is not a number")
    t = data[:, 0]
    if t[0] != 0 or np.any(np.diff(t) <= 0):
        raise BenchError("the preset record's time does not start at 0 and rise")
    if t[-1] < RELEASE:
        raise BenchError(f"the preset record ends at {t[-1] * 1e6:.3g} us, before the release")

    # Each point weighs as much as the time it stands for, so the fit is even in time.
    kept = t <= RELEASE
    times = t[kept]
    measured = np.concatenate([data[kept, 2], data[kept, 1]])
    span = np.gradient(times)
    weights = np.sqrt(np.concatenate([span, span]) / RELEASE)
    model = loop_model()

    def trial(logs):
        return dataclasses.replace(params, preset_r=float(np.exp(logs[0])),
                                   switch_r=float(np.exp(logs[1])))

    def errors(logs):
        c1_voltage, vctrl = model.preset_response(trial(logs), data[0, 2], data[0, 1], times)
        return np.concatenate([c1_voltage, vctrl]) - measured

    bounds = np.log(PRESET_BOUNDS)
    result = least_squares(lambda logs: weights * errors(logs), np.log(PRESET_START),
                           bounds=(bounds[0], bounds[1]), xtol=1e-10, max_nfev=200)
    if not result.success:
        raise BenchError(f"the preset fit did not converge: {result.message}")
    fitted = trial(result.x)
    error = errors(result.x)

    # vctrl in the count windows, and C1 at the release
    inside = np.zeros(len(times), dtype=bool)
    for start, stop in COUNT_WINDOWS:
        inside |= (times >= start) & (times <= stop)
    c1_voltage, _ = model.preset_response(fitted, data[0, 2], data[0, 1], RELEASE)
    at_release = c1_voltage - np.interp(RELEASE, t, data[:, 2])
    window = max(float(np.max(np.abs(error[len(times):][inside]))), abs(at_release))
    return fitted.preset_r, fitted.switch_r, float(np.max(np.abs(error))), window


def cold_preset(params):
    """The modelled vctrl's worst deviation from the level in the count windows, and C1's at release, in V."""
    worst = 0.0
    for start, stop in COUNT_WINDOWS:
        times = np.linspace(start, stop, round((stop - start) / SAMPLE_STEP) + 1)
        _, vctrl = loop_model().preset_response(params, 0.0, 0.0, times)
        worst = max(worst, float(np.max(np.abs(vctrl - params.preset_v))))
    c1_voltage, _ = loop_model().preset_response(params, 0.0, 0.0, RELEASE)
    return worst, c1_voltage - params.preset_v


# model bench

def outer_points(table, searched, f_ref=F_REF):
    """The window's ends that the lock points need: bottom when the searched band at some N is above
    N f_ref at the table's first point, top when it is below N f_ref at the last."""
    needed = []
    if any(table[searched[n]]["f"][0] > n * f_ref for n in searched):
        needed.append("bottom")
    if any(table[searched[n]]["f"][-1] < n * f_ref for n in searched):
        needed.append("top")
    return needed


def merged_table(grid, parts):
    """One table over grid from the tables of vco_table runs, each given with the voltages it ran at."""
    table = {}
    for vctrls, part in parts:
        for band, row in part.items():
            merged = table.setdefault(band, {name: np.full(len(grid), np.nan) for name in row})
            for index, vctrl in enumerate(vctrls):
                for name, values in row.items():
                    merged[name][grid.index(vctrl)] = values[index]
    return dict(sorted(table.items()))


def fit_parameters(corner, figures):
    """Every block bench the model needs, at the corner; the parameters and the band the search picks at each N."""
    figures["vco_extracted"] = vco_extracted(corner)

    # pump and preset through the vco's ipump
    preset_v, sweep = pump_sweep(corner, 7)
    window = dict(zip(GRID_NAMES, grid_for(preset_v)))

    # Every band at the preset, where the search counts, and on either side
    # of it, where most lock points lie. Band 7 carries the steps, since every
    # segment's gate is then on the converter's mirror node and its pole is
    # the lowest of the bands.
    begun = bench_cpu()
    near = [window[name] for name in NEAR_PRESET]
    parts = [(near, vco_table(corner, BANDS, near, stepped_band=7, stepped_points=(0, 2)))]
    at_preset = {band: row["f"][1] for band, row in parts[0][1].items()}
    searched = {n: searched_band(at_preset.__getitem__, n) for n in DIVIDES}

    # A lock point beyond them (band 0 at N = 4 lies near the bottom) needs
    # that end of the window in every band, steps included, since the bands
    # share one grid.
    ends = outer_points(parts[0][1], searched)
    if ends:
        outer = [window[name] for name in ends]
        parts.append((outer, vco_table(corner, BANDS, outer, stepped_band=7,
                                       stepped_points=tuple(range(len(outer))), name="vco_ends")))
    names = [name for name in GRID_NAMES if name in NEAR_PRESET or name in ends]
    grid = [window[name] for name in names]
    table = merged_table(grid, parts)
    figures["vco_cpu_s"] = bench_cpu() - begun
    figures["vco_points"] = len(grid) * len(table)

    # detector and filter
    widths = detector_reset(corner, searched[8], preset_v)
    filter_rc = loop_filter(corner, preset_v)

    params = parameters(corner, grid, preset_v, sweep, table, 7, widths, filter_rc,
                        f"model bench at {corner.name}, {vco_source(corner)}")
    common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, 7)
    point_figures(figures, names, grid, sweep, table, 7, params)
    return params, searched


# command bench

def run_bench(bench, name):
    """Run bench(corner, figures) at the sign-off corner and print its figures; the exit status.

    What was measured before a failure is still printed, for the log, with
    the bench's CPU and wall time.
    """
    began = time.monotonic()
    figures = {}
    failure = None
    try:
        bench(Corner(), figures)
    except (BenchError, MeasureError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        failure = error
    figures["bench_cpu_s"] = bench_cpu()
    figures["bench_wall_s"] = time.monotonic() - began
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    if failure is not None:
        print(f"{name} failed: {failure}", file=sys.stderr)
        return 1
    return 0
