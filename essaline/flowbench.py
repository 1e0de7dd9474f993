"""Flow bench: ctrl through the stock OpenROAD flow on sky130hd, read back from the flow's reports.

The power figure comes from a gate-level simulation of the routed netlist in
a locked state, run after the flow, with every net's activity simulated.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from essaline.spice import BenchError, bench_cpu

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
POWER_SCRIPT = ROOT / "flow" / "locked_power.tcl"
WORK = ROOT / "build" / "flow"
STAGE_PATH = Path("sky130hd") / "ctrl" / "base"
SLACK_CORNERS = ("slow", "fast")
POWER_CORNERS = ("typical", "slow", "fast")
LOCKED_CORNER = "typical"
TIME_LIMIT_S = 40 * 60
POWER_TIME_LIMIT_S = 10 * 60

# A flip-flop counts as clocked every reference cycle when its clock pin
# makes at least 90 % of the two transitions a cycle of 100 MHz.
F_REF_HZ = 100e6
EVERY_CYCLE_DENSITY = 0.9 * 2 * F_REF_HZ

# Instance classes that the instance count holds but that are not logic.
# Fill cells are not in it.
NOT_LOGIC = ("tap_cell", "endcap_cell")

# The routed netlist's leakage in the view that the power-down bench uses at
# ff and 105 C, so the two can be compared
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
LEAKAGE_VIEW = "sky130_fd_sc_hd__ff_100C_1v95.lib"
NO_DEVICES = re.compile(r"^sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1)$")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations")
HEADING = re.compile(r"^Corner: (\S+) ([a-z-]+)(?:,|$)")
KINDS = ("setup", "hold", "power", "rtl-annotation", "annotation", "locked-power",
         "clock-pins", "clock-gates")
VCD_ID_CHARS = "".join(chr(code) for code in range(33, 127))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not a finite number")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the {what} can't be read: {error}") from error


# Route log

def last_count(text, pattern, what):
    counts = [match.group(1) for line in text.splitlines() if (match := pattern.search(line))]
    if not counts:
        raise BenchError(f"the route log has no {what} line")
    value = number(counts[-1], what)
    if value != int(value) or value < 0:
        raise BenchError(f"{what}: {counts[-1]} is not a count")
    return int(value)


def route_figures(path):
    """Final violation counts of the detailed router and of its antenna check."""
    text = read_text(path, "route log")
    return {"route_violations": last_count(text, ROUTE_COUNT, "detailed router's violation count"),
            "antenna_violations": last_count(text, ANTENNA_NETS, "antenna check's net count")}


# Corner report

def corner_sections(path, what="corner report"):
    """A report's sections as {(corner, kind): [lines]}; what names the report in errors."""
    sections = {}
    current = None
    for line in read_text(path, what).splitlines():
        match = HEADING.match(line)
        if match and match.group(2) in KINDS:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise BenchError(f"the {what} has two {' '.join(current)} sections")
            sections[current] = []
        elif line.startswith("Corner:"):
            raise BenchError(f"the {what} has a heading it does not know: {line}")
        elif current is not None:
            sections[current].append(line)
    return sections


def section(sections, corner, kind, report="corner report"):
    try:
        return sections[(corner, kind)]
    except KeyError:
        raise BenchError(f"the {report} has no {corner} {kind} section") from None


def worst_slack(lines, what):
    """Smallest slack over the path groups of one slack_only table."""
    slacks = []
    in_table = False
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.split() == ["Group", "Slack"]:
            in_table = True
        elif set(stripped) == {"-"}:
            continue
        elif in_table:
            fields = stripped.rsplit(None, 1)
            if len(fields) != 2:
                raise BenchError(f"{what}: can't read '{stripped}'")
            slacks.append(number(fields[1], what))
        else:
            raise BenchError(f"{what}: can't read '{stripped}'")
    if not slacks:
        raise BenchError(f"{what}: no path group has a slack")
    return min(slacks)


def total_power_w(lines, what):
    totals = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise BenchError(f"{what}: no single Total line")
    return number(totals[0][4], what)


def annotated_share(lines, what):
    """Percentage of pins whose activity the VCD set, from report_activity_annotation."""
    counts = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] in counts:
            raise BenchError(f"{what}: can't read '{line.strip()}'")
        value = number(fields[1], what)
        if value != int(value) or value < 0:
            raise BenchError(f"{what}: {fields[1]} is not a count")
        counts[fields[0]] = int(value)
    if "unannotated" not in counts:
        raise BenchError(f"{what}: no unannotated count")
    total = sum(counts.values())
    if total == 0:
        raise BenchError(f"{what}: the design has no pins")
    return 100.0 * counts.get("vcd", 0) / total


def clock_pin_densities(lines, what):
    """Transitions a second on each flip-flop's clock pin, as {pin: density}."""
    densities = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise BenchError(f"{what}: can't read '{line.strip()}'")
        density = number(fields[0], what)
        duty = number(fields[1], what)
        if density < 0 or not 0 <= duty <= 1:
            raise BenchError(f"{what}: '{line.strip()}' is not an activity")
        if fields[3] in densities:
            raise BenchError(f"{what}: {fields[3]} is listed twice")
        densities[fields[3]] = density
    if not densities:
        raise BenchError(f"{what}: no flip-flop is listed")
    return densities


def clock_gates(lines):
    return len([line for line in lines if line.strip()])


def corner_figures(path):
    """Slack at the slow and fast corners and the power estimates of the flow's own session.

    power_default_mw and power_default_max_mw are the timer's default
    activity at typical and the highest of all three corners. power_rtl_mw
    is typical's power from the RTL's locked-state VCD, which annotates
    annotated_rtl_pct of the pins by RTL names and annotated_rtl_pins_pct
    once its bits are put on the pins of their nets.
    """
    sections = corner_sections(path)
    figures = {}
    for corner in SLACK_CORNERS:
        for kind in ("setup", "hold"):
            figures[f"{kind}_slack_{corner}_ns"] = worst_slack(
                section(sections, corner, kind), f"{corner} {kind} slack")
    default = {corner: 1e3 * total_power_w(section(sections, corner, "power"), f"{corner} power")
               for corner in POWER_CORNERS}
    figures["power_default_mw"] = default[LOCKED_CORNER]
    figures["power_default_max_mw"] = max(default.values())
    figures["annotated_rtl_pct"] = annotated_share(
        section(sections, LOCKED_CORNER, "rtl-annotation"), "annotation by RTL names")
    figures["annotated_rtl_pins_pct"] = annotated_share(
        section(sections, LOCKED_CORNER, "annotation"), "annotation of the RTL's bits on pins")
    figures["power_rtl_mw"] = 1e3 * total_power_w(
        section(sections, LOCKED_CORNER, "locked-power"), "locked-state power from the RTL")
    return figures


def locked_power_figures(path):
    """Typical's power from the gate-level locked state, the budget's figure, and its activity.

    annotated_pct is the share of pins that the netlist's VCD annotates, and
    the flip-flops and clock gates are counted on the same activity.
    """
    report = "locked-state power report"
    sections = corner_sections(path, report)

    def part(kind):
        return section(sections, LOCKED_CORNER, kind, report)

    figures = {"power_mw": 1e3 * total_power_w(part("locked-power"), "gate-level locked-state power"),
               "annotated_pct": annotated_share(part("annotation"), "gate-level annotation")}
    densities = clock_pin_densities(part("clock-pins"), "gate-level clock pins")
    figures["flops_every_cycle"] = sum(density >= EVERY_CYCLE_DENSITY for density in densities.values())
    figures["flops"] = len(densities)
    figures["clock_gates"] = clock_gates(part("clock-gates"))
    return figures


# Locked-state VCD

def vcd_tokens(text):
    """Header commands as lists of words, and the words of the value changes."""
    words = text.split()
    commands = []
    index = 0
    while index < len(words):
        word = words[index]
        if not word.startswith("$"):
            raise BenchError(f"the VCD header has a stray word '{word}'")
        try:
            end = words.index("$end", index + 1)
        except ValueError:
            raise BenchError(f"the VCD header's {word} has no $end") from None
        commands.append(words[index:end])
        index = end + 1
        if word == "$enddefinitions":
            return commands, words[index:]
    raise BenchError("the VCD has no $enddefinitions")


def timescale_s(words):
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(words[1:]))
    if not match:
        raise BenchError(f"the VCD's timescale '{' '.join(words[1:])}' can't be read")
    power = {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15}[match.group(2)]
    return int(match.group(1)) * 10.0 ** power


def bit_names(name, words):
    """Names of a signal's bits, most significant first, from its reference and range.

    Icarus writes an escaped identifier with its backslash (\\diff[0]). The
    netlist's net names have none, so it is dropped and the identifier is
    taken whole, brackets included.
    """
    if words and words[0].startswith("\\"):
        base, selection = words[0][1:], "".join(words[1:])
    else:
        match = re.fullmatch(r"([^\[\]]+)(.*)", "".join(words))
        base, selection = match.groups() if match else ("", "")
    match = re.fullmatch(r"(?:\[(-?\d+)(?::(-?\d+))?\])?", selection)
    if not base or not match:
        raise BenchError(f"the VCD signal '{' '.join(words)}' of {name} can't be read")
    left, right = match.groups()
    if left is None:
        return [base]
    if right is None:
        return [f"{base}[{left}]"]
    left, right = int(left), int(right)
    step = -1 if left >= right else 1
    return [f"{base}[{index}]" for index in range(left, right + step, step)]


def vcd_id(number):
    text = ""
    while True:
        number, digit = divmod(number, len(VCD_ID_CHARS))
        text = VCD_ID_CHARS[digit] + text
        if number == 0:
            return text
        number -= 1


def widened(value, width):
    if len(value) > width:
        raise BenchError(f"the VCD value b{value} is wider than its {width} bits")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


def split_vcd(source, target, scope):
    """Writes the signals under scope as one 1-bit signal a bit, each named by its bit.

    Names below scope are joined by '/'. The record ends at its last time or
    at $dumpoff. Returns the number of bits and the record's length in seconds.
    """
    text = read_text(source, "locked-state VCD")
    commands, body = vcd_tokens(text)
    seconds_per_unit = None
    timescale = None
    path = []
    signals = {}
    found_scope = False
    for words in commands:
        if words[0] == "$timescale":
            seconds_per_unit = timescale_s(words)
            timescale = " ".join(words[1:])
        elif words[0] == "$scope":
            if len(words) != 3:
                raise BenchError(f"the VCD scope '{' '.join(words)}' can't be read")
            path.append(words[2].removeprefix("\\"))
            found_scope = found_scope or tuple(path) == tuple(scope)
        elif words[0] == "$upscope":
            if not path:
                raise BenchError("the VCD leaves a scope it never entered")
            path.pop()
        elif words[0] == "$var":
            if len(words) < 5:
                raise BenchError(f"the VCD signal '{' '.join(words)}' can't be read")
            kind, width, code = words[1], words[2], words[3]
            if tuple(path[:len(scope)]) != tuple(scope) or kind in ("real", "event", "parameter"):
                continue
            names = bit_names(code, words[4:])
            if not width.isdigit() or int(width) != len(names):
                raise BenchError(f"the VCD signal {words[4]} has {width} bits and {len(names)} names")
            prefix = "/".join(path[len(scope):])
            names = [f"{prefix}/{name}" if prefix else name for name in names]
            signals.setdefault(code, []).append(names)
    if seconds_per_unit is None:
        raise BenchError("the VCD has no timescale")
    if not found_scope:
        raise BenchError(f"the VCD has no scope {'.'.join(scope)}")
    if not signals:
        raise BenchError(f"the VCD has no signal under {'.'.join(scope)}")

    # one new identifier for each bit of each original one
    bits = {}
    declarations = []
    count = 0
    for code, aliases in signals.items():
        width = len(aliases[0])
        if any(len(names) != width for names in aliases):
            raise BenchError(f"the VCD's signals on identifier {code} differ in width")
        bits[code] = [vcd_id(count + index) for index in range(width)]
        count += width
        for position, bit in enumerate(bits[code]):
            declarations.extend(f"$var wire 1 {bit} {names[position]} $end" for names in aliases)

    values = {}
    changes = {}
    first = last = None
    stopped = False
    index = 0
    while index < len(body) and not stopped:
        word = body[index]
        index += 1
        if word.startswith("#"):
            time = number(word[1:], "VCD time")
            if time != int(time) or (last is not None and time < last):
                raise BenchError(f"the VCD time {word} is not a later whole time")
            if last is not None and len(values) < count:
                raise BenchError(f"the VCD's first time gives no value to {count - len(values)} bits")
            last = int(time)
            first = last if first is None else first
            changes.setdefault(last, [])
        elif word == "$dumpoff":
            stopped = True
            if "$dumpon" in body[index:]:
                raise BenchError("the VCD record restarts after $dumpoff")
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            pass
        elif word == "$comment":
            try:
                index = body.index("$end", index) + 1
            except ValueError:
                raise BenchError("a VCD comment has no $end") from None
        elif word[0] in "bBrR":
            if index >= len(body):
                raise BenchError(f"the VCD value {word} has no identifier")
            code = body[index]
            index += 1
            if code not in bits or word[0] in "rR":
                continue
            if last is None:
                raise BenchError("the VCD has a value before its first time")
            value = word[1:].lower()
            if not value or set(value) - set("01xz"):
                raise BenchError(f"the VCD value {word} can't be read")
            for bit, level in zip(bits[code], widened(value, len(bits[code]))):
                if values.get(bit) != level:
                    values[bit] = level
                    changes[last].append(f"{level}{bit}")
        elif word[0] in "01xzXZ":
            code = word[1:]
            if code in bits and last is None:
                raise BenchError("the VCD has a value before its first time")
            if code in bits:
                level = word[0].lower()
                if values.get(bits[code][0]) != level:
                    values[bits[code][0]] = level
                    changes[last].append(f"{level}{bits[code][0]}")
        else:
            raise BenchError(f"the VCD has a word it can't read: '{word}'")
    if first is None or last <= first:
        raise BenchError("the VCD record has no length")

    lines = [f"$timescale {timescale} $end",
             "$scope module ctrl $end", *declarations, "$upscope $end",
             "$enddefinitions $end"]
    for time, levels in changes.items():
        if levels or time == last:
            lines.append(f"#{time}")
            lines.extend(levels)
    try:
        Path(target).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise BenchError(f"the split VCD can't be written: {error}") from error
    return {"bits": count, "seconds": (last - first) * seconds_per_unit}


def locked_state_vcd(folder):
    """The logic bench's VCD of ctrl in lock, its scope, and the same record split into bits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        from essaline.logicbench import VCD_SCOPE, locked_vcd
    except ImportError as error:
        raise BenchError(f"the logic bench can't make the locked-state VCD: {error}") from error
    try:
        source = locked_vcd(folder)
    except BenchError as error:
        raise BenchError(f"the locked-state VCD can't be made: {error}") from error
    target = folder / "locked_bits.vcd"
    record = split_vcd(source, target, VCD_SCOPE.split("/"))
    return {"vcd": Path(source), "scope": VCD_SCOPE, "bits_vcd": target, **record}


def check_length(record, what):
    """A split record must last the locked trace's 2,048 reference cycles."""
    from essaline.logicbench import PERIOD_PS, TRACE_CYCLES
    expected = TRACE_CYCLES * PERIOD_PS * 1e-12
    if abs(record["seconds"] - expected) > 1e-6 * expected:
        raise BenchError(f"the {what} lasts {record['seconds'] * 1e6:.3f} us "
                         f"instead of {expected * 1e6:.3f} us")


# Gate-level locked state

GATE_FOLDER = "gate"
LOCKED_REPORT = "6_locked_power.rpt"


def openroad():
    """The flow's own OpenROAD binary."""
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set, so the flow's OpenROAD can't be found")
    binary = Path(os.environ["FLOW_HOME"]).parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if not binary.is_file():
        raise BenchError(f"the flow's OpenROAD {binary} is missing")
    return binary


def gate_level_power(work):
    """Simulates the routed netlist in lock and writes the locked-state power report.

    The simulation's VCD is split into bits like the RTL's, and a separate
    OpenROAD session reads it onto the pins of the routed design with its
    extracted parasitics.
    """
    from essaline.logicbench import gate_locked_vcd

    work = Path(work).resolve()
    results = work / "results" / STAGE_PATH
    folder = work / GATE_FOLDER
    try:
        source = gate_locked_vcd(results / "6_final.v", folder)
    except BenchError as error:
        raise BenchError(f"the gate-level locked state can't be simulated: {error}") from error
    bits = folder / "gate_bits.vcd"
    record = split_vcd(source, bits, ("ctrl",))
    check_length(record, "gate-level locked-state VCD")

    if not POWER_SCRIPT.exists():
        raise BenchError(f"the power script {POWER_SCRIPT.relative_to(ROOT)} is missing")
    report = work / "reports" / STAGE_PATH / LOCKED_REPORT
    log = work / "logs" / STAGE_PATH / "6_locked_power.log"
    for path in (report, log):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
    environment = dict(os.environ, CTRL_RESULTS=str(results), CTRL_GATE_BITS=str(bits),
                       CTRL_LOCKED_POWER=str(report))
    command = [str(openroad()), "-no_init", "-threads", "1", "-exit", str(POWER_SCRIPT)]
    run_logged(command, log, "power step", POWER_TIME_LIMIT_S, cwd=folder, env=environment)
    return record


def gate_run_figures(folder):
    """The gate-level run's lock time, monitor count and failed mode cases.

    A locked trace that failed raises BenchError. Each mode case that failed
    or did not run is counted in gate_mode_failures and described on stdout.
    """
    from essaline.logicbench import describe, read_gate_mode_cases, read_locked_trace
    figures = read_locked_trace(folder, "gate-level locked trace")
    modes = read_gate_mode_cases(folder)
    failed = [result for result in modes if not result["passed"]]
    for result in failed:
        print(f"gate-level {describe(result)}")
    return {"gate_lock_us": float(figures["lock_us"]), "gate_monitor_count": int(figures["count"]),
            "gate_mode_cases": len(modes), "gate_mode_failures": len(failed)}


# Metrics

def metric(metrics, key):
    try:
        value = metrics[key]
    except KeyError:
        raise BenchError(f"the final metrics lack {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"the final metric {key} is not a number: {value!r}")
    return float(value)


def size_figures(path):
    """Logic cells and their area, without taps and fill, and the core area."""
    try:
        metrics = json.loads(read_text(path, "final metrics"))
    except ValueError as error:
        raise BenchError(f"the final metrics {path} are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"the final metrics {path} are not a table")
    count = metric(metrics, "finish__design__instance__count")
    area = metric(metrics, "finish__design__instance__area")
    prefix = "finish__design__instance__"
    for key in metrics:
        if key.startswith(prefix + "count__class:"):
            name = key.split(":", 1)[1]
            if name in NOT_LOGIC:
                count -= metric(metrics, key)
                area -= metric(metrics, f"{prefix}area__class:{name}")
    return {"cell_count": int(count), "area_um2": area,
            "core_area_um2": metric(metrics, "finish__design__core__area")}


# Whole run

def run_logged(command, log, what, limit_s, **options):
    """Runs command with its output in log; a run that fails or overruns raises BenchError."""
    try:
        with log.open("w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=limit_s,
                                  **options)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {what} did not finish in {limit_s // 60} minutes") from None
    except OSError as error:
        raise BenchError(f"the {what} can't run: {error}") from error
    if done.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"the {what} failed (exit {done.returncode}), see {log}:\n{tail}")


# Leakage of the routed netlist

def routed_leakage(netlist, liberty):
    """Leakage current in A of a routed netlist's cells from a Liberty view, and the cells counted.

    Fill and tap cells hold no transistors and have no Liberty entry, so
    they count as zero. Every other cell must be in the view.
    """
    from essaline.powerdown import LeakageError, count_cells, leakage_current, read_liberty
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"the routed netlist can't be read: {error}") from None
    try:
        counts = count_cells(text)
        for kind in [kind for kind in counts if NO_DEVICES.match(kind)]:
            del counts[kind]
        current, _ = leakage_current(counts, read_liberty(liberty))
    except LeakageError as error:
        raise BenchError(f"the routed netlist's leakage: {error}") from error
    return current, sum(counts.values())


def read_run(work):
    work = Path(work)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    figures = {}
    figures.update(route_figures(logs / "5_2_route.log"))
    figures.update(corner_figures(reports / "6_corner.rpt"))
    figures.update(locked_power_figures(reports / LOCKED_REPORT))
    figures.update(gate_run_figures(work / GATE_FOLDER))
    figures.update(size_figures(logs / "6_report.json"))
    leakage, cells = routed_leakage(work / "results" / STAGE_PATH / "6_final.v", LIBERTY_DIR / LEAKAGE_VIEW)
    figures["routed_leakage_ff_100c_ua"] = leakage * 1e6
    figures["routed_leakage_cells"] = cells
    return figures


def run_flow(work):
    if not FLOW_SCRIPT.exists():
        raise BenchError(f"the flow script {FLOW_SCRIPT.relative_to(ROOT)} is missing")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    record = locked_state_vcd(work / "locked")
    check_length(record, "locked-state VCD")
    print(f"locked-state VCD: {record['bits']} bits over {record['seconds'] * 1e6:.2f} us")
    environment = dict(os.environ, CTRL_LOCKED_VCD=str(record["vcd"]),
                       CTRL_LOCKED_BITS=str(record["bits_vcd"]), CTRL_LOCKED_SCOPE=record["scope"])
    run_logged([str(FLOW_SCRIPT)], work / "flow.log", "flow", TIME_LIMIT_S, cwd=ROOT,
               env=environment)

    started, cpu = time.time(), bench_cpu()
    record = gate_level_power(work)
    print(f"gate-level locked-state VCD: {record['bits']} bits over {record['seconds'] * 1e6:.2f} us, "
          f"simulation and power took {time.time() - started:.0f} s "
          f"({bench_cpu() - cpu:.0f} s CPU)")


def describe(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if abs(value) >= 100:
        return f"{name} = {value:.0f}"
    return f"{name} = {value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read-only", action="store_true",
                        help="read the reports of the last run in build/flow without running the flow")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        if not args.read_only:
            run_flow(WORK)
        figures = read_run(WORK)
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    if not args.read_only:
        print(f"flow took {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(describe(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
