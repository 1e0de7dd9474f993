from pathlib import Path

import numpy as np
import pytest

from essaline import lockbench
from essaline.lockbench import BenchError

PERIOD = 10e-9
TOP = Path(__file__).resolve().parent.parent / "cells" / "essaline.sp"


def square(t, period, delay, vdd=1.8, edge=50e-12):
    """Clock with linear edges, rising at delay + k period."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def grid(stop, step=5e-12):
    return np.arange(0, stop, step)


# oscillator gain from the fit table

def test_kcco_picks_the_segment_around_vctrl():
    table = {"vctrl": np.array([0.8, 0.9, 1.0]), "f": np.array([600e6, 700e6, 850e6])}
    assert lockbench.kcco_at(table, 0.95) == pytest.approx(1.5e9)
    assert lockbench.kcco_at(table, 0.85) == pytest.approx(1.0e9)


def test_kcco_beyond_the_table_uses_the_end_segment():
    table = {"vctrl": np.array([0.8, 0.9, 1.0]), "f": np.array([600e6, 700e6, 850e6])}
    assert lockbench.kcco_at(table, 1.3) == pytest.approx(1.5e9)
    assert lockbench.kcco_at(table, 0.5) == pytest.approx(1.0e9)


def test_extension_follows_the_end_slopes_and_never_goes_negative():
    table = {"vring": np.array([1.0, 1.1, 1.2]), "iring": np.array([5e-4, 7e-4, 8e-4]),
             "f": np.array([5e8, 7e8, 8e8])}
    vring, current, frequency = lockbench.extended(table)
    assert vring == pytest.approx([0.7, 1.0, 1.1, 1.2, 1.5])
    assert current[0] == 0.0
    assert current[-1] == pytest.approx(8e-4 + 3 * 1e-4)
    assert frequency[-1] == pytest.approx(8e8 + 3 * 1e8)
    assert frequency[0] == 0.0


# buffer delays

def test_crossing_delay_of_a_known_buffer():
    t = grid(60e-9)
    source = square(t, PERIOD, 1e-9)
    buffered = square(t, PERIOD, 1e-9 + 120e-12)
    assert lockbench.crossing_delay(t, source, buffered, 0.9) == pytest.approx(120e-12, abs=1e-12)


def test_crossing_delay_swapped_reads_the_rest_of_the_period():
    t = grid(60e-9)
    source = square(t, PERIOD, 1e-9)
    buffered = square(t, PERIOD, 1e-9 + 120e-12)
    assert lockbench.crossing_delay(t, buffered, source, 0.9) == pytest.approx(PERIOD - 120e-12, abs=1e-12)


def test_crossing_delay_without_buffered_edges_fails():
    t = grid(30e-9)
    with pytest.raises(BenchError):
        lockbench.crossing_delay(t, square(t, PERIOD, 1e-9), np.zeros_like(t), 0.9)


# reference line-up

def test_reference_delay_leads_the_next_fb_edge():
    fb_edges = np.array([5e-9, 15e-9, 25e-9])
    assert lockbench.reference_delay(fb_edges, 12e-9, 2e-9) == pytest.approx(3e-9)


def test_reference_delay_without_a_later_fb_edge_fails():
    with pytest.raises(BenchError):
        lockbench.reference_delay(np.array([5e-9]), 12e-9, 2e-9)


# count and correction sign of the transistor run

def run(lag, slope, stop=125e-9, missing=None):
    t = grid(stop)
    ref = square(t, PERIOD, 3e-9)
    fb = square(t, PERIOD, 3e-9 + lag)
    if missing is not None:
        gap = (t > missing) & (t < missing + PERIOD)
        fb[gap] = 0.0
    integral = 0.9 + slope * t
    return t, ref, fb, integral


def test_lagging_fb_with_rising_integral_is_the_right_sign():
    checked = lockbench.correction(*run(50e-12, +1e3), 0.9, 10)
    assert checked["right_count"] == 1 and checked["fb_count"] == 10
    assert checked["right_sign"] == 1
    assert checked["transistor_phase_error_ps"] == pytest.approx(50, abs=1)
    assert checked["correction_mv"] == pytest.approx(0.1, rel=1e-3)


def test_lagging_fb_with_falling_integral_is_the_wrong_sign():
    assert lockbench.correction(*run(50e-12, -1e3), 0.9, 10)["right_sign"] == 0


def test_leading_fb_wants_a_falling_integral():
    assert lockbench.correction(*run(-50e-12, -1e3), 0.9, 10)["right_sign"] == 1
    assert lockbench.correction(*run(-50e-12, +1e3), 0.9, 10)["right_sign"] == 0


def test_a_missing_divided_edge_is_the_wrong_count():
    checked = lockbench.correction(*run(50e-12, 1e3, missing=40e-9), 0.9, 10)
    assert checked["fb_count"] == 9
    assert checked["right_count"] == 0


def test_too_few_reference_cycles_fail():
    with pytest.raises(BenchError):
        lockbench.correction(*run(50e-12, 1e3, stop=60e-9), 0.9, 10)


# the fit sees the top level's wire loads

def test_top_wire_loads_are_read_from_the_top():
    assert lockbench.top_wire_loads(TOP) == "cw_vring vring 0 10f"
    lines = lockbench.top_wire_loads(TOP, ("vring", "refi", "p3")).splitlines()
    assert lines == ["cw_refi refi 0 5f", "cw_vring vring 0 10f", "cw_p3 p3 0 5f"]


def test_a_top_missing_a_wire_load_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP.read_text().replace("cw_vring vring vss 10f\n", ""))
    with pytest.raises(BenchError):
        lockbench.top_wire_loads(top)


# log parsing

def test_cpu_seconds_read_from_the_log():
    log = "Total analysis time (seconds) = 12.5\nAccepted timepoints = 3400\n"
    assert lockbench.cpu_seconds(log) == (12.5, 3400)


def test_cpu_seconds_missing_from_the_log_fails():
    with pytest.raises(BenchError):
        lockbench.cpu_seconds("Accepted timepoints = 3400\n")


def test_start_skips_the_cycles_before_it():
    t, ref, fb, integral = run(50e-12, 1e3, stop=135e-9)
    checked = lockbench.correction(t, ref, fb, integral, 0.9, 10, start=8e-9)
    assert checked["window"][0] == pytest.approx(13.025e-9, abs=2e-12)
    assert checked["fb_count"] == 10
