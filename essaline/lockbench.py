"""Closed-loop lock bench in the specification's two-run form, or with --full the whole loop on transistors."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from essaline import measure, rawfile, spice
from essaline.spice import BenchError, cpu_seconds

F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 8
BANDS = 8
COSIM_LIBRARY = Path("build/cosim/ctrl_cosim.so")
BENCH_PIECES = ("benches/lock_logic.sp", "benches/lock_loads.sp", "benches/lock_standin.sp")

# vco fit: every band at the window's ends, at 1.0 V and at VDD/2, where the
# search counts. It starts at 0.8 V, because below that band 0 runs under
# 200 MHz at ff and gives too few cycles in a fit run. The 1.0 V point is
# there because band 7 bends above VDD/2 at ss, where the loop locks near
# 0.95 V.
FIT_VCTRL = (0.8, 1.0, 1.2)
FIT_SETTLE = 8e-9
FIT_STOP = 20e-9
KCCO_SPAN = 0.02
# The extracted vco's frequency still falls by about 0.05 % a cycle at the
# end of a fit run, as its mirror and vring settle from the operating point.
# The two points that set the transistor run's start therefore run longer.
KCCO_SETTLE = 24e-9
KCCO_STOP = 40e-9
INPUT_FREQUENCY = 1e6

# The stand-in's tables run on past the fit by this much, on the end slopes.
EXTENSION = 0.3
# The pump source gives its full current until ipump comes within about
# 0.1 V of vdd, as the vco's PMOS mirror does when the pump is disabled.
PUMP_KNEE = 0.1

# top-level nets between the vco and the rest, with their wire loads
VCO_NETS = ("vctrl", "ipump", "band2", "band1", "band0")

# settling run
RESET_ASSERT = 2e-9
RELEASE = 50e-9
REF_DELAY = 3e-9
SETTLING_LIMIT = RELEASE + 6e-6
# The lock detector counts slipped cycles only, so the phase is still
# settling when it fires. At ss on the extracted vco it closes with a time
# constant near 27 cycles, about R1 C1, and was still 14 ps off and moving
# 1 ps a cycle 50 cycles after lock. The run goes on for 100 cycles so that
# the last 20 show the settled phase.
LOCK_TAIL = 100 * PERIOD
LOCK_CYCLES = 20

# Transistor run. The detector starts in an unknown state with the pump on,
# and its first pulse kicks vctrl by up to 16 mV (ff), which settles through
# R1 and C2 over about 40 ns. The line-up waits for that and takes the ring's
# period from fb edges 7 and 8. HOLD serves loops that start closer to lock.
HELD_HOLD = 82e-9
PERIOD_EDGES = (7, 8)
HOLD = 42e-9
STEADY_CYCLES = 5
STEPPED_CYCLES = 5
PHASE_STEP = -100e-12

# full run
FULL_RELEASE = 100e-9
START_ERROR = 2e-9

FIGURE_RUNS = {
    "settling": ("searched_band", "lock_declared", "lock_declared_us", "locked_settling",
                 "phase_error_ps", "phase_spread_ps", "settling_ripple_mv", "vctrl_lock_v"),
    "vco fit": ("fit_vctrl_low_v", "fit_vctrl_high_v", "fit_covered", "fit_overshoot_mv", "vctrl_input_pf",
                "kcco_ghz_per_v", "fit_error_pct", "start_shift_mv"),
    "transistor": ("right_count", "right_sign", "ripple_mv", "spur_dbc", "power_mw",
                   "refbuf_delay_ps", "copy_delay_ps", "correction_mv"),
}


def piece(name):
    return Path(name).resolve()


def vco_extracted(netlist):
    """1 when the netlist's vco is a flat extraction, 0 when it is the schematic's two parts."""
    found = re.search(r"^\.subckt\s+vco\s(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the corner's netlist holds no vco subcircuit")
    parts = re.findall(r"^x\S+\s.*\s(vi|ring)\s*$", found.group(1), re.MULTILINE | re.IGNORECASE)
    if len(parts) == 2:
        return 0
    if parts:
        raise BenchError(f"the vco subcircuit holds {parts[0]} without its other part")
    return 1


# deck pieces

def static_levels(band, divide):
    """The logic's outputs held through its output drivers, each source giving the complement."""
    lines = []
    for bit in range(3):
        level = 1 - ((band >> bit) & 1)
        lines.append(f"vband{bit}b band{bit}b 0 {{{level}*vdd}}")
        lines.append(f"xband{bit} band{bit}b band{bit} vdd 0 lock_driver")
    for bit in range(4):
        level = 1 - ((divide >> bit) & 1)
        lines.append(f"vn{bit}b n{bit}b 0 {{{level}*vdd}}")
        lines.append(f"xn{bit} n{bit}b n{bit} vdd 0 lock_driver")
    return "\n".join(lines)


def top_wire_loads(top, nets=VCO_NETS):
    """The top level's wire loads on the given nets, so a bench sees what the loop sees."""
    lines = []
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            lines.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    if len(lines) != len(nets):
        raise BenchError(f"{top} gives wire loads for {len(lines)} of the nets {', '.join(nets)}")
    return "\n".join(lines)


def fit_points(vdd):
    """(band, vctrl) of every fit run: each band at FIT_VCTRL and at VDD/2."""
    voltages = sorted({*FIT_VCTRL, round(vdd / 2, 6)})
    return [(band, vctrl) for band in range(BANDS) for vctrl in voltages]


def fit_deck(points, folder, top, input_at=None, stop=FIT_STOP):
    """The vco with the clock half of the top, its lane loads and the pump, one run for each (band, vctrl).

    The pump sits idle with en high, so ipump sees the pump's own diode. With
    input_at, a last AC run at that vctrl gives the current into vctrl.
    """
    runs = []
    for index, (band, vctrl) in enumerate(points):
        bits = "\n".join(f"alterparam b{bit}={(band >> bit) & 1}" for bit in range(3))
        runs.append(f"""alterparam vc={vctrl:g}
{bits}
reset
tran 5p {stop:g} 0 20p
wrdata {folder}/fit_{index}.txt v(p0) v(p4) i(vsense)""")
    if input_at is not None:
        runs.append(f"""alterparam vc={input_at:g}
reset
ac lin 1 {INPUT_FREQUENCY:g} {INPUT_FREQUENCY:g}
let input = -imag(i(vc))/(2*pi*{INPUT_FREQUENCY:g})
wrdata {folder}/input.txt input""")
    runs = "\n".join(runs)
    return f"""vco fit
.param vc=0.9 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vc vctrl 0 {{vc}} ac 1
vband2 band2 0 {{b2*vdd}}
vband1 band1 0 {{b1*vdd}}
vband0 band0 0 {{b0*vdd}}
vn3 n3 0 {{vdd}}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco
vsense ipump pump 0
xcp 0 vdd 0 vdd pump vdd vctrl vdd 0 cp
.include {top}
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 vdd 0 essaline_clock
.include {piece("benches/lock_loads.sp")}
vlane vlane 0 {{vdd}}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes
.ic v(p0)=0 v(p4)=1 v(p1)=0 v(p5)=1
.options method=trap
.control
set num_threads=1
{runs}
quit
.endc
.end
"""


def extended(vctrl, values):
    """A curve with one more point EXTENSION beyond each end, on the end slopes, never below zero.

    Without them the table would hold its end values, and a vctrl outside the
    fit would see a flat oscillator.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = vctrl[0] - EXTENSION, vctrl[-1] + EXTENSION
    def beyond(at, a, b):
        return values[a] + (values[b] - values[a]) * (at - vctrl[a]) / (vctrl[b] - vctrl[a])
    values = np.concatenate(([max(beyond(low, 0, 1), 0.0)], values, [max(beyond(high, -2, -1), 0.0)]))
    return np.concatenate(([low], vctrl, [high])), values


def pwl(x, y):
    order = np.argsort(x)
    return ", ".join(f"{x[i]:.6g}, {y[i]:.6g}" for i in order)


def band_weight(band):
    """Expression that is 1 while the selection nodes give band, 0 for any other code."""
    factors = []
    for bit in (2, 1, 0):
        select = f"v(sel{bit})"
        factors.append(select if (band >> bit) & 1 else f"(1-{select})")
    return "*".join(factors)


def vco_standin(table):
    """Subcircuit lock_vco from the fit: pump current into ipump, cycle count on theta, vctrl's input capacitance.

    The band's frequency in GHz charges a 1 nF node, so v(theta) counts vco
    cycles for the behavioural divider.
    """
    vctrl = table["vctrl"]
    pump, cycles = [], []
    for band in range(BANDS):
        weight = band_weight(band)
        pump.append(f"{weight}*pwl(v(vctrl), {pwl(*extended(vctrl, table['ipump'][band]))})")
        cycles.append(f"{weight}*pwl(v(vctrl), {pwl(*extended(vctrl, table['f'][band] * 1e-9))})")
    pump = "\n+ + ".join(pump)
    cycles = "\n+ + ".join(cycles)
    return f""".subckt lock_vco vctrl band2 band1 band0 ipump theta vdd vss
xselect band2 band1 band0 sel2 sel1 sel0 vss lock_band_select
cinput vctrl vss {table['input_capacitance']:.6g}
bpump vdd ipump i = tanh(max(v(vdd)-v(ipump), 0)/{PUMP_KNEE:g}) * (
+ {pump})
btheta vss theta i = (
+ {cycles})
ctheta theta vss 1n
.ends lock_vco
"""


SETTLING_VECTORS = ("v(ref) v(fb) v(rst_n) v(lock) v(en) v(preset) v(band2) v(band1) v(band0) "
                    "v(n3) v(n2) v(n1) v(n0) v(vctrl) v(xcontrol.xlpf.vz) v(ipump) i(vdd)")


def settling_deck(table, library, vdd, raw, top):
    """Cold start from reset with the logic in the loop, stopped LOCK_TAIL after lock is declared."""
    logic, loads, standin = (piece(name) for name in BENCH_PIECES)
    return f"""settling run, logic through d_cosim, fitted vco and divider
vdd vdd 0 {{vdd}}
.include {logic}
.include {standin}
.model lock_ctrl d_cosim simulation="{library}" delay=20p

* reference and reset
vrefsource refsource 0 pulse(0 {{vdd}} {REF_DELAY:.6e} 100p 100p 4.9n 10n)
rref refsource ref 200
* Reset is asserted by a falling edge after the start, because an
* asynchronous reset that is low from time zero never triggers in Verilator.
vrstsource rstsource 0 pwl(0 {{vdd}} {RESET_ASSERT:.6e} {{vdd}} {RESET_ASSERT + 100e-12:.6e} 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {{vdd}})
rrst rstsource rst_n 200
cw_rst_n rst_n 0 5f

.include {top}
xcontrol ref refi fb q vctrl ipump preset en vdd 0 essaline_control
xlogic rst_n refi fb q lock en preset band2 band1 band0 n3 n2 n1 n0 vdd 0 lock_logic
cw_lock lock 0 5f

* fitted vco
{vco_standin(table)}
xvco vctrl band2 band1 band0 ipump theta vdd 0 lock_vco
xdivide theta n3 n2 n1 n0 fb 0 lock_divider
{top_wire_loads(top)}

.ic v(vctrl)={{vdd/2}} v(xcontrol.xlpf.vz)={{vdd/2}} v(theta)=0
.options method=trap
.control
set num_threads=1
stop when v(lock) > {vdd / 2:.4f}
tran 10p {SETTLING_LIMIT:.6e} 0 50p
if time[length(time)-1] < {SETTLING_LIMIT - 1e-12:.6e}
  delete all
  let tail = time[length(time)-1] + {LOCK_TAIL:.6e}
  stop when time = $&tail
  resume
end
write {raw} {SETTLING_VECTORS}
rusage all
quit
.endc
.end
"""


def held_loop(vctrl, vz, controls, band, vdd, hold, stop, edges, lead, step, saved, raw, top, copy_fb=True):
    """The whole top on transistors with its lane loads and the logic's static levels, the reference lined up at hold.

    Until a quarter period before its first lined-up edge the reference copies
    fb (copy_fb), so the detector sees matched edges while the ring settles,
    or stays low. At hold the fb edge two periods after the last one is
    predicted from the period between rising edges `edges`, and the reference
    is lined up to lead it by `lead`. With `step` = (cycles, shift), the
    reference edges from edge number `cycles` on (the first being 0) are
    moved by shift. Doing this in one run keeps the ring's phase as it was.
    """
    first, second = edges
    if copy_fb:
        handover_source = "vhandover handover 0 pwl(0 0 1 0 1.0000001 {vdd})"
        # both clocks are low a quarter period before the first lined-up edge
        handover = f"""let handover = lineup - {PERIOD / 4:.6e}
let handed = handover + 10p
alter @vhandover[pwl] = [ 0 0 $&handover 0 $&handed {vdd:.4f} ]
"""
    else:
        handover_source = "vhandover handover 0 {vdd}"
        handover = ""
    stepped = "" if step is None else f"""let steptime = lineup + {step[0] - 0.25:g}*{PERIOD:g}
let shifted = lineup + ({step[1]:.6e})
stop when time = $&steptime
resume
alter @vrefpulse[pulse] = [ 0 {vdd:.4f} $&shifted 100p 100p 4.9n 10n ]
delete all
"""
    return f"""vdd vdd 0 {{vdd}}
.include {piece("benches/lock_logic.sp")}
.include {piece("benches/lock_loads.sp")}
{static_levels(band, DIVIDE)}
vrefpulse refpulse 0 pulse(0 {{vdd}} 1 100p 100p 4.9n 10n)
{handover_source}
brefsource refsource 0 v = v(handover) < {{vdd/2}} ? v(fb) : v(refpulse)
rref refsource ref 200
{controls}
xpreset presetb preset vdd 0 lock_driver
xen enb en vdd 0 lock_driver
.include {top}
xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en vdd 0 essaline
vlane vlane 0 {{vdd}}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes
.ic v(xpll.vctrl)={vctrl} v(xpll.xcontrol.xlpf.vz)={vz} v(xpll.p0)=0 v(xpll.p4)=1 v(xpll.p1)=0 v(xpll.p5)=1
.options method=trap
.control
set num_threads=1
stop when time = {hold:.6e}
tran 5p {stop:.6e} 0 20p
meas tran lastfb when v(fb)={vdd / 2:.4f} rise=LAST
meas tran fb{first} when v(fb)={vdd / 2:.4f} rise={first}
meas tran fb{second} when v(fb)={vdd / 2:.4f} rise={second}
let lineup = lastfb + 2*(fb{second} - fb{first}) - {lead:.6e} - 50p
alter @vrefpulse[pulse] = [ 0 {vdd:.4f} $&lineup 100p 100p 4.9n 10n ]
{handover}delete all
{stepped}resume
write {raw} {saved}
rusage all
quit
.endc
.end
"""


TRANSISTOR_VECTORS = ("v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.vctrl) "
                      "v(xpll.xcontrol.xlpf.vz) v(en) i(vdd)")


def transistor_deck(band, vctrl, vz, lead, vdd, raw, top):
    """Transistor loop started in lock, the reference lined up at HELD_HOLD with fb lagging by lead.

    en is high from the start, as the logic holds it in lock. Enabling the
    pump at the line-up instead kicked vctrl by 3 mV and the phase by 100 ps.
    """
    controls = "vpresetb presetb 0 {vdd}\nvenb enb 0 0"
    cycles = STEADY_CYCLES + STEPPED_CYCLES
    return "transistor loop started in lock\n" + held_loop(
        f"{vctrl:.6f}", f"{vz:.6f}", controls, band, vdd, HELD_HOLD, HELD_HOLD + (cycles + 3) * PERIOD,
        PERIOD_EDGES, lead, (STEADY_CYCLES, PHASE_STEP), TRANSISTOR_VECTORS, raw, top)


FULL_VECTORS = "v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.vctrl) i(vdd)"


def full_deck(band, vdd, stop, raw, top):
    """Whole loop on transistors from preset, the first reference edge START_ERROR before a divided edge."""
    at, after = f"{FULL_RELEASE:.6e}", f"{FULL_RELEASE + 100e-12:.6e}"
    controls = (f"vpresetb presetb 0 pwl(0 0 {at} 0 {after} {{vdd}})\n"
                f"venb enb 0 pwl(0 {{vdd}} {at} {{vdd}} {after} 0)")
    return "whole loop on transistors from preset\n" + held_loop(
        "{vdd/2}", "{vdd/2}", controls, band, vdd, FULL_RELEASE - 1e-9, stop, (3, 4), START_ERROR, None,
        FULL_VECTORS, raw, top, copy_fb=False)


# vco fit

def read_fit_points(folder, points, settle=FIT_SETTLE):
    """Frequency and pump current after settle in each fit run, as rows (band, vctrl, f, ipump) in the order of points."""
    rows = []
    for index, (band, vctrl) in enumerate(points):
        path = Path(folder) / f"fit_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) can't be read: {error}") from error
        if data.shape[1] != 6 or len(data) < 10 or not np.all(np.isfinite(data)):
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) has a garbled record")
        t, p0, p4, pump = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        late = t >= settle
        try:
            f = measure.frequency(t, p0 - p4, 0.0, start=settle)
        except measure.MeasureError as error:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) does not oscillate: {error}") from error
        rows.append((band, vctrl, f, float(np.mean(pump[late]))))
    return rows


def read_input_capacitance(folder):
    """vctrl's input capacitance in farads from the fit's AC run."""
    path = Path(folder) / "input.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the input capacitance can't be read: {error}") from error
    if data.shape != (1, 2) or not np.isfinite(data[0, 1]):
        raise BenchError(f"the input capacitance record is garbled: {data.tolist()}")
    capacitance = float(data[0, 1])
    if not 0 < capacitance < 1e-9:
        raise BenchError(f"vctrl's input capacitance of {capacitance:.6g} F is not a capacitance")
    return capacitance


def vco_table(rows, input_capacitance):
    """The stand-in's tables from fit rows: every band at the same control voltages.

    Returns vctrl (rising), f and ipump as arrays of one row for each band,
    and input_capacitance. Each band's frequency and pump current must rise
    with vctrl.
    """
    voltages = np.array(sorted({round(float(row[1]), 6) for row in rows}))
    if len(voltages) < 2:
        raise BenchError("the vco fit needs at least two control voltages")
    f = np.full((BANDS, len(voltages)), np.nan)
    ipump = np.full((BANDS, len(voltages)), np.nan)
    for band, vctrl, frequency, current in rows:
        if band not in range(BANDS):
            raise BenchError(f"fit row of band {band}, which the vco does not have")
        column = int(np.flatnonzero(voltages == round(float(vctrl), 6))[0])
        if np.isfinite(f[band, column]):
            raise BenchError(f"band {band} is fitted twice at {vctrl} V")
        f[band, column] = frequency
        ipump[band, column] = current
    missing = np.argwhere(~np.isfinite(f))
    if len(missing):
        band, column = missing[0]
        raise BenchError(f"band {band} has no fit at {voltages[column]:g} V, and the search can try it")
    for band in range(BANDS):
        if np.any(np.diff(f[band]) <= 0) or np.any(np.diff(ipump[band]) <= 0):
            raise BenchError(f"band {band} is not monotonic in vctrl over the fit: "
                             f"f {f[band].tolist()}, ipump {ipump[band].tolist()}")
    return {"vctrl": voltages, "f": f, "ipump": ipump, "input_capacitance": float(input_capacitance)}


def fit_table(corner):
    points = fit_points(corner.vdd)
    corner.run("fit", fit_deck(points, corner.folder, corner.top, input_at=corner.vdd / 2))
    return vco_table(read_fit_points(corner.folder, points), read_input_capacitance(corner.folder))


def measured_kcco(corner, band, vctrl):
    """K_CCO in Hz/V on transistors at band, from two points KCCO_SPAN either side of vctrl."""
    points = ((band, vctrl - KCCO_SPAN), (band, vctrl + KCCO_SPAN))
    folder = corner.folder / "kcco"
    folder.mkdir(exist_ok=True)
    corner.run("kcco", fit_deck(points, folder, corner.top, stop=KCCO_STOP))
    rows = read_fit_points(folder, points, settle=KCCO_SETTLE)
    low, high = rows[0][2], rows[1][2]
    return (high - low) / (2 * KCCO_SPAN), (high + low) / 2


def start_shift(kcco, f_lock):
    """Move of vctrl that brings a ring at f_lock with gain kcco to DIVIDE times f_REF."""
    if not np.isfinite(kcco) or kcco <= 0:
        raise BenchError(f"K_CCO at the lock point is {kcco:.6g} Hz/V, the ring does not tune")
    return (DIVIDE * F_REF - f_lock) / kcco


# settling run

def code(record, names, threshold, at=-1):
    """Binary code read from logic levels, most significant name first."""
    value = 0
    for name in names:
        value = 2 * value + int(record[name][at] > threshold)
    return value


def lock_declared(t, lock, threshold, release):
    """Whether the lock output was asserted and held to the end, and the time from release to it.

    Returns (1, seconds) when lock is high at the end of the record, taking
    its last rising edge, and (0, NaN) otherwise. A lock that rises before
    release raises BenchError, because the logic must start in reset.
    """
    t, lock = measure._waveform(t, lock, "lock")
    rises = measure.rising_edges(t, lock, threshold)
    if len(rises) and rises[0] < release:
        raise BenchError(f"lock rose at {rises[0]:.6g} s, before reset release")
    if lock[-1] <= threshold or len(rises) == 0:
        return 0, float("nan")
    return 1, float(rises[-1] - release)


def require(record, names, run):
    missing = [name for name in names if name not in record]
    if missing:
        raise BenchError(f"the {run} record lacks {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(record[name])):
            raise BenchError(f"the {run} record holds NaN or infinite values in {name}")


def settling_figures(record, table, vdd):
    """Search, lock and phase figures of the settling run."""
    names = ["time"] + SETTLING_VECTORS.split()
    require(record, names, "settling")
    t = record["time"]
    threshold = vdd / 2
    figures = {
        "searched_band": code(record, ("v(band2)", "v(band1)", "v(band0)"), threshold),
        "divide_n": code(record, ("v(n3)", "v(n2)", "v(n1)", "v(n0)"), threshold),
    }
    declared, delay = lock_declared(t, record["v(lock)"], threshold, RELEASE)
    figures["lock_declared"] = declared
    if declared:
        figures["lock_declared_us"] = delay * 1e6

    # The lock point must lie inside the fit. During pull-in vctrl can
    # overshoot the control window, and how far it then left the fit is
    # reported on its own.
    low, high = table["vctrl"][0], table["vctrl"][-1]
    vctrl = record["v(vctrl)"]
    pulled = vctrl[t >= RELEASE]
    last = t >= t[-1] - LOCK_CYCLES * PERIOD
    settled_vctrl = vctrl[last]
    figures["fit_vctrl_low_v"] = float(low)
    figures["fit_vctrl_high_v"] = float(high)
    figures["settling_vctrl_low_v"] = float(np.min(pulled))
    figures["settling_vctrl_high_v"] = float(np.max(pulled))
    figures["fit_overshoot_mv"] = float(max(low - np.min(pulled), np.max(pulled) - high, 0.0) * 1e3)
    figures["fit_covered"] = int(np.min(settled_vctrl) >= low and np.max(settled_vctrl) <= high)

    figures["vctrl_lock_v"] = float(np.mean(settled_vctrl))
    figures["vz_lock_v"] = float(np.mean(record["v(xcontrol.xlpf.vz)"][last]))
    # K_CCO is not known yet, and the ripple needs none, so any gain serves here.
    settled = measure.lock_figures(t, record["v(ref)"], record["v(fb)"], vctrl, -record["i(vdd)"],
                                   vdd, F_REF, 1e9, threshold, cycles=LOCK_CYCLES)
    figures["locked_settling"] = settled["locked"]
    figures["phase_spread_ps"] = settled["phase_spread_ps"]
    figures["fb_period_error_pct"] = settled["fb_period_error_pct"]
    if settled["locked"]:
        figures["phase_error_ps"] = settled["phase_error_ps"]
        figures["settling_ripple_mv"] = settled["ripple_mv"]
    return figures


# transistor run

def correction(t, ref, fb, c1, threshold, steady, stepped, step, start=0.0):
    """Count, steady phase error and correction of a run whose reference moved by step.

    Only reference edges after start count. Those after the first `steady`
    cycles come `step` seconds late (negative: early). right_count is 1 when each of the steady +
    stepped cycles holds one divided edge. The correction is the change on
    C1 over the stepped cycles less the drift of the steady cycles carried
    on, and right_sign is 1 when it has the sign the step asks for: up when
    the reference moved earlier, down when it moved later.
    """
    cycles = steady + stepped
    if step == 0:
        raise BenchError("a phase step of zero asks for no correction")
    ref_edges = measure.rising_edges(t, ref, threshold)
    ref_edges = ref_edges[ref_edges > start]
    if len(ref_edges) < cycles + 1:
        raise BenchError(f"the run has {len(ref_edges)} reference edges, {cycles + 1} are needed")
    window = ref_edges[:cycles + 1]
    fb_edges = measure.rising_edges(t, fb, threshold)
    if len(fb_edges) == 0:
        raise BenchError("the divided clock has no rising edge")
    counted = fb_edges[(fb_edges >= window[0] - PERIOD / 2) & (fb_edges < window[-1] - PERIOD / 2)]

    # steady cycles start one cycle in, after the reference has taken over
    errors = measure.nearest_delays(window[:-1], fb_edges)
    start, turn, end = window[1], window[steady], window[cycles]
    at = lambda time: float(np.interp(time, t, c1))
    drift = (at(turn) - at(start)) / (steady - 1)
    change = at(end) - at(turn)
    corrected = change - drift * stepped
    expected = 1 if step < 0 else -1
    return {
        "fb_count": len(counted),
        "right_count": int(len(counted) == cycles),
        "steady_phase_error_ps": float(np.mean(errors[1:steady]) * 1e12),
        "stepped_phase_error_ps": float(np.mean(errors[steady:cycles]) * 1e12),
        "c1_drift_mv": float(drift * stepped * 1e3),
        "c1_change_mv": float(change * 1e3),
        "correction_mv": float(corrected * 1e3),
        "right_sign": int(np.sign(corrected) == expected),
        "window": window,
    }


def crossing_delay(t, source, buffered, threshold):
    """Mean delay from each rising edge of source to the next one of buffered."""
    start = measure.rising_edges(t, source, threshold)
    end = measure.rising_edges(t, buffered, threshold)
    delays = []
    for edge in start:
        later = end[end > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise BenchError("no buffered edge follows the source")
    return float(np.mean(delays))


def steady_ripple(t, vctrl, window, cycles):
    """Peak vctrl ripple at f_REF over `cycles` cycles from the second reference edge."""
    return measure.tone_amplitude(t, vctrl, F_REF, window[1], cycles)


def transistor_figures(record, kcco, vdd):
    names = ["time"] + TRANSISTOR_VECTORS.split()
    require(record, names, "transistor")
    t = record["time"]
    threshold = vdd / 2
    checked = correction(t, record["v(ref)"], record["v(fb)"], record["v(xpll.xcontrol.xlpf.vz)"],
                         threshold, STEADY_CYCLES, STEPPED_CYCLES, PHASE_STEP, start=HELD_HOLD)
    window = checked.pop("window")
    figures = dict(checked)
    figures["phase_step_ps"] = PHASE_STEP * 1e12

    # Ripple and power stop a cycle short of the step, whose first pump
    # pulse would otherwise fall inside their window.
    ripple = steady_ripple(t, record["v(xpll.vctrl)"], window, STEADY_CYCLES - 2)
    figures["ripple_mv"] = ripple * 1e3
    figures["spur_dbc"] = measure.spur_dbc(kcco, ripple, F_REF)
    supply = -record["i(vdd)"]
    inside = (t >= window[1]) & (t <= window[STEADY_CYCLES - 1])
    span = t[inside][-1] - t[inside][0]
    figures["power_mw"] = vdd * float(np.trapezoid(supply[inside], t[inside]) / span) * 1e3
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], threshold) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], threshold) * 1e12
    return figures


# running

def cosim_library():
    library = COSIM_LIBRARY.resolve()
    if not library.is_file():
        raise BenchError(f"the logic library {COSIM_LIBRARY} is missing, build it with make cosim")
    return library


def two_runs(corner):
    library = cosim_library()
    figures = {}

    table = fit_table(corner)
    figures["vco_extracted"] = vco_extracted(corner.netlist)
    figures["fit_points"] = table["f"].size
    figures["vctrl_input_pf"] = table["input_capacitance"] * 1e12

    raw = corner.folder / "settling.raw"
    log = corner.run("settling", settling_deck(table, library, corner.vdd, raw, corner.top))
    settled = settling_figures(rawfile.read(raw), table, corner.vdd)
    figures.update(settled)
    figures["settling_cpu_s"], figures["settling_points"] = cpu_seconds(log)
    band = settled["searched_band"]
    if settled["divide_n"] != DIVIDE:
        raise BenchError(f"the logic set N = {settled['divide_n']}, the bench expects {DIVIDE}")

    kcco, f_lock = measured_kcco(corner, band, settled["vctrl_lock_v"])
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    figures["fit_error_pct"] = (f_lock / (DIVIDE * F_REF) - 1) * 100

    # The fitted vco is about 1 % off the transistors at the lock point,
    # which would walk the phase by 100 ps a cycle. vctrl and C1 therefore
    # start moved together to where the transistor ring gives 800 MHz.
    shift = start_shift(kcco, f_lock)
    figures["start_shift_mv"] = shift * 1e3
    # Without a settled phase error the run starts with fb 50 ps late.
    lead = settled.get("phase_error_ps", 50.0) * 1e-12
    raw = corner.folder / "transistor.raw"
    log = corner.run("transistor", transistor_deck(band, settled["vctrl_lock_v"] + shift, settled["vz_lock_v"] + shift,
                                                   lead, corner.vdd, raw, corner.top))
    figures.update(transistor_figures(rawfile.read(raw), kcco, corner.vdd))
    figures["transistor_cpu_s"], figures["transistor_points"] = cpu_seconds(log)

    figures["locked"] = int(settled["locked_settling"] == 1 and settled["lock_declared"] == 1
                            and settled["fit_covered"] == 1
                            and figures["right_count"] == 1 and figures["right_sign"] == 1)
    if not figures["locked"]:
        for name in ("phase_error_ps", "spur_dbc"):
            figures.pop(name, None)
    return figures


def full_run(corner, band, stop):
    raw = corner.folder / "full.raw"
    log = corner.run("full", full_deck(band, corner.vdd, stop, raw, corner.top))
    record = rawfile.read(raw)
    t = record["time"]
    vctrl = record["v(xpll.vctrl)"]
    lock_vctrl = float(np.mean(vctrl[t >= t[-1] - LOCK_CYCLES * PERIOD]))
    kcco, _ = measured_kcco(corner, band, lock_vctrl)
    figures = measure.lock_figures(t, record["v(ref)"], record["v(fb)"], vctrl, -record["i(vdd)"],
                                   corner.vdd, F_REF, kcco, corner.vdd / 2)
    figures["settling_us"] -= FULL_RELEASE * 1e6
    figures["vctrl_lock_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], corner.vdd / 2) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], corner.vdd / 2) * 1e12
    figures["full_cpu_s"], figures["full_points"] = cpu_seconds(log)
    figures["vco_extracted"] = vco_extracted(corner.netlist)
    if not figures["locked"]:
        for name in ("phase_error_ps", "settling_us", "ripple_mv", "spur_dbc"):
            del figures[name]
    return figures, record


def figure_runs(figures):
    """One line naming the run of each printed figure; it holds no ' = ' so nothing judges it."""
    parts = []
    for run, names in FIGURE_RUNS.items():
        present = [name for name in names if name in figures]
        if present:
            parts.append(f"{run}: {' '.join(present)}")
    return "figure runs, " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", type=float, metavar="SECONDS",
                        help="run the whole loop on transistors from preset for this long")
    parser.add_argument("--band", type=int, choices=range(8), help="with --full, the preset band")
    parser.add_argument("--png", help="with --full, write the lock transient here")
    arguments = parser.parse_args(argv)
    if arguments.full and arguments.band is None:
        parser.error("--full needs --band")
    try:
        corner = spice.Corner()
        if arguments.full:
            figures, record = full_run(corner, arguments.band, arguments.full)
            if arguments.png:
                write_png(arguments.png, record, corner)
        else:
            figures = two_runs(corner)
    except (BenchError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not arguments.full:
        print(figure_runs(figures))
    return 0


def write_png(path, record, corner):
    from essaline import plots
    t = record["time"]
    ref_edges = measure.rising_edges(t, record["v(ref)"], corner.vdd / 2)
    fb_edges = measure.rising_edges(t, record["v(fb)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > FULL_RELEASE]
    delays = measure.nearest_delays(ref_edges, fb_edges) * 1e12
    step = max(1, len(t) // 20000)
    plots.lock_transient_png(path, t[::step], record["v(xpll.vctrl)"][::step], ref_edges, delays,
                             FULL_RELEASE, f"Whole loop on transistors, {corner.name}, 800 MHz (schematic)")


if __name__ == "__main__":
    sys.exit(main())
