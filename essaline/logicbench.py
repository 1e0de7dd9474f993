"""Logic bench: the Icarus reset test and the cocotb cases of ctrl around the loop model."""

import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from essaline.spice import BenchError, bench_cpu

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ctrl.sv"

# Every simulator reads the kit clock gate's model with ctrl.
SOURCES = (ROOT / "rtl" / "clock_gate.sv", RTL)
BENCH_DIR = ROOT / "benches" / "logic"
RESET_BENCH = BENCH_DIR / "reset_tb.sv"
PARAMETERS = {"ss": ROOT / "tests" / "cases" / "logic_ss.json",
              "ff": ROOT / "tests" / "cases" / "logic_ff.json"}

PERIOD_PS = 10_000
SEARCH_CYCLES = 32
TARGET_RATIO = 8

ADDR_CTRL = 0
ADDR_STATUS = 1
ADDR_BAND = 2
ADDR_FREQ_LO = 3
ADDR_FREQ_HI = 4
ADDR_PHASE = 5
ADDR_MONITOR = 6
CTRL_POWER_DOWN = 0x40
MONITOR_ENABLE = 0x01
STATUS_LOCK = 0x01
STATUS_LOCK_LOST = 0x02
STATUS_SEARCH_FAIL = 0x04
STATUS_NO_CLOCK = 0x08
STATUS_FREQ_FLAG = 0x10
STATUS_PHASE_EARLY = 0x20

MONITOR_WINDOW = 1024
MONITOR_LIMIT = 8
MONITOR_MAX = 2047

# Lead of fb over ref at which the transistor sampler's decision flips once
# settled, the worst of the three corners (ss; tt 4.6 ps, ff 2.9 ps), from the
# sampler bench's deck with fb at a constant lead (run notes, "Monitor sampler
# decision offset").
SAMPLER_OFFSET_PS = 8.9

# The locked trace is for the power estimate at typical, so its sampler reads
# fb with typical's decision offset (run notes, "Monitor sampler decision
# offset"). The model's divided edges fall on the reference edges, within the
# random band of that offset, so its decisions are drawn and q toggles as it
# would near zero phase error.
TYPICAL_SAMPLER_OFFSET_PS = 4.6

# Decisions within this distance of the offset are drawn at random. It reaches
# from the ss offset down to the ff one, so no case leans on a decision that
# one corner would make the other way.
SAMPLER_RANDOM_PS = 6.0

REQUIRED = ("f_ref", "vdd", "r1", "c1", "c2", "window", "preset_v", "vctrl_points",
            "i_up", "i_dn", "t_reset", "vi_pole_hz", "tuning")

# divided clock forced at ratio x f_REF: what lock must do
FORCED = ((0.97, "never"), (0.98, "never"), (0.995, "toggle"), (1.005, "toggle"),
          (1.02, "never"), (1.03, "never"), (0.5, "never"), (0.7, "never"),
          (1.3, "never"), (2.0, "never"))
SKEWS_PS = (0, 100, -100, 5000, -5000)
HOLD_WINDOWS = 1000

# monitor cases: name, fb as a multiple of f_REF, lead of fb over refi in ps
# at f_REF, and the expected freq_flag and phase_early (None where any will do)
MONITOR = (("monitor_slow_1pct", 0.99, None, True, None),
           ("monitor_fast_1pct", 1.01, None, True, None),
           ("monitor_slow_0.5pct", 0.995, None, False, None),
           ("monitor_fast_0.5pct", 1.005, None, False, None),
           ("monitor_early_100ps", 1.0, 100, False, True),
           ("monitor_late_100ps", 1.0, -100, False, False),
           ("monitor_at_offset", 1.0, SAMPLER_OFFSET_PS, False, None),
           ("monitor_no_clock", 0.0, None, True, None),
           ("monitor_fast_2.5x", 2.5, None, True, None))

# monitor disabled with fb at f_REF and 100 ps early, then fb moved to this ratio
HOLD_RATIO = 0.99
DISABLED_WINDOWS = 3

# power-down: time held and the filter's level that counts as discharged
POWER_DOWN_PS = 20_000_000
DISCHARGED_V = 0.010


def divider_ratio(code):
    """Division ratio of div for the code on n[3:0]: 8 when n[3] is set, else 4 + n[1:0]."""
    return 8 if code & 8 else 4 + (code & 3)


# Parameter sets

def load_parameters(path):
    """A loop parameter file as a dict; a missing file or key raises BenchError."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"loop parameters {path} can't be read: {error}") from error
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise BenchError(f"loop parameters {path} lack {', '.join(missing)}")
    points = len(params["vctrl_points"])
    if not params["tuning"] or any(len(row) != points for row in params["tuning"].values()):
        raise BenchError(f"loop parameters {path} have a tuning row off the vctrl grid")
    return params


def band_frequency(params, band, vctrl):
    return float(np.interp(vctrl, params["vctrl_points"], params["tuning"][str(band)]))


def trial_count(params, band, ratio):
    """Divided edges that the search counts for a band at the preset voltage."""
    frequency = band_frequency(params, band, params["preset_v"])
    return SEARCH_CYCLES * frequency / (ratio * params["f_ref"])


def scaled(params, factor):
    """The same parameters with every band's frequency multiplied by factor."""
    result = copy.deepcopy(params)
    result["tuning"] = {band: [factor * f for f in row] for band, row in params["tuning"].items()}
    return result


def out_of_reach(params, shortfall, ratio=TARGET_RATIO):
    """Top band shortfall (0.02 for 2 %) below the target at the window's top, and flat above it."""
    top = params["window"][1]
    target = ratio * params["f_ref"]
    result = scaled(params, target * (1 - shortfall) / band_frequency(params, 7, top))
    for band, row in result["tuning"].items():
        ceiling = float(np.interp(top, result["vctrl_points"], row))
        result["tuning"][band] = [min(f, ceiling) if v >= top else f
                                  for v, f in zip(result["vctrl_points"], row)]
    result["source"] = f"{params.get('source', '')}; top band {shortfall:.0%} out of reach"
    return result


def with_code7_count(params, count, ratio=TARGET_RATIO):
    """Bands scaled so that the code 7 trial counts count edges at the preset voltage."""
    result = scaled(params, count / trial_count(params, 7, ratio))
    result["source"] = f"{params.get('source', '')}; code 7 counts {count} at the preset"
    return result


def write_parameters(params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1))
    return path


# Cases

def forced_cases():
    cases = []
    for ratio, expect in FORCED:
        cycles = 2000 if expect == "toggle" else 1000
        cases.append({"name": f"forced_{ratio:g}", "kind": "forced", "ratio": ratio,
                      "expect": expect, "cycles": cycles})
    for skew in SKEWS_PS:
        cases.append({"name": f"forced_1_skew_{skew}ps", "kind": "forced", "ratio": 1.0,
                      "skew_ps": skew, "expect": "hold",
                      "cycles": 1000 + HOLD_WINDOWS * SEARCH_CYCLES})
    cases.append({"name": "registers", "kind": "registers"})
    return cases


def monitor_cases():
    cases = []
    for seed, (name, ratio, lead, flag, early) in enumerate(MONITOR, start=1):
        cases.append({"name": name, "kind": "monitor", "ratio": ratio, "lead_ps": lead,
                      "flag": flag, "early": early, "offset_ps": SAMPLER_OFFSET_PS,
                      "random_ps": SAMPLER_RANDOM_PS, "seed": seed})
    cases.append({"name": "monitor_disabled_holds", "kind": "monitor_hold", "ratio": HOLD_RATIO,
                  "lead_ps": 100, "windows": DISABLED_WINDOWS, "offset_ps": SAMPLER_OFFSET_PS,
                  "random_ps": SAMPLER_RANDOM_PS, "seed": len(MONITOR) + 1})
    return cases


MONITOR_KINDS = ("monitor", "monitor_hold")


def expected_count(ratio_exact):
    """Monitor count for fb at ratio_exact x f_REF, saturated at 2,047."""
    return min(MONITOR_WINDOW * ratio_exact, MONITOR_MAX)


def sampler_decision(time_ps, fb_start_ps, fb_period_ps, offset_ps, random_ps, generator):
    """The monitor sampler's q for a rising edge of refi at time_ps, and whether it was drawn.

    fb rises at fb_start_ps and every fb_period_ps after, with a duty cycle of
    one half. q is fb's level at offset_ps before the edge, or a draw from
    generator when that instant is within random_ps of an edge of fb.
    """
    phase = (time_ps - offset_ps - fb_start_ps) % fb_period_ps
    half = fb_period_ps / 2
    if min(phase, abs(phase - half), fb_period_ps - phase) < random_ps:
        return generator.getrandbits(1), True
    return int(phase < half), False


def edge_decision(time_ps, transitions, offset_ps, random_ps, generator):
    """The monitor sampler's q for a rising edge of refi at time_ps, and whether it was drawn.

    transitions are fb's changes as (time_ps, level) in time order, with fb
    low before the first. q is fb's level at offset_ps before the edge, or a
    draw from generator when that instant is within random_ps of a change.
    """
    instant = time_ps - offset_ps
    level, previous = 0, None
    for time, value in transitions:
        if value not in (0, 1):
            raise ValueError(f"fb level {value!r} at {time} ps is not 0 or 1")
        if previous is not None and time < previous:
            raise ValueError("fb transitions are not in time order")
        previous = time
        if abs(time - instant) < random_ps:
            return generator.getrandbits(1), True
        if time <= instant:
            level = value
    return level, False


def loop_cases(corner, params_path, folder):
    """Closed-loop cases at one corner's parameters; derived tables are written to folder."""
    params = load_parameters(params_path)
    params_path = Path(params_path).resolve()
    folder = Path(folder).resolve()
    name = corner
    cases = [{"name": f"{name}_cold_n{n}", "kind": "cold", "params": str(params_path), "n": n}
             for n in range(4, 9)]

    code7 = write_parameters(with_code7_count(params, 26), Path(folder) / f"{name}_code7.json")
    cases.append({"name": f"{name}_code7_count26", "kind": "cold", "params": str(code7),
                  "n": 8, "code7_count": 26})

    for shortfall in (0.02, 0.05):
        short = write_parameters(out_of_reach(params, shortfall),
                                 Path(folder) / f"{name}_short{shortfall * 100:.0f}.json")
        cases.append({"name": f"{name}_out_of_reach_{shortfall * 100:.0f}pct", "kind": "reach",
                      "params": str(short), "cycles": 1200})

    for start, end in ((8, 4), (4, 8)):
        cases.append({"name": f"{name}_n{start}_to_n{end}", "kind": "change_n",
                      "params": str(params_path), "from": start, "to": end})
    cases.append({"name": f"{name}_reference_loss", "kind": "loss", "params": str(params_path),
                  "loss_ps": 2_000_000})
    cases.append({"name": f"{name}_monitor_in_lock", "kind": "lock_monitor",
                  "params": str(params_path), "offset_ps": SAMPLER_OFFSET_PS,
                  "random_ps": SAMPLER_RANDOM_PS, "seed": 1})
    cases.append({"name": f"{name}_power_down", "kind": "power_down", "params": str(params_path),
                  "hold_ps": POWER_DOWN_PS, "discharged_v": DISCHARGED_V})
    cases.append({"name": f"{name}_power_down_reset", "kind": "power_down",
                  "params": str(params_path), "hold_ps": POWER_DOWN_PS,
                  "discharged_v": DISCHARGED_V, "route": "reset"})
    cases.append({"name": f"{name}_release", "kind": "release", "params": str(params_path)})
    return cases


# Results

def read_results(path, expected):
    """Results of the cocotb run in expected's order; a case with no result counts as failed.

    A missing or garbled results file raises BenchError.
    """
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"the cocotb results {path} can't be read: {error}") from error
    if not isinstance(results, list):
        raise BenchError(f"the cocotb results {path} are not a list of cases")
    found = {}
    for entry in results:
        if not isinstance(entry, dict) or "name" not in entry or not isinstance(
                entry.get("passed"), bool):
            raise BenchError(f"the cocotb results {path} hold an entry that is not a case result")
        found[entry["name"]] = entry
    return [found.get(name, {"name": name, "passed": False, "checks": [], "figures": {},
                             "error": "the case did not run"})
            for name in expected]


def monitor_passed(result):
    """A monitor case passes with a passed verdict and the count and status that it read."""
    figures = result.get("figures")
    return (result.get("passed") is True and isinstance(figures, dict)
            and isinstance(figures.get("count"), int) and isinstance(figures.get("status"), int))


def tally(results, monitor_names):
    """Failed cases outside the monitor, and failed monitor cases (None when none ran)."""
    monitor = set(monitor_names)
    failures = sum(not result["passed"] for result in results if result["name"] not in monitor)
    judged = [monitor_passed(result) for result in results if result["name"] in monitor]
    if len(judged) != len(monitor):
        raise BenchError("a monitor case has no result or more than one")
    return failures, (sum(not passed for passed in judged) if monitor else None)


def parse_unknown_outputs(log):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single unknown_outputs line")
    return int(found[0])


# Runs

def reset_test(folder):
    """Unknown output bits of ctrl after reset, from Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH, so the reset test can't run")
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES),
                               str(RESET_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed on the reset test")
    return parse_unknown_outputs(run.stdout)


def _runner_module():
    try:
        import cocotb_tools.runner as runner_module
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    runner_module.MAX_PARALLEL_BUILD_JOBS = 2
    for path in (str(ROOT), str(BENCH_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return runner_module


def _runner(folder, waves=False):
    runner = _runner_module().get_runner("verilator")
    try:
        runner.build(sources=list(SOURCES), hdl_toplevel="ctrl", build_dir=folder,
                     build_args=["--timing"], timescale=("1ps", "1ps"), waves=waves,
                     log_file=Path(folder) / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the Verilator build of ctrl failed: {error}") from error
    return runner


def run_cases(cases, folder, waves=False):
    """Build ctrl in Verilator once in folder and run the cases; returns their results.

    With waves the build traces every signal into folder/dump.vcd.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner(folder, waves)
    return _run_built(runner, cases, folder, waves=waves)


def _run_built(runner, cases, folder, waves=False, plusargs=()):
    case_file = folder / "cases.json"
    results = folder / "results.json"
    case_file.write_text(json.dumps(cases, indent=1))
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module="loop_cases", hdl_toplevel="ctrl", build_dir=folder,
                    test_dir=folder, seed=1, log_file=folder / "sim.log", waves=waves,
                    plusargs=list(plusargs),
                    extra_env={"LOGIC_CASES": str(case_file), "LOGIC_RESULTS": str(results)})
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the cocotb run failed, see {folder / 'sim.log'}: {error}") from error
    return read_results(results, [case["name"] for case in cases])


def lock_times(params_json, ns=range(4, 9), folder="build/logic/lock_time"):
    """Seconds from reset release to lock declared in a cold start at each N, None without lock.

    Verilator builds ctrl once in folder, and every N runs in the same simulation.
    """
    params = Path(params_json).resolve()
    load_parameters(params)
    cases = [{"name": f"cold_n{n}", "kind": "cold", "params": str(params), "n": int(n), "hold": 10}
             for n in ns]
    times = {}
    for case, result in zip(cases, run_cases(cases, folder)):
        if result.get("error"):
            raise BenchError(f"the cold start at N = {case['n']} did not finish:\n{result['error']}")
        lock_us = result["figures"].get("lock_us")
        times[case["n"]] = None if lock_us is None else lock_us * 1e-6
    return times


def lock_time(params_json, n, folder="build/logic/lock_time"):
    """Seconds from reset release to lock declared in a cold start at N, or None without lock."""
    return lock_times(params_json, [n], folder)[int(n)]


# Locked-state trace

VCD_SCOPE = "ctrl"
VCD_NAME = "ctrl_locked.vcd"
TRACE_CYCLES = 2048


def _vcd_tokens(lines, first=1):
    for number, line in enumerate(lines, start=first):
        for token in line.split():
            yield number, token


def _skip_comment(tokens):
    """Consume a $comment's words up to its $end; False when the file ends first."""
    return any(token == "$end" for _, token in tokens)


def cut_vcd(source, target, start, end):
    """Write the part of the VCD source from time start to end into target, with times from 0.

    The header is kept as it is, and comments after it (Icarus writes one)
    are left out. Every declared signal gets its value at start in a
    $dumpvars block at time 0, the changes after start follow, and the file
    ends at time end - start. A file that does not parse,
    declares nothing, leaves a signal without a value at start or ends
    before end raises BenchError. Returns target.
    """
    source, target = Path(source), Path(target)
    if not 0 <= start < end or int(start) != start or int(end) != end:
        raise BenchError(f"the interval {start} to {end} of {source} is not whole times in order")
    start, end = int(start), int(end)
    try:
        lines = source.read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"the trace {source} can't be read: {error}") from error

    def garbled(number, what):
        return BenchError(f"the trace {source} is garbled at line {number}: {what}")

    # header up to $enddefinitions
    tokens = _vcd_tokens(lines)
    declared = set()
    body = None
    for number, token in tokens:
        if token == "$comment":
            if not _skip_comment(tokens):
                raise garbled(number, "$comment without $end")
        elif token == "$var":
            fields = []
            for _, field in tokens:
                if field == "$end":
                    break
                fields.append(field)
            if len(fields) < 4 or not fields[1].isdigit():
                raise garbled(number, "a $var without type, size, code and name")
            declared.add(fields[2])
        elif token == "$enddefinitions":
            if next(tokens, (number, None))[1] != "$end":
                raise garbled(number, "$enddefinitions without $end")
            body = number
            break
    if body is None:
        raise BenchError(f"the trace {source} has no $enddefinitions")
    if not declared:
        raise BenchError(f"the trace {source} declares no signal")
    header = "".join(lines[:body]).rstrip("\n") + "\n"

    # values at start, then the changes up to end
    values = {}
    changes = []
    time = None
    tokens = _vcd_tokens(lines[body:], body + 1)
    for number, token in tokens:
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise garbled(number, f"time {token}")
            now = int(token[1:])
            if time is not None and now < time:
                raise garbled(number, f"time {now} after {time}")
            time = now
            if time >= end:
                break
            if time > start:
                changes.append(f"#{time - start}")
            continue
        if token in ("$dumpvars", "$dumpall", "$end"):
            continue
        if token == "$comment":
            if not _skip_comment(tokens):
                raise garbled(number, "$comment without $end")
            continue
        if token.startswith("$"):
            raise garbled(number, f"{token} is not handled")
        if time is None:
            raise garbled(number, "a value before the first time")

        if token[0] in "bBrR":
            identifier = next(tokens, (number, None))[1]
            if len(token) < 2 or identifier is None:
                raise garbled(number, f"vector value {token} without its code")
            change = f"{token} {identifier}"
        elif token[0] in "01xXzZ" and len(token) > 1:
            identifier = token[1:]
            change = token
        else:
            raise garbled(number, f"{token} is not a value change")
        if identifier not in declared:
            raise garbled(number, f"code {identifier} is not declared")
        if time <= start:
            values[identifier] = change
        else:
            changes.append(change)
    else:
        raise BenchError(f"the trace {source} ends at {time}, before {end}")

    missing = declared - values.keys()
    if missing:
        raise BenchError(f"the trace {source} gives {len(missing)} signals no value by {start}")
    with target.open("w") as stream:
        stream.write(header)
        stream.write("#0\n$dumpvars\n")
        stream.writelines(f"{values[identifier]}\n" for identifier in sorted(values))
        stream.write("$end\n")
        stream.writelines(f"{change}\n" for change in changes)
        stream.write(f"#{end - start}\n")
    return target


def locked_case(params):
    """The locked_trace case at N = 8 with the loop parameters params and the monitor on.

    q is played from the sampler model at the loop's own phase, with
    typical's decision offset and the bench's random band.
    """
    load_parameters(params)
    return {"name": "locked_trace", "kind": "locked_trace", "params": str(Path(params).resolve()),
            "cycles": TRACE_CYCLES, "offset_ps": TYPICAL_SAMPLER_OFFSET_PS,
            "random_ps": SAMPLER_RANDOM_PS, "seed": 1}


def checked_trace(result, what):
    """The figures of a locked_trace result that passed and gave its trace window.

    A run that failed, did not lock or did not hold lock raises BenchError
    with its failed checks.
    """
    if not result["passed"]:
        failed = [check["check"] for check in result["checks"] if not check["passed"]]
        raise BenchError(f"the {what} run failed: {result.get('error') or '; '.join(failed)} "
                         f"({describe(result)})")
    figures = result["figures"]
    missing = [key for key in ("trace_start_ps", "trace_end_ps", "count", "lock_us")
               if not isinstance(figures.get(key), (int, float))]
    if missing:
        raise BenchError(f"the {what} run gave no {', '.join(missing)}")
    return figures


def read_locked_trace(folder, what):
    """The checked figures of the locked_trace run whose results are in folder."""
    result = read_results(Path(folder) / "results.json", ["locked_trace"])[0]
    return checked_trace(result, what)


def read_gate_mode_cases(folder):
    """Results of the gate-level run's mode cases, in GATE_MODE_CASES's order.

    A case missing from the results counts as failed.
    """
    return read_results(Path(folder) / "results.json", list(GATE_MODE_CASES))


def locked_vcd(folder, params=PARAMETERS["ss"]):
    """A VCD of ctrl in lock, about two monitor windows long, for the flow's power estimate.

    ctrl is built in Verilator with tracing and closed around the loop model
    at N = 8 with the ss loop parameters (tests/cases/logic_ss.json). After
    lock the monitor is enabled, one window is let end, and the next 2,048
    reference cycles are cut from the trace, with times from 0. OpenSTA
    reads it with read_vcd -scope ctrl (VCD_SCOPE). Returns the path; a
    build or run that fails, a loop that does not lock or hold lock, or a
    trace that can't be cut raises BenchError.
    """
    folder = Path(folder).resolve()
    case = locked_case(params)
    (folder / "dump.vcd").unlink(missing_ok=True)
    figures = checked_trace(run_cases([case], folder, waves=True)[0], "locked trace")
    return cut_vcd(folder / "dump.vcd", folder / VCD_NAME, figures["trace_start_ps"],
                   figures["trace_end_ps"])


# Gate-level locked trace

GATE_DUMP = BENCH_DIR / "gate_dump.sv"
GATE_VCD_NAME = "ctrl_gate_locked.vcd"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# In the kit's functional models only the flip-flops and latches take
# UNIT_DELAY, 1 ns at their own timescale, and every other cell has no
# delay. The clock tree's buffers then can't race the flip-flops they
# clock, and the logic settles without glitches.
GATE_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}

# Mode changes that the gate-level run also takes the routed netlist
# through, entry and exit, after the locked trace. With the cells' delays a
# sample can fall on the other side of an edge than in the RTL, which once
# made lock fall 20 ns later there.
GATE_MODE_CASES = ("ss_reference_loss", "ss_power_down", "ss_power_down_reset")


def gate_mode_cases(folder, params=PARAMETERS["ss"]):
    """The logic bench's reference-loss and power-down cases at params."""
    cases = [case for case in loop_cases("ss", params, folder) if case["name"] in GATE_MODE_CASES]
    if [case["name"] for case in cases] != list(GATE_MODE_CASES):
        raise BenchError(f"the logic bench has no cases {', '.join(GATE_MODE_CASES)}")
    return cases


def cell_models():
    """The kit's functional Verilog models of sky130_fd_sc_hd."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError(f"the kit's cell models {', '.join(missing)} are missing")
    return models


def vcd_command(command):
    """A vvp command with its one -none dumper flag swapped for -vcd.

    cocotb's Icarus runner passes -none without waves and -fst with them,
    and vvp's last dumper flag wins, so gate_dump's $dumpvars would write
    nothing or FST.
    """
    if command.count("-none") != 1:
        raise BenchError(f"the vvp command has no single -none to swap for -vcd: {command}")
    return ["-vcd" if word == "-none" else word for word in command]


def _gate_runner():
    runner_module = _runner_module()

    class VcdIcarus(runner_module.Icarus):
        def _test_command(self):
            return [vcd_command(command) for command in super()._test_command()]

    return VcdIcarus()


def gate_locked_vcd(netlist, folder, params=PARAMETERS["ss"]):
    """A VCD of every net of a ctrl netlist in lock, over the same case as locked_vcd.

    The netlist is simulated in Icarus with the kit's functional cell models
    (GATE_DEFINES), and gate_dump writes the nets of ctrl's top level. The
    trace window is cut as in locked_vcd. The same run then takes the
    netlist through GATE_MODE_CASES, whose results stay in folder. Returns the path; a missing
    netlist or model, a build or run that fails, a loop that does not lock
    or hold lock, or a trace that can't be cut raises BenchError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"the netlist {netlist} is missing")
    sources = [*cell_models(), netlist, GATE_DUMP]
    cases = [locked_case(params), *gate_mode_cases(folder, params)]
    runner = _gate_runner()
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl", build_dir=folder,
                     build_args=["-s", GATE_DUMP.stem], defines=GATE_DEFINES,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the Icarus build of {netlist.name} failed, see "
                         f"{folder / 'build.log'}: {error}") from error
    dump = folder / "dump.vcd"
    dump.unlink(missing_ok=True)
    result = _run_built(runner, cases, folder, plusargs=[f"+vcd={dump}"])[0]
    figures = checked_trace(result, "gate-level locked trace")
    return cut_vcd(dump, folder / GATE_VCD_NAME, figures["trace_start_ps"],
                   figures["trace_end_ps"])


def describe(result):
    figures = ", ".join(f"{key} {value}" for key, value in result["figures"].items())
    verdict = "pass" if result["passed"] else "FAIL"
    lines = [f"case {result['name']}: {verdict}" + (f" ({figures})" if figures else "")]
    lines += [f"    failed check: {check['check']}" for check in result["checks"]
              if not check["passed"]]
    if result.get("error"):
        lines.append("    " + result["error"].strip().replace("\n", "\n    "))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ else "build/logic"
    parser.add_argument("--folder", default=default, help="build and run folder")
    parser.add_argument("--only", default=None, help="run only cases whose name has this text")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    broken = False

    try:
        print(f"unknown_outputs = {reset_test(folder / 'reset')}")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"reset test did not run: {error}", file=sys.stderr)
        broken = True

    cases = forced_cases() + monitor_cases()
    for corner, path in PARAMETERS.items():
        cases += loop_cases(corner, path, folder / "parameters")
    if args.only:
        cases = [case for case in cases if args.only in case["name"]]

    started = time.time()
    try:
        results = run_cases(cases, folder / "sim")
    except BenchError as error:
        print(f"logic cases did not run: {error}", file=sys.stderr)
        results = [{"name": case["name"], "passed": False, "checks": [], "figures": {},
                    "error": "the case did not run"} for case in cases]
        broken = True
    for result in results:
        print(describe(result))
        if result.get("error") == "the case did not run":
            broken = True
    print(f"logic cases took {time.time() - started:.0f} s")
    monitor = [case["name"] for case in cases if case["kind"] in MONITOR_KINDS]
    failures, monitor_failures = tally(results, monitor)
    print(f"bench_cpu_s = {bench_cpu():.1f}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    if monitor_failures is not None:
        print(f"monitor_failures = {monitor_failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
