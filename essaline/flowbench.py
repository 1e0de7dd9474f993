"""Flow bench: ctrl through the stock OpenROAD flow on sky130hd, read back from the flow's reports."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from essaline.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE_PATH = Path("sky130hd") / "ctrl" / "base"
SLACK_CORNERS = ("slow", "fast")
POWER_CORNERS = ("typical", "slow", "fast")
TIME_LIMIT_S = 40 * 60

# Instance classes that the instance count holds but that are not logic.
# Fill cells are not in it.
NOT_LOGIC = ("tap_cell", "endcap_cell")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations")
HEADING = re.compile(r"^Corner: (\S+) (setup|hold|power)\b")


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

def corner_sections(path):
    """The corner report's sections as {(corner, kind): [lines]}."""
    sections = {}
    current = None
    for line in read_text(path, "corner report").splitlines():
        match = HEADING.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise BenchError(f"the corner report has two {' '.join(current)} sections")
            sections[current] = []
        elif line.startswith("Corner:"):
            raise BenchError(f"the corner report has a heading it does not know: {line}")
        elif current is not None:
            sections[current].append(line)
    return sections


def section(sections, corner, kind):
    try:
        return sections[(corner, kind)]
    except KeyError:
        raise BenchError(f"the corner report has no {corner} {kind} section") from None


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


def corner_figures(path):
    """Worst setup and hold slack at the slow and fast corners, and the power estimates.

    power_mw is the typical corner's, the budget's corner, and power_max_mw
    the highest of all three.
    """
    sections = corner_sections(path)
    figures = {}
    for corner in SLACK_CORNERS:
        for kind in ("setup", "hold"):
            figures[f"{kind}_slack_{corner}_ns"] = worst_slack(
                section(sections, corner, kind), f"{corner} {kind} slack")
    power = {corner: 1e3 * total_power_w(section(sections, corner, "power"), f"{corner} power")
             for corner in POWER_CORNERS}
    figures["power_mw"] = power["typical"]
    figures["power_max_mw"] = max(power.values())
    for corner in ("slow", "fast"):
        figures[f"power_{corner}_mw"] = power[corner]
    return figures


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

def read_run(work):
    work = Path(work)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    figures = {}
    figures.update(route_figures(logs / "5_2_route.log"))
    figures.update(corner_figures(reports / "6_corner.rpt"))
    figures.update(size_figures(logs / "6_report.json"))
    return figures


def run_flow(work):
    if not FLOW_SCRIPT.exists():
        raise BenchError(f"the flow script {FLOW_SCRIPT.relative_to(ROOT)} is missing")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    try:
        with log.open("w") as out:
            done = subprocess.run([str(FLOW_SCRIPT)], cwd=ROOT, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow did not finish in {TIME_LIMIT_S // 60} minutes") from None
    except OSError as error:
        raise BenchError(f"the flow script can't run: {error}") from error
    if done.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"the flow failed (exit {done.returncode}), see {log}:\n{tail}")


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
