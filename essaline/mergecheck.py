"""Merged against unmerged extraction of the vco at one point of the corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import measure, spice
from essaline.spice import BenchError, bench_cpu, compose, cpu_seconds

DECK = Path("benches/vco_merge.sp")
BAND = 5
STOP = 30e-9
START = 10e-9
VECTORS = "v(p0) v(p4) i(vvco)"


def point(t, p0, p4, supply, start=START):
    """Frequency in Hz and mean vco supply current in A over the whole cycles after start."""
    t, p0 = measure.waveform(t, p0, "p0")
    stage = p0 - measure.matching("p4", p4, t)
    supply = measure.matching("supply current", supply, t)
    edges = measure.rising_edges(t, stage, 0.0)
    edges = edges[edges >= measure.number("start", start)]
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} ring cycles after {start:g} s, at least 3 whole ones are needed")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return frequency, -measure.average(t, supply, edges[0], edges[-1])


def difference_pct(reference, other):
    """|other / reference - 1| in percent."""
    reference = measure.positive("reference", reference)
    return abs(measure.number("value", other) / reference - 1) * 100


def run_point(corner, name, netlist, vctrl):
    for stale in corner.folder.glob(f"{name}.txt"):
        stale.unlink()
    control = f"""alterparam band={BAND}
alterparam vc={vctrl:.6g}
reset
tran 5p {STOP:g} 0 20p
wrdata {name}.txt {VECTORS}
rusage all"""
    log = corner.run(name, compose(DECK, corner.top, "", control), netlist=netlist)
    try:
        data = np.loadtxt(corner.folder / f"{name}.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the {name} record can't be read: {error}") from None
    if data.shape[1] != 4 or len(data) < 10:
        raise BenchError(f"the {name} record is garbled")
    frequency, current = point(data[:, 0], data[:, 1], data[:, 2], data[:, 3])
    return frequency, current, cpu_seconds(log)[0]


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        corner = spice.Corner()
        counts = corner.merged.get("vco")
        if counts is None:
            raise BenchError("the corner's netlist holds no vco subcircuit to merge")
        vctrl = corner.vdd / 2
        f_full, i_full, cpu_full = run_point(corner, "unmerged", corner.unmerged_netlist, vctrl)
        f_merged, i_merged, cpu_merged = run_point(corner, "merged", corner.netlist, vctrl)
        figures = {
            "vco_devices_unmerged": counts[0],
            "vco_devices_merged": counts[1],
            "band": BAND,
            "vctrl_v": vctrl,
            "f_unmerged_mhz": f_full * 1e-6,
            "f_merged_mhz": f_merged * 1e-6,
            "i_unmerged_ua": i_full * 1e6,
            "i_merged_ua": i_merged * 1e6,
            "frequency_error_pct": difference_pct(f_full, f_merged),
            "current_error_pct": difference_pct(i_full, i_merged),
            "unmerged_cpu_s": cpu_full,
            "merged_cpu_s": cpu_merged,
        }
        figures["error_pct"] = max(figures["frequency_error_pct"], figures["current_error_pct"])
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"merge check failed: {error}", file=sys.stderr)
        return 1
    figures["bench_cpu_s"] = bench_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
