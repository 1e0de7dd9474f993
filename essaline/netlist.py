"""Exact merging of parallel transistors in an extracted subcircuit."""

import re
from collections import OrderedDict

from essaline.spice import BenchError

# The extraction draws every finger and mirror unit of the vco as its own
# device. Transistors of one model and size on the same four nets are exactly
# one device with m = k, so the benches that run it nominally read it merged.
MERGED_CELLS = ("vco",)
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _joined(lines):
    """Lines with SPICE continuation lines folded into the line before them."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _device(line):
    """(name, nets, model, parameters) of a transistor instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1].lower() == "x" or "=" in "".join(fields[1:6]):
        return None
    if not TRANSISTOR.match(fields[5]):
        return None
    parameters = OrderedDict()
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise BenchError(f"device {fields[0]} has a parameter that can't be read: {field}")
        parameters[key.lower()] = value
    return fields[0], fields[1:5], fields[5], parameters


def _number(device, parameters, key):
    try:
        return float(parameters.get(key, "0"))
    except ValueError:
        raise BenchError(f"device {device} has {key}={parameters[key]}, which is not a number") from None


def merge_devices(lines):
    """Merge parallel transistors among the lines of one subcircuit body.

    Devices group on their model, gate, bulk, unordered drain and source pair
    and every parameter other than the junction areas and perimeters. A device
    whose drain is the later net of the pair is turned round first, so its
    drain and source junctions swap too. Each group becomes its first device
    with m and mult equal to the group's size and the mean of each junction
    figure, which keeps the total junction area and perimeter of every net.
    A device that already carries m or mult is left alone.
    Returns the new lines and the number of transistors before and after.
    """
    groups = OrderedDict()
    out = []
    before = 0
    for line in _joined(lines):
        device = _device(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        if "m" in parameters or "mult" in parameters:
            out.append(line)
            continue
        junction = {key: _number(name, parameters, key) for key in JUNCTION}
        if drain > source:
            drain, source = source, drain
            junction = {SWAPPED[key]: value for key, value in junction.items()}
        others = tuple((key, value) for key, value in parameters.items() if key not in JUNCTION)
        key = (model.lower(), gate, bulk, drain, source, others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "others": others, "junction": {k: 0.0 for k in JUNCTION}, "count": 0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for item, value in junction.items():
            group["junction"][item] += value

    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        fields = [group["name"], *group["nets"], group["model"]]
        fields += [f"{key}={value}" for key, value in group["others"]]
        fields += [f"{key}={group['junction'][key] / count:.6g}" for key in JUNCTION]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(fields))
    after = before - sum(group["count"] - 1 for group in groups.values())
    return lines, before, after


def merge_parallel(netlist, cells=MERGED_CELLS):
    """The netlist with the parallel transistors of the named subcircuits merged.

    Returns the text and {cell: (transistors before, after)}. A named
    subcircuit that is missing is left out of the counts; one that is not
    closed by .ends raises BenchError.
    """
    wanted = {cell.lower() for cell in cells}
    lines = netlist.splitlines()
    result, counts = [], {}
    index = 0
    while index < len(lines):
        line = lines[index]
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() in wanted:
            end = index + 1
            while end < len(lines) and not lines[end].strip().lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise BenchError(f"subcircuit {fields[1]} has no .ends")
            body, before, after = merge_devices(lines[index + 1:end])
            counts[fields[1].lower()] = (before, after)
            result += [line, *body, lines[end]]
            index = end + 1
            continue
        result.append(line)
        index += 1
    return "\n".join(result) + ("\n" if netlist.endswith("\n") else ""), counts
