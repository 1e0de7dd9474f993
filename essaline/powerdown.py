"""Supply current in power-down: the analog top on transistors and the logic's leakage from its Liberty view.

The figure is the larger of the current with the reference running and with
it held low, each with the logic's leakage.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from essaline import spice
from essaline.spice import ROOT, BenchError, bench_cpu, cpu_seconds, parameter_deck

DECK = ROOT / "benches" / "powerdown.sp"
RTL = ROOT / "rtl" / "ctrl.sv"
TOP = "ctrl"
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_PREFIX = "sky130_fd_sc_hd__"

# Power-down current is read once the detector's latches are released. The
# reference's first edge is at 5 ns, so the first two transients see it low,
# and the third measures whole cycles with it running.
SETTLE_STOP = 2e-9
SETTLE_FROM = 1e-9
TRAN_STOP = 60e-9
TRAN_FROM = 25e-9
TRAN_TO = 55e-9

# No node floats in power-down, so gmin adds only its own small conduction,
# and the value that converges at every corner is used.
GMINS = (1e-14,)

# power-down state at the operating point, as fractions of vdd
VCTRL_MAX = 0.03
PHASE_MAX = 0.1
COUPLED_MIN = 0.9

POWER_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VIEW_NAME = re.compile(r"^sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib$")


class LeakageError(RuntimeError):
    """A Liberty view or a synthesised netlist can't give the logic's leakage."""


# Liberty views

def view_conditions(name):
    """(process, temperature in C, supply in V) of a Liberty file name, or None for another kind of view."""
    found = VIEW_NAME.match(name)
    if not found:
        return None
    process, minus, degrees, volts, hundredths = found.groups()
    temperature = -int(degrees) if minus else int(degrees)
    return process, temperature, int(volts) + int(hundredths) / 100


def choose_view(process, vdd, temperature, names):
    """The view of the same process nearest in temperature, then in supply; with its conditions.

    Temperature goes first because leakage grows far faster with it than
    with the supply.
    """
    views = [(name, view_conditions(name)) for name in names]
    views = [(name, found) for name, found in views if found is not None and found[0] == process]
    if not views:
        raise LeakageError(f"no sky130_fd_sc_hd Liberty view for process {process}")
    name, (_, view_temperature, view_vdd) = min(
        views, key=lambda view: (abs(view[1][1] - temperature), abs(view[1][2] - vdd), view[0]))
    return name, view_temperature, view_vdd


def error_direction(vdd, temperature, view_vdd, view_temperature):
    """Which way a view's leakage errs against the corner: both supply and temperature raise leakage."""
    signs = {(view_temperature > temperature) - (view_temperature < temperature),
             (view_vdd > vdd) - (view_vdd < vdd)} - {0}
    if not signs:
        return "exact"
    if signs == {1}:
        return "high"
    if signs == {-1}:
        return "low"
    return "either way"


def power_unit(text):
    found = re.search(r'^\s*leakage_power_unit\s*:\s*"?\s*([0-9.]+)\s*([fpnum]?)W\s*"?\s*;', text, re.MULTILINE)
    if not found:
        raise LeakageError("the Liberty view has no leakage_power_unit")
    return float(found.group(1)) * POWER_PREFIX[found.group(2)]


def nominal_voltage(text):
    found = re.search(r"^\s*nom_voltage\s*:\s*([^;]+);", text, re.MULTILINE)
    try:
        value = float(found.group(1))
    except (AttributeError, ValueError):
        raise LeakageError("the Liberty view has no readable nom_voltage") from None
    if value <= 0:
        raise LeakageError(f"the Liberty view's nom_voltage is {value}")
    return value


def cell_leakages(text):
    """cell_leakage_power of every cell of a Liberty view, in the view's unit."""
    headers = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text, re.MULTILINE))
    if not headers:
        raise LeakageError("the Liberty view has no cells")
    leakages = {}
    for header, following in zip(headers, headers[1:] + [None]):
        body = text[header.end():following.start() if following else len(text)]
        found = re.search(r"^\s*cell_leakage_power\s*:\s*([^;]*);", body, re.MULTILINE)
        if found is None:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise LeakageError(f"cell {header.group(1)} has leakage {found.group(1)!r}") from None
        if value < 0:
            raise LeakageError(f"cell {header.group(1)} has a negative leakage")
        leakages[header.group(1)] = value
    return leakages


def read_liberty(path):
    """(power unit in W, nominal supply in V, leakage of each cell in the unit) of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LeakageError(f"the Liberty view can't be read: {error}") from None
    return power_unit(text), nominal_voltage(text), cell_leakages(text)


# synthesised netlist

def count_cells(verilog):
    """Instances of each kit cell in a flat netlist from yosys's write_verilog."""
    modules = re.findall(r"^\s*module\s+\\?([\w$]+)", verilog, re.MULTILINE)
    if len(modules) != 1:
        raise LeakageError(f"the netlist holds {len(modules)} modules, one flat module is needed")
    if not re.search(r"^\s*endmodule\b", verilog, re.MULTILINE):
        raise LeakageError("the netlist is cut short, it has no endmodule")
    counts = Counter()
    statements = re.finditer(r"^\s*(\\?[\w$]+)\s+(\\?\S+)\s*\(", verilog, re.MULTILINE)
    for statement in statements:
        kind = statement.group(1).lstrip("\\")
        if kind in ("module", "assign", "input", "output", "inout", "wire", "reg"):
            continue
        if not kind.startswith(CELL_PREFIX):
            raise LeakageError(f"the netlist holds {kind}, which is not a sky130_fd_sc_hd cell")
        counts[kind] += 1
    if not counts:
        raise LeakageError("the netlist holds no cells")
    return counts


def leakage_current(counts, liberty):
    """Total leakage current in A of the counted cells, and each cell type's share in A."""
    unit, voltage, leakages = liberty
    missing = sorted(set(counts) - set(leakages))
    if missing:
        raise LeakageError(f"the Liberty view gives no leakage for {', '.join(missing)}")
    shares = {kind: number * leakages[kind] * unit / voltage for kind, number in counts.items()}
    return sum(shares.values()), shares


def synthesise(folder, rtl=RTL, typical=LIBERTY_DIR / TYPICAL):
    """Map the logic onto the kit's cells with yosys; return the flat netlist's text.

    The lpflow cells need power pins of their own, so the mapping keeps them out.
    """
    folder = Path(folder).resolve()
    netlist = folder / "ctrl_mapped.v"
    if netlist.exists():
        netlist.unlink()
    script = folder / "ctrl_synth.ys"
    script.write_text(f"""read_liberty -lib {typical}
read_slang {rtl} --top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {typical} -dont_use {CELL_PREFIX}lpflow_*
abc -liberty {typical} -dont_use {CELL_PREFIX}lpflow_*
opt_clean
write_verilog -noattr {netlist}
""")
    log = folder / "ctrl_synth.log"
    with open(log, "w") as stream:
        result = subprocess.run(["yosys", "-s", script.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist.exists():
        raise LeakageError(f"yosys failed on {rtl.name}, see {log.name}")
    return netlist.read_text()


# initial conditions

def netlist_levels(text):
    """Nodes and instances of the top level (key None) and of every subcircuit in a SPICE text.

    Each level maps to (nodes, {instance: cell}). Continuation lines are joined
    first. Only x instances and two-terminal elements are read, which covers
    every node a cell or bench here names.
    """
    text = re.sub(r"\n\+", " ", text)
    levels = {None: (set(), {})}
    current = None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"a .subckt line names no cell: {line!r}")
            current = words[1]
            levels[current] = ({word for word in words[2:] if "=" not in word}, {})
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"instance {words[0]} names no cell: {line!r}")
            levels[current][0].update(nodes[:-1])
            levels[current][1][keyword] = nodes[-1]
        elif keyword[0] in "rcvile" and len(words) >= 3:
            levels[current][0].update(words[1:3])
    return levels


def unknown_ic_nodes(deck, library):
    """Nodes that the deck's .ic lines set but that its netlist does not hold.

    ngspice only warns about such a node and goes on, so a renamed node would
    leave its latch at the metastable point without a word.
    """
    levels = netlist_levels(library + "\n" + deck)
    paths = re.findall(r"\bv\(\s*([^)\s]+)\s*\)", "\n".join(
        line for line in deck.splitlines() if line.lower().startswith(".ic")), re.IGNORECASE)
    if not paths:
        raise BenchError("the power-down deck sets no node with .ic")
    unknown = []
    for path in paths:
        *instances, node = path.lower().split(".")
        level = None
        for instance in instances:
            cell = levels[level][1].get(instance)
            if cell not in levels:
                level = False
                break
            level = cell
        if level is False or node not in {name.lower() for name in levels[level][0]}:
            unknown.append(path)
    return unknown


def check_ic(deck=DECK):
    """Fail unless every node that the power-down deck sets with .ic exists."""
    benches = Path(deck).parent
    try:
        library = "\n".join(path.read_text() for path in [*sorted((ROOT / "cells").glob("*.sp")),
                                                          benches / "lock_logic.sp", benches / "lock_loads.sp"])
        text = Path(deck).read_text()
    except OSError as error:
        raise BenchError(f"the power-down deck or a cell can't be read: {error}") from None
    unknown = unknown_ic_nodes(text, library)
    if unknown:
        raise BenchError(f"the power-down deck sets nodes that do not exist: {', '.join(unknown)}")


# analog top

def settled(held, kept):
    """A short transient from the operating point with the latches set, then released.

    held sets the detector's output latches (0 reset, 1 up held) and kept the
    keeper of the monitor sampler (0 with qb low, 1 high).
    """
    state = f"{held}{kept}"
    lines = [f"alterparam held={held}", f"alterparam kept={kept}", "reset", f"tran 10p {SETTLE_STOP:g} 0 10p",
             f"meas tran supply_{state} avg i(vdd) from={SETTLE_FROM:g} to={SETTLE_STOP:g}",
             f"let pd_supply_{state} = -supply_{state}", f'echo "pd_supply_{state} = $&pd_supply_{state}"',
             f"meas tran up_{state} find v(xpll.xcontrol.up) at={SETTLE_STOP:g}",
             f'echo "pd_up_{state} = $&up_{state}"',
             f"meas tran qb_{state} find v(xpll.xcontrol.xmonitor.qb) at={SETTLE_STOP:g}",
             f'echo "pd_qb_{state} = $&qb_{state}"']
    if state == "00":
        nodes = {"vctrl": "xpll.vctrl", **{f"ph{k}": f"ph{k}" for k in range(8)},
                 **{f"a{k}": f"xpll.xclock.xph{k}.a" for k in range(8)}}
        for name, node in nodes.items():
            lines += [f"meas tran pd_{name} find v({node}) at={SETTLE_STOP:g}", f'echo "pd_{name} = $&pd_{name}"']
    return lines


STATES = [(held, kept) for held in (0, 1) for kept in (0, 1)]

CONTROL = [
    *(line for held, kept in STATES for line in settled(held, kept)),
    f"tran 10p {TRAN_STOP:g} 0 50p",
    f"meas tran running avg i(vdd) from={TRAN_FROM:g} to={TRAN_TO:g}",
    "let ref_supply = -running",
    'echo "ref_supply = $&ref_supply"',
]


def logged(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the power-down run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the power-down run printed {name} = {found[0]}") from None


def converged(log):
    """False when ngspice gave up on an operating point and fell back to stepping it in time."""
    return re.search(r"source stepping failed", log, re.IGNORECASE) is None


def measure_failed(log):
    """True when a line other than ngspice's notes on gmin or source stepping reports a failure."""
    return re.search(r"^(?!.*stepping).*\bfailed\b", log, re.MULTILINE | re.IGNORECASE) is not None


def analog_run(corner):
    for gmin in GMINS:
        log = corner.run("powerdown", parameter_deck("power-down current", [DECK], lines=[f".options gmin={gmin:g}"],
                                                     control=CONTROL))
        if converged(log):
            break
    else:
        raise BenchError(f"no operating point converged with gmin from {GMINS[0]:g} to {GMINS[-1]:g} S")
    if measure_failed(log):
        raise BenchError("a measure of the power-down run failed, see powerdown.log")
    state = {
        "vctrl_v": logged(log, "pd_vctrl"),
        "phase_max_v": max(logged(log, f"pd_ph{k}") for k in range(8)),
        "coupled_min_v": min(logged(log, f"pd_a{k}") for k in range(8)),
    }
    if state["vctrl_v"] > VCTRL_MAX * corner.vdd or state["phase_max_v"] > PHASE_MAX * corner.vdd \
            or state["coupled_min_v"] < COUPLED_MIN * corner.vdd:
        raise BenchError(f"the top is not powered down at the operating point: {state}")
    for held, kept in STATES:
        up = logged(log, f"pd_up_{held}{kept}")
        if (up > PHASE_MAX * corner.vdd) if held == 0 else (up < (1 - PHASE_MAX) * corner.vdd):
            raise BenchError("the detector's latches do not hold the state they were set to")
        qb = logged(log, f"pd_qb_{held}{kept}")
        if (qb > PHASE_MAX * corner.vdd) if kept == 0 else (qb < (1 - PHASE_MAX) * corner.vdd):
            raise BenchError("the monitor sampler's keeper does not hold the state it was set to")
    currents = {"reset": max(logged(log, f"pd_supply_0{kept}") for kept in (0, 1)),
                "held": max(logged(log, f"pd_supply_1{kept}") for kept in (0, 1)),
                "qb_low": max(logged(log, f"pd_supply_{held}0") for held in (0, 1)),
                "qb_high": max(logged(log, f"pd_supply_{held}1") for held in (0, 1)),
                "running": logged(log, "ref_supply")}
    state["gmin"] = gmin
    return currents, state, cpu_seconds(log)[0]


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        corner = spice.Corner()
        process = os.environ["SIGNOFF_PROCESS"]
        views = sorted(path.name for path in LIBERTY_DIR.glob("*.lib"))
        view, view_temperature, view_vdd = choose_view(process, corner.vdd, corner.temp, views)
        counts = count_cells(synthesise(corner.folder))
        logic, shares = leakage_current(counts, read_liberty(LIBERTY_DIR / view))
        check_ic()
        currents, state, analog_cpu = analog_run(corner)
    except KeyError as error:
        print(f"power-down bench failed: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, LeakageError, OSError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        return 1

    direction = error_direction(corner.vdd, corner.temp, view_vdd, view_temperature)
    print(f"# logic leakage from {view} ({view_temperature} C, {view_vdd:.2f} V) for {process} at "
          f"{corner.temp:g} C and {corner.vdd:.2f} V, so it errs {direction}")
    print("# the count is the synthesised logic alone: the routed netlist's clock-tree and hold buffers, "
          "taps and fill also leak and are left out, so the logic's share errs low")
    for kind, share in sorted(shares.items(), key=lambda item: -item[1])[:5]:
        print(f"# {counts[kind]} x {kind}: {share * 1e9:.3g} nA")
    held_low = max(currents["reset"], currents["held"])
    analog = max(held_low, currents["running"])
    figures = {
        "current_ua": (analog + logic) * 1e6,
        "held_low_ua": (held_low + logic) * 1e6,
        "analog_ua": analog * 1e6,
        "analog_reset_ua": currents["reset"] * 1e6,
        "analog_up_held_ua": currents["held"] * 1e6,
        "analog_qb_low_ua": currents["qb_low"] * 1e6,
        "analog_qb_high_ua": currents["qb_high"] * 1e6,
        "logic_leakage_ua": logic * 1e6,
        "logic_cells": sum(counts.values()),
        "ref_running_ua": currents["running"] * 1e6,
        "vctrl_mv": state["vctrl_v"] * 1e3,
        "phase_max_mv": state["phase_max_v"] * 1e3,
        "coupled_min_v": state["coupled_min_v"],
        "gmin_log10_s": math.log10(state["gmin"]),
        "analog_cpu_s": analog_cpu,
        "bench_cpu_s": bench_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
