"""Model bench: loop parameters from block benches at the corner, then the loop model.

We simulate the blocks at the sign-off corner, write the model's parameters to
params.json in the run folder and print the model's figures. With --agree the
same script fits only what a reference step needs, runs the whole loop on
transistors through the step and compares the model with it.
"""

import argparse
import resource
import sys
import time

import numpy as np

from essaline import lockbench, measure, noisebench, rawfile
from essaline.logicbench import lock_times as logic_lock_times
# The block benches and the measurements are also reached through this module by the agreement.
from essaline.loopfit import (DIVIDES, F_REF, WINDOW, common_figures, cpu_time, detector_reset, fit_parameters,
                              grid_for, load, loop_filter, loop_model, parameters, point_figures, printed,
                              pump_sweep, searched_band, tuning, vco_extracted, vco_source, vco_table)
from essaline.measure import (MeasureError, cycle_means, divided_frequencies, filter_values, nearest_limit,
                              pulse_widths, reset_pulse, slope_at, step_charge_capacitance, step_error_pct,
                              step_pole)
from essaline.spice import BenchError, Corner, cpu_seconds

BANDWIDTH_LIMITS = (3e6, 5e6)

# agreement run
STEP_DIVIDE = 8
STEP_PERIOD = 1 / 101e6
CYCLES_BEFORE_STEP = 4
STEP_SPAN = 0.04
RECORD_AFTER_STEP = 290e-9
STEP_LEAD = 50e-12
VCTRL = "xpll.vctrl"
VZ = "xpll.xcontrol.xlpf.vz"


# other benches, one place each

NOISE_FIGURES = ("kicks", "kick_cpu_s", "kick_points", "gamma_rms", "linearity", "floor_mrad")


def noise_sources(corner, band, vctrl, figures=None):
    """Noise sources at the operating point, from the noise bench in its reduced mode.

    A few of the noise bench's own figures go into figures, prefixed noise_.
    """
    sources, noise_figures = noisebench.estimate(corner, band, vctrl, reduced=True)
    if figures is not None:
        for name in NOISE_FIGURES:
            # the reduced mode has no half kicks, so its linearity is not measured
            if name in noise_figures and np.isfinite(noise_figures[name]):
                figures[f"noise_{name}"] = noise_figures[name]
    return sources


def cold_starts(params_path, folder):
    """Time from reset release to lock declared at each N, from the RTL's sequence around the model, or None."""
    return logic_lock_times(str(params_path), DIVIDES, folder=str(folder))


def loop_cases(params, searched, figures):
    """Bandwidth and peaking at every N in the searched band, with its neighbours that can settle printed beside."""
    model = loop_model()
    cases = []
    unsettled = []
    for n in DIVIDES:
        found = False
        for band in (searched[n] - 1, searched[n], searched[n] + 1):
            if str(band) not in params.tuning:
                continue
            vctrl = model.lock_point(params, band, n)
            if vctrl is None:
                continue
            found = True
            cases.append((n, band, vctrl, model.loop_figures(params, n, band, vctrl)))
        if not found:
            unsettled.append(n)
    figures["searched_band"] = searched[8]
    figures["cases"] = len(cases)
    for n in unsettled:
        print(f"no band the search can reach settles at N = {n}", file=sys.stderr)
    figures["unsettled_divides"] = len(unsettled)

    # The band is fixed once the search has picked it, so the judged figures
    # come from the searched band at each N. The neighbours, which a search
    # made before C1 has settled could pick, are printed beside them.
    neighbours = [case for case in cases if case[1] != searched[case[0]]]
    if neighbours:
        figures["neighbour_bandwidth_min_mhz"] = min(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_bandwidth_max_mhz"] = max(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_peaking_db"] = max(case[3]["peaking_db"] for case in neighbours)
    cases = [case for case in cases if case[1] == searched[case[0]]]
    unsettled = [n for n in DIVIDES if not any(case[0] == n for case in cases)]
    figures["unsettled_divides"] = len(unsettled)

    if cases:
        bandwidths = [case[3]["bandwidth_hz"] for case in cases]
        figures["bandwidth_min_mhz"] = min(bandwidths) * 1e-6
        figures["bandwidth_max_mhz"] = max(bandwidths) * 1e-6
        figures["peaking_db"] = max(case[3]["peaking_db"] for case in cases)
        figures["vi_pole_mhz"] = min(case[3]["vi_pole_hz"] for case in cases) * 1e-6
        figures["vi_phase_deg"] = min(case[3]["vi_phase_deg_at_fbw"] for case in cases)
        figures["phase_margin_deg"] = min(case[3]["phase_margin_deg"] for case in cases)
        # A divide ratio that can't settle leaves the row without a figure rather than a best case.
        if not unsettled:
            figures["bandwidth_mhz"] = nearest_limit(bandwidths, *BANDWIDTH_LIMITS) * 1e-6
    for n in (8, 4):
        own = [case for case in cases if case[0] == n and case[1] == searched[n]]
        if own:
            _, band, vctrl, loop = own[0]
            figures[f"fbw_n{n}_mhz"] = loop["bandwidth_hz"] * 1e-6
            figures[f"vctrl_n{n}_v"] = vctrl
            figures[f"icp_n{n}_ua"] = loop["i_cp"] * 1e6
            figures[f"kcco_n{n}_ghz_per_v"] = loop["kvco_hz_per_v"] * 1e-9
            figures[f"peaking_n{n}_db"] = loop["peaking_db"]
    return cases


def pump_offset(params, vctrl, up_width, dn_width):
    """Phase lag of fb at which the pump's up and down charges balance in lock, in s."""
    i_up, i_dn = params.pump_currents(vctrl)
    return (i_dn * dn_width - i_up * up_width) / i_up


def jitter(corner, params, searched, figures):
    """Integrated jitter at 800 MHz, in the band of N = 8 at its lock point."""
    vctrl = figures.get("vctrl_n8_v")
    if vctrl is None:
        raise BenchError("the searched band has no lock point at N = 8, so there is no operating point for the noise")
    sources = noise_sources(corner, searched[8], vctrl, figures)
    result = loop_model().integrated_jitter(params, 8, searched[8], vctrl, sources)
    figures["jitter_ps"] = result["total"]
    for name, value in result.items():
        if name != "total":
            figures[f"jitter_{name}_ps"] = value


def lock_times(params_path, folder, figures):
    times = cold_starts(params_path, folder)
    if sorted(times) != list(DIVIDES):
        raise BenchError(f"the logic bench gave lock times for N = {sorted(times)}")
    missing = [n for n, value in times.items() if value is None]
    for n in missing:
        print(f"the logic bench declared no lock at N = {n}", file=sys.stderr)
    figures["unlocked_divides"] = len(missing)
    for n, value in times.items():
        if value is not None:
            figures[f"lock_time_n{n}_us"] = value * 1e6
    if not missing:
        figures["lock_time_us"] = max(times.values()) * 1e6


def model_bench(corner, figures):
    # CPU of each part, for the bench's budget
    mark = cpu_time()

    def part(name):
        nonlocal mark
        now = cpu_time()
        figures[f"{name}_cpu_s"] = now - mark
        mark = now

    params, searched = fit_parameters(corner, figures)
    params_path = corner.folder / "params.json"
    params.to_json(str(params_path))
    part("fit")
    loop_cases(params, searched, figures)
    if "vctrl_n8_v" in figures:
        offset = pump_offset(params, figures["vctrl_n8_v"], figures["up_width_ps"] * 1e-12,
                             figures["dn_width_ps"] * 1e-12)
        figures["pump_offset_n8_ps"] = offset * 1e12
    part("loop")
    lock_times(params_path, corner.folder / "logic", figures)
    part("lock_time")
    jitter(corner, params, searched, figures)
    part("noise")


# agreement bench

def settled_band(corner, preset_v):
    """The search's band at N = 8, trying only the codes the search itself tries, and its frequency at the preset."""
    measured = {}

    def frequency_of(band):
        if band not in measured:
            measured[band] = tuning(corner, [band], [preset_v])[band]["f"][0]
        return measured[band]

    band = searched_band(frequency_of, STEP_DIVIDE)
    return band, frequency_of(band)


def step_grid(corner, band, preset_v, at_preset):
    """Three control voltages around the band's lock point at N = 8.

    A straight line from the preset to the window's end on the target's side
    gives the first estimate, and the three points are placed STEP_SPAN either
    side of it, so the lock point and K_CCO come from close points.
    """
    target = STEP_DIVIDE * F_REF
    end = WINDOW[1] if at_preset < target else WINDOW[0]
    at_end = tuning(corner, [band], [end])[band]["f"][0]
    if not min(at_preset, at_end) <= target <= max(at_preset, at_end):
        raise BenchError(f"band {band} does not reach {target * 1e-6:.0f} MHz inside the control window")
    estimate = preset_v + (target - at_preset) * (end - preset_v) / (at_end - at_preset)
    return [estimate - STEP_SPAN, estimate, estimate + STEP_SPAN]


def step_deck(band, vctrl, vdd, stop, raw, top):
    """The lock bench's held loop, with the reference period shortened after a few cycles in lock.

    The run stops in the low half of the last long reference period and moves
    the source's next edge and period, so the first short period starts from
    an edge that came in lock.
    """
    controls = "vpresetb presetb 0 {vdd}\nvenb enb 0 0"
    saved = f"v(ref) v(fb) v({VCTRL}) v({VZ})"
    # held_loop always moves the reference once, and a zero shift leaves it where it was.
    deck = "whole loop on transistors, reference step\n" + lockbench.held_loop(
        f"{vctrl:.6f}", f"{vctrl:.6f}", controls, band, vdd, lockbench.HOLD, stop, (3, 4), STEP_LEAD,
        (1, 0.0), saved, raw, top)
    # vctrl and the ring outputs sit at the top's own level since the vco
    # became one block, and the held loop's start values must reach them there.
    deck = deck.replace("xpll.xcontrol.vctrl", VCTRL).replace("xpll.xclock.p", "xpll.p")
    anchor = "delete all\nresume\n"
    if deck.count(anchor) != 1 or "@vrefpulse[pulse]" not in deck:
        raise BenchError("the lock bench's held loop no longer ends in one resume of the vrefpulse source")
    last_long = CYCLES_BEFORE_STEP * lockbench.PERIOD
    step = f"""delete all
let stepstop = lineup + {last_long + 6e-9:.6e}
stop when time = $&stepstop
resume
let stepedge = lineup + {last_long + STEP_PERIOD:.6e}
alter @vrefpulse[pulse] = [ 0 {vdd:.4f} $&stepedge 100p 100p {STEP_PERIOD / 2 - 100e-12:.6e} {STEP_PERIOD:.6e} ]
delete all
resume
"""
    return deck.replace(anchor, step)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_start(ref_edges, fb_edges):
    """The last long reference edge (the step) and the first divided edge after the period before it."""
    periods = np.diff(ref_edges)
    short = np.flatnonzero(periods < (lockbench.PERIOD + STEP_PERIOD) / 2)
    if len(short) == 0 or short[0] < 2:
        raise BenchError("the transistor run shows no reference step after a few cycles")
    step = ref_edges[short[0]]
    start = step - lockbench.PERIOD / 2
    following = fb_edges[fb_edges > start]
    if len(following) == 0:
        raise BenchError("the transistor run has no divided edge after the step")
    return step, start, following[0]


def agreement(corner, figures):
    model = loop_model()

    # what the step needs
    figures["vco_extracted"] = vco_extracted(corner)
    preset_v, sweep = pump_sweep(corner, 7)
    grid_for(preset_v)
    band, at_preset = settled_band(corner, preset_v)
    grid = step_grid(corner, band, preset_v, at_preset)
    table = vco_table(corner, [band], grid, stepped_band=band, stepped_points=(1,))
    widths = detector_reset(corner, band, grid[1])
    filter_rc = loop_filter(corner, grid[1])
    params = parameters(corner, grid, preset_v, sweep, table, band, widths, filter_rc,
                        f"agreement bench at {corner.name}, {vco_source(corner)}")
    params.to_json(str(corner.folder / "params.json"))
    common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, band)
    point_figures(figures, ("low", "middle", "high"), grid, sweep, table, band, params)
    lock_vctrl = model.lock_point(params, band, STEP_DIVIDE)
    if lock_vctrl is None:
        raise BenchError(f"band {band} has no lock point at N = {STEP_DIVIDE} inside the window")
    figures["step_band"] = band
    figures["lock_vctrl_v"] = lock_vctrl
    figures["kcco_ghz_per_v"] = params.kvco(band, lock_vctrl) * 1e-9
    figures["icp_ua"] = sum(params.pump_currents(lock_vctrl)) / 2 * 1e6

    # transistors
    raw = corner.folder / "step.raw"
    stop = lockbench.HOLD + 20e-9 + CYCLES_BEFORE_STEP * lockbench.PERIOD + RECORD_AFTER_STEP
    before = children_cpu()
    log = corner.run("step", step_deck(band, lock_vctrl, corner.vdd, stop, raw, corner.top))
    figures["agree_cpu_s"] = children_cpu() - before
    # ngspice times its analysis by the clock, which runs ahead of the CPU time on a busy machine.
    figures["agree_analysis_s"], figures["agree_points"] = cpu_seconds(log)
    record = rawfile.read(raw)
    t = record["time"]
    threshold = corner.vdd / 2
    ref_edges = measure.rising_edges(t, record["v(ref)"], threshold)
    fb_edges = measure.rising_edges(t, record["v(fb)"], threshold)
    # Before the line-up the reference source copies fb, whose periods can be as short as the step's.
    step, start, first_fb = step_start(ref_edges[ref_edges > lockbench.HOLD + 2 * lockbench.PERIOD], fb_edges)
    vctrl = float(np.interp(start, t, record[f"v({VCTRL})"]))
    vz = float(np.interp(start, t, record[f"v({VZ})"]))
    figures["step_vctrl_v"] = vctrl
    figures["step_vz_v"] = vz
    figures["step_phase_error_ps"] = float(measure.nearest_delays([step], fb_edges)[0] * 1e12)
    figures["record_after_step_ns"] = (t[-1] - step) * 1e9

    # model from the same state
    loop = model.TimeSteppedLoop(params, band, STEP_DIVIDE, vctrl=vctrl, t=start)
    phase = STEP_DIVIDE - loop.frequency * (first_fb - start)
    if not 0 <= phase < STEP_DIVIDE:
        raise BenchError("the divided edge after the step is more than one divided period away")
    loop = model.TimeSteppedLoop(params, band, STEP_DIVIDE, vctrl=vctrl, t=start, phase=phase)

    # The pump's enable leaves the transistors' loop still ringing a few cycles later, with C1
    # a millivolt or two away from vctrl, so the model's C1 starts where the transistors' is.
    if not hasattr(loop, "c1_voltage"):
        raise BenchError("the model's loop has no C1 voltage to start from")
    loop.c1_voltage = vz
    figures["model_start_mhz"] = loop.frequency * 1e-6
    model_edges = loop.advance(t[-1], list(ref_edges[ref_edges > start]), band, STEP_DIVIDE, False, True)

    # per-cycle frequency after the step
    transistor_edges = fb_edges[fb_edges > start]
    step_hz = STEP_DIVIDE * (1 / STEP_PERIOD - F_REF)
    figures["step_error_pct"] = step_error_pct(model_edges, transistor_edges, STEP_DIVIDE, step, step_hz)
    ends, frequency = divided_frequencies(fb_edges, STEP_DIVIDE)
    figures["transistor_before_mhz"] = float(frequency[ends <= step][-1] * 1e-6)
    for name, edges in (("model", model_edges), ("transistor", transistor_edges)):
        ends, frequency = divided_frequencies(edges, STEP_DIVIDE)
        after = ends > step
        figures[f"{name}_peak_mhz"] = float(np.max(frequency[after]) * 1e-6)
        figures[f"{name}_peak_ns"] = float((ends[after][np.argmax(frequency[after])] - step) * 1e9)
        figures[f"{name}_end_mhz"] = float(frequency[after][-1] * 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--agree", action="store_true",
                        help="compare the model with the whole loop on transistors after a reference step")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    figures = {}
    failure = None
    try:
        corner = Corner()
        (agreement if arguments.agree else model_bench)(corner, figures)
    except (BenchError, MeasureError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        failure = error
    figures["bench_cpu_s"] = cpu_time()
    figures["bench_wall_s"] = time.monotonic() - began

    # What was measured before a failure is still printed, for the log.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
