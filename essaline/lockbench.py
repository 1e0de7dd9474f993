"""Closed-loop lock bench, run by the sign-off tool as a command bench.

The whole loop on transistors takes over an hour a corner, so the default run
is the specification's two-run form. The settling run is a cold start with the
control logic in Verilator through d_cosim, the ring and divider replaced by a
stand-in fitted at the corner. The transistor run starts from the settling
run's final state, holds the logic's locked outputs as static levels, and steps
the reference phase halfway through. With --full the loop runs on transistors
alone from preset, which is a make target.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import measure, rawfile, spice
from essaline.spice import BenchError, cpu_seconds

F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 8
COSIM_LIBRARY = Path("build/cosim/ctrl_cosim.so")
BENCH_PIECES = ("benches/lock_logic.sp", "benches/lock_loads.sp", "benches/lock_standin.sp")

# Ring fit, (band, vctrl) pairs spanning every band over the control window.
# It starts at 0.8 V, because below that band 0 runs under 200 MHz at ff and
# gives too few cycles in a fit run.
FIT_POINTS = ((0, 0.8), (0, 0.95), (0, 1.2), (7, 0.8), (7, 0.95), (7, 1.1), (7, 1.2))
FIT_SETTLE = 12e-9
FIT_STOP = 26e-9
KCCO_SPAN = 0.02

# settling run
RESET_ASSERT = 2e-9
RELEASE = 50e-9
REF_DELAY = 3e-9
SETTLING_LIMIT = RELEASE + 6e-6
# The lock detector counts slipped cycles only, so the phase is still
# settling when it fires (a time constant near 0.25 us at tt). The run goes
# on for 50 cycles so that the last 20 show the settled phase.
LOCK_TAIL = 50 * PERIOD
LOCK_CYCLES = 20

# transistor run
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
    "ring fit": ("fit_vring_low_v", "fit_vring_high_v", "fit_covered", "fit_overshoot_mv", "kcco_ghz_per_v", "fit_error_pct",
                 "start_shift_mv"),
    "transistor": ("right_count", "right_sign", "ripple_mv", "spur_dbc", "power_mw",
                   "refbuf_delay_ps", "copy_delay_ps", "correction_mv"),
}


def piece(name):
    return Path(name).resolve()


# deck pieces

def levels(band, divide):
    lines = []
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}")
    for bit in range(4):
        lines.append(f"vn{bit} n{bit} 0 {{{(divide >> bit) & 1}*vdd}}")
    return "\n".join(lines)


def phase_loads():
    """Four lane samplers and 50 fF of route on every phase, on their own supply."""
    lines = ["vlane vlane 0 {vdd}"]
    for k in range(8):
        for lane in range(4):
            lines.append(f"xlane{k}{lane} ph{k} 0 lane{k}{lane} vlane 0 sampler")
        lines.append(f"croute{k} ph{k} 0 50f")
    return "\n".join(lines)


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


def top_wire_loads(top, nets=("vring",)):
    """The top level's wire loads on the given nets, so a bench sees what the loop sees."""
    lines = []
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            lines.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    if len(lines) != len(nets):
        raise BenchError(f"{top} gives wire loads for {len(lines)} of the nets {', '.join(nets)}")
    return "\n".join(lines)


def fit_deck(points, folder, top):
    """vi and the clock half of the top with its lane loads, one run for each (band, vctrl)."""
    runs = []
    for index, (band, vctrl) in enumerate(points):
        bits = "\n".join(f"alterparam b{bit}={(band >> bit) & 1}" for bit in range(3))
        runs.append(f"""alterparam vc={vctrl:g}
{bits}
reset
tran 5p {FIT_STOP:g} 0 20p
wrdata {folder}/fit_{index}.txt v(xclock.p0) v(xclock.p4) v(vring) i(vsense)""")
    runs = "\n".join(runs)
    return f"""ring fit
.param vc=0.9 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vc vctrl 0 {{vc}}
vband2 band2 0 {{b2*vdd}}
vband1 band1 0 {{b1*vdd}}
vband0 band0 0 {{b0*vdd}}
vn3 n3 0 {{vdd}}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
{top_wire_loads(top)}
xvi vctrl band2 band1 band0 iring ipump vdd 0 vi
vsense iring vring 0
vpump ipump 0 {{vdd/2}}
.include {top}
xclock vring ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 vdd 0 essaline_clock
.include {piece("benches/lock_loads.sp")}
vlane vlane 0 {{vdd}}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes
.ic v(xclock.p0)=0 v(xclock.p4)=1 v(xclock.p1)=0 v(xclock.p5)=1
.options method=trap
.control
set num_threads=1
{runs}
quit
.endc
.end
"""


def behavioural_ring(table):
    """Ring stand-in on vring: a sink drawing the fitted current, and a phase node.

    The frequency in GHz charges a 1 nF node, so v(theta) counts ring cycles.
    """
    vring, current, frequency = extended(table)
    return f"""bring vring 0 i = pwl(v(vring), {pwl(vring, current)})
cring vring 0 1p
btheta 0 theta i = pwl(v(vring), {pwl(vring, frequency * 1e-9)})
ctheta theta 0 1n
"""


def extended(table):
    """The fit points with one more point 0.3 V beyond each end, on the end slopes.

    Without them the table would hold its end values, and a vring outside the
    fit would see a flat load.
    """
    vring, current, frequency = table["vring"], table["iring"], table["f"]
    low = vring[0] - 0.3
    high = vring[-1] + 0.3
    def beyond(y, at, a, b):
        return y[a] + (y[b] - y[a]) * (at - vring[a]) / (vring[b] - vring[a])
    current = np.concatenate(([max(beyond(current, low, 0, 1), 0.0)], current, [beyond(current, high, -2, -1)]))
    frequency = np.concatenate(([max(beyond(frequency, low, 0, 1), 0.0)], frequency, [beyond(frequency, high, -2, -1)]))
    vring = np.concatenate(([low], vring, [high]))
    return vring, current, frequency


def pwl(x, y):
    order = np.argsort(x)
    return ", ".join(f"{x[i]:.6g}, {y[i]:.6g}" for i in order)


SETTLING_VECTORS = ("v(ref) v(fb) v(rst_n) v(lock) v(en) v(preset) v(band2) v(band1) v(band0) "
                    "v(n3) v(n2) v(n1) v(n0) v(xcontrol.vctrl) v(xcontrol.xlpf.vz) v(vring) i(vdd)")


def settling_deck(table, library, vdd, raw, top):
    """Cold start from reset with the logic in the loop, stopped LOCK_TAIL after lock is declared."""
    logic, loads, standin = (piece(name) for name in BENCH_PIECES)
    return f"""settling run, logic through d_cosim, fitted ring and divider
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
xcontrol ref refi fb q vring band2 band1 band0 preset en vdd 0 essaline_control
xlogic rst_n refi fb q lock en preset band2 band1 band0 n3 n2 n1 n0 vdd 0 lock_logic
cw_lock lock 0 5f
xdivide theta n3 n2 n1 n0 fb 0 lock_divider
{behavioural_ring(table)}
.ic v(xcontrol.vctrl)={{vdd/2}} v(xcontrol.xlpf.vz)={{vdd/2}} v(theta)=0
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


def transistor_loop(vctrl, controls, band, vdd, hold, stop, edges, lead, enable, saved, raw, top):
    """The whole top on transistors with its lane loads, lining the reference up at hold.

    The run stops at hold, predicts the fb edge two periods after the last
    one from the period between rising edges `edges`, moves the reference
    source so that its first edge leads that fb edge by `lead`, optionally
    enables the pump `enable` after it, and resumes. Doing this in one run
    keeps the ring's phase exactly as it was.
    """
    first, second = edges
    pump = "" if enable is None else f"""let enable = lineup + {enable}
let enabled = enable + 100p
"""
    pump_alter = "" if enable is None else f"alter @ven[pwl] = [ 0 0 $&enable 0 $&enabled {vdd:.4f} ]\n"
    return f"""{levels(band, DIVIDE)}
vrefsource refsource 0 pulse(0 {{vdd}} 1 100p 100p 4.9n 10n)
rref refsource ref 200
{controls}
.include {top}
xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en vdd 0 essaline
{phase_loads()}
.ic v(xpll.xcontrol.vctrl)={vctrl} v(xpll.xcontrol.xlpf.vz)={vctrl} v(xpll.xclock.p0)=0 v(xpll.xclock.p4)=1 v(xpll.xclock.p1)=0 v(xpll.xclock.p5)=1
.options method=trap
.control
set num_threads=1
stop when time = {hold:.6e}
tran 5p {stop:.6e} 0 20p
meas tran lastfb when v(fb)={vdd / 2:.4f} rise=LAST
meas tran fb{first} when v(fb)={vdd / 2:.4f} rise={first}
meas tran fb{second} when v(fb)={vdd / 2:.4f} rise={second}
let lineup = lastfb + 2*(fb{second} - fb{first}) - {lead:.6e} - 50p
{pump}alter @vrefsource[pulse] = [ 0 {vdd:.4f} $&lineup 100p 100p 4.9n 10n ]
{pump_alter}delete all
resume
write {raw} {saved}
rusage all
quit
.endc
.end
"""


def held_loop(vctrl, vz, controls, band, vdd, hold, stop, edges, lead, step, saved, raw, top):
    """The whole top on transistors with the logic's locked levels, lining the reference up at hold.

    The pump is on from the start, and the reference source copies fb until a
    quarter period before its first lined-up edge, so the detector sees
    matched edges while the ring settles. At hold the fb edge two periods
    after the last one is predicted from the period between rising edges
    `edges`, and the reference is lined up to lead it by `lead`. With `step`
    = (cycles, shift), the reference edges from edge number `cycles` on (the
    first being 0) are moved by shift.
    """
    first, second = edges
    # both clocks are low a quarter period before the first lined-up edge
    handover = f"""let handover = lineup - {PERIOD / 4:.6e}
let handed = handover + 10p
alter @vhandover[pwl] = [ 0 0 $&handover 0 $&handed {vdd:.4f} ]
"""
    stepped = f"""let steptime = lineup + {step[0] - 0.25:g}*{PERIOD:g}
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
vhandover handover 0 pwl(0 0 1 0 1.0000001 {{vdd}})
brefsource refsource 0 v = v(handover) < {{vdd/2}} ? v(fb) : v(refpulse)
rref refsource ref 200
{controls}
xpreset presetb preset vdd 0 lock_driver
xen enb en vdd 0 lock_driver
.include {top}
xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en vdd 0 essaline
vlane vlane 0 {{vdd}}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes
.ic v(xpll.xcontrol.vctrl)={vctrl} v(xpll.xcontrol.xlpf.vz)={vz} v(xpll.xclock.p0)=0 v(xpll.xclock.p4)=1 v(xpll.xclock.p1)=0 v(xpll.xclock.p5)=1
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


TRANSISTOR_VECTORS = ("v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.xcontrol.vctrl) "
                      "v(xpll.xcontrol.xlpf.vz) v(en) i(vdd)")


def transistor_deck(band, vctrl, vz, lead, vdd, raw, top):
    """Transistor loop started in lock, the reference lined up at HOLD with fb lagging by lead.

    en is high from the start, as the logic holds it in lock. Enabling the
    pump at the line-up instead kicked vctrl by 3 mV and the phase by 100 ps.
    """
    controls = "vpresetb presetb 0 {vdd}\nvenb enb 0 0"
    cycles = STEADY_CYCLES + STEPPED_CYCLES
    return "transistor loop started in lock\n" + held_loop(
        f"{vctrl:.6f}", f"{vz:.6f}", controls, band, vdd, HOLD, HOLD + (cycles + 3) * PERIOD,
        (3, 4), lead, (STEADY_CYCLES, PHASE_STEP), TRANSISTOR_VECTORS, raw, top)


def full_deck(band, vdd, stop, raw, top):
    """Whole loop on transistors from preset, the first reference edge START_ERROR before a divided edge."""
    controls = (f"vpreset preset 0 pwl(0 {{vdd}} {FULL_RELEASE:.6e} {{vdd}} {FULL_RELEASE + 100e-12:.6e} 0)\n"
                f"ven en 0 pwl(0 0 {FULL_RELEASE:.6e} 0 {FULL_RELEASE + 100e-12:.6e} {{vdd}})")
    saved = "v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.xcontrol.vctrl) i(vdd)"
    return "whole loop on transistors from preset\nvdd vdd 0 {vdd}\n" + transistor_loop(
        "{vdd/2}", controls, band, vdd, FULL_RELEASE - 1e-9, stop, (3, 4), START_ERROR, None, saved, raw, top)



# ring fit

def read_fit_points(folder, points):
    """Frequency, vring and ring current of each fit run, as rows in the order of points."""
    rows = []
    for index, (band, vctrl) in enumerate(points):
        path = Path(folder) / f"fit_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) can't be read: {error}") from error
        if data.shape[1] != 8 or len(data) < 10:
            raise BenchError(f"fit point {index} (band {band}, {vctrl} V) has a garbled record")
        t, p0, p4, vring, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        late = t >= FIT_SETTLE
        f = measure.frequency(t, p0 - p4, 0.0, start=FIT_SETTLE)
        rows.append((band, vctrl, f, float(np.mean(vring[late])), float(np.mean(current[late]))))
    return rows


def ring_table(rows):
    """One table of the ring against vring, from fit rows of any band.

    The stand-in hangs on vring, so points of every band must lie on one
    curve: frequency and current must both rise with vring.
    """
    rows = sorted(rows, key=lambda row: row[3])
    table = {name: np.array([row[index] for row in rows], dtype=float)
             for index, name in enumerate(("band", "vctrl", "f", "vring", "iring"))}
    if len(rows) < 2:
        raise BenchError("the ring fit needs at least two points")
    if np.any(np.diff(table["vring"]) <= 0) or np.any(np.diff(table["f"]) <= 0) \
            or np.any(np.diff(table["iring"]) <= 0):
        raise BenchError(f"the ring is not monotonic in vring over the fit points: {rows}")
    return table


def fit_table(corner):
    corner.run("fit", fit_deck(FIT_POINTS, corner.folder, corner.top))
    return ring_table(read_fit_points(corner.folder, FIT_POINTS))


def measured_kcco(corner, band, vctrl):
    """K_CCO in Hz/V on transistors at band, from two points KCCO_SPAN either side of vctrl."""
    points = ((band, vctrl - KCCO_SPAN), (band, vctrl + KCCO_SPAN))
    folder = corner.folder / "kcco"
    folder.mkdir(exist_ok=True)
    corner.run("kcco", fit_deck(points, folder, corner.top))
    rows = read_fit_points(folder, points)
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
    # overshoot the control window, and how far vring then left the fit is
    # reported on its own.
    low, high = table["vring"][0], table["vring"][-1]
    vring = record["v(vring)"][t >= RELEASE]
    last = t >= t[-1] - LOCK_CYCLES * PERIOD
    settled_vring = record["v(vring)"][last]
    figures["fit_vring_low_v"] = float(low)
    figures["fit_vring_high_v"] = float(high)
    figures["settling_vring_low_v"] = float(np.min(vring))
    figures["settling_vring_high_v"] = float(np.max(vring))
    figures["fit_overshoot_mv"] = float(max(low - np.min(vring), np.max(vring) - high, 0.0) * 1e3)
    figures["fit_covered"] = int(np.min(settled_vring) >= low and np.max(settled_vring) <= high)

    vctrl = record["v(xcontrol.vctrl)"]
    figures["vctrl_lock_v"] = float(np.mean(vctrl[last]))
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
                         threshold, STEADY_CYCLES, STEPPED_CYCLES, PHASE_STEP, start=HOLD)
    window = checked.pop("window")
    figures = dict(checked)
    figures["phase_step_ps"] = PHASE_STEP * 1e12

    # Ripple and power stop a cycle short of the step, whose first pump
    # pulse would otherwise fall inside their window.
    ripple = steady_ripple(t, record["v(xpll.xcontrol.vctrl)"], window, STEADY_CYCLES - 2)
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
    figures["fit_points"] = len(table["f"])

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

    # The fitted ring is about 1 % off the transistors at the lock point,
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
    vctrl = record["v(xpll.xcontrol.vctrl)"]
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
    plots.lock_transient_png(path, t[::step], record["v(xpll.xcontrol.vctrl)"][::step], ref_edges, delays,
                             FULL_RELEASE, f"Whole loop on transistors, {corner.name}, 800 MHz (schematic)")


if __name__ == "__main__":
    sys.exit(main())
