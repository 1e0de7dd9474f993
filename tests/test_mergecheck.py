import numpy as np
import pytest

from essaline.measure import MeasureError
from essaline.mergecheck import difference_pct, point


def ring(frequency, current, stop=30e-9):
    t = np.linspace(0, stop, 30001)
    p0 = 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t)
    p4 = 0.9 - 0.8 * np.sin(2 * np.pi * frequency * t)
    # supply current as ngspice gives it, negative when the source delivers
    supply = -current * (1 + 0.3 * np.sin(4 * np.pi * frequency * t))
    return t, p0, p4, supply


def test_known_frequency_and_current():
    f, i = point(*ring(800e6, 1.2e-3))
    assert f == pytest.approx(800e6, rel=1e-4)
    assert i == pytest.approx(1.2e-3, rel=1e-3)


def test_swapped_stage_outputs_keep_the_frequency_and_a_reversed_supply_fails_the_sign():
    t, p0, p4, supply = ring(600e6, 1e-3)
    f, _ = point(t, p4, p0, supply)
    assert f == pytest.approx(600e6, rel=1e-4)
    _, i = point(t, p0, p4, -supply)
    assert i == pytest.approx(-1e-3, rel=1e-3)


def test_difference_in_both_orders():
    assert difference_pct(100.0, 100.2) == pytest.approx(0.2)
    assert difference_pct(100.2, 100.0) == pytest.approx(0.1996, rel=1e-3)
    assert difference_pct(800e6, 400e6) == pytest.approx(50.0)


def test_short_or_garbled_records_fail():
    t, p0, p4, supply = ring(800e6, 1e-3, stop=12e-9)
    with pytest.raises(MeasureError):
        point(t, p0, p4, supply)
    t, p0, p4, supply = ring(800e6, 1e-3)
    with pytest.raises(MeasureError):
        point(t, p0, p4[:-1], supply)
    p0[100] = np.nan
    with pytest.raises(MeasureError):
        point(t, p0, p4, supply)
    with pytest.raises(MeasureError):
        difference_pct(0.0, 1.0)
