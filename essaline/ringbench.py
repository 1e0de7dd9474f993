"""Ring tuning bench, run by the sign-off tool as a command bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import measure, spice
from essaline.spice import BenchError

BANDS = tuple(range(8))
WINDOW = (0.70, 0.95, 1.20)
SWEEP = tuple(np.round(np.linspace(0.70, 1.20, 7), 4))
TARGET = 800e6
DECK = Path("benches/ring.sp")

# Each point starts from a differential state, so its start-up has died out
# by SETTLE. The record after it is stretched for the slower bands, because
# band 0 at the bottom of the window runs near 200 MHz at ss.
SETTLE = 5e-9
RECORD = 10e-9


def record_length(band):
    return RECORD * 15 / (8 + band)


# deck

def tuning_deck(deck, top, points, folder):
    """The plain ring deck with the top included and one transient per (band, vctrl) point."""
    title, rest = deck.split("\n", 1)
    lines = [line for line in rest.splitlines() if line.strip().lower() != ".end"]
    runs = []
    for index, (band, vctrl) in enumerate(points):
        runs.append(f"""alterparam band={band}
alterparam vc={vctrl:g}
reset
tran 5p {SETTLE + record_length(band):.4g} {SETTLE:g} 20p
wrdata {folder}/point_{index}.txt v(xclock.p0) v(xclock.p4) v(vring) i(vsense)""")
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

def point_figures(t, p0, p4, vring, current):
    """Frequency in Hz, mean vring in V and mean ring current in A over whole cycles.

    The means are taken between the first and the last rising edge of p0 - p4,
    so a part cycle at either end does not bias them.
    """
    t = measure._samples("t", t)
    edges = measure.rising_edges(t, np.asarray(p0, dtype=float) - np.asarray(p4, dtype=float), 0.0)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} rising edges found, at least 3 are needed")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    vring = measure._matching("vring", vring, t)
    current = measure._matching("current", current, t)
    return (frequency, measure._average(t, vring, edges[0], edges[-1]),
            measure._average(t, current, edges[0], edges[-1]))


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
    """Control voltage, elasticity and K_CCO where the band reaches target.

    The elasticity (I/f) df/dI and the gain df/dvctrl come from the two sweep
    points around the lock point. MeasureError is raised when target is
    outside the band's sweep.
    """
    row = _band(table, band, ("vctrl", "f", "iring"))
    vctrl, f, current = row["vctrl"], row["f"], row["iring"]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError(f"band {band} does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise measure.MeasureError(f"band {band} spans {f[0] / 1e6:.0f} to {f[-1] / 1e6:.0f} MHz, "
                                   f"not {target / 1e6:.0f} MHz")
    index = int(np.clip(np.searchsorted(f, target), 1, len(f) - 1))
    low, high = index - 1, index
    if current[high] <= current[low] or current[low] <= 0:
        raise measure.MeasureError(f"band {band} current does not rise between "
                                   f"{vctrl[low]:g} and {vctrl[high]:g} V")
    return {
        "vctrl": float(np.interp(target, f, vctrl)),
        "elasticity": float(np.log(f[high] / f[low]) / np.log(current[high] / current[low])),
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

    Returns {band: {"vctrl": [...], "f": [...], "vring": [...], "iring": [...]}}
    with arrays in V, Hz, V and A.
    """
    points = [(band, float(vctrl)) for band in bands for vctrl in vctrls]
    deck = tuning_deck(DECK.read_text(), corner.top, points, corner.folder)
    corner.run("ring", deck)

    table = {band: {"vctrl": [], "f": [], "vring": [], "iring": []} for band in bands}
    for index, (band, vctrl) in enumerate(points):
        path = corner.folder / f"point_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"band {band} at {vctrl:g} V has no readable record: {error}") from None
        if data.shape[1] != 8 or len(data) < 10:
            raise BenchError(f"band {band} at {vctrl:g} V has a garbled record")
        try:
            f, vring, current = point_figures(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7])
        except measure.MeasureError as error:
            raise BenchError(f"band {band} at {vctrl:g} V: {error}") from None
        row = table[band]
        row["vctrl"].append(vctrl)
        row["f"].append(f)
        row["vring"].append(vring)
        row["iring"].append(current)
    return {band: {key: np.array(values) for key, values in row.items()} for band, row in table.items()}


def window_figures(table):
    figures = {
        "low_mhz": table[0]["f"][0] / 1e6,
        "high_mhz": table[7]["f"][-1] / 1e6,
        "overlap_pct": overlap_pct(table),
    }
    for band, row in table.items():
        for vctrl, f, vring, current in zip(row["vctrl"], row["f"], row["vring"], row["iring"]):
            point = f"b{band}_{round(vctrl * 1000)}mv"
            figures[f"f_{point}_mhz"] = f / 1e6
            figures[f"vring_{point}_v"] = vring
            figures[f"iring_{point}_ua"] = current * 1e6
    return figures


def sweep_figures(table, vdd):
    """Band picked at VDD/2 and its lock point at 800 MHz."""
    band = searched_band(table, vdd / 2)
    point = lock_point(table, band)
    return {
        "searched_band": band,
        "lock_vctrl_v": point["vctrl"],
        "lock_elasticity": point["elasticity"],
        "lock_kcco_ghz_per_v": point["kcco"] * 1e-9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", metavar="PNG",
                        help="sweep every band over seven control voltages and plot the curves here")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        if arguments.sweep:
            table = tuning_table(corner, BANDS, SWEEP)
            from essaline import plots
            plots.tuning_curves_png(arguments.sweep, table,
                                    f"Ring tuning at {corner.name}, schematic with wire loads "
                                    f"(ringbench --sweep)")
            figures = window_figures(table)
            figures.update(sweep_figures(table, corner.vdd))
        else:
            figures = window_figures(tuning_table(corner))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
