"""Wake from power-down: the ring's nodes and vring through the logic's wake sequence, on transistors."""

import argparse
import sys

import numpy as np

from essaline import spice
from essaline.powerdown import check_ic
from essaline.spice import ROOT, BenchError, bench_cpu, cpu_seconds, parameter_deck

DECK = ROOT / "benches" / "wake.sp"

# The deck's default edges. The run ends 30 ns after the release, because at
# ss the phases start about 10 ns after it.
WRITE = 10.4e-9
WAKE = 20.4e-9
RELEASE = 200.4e-9
AFTER = 30e-9

# The ring's swing at the release is read over the last ring cycles before it,
# and the phases' swing over the last 15 ns of the run.
SWING_WINDOW = 5e-9
PHASE_SETTLE = 15e-9

# the ring counts as started once p0 and p4 are this far apart, in volts
RING_STARTED = 0.5

# pdph's driver takes about 3 ns to pull it down
DRIVER_FALL = 5e-9

RING = [f"xpll.p{k}" for k in range(8)]
VRING = "xpll.xvco.vring"
PHASES = [f"ph{k}" for k in range(8)]
CONTROLS = ["pd", "pdph", "preset", "refi"]
NODES = [*RING, VRING, *PHASES, *CONTROLS]
RECORD = "wake.txt"


def control(stop):
    return [f"save {' '.join(f'v({node})' for node in NODES)}",
            f"tran 10p {stop:g} 0 20p",
            f"wrdata {RECORD} {' '.join(f'v({node})' for node in NODES)}"]


def read_record(path, count=len(NODES)):
    """Time and a column for each node of a wrdata record."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the wake record can't be read: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"the wake record {path} is garbled")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError("the wake record's time runs backwards")
    return time, {node: data[:, 2 * index + 1] for index, node in enumerate(NODES[:count])}


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def lowest(time, waves, nodes):
    """(value, node, time) of the lowest sample of any of nodes."""
    found = min(((float(np.min(waves[node])), node) for node in nodes), key=lambda pair: pair[0])
    value, node = found
    return value, node, float(time[int(np.argmin(waves[node]))])


def time_below(time, wave, level):
    """Total time a wave spends below level, from its samples."""
    below = wave < level
    steps = np.diff(time)
    return float(np.sum(steps[below[:-1] & below[1:]]) + 0.5 * np.sum(steps[below[:-1] ^ below[1:]]))


def window(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"the wake record has no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return wave[inside]


def phase_start(time, waves, vdd, release):
    """Seconds from the release to the first phase above vdd/2."""
    starts = []
    for node in PHASES:
        high = np.flatnonzero((time > release) & (waves[node] > 0.5 * vdd))
        if len(high):
            starts.append(time[high[0]] - release)
    if not starts:
        raise BenchError(f"no phase rises in the {(time[-1] - release) * 1e9:.0f} ns after the release")
    return min(starts)


def ring_start(time, waves, wake):
    """Seconds from the wake until the ring's opposite nodes p0 and p4 first differ by RING_STARTED."""
    apart = np.flatnonzero((time > wake) & (np.abs(waves["xpll.p0"] - waves["xpll.p4"]) > RING_STARTED))
    if not len(apart):
        raise BenchError("the ring does not start after the wake")
    return time[apart[0]] - wake


def pulses(time, wave, level):
    """(start, width) in seconds of every whole high pulse of a wave."""
    high = wave > level
    steps = np.flatnonzero(high[1:] != high[:-1])
    crossings = [(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]), bool(high[k + 1]))
                 for k in steps]
    found = []
    for (start, rising), (stop, falling) in zip(crossings, crossings[1:]):
        if rising and not falling:
            found.append((start, stop - start))
    return found


def check_sequence(time, waves, vdd, wake, release):
    """Fail unless the drivers did what the deck says: pd low from the wake, pdph high until the release."""
    checks = [("pd is high before the wake", value_at(time, waves["pd"], wake - 1e-9) > 0.9 * vdd),
              ("pd is low after the wake", value_at(time, waves["pd"], wake + 1e-9) < 0.1 * vdd),
              ("preset is high after the wake", value_at(time, waves["preset"], wake + 1e-9) > 0.9 * vdd),
              ("pdph is high until the release", float(np.min(window(time, waves["pdph"], 0, release))) > 0.9 * vdd),
              ("pdph is low after the release", value_at(time, waves["pdph"], release + DRIVER_FALL) < 0.1 * vdd)]
    failed = [name for name, passed in checks if not passed]
    if failed:
        raise BenchError(f"the wake sequence is not what the deck sets: {'; '.join(failed)} fails")


def figures(time, waves, vdd, write=WRITE, wake=WAKE, release=RELEASE):
    """The wake's figures from a record: lowest nodes, the ring at the release, the phases around it and refi."""
    check_sequence(time, waves, vdd, wake, release)
    refi = pulses(time, waves["refi"], 0.5 * vdd)
    if not refi:
        raise BenchError("refi has no whole pulse in the run")
    ring_low, ring_node, ring_time = lowest(time, waves, RING)
    vring = waves[VRING]
    swings = [float(np.ptp(window(time, waves[node], release - SWING_WINDOW, release))) for node in RING]
    before = max(float(np.max(window(time, waves[node], 0, release))) for node in PHASES)
    after = [float(np.ptp(window(time, waves[node], time[-1] - PHASE_SETTLE, time[-1]))) for node in PHASES]
    return {
        "lowest_v": min(ring_low, float(np.min(vring))),
        "ring_lowest_v": ring_low,
        "ring_lowest_node": ring_node,
        "ring_lowest_ns": ring_time * 1e9,
        "vring_lowest_v": float(np.min(vring)),
        "below_ns": max(time_below(time, waves[node], -0.2) for node in [*RING, VRING]) * 1e9,
        "ring_start_ns": ring_start(time, waves, wake) * 1e9,
        "vring_release_v": value_at(time, vring, release),
        "ring_swing_release_v": min(swings),
        "phase_before_release_v": before,
        "phase_rose_before_release": int(before > 0.5 * vdd),
        "phase_start_ns": phase_start(time, waves, vdd, release) * 1e9,
        "refi_rises_before_write": sum(start < write for start, _ in refi),
        "refi_shortest_pulse_ns": min(width for _, width in refi) * 1e9,
        "phase_swing_after_v": min(after),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--release", type=float, default=RELEASE, help="pdph's falling edge in seconds")
    args = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        check_ic(DECK)
        stop = args.release + AFTER
        (corner.folder / RECORD).unlink(missing_ok=True)
        log = corner.run("wake", parameter_deck("wake from power-down", [DECK], {"trelease": args.release},
                                                control=control(stop)))
        time, waves = read_record(corner.folder / RECORD)
        result = figures(time, waves, corner.vdd, release=args.release)
    except BenchError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1

    node = result.pop("ring_lowest_node")
    print(f"# lowest ring node {node} at {result['ring_lowest_ns']:.1f} ns, "
          f"pd falls at {WAKE * 1e9:.1f} ns and pdph at {args.release * 1e9:.1f} ns")
    result["analog_cpu_s"] = cpu_seconds(log)[0]
    result["bench_cpu_s"] = bench_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
