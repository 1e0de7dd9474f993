"""Adjacent-phase spacing of the eight phase outputs, read after each run of the spacing deck."""

import os
import sys
from pathlib import Path

import numpy as np

from essaline import rawfile
from essaline.measure import MeasureError, _average, _number, _waveform, rising_edges

PHASES = 8
START = 5e-9
MIN_CYCLES = 3
RECORD = "spacing.raw"


def spacing_errors(t, phases, threshold, start=START):
    """Mean error of each adjacent spacing against T/8, in seconds, and the period T.

    Entry k is the spacing from ph[k] to ph[k+1], and entry 7 the spacing from
    ph[7] to the next edge of ph[0]. Each cycle starts at a rising edge of ph[0]
    after start, and each other phase contributes its first rising edge at or
    after that one, so a phase that leads its neighbour shows up as a large
    error instead of being reordered. The spacings are averaged over every
    whole cycle in the record.
    """
    if len(phases) != PHASES:
        raise MeasureError(f"{len(phases)} phases given, {PHASES} are needed")
    threshold = _number("threshold", threshold)
    start = _number("start", start)
    edges = []
    for k, v in enumerate(phases):
        t, v = _waveform(t, v, f"ph{k}")
        edges.append(rising_edges(t, v, threshold))

    reference = edges[0][edges[0] >= start]
    if len(reference) < MIN_CYCLES + 1:
        raise MeasureError(f"ph0 has {len(reference)} rising edges after {start:.3g} s, "
                           f"{MIN_CYCLES + 1} are needed")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)

    # Each phase's edge in every cycle, as a delay from the cycle's ph0 edge.
    # The last cycles are dropped where a late phase has no edge left.
    cycles = len(reference) - 1
    for k in range(1, PHASES):
        index = np.searchsorted(edges[k], reference[:-1])
        cycles = min(cycles, int(np.sum(index < len(edges[k]))))
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{cycles} whole cycles with every phase, {MIN_CYCLES} are needed")
    delays = np.zeros((PHASES + 1, cycles))
    for k in range(1, PHASES):
        index = np.searchsorted(edges[k], reference[:cycles])
        delays[k] = edges[k][index] - reference[:cycles]
    delays[PHASES] = reference[1:cycles + 1] - reference[:cycles]

    spacings = np.diff(delays, axis=0).mean(axis=1)
    return spacings - period / PHASES, period


def figures(t, phases, threshold, start=START):
    """error_ps, the worst |spacing - T/8|, with rms_ps of the eight errors and the frequency."""
    errors, period = spacing_errors(t, phases, threshold, start)
    return {
        "error_ps": float(np.max(np.abs(errors)) * 1e12),
        "rms_ps": float(np.sqrt(np.mean(errors ** 2)) * 1e12),
        "freq_mhz": float(1e-6 / period),
    }


def duty_range(t, phases, threshold, start=START):
    """Lowest and highest share of time that a phase spends above threshold, in percent.

    The share is taken over whole periods of that phase, from its first rising
    edge after start to its last.
    """
    shares = []
    for k, v in enumerate(phases):
        t, v = _waveform(t, v, f"ph{k}")
        edges = rising_edges(t, v, threshold)
        edges = edges[edges >= start]
        if len(edges) < 2:
            raise MeasureError(f"ph{k} has fewer than two rising edges after {start:.3g} s")
        high = (v > threshold).astype(float)
        shares.append(100 * _average(t, high, edges[0], edges[-1]))
    return min(shares), max(shares)


def clock_power_mw(t, currents, vdd, start, stop):
    """Mean power in mW drawn through the given supply sources over [start, stop].

    ngspice reports the current of a supply that delivers power as negative.
    """
    total = np.zeros_like(np.asarray(t, dtype=float))
    for name, current in currents.items():
        t, current = _waveform(t, current, name)
        total = total - current
    power = _number("vdd", vdd) * _average(t, total, start, stop)
    if power <= 0:
        raise MeasureError("the supplies deliver no power, check the sign of the currents")
    return float(power * 1e3)


def record_figures(record, vdd):
    try:
        t = record["time"]
        phases = [record[f"v(ph{k})"] for k in range(PHASES)]
        currents = {name: record[name] for name in ("i(vdd)", "i(vlane)")}
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    threshold = vdd / 2
    results = figures(t, phases, threshold)
    low, high = duty_range(t, phases, threshold)
    results["duty_min_pct"] = low
    results["duty_max_pct"] = high
    reference = rising_edges(t, phases[0], threshold)
    reference = reference[reference >= START]
    results["power_mw"] = clock_power_mw(t, currents, vdd, reference[0], reference[-1])
    return results


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = _number("SIGNOFF_VDD", os.environ.get("SIGNOFF_VDD"))
        results = record_figures(rawfile.read(folder / RECORD), vdd)
    except (MeasureError, rawfile.RawFileError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
