"""Closed-loop lock bench in the specification's two-run form, or with --full the whole loop on transistors."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from essaline import measure, rawfile, spice
from essaline.spice import BenchError, bench_cpu, children_cpu, clear, cpu_seconds, parameter_deck

F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 8
TARGET = DIVIDE * F_REF
BANDS = 8
BENCHES = Path(__file__).resolve().parent.parent / "benches"
COSIM_LIBRARY = Path("build/cosim/ctrl_cosim.so")

# Band search: a trial code is kept when it gives 32 divided edges or fewer
# in 32 reference cycles. Between TARGET and 33/32 of it the count depends on
# the phase, and SEARCH_MARGIN widens that zone by the search points' own
# error. A search that still ends elsewhere gets its band's curve and a
# second settling run.
SEARCH_CYCLES = 32
SEARCH_MARGIN = 0.002

# vco fit. The extracted vco's mirror gate settles from the operating point
# with the converter's pole, a time constant of about 8 ns at tt and 11 ns at
# ss, and the frequency falls by about 1 % meanwhile, so each point is read
# after a settle. At 20 ns it is still 0.15 % fast at ss, at 26 ns 0.05 %.
# The search only needs the count threshold, so its points settle for less.
# The two K_CCO points set the transistor run's start, where 0.04 % walks fb
# by 4 ps a period, so they settle for longer (0.02 % at ss after 36 ns).
SEARCH_SETTLE = 20e-9
CURVE_SETTLE = 26e-9
KCCO_SETTLE = 36e-9
# record of band 7 at least 4 cycles; slower bands record longer
RECORD = 6e-9
# A point with fewer than 3 ring edges in its record is run again with a
# record this much longer, and only that point, so the others keep their
# figures. Band 7 at the curve's low end runs near 440 MHz at ss, 1.71 V,
# -40 C, 2 edges in its 6 ns.
SLOW_FACTOR = 3
# A searched band's curve: the preset, a first guess of its lock point from
# K_CCO over f near it, and CURVE_SPAN either side of the preset. The pump's
# first pulse when the loop closes moves vctrl by up to I_cp R1, about
# 0.12 V, either way (69 mV down at ff).
RELATIVE_SLOPE = 1.8
CURVE_MIN_STEP = 0.01
CURVE_SPAN = 0.12
KCCO_SPAN = 0.02

# vctrl's input capacitance is the charge the vctrl source delivers across a
# small step with the ring running, over whole ring cycles. That is the load
# the loop filter sees, the converter averaged over the ring's cycles. An AC
# run would need a DC state of the running ring, which ngspice does not find
# at ss, 1.71 V, -40 C, and the vco has no hold to stop it. The share of the
# charge that goes through vpb settles with the converter's pole, so it is
# read 36 ns after the step. The stepped run keeps to 5 ps steps, because at
# 20 ps it reads 1 % low at tt.
INPUT_STEP = 0.01
INPUT_STEP_AT = 40e-9
INPUT_AFTER = 36e-9
INPUT_STOP = 80e-9

# The stand-in's tables run on past the fit by this much, on the end slopes.
EXTENSION = 0.3

# settling run
RESET_ASSERT = 2e-9
RELEASE = 50e-9
REF_DELAY = 3e-9
SETTLING_LIMIT = RELEASE + 6e-6
# The lock detector counts slipped cycles only, so the phase is still
# settling when it fires. At ss on the extracted vco it closes with a time
# constant near 27 cycles, about R1 C1, and was still 14 ps off and moving
# 1 ps a cycle 50 cycles after lock. The run goes on for 100 cycles so that
# the last 20 show the settled phase.
LOCK_TAIL = 100 * PERIOD
LOCK_CYCLES = 20

# Transistor run. The detector starts reset and the ring's mirror gate
# settles from the operating point in about 35 ns, so the line-up at
# HELD_HOLD takes the ring's period from fb edges 3 and 4.
HELD_HOLD = 42e-9
PERIOD_EDGES = (3, 4)
STEADY_CYCLES = 5
STEPPED_CYCLES = 5
PHASE_STEP = -100e-12
# The record ends this far into the period after the last counted reference edge.
RECORD_TAIL = 0.4 * PERIOD

# full run
FULL_RELEASE = 100e-9
START_ERROR = 2e-9

FIGURE_RUNS = {
    "settling": ("settling_runs", "searched_band", "lock_declared", "lock_declared_us", "locked_settling",
                 "phase_error_ps", "phase_spread_ps", "settling_ripple_mv", "vctrl_lock_v"),
    "vco fit": ("preset_v", "search_candidates", "fit_points", "fit_vctrl_low_v", "fit_vctrl_high_v", "fit_covered", "fit_overshoot_mv",
                "vctrl_input_pf", "kcco_ghz_per_v", "fit_error_pct", "start_shift_mv"),
    "transistor": ("right_count", "right_sign", "ripple_mv", "spur_dbc", "power_mw",
                   "refbuf_delay_ps", "copy_delay_ps", "correction_mv"),
}


def vco_extracted(netlist):
    """1 when the netlist's vco is a flat extraction, 0 when it is the schematic's two parts."""
    found = re.search(r"^\.subckt\s+vco\s(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the corner's netlist holds no vco subcircuit")
    parts = re.findall(r"^x\S+\s.*\s(vi|ring)\s*$", found.group(1), re.MULTILINE | re.IGNORECASE)
    if len(parts) == 2:
        return 0
    if parts:
        raise BenchError(f"the vco subcircuit holds {parts[0]} without its other part")
    return 1


def run_deck(corner, name, deck, parameters=None, control=None, lines=()):
    """One of the bench's plain decks with its parameters set after it, so they override its defaults."""
    return corner.run(name, parameter_deck(f"lock bench, {name}", [BENCHES / deck], parameters, lines, control))


# vco fit

def preset_level(corner):
    """vctrl in volts with preset high and the pump off, where every trial of the band search counts."""
    log = run_deck(corner, "preset", "lock_preset.sp")
    found = re.findall(r"^preset_v = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the preset run gives no vctrl")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"the preset run gives vctrl = {found[0]}") from None
    if not 0.25 * corner.vdd < level < 0.75 * corner.vdd:
        raise BenchError(f"the preset holds vctrl at {level:.4g} V, far from VDD/2")
    return level


def record_length(band, slow=False):
    return RECORD * 15 / (8 + band) * (SLOW_FACTOR if slow else 1)


def fit_control(points, prefix, settle, input_at=None, slow=False):
    """Control lines of a fit run: one transient for each (band, vctrl), and with input_at a stepped one there.

    The stepped run keeps the band of the last point.
    """
    lines = []
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alterparam band={band}", f"alterparam vc={vctrl:.6g}", "reset",
                  f"tran 5p {settle + record_length(band, slow):.6g} 0 20p",
                  f"wrdata {prefix}_{index}.txt v(p0) v(p4) i(vsense)"]
    if input_at is not None:
        lines += [f"alterparam vc={input_at:.6g}", f"alterparam step={INPUT_STEP:g}",
                  f"alterparam tstep={INPUT_STEP_AT:g}", "reset",
                  f"tran 5p {INPUT_STOP:g} 0 5p",
                  f"wrdata {prefix}_input.txt v(p0) v(p4) v(vctrl) i(vc)"]
    return lines


def fit_run(corner, prefix, points, settle, input_at=None):
    """Rows (band, vctrl, f, ipump) of the fit points, and the run's CPU seconds."""
    clear(corner.folder, f"{prefix}_*.txt")
    before = children_cpu()
    run_deck(corner, prefix, "lock_fit.sp", control=fit_control(points, prefix, settle, input_at))
    slow = short_records(corner.folder, len(points), settle, prefix)
    if slow:
        run_deck(corner, f"{prefix}_slow", "lock_fit.sp",
                 control=fit_control([points[index] for index in slow], f"{prefix}_slow", settle, slow=True))
        for rerun, index in enumerate(slow):
            (corner.folder / f"{prefix}_slow_{rerun}.txt").replace(corner.folder / f"{prefix}_{index}.txt")
    return read_fit_points(corner.folder, points, settle, prefix), children_cpu() - before


def short_records(folder, count, settle, prefix):
    """Indices of the fit points whose record holds fewer than 3 ring edges after settle.

    A record that can't be read is left to read_fit_points, which names it.
    """
    short = []
    for index in range(count):
        try:
            data = np.loadtxt(Path(folder) / f"{prefix}_{index}.txt", ndmin=2)
            edges = measure.rising_edges(data[:, 0], data[:, 1] - data[:, 3], 0.0)
        except (OSError, ValueError, IndexError, measure.MeasureError):
            continue
        if np.count_nonzero(edges >= settle) < 3:
            short.append(index)
    return short


def read_fit_points(folder, points, settle, prefix="fit"):
    """Frequency and pump current after settle in each fit run, as rows (band, vctrl, f, ipump) in the order of points."""
    rows = []
    for index, (band, vctrl) in enumerate(points):
        path = Path(folder) / f"{prefix}_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) can't be read: {error}") from error
        if data.shape[1] != 6 or len(data) < 10 or not np.all(np.isfinite(data)):
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) has a garbled record")
        t, p0, p4, pump = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        late = t >= settle
        try:
            f = measure.frequency(t, p0 - p4, 0.0, start=settle)
        except measure.MeasureError as error:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) does not oscillate: {error}") from error
        rows.append((band, vctrl, f, float(np.mean(pump[late]))))
    return rows


def read_input_capacitance(folder, prefix="fit"):
    """vctrl's input capacitance in farads from the fit's stepped run."""
    path = Path(folder) / f"{prefix}_input.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the input capacitance can't be read: {error}") from error
    if data.shape[1] != 8 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"the input capacitance record is garbled: {data.shape[1]} columns, {len(data)} rows")
    t, p0, p4, vctrl, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    edges = measure.rising_edges(t, p0 - p4, 0.0)
    before = edges[edges < INPUT_STEP_AT]
    after = edges[edges >= INPUT_STEP_AT + INPUT_AFTER]
    if len(before) < 3 or len(after) < 2:
        raise BenchError(f"the input capacitance run has {len(before)} ring edges before the step "
                         f"and {len(after)} at its end, 3 and 2 are needed")

    # step read off the record, so a run that did not step fails
    step = measure.average(t, vctrl, after[-2], after[-1]) - measure.average(t, vctrl, before[-3], before[-1])
    if abs(step / INPUT_STEP - 1) > 0.01:
        raise BenchError(f"vctrl stepped by {step:.4g} V in the input capacitance run, not {INPUT_STEP:g} V")
    try:
        capacitance = measure.step_charge_capacitance(t, current, edges, INPUT_STEP_AT, step, after=INPUT_AFTER)
    except measure.MeasureError as error:
        raise BenchError(f"the input capacitance can't be measured: {error}") from error
    if not capacitance < 1e-9:
        raise BenchError(f"vctrl's input capacitance of {capacitance:.6g} F is not a capacitance")
    return capacitance


def search_outcomes(frequencies, target=TARGET, margin=SEARCH_MARGIN):
    """Bands the search can end on, from each band's frequency at the preset.

    The search tries the bits from the top and keeps a bit when the trial
    code counts 32 divided edges or fewer. A trial whose frequency lies in the
    zone where the count depends on the phase gives both branches.
    """
    if len(frequencies) != BANDS:
        raise BenchError(f"the search needs all {BANDS} bands, the fit gives {len(frequencies)}")
    high = target * (SEARCH_CYCLES + 1) / SEARCH_CYCLES
    codes = {0}
    for bit in (2, 1, 0):
        tried = set()
        for code in codes:
            trial = code | (1 << bit)
            frequency = frequencies[trial]
            if frequency <= target * (1 - margin):
                tried.add(trial)
            elif frequency >= high * (1 + margin):
                tried.add(code)
            else:
                tried |= {trial, code}
        codes = tried
    return sorted(codes)


def curve_points(preset, f_preset, target=TARGET):
    """Control voltages of a band's curve besides the preset: the far end away from lock, the lock point's first guess, the end beyond it."""
    guess = preset + (target - f_preset) / (RELATIVE_SLOPE * f_preset)
    side = 1.0 if guess >= preset else -1.0
    guess = preset + side * min(max(abs(guess - preset), CURVE_MIN_STEP), CURVE_SPAN - CURVE_MIN_STEP)
    return [round(preset - side * CURVE_SPAN, 4), round(guess, 4), round(preset + side * CURVE_SPAN, 4)]


def vco_table(rows, input_capacitance):
    """The stand-in's tables from fit rows: each band's control voltages, frequency and pump current.

    A band fitted at several voltages (one of `curves`) must rise with vctrl
    in frequency and pump current. A band fitted at one voltage takes the
    shape of the nearest curve through that voltage, scaled to its point,
    because the bands differ only in the ring mirror's ratio. vctrl is still
    settling from VDD/2 to the preset during the first trials of the search.
    Without a curve through its point a band is held flat.
    """
    table = {"vctrl": {}, "f": {}, "ipump": {}, "curves": set(), "input_capacitance": float(input_capacitance)}
    for band, *_ in rows:
        if band not in range(BANDS):
            raise BenchError(f"fit row of band {band}, which the vco does not have")
    for band in range(BANDS):
        mine = sorted((round(float(vctrl), 6), f, current) for b, vctrl, f, current in rows if b == band)
        if not mine:
            raise BenchError(f"band {band} has no fit point, and the search can try it")
        vctrl, f, ipump = (np.array(column, dtype=float) for column in zip(*mine))
        if np.any(np.diff(vctrl) == 0):
            raise BenchError(f"band {band} is fitted twice at one voltage: {vctrl.tolist()}")
        if np.any(np.diff(f) <= 0) or np.any(np.diff(ipump) <= 0):
            raise BenchError(f"band {band} is not monotonic in vctrl over the fit: "
                             f"f {f.tolist()}, ipump {ipump.tolist()}")
        table["vctrl"][band], table["f"][band], table["ipump"][band] = vctrl, f, ipump
        if len(vctrl) > 1:
            table["curves"].add(band)
    for band in set(range(BANDS)) - table["curves"]:
        point = table["vctrl"][band][0]
        through = [curve for curve in table["curves"] if np.any(table["vctrl"][curve] == point)]
        if through:
            curve = min(through, key=lambda other: abs(other - band))
            at = int(np.flatnonzero(table["vctrl"][curve] == point)[0])
            table["vctrl"][band] = table["vctrl"][curve]
            for name in ("f", "ipump"):
                table[name][band] = table[name][curve] * table[name][band][0] / table[name][curve][at]
    return table


class Fit:
    """The vco fit as it grows: every band at the preset level, and a curve for each band the loop can settle in."""

    def __init__(self, corner, figures):
        self.corner, self.figures = corner, figures
        self.preset = preset_level(corner)
        figures["preset_v"] = self.preset
        points = [(band, self.preset) for band in range(BANDS)]
        self.rows, figures["fit_cpu_s"] = fit_run(corner, "search", points, SEARCH_SETTLE)
        self.at_preset = {band: f for band, _, f, _ in self.rows}
        candidates = search_outcomes(self.at_preset)
        figures["search_candidates"] = len(candidates)
        self.add_curves(candidates, input_at=self.preset)

    def add_curves(self, bands, input_at=None):
        prefix = f"curve{len(self.rows)}"
        points = [(band, vctrl) for band in bands for vctrl in curve_points(self.preset, self.at_preset[band])]
        rows, cpu = fit_run(self.corner, prefix, points, CURVE_SETTLE, input_at=input_at)
        if input_at is not None:
            self.input_capacitance = read_input_capacitance(self.corner.folder, prefix)
        self.rows += rows
        self.figures["fit_cpu_s"] += cpu
        self.figures["fit_points"] = len(self.rows)
        self.table = vco_table(self.rows, self.input_capacitance)


def measured_kcco(corner, band, vctrl):
    """K_CCO in Hz/V on transistors at band, from two points KCCO_SPAN either side of vctrl, their mean frequency, and the CPU seconds."""
    points = [(band, vctrl - KCCO_SPAN), (band, vctrl + KCCO_SPAN)]
    rows, cpu = fit_run(corner, "kcco", points, KCCO_SETTLE)
    low, high = rows[0][2], rows[1][2]
    return (high - low) / (2 * KCCO_SPAN), (high + low) / 2, cpu


def start_shift(kcco, f_lock):
    """Move of vctrl that brings a ring at f_lock with gain kcco to DIVIDE times f_REF."""
    if not np.isfinite(kcco) or kcco <= 0:
        raise BenchError(f"K_CCO at the lock point is {kcco:.6g} Hz/V, the ring does not tune")
    return (TARGET - f_lock) / kcco


# stand-in

def extended(vctrl, values):
    """A curve with one more point EXTENSION beyond each end, on the end slopes, never below zero.

    Without them the table would hold its end values, and a vctrl outside the
    fit would see a flat oscillator. A single point is held flat.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = vctrl[0] - EXTENSION, vctrl[-1] + EXTENSION
    if len(vctrl) == 1:
        return np.array([low, high]), np.array([values[0], values[0]])

    def beyond(at, a, b):
        return values[a] + (values[b] - values[a]) * (at - vctrl[a]) / (vctrl[b] - vctrl[a])
    values = np.concatenate(([max(beyond(low, 0, 1), 0.0)], values, [max(beyond(high, -2, -1), 0.0)]))
    return np.concatenate(([low], vctrl, [high])), values


def pwl(x, y):
    order = np.argsort(x)
    return ", ".join(f"{x[i]:.6g}, {y[i]:.6g}" for i in order)


def band_weight(band):
    """Expression that is 1 while the selection nodes give band, 0 for any other code."""
    factors = []
    for bit in (2, 1, 0):
        select = f"v(sel{bit})"
        factors.append(select if (band >> bit) & 1 else f"(1-{select})")
    return "*".join(factors)


def standin_tables(table):
    """Subcircuit lock_vco_tables: the selected band's frequency in GHz on ghz and pump current in uA on ua."""
    frequency, current = [], []
    for band in range(BANDS):
        weight = band_weight(band)
        vctrl = table["vctrl"][band]
        frequency.append(f"{weight}*pwl(v(vctrl), {pwl(*extended(vctrl, table['f'][band] * 1e-9))})")
        current.append(f"{weight}*pwl(v(vctrl), {pwl(*extended(vctrl, table['ipump'][band] * 1e6))})")
    frequency = "\n+ + ".join(frequency)
    current = "\n+ + ".join(current)
    return f"""* vco stand-in tables, written by essaline.lockbench from the vco fit at this corner
.subckt lock_vco_tables vctrl sel2 sel1 sel0 ghz ua vss
bghz ghz vss v = (
+ {frequency})
bua ua vss v = (
+ {current})
.ends lock_vco_tables
"""


# settling run

SETTLING_VECTORS = ("v(ref) v(fb) v(rst_n) v(lock) v(en) v(preset) v(band2) v(band1) v(band0) "
                    "v(n3) v(n2) v(n1) v(n0) v(vctrl) v(xcontrol.xlpf.vz) v(ipump) i(vdd)")


def settling_run(corner, table, library):
    """Cold start from reset with the logic in the loop, stopped LOCK_TAIL after lock is declared; record and log."""
    tables = corner.folder / "standin_tables.sp"
    tables.write_text(standin_tables(table))
    raw = corner.folder / "settling.raw"
    clear(corner.folder, "settling.raw")
    lines = (f'.model lock_ctrl d_cosim simulation="{library}" delay=20p', f".include {tables}")
    parameters = {"ref_delay": REF_DELAY, "reset_assert": RESET_ASSERT, "release": RELEASE,
                  "settling_limit": SETTLING_LIMIT, "lock_tail": LOCK_TAIL, "cvctrl": table["input_capacitance"]}
    log = run_deck(corner, "settling", "lock_settling.sp", parameters, lines=lines)
    return rawfile.read(raw), log


def code(record, names, threshold, at=-1):
    """Binary code read from logic levels, most significant name first."""
    value = 0
    for name in names:
        value = 2 * value + int(record[name][at] > threshold)
    return value


def lock_declared(t, lock, threshold, release):
    """Whether the lock output was asserted and held to the end, and the time from release to it.

    Returns (1, seconds) when lock is high at the end of the record, taking
    its last rising edge, and (0, NaN) otherwise. A lock that rises before
    release raises BenchError, because the logic must start in reset.
    """
    t, lock = measure.waveform(t, lock, "lock")
    rises = measure.rising_edges(t, lock, threshold)
    if len(rises) and rises[0] < release:
        raise BenchError(f"lock rose at {rises[0]:.6g} s, before reset release")
    if lock[-1] <= threshold or len(rises) == 0:
        return 0, float("nan")
    return 1, float(rises[-1] - release)


def require(record, names, run):
    missing = [name for name in names if name not in record]
    if missing:
        raise BenchError(f"the {run} record lacks {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(record[name])):
            raise BenchError(f"the {run} record holds NaN or infinite values in {name}")


def searched_band(record, vdd):
    require(record, ["v(band2)", "v(band1)", "v(band0)"], "settling")
    return code(record, ("v(band2)", "v(band1)", "v(band0)"), vdd / 2)


def settling_figures(record, table, vdd):
    """Search, lock and phase figures of the settling run, the fit range taken from the searched band's curve."""
    names = ["time"] + SETTLING_VECTORS.split()
    require(record, names, "settling")
    t = record["time"]
    threshold = vdd / 2
    band = code(record, ("v(band2)", "v(band1)", "v(band0)"), threshold)
    figures = {
        "searched_band": band,
        "divide_n": code(record, ("v(n3)", "v(n2)", "v(n1)", "v(n0)"), threshold),
    }
    declared, delay = lock_declared(t, record["v(lock)"], threshold, RELEASE)
    figures["lock_declared"] = declared
    if declared:
        figures["lock_declared_us"] = delay * 1e6

    # The lock point must lie inside the searched band's curve. During
    # pull-in vctrl can overshoot it, and how far it then left the fit is
    # reported on its own.
    fitted = table["vctrl"][band]
    low, high = fitted[0], fitted[-1]
    vctrl = record["v(vctrl)"]
    pulled = vctrl[t >= RELEASE]
    last = t >= t[-1] - LOCK_CYCLES * PERIOD
    settled_vctrl = vctrl[last]
    figures["fit_vctrl_low_v"] = float(low)
    figures["fit_vctrl_high_v"] = float(high)
    figures["settling_vctrl_low_v"] = float(np.min(pulled))
    figures["settling_vctrl_high_v"] = float(np.max(pulled))
    figures["fit_overshoot_mv"] = float(max(low - np.min(pulled), np.max(pulled) - high, 0.0) * 1e3)
    figures["fit_covered"] = int(band in table["curves"] and np.min(settled_vctrl) >= low
                                 and np.max(settled_vctrl) <= high)

    figures["vctrl_lock_v"] = float(np.mean(settled_vctrl))
    figures["vz_lock_v"] = float(np.mean(record["v(xcontrol.xlpf.vz)"][last]))
    # K_CCO is not known yet, and the ripple needs none, so any gain serves here.
    settled = measure.lock_figures(t, record["v(ref)"], record["v(fb)"], vctrl, -record["i(vdd)"],
                                   vdd, F_REF, 1e9, threshold, cycles=LOCK_CYCLES)
    figures["locked_settling"] = settled["locked"]
    figures["phase_spread_ps"] = settled["phase_spread_ps"]
    figures["fb_period_error_pct"] = settled["fb_period_error_pct"]
    if settled["locked"]:
        figures["phase_error_ps"] = settled["phase_error_ps"]
        figures["settling_ripple_mv"] = settled["ripple_mv"]
    return figures


# transistor runs

TRANSISTOR_VECTORS = ("v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.vctrl) "
                      "v(xpll.xcontrol.xlpf.vz) v(en) i(vdd)")


def held_parameters(band, vctrl, vz, hold, stop, lead, edges=PERIOD_EDGES, step=None, closed=True,
                    release=1.0, copy_fb=True):
    """Parameters of lock_held.sp. step is (cycles, shift) or None."""
    cycles, shift = step if step is not None else (0, 0.0)
    return {"band": band, "divide": DIVIDE, "vctrl0": vctrl, "vz0": vz, "closed": int(closed), "release": release,
            "hold": hold, "runstop": stop, "lead": lead, "copy_fb": int(copy_fb),
            "first_edge": edges[0], "second_edge": edges[1], "step_cycles": cycles, "step_shift": shift,
            "period": PERIOD}


def held_run(corner, name, parameters):
    clear(corner.folder, "held.raw")
    log = run_deck(corner, name, "lock_held.sp", parameters)
    return rawfile.read(corner.folder / "held.raw"), log


def transistor_parameters(band, vctrl, vz, lead):
    """Loop started in lock, the reference lined up at HELD_HOLD with fb lagging by lead.

    en is high from the start, as the logic holds it in lock. Enabling the
    pump at the line-up instead kicked vctrl by 3 mV and the phase by 100 ps,
    and enabling it during the hold moved vctrl by 10 mV.
    The last counted reference edge comes at most 11 periods after the hold,
    and the record ends RECORD_TAIL later.
    """
    cycles = STEADY_CYCLES + STEPPED_CYCLES
    stop = HELD_HOLD + (cycles + 1) * PERIOD + RECORD_TAIL
    return held_parameters(band, vctrl, vz, HELD_HOLD, stop, lead, step=(STEADY_CYCLES, PHASE_STEP))


def full_parameters(band, vdd, stop):
    """Whole loop from preset, the first reference edge START_ERROR before a divided edge."""
    return held_parameters(band, vdd / 2, vdd / 2, FULL_RELEASE - 1e-9, stop, START_ERROR, edges=(3, 4),
                           closed=False, release=FULL_RELEASE, copy_fb=False)


def correction(t, ref, fb, c1, threshold, steady, stepped, step, start=0.0):
    """Count, steady phase error and correction of a run whose reference moved by step.

    Only reference edges after start count. Those after the first `steady`
    cycles come `step` seconds late (negative: early). right_count is 1 when each of the steady +
    stepped cycles holds one divided edge. The correction is the change on
    C1 over the stepped cycles less the drift of the steady cycles carried
    on, and right_sign is 1 when it has the sign the step asks for: up when
    the reference moved earlier, down when it moved later.
    """
    cycles = steady + stepped
    if step == 0:
        raise BenchError("a phase step of zero asks for no correction")
    ref_edges = measure.rising_edges(t, ref, threshold)
    ref_edges = ref_edges[ref_edges > start]
    if len(ref_edges) < cycles + 1:
        raise BenchError(f"the run has {len(ref_edges)} reference edges, {cycles + 1} are needed")
    window = ref_edges[:cycles + 1]
    fb_edges = measure.rising_edges(t, fb, threshold)
    if len(fb_edges) == 0:
        raise BenchError("the divided clock has no rising edge")
    counted = fb_edges[(fb_edges >= window[0] - PERIOD / 2) & (fb_edges < window[-1] - PERIOD / 2)]

    # steady cycles start one cycle in, after the reference has taken over
    errors = measure.nearest_delays(window[:-1], fb_edges)
    start, turn, end = window[1], window[steady], window[cycles]
    at = lambda time: float(np.interp(time, t, c1))
    drift = (at(turn) - at(start)) / (steady - 1)
    change = at(end) - at(turn)
    corrected = change - drift * stepped
    expected = 1 if step < 0 else -1
    return {
        "fb_count": len(counted),
        "right_count": int(len(counted) == cycles),
        "steady_phase_error_ps": float(np.mean(errors[1:steady]) * 1e12),
        "stepped_phase_error_ps": float(np.mean(errors[steady:cycles]) * 1e12),
        "c1_drift_mv": float(drift * stepped * 1e3),
        "c1_change_mv": float(change * 1e3),
        "correction_mv": float(corrected * 1e3),
        "right_sign": int(np.sign(corrected) == expected),
        "window": window,
    }


def crossing_delay(t, source, buffered, threshold):
    """Mean delay from each rising edge of source to the next one of buffered."""
    delays = measure.following_delays(measure.rising_edges(t, source, threshold),
                                      measure.rising_edges(t, buffered, threshold))
    if not len(delays):
        raise BenchError("no buffered edge follows the source")
    return float(np.mean(delays))


def steady_ripple(t, vctrl, window, cycles):
    """Peak vctrl ripple at f_REF over `cycles` cycles from the second reference edge."""
    return measure.tone_amplitude(t, vctrl, F_REF, window[1], cycles)


def transistor_figures(record, kcco, vdd):
    names = ["time"] + TRANSISTOR_VECTORS.split()
    require(record, names, "transistor")
    t = record["time"]
    threshold = vdd / 2
    checked = correction(t, record["v(ref)"], record["v(fb)"], record["v(xpll.xcontrol.xlpf.vz)"],
                         threshold, STEADY_CYCLES, STEPPED_CYCLES, PHASE_STEP, start=HELD_HOLD)
    window = checked.pop("window")
    figures = dict(checked)
    figures["phase_step_ps"] = PHASE_STEP * 1e12

    # Ripple and power stop a cycle short of the step, whose first pump
    # pulse would otherwise fall inside their window.
    ripple = steady_ripple(t, record["v(xpll.vctrl)"], window, STEADY_CYCLES - 2)
    figures["ripple_mv"] = ripple * 1e3
    figures["spur_dbc"] = measure.spur_dbc(kcco, ripple, F_REF)
    supply = -record["i(vdd)"]
    inside = (t >= window[1]) & (t <= window[STEADY_CYCLES - 1])
    span = t[inside][-1] - t[inside][0]
    figures["power_mw"] = vdd * float(np.trapezoid(supply[inside], t[inside]) / span) * 1e3
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], threshold) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], threshold) * 1e12
    return figures


# running

def cosim_library():
    library = COSIM_LIBRARY.resolve()
    if not library.is_file():
        raise BenchError(f"the logic library {COSIM_LIBRARY} is missing, build it with make cosim")
    return library


def two_runs(corner, figures):
    library = cosim_library()
    figures["vco_extracted"] = vco_extracted(corner.netlist)
    fit = Fit(corner, figures)
    figures["vctrl_input_pf"] = fit.input_capacitance * 1e12

    record, log = settling_run(corner, fit.table, library)
    band = searched_band(record, corner.vdd)
    figures["settling_runs"] = 1
    if band not in fit.table["curves"]:
        fit.add_curves([band])
        record, log = settling_run(corner, fit.table, library)
        figures["settling_runs"] = 2
    settled = settling_figures(record, fit.table, corner.vdd)
    figures.update(settled)
    figures["settling_cpu_s"], figures["settling_points"] = cpu_seconds(log)
    band = settled["searched_band"]
    if settled["divide_n"] != DIVIDE:
        raise BenchError(f"the logic set N = {settled['divide_n']}, the bench expects {DIVIDE}")
    if band not in fit.table["curves"]:
        raise BenchError(f"the search ended on band {band}, whose curve was not fitted")

    kcco, f_lock, cpu = measured_kcco(corner, band, settled["vctrl_lock_v"])
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    figures["fit_error_pct"] = (f_lock / TARGET - 1) * 100
    figures["fit_cpu_s"] += cpu

    # vctrl and C1 start moved together to where the transistor ring gives
    # 800 MHz, so the stand-in's error at the lock point does not walk the phase.
    shift = start_shift(kcco, f_lock)
    figures["start_shift_mv"] = shift * 1e3
    # Without a settled phase error the run starts with fb 50 ps late.
    lead = settled.get("phase_error_ps", 50.0) * 1e-12
    parameters = transistor_parameters(band, settled["vctrl_lock_v"] + shift, settled["vz_lock_v"] + shift, lead)
    record, log = held_run(corner, "transistor", parameters)
    figures.update(transistor_figures(record, kcco, corner.vdd))
    figures["transistor_cpu_s"], figures["transistor_points"] = cpu_seconds(log)

    figures["locked"] = int(settled["locked_settling"] == 1 and settled["lock_declared"] == 1
                            and settled["fit_covered"] == 1
                            and figures["right_count"] == 1 and figures["right_sign"] == 1)
    if not figures["locked"]:
        for name in ("phase_error_ps", "spur_dbc"):
            figures.pop(name, None)
    return figures


def full_run(corner, band, stop):
    record, log = held_run(corner, "full", full_parameters(band, corner.vdd, stop))
    t = record["time"]
    vctrl = record["v(xpll.vctrl)"]
    lock_vctrl = float(np.mean(vctrl[t >= t[-1] - LOCK_CYCLES * PERIOD]))
    kcco, _, _ = measured_kcco(corner, band, lock_vctrl)
    figures = measure.lock_figures(t, record["v(ref)"], record["v(fb)"], vctrl, -record["i(vdd)"],
                                   corner.vdd, F_REF, kcco, corner.vdd / 2)
    figures["settling_us"] -= FULL_RELEASE * 1e6
    figures["vctrl_lock_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], corner.vdd / 2) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], corner.vdd / 2) * 1e12
    figures["full_cpu_s"], figures["full_points"] = cpu_seconds(log)
    figures["vco_extracted"] = vco_extracted(corner.netlist)
    if not figures["locked"]:
        for name in ("phase_error_ps", "settling_us", "ripple_mv", "spur_dbc"):
            del figures[name]
    return figures, record


def figure_runs(figures):
    """One line naming the run of each printed figure; it holds no ' = ' so nothing judges it."""
    parts = []
    for run, names in FIGURE_RUNS.items():
        present = [name for name in names if name in figures]
        if present:
            parts.append(f"{run}: {' '.join(present)}")
    return "figure runs, " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", type=float, metavar="SECONDS",
                        help="run the whole loop on transistors from preset for this long")
    parser.add_argument("--band", type=int, choices=range(8), help="with --full, the preset band")
    parser.add_argument("--png", help="with --full, write the lock transient here")
    arguments = parser.parse_args(argv)
    if arguments.full and arguments.band is None:
        parser.error("--full needs --band")
    figures = {}
    try:
        corner = spice.Corner()
        if arguments.full:
            figures, record = full_run(corner, arguments.band, arguments.full)
            if arguments.png:
                write_png(arguments.png, record, corner, figures["vco_extracted"])
        else:
            two_runs(corner, figures)
    except (BenchError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    figures["bench_cpu_s"] = bench_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not arguments.full:
        print(figure_runs(figures))
    return 0


def view(extracted):
    return "extracted" if extracted else "schematic"


def write_png(path, record, corner, extracted):
    from essaline import plots
    t = record["time"]
    ref_edges = measure.rising_edges(t, record["v(ref)"], corner.vdd / 2)
    fb_edges = measure.rising_edges(t, record["v(fb)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > FULL_RELEASE]
    delays = measure.nearest_delays(ref_edges, fb_edges) * 1e12
    step = max(1, len(t) // 20000)
    plots.lock_transient_png(path, t[::step], record["v(xpll.vctrl)"][::step], ref_edges, delays, FULL_RELEASE,
                             f"Whole loop on transistors, {corner.name}, 800 MHz (vco {view(extracted)})")


if __name__ == "__main__":
    sys.exit(main())
