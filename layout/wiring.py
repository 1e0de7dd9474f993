"""Wiring capacitance of each net in a Magic-extracted netlist (capacitance only)."""

import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class WiringError(ValueError):
    """The netlist is missing, garbled or lacks a net that was asked for."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise WiringError(f"unknown unit in {text!r}")
    return float(match.group(1)) * (SUFFIX[unit[0]] if unit else 1.0)


def net_capacitance(text):
    """Total capacitance in fF on each net, counting every capacitor at both its ends."""
    totals = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"line {number}: capacitor without two nets and a value")
        farads = value(fields[3])
        if farads < 0:
            raise WiringError(f"line {number}: negative capacitance")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
        count += 1
    if count == 0:
        raise WiringError("no capacitors in the netlist")
    return totals


def spread(values):
    """Range of the values over their mean."""
    values = list(values)
    if len(values) < 2:
        raise WiringError("a spread needs at least two values")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / mean


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: wiring.py NETLIST NET [NET ...]")
    try:
        with open(argv[1]) as netlist:
            totals = net_capacitance(netlist.read())
        missing = [net for net in argv[2:] if net not in totals]
        if missing:
            raise WiringError("nets not in the netlist: " + " ".join(missing))
    except (OSError, WiringError) as error:
        raise SystemExit(f"wiring: {error}")
    for net in argv[2:]:
        print(f"wiring_fF.{net} = {totals[net]:.2f}")
    phases = [totals[net] for net in argv[2:] if re.fullmatch(r"p\d", net)]
    if len(phases) > 1:
        print(f"phase_spread_pct = {100 * spread(phases):.1f}")


if __name__ == "__main__":
    main(sys.argv)
