"""Phase spacing bench, run by the sign-off tool as a command bench, one mismatch draw a run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from essaline import rawfile, spice
from essaline.measure import MeasureError, average, number, rising_edges, waveform
from essaline.spice import BenchError

DECK = Path("benches/spacing.sp")
RECORD = "spacing.raw"
VECTORS = ("v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(p0) v(p4) v(xvco.vring) "
           "i(vdd) i(vlane)")
PHASES = 8

# The deck starts from a snapshot of the settled cycle. The first three ph0
# edges are left for settling and the spacings are averaged over the three
# whole cycles after them. STOP holds those at periods up to 1.33 ns (750 MHz),
# since the first edge comes near 0.42 of a period, and a slower draw is run
# again with a record to fit.
SETTLE_CYCLES = 3
MIN_CYCLES = 3
STOP = 8.6e-9
SETTLE_PS = 1.0


def cycle_errors(t, phases, threshold, start):
    """Error of each adjacent spacing against T/8 in every whole cycle, in seconds, and the period T.

    Row i holds cycle i and column k the spacing from ph[k] to ph[k+1], with
    column 7 the spacing from ph[7] to the next edge of ph[0]. Each cycle starts
    at a rising edge of ph[0] after start, and each other phase contributes its
    first rising edge at or after that one, so a phase that leads its neighbour
    shows up as a large error instead of being reordered. T is the mean period
    of ph[0] after start.
    """
    if len(phases) != PHASES:
        raise MeasureError(f"{len(phases)} phases given, {PHASES} are needed")
    threshold = number("threshold", threshold)
    start = number("start", start)
    edges = []
    for k, v in enumerate(phases):
        t, v = waveform(t, v, f"ph{k}")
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

    spacings = np.diff(delays, axis=0).T
    return spacings - period / PHASES, period


def spacing_errors(t, phases, threshold, start):
    """Mean error of each adjacent spacing against T/8 over the whole cycles, in seconds, and T."""
    errors, period = cycle_errors(t, phases, threshold, start)
    return errors.mean(axis=0), period


def figures(t, phases, threshold, start, settle_ps=SETTLE_PS):
    """error_ps, the worst |spacing - T/8|, with rms_ps of the eight errors, the period and frequency.

    settle_ps is the largest change of a spacing from the first whole cycle to
    the last. A record in which it exceeds the given bound has not settled,
    so its mean would not be the draw's own spacing, and MeasureError is raised.
    """
    errors, period = cycle_errors(t, phases, threshold, start)
    mean = errors.mean(axis=0)
    settle = float(np.max(np.abs(errors[-1] - errors[0])) * 1e12)
    if settle > number("settle bound", settle_ps):
        raise MeasureError(f"a spacing moves {settle:.3g} ps over the record, more than {settle_ps:g} ps, "
                           "so the ring has not settled")
    return {
        "error_ps": float(np.max(np.abs(mean)) * 1e12),
        "rms_ps": float(np.sqrt(np.mean(mean ** 2)) * 1e12),
        "period_ps": float(period * 1e12),
        "freq_mhz": float(1e-6 / period),
        "settle_ps": settle,
        "cycles": len(errors),
    }


def duty_range(t, phases, threshold, start):
    """Lowest and highest share of time that a phase spends above threshold, in percent.

    The share is taken over whole periods of that phase, from its first rising
    edge after start to its last.
    """
    shares = []
    for k, v in enumerate(phases):
        t, v = waveform(t, v, f"ph{k}")
        edges = rising_edges(t, v, threshold)
        edges = edges[edges >= start]
        if len(edges) < 2:
            raise MeasureError(f"ph{k} has fewer than two rising edges after {start:.3g} s")
        high = (v > threshold).astype(float)
        shares.append(100 * average(t, high, edges[0], edges[-1]))
    return min(shares), max(shares)


def clock_power_mw(t, currents, vdd, start, stop):
    """Mean power in mW drawn through the given supply sources over [start, stop].

    ngspice reports the current of a supply that delivers power as negative.
    """
    total = np.zeros_like(np.asarray(t, dtype=float))
    for name, current in currents.items():
        t, current = waveform(t, current, name)
        total = total - current
    power = number("vdd", vdd) * average(t, total, start, stop)
    if power <= 0:
        raise MeasureError("the supplies deliver no power, check the sign of the currents")
    return float(power * 1e3)


def measured_start(t, ph0, threshold):
    """Time of the first ph0 edge after the settling cycles, from which the spacings are measured."""
    edges = rising_edges(t, ph0, threshold)
    if len(edges) <= SETTLE_CYCLES:
        raise MeasureError(f"ph0 has {len(edges)} rising edges, more than {SETTLE_CYCLES} are needed")
    return float(edges[SETTLE_CYCLES])


def needed_stop(t, ph0, threshold, margin=0.6):
    """None when the record holds every cycle that is measured, else a stop time that will.

    A record that is short of edges gives the stop from its own mean period,
    with margin periods after the last edge needed.
    """
    edges = rising_edges(t, ph0, threshold)
    needed = SETTLE_CYCLES + MIN_CYCLES + 1
    if len(edges) >= needed:
        return None
    if len(edges) < 2:
        raise MeasureError(f"ph0 has {len(edges)} rising edges, the ring does not run")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return float(edges[0] + (needed - 1 + margin) * period)


def mismatch_flag(header):
    """1 for a run with device mismatch, 0 for the nominal run, from the corner's model header."""
    found = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasureError(f"the model header sets MC_MM_SWITCH {len(found)} times ({', '.join(found)}), "
                           "once to 0 or 1 is needed")
    return int(found[0])


def record_figures(record, vdd):
    try:
        t = record["time"]
        phases = [record[f"v(ph{k})"] for k in range(PHASES)]
        currents = {name: record[name] for name in ("i(vdd)", "i(vlane)")}
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    threshold = vdd / 2
    start = measured_start(t, phases[0], threshold)
    results = figures(t, phases, threshold, start)
    low, high = duty_range(t, phases, threshold, start)
    results["duty_min_pct"] = low
    results["duty_max_pct"] = high
    reference = rising_edges(t, phases[0], threshold)
    reference = reference[reference >= start]
    results["power_mw"] = clock_power_mw(t, currents, vdd, reference[0], reference[-1])
    return results


def deck(top, stop=STOP, root=spice.ROOT):
    control = f"""tran 2p {stop:.4g} 0 5p
write {RECORD} {VECTORS}
rusage all"""
    return spice.compose(DECK, top, "", control, root)


def simulate(corner, stop):
    spice.clear(corner.folder, RECORD)
    log = corner.run("spacing", deck(corner.top, stop))
    return rawfile.read(corner.folder / RECORD), log


def run(corner):
    """Simulate the corner's draw and measure it; the figures, with the vco's device counts.

    mismatch is 0 in the nominal run, so its error_ps and freq_mhz are the
    nominal figures. A draw too slow for STOP is run once more with the record
    that its own period needs.
    """
    mismatch = mismatch_flag(corner.header)
    record, log = simulate(corner, STOP)
    analysis, points = spice.cpu_seconds(log)
    try:
        longer = needed_stop(record["time"], record["v(ph0)"], corner.vdd / 2)
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    if longer is not None:
        record, log = simulate(corner, longer)
        more_analysis, more_points = spice.cpu_seconds(log)
        analysis += more_analysis
        points += more_points
    results = {"mismatch": mismatch, **record_figures(record, corner.vdd)}
    results["stop_ns"] = (longer or STOP) * 1e9
    results["analysis_s"] = analysis
    results["points"] = points
    before, after = corner.merged.get("vco", (0, 0))
    results["vco_devices"] = after
    results["vco_devices_unmerged"] = before
    return results


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        results = run(spice.Corner())
    except (BenchError, MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        return 1
    results["bench_cpu_s"] = spice.bench_cpu()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
