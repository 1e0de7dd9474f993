"""Agreement bench: the loop model against the whole loop on transistors after a 1 % reference step at N = 8."""

import argparse
import sys
from pathlib import Path

import numpy as np

from essaline import loopfit, rawfile
from essaline.measure import (MeasureError, divided_frequencies, frequency_peak, level_for, matched_frequency,
                              nearest_delays, rising_edges, settled_frequency, step_error_pct)
from essaline.spice import BenchError, children_cpu, clear, cpu_seconds, parameter_deck

F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 8
STEP_PERIOD = 1 / 101e6
STEP_HZ = DIVIDE * (1 / STEP_PERIOD - F_REF)
TARGET = DIVIDE * F_REF
BENCHES = Path(__file__).resolve().parent.parent / "benches"

# model's tuning points
GRID_SPAN = 0.04

# transistor tuning points
TUNING_SPAN = 0.01
TUNING_DWELL = 60e-9
TUNING_READ = 25e-9
TUNING_DRIFT = 1e-4

# step run
HOLD = 48e-9
SETTLE_EDGE = 4
TRIM_CYCLES = 2
LOCK_CYCLES = 4
RECORD_PER_PEAK = 2.0

# entry checks on each loop's own lock
LOCK_TOLERANCE = 5e-4
PHASE_TOLERANCE = 20e-12
VCTRL = "v(xpll.vctrl)"
VZ = "v(xpll.xcontrol.xlpf.vz)"


def run_deck(corner, deck, parameters, figures):
    """One of the bench's plain decks with its parameters set, and its CPU time as {deck}_cpu_s.

    The deck includes its own pieces.
    """
    clear(corner.folder, f"{deck}*.txt", f"{deck}*.raw")
    before = children_cpu()
    log = corner.run(deck, parameter_deck(f"agreement bench, {deck}", [f"{BENCHES / deck}.sp"], parameters))
    figures[f"{deck}_cpu_s"] = children_cpu() - before
    return log


# model side: what the step needs

def settled_band(corner, preset_v):
    """The search's band at N = 8, trying only the codes the search itself tries, and its frequency at the preset."""
    measured = {}

    def frequency_of(band):
        if band not in measured:
            measured[band] = loopfit.tuning(corner, [band], [preset_v])[band]["f"][0]
        return measured[band]

    band = loopfit.searched_band(frequency_of, DIVIDE)
    return band, frequency_of(band)


def step_grid(corner, band, preset_v, at_preset):
    """Three control voltages GRID_SPAN apart around the band's lock point at N = 8.

    The first estimate of the lock point is a straight line from the preset
    to the window's end on the target's side.
    """
    end = loopfit.WINDOW[1] if at_preset < TARGET else loopfit.WINDOW[0]
    at_end = loopfit.tuning(corner, [band], [end])[band]["f"][0]
    if not min(at_preset, at_end) <= TARGET <= max(at_preset, at_end):
        raise BenchError(f"band {band} does not reach {TARGET * 1e-6:.0f} MHz inside the control window")
    estimate = preset_v + (TARGET - at_preset) * (end - preset_v) / (at_end - at_preset)
    return [estimate - GRID_SPAN, estimate, estimate + GRID_SPAN]


def fit_model(corner, figures):
    """The model's parameters and band at N = 8, fitted from block benches as the model bench fits them."""
    preset_v, sweep = loopfit.pump_sweep(corner, 7)
    loopfit.grid_for(preset_v)
    band, at_preset = settled_band(corner, preset_v)
    grid = step_grid(corner, band, preset_v, at_preset)
    table = loopfit.vco_table(corner, [band], grid, stepped_band=band, stepped_points=(1,))
    widths = loopfit.detector_reset(corner, band, grid[1])
    filter_rc = loopfit.loop_filter(corner, grid[1])
    params = loopfit.parameters(corner, grid, preset_v, sweep, table, band, widths, filter_rc,
                                f"agreement bench at {corner.name}, {loopfit.vco_source(corner)}")
    params.to_json(str(corner.folder / "params.json"))
    loopfit.common_figures(figures, preset_v, widths, filter_rc, sweep, grid, table, band)
    figures["step_band"] = band
    for name, vctrl, frequency in zip(("low", "middle", "high"), grid, table[band]["f"]):
        figures[f"model_{name}_v"] = vctrl
        figures[f"model_{name}_mhz"] = frequency * 1e-6

    # Only the middle point is stepped, so it alone has a measured pole.
    figures["vi_pole_middle_mhz"] = table[band]["pole"][1] * 1e-6
    return params, band


# transistor side: the vco's own settled tuning around the lock point

def transistor_lock_point(corner, band, around, figures):
    """vctrl at which the vco on transistors, loaded as in the top, settles at N f_REF."""
    levels = (around - TUNING_SPAN, around + TUNING_SPAN)
    run_deck(corner, "agree_tuning", {"band": band, "low": levels[0], "high": levels[1], "dwell": TUNING_DWELL},
             figures)
    frequencies = []
    for name, level in zip(("low", "high"), levels):
        data = loopfit.load(corner, f"agree_tuning_{name}.txt", 3)
        try:
            frequencies.append(settled_frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0,
                                                 TUNING_DWELL - TUNING_READ, data[-1, 0], TUNING_DRIFT))
        except MeasureError as error:
            raise BenchError(f"the vco at {level:.4f} V: {error}") from None
    for name, level, frequency in zip(("low", "high"), levels, frequencies):
        figures[f"transistor_{name}_v"] = level
        figures[f"transistor_{name}_mhz"] = frequency * 1e-6
    try:
        return level_for(levels, frequencies, TARGET)
    except MeasureError as error:
        raise BenchError(f"the settled tuning points do not bracket {TARGET * 1e-6:.0f} MHz: {error}") from None


# model runs

def model_lag(params, vctrl):
    """Lag of fb behind the reference at which the model's pump charges balance, in s."""
    up, dn = params.pump_currents(vctrl)
    return params.t_reset * (dn - up) / up


def model_edges(params, band, vctrl, ref_edges, t_end):
    """The model from its own lock at vctrl, half a period before the first reference edge, driven by ref_edges."""
    model = loopfit.loop_model()
    start = ref_edges[0] - PERIOD / 2
    loop = model.TimeSteppedLoop(params, band, DIVIDE, vctrl=vctrl, t=start)
    phase = DIVIDE - loop.frequency * (ref_edges[0] + model_lag(params, vctrl) - start)
    if not 0 <= phase < DIVIDE:
        raise BenchError("the model's first divided edge is more than one divided period from the reference")
    loop = model.TimeSteppedLoop(params, band, DIVIDE, vctrl=vctrl, t=start, phase=phase)
    return np.array(loop.advance(t_end, list(ref_edges), band, DIVIDE, False, True))


def reference_edges(lineup, record):
    """Ideal reference edges: LOCK_CYCLES long periods from lineup, then short ones to the record's end."""
    long = lineup + PERIOD * np.arange(LOCK_CYCLES + 1)
    step = long[-1]
    count = int(np.floor(record / STEP_PERIOD))
    return np.concatenate((long, step + STEP_PERIOD * np.arange(1, count + 1))), step


def model_peak(params, band, vctrl):
    """Time from the step to the model's frequency peak, on ideal reference edges."""
    edges, step = reference_edges(PERIOD, 600e-9)
    fb = model_edges(params, band, vctrl, edges, edges[-1] + PERIOD / 2)
    return frequency_peak(fb, DIVIDE, step + PERIOD / 2)[1] + PERIOD / 2


# transistor step run

def step_run(corner, band, vctrl, balance_gain, record, figures):
    log = run_deck(corner, "agree_step", {
        "band": band, "divide": DIVIDE, "vc": vctrl, "hold": HOLD, "settle_edge": SETTLE_EDGE,
        "balance_gain": balance_gain, "trim_cycles": TRIM_CYCLES,
        "lock_cycles": LOCK_CYCLES, "step_period": STEP_PERIOD, "record": record, "period": PERIOD}, figures)
    # ngspice times its analysis by the clock, which runs ahead of the CPU time on a busy machine.
    figures["agree_step_analysis_s"], figures["agree_step_points"] = cpu_seconds(log)
    figures["trim_ps"] = loopfit.printed(log, "trim") * 1e12
    figures["lineup_lag_ps"] = -loopfit.printed(log, "lead") * 1e12
    result = rawfile.read(corner.folder / "agree_step.raw")
    for name in ("time", "v(ref)", "v(fb)", VCTRL, VZ):
        if name not in result:
            raise BenchError(f"the step run's record lacks {name}")
    return result, loopfit.printed(log, "lineup")


def step_edges(t, ref, fb, threshold, lineup):
    """Lined-up reference edges up to the step, the step (the last long edge), and every fb edge."""
    ref_edges = rising_edges(t, ref, threshold)
    fb_edges = rising_edges(t, fb, threshold)
    # Before the line-up the reference copies fb, so only the edges from the line-up on count.
    ref_edges = ref_edges[ref_edges > lineup - PERIOD / 4]
    periods = np.diff(ref_edges)
    short = np.flatnonzero(periods < (PERIOD + STEP_PERIOD) / 2)
    if len(short) == 0 or short[0] != LOCK_CYCLES:
        raise BenchError(f"the step run shows no step after {LOCK_CYCLES} reference cycles in lock")
    if np.any(np.abs(periods[:LOCK_CYCLES] - PERIOD) > 1e-12):
        raise BenchError("the reference periods before the step are not 10 ns")
    return ref_edges, ref_edges[LOCK_CYCLES], fb_edges


def agreement(corner, figures):
    figures["vco_extracted"] = loopfit.vco_extracted(corner)
    model = loopfit.loop_model()
    params, band = fit_model(corner, figures)

    # each loop's own lock point
    model_vctrl = model.lock_point(params, band, DIVIDE)
    if model_vctrl is None:
        raise BenchError(f"band {band} has no lock point at N = {DIVIDE} inside the window")
    figures["model_lock_v"] = model_vctrl
    figures["kcco_ghz_per_v"] = params.kvco(band, model_vctrl) * 1e-9
    figures["icp_ua"] = sum(params.pump_currents(model_vctrl)) / 2 * 1e6
    transistor_vctrl = transistor_lock_point(corner, band, model_vctrl, figures)
    figures["transistor_lock_v"] = transistor_vctrl
    figures["model_table_offset_pct"] = (params.frequency(band, transistor_vctrl) / TARGET - 1) * 100

    peak = model_peak(params, band, model_vctrl)
    record = RECORD_PER_PEAK * np.ceil(peak / PERIOD) * PERIOD
    figures["model_peak_ideal_ns"] = peak * 1e9

    # transistors, lined up on their own lag
    # A net pump current I balances at a lag of I T / I_cp, so each volt across R1 is worth T / (R1 I_cp).
    balance_gain = PERIOD / (params.r1 * sum(params.pump_currents(transistor_vctrl)) / 2)
    result, lineup = step_run(corner, band, transistor_vctrl, balance_gain, record, figures)
    t = result["time"]
    ref_edges, step, fb_edges = step_edges(t, result["v(ref)"], result["v(fb)"], corner.vdd / 2, lineup)
    lock_edges = ref_edges[:LOCK_CYCLES + 1]
    figures["record_after_step_ns"] = (t[-1] - step) * 1e9
    figures["agree_step_cpu_s_per_ns"] = figures["agree_step_cpu_s"] / (t[-1] * 1e9)
    figures["transistor_before_mhz"] = matched_frequency(lock_edges, fb_edges, DIVIDE) * 1e-6
    delays = nearest_delays(lock_edges, fb_edges)
    figures["lineup_phase_ps"] = delays[0] * 1e12
    figures["step_phase_ps"] = delays[-1] * 1e12
    figures["step_phase_error_ps"] = figures["step_phase_ps"] - figures["lineup_lag_ps"]
    figures["step_vctrl_v"] = float(np.interp(step, t, result[VCTRL]))
    figures["step_vz_v"] = float(np.interp(step, t, result[VZ]))

    # model from its own lock on the same reference edges
    fb_model = model_edges(params, band, model_vctrl, ref_edges, t[-1])
    figures["model_before_mhz"] = matched_frequency(lock_edges, fb_model, DIVIDE) * 1e-6
    figures["model_step_phase_ps"] = nearest_delays([step], fb_model)[0] * 1e12

    # The periods that end within half a period of the step carry no sign of it in either loop.
    after = step + PERIOD / 2
    fb_transistor = fb_edges[fb_edges > lock_edges[0] - PERIOD / 2]
    error = step_error_pct(fb_model, fb_transistor, DIVIDE, after, STEP_HZ)
    for name, edges in (("model", fb_model), ("transistor", fb_transistor)):
        peak_hz, peak_time = frequency_peak(edges, DIVIDE, after)
        figures[f"{name}_peak_mhz"] = peak_hz * 1e-6
        figures[f"{name}_peak_ns"] = (peak_time + PERIOD / 2) * 1e9
        ends, frequency = divided_frequencies(edges, DIVIDE)
        figures[f"{name}_end_mhz"] = frequency[-1] * 1e-6

    # The row's figure stands only when both loops were in their own lock at the step.
    problems = []
    for name in ("transistor_before_mhz", "model_before_mhz"):
        if abs(figures[name] * 1e6 / TARGET - 1) > LOCK_TOLERANCE:
            problems.append(f"{name} is {figures[name]:.4f}, more than {LOCK_TOLERANCE:.2%} from "
                            f"{TARGET * 1e-6:.0f} MHz")
    if abs(figures["step_phase_error_ps"]) > PHASE_TOLERANCE * 1e12:
        problems.append(f"the transistors' phase at the step is {figures['step_phase_error_ps']:.1f} ps "
                        "from their own lock")
    if figures["record_after_step_ns"] < 1.8 * figures["transistor_peak_ns"]:
        problems.append("the record is shorter than about twice the transistors' peak")
    if problems:
        raise BenchError("; ".join(problems))
    figures["step_error_pct"] = error


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    return loopfit.run_bench(agreement, "agreement bench")


if __name__ == "__main__":
    sys.exit(main())
