import shutil
from pathlib import Path

import numpy as np
import pytest

from essaline import spacing
from essaline.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
VDD = 1.8


def clock(t, delay, high=0.5, edge=50e-12):
    """A trapezoid clock of PERIOD whose rising edge crosses VDD/2 at delay + n PERIOD."""
    phase = np.mod(t - delay + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * PERIOD) / edge, 0, 1)
    return VDD * (rise - fall)


def phases(shifts=None, stop=14e-9, step=1e-12):
    t = np.arange(0, stop, step)
    shifts = shifts or {}
    return t, [clock(t, k * PERIOD / 8 + shifts.get(k, 0.0)) for k in range(8)]


def test_even_phases_give_no_error():
    t, v = phases()
    result = spacing.figures(t, v, VDD / 2)
    assert result["error_ps"] < 0.05
    assert result["freq_mhz"] == pytest.approx(800, abs=0.05)


def test_one_late_phase():
    t, v = phases({3: 10e-12})
    errors, period = spacing.spacing_errors(t, v, VDD / 2)
    assert errors[2] * 1e12 == pytest.approx(10, abs=0.05)
    assert errors[3] * 1e12 == pytest.approx(-10, abs=0.05)
    result = spacing.figures(t, v, VDD / 2)
    assert result["error_ps"] == pytest.approx(10, abs=0.05)
    assert result["rms_ps"] == pytest.approx(5, abs=0.05)


def test_wrap_from_last_phase_to_first():
    t, v = phases({7: 6e-12})
    errors, _ = spacing.spacing_errors(t, v, VDD / 2)
    assert errors[6] * 1e12 == pytest.approx(6, abs=0.05)
    assert errors[7] * 1e12 == pytest.approx(-6, abs=0.05)


@pytest.mark.parametrize("shifts", [{2: 9e-12, 5: -4e-12}, {2: -4e-12, 5: 9e-12}])
def test_worst_spacing_in_either_order(shifts):
    t, v = phases(shifts)
    assert spacing.figures(t, v, VDD / 2)["error_ps"] == pytest.approx(9, abs=0.05)


def test_swapped_phases_are_not_reordered():
    t, v = phases()
    v[1], v[2] = v[2], v[1]
    assert spacing.figures(t, v, VDD / 2)["error_ps"] > 100


def test_duty_range():
    t, v = phases()
    v[4] = clock(t, 4 * PERIOD / 8, high=0.4)
    low, high = spacing.duty_range(t, v, VDD / 2)
    assert low == pytest.approx(40, abs=0.2)
    assert high == pytest.approx(50, abs=0.2)


def test_power_from_supply_currents():
    t = np.linspace(0, 10e-9, 101)
    currents = {"i(vdd)": np.full_like(t, -1e-3), "i(vlane)": np.full_like(t, -0.5e-3)}
    assert spacing.clock_power_mw(t, currents, VDD, 1e-9, 9e-9) == pytest.approx(2.7)
    with pytest.raises(MeasureError):
        spacing.clock_power_mw(t, {"i(vdd)": np.full_like(t, 1e-3)}, VDD, 1e-9, 9e-9)


def test_seven_phases_fail():
    t, v = phases()
    with pytest.raises(MeasureError):
        spacing.figures(t, v[:7], VDD / 2)


def test_short_record_fails():
    t, v = phases(stop=7e-9)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2)


def test_garbled_samples_fail():
    t, v = phases()
    v[5][100] = np.nan
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2)


def test_stopped_phase_fails():
    t, v = phases()
    v[6] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2)


def test_record_without_a_phase_fails():
    t, v = phases()
    record = {"time": t, "i(vdd)": -np.ones_like(t), "i(vlane)": -np.ones_like(t)}
    record.update({f"v(ph{k})": v[k] for k in range(7)})
    with pytest.raises(MeasureError):
        spacing.record_figures(record, VDD)


def test_main_fails_on_missing_and_garbled_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert spacing.main() == 1
    shutil.copy(CASES / "garbled_header_raw.txt", tmp_path / spacing.RECORD)
    assert spacing.main() == 1
    assert "error_ps" not in capsys.readouterr().out


def test_deck_writes_what_the_post_reads():
    text = (Path(__file__).resolve().parent.parent / "benches" / "spacing.sp").read_text()
    write = next(line for line in text.splitlines() if line.startswith("write "))
    assert write.split()[1] == spacing.RECORD
    for name in [f"v(ph{k})" for k in range(8)] + ["i(vdd)", "i(vlane)"]:
        assert name in write.split()
    assert " vco\n" in text and "vvco vddvco" in text
