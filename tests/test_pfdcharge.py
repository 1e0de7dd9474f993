import numpy as np
import pytest

from essaline import pfdcharge
from essaline.measure import MeasureError

PERIOD = 10e-9


def square(t, period, delay, vdd=1.8, edge=50e-12):
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(t >= delay, vdd * (rising - falling), 0.0)


# ideal detector

def test_half_rate_fb_holds_up_for_ten_and_a_half_of_twenty_ns():
    # ref at 0, 10, 20 ... and fb at 0.5, 20.5 ...: up from 10 to 20.5 in every 20 ns
    ref = np.arange(0, 200e-9, PERIOD)
    fb = np.arange(0.5e-9, 200e-9, 2 * PERIOD)
    up, dn = pfdcharge.ideal_times(ref, fb, 40e-9, 160e-9)
    assert up == pytest.approx(6 * 10.5e-9)
    assert dn == 0


def test_swapped_inputs_give_dn_for_the_same_time():
    ref = np.arange(0, 200e-9, PERIOD)
    fb = np.arange(0.5e-9, 200e-9, 2 * PERIOD)
    up, dn = pfdcharge.ideal_times(fb, ref, 40e-9, 160e-9)
    assert up == 0
    assert dn == pytest.approx(6 * 10.5e-9)


def test_equal_clocks_with_a_lag_give_the_lag_each_period():
    ref = np.arange(0, 100e-9, PERIOD)
    fb = ref + 1e-9
    up, dn = pfdcharge.ideal_times(ref, fb, 20e-9, 80e-9)
    assert up == pytest.approx(6e-9)
    assert dn == 0


def test_coincident_edges_cancel():
    ref = np.arange(0, 100e-9, PERIOD)
    up, dn = pfdcharge.ideal_times(ref, ref.copy(), 20e-9, 80e-9)
    assert up == 0 and dn == 0


def test_edges_before_the_window_set_the_starting_state():
    ref = np.array([1e-9, 11e-9])
    fb = np.array([30e-9])
    up, dn = pfdcharge.ideal_times(ref, fb, 20e-9, 40e-9)
    assert up == pytest.approx(10e-9)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], []), ([2e-9, 1e-9], [3e-9]),
                                     ([1e-9, np.nan], [3e-9]), (["a"], [3e-9])])
def test_bad_edges_fail(ref, fb):
    with pytest.raises(MeasureError):
        pfdcharge.ideal_times(ref, fb, 0, 10e-9)


def test_empty_window_fails():
    with pytest.raises(MeasureError):
        pfdcharge.ideal_times([1e-9], [2e-9], 5e-9, 5e-9)


# charge share

def lagging_case(share, lag=2e-9, current=10e-6):
    """ref and a lagging fb with a pump current that delivers `share` of the ideal charge."""
    t = np.arange(0, 100e-9, 5e-12)
    ref = square(t, PERIOD, 1e-9)
    fb = square(t, PERIOD, 1e-9 + lag)
    phase = np.mod(t - 1e-9, PERIOD)
    pump = np.where((t >= 1e-9) & (phase < lag), share * current, 0.0)
    return t, ref, fb, pump


def test_full_charge_reads_one_hundred_percent():
    t, ref, fb, pump = lagging_case(1.0)
    figures = pfdcharge.charge_share(t, ref, fb, pump, 10e-6, 10e-6, 0.9, 20e-9, 80e-9)
    assert figures["charge_pct"] == pytest.approx(100, abs=1)
    assert figures["ideal_up_pct"] == pytest.approx(20, abs=0.2)
    assert figures["ideal_pc"] == pytest.approx(10e-6 * 12e-9 * 1e12, rel=0.01)


def test_half_charge_reads_fifty_percent():
    t, ref, fb, pump = lagging_case(0.5)
    figures = pfdcharge.charge_share(t, ref, fb, pump, 10e-6, 10e-6, 0.9, 20e-9, 80e-9)
    assert figures["charge_pct"] == pytest.approx(50, abs=1)


def test_wrong_way_charge_is_negative():
    t, ref, fb, pump = lagging_case(1.0)
    figures = pfdcharge.charge_share(t, ref, fb, -pump, 10e-6, 10e-6, 0.9, 20e-9, 80e-9)
    assert figures["charge_pct"] == pytest.approx(-100, abs=1)


def test_swapped_clocks_ask_for_dn():
    t, ref, fb, pump = lagging_case(1.0)
    figures = pfdcharge.charge_share(t, fb, ref, -pump, 10e-6, 10e-6, 0.9, 20e-9, 80e-9)
    assert figures["ideal_dn_pct"] == pytest.approx(20, abs=0.2)
    assert figures["ideal_up_pct"] == 0
    assert figures["charge_pct"] == pytest.approx(100, abs=1)


def test_ideal_uses_the_given_currents():
    t, ref, fb, pump = lagging_case(1.0)
    figures = pfdcharge.charge_share(t, ref, fb, pump, 20e-6, 10e-6, 0.9, 20e-9, 80e-9)
    assert figures["charge_pct"] == pytest.approx(50, abs=1)


def test_no_ideal_charge_fails():
    t, ref, _, pump = lagging_case(1.0)
    with pytest.raises(MeasureError):
        pfdcharge.charge_share(t, ref, ref, pump, 10e-6, 10e-6, 0.9, 20e-9, 80e-9)


@pytest.mark.parametrize("up, dn", [(0, 10e-6), (10e-6, -1e-6), ("x", 10e-6)])
def test_bad_currents_fail(up, dn):
    t, ref, fb, pump = lagging_case(1.0)
    with pytest.raises(MeasureError):
        pfdcharge.charge_share(t, ref, fb, pump, up, dn, 0.9, 20e-9, 80e-9)


def test_short_pump_record_fails():
    t, ref, fb, pump = lagging_case(1.0)
    with pytest.raises(MeasureError):
        pfdcharge.charge_share(t, ref, fb, pump[:-10], 10e-6, 10e-6, 0.9, 20e-9, 80e-9)


def test_window_outside_the_record_fails():
    t, ref, fb, pump = lagging_case(1.0)
    with pytest.raises(MeasureError):
        pfdcharge.charge_share(t, ref, fb, pump, 10e-6, 10e-6, 0.9, 20e-9, 200e-9)


# run figures and worst phase

def record(direction):
    t, ref, fb, pump = lagging_case(1.0)
    if direction < 0:
        ref, fb, pump = fb, ref, -pump
    static_up = np.full_like(t, -10e-6)
    static_dn = np.full_like(t, 10e-6)
    up = np.where(pump > 0, 1.8, 0.0)
    dn = np.where(pump < 0, 1.8, 0.0)
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "i(vq)": pump, "i(vau)": static_up,
            "i(vad)": static_dn, "v(up)": up, "v(dn)": dn}


def test_run_figures_read_the_static_pump_currents(monkeypatch):
    monkeypatch.setattr(pfdcharge, "START", 20e-9)
    monkeypatch.setattr(pfdcharge, "STOP", 80e-9)
    figures = pfdcharge.run_figures(record(1), 1.8, 1)
    assert figures["charge_pct"] == pytest.approx(100, abs=1)
    assert figures["up_pct"] == pytest.approx(20, abs=0.5)
    assert figures["dn_pct"] == 0


def test_run_with_the_wrong_direction_fails(monkeypatch):
    monkeypatch.setattr(pfdcharge, "START", 20e-9)
    monkeypatch.setattr(pfdcharge, "STOP", 80e-9)
    with pytest.raises(MeasureError):
        pfdcharge.run_figures(record(1), 1.8, -1)


def test_run_missing_a_vector_fails(monkeypatch):
    monkeypatch.setattr(pfdcharge, "START", 20e-9)
    monkeypatch.setattr(pfdcharge, "STOP", 80e-9)
    partial = record(1)
    del partial["i(vq)"]
    with pytest.raises(MeasureError):
        pfdcharge.run_figures(partial, 1.8, 1)


@pytest.mark.parametrize("shares", [[91.0, 87.5], [87.5, 91.0]])
def test_worst_share_in_either_order(shares):
    assert pfdcharge.worst_share(shares) == 87.5


def test_worst_share_keeps_a_wrong_way_phase():
    assert pfdcharge.worst_share([95.0, -20.0]) == -20.0


def test_worst_share_of_nothing_fails():
    with pytest.raises(MeasureError):
        pfdcharge.worst_share([])


def test_main_fails_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pfdcharge.main() == 1
    assert "failed" in capsys.readouterr().err


def test_main_fails_without_a_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pfdcharge.main() == 1
