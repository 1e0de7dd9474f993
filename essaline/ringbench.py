"""Ring tuning bench, run by the sign-off tool as a command bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import measure, spice
from essaline.spice import BenchError

BANDS = tuple(range(8))
WINDOW = (0.70, 1.20)
SWEEP = tuple(np.round(np.linspace(0.70, 1.20, 7), 4))
BAND_SWEEP = tuple(np.round(np.linspace(0.70, 1.20, 11), 4))
TARGET = 800e6
LAG_TOLERANCE = 0.03
DIODE_UNITS = 8
DECK = Path("benches/ring.sp")
PROBES = "v(p0) v(p4) v(p1) v(p5) v(xvco.vring) i(vvco) i(vpump)"

# The converter's mirror gate (vpb) carries several pF and settles over about
# 5 ns, so the step in vring as a ring starts kicks it and leaves the frequency
# up to 3 % fast for tens of ns. Each point is therefore run twice. A start-up
# run from the cycle snapshot gives the ring's mean vring and period, and the
# read run starts from the same snapshot with vring at that mean, so vpb
# starts at its operating point and nothing kicks it. The read skips the
# first two cycles, in which the outputs build up their swing and the second
# still runs up to 0.1 % slow, and measures the next READ_CYCLES.
STEPS_PER_CYCLE = 50
STEP = 20e-12
SKIP_CYCLES = 2
READ_CYCLES = 3
START_CYCLES = 2
SLOWEST = 0.75
SLOW_START = 3
DEFAULT_START_V = 1.0

# long run for the settling check
LONG_RUN = 60e-9
LONG_CYCLES = 3


def estimated_frequency(band, vctrl):
    """Typical frequency in Hz of the extracted vco, to size the start-up run and its step."""
    return 1e6 * (272 + 34 * band + (vctrl - 0.70) / 0.50 * (569 + 28 * band))


def start_run(band, vctrl, slow=False):
    """Stop time and largest step of the start-up run.

    It lasts START_CYCLES periods at SLOWEST times the typical frequency,
    which covers every corner, and SLOW_START times that when a point is run
    again.
    """
    period = 1 / estimated_frequency(band, vctrl)
    stop = START_CYCLES * period / SLOWEST * (SLOW_START if slow else 1)
    return stop, period / STEPS_PER_CYCLE


def read_run(period):
    """Stop time and largest step of the read run, from the start-up run's period.

    The snapshot puts the first rising edge of stage 0 about 0.3 of a period
    in, and SKIP_CYCLES cycles after it are skipped. Steps of 20 ps keep band
    0's frequency within 0.02 % of that with 10 ps, where 50 a cycle would put
    it 0.2 % fast.
    """
    return (SKIP_CYCLES + READ_CYCLES + 0.8) * period, read_step(period)


def read_step(period):
    return min(STEP, period / STEPS_PER_CYCLE)


# decks

def point_control(band, vctrl, stop, step, record, start_v=DEFAULT_START_V):
    """Control lines of one transient at (band, vctrl), from the deck's snapshot scaled to start_v."""
    return f"""alterparam band={band}
alterparam vc={vctrl:g}
alterparam start_v={start_v:.6g}
reset
tran 5p {stop:.6g} 0 {step:.4g}
wrdata {record} {PROBES}"""


def start_deck(top, points, folder, prefix="start", slow=False):
    runs = [point_control(band, vctrl, *start_run(band, vctrl, slow), folder / f"{prefix}_{index}.txt")
            for index, (band, vctrl) in enumerate(points)]
    return spice.compose(DECK, top, "", "\n".join(runs))


def read_deck(top, points, starts, folder):
    """One read run a point, started from the (period, mean vring) of its start-up run."""
    runs = [point_control(band, vctrl, *read_run(period), folder / f"point_{index}.txt", vring)
            for index, ((band, vctrl), (period, vring)) in enumerate(zip(points, starts))]
    return spice.compose(DECK, top, "", "\n".join(runs))


def long_deck(top, points, starts, folder):
    runs = [point_control(band, vctrl, LONG_RUN, read_step(period), folder / f"long_{index}.txt")
            for index, ((band, vctrl), (period, _)) in enumerate(zip(points, starts))]
    return spice.compose(DECK, top, "", "\n".join(runs))


# measurement

def point_figures(t, stage0, stage1, vring, currents):
    """Frequency, stage lag, mean vring and mean currents over whole cycles.

    stage0 and stage1 are the differential outputs (p0 - p4 and p1 - p5) of
    the first two stages. The lag of stage 1 behind stage 0 is returned as a
    fraction of the period, 1/8 when the ring runs in its wanted mode. The
    means are taken between the first and the last rising edge of stage 0, so
    a part cycle at either end does not bias them. Returns (frequency in Hz,
    lag, vring in V, [mean of each current in A]).
    """
    t, stage0 = measure.waveform(t, stage0, "stage0")
    stage1 = measure.matching("stage1", stage1, t)
    edges = measure.rising_edges(t, stage0, 0.0)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} rising edges found, at least 3 are needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)

    later = measure.rising_edges(t, stage1, 0.0)
    later = later[later > edges[0]]
    if len(later) == 0:
        raise measure.MeasureError("stage 1 has no rising edge after stage 0")
    lag = ((later[0] - edges[0]) / period) % 1.0

    vring = measure.matching("vring", vring, t)
    means = [measure.average(t, measure.matching("current", current, t), edges[0], edges[-1])
             for current in currents]
    return 1 / period, lag, measure.average(t, vring, edges[0], edges[-1]), means


def last_cycle(t, stage0, vring):
    """Period and mean vring over the last whole cycle of stage 0, in s and V."""
    t, stage0 = measure.waveform(t, stage0, "stage0")
    vring = measure.matching("vring", vring, t)
    edges = measure.rising_edges(t, stage0, 0.0)
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} rising edges found, at least 2 are needed")
    return edges[-1] - edges[-2], measure.average(t, vring, edges[-2], edges[-1])


def ring_current(supply, pump):
    """The ring's own current from the vco's supply current and the pump current, in A.

    vring is inside the drawn vco, so the ring current can't be sensed
    directly. The supply (as ngspice gives it, negative when it delivers)
    carries the ring, the converter's diode of eight units and the pump
    mirror's one unit, so the diode's current is taken as eight pump currents.
    """
    current = -supply - (1 + DIODE_UNITS) * pump
    if not current > 0 or not pump > 0:
        raise measure.MeasureError(f"supply {supply:g} A and pump {pump:g} A leave no ring current")
    return current


def overlap_pct(table):
    """Smallest overlap of adjacent bands in %, (f_high(b) - f_low(b+1)) / f_low(b+1).

    The lowest and highest frequencies of each band are those at the ends of
    its control sweep.
    """
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise measure.MeasureError(f"adjacent bands are needed, not {bands}")
    worst = None
    for band in bands[:-1]:
        high = max(_band(table, band)["f"])
        low = min(_band(table, band + 1)["f"])
        overlap = (high - low) / low * 100
        worst = overlap if worst is None else min(worst, overlap)
    return float(worst)


def searched_band(table, vctrl, target=TARGET):
    """The fastest band whose frequency at vctrl is not above target, as the band search picks.

    Band 0 is the answer when every band is above target.
    """
    picked = None
    for band in sorted(table):
        row = _band(table, band, ("vctrl", "f"))
        if _interpolate(vctrl, row["vctrl"], row["f"]) <= target:
            picked = band
    return min(table) if picked is None else picked


def lock_point(table, band, target=TARGET):
    """Control voltage, elasticities and K_CCO where the band reaches target.

    Each figure comes from the two sweep points around the lock point. The
    elasticity (I/f) df/dI is taken against the pump current, which copies
    I_ctrl and so sets the loop's crossover, and ring_elasticity against the
    ring's own current. They part where the mirror runs out of headroom.
    MeasureError is raised when target is outside the band's sweep.
    """
    row = _band(table, band, ("vctrl", "f", "iring", "ipump"))
    vctrl, f = row["vctrl"], row["f"]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError(f"band {band} does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise measure.MeasureError(f"band {band} spans {f[0] / 1e6:.0f} to {f[-1] / 1e6:.0f} MHz, "
                                   f"not {target / 1e6:.0f} MHz")
    high = int(np.clip(np.searchsorted(f, target), 1, len(f) - 1))
    low = high - 1

    def elasticity(current):
        if current[low] <= 0 or current[high] <= current[low]:
            raise measure.MeasureError(f"band {band} current does not rise between "
                                       f"{vctrl[low]:g} and {vctrl[high]:g} V")
        return float(np.log(f[high] / f[low]) / np.log(current[high] / current[low]))

    return {
        "vctrl": float(np.interp(target, f, vctrl)),
        "elasticity": elasticity(row["ipump"]),
        "ring_elasticity": elasticity(row["iring"]),
        "kcco": float((f[high] - f[low]) / (vctrl[high] - vctrl[low])),
    }


def _band(table, band, keys=("f",)):
    try:
        row = table[band]
        return {key: measure.samples(f"band {band} {key}", row[key]) for key in keys}
    except KeyError as error:
        raise measure.MeasureError(f"band {band} has no {error}") from None


def _interpolate(x, xs, ys):
    if not xs[0] <= x <= xs[-1]:
        raise measure.MeasureError(f"{x:g} V is outside the sweep {xs[0]:g} to {xs[-1]:g} V")
    return float(np.interp(x, xs, ys))


# running

def tuning_table(corner, bands=BANDS, vctrls=WINDOW):
    """Frequency, vring and ring current of each band at each control voltage.

    Returns {band: {"vctrl": [...], "f": [...], "vring": [...], "iring": [...],
    "ipump": [...]}} with arrays in V, Hz, V, A and A. ipump is the pump
    mirror's output, held at VDD/2.
    """
    points = [(band, float(vctrl)) for band in bands for vctrl in vctrls]
    table = {band: {"vctrl": [], "f": [], "vring": [], "iring": [], "ipump": []} for band in bands}
    for (band, vctrl), figures in zip(points, read_points(corner, points)):
        f, vring, current, pump = figures
        row = table[band]
        row["vctrl"].append(vctrl)
        row["f"].append(f)
        row["vring"].append(vring)
        row["iring"].append(current)
        row["ipump"].append(pump)
    return {band: {key: np.array(values) for key, values in row.items()} for band, row in table.items()}


def read_points(corner, points, starts=None):
    """(frequency, mean vring, ring current, pump current) of each point, read once it has settled."""
    starts = start_points(corner, points) if starts is None else starts
    corner.run("ring", read_deck(corner.top, points, starts, corner.folder))
    figures = []
    for index, (band, vctrl) in enumerate(points):
        data = _record(corner.folder / f"point_{index}.txt", band, vctrl)
        figures.append(_read_figures(after_start(data), band, vctrl, READ_CYCLES))
    return figures


def after_start(data, cycles=SKIP_CYCLES):
    """The record from halfway through the last of the first `cycles` whole cycles of stage 0.

    A record with fewer cycles is returned whole, for the cycle count to reject.
    """
    edges = measure.rising_edges(data[:, 0], data[:, 1] - data[:, 2], 0.0)
    if len(edges) <= cycles:
        return data
    return data[data[:, 0] >= (edges[cycles - 1] + edges[cycles]) / 2]


def start_points(corner, points):
    """(period, mean vring) of each point's last whole cycle in its start-up run.

    A point with no whole cycle in it is run again SLOW_START times longer.
    """
    corner.run("ring_start", start_deck(corner.top, points, corner.folder))
    starts = [_start_figures(corner.folder / f"start_{index}.txt", *point)
              for index, point in enumerate(points)]
    slow = [index for index, start in enumerate(starts) if start is None]
    if slow:
        corner.run("ring_start_slow", start_deck(corner.top, [points[index] for index in slow],
                                                 corner.folder, prefix="slow", slow=True))
        for order, index in enumerate(slow):
            starts[index] = _start_figures(corner.folder / f"slow_{order}.txt", *points[index])
            if starts[index] is None:
                raise BenchError(f"band {points[index][0]} at {points[index][1]:g} V has no whole cycle "
                                 f"in its start-up run, so the ring does not run")
    return starts


def _start_figures(path, band, vctrl):
    data = _record(path, band, vctrl)
    if _cycles(data) < 1:
        return None
    try:
        return last_cycle(data[:, 0], data[:, 1] - data[:, 2], data[:, 5])
    except measure.MeasureError as error:
        raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None


def _read_figures(data, band, vctrl, cycles):
    if _cycles(data) < cycles:
        raise BenchError(f"band {band} at {vctrl:g} V has {_cycles(data)} whole cycles in its read, "
                         f"not {cycles}")
    try:
        f, lag, vring, (supply, pump) = point_figures(
            data[:, 0], data[:, 1] - data[:, 2], data[:, 3] - data[:, 4], data[:, 5], (data[:, 6], data[:, 7]))
        current = ring_current(supply, pump)
    except measure.MeasureError as error:
        raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None
    if abs(lag - 0.125) > LAG_TOLERANCE:
        raise BenchError(f"band {band} at {vctrl:g} V: stage 1 lags stage 0 by {lag:.3f} of a period, "
                         f"not 1/8, so the ring runs in another mode")
    return f, vring, current, pump


def _record(path, band, vctrl):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"band {band} at {vctrl:g} V has no readable record: {error}") from None
    if data.shape[1] != 8 or len(data) < 10:
        raise BenchError(f"band {band} at {vctrl:g} V has a garbled record")
    return data


def _cycles(data):
    return max(len(measure.rising_edges(data[:, 0], data[:, 1] - data[:, 2], 0.0)) - 1, 0)


def settling_figures(corner, points):
    """Each point's settled read against the last LONG_CYCLES cycles of a LONG_RUN run at the same step."""
    starts = start_points(corner, points)
    settled = read_points(corner, points, starts)
    corner.run("ring_long", long_deck(corner.top, points, starts, corner.folder))
    figures = {}
    worst = 0.0
    for index, ((band, vctrl), (f, *_)) in enumerate(zip(points, settled)):
        data = _record(corner.folder / f"long_{index}.txt", band, vctrl)
        edges = measure.rising_edges(data[:, 0], data[:, 1] - data[:, 2], 0.0)
        if len(edges) < LONG_CYCLES + 2:
            raise BenchError(f"band {band} at {vctrl:g} V has too few cycles in its long run")
        tail = data[data[:, 0] >= (edges[-LONG_CYCLES - 2] + edges[-LONG_CYCLES - 1]) / 2]
        long_f, *_ = _read_figures(tail, band, vctrl, LONG_CYCLES)
        error = (f / long_f - 1) * 100
        point = f"b{band}_{round(vctrl * 1000)}mv"
        figures[f"settled_{point}_mhz"] = f / 1e6
        figures[f"long_{point}_mhz"] = long_f / 1e6
        figures[f"settling_error_{point}_pct"] = error
        worst = max(worst, abs(error))
    figures["settling_error_pct"] = worst
    return figures


def window_figures(table):
    figures = {
        "low_mhz": table[0]["f"][0] / 1e6,
        "high_mhz": table[7]["f"][-1] / 1e6,
        "overlap_pct": overlap_pct(table),
    }
    figures.update(table_figures(table))
    return figures


def band_figures(table, band, target=TARGET):
    """Where one band reaches target: reaches_target (0 or 1) and, if it does, target_vctrl_v."""
    row = _band(table, band, ("vctrl", "f"))
    figures = {"reaches_target": int(row["f"][0] <= target <= row["f"][-1])}
    if figures["reaches_target"]:
        figures["target_vctrl_v"] = lock_point(table, band, target)["vctrl"]
    figures.update(table_figures(table))
    return figures


def table_figures(table):
    figures = {}
    for band, row in table.items():
        for vctrl, f, vring, current, pump in zip(row["vctrl"], row["f"], row["vring"], row["iring"], row["ipump"]):
            point = f"b{band}_{round(vctrl * 1000)}mv"
            figures[f"f_{point}_mhz"] = f / 1e6
            figures[f"vring_{point}_v"] = vring
            figures[f"iring_{point}_ua"] = current * 1e6
            figures[f"ipump_{point}_ua"] = pump * 1e6
    return figures


def sweep_figures(table, vdd):
    """Band picked at VDD/2 and its lock point at 800 MHz."""
    band = searched_band(table, vdd / 2)
    point = lock_point(table, band)
    return {
        "searched_band": band,
        "lock_vctrl_v": point["vctrl"],
        "lock_elasticity": point["elasticity"],
        "lock_ring_elasticity": point["ring_elasticity"],
        "lock_kcco_ghz_per_v": point["kcco"] * 1e-9,
    }


def vco_view(netlist):
    """"schematic" or "extracted", from the vco subcircuit of the corner's netlist."""
    from essaline import lockbench

    return "extracted" if lockbench.vco_extracted(netlist) else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--sweep", metavar="PNG",
                      help="sweep every band over seven control voltages and plot the curves here")
    mode.add_argument("--band", type=int, choices=BANDS,
                      help="sweep this band alone over eleven control voltages in the window")
    mode.add_argument("--settling", action="store_true",
                      help="compare the settled read with a 60 ns run at the window's outer points")
    arguments = parser.parse_args(argv)
    figures = {}
    failure = None
    try:
        corner = spice.Corner()
        view = vco_view(corner.netlist)
        if arguments.sweep:
            table = tuning_table(corner, BANDS, SWEEP)
            from essaline import plots
            plots.tuning_curves_png(arguments.sweep, table,
                                    f"vco tuning at {corner.name}, {view} vco "
                                    f"(ringbench --sweep, make tuning)")
            figures.update(window_figures(table))
            figures.update(sweep_figures(table, corner.vdd))
        elif arguments.band is not None:
            figures.update(band_figures(tuning_table(corner, (arguments.band,), BAND_SWEEP), arguments.band))
        elif arguments.settling:
            figures.update(settling_figures(corner, [(BANDS[0], WINDOW[0]), (BANDS[-1], WINDOW[-1])]))
        else:
            figures.update(window_figures(tuning_table(corner)))
        figures["vco_extracted"] = int(view == "extracted")
    except (BenchError, measure.MeasureError, OSError) as error:
        failure = error
    figures["bench_cpu_s"] = spice.bench_cpu()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
