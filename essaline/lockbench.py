"""Closed-loop lock bench, run by the sign-off tool as a command bench.

The whole loop on transistors takes hours in ngspice, so the default run is
the specification's two-run form: a settling run with the ring and divider
replaced by a behavioural oscillator fitted at the corner, and ten reference
cycles on transistors alone, started in lock. With --full the loop runs on
transistors alone from preset, which is a make target.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import measure, rawfile
from essaline.spice import BenchError, cpu_seconds
from essaline import spice

F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 8
RELEASE = 100e-9
START_ERROR = 2e-9
FIT_VCTRL = (0.8, 0.9, 1.0, 1.1, 1.2)
LAG = 50e-12
HOLD = 42e-9
TRANSISTOR_CYCLES = 10

# Preset band for each corner, the code the band search would pick at VDD/2
BAND = {"tt": 7, "ss_1v71_105c": 7, "ff_1v89_m40c": 4}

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


def oscillator(top):
    """vi and the clock half of the top, with the wire load of vring, for the fit."""
    return f"""{top_wire_loads(top)}
xvi vctrl band2 band1 band0 iring ipump vdd 0 vi
vsense iring vring 0
vpump ipump 0 {{vdd/2}}
.include {top}
xclock vring ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 vdd 0 essaline_clock"""


def fit_deck(band, folder, top):
    points = "\n".join(f"""alterparam vc={v:g}
reset
tran 5p 26n 0 20p
wrdata {folder}/fit_{index}.txt v(xclock.p0) v(xclock.p4) v(vring) i(vsense)""" for index, v in enumerate(FIT_VCTRL))
    return f"""ring fit at the preset band
.param vc=0.9
vdd vdd 0 {{vdd}}
vc vctrl 0 {{vc}}
{levels(band, DIVIDE)}
{oscillator(top)}
{phase_loads()}
.ic v(xclock.p0)=0 v(xclock.p4)=1 v(xclock.p1)=0 v(xclock.p5)=1
.options method=trap
.control
set num_threads=1
{points}
quit
.endc
.end
"""


def behavioural_oscillator(table):
    """Ring and divider stand-ins fitted to the ring bench at this corner.

    The ring is a current sink on vring drawing the fitted current, and its
    frequency in GHz charges a 1 nF phase node, so v(theta) counts cycles.
    """
    vring, current, frequency = extended(table)
    current = pwl(vring, current)
    frequency = pwl(vring, frequency * 1e-9)
    return f"""bring vring 0 i = pwl(v(vring), {current})
cring vring 0 1p
btheta 0 theta i = pwl(v(vring), {frequency})
ctheta theta 0 1n
bdivide fbsource 0 v = {{vdd}}/2*(1+tanh(50*sin(2*3.14159265359*v(theta)/{DIVIDE})))
rdivide fbsource fb 200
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


def loop_controls(release, ref_delay):
    return f"""vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p 4.9n 10n)
rref refsource ref 200
vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)
ven en 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})
"""


def settling_deck(band, table, release, ref_delay, stop, raw, top):
    return f"""settling run, behavioural ring and divider
vdd vdd 0 {{vdd}}
{levels(band, DIVIDE)}
{loop_controls(release, ref_delay)}
.include {top}
xcontrol ref refi fb q vring band2 band1 band0 preset en vdd 0 essaline_control
{behavioural_oscillator(table)}
.ic v(xcontrol.vctrl)={{vdd/2}} v(xcontrol.xlpf.vz)={{vdd/2}} v(theta)=0
.options method=trap
.control
set num_threads=1
tran 10p {stop:.6e} 0 50p
write {raw} v(ref) v(fb) v(xcontrol.vctrl) v(theta) i(vdd)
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


def transistor_deck(band, vctrl, vdd, raw, top):
    """Transistor loop started in lock, the reference lined up at HOLD with fb lagging by LAG.

    The pump is enabled 1 ns after the first pair of edges, when the detector
    has reset, as the sequencer does on a refi edge. Enabled earlier, it
    would find dn held by the fb edges that came with no reference and pull
    vctrl down for a whole period.
    """
    controls = "vpreset preset 0 0\nven en 0 pwl(0 0 1 0 1.0000001 {vdd})"
    saved = "v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.xcontrol.vctrl) v(xpll.xcontrol.xlpf.vz) i(vdd)"
    return "transistor loop started in lock\nvdd vdd 0 {vdd}\n" + transistor_loop(
        f"{vctrl:.6f}", controls, band, vdd, HOLD, HOLD + (TRANSISTOR_CYCLES + 4) * PERIOD,
        (2, 3), LAG, "1n", saved, raw, top)


def full_deck(band, vdd, stop, raw, top):
    """Whole loop on transistors from preset, the first reference edge START_ERROR before a divided edge."""
    controls = (f"vpreset preset 0 pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 100e-12:.6e} 0)\n"
                f"ven en 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {{vdd}})")
    saved = "v(ref) v(fb) v(refi) v(xpll.xcontrol.fbi) v(xpll.xcontrol.vctrl) i(vdd)"
    return "whole loop on transistors from preset\nvdd vdd 0 {vdd}\n" + transistor_loop(
        "{vdd/2}", controls, band, vdd, RELEASE - 1e-9, stop, (3, 4), START_ERROR, None, saved, raw, top)


# running

class Corner(spice.Corner):
    def __init__(self):
        super().__init__()
        if self.name not in BAND:
            raise BenchError(f"no preset band for corner {self.name}")
        self.band = BAND[self.name]


def fit_table(corner):
    """Frequency, vring and ring current at each fit point of the preset band."""
    corner.run("fit", fit_deck(corner.band, corner.folder, corner.top))
    rows = []
    for index, point in enumerate(FIT_VCTRL):
        data = np.loadtxt(corner.folder / f"fit_{index}.txt")
        if data.ndim != 2 or data.shape[1] != 8:
            raise BenchError(f"fit point {point} has a garbled record")
        t, p0, p4, vring, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        late = t >= 12e-9
        f = measure.frequency(t, p0 - p4, 0.0, start=12e-9)
        rows.append((point, f, np.mean(vring[late]), np.mean(current[late])))
    rows = np.array(rows)
    table = {"vctrl": rows[:, 0], "f": rows[:, 1], "vring": rows[:, 2], "iring": rows[:, 3]}
    if np.any(np.diff(table["vring"]) <= 0) or np.any(np.diff(table["f"]) <= 0):
        raise BenchError(f"the ring is not monotonic over the fit points: {rows.tolist()}")
    return table


def kcco_at(table, vctrl):
    """Slope of frequency against vctrl at vctrl, from the two nearest fit points."""
    v, f = table["vctrl"], table["f"]
    index = int(np.clip(np.searchsorted(v, vctrl), 1, len(v) - 1))
    return measure.kcco(f[index - 1:index + 1], v[index - 1:index + 1])


def reference_delay(fb_edges, after, offset):
    """First reference edge time so that an edge falls `offset` before the first fb edge after `after`."""
    following = fb_edges[fb_edges > after]
    if len(following) == 0:
        raise BenchError("the divided clock has no edge to line the reference up with")
    return (following[0] - offset) % PERIOD


def settling_run(corner, table):
    pre = corner.folder / "settling_pre.raw"
    # preset is never released here, so the fb edges after RELEASE are the free-running ones
    corner.run("settling_pre", settling_deck(corner.band, table, 1.0, 5e-9, RELEASE + 15e-9, pre, corner.top))
    record = rawfile.read(pre)
    fb_edges = measure.rising_edges(record["time"], record["v(fb)"], corner.vdd / 2)
    delay = reference_delay(fb_edges, RELEASE + 2e-9, START_ERROR)

    raw = corner.folder / "settling.raw"
    corner.run("settling", settling_deck(corner.band, table, RELEASE, delay, 3.5e-6, raw, corner.top))
    record = rawfile.read(raw)
    return record, delay


def transistor_run(corner, vctrl):
    """Ten reference cycles on transistors, started in lock with fb lagging by about LAG."""
    raw = corner.folder / "transistor.raw"
    log = corner.run("transistor", transistor_deck(corner.band, vctrl, corner.vdd, raw, corner.top))
    record = rawfile.read(raw)
    ref_edges = measure.rising_edges(record["time"], record["v(ref)"], corner.vdd / 2)
    if len(ref_edges) < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"the transistor run has {len(ref_edges)} reference edges")
    return record, ref_edges[0], log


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


def correction(t, ref, fb, integral, threshold, cycles, start=0.0):
    """Count and correction sign over the first `cycles` reference cycles after start.

    right_count is 1 when exactly one divided edge falls in each reference
    cycle. right_sign is 1 when the voltage on C1 (integral) moved the way
    the mean phase error asks for: up when fb lags, down when it leads.
    """
    ref_edges = measure.rising_edges(t, ref, threshold)
    ref_edges = ref_edges[ref_edges > start]
    if len(ref_edges) < cycles + 1:
        raise BenchError(f"the run has {len(ref_edges)} reference edges, {cycles + 1} are needed")
    window = ref_edges[:cycles + 1]
    fb_edges = measure.rising_edges(t, fb, threshold)
    period = (window[-1] - window[0]) / cycles
    counted = fb_edges[(fb_edges >= window[0] - period / 2) & (fb_edges < window[-1] - period / 2)]
    if len(fb_edges) == 0:
        raise BenchError("the divided clock has no rising edge")
    errors = measure.nearest_delays(window[:-1], fb_edges)
    change = np.interp(window[-1], t, integral) - np.interp(window[0], t, integral)
    mean_error = float(np.mean(errors))
    return {
        "fb_count": len(counted),
        "right_count": int(len(counted) == cycles),
        "correction_mv": float(change * 1e3),
        "transistor_phase_error_ps": mean_error * 1e12,
        "right_sign": int(mean_error != 0 and np.sign(change) == np.sign(mean_error)),
        "window": window,
    }


def two_runs(corner):
    figures = {}
    table = fit_table(corner)

    settling, _ = settling_run(corner, table)
    t = settling["time"]
    vctrl = settling["v(xcontrol.vctrl)"]
    supply = -settling["i(vdd)"]
    lock_vctrl = float(np.mean(vctrl[t >= t[-1] - 20 * PERIOD]))
    kcco = kcco_at(table, lock_vctrl)
    settled = measure.lock_figures(t, settling["v(ref)"], settling["v(fb)"], vctrl, supply,
                                   corner.vdd, F_REF, kcco, corner.vdd / 2)
    figures["locked_settling"] = settled["locked"]
    figures["phase_spread_ps"] = settled["phase_spread_ps"]
    figures["vctrl_lock_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    # Phase error, ripple and settling mean nothing in a run that did not
    # lock, so they are left out and their rows read as not measured.
    if settled["locked"]:
        figures["phase_error_ps"] = settled["phase_error_ps"]
        figures["settling_us"] = settled["settling_us"] - RELEASE * 1e6
        figures["ripple_mv"] = settled["ripple_mv"]
        figures["spur_dbc"] = settled["spur_dbc"]

    record, first, log = transistor_run(corner, lock_vctrl)
    t = record["time"]
    checked = correction(t, record["v(ref)"], record["v(fb)"], record["v(xpll.xcontrol.xlpf.vz)"],
                         corner.vdd / 2, TRANSISTOR_CYCLES, start=first + PERIOD / 2)
    window = checked.pop("window")
    figures.update(checked)
    figures["locked"] = int(settled["locked"] == 1 and checked["right_count"] == 1
                            and checked["right_sign"] == 1)

    start = window[-1] - 8 * PERIOD
    ripple = measure.tone_amplitude(t, record["v(xpll.xcontrol.vctrl)"], F_REF, start, 8)
    figures["transistor_ripple_mv"] = ripple * 1e3
    supply = -record["i(vdd)"]
    inside = (t >= window[0]) & (t <= window[-1])
    figures["power_mw"] = corner.vdd * float(np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])) * 1e3
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], corner.vdd / 2) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], corner.vdd / 2) * 1e12
    figures["transistor_cpu_s"], figures["transistor_points"] = cpu_seconds(log)
    return figures


def full_run(corner, stop):
    table = fit_table(corner)
    raw = corner.folder / "full.raw"
    log = corner.run("full", full_deck(corner.band, corner.vdd, stop, raw, corner.top))
    record = rawfile.read(raw)
    t = record["time"]
    vctrl = record["v(xpll.xcontrol.vctrl)"]
    lock_vctrl = float(np.mean(vctrl[t >= t[-1] - 20 * PERIOD]))
    kcco = kcco_at(table, lock_vctrl)
    figures = measure.lock_figures(t, record["v(ref)"], record["v(fb)"], vctrl, -record["i(vdd)"],
                                   corner.vdd, F_REF, kcco, corner.vdd / 2)
    figures["settling_us"] -= RELEASE * 1e6
    figures["vctrl_lock_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = kcco * 1e-9
    figures["refbuf_delay_ps"] = crossing_delay(t, record["v(ref)"], record["v(refi)"], corner.vdd / 2) * 1e12
    figures["copy_delay_ps"] = crossing_delay(t, record["v(fb)"], record["v(xpll.xcontrol.fbi)"], corner.vdd / 2) * 1e12
    figures["full_cpu_s"], figures["full_points"] = cpu_seconds(log)
    if not figures["locked"]:
        for name in ("phase_error_ps", "settling_us", "ripple_mv", "spur_dbc"):
            del figures[name]
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", type=float, metavar="SECONDS",
                        help="run the whole loop on transistors from preset for this long")
    parser.add_argument("--png", help="with --full, write the lock transient here")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner()
        if arguments.full:
            figures, record = full_run(corner, arguments.full)
            if arguments.png:
                write_png(arguments.png, record, corner)
        else:
            figures = two_runs(corner)
    except (BenchError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_png(path, record, corner):
    from essaline import plots
    t = record["time"]
    ref_edges = measure.rising_edges(t, record["v(ref)"], corner.vdd / 2)
    fb_edges = measure.rising_edges(t, record["v(fb)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > RELEASE]
    delays = measure.nearest_delays(ref_edges, fb_edges) * 1e12
    step = max(1, len(t) // 20000)
    plots.lock_transient_png(path, t[::step], record["v(xpll.xcontrol.vctrl)"][::step], ref_edges, delays, RELEASE,
                             f"Whole loop on transistors, {corner.name}, 800 MHz (schematic)")


if __name__ == "__main__":
    sys.exit(main())
