"""Net charge of the detector and pump against an ideal phase-frequency detector."""

import os
import sys
from pathlib import Path

import numpy as np

from essaline import rawfile
from essaline.measure import (MeasureError, average, increasing_edges, number, positive, rising_edges, segment,
                              waveform)

# The pattern of a 75 MHz or 150 MHz fb against 100 MHz repeats every 40 ns,
# so the window holds whole patterns and starts after one.
START = 40e-9
STOP = 80e-9
RUNS = {"slow": 1, "fast": -1}
PHASES = ("a", "b")


def ideal_times(ref_edges, fb_edges, start, stop):
    """Seconds an ideal detector holds up and dn within [start, stop].

    The ideal detector starts at rest before the first edge. A reference edge
    moves it one step toward up and an fb edge one step toward dn, holding at
    either end. A reference edge is taken before an fb edge at the same instant.
    """
    start, stop = number("start", start), number("stop", stop)
    if stop <= start:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is empty")
    ref = increasing_edges("reference edges", ref_edges)
    fb = increasing_edges("fb edges", fb_edges)

    events = sorted([(t, 1) for t in ref] + [(t, -1) for t in fb], key=lambda event: event[0])
    state = 0
    last = start
    held = {1: 0.0, 0: 0.0, -1: 0.0}
    for time, step in events:
        if time > stop:
            break
        if time > last:
            held[state] += time - last
            last = time
        state = max(-1, min(1, state + step))
    held[state] += stop - last
    return held[1], held[-1]


def net_charge(t, current, start, stop):
    """Integral of current over [start, stop], in coulombs."""
    t, current = waveform(t, current, "current")
    segment_t, segment_i = segment(t, current, number("start", start), number("stop", stop))
    return float(np.trapezoid(segment_i, segment_t))


def charge_share(t, ref, fb, pump_current, up_current, dn_current, threshold, start, stop):
    """Net pump charge over [start, stop] as a percentage of an ideal detector's.

    pump_current is the current into the filter, positive when it raises
    vctrl. The ideal detector drives the same pump with up_current and
    dn_current (both positive) for the time it would hold up and dn. The share
    is positive when the charge has the ideal's sign.
    """
    t, ref = waveform(t, ref, "ref")
    _, fb = waveform(t, fb, "fb")
    up_current = positive("up_current", up_current)
    dn_current = positive("dn_current", dn_current)

    up_time, dn_time = ideal_times(rising_edges(t, ref, threshold), rising_edges(t, fb, threshold), start, stop)
    ideal = up_current * up_time - dn_current * dn_time
    if abs(ideal) < 1e-3 * max(up_current, dn_current) * (stop - start):
        raise MeasureError("the ideal detector delivers no net charge over the window")
    charge = net_charge(t, pump_current, start, stop)
    span = stop - start
    return {
        "charge_pct": 100 * charge / ideal,
        "net_pc": charge * 1e12,
        "ideal_pc": ideal * 1e12,
        "ideal_up_pct": 100 * up_time / span,
        "ideal_dn_pct": 100 * dn_time / span,
    }


def high_share(t, v, threshold, start, stop):
    """Percentage of [start, stop] during which v is above threshold."""
    t, v = waveform(t, v, "v")
    return 100 * average(t, (v > number("threshold", threshold)).astype(float), start, stop)


def run_figures(record, vdd, direction):
    """Figures of one run, checking that its ideal charge has the expected direction."""
    try:
        t = record["time"]
        vectors = [record[name] for name in ("v(ref)", "v(fb)", "i(vq)", "i(vau)", "i(vad)", "v(up)", "v(dn)")]
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    ref, fb, pump, static_up, static_dn, up, dn = vectors

    # static pump currents over the window
    up_current = -average(t, static_up, START, STOP)
    dn_current = average(t, static_dn, START, STOP)

    figures = charge_share(t, ref, fb, pump, up_current, dn_current, vdd / 2, START, STOP)
    if np.sign(figures["ideal_pc"]) != direction:
        raise MeasureError("the ideal detector's charge has the wrong direction for this run")
    figures["up_pct"] = high_share(t, up, vdd / 2, START, STOP)
    figures["dn_pct"] = high_share(t, dn, vdd / 2, START, STOP)
    return figures


def worst_share(shares):
    """The lowest of the phases' shares, so a wrong-way phase is never averaged away."""
    values = [number("share", share) for share in shares]
    if not values:
        raise MeasureError("no share to judge")
    return min(values)


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = number("SIGNOFF_VDD", os.environ.get("SIGNOFF_VDD"))
        results = {}
        for run, direction in RUNS.items():
            shares = []
            for phase in PHASES:
                record = rawfile.read(folder / f"pfdcharge_{run}_{phase}.raw")
                figures = run_figures(record, vdd, direction)
                shares.append(figures["charge_pct"])
                for name, value in figures.items():
                    head, unit = name.rsplit("_", 1)
                    results[f"{head}_{run}_{phase}_{unit}"] = value
            results[f"charge_{run}_pct"] = worst_share(shares)
    except (MeasureError, rawfile.RawFileError) as error:
        print(f"pfd charge bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
