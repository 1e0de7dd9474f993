import numpy as np
import pytest

from essaline import laneload
from essaline.measure import MeasureError

VDD = 1.8
PERIOD = 1.25e-9
EDGE = 100e-12
STEP = 1e-12


def clock(stop=10e-9):
    t = np.arange(0, stop, STEP)
    phase = (t - 0.5e-9) % PERIOD
    v = np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    v[t < 0.5e-9] = 0
    return t, VDD * v


def pin_current(t, v, capacitance, late_charge=0.0, delay=250e-12):
    """C dv/dt, plus late_charge drawn in a 50 ps pulse delay after each rising edge."""
    current = capacitance * np.gradient(v, t)
    if late_charge:
        rises = laneload.rising_edges(t, v, VDD / 2)
        for edge in rises:
            inside = (t >= edge + delay) & (t < edge + delay + 50e-12)
            current[inside] += late_charge / 50e-12
    return current


def record(loads):
    t, v = clock()
    result = {"time": t}
    for name, (capacitance, late) in loads.items():
        result[f"v(ck_{name})"] = v
        result[f"i(vsense_{name})"] = pin_current(t, v, capacitance, late)
    return result


def test_edge_charges_known_answer_counts_late_charge_with_its_edge():
    t, v = clock()
    rise, fall = laneload.edge_charges(t, v, pin_current(t, v, 3e-15, 0.4e-15), VDD / 2)
    assert rise == pytest.approx(3e-15 * VDD + 0.4e-15, rel=2e-3)
    assert fall == pytest.approx(-3e-15 * VDD, rel=2e-3)


def test_mismatch_sign_and_size():
    assert laneload.mismatch_pct(5.0, 5.2) == pytest.approx(-3.846, abs=1e-3)
    assert laneload.mismatch_pct(-5.2, -5.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        laneload.mismatch_pct(5.0, 0.0)


@pytest.mark.parametrize("worst_state", ["dlow", "dhigh"])
def test_worst_takes_largest_magnitude_of_either_state(worst_state):
    other = "dhigh" if worst_state == "dlow" else "dlow"
    sampler, load = laneload.PINS[worst_state]
    loads = {sampler: (3e-15, 0.0), load: (3e-15 * 0.94, 0.0)}
    sampler, load = laneload.PINS[other]
    loads |= {sampler: (3e-15, 0.0), load: (3e-15 * 1.02, 0.0)}
    figures = laneload.record_figures(record(loads), VDD)
    assert figures[f"rise_{worst_state}_pct"] == pytest.approx(-6.0, abs=0.05)
    assert figures[f"rise_{other}_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["worst_pct"] == pytest.approx(6.0, abs=0.05)
    assert figures[f"rise_sampler_{other}_fc"] == pytest.approx(3 * VDD, rel=2e-3)


def test_rising_and_falling_mismatch_kept_apart():
    loads = {"sl": (3e-15, 0.3e-15), "ll": (3e-15, 0.0), "sh": (3e-15, 0.0), "lh": (3e-15, 0.0)}
    figures = laneload.record_figures(record(loads), VDD)
    assert figures["rise_dlow_pct"] == pytest.approx(100 * (5.4 / 5.7 - 1), abs=0.05)
    assert figures["fall_dlow_pct"] == pytest.approx(0.0, abs=0.05)


def test_missing_vector_fails():
    loads = {"sl": (3e-15, 0.0), "ll": (3e-15, 0.0), "sh": (3e-15, 0.0)}
    with pytest.raises(MeasureError, match="lacks"):
        laneload.record_figures(record(loads), VDD)


def test_garbled_waveform_fails():
    t, v = clock()
    current = pin_current(t, v, 3e-15)
    current[500] = np.nan
    with pytest.raises(MeasureError):
        laneload.edge_charges(t, v, current, VDD / 2)
    with pytest.raises(MeasureError):
        laneload.edge_charges(t, v[:-1], current, VDD / 2)


def test_short_record_fails():
    t, v = clock(stop=4e-9)
    with pytest.raises(MeasureError, match="needed"):
        laneload.edge_charges(t, v, pin_current(t, v, 3e-15), VDD / 2)


def test_reversed_current_fails():
    t, v = clock()
    with pytest.raises(MeasureError, match="reversed"):
        laneload.edge_charges(t, v, -pin_current(t, v, 3e-15), VDD / 2)


def test_main_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert laneload.main() != 0
    assert "= " not in capsys.readouterr().out
