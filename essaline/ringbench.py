"""Ring tuning bench, run by the sign-off tool as a command bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from essaline import measure, spice
from essaline.spice import BenchError

BANDS = tuple(range(8))
WINDOW = (0.70, 0.95, 1.20)
SWEEP = tuple(np.round(np.linspace(0.70, 1.20, 7), 4))
BAND_SWEEP = tuple(np.round(np.linspace(0.70, 1.20, 11), 4))
TARGET = 800e6
LAG_TOLERANCE = 0.03
DIODE_UNITS = 8
DECK = Path("benches/ring.sp")

# Each point starts from a snapshot of its cycle, so its start-up has died
# out by SETTLE (the first period after it is within 0.3 % of the last). The
# record after it is stretched for the slower bands. A point with fewer than
# two whole cycles in it (band 0 at the bottom of the window runs near
# 300 MHz) is run again with the slow settling and record.
SETTLE = 3e-9
RECORD = 6e-9
SLOW_SETTLE = 5e-9
SLOW_RECORD = 20e-9


def record_length(band):
    return RECORD * 15 / (8 + band)


# deck

def tuning_deck(deck, top, points, folder, prefix="point", slow=False):
    """The plain ring deck with the top included and one transient per (band, vctrl) point.

    Each point's record goes to folder/PREFIX_INDEX.txt, indexed as in points.
    """
    title, rest = deck.split("\n", 1)
    lines = [line for line in rest.splitlines() if line.strip().lower() != ".end"]
    runs = []
    for index, (band, vctrl) in enumerate(points):
        settle, stop = (SLOW_SETTLE, SLOW_SETTLE + SLOW_RECORD) if slow else (SETTLE, SETTLE + record_length(band))
        runs.append(f"""alterparam band={band}
alterparam vc={vctrl:g}
reset
tran 5p {stop:.4g} {settle:g} 20p
wrdata {folder}/{prefix}_{index}.txt v(p0) v(p4) v(p1) v(p5) v(xvco.vring) i(vvco) i(vpump)""")
    control = "\n".join(runs)
    return f"""{title}
.include {top}
{chr(10).join(lines)}
.control
set num_threads=1
{control}
quit
.endc
.end
"""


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
    t, stage0 = measure._waveform(t, stage0, "stage0")
    stage1 = measure._matching("stage1", stage1, t)
    edges = measure.rising_edges(t, stage0, 0.0)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} rising edges found, at least 3 are needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)

    later = measure.rising_edges(t, stage1, 0.0)
    later = later[later > edges[0]]
    if len(later) == 0:
        raise measure.MeasureError("stage 1 has no rising edge after stage 0")
    lag = ((later[0] - edges[0]) / period) % 1.0

    vring = measure._matching("vring", vring, t)
    means = [measure._average(t, measure._matching("current", current, t), edges[0], edges[-1])
             for current in currents]
    return 1 / period, lag, measure._average(t, vring, edges[0], edges[-1]), means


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
        return {key: measure._samples(f"band {band} {key}", row[key]) for key in keys}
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
    deck = DECK.read_text()
    corner.run("ring", tuning_deck(deck, corner.top, points, corner.folder))
    records = [_record(corner.folder / f"point_{index}.txt", band, vctrl)
               for index, (band, vctrl) in enumerate(points)]

    slow = [index for index, data in enumerate(records) if _cycles(data) < 2]
    if slow:
        corner.run("ring_slow", tuning_deck(deck, corner.top, [points[index] for index in slow],
                                            corner.folder, prefix="slow", slow=True))
        for order, index in enumerate(slow):
            records[index] = _record(corner.folder / f"slow_{order}.txt", *points[index])

    table = {band: {"vctrl": [], "f": [], "vring": [], "iring": [], "ipump": []} for band in bands}
    for (band, vctrl), data in zip(points, records):
        try:
            f, lag, vring, (supply, pump) = point_figures(
                data[:, 0], data[:, 1] - data[:, 3], data[:, 5] - data[:, 7], data[:, 9],
                (data[:, 11], data[:, 13]))
            current = ring_current(supply, pump)
        except measure.MeasureError as error:
            raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None
        if abs(lag - 0.125) > LAG_TOLERANCE:
            raise BenchError(f"band {band} at {vctrl:g} V: stage 1 lags stage 0 by {lag:.3f} of a period, "
                             f"not 1/8, so the ring runs in another mode")
        row = table[band]
        row["vctrl"].append(vctrl)
        row["f"].append(f)
        row["vring"].append(vring)
        row["iring"].append(current)
        row["ipump"].append(pump)
    return {band: {key: np.array(values) for key, values in row.items()} for band, row in table.items()}


def _record(path, band, vctrl):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"band {band} at {vctrl:g} V has no readable record: {error}") from None
    if data.shape[1] != 14 or len(data) < 10:
        raise BenchError(f"band {band} at {vctrl:g} V has a garbled record")
    return data


def _cycles(data):
    return len(measure.rising_edges(data[:, 0], data[:, 1] - data[:, 3], 0.0)) - 1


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
    parser.add_argument("--sweep", metavar="PNG",
                        help="sweep every band over seven control voltages and plot the curves here")
    parser.add_argument("--band", type=int, choices=BANDS,
                        help="sweep this band alone over eleven control voltages in the window")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        view = vco_view(corner.netlist)
        if arguments.sweep:
            table = tuning_table(corner, BANDS, SWEEP)
            from essaline import plots
            plots.tuning_curves_png(arguments.sweep, table,
                                    f"vco tuning at {corner.name}, {view} vco "
                                    f"(ringbench --sweep, make tuning)")
            figures = window_figures(table)
            figures.update(sweep_figures(table, corner.vdd))
        elif arguments.band is not None:
            figures = band_figures(tuning_table(corner, (arguments.band,), BAND_SWEEP), arguments.band)
        else:
            figures = window_figures(tuning_table(corner))
        figures["vco_extracted"] = int(view == "extracted")
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
