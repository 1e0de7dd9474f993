import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from essaline.model import (LoopParameters, ParameterError, TimeSteppedLoop,
                            frequency_step_response, integrated_jitter, lock_point,
                            loop_figures, rms_jitter)

CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    params = LoopParameters.from_json(CASES / "loop_tt.json")
    return dataclasses.replace(params, **changes)


def flat(value):
    return [value] * 3


def quiet_sources(**changes):
    """Every source present and silent, with the given ones replaced."""
    sources = {
        "ring": {"f": [1e4, 5e7], "L_dbc": [-300.0, -300.0]},
        "vi": {"f": [1e4, 5e7], "sv": [0.0, 0.0]},
        "r1": {"f": [1e4, 5e7], "sv": [0.0, 0.0]},
        "cp": {"f": [1e4, 5e7], "si": [0.0, 0.0]},
        "reference_path": {"jitter_s": 0.0},
        "buffers": {"jitter_s": 0.0},
    }
    sources.update(changes)
    return sources


# second-order loop

def second_order(current, r1, c1, kvco, n):
    """f_BW, peaking and phase margin of I K (1 + s R1 C1)/(N C1 s^2) in closed form."""
    omega_n = math.sqrt(current * kvco / (n * c1))
    zeta = r1 / 2 * math.sqrt(current * c1 * kvco / n)
    crossing = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    peak = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    height = (1 + 4 * zeta ** 2 * peak) / ((1 - peak) ** 2 + 4 * zeta ** 2 * peak)
    return (omega_n * math.sqrt(crossing) / (2 * math.pi), 10 * math.log10(height),
            math.degrees(math.atan(2 * zeta * math.sqrt(crossing))))


@pytest.mark.parametrize("r1, n", [(16e3, 8), (4e3, 5)])
def test_second_order_loop(r1, n):
    params = parameters(c2=0.0, r1=r1, i_up=flat(8e-6), i_dn=flat(9.4e-6))
    figures = loop_figures(params, n, 7, 0.95, converter=False, delay=False)
    bandwidth, peaking, margin = second_order(8.7e-6, r1, params.c1, 1.47e9, n)
    assert figures["i_cp"] == pytest.approx(8.7e-6)
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-6)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1e-4)


def test_pole_and_delay_cost_phase_and_add_peaking():
    params = parameters()
    plain = loop_figures(params, 8, 7, 0.95, converter=False, delay=False)
    full = loop_figures(params, 8, 7, 0.95)
    bandwidth = full["bandwidth_hz"]
    assert full["vi_pole_hz"] == pytest.approx(30e6)
    assert full["vi_phase_deg_at_fbw"] == pytest.approx(-math.degrees(math.atan(bandwidth / 30e6)))
    assert full["peaking_db"] > plain["peaking_db"] + 0.2
    assert full["phase_margin_deg"] < plain["phase_margin_deg"] - 10

    # the usual estimate holds to the filter pole's share
    estimate = 8.7e-6 * params.r1 * 1.47e9 / (2 * math.pi * 8)
    assert bandwidth == pytest.approx(estimate, rel=0.15)


def test_bandwidth_scales_with_gain():
    params = parameters()
    low = loop_figures(params, 8, 7, 0.95)["bandwidth_hz"]
    high = loop_figures(parameters(i_up=flat(17.4e-6), i_dn=flat(17.4e-6)), 8, 7, 0.95)
    assert high["bandwidth_hz"] > 1.6 * low
    assert loop_figures(params, 4, 7, 0.95)["bandwidth_hz"] > 1.6 * low


def test_lock_point():
    params = parameters()
    assert lock_point(params, 7, 8) == pytest.approx(0.95)
    assert lock_point(params, 7, 6) == pytest.approx(0.7 + 167.5 / 1470)
    assert lock_point(params, 7, 4) is None
    assert lock_point(params, 6, 9) == pytest.approx(0.95 + 200 / 1200)
    with pytest.raises(ParameterError):
        lock_point(params, 2, 8)
    with pytest.raises(ParameterError):
        loop_figures(params, 8, 2, 0.95)


# jitter

def test_flat_phase_noise_known_answer():
    jitter = rms_jitter([10e3, 50e6], [1e-12, 1e-12], 800e6)
    assert jitter == pytest.approx(1.99e-12, abs=0.005e-12)


def test_flat_ring_noise_through_a_slow_loop():
    # with almost no loop gain the ring reaches the output unshaped
    params = parameters(i_up=flat(1e-15), i_dn=flat(1e-15))
    sources = quiet_sources(ring={"f": [1e3, 1e9], "L_dbc": [-120.0, -120.0]})
    result = integrated_jitter(params, 8, 7, 0.95, sources)
    assert result["ring"] == pytest.approx(1.99, abs=0.005)
    assert result["total"] == pytest.approx(result["ring"], rel=1e-6)

    # a ring falling at 20 dB a decade is mostly tracked out below f_BW
    sources = quiet_sources(ring={"f": [1e6, 1e7], "L_dbc": [-90.0, -110.0]})
    free = integrated_jitter(params, 8, 7, 0.95, sources)["ring"]
    tracked = integrated_jitter(parameters(), 8, 7, 0.95, sources)["ring"]
    assert tracked < 0.5 * free


def test_control_voltage_noise_known_answer():
    # white sv at vctrl with no loop gain: S_phi = sv (K/f)^2 |H_vi|^2
    params = parameters(i_up=flat(1e-15), i_dn=flat(1e-15))
    sources = quiet_sources(vi={"f": [1e4, 1e7], "sv": [1e-16, 1e-16]})
    result = integrated_jitter(params, 8, 7, 0.95, sources)

    def spectrum(f):
        return 1e-16 * (1.47e9 / f) ** 2 / (1 + (f / 30e6) ** 2)

    area = quad(spectrum, 1e4, 5e7, limit=200, points=[1e5, 1e6, 1e7])[0]
    expected = math.sqrt(area) / (2 * math.pi * 800e6) * 1e12
    assert result["vi"] == pytest.approx(expected, rel=1e-3)
    assert result["r1"] == 0.0


def test_pump_noise_through_filter():
    params = parameters(i_up=flat(1e-15), i_dn=flat(1e-15))
    sources = quiet_sources(cp={"f": [1e4, 5e7], "si": [1e-22, 1e-22]})
    result = integrated_jitter(params, 8, 7, 0.95, sources)

    r1, c1, c2 = params.r1, params.c1, params.c2
    series = c1 * c2 / (c1 + c2)

    def spectrum(f):
        omega = 2 * math.pi * f
        impedance = (1 + (omega * r1 * c1) ** 2) / (
            (omega * (c1 + c2)) ** 2 * (1 + (omega * r1 * series) ** 2))
        return (1e-22 * 190e-12 * 100e6 * impedance * (1.47e9 / f) ** 2
                / (1 + (f / 30e6) ** 2))

    area = quad(spectrum, 1e4, 5e7, limit=200, points=[1e5, 1e6, 1e7])[0]
    expected = math.sqrt(area) / (2 * math.pi * 800e6) * 1e12
    assert result["cp"] == pytest.approx(expected, rel=1e-3)


def test_reference_path_through_a_wide_loop():
    # a second-order loop far wider than 50 MHz passes the reference path at |H| = N
    params = parameters(c2=0.0, i_up=flat(1.0), i_dn=flat(1.0))
    sources = quiet_sources(reference_path={"jitter_s": 1e-12}, buffers={"jitter_s": 0.5e-12})
    result = integrated_jitter(params, 8, 7, 0.95, sources, converter=False, delay=False)
    assert result["reference_path"] == pytest.approx(math.sqrt((50e6 - 10e3) / 50e6), rel=1e-3)
    assert result["buffers"] == 0.5
    assert result["total"] == pytest.approx(math.hypot(result["reference_path"], 0.5), rel=1e-9)


def test_end_slopes_extend_spectra():
    params = parameters(i_up=flat(1e-15), i_dn=flat(1e-15))
    narrow = quiet_sources(ring={"f": [1e5, 1e6], "L_dbc": [-80.0, -100.0]})
    wide = quiet_sources(ring={"f": [1e3, 1e9], "L_dbc": [-40.0, -160.0]})
    first = integrated_jitter(params, 8, 7, 0.95, narrow)["ring"]
    second = integrated_jitter(params, 8, 7, 0.95, wide)["ring"]
    assert first == pytest.approx(second, rel=1e-6)


@pytest.mark.parametrize("change", [
    {"ring": None},
    {"vi": {"f": [1e4, 1e7]}},
    {"cp": {"f": [1e4, 1e7], "si": [1e-22, "loud"]}},
    {"r1": {"f": [1e7, 1e4], "sv": [1e-16, 1e-16]}},
    {"buffers": {"jitter_s": float("nan")}},
    {"extra": {"jitter_s": 1e-12}},
])
def test_bad_sources_fail(change):
    sources = quiet_sources()
    for name, value in change.items():
        if value is None:
            del sources[name]
        else:
            sources[name] = value
    with pytest.raises(ParameterError):
        integrated_jitter(parameters(), 8, 7, 0.95, sources)


def test_linear_step_response():
    params = parameters(c2=0.0, r1=8e3, i_up=flat(8.7e-6), i_dn=flat(8.7e-6))
    times = np.linspace(0, 2e-6, 4001)
    response = frequency_step_response(params, 8, 7, 0.95, times, converter=False, delay=False)

    # second order with a zero: y = 1 - exp(-zeta wn t)(cos wd t - zeta wn/wd sin wd t)
    omega_n = math.sqrt(8.7e-6 * 1.47e9 / (8 * params.c1))
    zeta = params.r1 / 2 * math.sqrt(8.7e-6 * params.c1 * 1.47e9 / 8)
    assert zeta < 1
    damped = omega_n * math.sqrt(1 - zeta ** 2)
    expected = 1 - np.exp(-zeta * omega_n * times) * (
        np.cos(damped * times) - zeta * omega_n / damped * np.sin(damped * times))
    assert response == pytest.approx(expected, abs=1e-6)


def test_stepped_view_follows_the_linear_loop():
    """The time-stepped loop's frequency step against the phase domain's."""
    params = parameters()
    loop = TimeSteppedLoop(params, 7, 8, vctrl=0.95)
    for k in range(1, 21):
        loop.advance(k * 10e-9, [k * 10e-9], 7, 8)
    start, ratio, divided = loop.t, 1.001, []
    for k in range(1, 61):
        edge = start + k * 10e-9 / ratio
        divided += loop.advance(edge, [edge], 7, 8)

    # output frequency per divided period
    edges = np.array(divided)
    middle = (edges[1:] + edges[:-1]) / 2 - start
    stepped = (8 / np.diff(edges) / 800e6 - 1) / (ratio - 1)

    times = np.linspace(0, 600e-9, 6001)
    undelayed = frequency_step_response(params, 8, 7, 0.95, times, delay=False)
    delayed = frequency_step_response(params, 8, 7, 0.95, times)
    assert np.max(stepped) == pytest.approx(np.max(undelayed), abs=0.01)
    assert middle[np.argmax(stepped)] == pytest.approx(times[np.argmax(undelayed)], abs=10e-9)
    assert np.interp(middle, times, undelayed) == pytest.approx(stepped, abs=0.02)

    # the half-period delay is the pessimistic side
    assert np.max(delayed) > np.max(stepped) + 0.03


def test_phase_margin_counts_each_lag_once():
    params = parameters()
    figures = loop_figures(params, 8, 7, 0.95)
    omega = 2 * math.pi * figures["bandwidth_hz"]
    series = params.c1 * params.c2 / (params.c1 + params.c2)
    expected = math.degrees(math.atan(omega * params.r1 * params.c1)
                            - math.atan(omega * params.r1 * series)
                            - math.atan(omega / (2 * math.pi * 30e6))
                            - omega * 5e-9)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1e-6)

    # |L| is one there
    gain = 8.7e-6 * 1.47e9 / 8 * math.hypot(1, omega * params.r1 * params.c1) / (
        omega ** 2 * (params.c1 + params.c2) * math.hypot(1, omega * params.r1 * series)
        * math.hypot(1, omega / (2 * math.pi * 30e6)))
    assert gain == pytest.approx(1, rel=1e-9)
