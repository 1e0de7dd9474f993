from pathlib import Path

import numpy as np
import pytest

from essaline import modelbench
from essaline.measure import MeasureError
from essaline.spice import BenchError


RING_PERIOD = 1.25e-9
STEP_AT = 12e-9


def ring_edges(stop=60e-9, period=RING_PERIOD, start=0.37e-9):
    return np.arange(start, stop, period)


def stepped_current(t, tau, before=10e-6, after=9e-6, ripple=20e-6):
    """A current that settles from before to after with one time constant, with the ring's ripple on it."""
    settled = np.where(t < STEP_AT, before, after + (before - after) * np.exp(-(t - STEP_AT) / tau))
    return settled + ripple * np.sin(2 * np.pi * (t - 0.37e-9) / RING_PERIOD)


T_STEP = np.arange(0, 60e-9, 2e-12)


# converter pole from the step

@pytest.mark.parametrize("tau", [2e-9, 5.3e-9, 10e-9])
def test_step_pole_recovers_a_known_time_constant(tau):
    pole = modelbench.step_pole(T_STEP, stepped_current(T_STEP, tau), ring_edges(), STEP_AT)
    assert pole == pytest.approx(1 / (2 * np.pi * tau), rel=0.03)


def test_step_pole_ignores_the_step_direction():
    up = stepped_current(T_STEP, 5e-9, before=9e-6, after=10e-6)
    pole = modelbench.step_pole(T_STEP, up, ring_edges(), STEP_AT)
    assert pole == pytest.approx(1 / (2 * np.pi * 5e-9), rel=0.03)


def test_step_pole_refuses_a_response_with_a_jump():
    # half the change at once and half through the pole is not one pole
    current = stepped_current(T_STEP, 5e-9)
    current[T_STEP >= STEP_AT] -= 0.5e-6
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, current, ring_edges(), STEP_AT)


def test_step_pole_refuses_a_short_record_or_no_step():
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, stepped_current(T_STEP, 30e-9), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, stepped_current(T_STEP, 5e-9, after=10e-6), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, stepped_current(T_STEP, 5e-9), ring_edges(), 1e-9)


def test_step_pole_refuses_garbled_input():
    current = stepped_current(T_STEP, 5e-9)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, current, ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP[:-1], stepped_current(T_STEP, 5e-9), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        modelbench.step_pole(T_STEP, stepped_current(T_STEP, 5e-9), ring_edges()[::-1], STEP_AT)


# vctrl load from the step's charge

def source_current(t, capacitance, step_v, edge=20e-12, ripple=2e-6):
    """A source's current (into its positive node) as it steps a capacitor, with kickback at the ring rate."""
    slope = np.where((t >= STEP_AT) & (t < STEP_AT + edge), step_v / edge, 0.0)
    return -capacitance * slope + ripple * np.sin(2 * np.pi * (t - 0.37e-9) / RING_PERIOD)


@pytest.mark.parametrize("step_v", [-0.02, 0.02])
def test_step_charge_gives_the_capacitance(step_v):
    found = modelbench.step_charge_capacitance(T_STEP, source_current(T_STEP, 250e-15, step_v),
                                               ring_edges(), STEP_AT, step_v)
    assert found == pytest.approx(250e-15, rel=0.03)


def test_step_charge_refuses_a_reversed_current():
    with pytest.raises(MeasureError):
        modelbench.step_charge_capacitance(T_STEP, -source_current(T_STEP, 250e-15, -0.02),
                                           ring_edges(), STEP_AT, -0.02)


def test_step_charge_refuses_a_zero_step_or_a_missing_cycle():
    current = source_current(T_STEP, 250e-15, -0.02)
    with pytest.raises(MeasureError):
        modelbench.step_charge_capacitance(T_STEP, current, ring_edges(), STEP_AT, 0.0)
    with pytest.raises(MeasureError):
        modelbench.step_charge_capacitance(T_STEP, current, ring_edges(stop=14e-9), STEP_AT, -0.02)


# which vco the netlist holds

class Netlist:
    def __init__(self, text):
        self.netlist = text


SCHEMATIC_VCO = """.subckt vi vctrl band2 band1 band0 iring ipump vdd vss
xm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=160 l=0.5
.ends
.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xvi vctrl band2 band1 band0 vring ipump vdd vss vi
xring vring p7 p6 p5 p4 p3 p2 p1 p0 vss ring
.ends
"""

EXTRACTED_VCO = """.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
X0 vpb vctrl xvi_vs xvi_vs sky130_fd_pr__nfet_01v8 w=5 l=0.5
X1 p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
C0 vring vss 12.3f
.ends
"""


def test_vco_view_is_read_from_the_netlist():
    assert modelbench.vco_extracted(Netlist(SCHEMATIC_VCO)) == 0
    assert modelbench.vco_extracted(Netlist(EXTRACTED_VCO)) == 1
    with pytest.raises(BenchError):
        modelbench.vco_extracted(Netlist(SCHEMATIC_VCO.replace("vco", "oscillator")))


# reset pulse

def pulses(t, starts, width, vdd=1.8, edge=40e-12):
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += vdd * (rise - fall)
    return v


T = np.arange(0, 42e-9, 5e-12)
STARTS = [2.3e-9, 12.3e-9, 22.3e-9, 32.3e-9]


def test_reset_pulse_of_known_widths():
    up = pulses(T, STARTS, 360e-12)
    dn = pulses(T, [s + 10e-12 for s in STARTS], 320e-12)
    width_up, width_dn = modelbench.reset_pulse(T, up, dn, 0.9, start=20e-9)
    assert width_up == pytest.approx(360e-12, abs=1e-12)
    assert width_dn == pytest.approx(320e-12, abs=1e-12)


def test_reset_pulse_of_an_inverted_signal_is_not_the_pulse():
    up = 1.8 - pulses(T, STARTS, 360e-12)
    widths = modelbench.pulse_widths(T, up, 0.9, start=5e-9)
    assert widths == pytest.approx(10e-9 - 360e-12, abs=1e-12)


def test_reset_pulse_needs_pulses():
    flat = np.zeros_like(T)
    with pytest.raises(MeasureError):
        modelbench.reset_pulse(T, flat, pulses(T, STARTS, 360e-12), 0.9, start=20e-9)
    with pytest.raises(MeasureError):
        modelbench.reset_pulse(T, pulses(T, STARTS, 360e-12)[:-3], flat, 0.9, start=20e-9)


# loop filter

def filter_response(f, r1, c1, c2):
    s = 2j * np.pi * f
    vz = 1 / (1 + s * r1 * c1)
    return s * c2 + s * c1 * vz, vz


def test_filter_values_of_a_known_network():
    f = np.logspace(4, 8, 41)
    current, vz = filter_response(f, 16e3, 20e-12, 0.8e-12)
    r1, c1, c2 = modelbench.filter_values(f, current, vz)
    assert r1 == pytest.approx(16e3, rel=1e-3)
    assert c1 == pytest.approx(20e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)


def test_filter_values_refuse_a_reversed_current_and_garbage():
    f = np.logspace(4, 8, 41)
    current, vz = filter_response(f, 16e3, 20e-12, 0.8e-12)
    with pytest.raises(MeasureError):
        modelbench.filter_values(f, -current, vz)
    with pytest.raises(MeasureError):
        modelbench.filter_values(f[:-1], current, vz)
    broken = current.copy()
    broken[5] = np.inf
    with pytest.raises(MeasureError):
        modelbench.filter_values(f, broken, vz)


# sweeps and worst cases

def test_slope_of_a_known_curve():
    x = np.linspace(0.65, 1.25, 121)
    assert modelbench.slope_at(x, 0.8 * x - 0.3, [0.7, 0.9]) == pytest.approx([0.8, 0.8])
    assert modelbench.slope_at(x, x * x, [1.0])[0] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        modelbench.slope_at(x, x, [1.3])


@pytest.mark.parametrize("values, worst", [
    ([3.2, 4.9], 4.9),
    ([4.9, 3.2], 4.9),
    ([2.5, 5.2], 2.5),
    ([5.2, 2.5], 2.5),
    ([4.0, 5.4, 3.1], 5.4),
])
def test_nearest_limit_in_either_order(values, worst):
    assert modelbench.nearest_limit(values, 3.0, 5.0) == worst


def test_nearest_limit_needs_values():
    with pytest.raises(MeasureError):
        modelbench.nearest_limit([], 3.0, 5.0)


# band search

def test_search_keeps_the_fastest_band_not_above_the_target():
    table = {band: 450e6 + 50e6 * band for band in range(8)}
    assert modelbench.searched_band(table.__getitem__, 8) == 7
    assert modelbench.searched_band(table.__getitem__, 6) == 3
    faster = {band: 480e6 + 50e6 * band for band in range(8)}
    assert modelbench.searched_band(faster.__getitem__, 8) == 6
    slow = {band: 200e6 for band in range(8)}
    assert modelbench.searched_band(slow.__getitem__, 8) == 7
    fast = {band: 2e9 for band in range(8)}
    assert modelbench.searched_band(fast.__getitem__, 8) == 0


# per-cycle frequency and the agreement figure

def edges_from(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_divided_frequencies_of_known_edges():
    edges = edges_from([10e-9, 10e-9, 9.9e-9])
    ends, frequency = modelbench.divided_frequencies(edges, 8)
    assert ends == pytest.approx(edges[1:])
    assert frequency == pytest.approx([800e6, 800e6, 8 / 9.9e-9])


def test_divided_frequencies_refuse_unordered_edges():
    with pytest.raises(MeasureError):
        modelbench.divided_frequencies([1e-9, 3e-9, 2e-9], 8)
    with pytest.raises(MeasureError):
        modelbench.divided_frequencies([1e-9], 8)


def test_step_error_of_a_known_pair():
    before = [10e-9] * 5
    transistors = edges_from(before + [8 / 808e6] * 10)
    model = edges_from(before + [8 / 808e6] * 3 + [8 / 810e6] + [8 / 808e6] * 6)
    step = transistors[5]
    error = modelbench.step_error_pct(model, transistors, 8, step, 8e6)
    assert error == pytest.approx(25.0, rel=1e-6)
    assert modelbench.step_error_pct(transistors, model, 8, step, 8e6) == pytest.approx(25.0, rel=1e-6)


def test_step_error_ignores_cycles_before_the_step():
    transistors = edges_from([10e-9] * 5 + [8 / 808e6] * 10)
    model = edges_from([9.9e-9] + [10e-9] * 4 + [8 / 808e6] * 10)
    step = transistors[5]
    model = model + (transistors[5] - model[5])
    assert modelbench.step_error_pct(model, transistors, 8, step, 8e6) == pytest.approx(0.0, abs=1e-6)


def test_step_error_needs_cycles_after_the_step():
    transistors = edges_from([10e-9] * 10)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(transistors, transistors, 8, transistors[-2], 8e6)


# reading the decks' output

class Folder:
    def __init__(self, path):
        self.folder = path


CASES = Path(__file__).resolve().parent / "cases"


def test_printed_value_must_appear_once():
    log = "Circuit: model bench\npreset_v = 0.888545\n"
    assert modelbench.printed(log, "preset_v") == pytest.approx(0.888545)
    with pytest.raises(BenchError):
        modelbench.printed(log + "preset_v = 0.9\n", "preset_v")
    with pytest.raises(BenchError):
        modelbench.printed("Circuit: model bench\n", "preset_v")
    with pytest.raises(BenchError):
        modelbench.printed("preset_v = failed\n", "preset_v")


def test_garbled_or_missing_record_fails():
    with pytest.raises(BenchError):
        modelbench.load(Folder(CASES), "model_dc_garbled.txt", 3)
    with pytest.raises(BenchError):
        modelbench.load(Folder(CASES), "no_such_record.txt", 3)


# the step

def test_step_start_finds_the_last_long_edge():
    ref = edges_from([10e-9] * 6 + [9.90099e-9] * 5, start=60e-9)
    fb = ref + 12e-12
    step, start, first = modelbench.step_start(ref, fb)
    assert step == pytest.approx(ref[6])
    assert start == pytest.approx(ref[6] - 5e-9)
    assert first == pytest.approx(fb[6])


def test_step_start_needs_a_step():
    ref = edges_from([10e-9] * 10)
    with pytest.raises(BenchError):
        modelbench.step_start(ref, ref)


def test_step_deck_shortens_the_period_once():
    deck = modelbench.step_deck(7, 0.97, 1.8, 392e-9, "step.raw", "cells/essaline.sp")
    assert deck.count("stop when time = $&stepstop") == 1
    assert "@vrefpulse[pulse] = [ 0 1.8000 $&stepedge 100p 100p 4.850495e-09 9.900990e-09 ]" in deck
    assert deck.index("$&stepstop") < deck.index("$&stepedge") < deck.index("write step.raw")


def test_step_deck_starts_and_probes_the_top_with_the_vco():
    deck = modelbench.step_deck(7, 0.97, 1.8, 392e-9, "step.raw", "cells/essaline.sp")
    start = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(start) == 1
    assert "v(xpll.vctrl)=0.970000" in start[0] and "v(xpll.p0)=0" in start[0]
    assert "xcontrol.vctrl" not in deck and "xclock.p" not in deck
    assert "write step.raw v(ref) v(fb) v(xpll.vctrl) v(xpll.xcontrol.xlpf.vz)" in deck


def test_step_grid_brackets_the_lock_point(monkeypatch):
    def line(corner, bands, vctrls):
        return {bands[0]: {"f": np.array([400e6 + 1.0e9 * (v - 0.7) for v in vctrls])}}

    monkeypatch.setattr(modelbench, "tuning", line)
    grid = modelbench.step_grid(None, 7, 0.9, 600e6)
    assert grid == pytest.approx([1.06, 1.10, 1.14])
    falling = modelbench.step_grid(None, 7, 0.9, 1.0e9)
    assert falling[1] < 0.9


def test_step_grid_refuses_a_band_out_of_reach(monkeypatch):
    def slow(corner, bands, vctrls):
        return {bands[0]: {"f": np.array([500e6 for v in vctrls])}}

    monkeypatch.setattr(modelbench, "tuning", slow)
    with pytest.raises(BenchError):
        modelbench.step_grid(None, 7, 0.9, 450e6)


def test_bench_fails_without_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert modelbench.main(["--agree"]) == 1
    assert "model bench failed" in capsys.readouterr().err


class Pump:
    def __init__(self, i_up, i_dn):
        self.currents = (i_up, i_dn)

    def pump_currents(self, vctrl):
        return self.currents


def test_pump_offset_sign_follows_the_weaker_source():
    assert modelbench.pump_offset(Pump(10e-6, 10e-6), 0.9, 240e-12, 240e-12) == pytest.approx(0.0)
    assert modelbench.pump_offset(Pump(9e-6, 10e-6), 0.9, 240e-12, 240e-12) == pytest.approx(240e-12 / 9)
    assert modelbench.pump_offset(Pump(10e-6, 9e-6), 0.9, 240e-12, 240e-12) == pytest.approx(-24e-12)
    assert modelbench.pump_offset(Pump(10e-6, 10e-6), 0.9, 230e-12, 240e-12) == pytest.approx(10e-12)


def test_stepped_values_fill_the_grid_between_steps():
    grid = [0.70, 0.85, 0.89, 0.97, 1.20]
    poles = [20e6, np.nan, 30e6, np.nan, 40e6]
    filled = modelbench.stepped_values(grid, poles)
    assert filled == pytest.approx([20e6, 20e6 + 10e6 * 0.15 / 0.19, 30e6, 30e6 + 10e6 * 0.08 / 0.31, 40e6])
    assert modelbench.stepped_values(grid[:3], [np.nan, 25e6, np.nan]) == pytest.approx([25e6] * 3)
    with pytest.raises(BenchError):
        modelbench.stepped_values(grid, [np.nan] * 5)


def test_slow_record_is_longer_by_its_factor():
    assert modelbench.record_length(0, slow=True) == pytest.approx(3 * modelbench.record_length(0))
    assert modelbench.record_length(0) > modelbench.record_length(7)
