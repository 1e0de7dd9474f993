import dataclasses
import json
import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from essaline.model import (LoopParameters, ParameterError, TimeSteppedLoop, filter_response,
                            preset_response)
from essaline.model.stepped import exponential_zeros

CASES = Path(__file__).parent / "cases"
T_REF = 10e-9
LOCK_V = 0.95


def parameters(**changes):
    params = LoopParameters.from_json(CASES / "loop_tt.json")
    return dataclasses.replace(params, **changes)


def flat(value):
    return [value] * 3


def run_locked(loop, cycles, period=T_REF, start=0.0, **codes):
    """Step the loop once a reference period; return the reference and divided edges."""
    codes = {"band": 7, "n": 8, **codes}
    references, divided = [], []
    for k in range(1, cycles + 1):
        edge = start + k * period
        divided += loop.advance(edge + period / 2, [edge], **codes)
        references.append(edge)
    return np.array(references), np.array(divided)


def phase_errors(references, divided):
    index = np.searchsorted(divided, references)
    later = divided[np.minimum(index, len(divided) - 1)] - references
    earlier = divided[np.maximum(index - 1, 0)] - references
    return np.where(np.abs(earlier) < np.abs(later), earlier, later)


# parameter files

def test_json_round_trip(tmp_path):
    params = parameters()
    params.to_json(tmp_path / "loop.json")
    again = LoopParameters.from_json(tmp_path / "loop.json")
    assert again == params
    assert json.loads((tmp_path / "loop.json").read_text())["tuning"]["7"][1] == 800e6


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        LoopParameters.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["loop_garbled.json", "loop_missing_key.json"])
def test_bad_file_fails(name):
    with pytest.raises(ParameterError):
        LoopParameters.from_json(CASES / name)


def test_bad_tables_fail():
    with pytest.raises(ParameterError):
        parameters(i_up=[5e-6, 8.7e-6])
    with pytest.raises(ParameterError):
        parameters(vctrl_points=[0.7, 1.2, 0.95])
    with pytest.raises(ParameterError):
        parameters(tuning={"7": [1e8, "fast", 1e9]})


def test_absent_band_fails_when_used():
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    with pytest.raises(ParameterError):
        loop.advance(T_REF, [T_REF / 2], band=5, n=8)
    with pytest.raises(ParameterError):
        TimeSteppedLoop(params, 3, 8)


def test_tuning_lookups():
    params = parameters()
    assert params.frequency(7, 0.95) == pytest.approx(800e6)
    assert params.frequency(7, 1.45) == pytest.approx(1535e6)
    assert params.frequency(7, 0.2) == 0.0
    assert params.kvco(7, 0.8) == pytest.approx(1.47e9)


# filter

def test_filter_discharge_matches_rc():
    r1, c1, c2 = 16e3, 20e-12, 0.8e-12
    tau = r1 * c1 * c2 / (c1 + c2)
    final = (c1 * 0.9 + c2 * 1.1) / (c1 + c2)
    for duration in (1e-9, tau, 5 * tau):
        c1_voltage, vctrl = filter_response(r1, c1, c2, 0.9, 1.1, 0.0, duration)
        assert vctrl == pytest.approx(final + (1.1 - final) * math.exp(-duration / tau), abs=1e-12)
        assert c1 * c1_voltage + c2 * vctrl == pytest.approx(c1 * 0.9 + c2 * 1.1, rel=1e-12)


@pytest.mark.parametrize("current", [10e-6, -7e-6])
def test_filter_step_matches_matrix_exponential(current):
    r1, c1, c2 = 16e3, 20e-12, 0.8e-12
    network = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                        [1 / (r1 * c2), -1 / (r1 * c2), 1 / c2],
                        [0.0, 0.0, 0.0]])
    for duration in (0.19e-9, 3e-9, 40e-9):
        expected = expm(network * duration) @ np.array([0.9, 1.0, current])
        result = filter_response(r1, c1, c2, 0.9, 1.0, current, duration)
        assert result == pytest.approx(expected[:2], abs=1e-12)


# time-stepped loop

def test_locked_loop_stays_locked():
    loop = TimeSteppedLoop(parameters(), 7, 8, vctrl=LOCK_V)
    references, divided = run_locked(loop, 1000)
    assert len(divided) == 1000
    assert np.max(np.abs(divided - references)) < 1e-15
    assert loop.vctrl == pytest.approx(LOCK_V, abs=1e-12)
    assert loop.frequency == pytest.approx(800e6, rel=1e-12)


@pytest.mark.parametrize("lag", [200e-12, -200e-12])
def test_pump_pulse_charge(lag):
    params = parameters(i_up=flat(10e-6), i_dn=flat(8e-6))
    total = params.c1 + params.c2
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    reference = T_REF - lag
    divided = loop.advance(T_REF + 0.5e-9, [reference], 7, 8)
    assert len(divided) == 1

    width = divided[0] - reference
    assert width == pytest.approx(lag, abs=2e-12)
    up_time = max(width, 0) + params.t_reset
    dn_time = max(-width, 0) + params.t_reset
    charge = 10e-6 * up_time - 8e-6 * dn_time
    stored = params.c1 * (loop.c1_voltage - LOCK_V) + params.c2 * (loop.vctrl - LOCK_V)
    assert stored == pytest.approx(charge, rel=1e-9)

    # most of it sits on C2 right after the pulse
    assert (loop.vctrl - LOCK_V) * params.c2 == pytest.approx(charge, rel=0.1)

    # pump off, the charge spreads over both capacitors
    loop.advance(2e-6, [], 7, 8, en=False)
    assert loop.vctrl == pytest.approx(LOCK_V + charge / total, abs=1e-12)


@pytest.mark.parametrize("up, dn", [(10e-6, 8e-6), (8e-6, 10e-6)])
def test_pump_offset_sets_static_phase_error(up, dn):
    params = parameters(i_up=flat(up), i_dn=flat(dn))
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    references, divided = run_locked(loop, 3000)
    error = phase_errors(references, divided)[-1]

    # zero net charge: the weaker source stays on longer than the reset pulse
    expected = (dn - up) / min(up, dn) * params.t_reset
    assert error == pytest.approx(expected, abs=0.1e-12)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_reference_frequency_step(ratio):
    loop = TimeSteppedLoop(parameters(), 7, 8, vctrl=LOCK_V)
    run_locked(loop, 50)
    references, divided = run_locked(loop, 2000, period=T_REF / ratio, start=loop.t - T_REF / 2)
    errors = phase_errors(references, divided)

    # a faster reference leaves the divided clock behind at first
    assert math.copysign(1, np.mean(errors[:20])) == math.copysign(1, ratio - 1)
    assert np.max(np.abs(errors[:100])) > 10e-12
    assert abs(errors[-1]) < 0.1e-12
    assert loop.frequency == pytest.approx(800e6 * ratio, rel=1e-6)


def test_missing_reference_pulls_vctrl_down():
    loop = TimeSteppedLoop(parameters(), 7, 8, vctrl=LOCK_V)
    run_locked(loop, 20)
    voltages, count = [], 0
    for k in range(1, 201):
        count += len(loop.advance(loop.t + T_REF, [], 7, 8))
        voltages.append(loop.vctrl)
    assert np.all(np.diff(voltages) < 0)
    assert voltages[-1] < 0.7
    assert count > 50
    assert loop.dn and not loop.up


def test_preset_and_enable():
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8, vctrl=1.1)
    run_locked(loop, 100, preset=True)
    assert loop.vctrl == params.preset_v
    assert loop.frequency == pytest.approx(params.frequency(7, params.preset_v), rel=1e-9)

    held = loop.vctrl
    run_locked(loop, 100, start=loop.t - T_REF / 2, en=False)
    assert loop.vctrl == pytest.approx(held, abs=1e-12)

# preset from a cold filter

def run_preset(loop, cycles):
    """Preset held for cycles reference periods, stepped every half period as the logic bench does."""
    for _ in range(2 * cycles):
        end = loop.t + T_REF / 2
        edges = [end] if round(2 * end / T_REF) % 2 == 0 else []
        loop.advance(end, edges, 7, 8, preset=True, en=False)


def test_cold_start_charges_both_capacitors_through_the_source():
    # a switch of 1 ohm ties C1 to vctrl, so one RC of the source and C1 + C2 is left
    params = parameters(preset_r=1e3, switch_r=1.0)
    tau = 1e3 * (params.c1 + params.c2)
    loop = TimeSteppedLoop(params, 7, 8)
    assert loop.vctrl == loop.c1_voltage == loop.frequency == 0.0

    run_preset(loop, round(tau / T_REF))
    expected = params.preset_v * (1 - math.exp(-loop.t / tau))
    assert loop.vctrl == pytest.approx(expected, rel=2e-3)
    assert loop.c1_voltage == pytest.approx(expected, rel=2e-3)
    assert loop.c1_voltage < loop.vctrl


def test_cold_start_follows_the_two_node_network():
    # no switch: the source charges C2, and C1 follows through R1
    params = parameters(preset_r=2e3)
    g_source, g_r1 = 1 / 2e3, 1 / params.r1
    network = np.array([[-g_r1 / params.c1, g_r1 / params.c1, 0.0],
                        [g_r1 / params.c2, -(g_r1 + g_source) / params.c2, g_source / params.c2],
                        [0.0, 0.0, 0.0]])
    loop = TimeSteppedLoop(params, 7, 8)
    elapsed = 0
    for cycles in (1, 10, 100):
        run_preset(loop, cycles - elapsed)
        elapsed = cycles
        expected = expm(network * loop.t) @ np.array([0.0, 0.0, params.preset_v])
        assert (loop.c1_voltage, loop.vctrl) == pytest.approx(expected[:2], abs=1e-9)
    assert preset_response(params, 0.0, 0.0, loop.t) == pytest.approx((loop.c1_voltage, loop.vctrl),
                                                                      abs=1e-12)


def test_cold_start_without_c2():
    params = parameters(c2=0.0, preset_r=1e3, switch_r=3e3)
    bridge = 1 / params.r1 + 1 / 3e3
    tau = params.c1 * (1e3 + 1 / bridge)
    c1_voltage, vctrl = preset_response(params, 0.0, 0.0, np.array([0.0, tau]))
    assert c1_voltage == pytest.approx(params.preset_v * np.array([0.0, 1 - math.exp(-1)]), abs=1e-12)
    assert vctrl[0] == pytest.approx(params.preset_v / (1 + 1e3 * bridge), abs=1e-12)


def test_converter_follows_the_preset_from_cold():
    params = parameters(preset_r=1e3, switch_r=300.0)
    loop = TimeSteppedLoop(params, 7, 8)
    run_preset(loop, 136)
    assert loop.vctrl == pytest.approx(params.preset_v, abs=1e-9)
    assert loop.frequency == pytest.approx(params.frequency(7, params.preset_v), rel=1e-6)


def test_ideal_preset_holds_its_level_from_cold():
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8)
    loop.advance(T_REF / 2, [], 7, 8, preset=True, en=False)
    assert loop.vctrl == loop.c1_voltage == params.preset_v


def test_exponential_zeros():
    # e^-3s (e^s - 2)(e^s - 3)
    terms = [(1.0, 1.0), (-5.0, 2.0), (6.0, 3.0)]
    assert exponential_zeros(terms, 0.0, 5.0) == pytest.approx([math.log(2), math.log(3)], abs=1e-12)
    assert exponential_zeros(terms, 0.0, 1.0) == pytest.approx([math.log(2)], abs=1e-12)
    assert exponential_zeros([(2.0, 0.0), (-1.0, 1e9)], 0.0, 1e-6) == []


def test_bad_preset_parameters_fail(tmp_path):
    for changes in ({"preset_r": -1.0}, {"preset_r": "1k"}, {"preset_r": math.nan},
                    {"switch_r": 300.0}, {"preset_r": 1e3, "switch_r": 0.0}):
        with pytest.raises(ParameterError):
            parameters(**changes)
    params = parameters(preset_r=1e3, switch_r=300.0)
    params.to_json(tmp_path / "loop.json")
    assert LoopParameters.from_json(tmp_path / "loop.json") == params


def test_band_and_ratio_change_between_calls():
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    run_locked(loop, 10)
    loop.advance(loop.t + T_REF, [], 6, 8, en=False)
    assert loop.band == 6
    assert loop.frequency == pytest.approx(params.frequency(6, LOCK_V), rel=1e-9)

    loop.advance(loop.t + T_REF, [], 7, 8, en=False)
    divided = loop.advance(loop.t + 20 * T_REF, [], 7, 4, en=False)
    assert np.diff(divided) == pytest.approx(np.full(len(divided) - 1, 5e-9), rel=1e-9)


def test_bad_reference_edges_fail():
    loop = TimeSteppedLoop(parameters(), 7, 8)
    with pytest.raises(ValueError):
        loop.advance(T_REF, [2 * T_REF], 7, 8)
    with pytest.raises(ValueError):
        loop.advance(T_REF, [0.6 * T_REF, 0.5 * T_REF], 7, 8)


def test_ten_thousand_cycles_are_fast():
    loop = TimeSteppedLoop(parameters(), 7, 8, vctrl=0.8)
    start = time.process_time()
    run_locked(loop, 10000)
    assert time.process_time() - start < 5
    assert loop.frequency == pytest.approx(800e6, rel=1e-6)


FILTER_POLE_HZ = (20e-12 + 0.8e-12) / (2 * math.pi * 16e3 * 20e-12 * 0.8e-12)


@pytest.mark.parametrize("band, c1_voltage, vctrl, converter, pole_hz", [
    (7, 0.75, 1.15, 1.05, 30e6),   # x rises, turns and falls through the 0.95 V point
    (6, 0.75, 0.20, 0.30, 30e6),   # x climbs out of the band's zero-frequency region
    (7, 0.75, 1.15, 1.05, FILTER_POLE_HZ),   # converter pole on the filter's own
])
def test_edges_match_direct_integration(band, c1_voltage, vctrl, converter, pole_hz):
    from scipy.integrate import solve_ivp

    params = parameters(vi_pole_hz=flat(pole_hz))
    loop = TimeSteppedLoop(params, band, 8, vctrl=vctrl)
    loop.c1_voltage = c1_voltage
    loop.converter_voltage = converter
    divided = loop.advance(60e-9, [], band, 8, en=False)

    # the same network and tuning, integrated numerically
    r1, c1, c2 = params.r1, params.c1, params.c2
    pole = 2 * math.pi * pole_hz

    def slopes(t, state):
        c1_voltage, vctrl, converter, phase = state
        flow = (vctrl - c1_voltage) / r1
        return [flow / c1, -flow / c2, pole * (vctrl - converter),
                params.frequency(band, converter)]

    crossings = [lambda t, state, k=k: state[3] - 8 * k for k in range(1, 12)]
    result = solve_ivp(slopes, (0, 60e-9), [c1_voltage, vctrl, converter, 0.0], method="DOP853",
                       rtol=1e-12, atol=1e-15, events=crossings, max_step=0.05e-9)
    expected = sorted(t for times in result.t_events for t in times)
    assert len(expected) >= 2
    assert divided == pytest.approx(expected, abs=1e-14)
    assert loop.vctrl == pytest.approx(result.y[1, -1], abs=1e-9)
    assert loop.phase == pytest.approx(result.y[3, -1], abs=1e-6)


def test_frequency_never_below_zero():
    loop = TimeSteppedLoop(parameters(), 6, 8, vctrl=0.3)
    assert loop.frequency == 0.0
    assert loop.advance(1e-6, [], 6, 8, en=False) == []
    assert loop.phase == 0.0


def test_codes_from_numpy_and_strings():
    loop = TimeSteppedLoop(parameters(), np.int64(7), np.uint8(8), vctrl=LOCK_V)
    loop.advance(T_REF, [T_REF / 2], "7", np.int32(8))
    assert (loop.band, loop.n) == (7, 8)
    with pytest.raises(ParameterError):
        loop.advance(2 * T_REF, [], 7, 8.5)
    with pytest.raises(ParameterError):
        loop.advance(2 * T_REF, [], 7, 0)


def test_loop_without_c2():
    params = parameters(c2=0.0, i_up=flat(10e-6), i_dn=flat(8e-6))
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    reference = T_REF - 200e-12
    divided = loop.advance(T_REF + 0.5e-9, [reference], 7, 8)
    width = divided[0] - reference
    charge = 10e-6 * (width + params.t_reset) - 8e-6 * params.t_reset
    assert params.c1 * (loop.c1_voltage - LOCK_V) == pytest.approx(charge, rel=1e-9)
    assert loop.vctrl == loop.c1_voltage

    locked = TimeSteppedLoop(parameters(c2=0.0), 7, 8, vctrl=LOCK_V)
    references, divided = run_locked(locked, 200)
    assert np.max(np.abs(divided - references)) < 1e-15


@pytest.mark.parametrize("start", [0.7, 1.2])
def test_pull_in_from_the_window_ends(start):
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8, vctrl=start)
    first = loop.vctrl
    references, divided = run_locked(loop, 20)

    # a slow ring gets up pulses first, a fast one dn pulses
    assert math.copysign(1, loop.vctrl - first) == math.copysign(1, LOCK_V - start)
    run_locked(loop, 600, start=loop.t - T_REF / 2)
    assert loop.frequency == pytest.approx(800e6, rel=1e-4)
    assert loop.vctrl == pytest.approx(LOCK_V, abs=1e-3)


# power-down

def run_powered_down(loop, cycles, **codes):
    """pd held for cycles reference periods with the reference running; returns the divided edges."""
    codes = {"band": 7, "n": 8, "preset": False, "en": False, "pd": True, **codes}
    divided = []
    for _ in range(cycles):
        edge = loop.t + T_REF
        divided += loop.advance(edge, [edge], **codes)
    return divided


def test_power_down_discharges_c1_through_r1():
    # a 100 ohm pull-down leaves C1 draining through R1 alone, 320 ns
    params = parameters(pulldown_r=100.0)
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    samples = []
    for _ in range(3):
        run_powered_down(loop, 32)
        samples.append((loop.t, loop.c1_voltage))
    (t1, v1), (_, _), (t3, v3) = samples
    tau = (t3 - t1) / math.log(v1 / v3)
    assert tau == pytest.approx(params.r1 * params.c1, rel=0.02)
    assert loop.vctrl < loop.c1_voltage


def test_power_down_follows_the_two_node_network():
    from essaline.model.stepped import powerdown_response

    params = parameters(pulldown_r=2e3)
    g_pull, g_r1 = 1 / 2e3, 1 / params.r1
    network = np.array([[-g_r1 / params.c1, g_r1 / params.c1],
                        [g_r1 / params.c2, -(g_r1 + g_pull) / params.c2]])
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    loop.c1_voltage = 1.0
    start = np.array([1.0, LOCK_V])
    for cycles in (1, 10, 100):
        run_powered_down(loop, cycles)
        expected = expm(network * loop.t) @ start
        assert (loop.c1_voltage, loop.vctrl) == pytest.approx(expected, abs=1e-9)
    assert powerdown_response(params, 1.0, LOCK_V, loop.t) == pytest.approx(
        (loop.c1_voltage, loop.vctrl), abs=1e-12)

    # the slow mode is (R1 + pull-down) C1 to within C2's share
    c1_voltage = powerdown_response(params, 1.0, 1.0, np.array([1e-6, 2e-6]))[0]
    tau = 1e-6 / math.log(c1_voltage[0] / c1_voltage[1])
    assert tau == pytest.approx((params.r1 + 2e3) * params.c1, rel=0.05)


def test_power_down_stops_the_oscillator_and_the_pump():
    params = parameters(pulldown_r=2e3)
    loop = TimeSteppedLoop(params, 7, 8, vctrl=LOCK_V)
    run_locked(loop, 20)
    phase = loop.phase

    # en stays high: a pump left on would hold vctrl up against the pull-down
    divided = run_powered_down(loop, 2000, en=True)
    assert divided == []
    assert loop.phase == phase
    assert loop.frequency == 0.0
    assert loop.up and not loop.dn
    assert loop.vctrl < 1e-3 and loop.c1_voltage < 10e-3

    # released into preset, the ring runs again
    divided = loop.advance(loop.t + 20 * T_REF, [], 7, 8, preset=True, en=False)
    assert len(divided) > 5
    assert loop.frequency > 0


def test_power_down_needs_its_pull_down(tmp_path):
    loop = TimeSteppedLoop(parameters(), 7, 8, vctrl=LOCK_V)
    with pytest.raises(ParameterError):
        loop.advance(T_REF, [], 7, 8, en=False, pd=True)
    for value in (-2e3, 0.0, "2k", math.inf):
        with pytest.raises(ParameterError):
            parameters(pulldown_r=value)
    params = parameters(pulldown_r=2e3)
    params.to_json(tmp_path / "loop.json")
    assert LoopParameters.from_json(tmp_path / "loop.json").pulldown_r == 2e3
