"""Phase spacing bench, run by the sign-off tool as a command bench, one mismatch draw a run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from essaline import rawfile, spice
from essaline.measure import MeasureError, average, cycle_means, number, rising_edges, samples, waveform
from essaline.spice import BenchError

DECK = Path("benches/spacing.sp")
BUFFERS_DECK = Path("benches/spacing_buffers.sp")
RECORD = "spacing.raw"
RING_RECORD = "spacing_ring.raw"
BUFFERS_RECORD = "spacing_buffers.raw"
RING_TABLE = "spacing_ring.txt"
PHASES = 8
VECTORS = ("v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(p0) v(p4) v(xvco.vring) "
           "i(vdd) i(vlane) " + " ".join(f"v(xclock.xph{k}.a)" for k in range(PHASES)))
RING_NODES = [f"p{k}" for k in range(PHASES)] + ["xvco.vring"]

# Each draw takes three runs, so that it is read once the phase buffers'
# bias has settled without 60 ns more of the whole clock (the bias time
# constant is 8 to 15 ns over the corners). The ring run starts the whole clock from the
# snapshot and gives the draw's own ring cycle and a handover instant in it.
# The buffers run replays that cycle into the draw's buffers alone for
# BUFFER_CYCLES cycles, and an exponential fitted to the coupled nodes'
# cycle means gives their settled bias. The read run starts the whole clock
# from the ring's state and those biases at the handover instant.
#
# The buffers alone settle within about 0.7 mV of the bias that they take in
# the whole clock, even on the whole clock's own settled cycle, and a coupled
# node 1 mV off moves its buffer's edge by about 0.25 ps. The read run fits
# the settling that is left, and its figures say how far the read is from it.
RING_STOP = 4.4e-9
BUFFER_CYCLES = 16
RAIL_MARGIN = 0.2
TAU_GRID = np.geomspace(1e-9, 100e-9, 300)
SETTLED_MOVE = 20e-6

# The table holds a point every 5 ps at 800 MHz, the runs' largest step.
TABLE_POINTS = 250

# The read run's first three ph0 edges are left for the ring and the divider
# to settle from the handover, and the spacings are averaged over the three
# whole cycles after them. STOP holds those at periods up to 1.33 ns
# (750 MHz), since the first edge comes near 0.42 of a period, and a slower
# draw is run again with a record to fit.
SETTLE_CYCLES = 3
MIN_CYCLES = 3
STOP = 8.6e-9
RESIDUE_MV = 1.5


def waveforms(t, values, name, count=PHASES):
    """t and each of values as checked waveforms; there must be count of them."""
    if len(values) != count:
        raise MeasureError(f"{len(values)} of {name} given, {count} are needed")
    checked = []
    for k, v in enumerate(values):
        t, v = waveform(t, v, f"{name} {k}")
        checked.append(v)
    return t, checked


def cycle_errors(t, phases, threshold, start):
    """Error of each adjacent spacing against T/8 in every whole cycle, in seconds, and the period T."""
    errors, period, _ = timed_cycle_errors(t, phases, threshold, start)
    return errors, period


def timed_cycle_errors(t, phases, threshold, start):
    """cycle_errors with the time at which each cycle starts.

    Row i holds cycle i and column k the spacing from ph[k] to ph[k+1], with
    column 7 the spacing from ph[7] to the next edge of ph[0]. Each cycle starts
    at a rising edge of ph[0] after start, and each other phase contributes its
    first rising edge at or after that one, so a phase that leads its neighbour
    shows up as a large error instead of being reordered. T is the mean period
    of ph[0] after start.
    """
    t, phases = waveforms(t, phases, "phases")
    threshold = number("threshold", threshold)
    start = number("start", start)
    edges = [rising_edges(t, v, threshold) for v in phases]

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
    return spacings - period / PHASES, period, reference[:cycles]


def spacing_errors(t, phases, threshold, start):
    """Mean error of each adjacent spacing against T/8 over the whole cycles, in seconds, and T."""
    errors, period = cycle_errors(t, phases, threshold, start)
    return errors.mean(axis=0), period


def exponential_fit(x, y, taus=TAU_GRID):
    """Final values, amplitudes and the one time constant of y = final + amplitude exp(-x/tau).

    y holds a column for each series, and the columns share tau, which is
    taken from taus and refined around the best. Series that all move less
    than SETTLED_MOVE have no time constant to find, and keep whichever fits.
    """
    x = samples("fit times", x)
    y = np.asarray(y, dtype=float)
    if y.ndim == 1:
        y = y[:, np.newaxis]
    if y.ndim != 2 or len(y) != len(x) or len(x) < 4:
        raise MeasureError(f"{len(x)} times and values of shape {y.shape} to fit, at least 4 of each are needed")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the fitted values hold NaN or infinite values")

    def fit(tau):
        design = np.column_stack((np.ones_like(x), np.exp(-(x - x[0]) / tau)))
        solution, *_ = np.linalg.lstsq(design, y, rcond=None)
        return float(np.sum((design @ solution - y) ** 2)), solution

    residuals = [fit(tau)[0] for tau in taus]
    best = int(np.argmin(residuals))
    if best in (0, len(taus) - 1):
        if np.max(np.ptp(y, axis=0)) > SETTLED_MOVE:
            raise MeasureError("the settling has no time constant inside the fitted range")
        tau = float(taus[best])
    else:
        fine = np.geomspace(taus[best - 1], taus[best + 1], 101)
        tau = float(fine[int(np.argmin([fit(value)[0] for value in fine]))])
    _, (final, amplitude) = fit(tau)
    return final, amplitude * np.exp(x[0] / tau), tau


def settle_residues(values, times, tau, read=None):
    """Mean of each column over the cycles read less its fitted final value.

    values holds a row a cycle, as from cycle_errors, and times the cycles'
    times. Each column is fitted with final + b exp(-t/tau) at the given tau,
    and read (every cycle unless given) marks the cycles that are averaged.
    """
    values = np.asarray(values, dtype=float)
    times = samples("cycle times", times)
    tau = number("tau", tau)
    if values.ndim != 2 or len(values) != len(times) or len(times) < 3:
        raise MeasureError(f"{len(times)} cycle times for values of shape {values.shape}, "
                           "at least 3 cycles are needed")
    if not np.all(np.isfinite(values)) or tau <= 0:
        raise MeasureError("the values or the time constant are not finite and positive")
    read = np.ones(len(times), dtype=bool) if read is None else np.asarray(read, dtype=bool)
    design = np.column_stack((np.ones_like(times), np.exp(-(times - times[0]) / tau)))
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    return values[read].mean(axis=0) - solution[0]


def figures(t, phases, threshold, start, tau):
    """error_ps, the worst |spacing - T/8|, with rms_ps of the eight errors, the period and frequency.

    residue_ps is the spacing farthest from the final value of its
    exponential fit (settle_residues at the buffers' time constant tau),
    signed as the read less the final value. It is fitted to the few cycles
    read, so it carries a few hundredths of a ps of the cycles' own scatter.
    """
    errors, period, times = timed_cycle_errors(t, phases, threshold, start)
    mean = errors.mean(axis=0)
    residues = settle_residues(errors, times, tau) * 1e12
    worst = int(np.argmax(np.abs(residues)))
    return {
        "error_ps": float(np.max(np.abs(mean)) * 1e12),
        "rms_ps": float(np.sqrt(np.mean(mean ** 2)) * 1e12),
        "period_ps": float(period * 1e12),
        "freq_mhz": float(1e-6 / period),
        "residue_ps": float(residues[worst]),
        "cycles": len(errors),
    }


def bias_residues(t, coupled, edges, start, tau):
    """Mean of each coupled node over the cycles read less its fitted final value, in volts.

    edges are ph0's rising edges. The cycle means from the second edge on
    are fitted with final + b exp(-t/tau), and the mean is taken over the
    cycles that start at or after start.
    """
    t, coupled = waveforms(t, coupled, "coupled nodes")
    edges = np.asarray(edges, dtype=float)[1:]
    means = []
    for a in coupled:
        centres, cycle = cycle_means(t, a, edges)
        means.append(cycle)
    read = edges[:-1] >= number("start", start)
    if np.count_nonzero(read) < 1:
        raise MeasureError("no whole cycle of the coupled nodes is read")
    return settle_residues(np.column_stack(means), centres, tau, read)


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


def record_figures(record, vdd, tau, residue_mv=RESIDUE_MV):
    """The read run's figures. residue_mv is the coupled node read farthest from its fitted settled bias.

    A read in which it exceeds the given bound was taken before the buffers'
    bias settled, so its spacings would not be the draw's own, and
    MeasureError is raised.
    """
    try:
        t = record["time"]
        phases = [record[f"v(ph{k})"] for k in range(PHASES)]
        coupled = [record[f"v(xclock.xph{k}.a)"] for k in range(PHASES)]
        currents = {name: record[name] for name in ("i(vdd)", "i(vlane)")}
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None
    threshold = vdd / 2
    start = measured_start(t, phases[0], threshold)
    results = figures(t, phases, threshold, start, tau)
    residues = bias_residues(t, coupled, rising_edges(t, phases[0], threshold), start, tau) * 1e3
    worst = int(np.argmax(np.abs(residues)))
    if abs(residues[worst]) > number("residue bound", residue_mv):
        raise MeasureError(f"xph{worst}'s coupled node is read {residues[worst]:.3g} mV from its fitted "
                           f"settled bias, more than {residue_mv:g} mV, so the buffers have not settled")
    results["residue_mv"] = float(residues[worst])
    low, high = duty_range(t, phases, threshold, start)
    results["duty_min_pct"] = low
    results["duty_max_pct"] = high
    reference = rising_edges(t, phases[0], threshold)
    reference = reference[reference >= start]
    results["power_mw"] = clock_power_mw(t, currents, vdd, reference[0], reference[-1])
    return results


# handover from the ring run to the buffers run and the read run

def ring_period(t, ph0, threshold):
    """Mean period of ph0 over its rising edges after the first, which the start from the snapshot may move."""
    edges = rising_edges(t, ph0, threshold)
    if len(edges) < 3:
        raise MeasureError(f"ph0 has {len(edges)} rising edges in the ring run, 3 are needed")
    return float((edges[-1] - edges[1]) / (len(edges) - 2))


def handover_time(t, firsts, vdd, period):
    """The instant in the record's last period at which every buffer's b is farthest from mid-rail, with b0 low.

    firsts holds each buffer's first inverter output b. As in the snapshot,
    every b must be within RAIL_MARGIN of a rail there, and b0 low keeps the
    divider's clock low at the operating point.
    """
    t, levels = waveforms(t, firsts, "first outputs")
    vdd = number("vdd", vdd)
    period = number("period", period)
    if period <= 0 or t[-1] - period < t[0]:
        raise MeasureError("the ring run is shorter than one period")
    times = np.linspace(t[-1] - period, t[-1], 1001)
    levels = np.array([np.interp(times, t, v) for v in levels])
    distance = np.min(np.abs(levels - vdd / 2), axis=0)
    distance[levels[0] > vdd / 2] = -np.inf
    best = int(np.argmax(distance))
    if distance[best] < vdd / 2 - RAIL_MARGIN:
        raise MeasureError(f"no instant in the ring run's last period has every b within {RAIL_MARGIN} V "
                           "of a rail and b0 low")
    return float(times[best])


def ring_table(t, ring, handover, period, cycles, points=TABLE_POINTS):
    """The ring's cycle that ends at handover, repeated for the given cycles and one more.

    A row for each time point, with the time from 0 and then each ring node.
    The table is laid out backwards from the end of the given cycles, so its
    first row and the row at cycles periods both hold the ring's state at
    handover. The cycle after that keeps the source from running off the
    table's end at the run's last point, where it would drop the ring nodes.
    """
    t, nodes = waveforms(t, ring, "ring nodes")
    handover = number("handover", handover)
    period = number("period", period)
    if period <= 0 or handover - period < t[0] or handover > t[-1]:
        raise MeasureError("the ring's cycle before the handover is not inside the ring run")
    index = np.arange((cycles + 1) * points + 1)
    back = ((cycles * points - index) % points) * period / points
    return np.column_stack([index * period / points] + [np.interp(handover - back, t, v) for v in nodes])


def settled_bias(t, coupled, period, cycles):
    """Each coupled node's handover value: its value at the end of the buffers run, less the fitted settling left there.

    The cycle means of the nodes after the first cycle are fitted together
    with exponential_fit. Returns the handover values, the settling that the
    fit leaves at the end of the run (the buffers run's residue) and the time
    constant.
    """
    period = number("period", period)
    edges = np.arange(cycles + 1) * period
    t, coupled = waveforms(t, coupled, "coupled nodes")
    if t[-1] < edges[-1] * (1 - 1e-6):
        raise MeasureError(f"the buffers run ends at {t[-1]:.4g} s, before its {cycles} cycles")
    ends, means = [], []
    for a in coupled:
        centres, cycle = cycle_means(t, a, np.minimum(edges, t[-1]))
        ends.append(a[-1])
        means.append(cycle[1:])
    _, amplitudes, tau = exponential_fit(centres[1:], np.column_stack(means))
    offsets = amplitudes * np.exp(-t[-1] / tau)
    return [float(end - offset) for end, offset in zip(ends, offsets)], [float(offset) for offset in offsets], tau


def ic_lines(voltages):
    """.ic lines that set the given nodes, four to a line."""
    items = [f"v({node})={value:.6f}" for node, value in voltages.items()]
    return "\n".join(".ic " + " ".join(items[index:index + 4]) for index in range(0, len(items), 4))


# decks

def ring_deck(top, stop=RING_STOP, root=spice.ROOT):
    nodes = [f"v({node})" for node in RING_NODES]
    nodes += [f"v(xclock.xph{k}.{node})" for k in range(PHASES) for node in "ab"]
    control = f"""tran 2p {stop:.4g} 0 5p
write {RING_RECORD} v(ph0) {" ".join(nodes)}
rusage all"""
    return spice.compose(DECK, top, "", control, root)


def buffers_deck(stop, start, root=spice.ROOT):
    nodes = " ".join(f"v(xph{k}.{node})" for k in range(PHASES) for node in "ab")
    control = f"""tran 2p {stop:.9e} 0 5p
write {BUFFERS_RECORD} {nodes}
rusage all"""
    return spice.compose(BUFFERS_DECK, None, ic_lines(start), control, root)


def deck(top, stop=STOP, start=None, root=spice.ROOT):
    control = f"""tran 2p {stop:.4g} 0 5p
write {RECORD} {VECTORS}
rusage all"""
    return spice.compose(DECK, top, ic_lines(start or {}), control, root)


def simulate(corner, name, body, record):
    spice.clear(corner.folder, record)
    log = corner.run(name, body)
    return rawfile.read(corner.folder / record), log


def columns(record, names):
    try:
        return [record[name] for name in names]
    except KeyError as error:
        raise MeasureError(f"the record lacks {error}") from None


def handover(corner):
    """The read run's initial conditions, from the ring run and the buffers run; with the buffers' fits and the runs' logs."""
    ring, ring_log = simulate(corner, "spacing_ring", ring_deck(corner.top), RING_RECORD)
    t, ph0 = columns(ring, ["time", "v(ph0)"])
    nodes = columns(ring, [f"v({node})" for node in RING_NODES])
    coupled = columns(ring, [f"v(xclock.xph{k}.a)" for k in range(PHASES)])
    firsts = columns(ring, [f"v(xclock.xph{k}.b)" for k in range(PHASES)])
    period = ring_period(t, ph0, corner.vdd / 2)
    instant = handover_time(t, firsts, corner.vdd, period)

    table = ring_table(t, nodes[:PHASES], instant, period, BUFFER_CYCLES)
    np.savetxt(corner.folder / RING_TABLE, table, fmt="%.9e")
    start = {f"xph{k}.a": float(np.interp(instant, t, coupled[k])) for k in range(PHASES)}
    start.update({f"xph{k}.b": float(np.interp(instant, t, firsts[k])) for k in range(PHASES)})
    buffers, buffers_log = simulate(corner, "spacing_buffers", buffers_deck(BUFFER_CYCLES * period, start),
                                    BUFFERS_RECORD)
    t_buffers = columns(buffers, ["time"])[0]
    bias, offsets, tau = settled_bias(t_buffers, columns(buffers, [f"v(xph{k}.a)" for k in range(PHASES)]),
                                       period, BUFFER_CYCLES)
    ends = [float(b[-1]) for b in columns(buffers, [f"v(xph{k}.b)" for k in range(PHASES)])]
    if max(min(abs(end), abs(corner.vdd - end)) for end in ends) > RAIL_MARGIN:
        raise MeasureError("the buffers run ends with a b away from the rails, so its end is not the handover's phase")

    initial = {node: float(np.interp(instant, t, v)) for node, v in zip(RING_NODES, nodes)}
    initial.update({f"xclock.xph{k}.a": bias[k] for k in range(PHASES)})
    initial.update({f"xclock.xph{k}.b": ends[k] for k in range(PHASES)})
    return initial, offsets, tau, [ring_log, buffers_log]


def run(corner):
    """Simulate the corner's draw and measure it once its buffers' bias has settled; the figures, with the vco's device counts.

    mismatch is 0 in the nominal run, so its error_ps and freq_mhz are the
    nominal figures. A draw too slow for STOP is read once more with the
    record that its own period needs.
    """
    mismatch = mismatch_flag(corner.header)
    initial, offsets, tau, logs = handover(corner)
    record, log = simulate(corner, "spacing", deck(corner.top, STOP, initial), RECORD)
    logs.append(log)
    longer = needed_stop(*columns(record, ["time", "v(ph0)"]), corner.vdd / 2)
    if longer is not None:
        record, log = simulate(corner, "spacing", deck(corner.top, longer, initial), RECORD)
        logs.append(log)
    results = {"mismatch": mismatch, **record_figures(record, corner.vdd, tau)}
    worst = int(np.argmax(np.abs(offsets)))
    results["buffers_residue_mv"] = offsets[worst] * 1e3
    results["bias_tau_ns"] = tau * 1e9
    results["stop_ns"] = (longer or STOP) * 1e9
    usage = [spice.cpu_seconds(text) for text in logs]
    results["buffers_s"] = usage[1][0]
    results["analysis_s"] = sum(seconds for seconds, _ in usage)
    results["points"] = sum(points for _, points in usage)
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
