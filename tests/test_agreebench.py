import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from essaline import agreebench, measure, rawfile
from essaline.model import LoopParameters
from essaline.spice import BenchError

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 10e-9
VDD = 1.8


def parameters(**changes):
    return dataclasses.replace(LoopParameters.from_json(CASES / "loop_tt.json"), **changes)


def clock(t, edges):
    """Clock whose rising edges cross VDD/2 at edges, 100 ps edges, 5 ns high."""
    corners = np.column_stack((edges - 50e-12, edges + 50e-12, edges + 4.95e-9, edges + 5.05e-9)).ravel()
    return np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], len(edges)))


# what the model's fit runs

def line_tuning(calls):
    def tuning(corner, bands, vctrls):
        calls.append((bands[0], tuple(vctrls)))
        return {bands[0]: {"f": np.array([400e6 + 1.0e9 * (v - 0.7) + 50e6 * bands[0] for v in vctrls])}}
    return tuning


def test_band_comes_from_the_search_codes_alone(monkeypatch):
    calls = []
    monkeypatch.setattr(agreebench.loopfit, "tuning", line_tuning(calls))
    band, at_preset = agreebench.settled_band(None, 1.0)
    # 700 MHz + 50 MHz a band at the preset: 4 and 3 count over 32 divided edges, 2 does not
    assert band == 2
    assert at_preset == pytest.approx(800e6)
    assert [call[0] for call in calls] == [4, 2, 3]
    assert all(call[1] == (1.0,) for call in calls)


def test_step_grid_brackets_the_lock_point(monkeypatch):
    monkeypatch.setattr(agreebench.loopfit, "tuning", line_tuning([]))
    grid = agreebench.step_grid(None, 0, 0.9, 600e6)
    assert grid == pytest.approx([1.06, 1.10, 1.14])
    # above the target the estimate runs to the window's bottom end (400 MHz at 0.7 V)
    falling = agreebench.step_grid(None, 0, 0.9, 1.0e9)
    assert falling == pytest.approx([0.9 - 0.2 / 3 - 0.04, 0.9 - 0.2 / 3, 0.9 - 0.2 / 3 + 0.04])


def test_step_grid_refuses_a_band_out_of_reach(monkeypatch):
    monkeypatch.setattr(agreebench.loopfit, "tuning",
                        lambda corner, bands, vctrls: {bands[0]: {"f": np.array([500e6] * len(vctrls))}})
    with pytest.raises(BenchError):
        agreebench.step_grid(None, 7, 0.9, 450e6)


# reference edges and the step

def test_reference_edges_step_after_the_cycles_in_lock():
    edges, step = agreebench.reference_edges(50e-9, 100e-9)
    periods = np.diff(edges)
    assert step == pytest.approx(50e-9 + agreebench.LOCK_CYCLES * PERIOD)
    assert periods[:agreebench.LOCK_CYCLES] == pytest.approx(PERIOD)
    assert periods[agreebench.LOCK_CYCLES:] == pytest.approx(1 / 101e6)
    assert edges[-1] - step <= 100e-9
    assert agreebench.STEP_HZ == pytest.approx(8e6)


def run_edges(lineup, copied):
    """ref copying fb before lineup, then lined up, then the step; fb edges 2 ps late throughout."""
    lined, step = agreebench.reference_edges(lineup, 60e-9)
    ref = np.concatenate((copied, lined))
    t = np.linspace(0, ref[-1] + 8e-9, 400001)
    return t, clock(t, ref), clock(t, ref + 2e-12), lined, step


def test_step_edges_skip_the_copied_edges():
    copied = np.array([12e-9, 22e-9, 32e-9, 42e-9])
    t, ref, fb, lined, step = run_edges(51e-9, copied)
    ref_edges, found, fb_edges = agreebench.step_edges(t, ref, fb, VDD / 2, 51e-9)
    assert found == pytest.approx(step, abs=1e-13)
    assert ref_edges[0] == pytest.approx(lined[0], abs=1e-13)
    assert len(fb_edges) == len(copied) + len(lined)


def test_step_edges_need_the_step_where_it_belongs():
    t = np.linspace(0, 200e-9, 200001)
    steady = 51e-9 + PERIOD * np.arange(12)
    with pytest.raises(BenchError):
        agreebench.step_edges(t, clock(t, steady), clock(t, steady), VDD / 2, 51e-9)
    t, ref, fb, lined, step = run_edges(51e-9, np.array([]))
    with pytest.raises(BenchError):
        agreebench.step_edges(t, ref, fb, VDD / 2, 51e-9 + PERIOD)


# the model in its own lock

def test_model_lag_follows_the_weaker_source():
    assert agreebench.model_lag(parameters(), 0.95) == pytest.approx(0.0)
    weak_up = parameters(i_up=[4.5e-06, 7.83e-06, 1.17e-05])
    assert agreebench.model_lag(weak_up, 0.95) == pytest.approx(1.9e-10 * (8.7 / 7.83 - 1), rel=1e-6)
    weak_dn = parameters(i_dn=[4.5e-06, 7.83e-06, 1.17e-05])
    assert agreebench.model_lag(weak_dn, 0.95) < 0


def test_model_starts_in_its_own_lock():
    params = parameters(i_up=[4.5e-06, 7.83e-06, 1.17e-05])
    edges, step = agreebench.reference_edges(50e-9, 0.0)
    fb = agreebench.model_edges(params, 7, 0.95, edges, edges[-1] + 1e-9)
    lag = agreebench.model_lag(params, 0.95)
    assert measure.matched_frequency(edges, fb, 8) == pytest.approx(800e6, rel=1e-6)
    assert measure.nearest_delays(edges, fb) == pytest.approx(lag, abs=0.1e-12)


def test_model_follows_the_step_up():
    edges, step = agreebench.reference_edges(50e-9, 400e-9)
    fb = agreebench.model_edges(parameters(), 7, 0.95, edges, edges[-1] + 1e-9)
    ends, frequency = measure.divided_frequencies(fb, 8)
    assert frequency[ends < step + 1e-9] == pytest.approx(800e6, rel=1e-6)
    assert np.max(frequency) > 806e6
    assert frequency[-1] == pytest.approx(808e6, rel=2e-3)
    assert 0 < agreebench.model_peak(parameters(), 7, 0.95) < 400e-9


# decks

class Corner:
    def __init__(self, folder):
        self.folder = folder
        self.decks = {}

    def run(self, name, body):
        self.decks[name] = body
        return ("balance = 2e-12\ntrim = 1e-12\nlead = 3e-12\nlineup = 5.1e-08\n"
                "Total analysis time (seconds) = 12.5\nAccepted timepoints = 1000\n")


def deck_defaults(name):
    text = (BENCHES / f"{name}.sp").read_text()
    names = set()
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(re.findall(r"(\w+)=", line))
    return names


def check_parameters(body, deck, expected):
    """The bench gives every parameter the deck uses, after the deck, so that its values stand."""
    given = set(re.findall(r"^\.param (\w+)=", body, re.MULTILINE))
    assert given == expected
    text = (BENCHES / f"{deck}.sp").read_text()
    for name in given:
        assert re.search(rf"\b{name}\b", text), name
    assert not given & deck_defaults(deck)
    assert body.index(".param") > body.index(f".include {BENCHES / deck}.sp")


def test_step_run_gives_the_deck_its_parameters(tmp_path):
    corner = Corner(tmp_path)
    with pytest.raises(rawfile.RawFileError):
        agreebench.step_run(corner, 5, 0.9, 8e-5, 300e-9, {})
    body = corner.decks["agree_step"]
    check_parameters(body, "agree_step", {"band", "divide", "vc", "hold", "settle_edge", "balance_gain", "trim_cycles",
                                          "lock_cycles", "period", "step_period", "record"})
    assert ".param band=5\n" in body and ".param vc=0.9\n" in body and ".param record=3e-07\n" in body


def test_tuning_run_gives_the_deck_its_parameters(tmp_path):
    corner = Corner(tmp_path)
    with pytest.raises(BenchError):
        agreebench.transistor_lock_point(corner, 5, 0.9, {})
    body = corner.decks["agree_tuning"]
    check_parameters(body, "agree_tuning", {"band", "low", "high", "dwell"})
    assert ".param low=0.89\n" in body and ".param high=0.91\n" in body


def test_decks_are_plain_and_record_what_the_bench_reads():
    step = (BENCHES / "agree_step.sp").read_text()
    assert "write agree_step.raw v(ref) v(fb) v(xpll.vctrl) v(xpll.xcontrol.xlpf.vz)" in step
    assert "venb enb 0 0" in step
    for name in ("balance", "trim", "lead", "lineup"):
        assert step.count(f'echo "{name} = $&{name}"') == 1
    tuning = (BENCHES / "agree_tuning.sp").read_text()
    assert "wrdata agree_tuning_low.txt v(p0) v(p4)" in tuning
    assert "wrdata agree_tuning_high.txt v(p0) v(p4)" in tuning
    for text in (step, tuning):
        assert "set num_threads=1" in text
        assert ".end\n" not in text


def test_bench_fails_without_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agreebench.main([]) == 1
    captured = capsys.readouterr()
    assert "agreement bench failed" in captured.err
    assert "step_error_pct" not in captured.out
