"""Clock charge per edge of the lane load against a lane sampler, read after each run of its deck."""

import os
import sys
from pathlib import Path

import numpy as np

from essaline import rawfile
from essaline.measure import MeasureError, rising_edges

RECORD = "laneload.raw"
START = 3e-9
MIN_EDGES = 3
STATES = ("dlow", "dhigh")
PINS = {"dlow": ("sl", "ll"), "dhigh": ("sh", "lh")}


def _checked(t, v, i):
    try:
        t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    except (TypeError, ValueError):
        raise MeasureError("a waveform is not an array of numbers") from None
    if t.ndim != 1 or len(t) < 2 or len(v) != len(t) or len(i) != len(t):
        raise MeasureError("the waveforms must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("a waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v, i


def _integral(t, i, start, stop):
    inside = (t > start) & (t < stop)
    span_t = np.concatenate(([start], t[inside], [stop]))
    span_i = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.trapezoid(span_i, span_t))


def edge_charges(t, v, i, threshold, start=START):
    """Mean charge into a clock pin per rising and per falling edge, in coulombs.

    Each edge owns the span from halfway after the previous crossing to halfway
    before the next one, so the charge that the pin's inner nodes draw after the
    edge is counted with it. Edges whose span starts before start or runs past
    the record are left out. Returns (rising, falling); falling is negative.
    """
    t, v, i = _checked(t, v, i)
    rises = rising_edges(t, v, threshold)
    falls = rising_edges(t, -v, -threshold)
    edges = np.concatenate((rises, falls))
    order = np.argsort(edges)
    edges, up = edges[order], (np.arange(len(edges)) < len(rises))[order]
    bounds = (edges[:-1] + edges[1:]) / 2
    rising, falling = [], []
    for k in range(1, len(edges) - 1):
        if bounds[k - 1] < start:
            continue
        charge = _integral(t, i, bounds[k - 1], bounds[k])
        (rising if up[k] else falling).append(charge)
    if len(rising) < MIN_EDGES or len(falling) < MIN_EDGES:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling edges after "
                           f"{start:.3g} s, {MIN_EDGES} of each are needed")
    rise, fall = float(np.mean(rising)), float(np.mean(falling))
    if rise <= 0 or fall >= 0:
        raise MeasureError(f"the pin takes {rise:.3g} C on a rising edge and {fall:.3g} C on "
                           "a falling one, so the sense current or the clock is reversed")
    return rise, fall


def mismatch_pct(load, sampler):
    """Signed difference of the load's charge from the sampler's, in % of the sampler's."""
    if sampler == 0 or not np.isfinite(sampler) or not np.isfinite(load):
        raise MeasureError(f"charges {load!r} and {sampler!r} can't be compared")
    return 100.0 * (load / sampler - 1.0)


def record_figures(record, vdd, start=START):
    try:
        t = record["time"]
        pins = {name: (record[f"v(ck_{name})"], record[f"i(vsense_{name})"])
                for state in STATES for name in PINS[state]}
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    results = {}
    errors = []
    for state in STATES:
        sampler, load = (edge_charges(t, *pins[name], vdd / 2, start) for name in PINS[state])
        for k, edge in enumerate(("rise", "fall")):
            results[f"{edge}_sampler_{state}_fc"] = abs(sampler[k]) * 1e15
            results[f"{edge}_load_{state}_fc"] = abs(load[k]) * 1e15
            error = mismatch_pct(load[k], sampler[k])
            results[f"{edge}_{state}_pct"] = error
            errors.append(abs(error))
    results["worst_pct"] = max(errors)
    return results


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = record_figures(rawfile.read(folder / RECORD), vdd)
    except (KeyError, ValueError) as error:
        print(f"lane load bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
