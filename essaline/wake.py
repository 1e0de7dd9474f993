"""Wake from power-down: the ring's nodes and vring through the logic's wake sequence, on transistors."""

import argparse
import sys

import numpy as np

from essaline import measure, spice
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

# the ring counts as started once p0 - p4 rises through this, in volts
RING_STARTED = 0.5

# pdph's driver takes about 3 ns to pull it down
DRIVER_FALL = 5e-9

# A run of the whole cycle powers the loop down again 60 ns after the release,
# with the phases running, and wakes it 500 ns later, once vctrl and C1 have
# discharged.
SLEEP = RELEASE + 60e-9
DOWN = 500e-9

RING = [f"xpll.p{k}" for k in range(8)]
VRING = "xpll.xvco.vring"
PHASES = [f"ph{k}" for k in range(8)]
CONTROLS = ["pd", "pdph", "preset", "refi"]
VCTRL = "xpll.vctrl"
NODES = [*RING, VRING, *PHASES, *CONTROLS, VCTRL]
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
    """Seconds from the release to the first phase rising through vdd/2."""
    starts = []
    for node in PHASES:
        edges = measure.rising_edges(time, waves[node], 0.5 * vdd)
        if np.any(edges > release):
            starts.append(edges[edges > release][0] - release)
    if not starts:
        raise BenchError(f"no phase rises in the {(time[-1] - release) * 1e9:.0f} ns after the release")
    return min(starts)


def ring_start(time, waves, wake):
    """Seconds from the wake until p0 - p4 first rises through RING_STARTED.

    A rising edge, not a level, because a ring stopped by power-down can hold
    its nodes apart until it wakes.
    """
    edges = measure.rising_edges(time, waves["xpll.p0"] - waves["xpll.p4"], RING_STARTED)
    if not np.any(edges > wake):
        raise BenchError("the ring does not start after the wake")
    return edges[edges > wake][0] - wake


def refi_pulses(time, waves, vdd):
    """Rising edges of refi and the widths of its whole high pulses."""
    rises = measure.rising_edges(time, waves["refi"], 0.5 * vdd)
    try:
        widths = measure.pulse_widths(time, waves["refi"], 0.5 * vdd)
    except measure.MeasureError:
        raise BenchError("refi has no whole pulse in the run") from None
    return rises, widths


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
    rises, widths = refi_pulses(time, waves, vdd)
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
        "refi_rises_before_write": int(np.count_nonzero(rises < write)),
        "refi_shortest_pulse_ns": float(np.min(widths)) * 1e9,
        "phase_swing_after_v": min(after),
    }


def entry_figures(time, waves, vdd, sleep, wake, write):
    """Power-down entered at sleep with the ring running, up to the next wake.

    refi must rest from a cycle after the entry until the waking write.

    The buffers' coupled nodes rise when pdph does and push on the ring, so
    the ring's nodes are held against vring, its n-well, as well as ground.
    """
    inside = (time >= sleep) & (time < wake)
    if np.count_nonzero(inside) < 3:
        raise BenchError("the wake record has no samples in power-down")
    rises = measure.rising_edges(time, waves["refi"], 0.5 * vdd)
    above = max(float(np.max(waves[node][inside] - waves[VRING][inside])) for node in RING)
    high = np.zeros(len(time), dtype=bool)
    for node in PHASES:
        high |= waves[node] > 0.5 * vdd
    last = time[inside & high]
    return {
        "lowest_v": min(float(np.min(waves[node][inside])) for node in [*RING, VRING]),
        "ring_over_vring_v": above,
        "ring_highest_v": max(float(np.max(waves[node][inside])) for node in RING),
        "phases_low_ns": (float(last[-1]) - sleep) * 1e9 if len(last) else 0.0,
        "refi_rises": int(np.count_nonzero((rises >= sleep + 10e-9) & (rises < write))),
        "vctrl_at_wake_mv": value_at(time, waves[VCTRL], wake - 1e-9) * 1e3,
    }


def cycle_figures(time, waves, vdd, sleep=SLEEP, down=DOWN):
    """The first wake, power-down entered from a running ring, and a second wake tdown later."""
    first = time < sleep
    again = time >= sleep + 2 * DRIVER_FALL
    wake = sleep + down
    result = figures(time[first], {node: wave[first] for node, wave in waves.items()}, vdd)
    shift = wake - WAKE
    entry = entry_figures(time, waves, vdd, sleep, wake, WRITE + shift)
    second = figures(time[again], {node: wave[again] for node, wave in waves.items()}, vdd,
                     write=WRITE + shift, wake=wake, release=RELEASE + shift)
    result.update({f"entry_{name}": value for name, value in entry.items()})
    result.update({f"second_{name}": value for name, value in second.items()})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycle", action="store_true",
                        help="power down again from the running ring and wake a second time")
    args = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        check_ic(DECK)
        parameters = {"tsleep": SLEEP, "tdown": DOWN} if args.cycle else {}
        stop = RELEASE + AFTER + (SLEEP + DOWN - WAKE if args.cycle else 0)
        (corner.folder / RECORD).unlink(missing_ok=True)
        log = corner.run("wake", parameter_deck("wake from power-down", [DECK], parameters,
                                                control=control(stop)))
        time, waves = read_record(corner.folder / RECORD)
        result = (cycle_figures if args.cycle else figures)(time, waves, corner.vdd)
    except BenchError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1

    for key in [key for key in result if key.endswith("ring_lowest_node")]:
        print(f"# {key}: {result.pop(key)}")
    result["analog_cpu_s"] = cpu_seconds(log)[0]
    result["bench_cpu_s"] = bench_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
