import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from essaline import spacing, spice
from essaline.measure import MeasureError
from essaline.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
VDD = 1.8
START = 5e-9
TAU = 11e-9


def clock(t, delay, high=0.5, edge=50e-12, period=PERIOD):
    """A trapezoid clock whose rising edge crosses VDD/2 at delay + n period."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * period) / edge, 0, 1)
    return VDD * (rise - fall)


def phases(shifts=None, stop=14e-9, step=1e-12, offset=0.0, period=PERIOD):
    t = np.arange(0, stop, step)
    shifts = shifts or {}
    return t, [clock(t, offset + k * period / 8 + shifts.get(k, 0.0), period=period) for k in range(8)]


# first ph0 edge of a run from the deck's snapshot
FIRST = 0.42 * PERIOD

NOMINAL = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n"
SAMPLE = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"


def record(t, v, settling=None):
    """A read run's record, with each coupled node at 0.89 V plus settling[k] exp(-t/TAU) and its cycle."""
    settling = np.zeros(8) if settling is None else settling
    data = {"time": t, "i(vdd)": -np.full_like(t, 1e-3), "i(vlane)": -np.full_like(t, 0.5e-3)}
    data.update({f"v(ph{k})": v[k] for k in range(8)})
    data.update({f"v(xclock.xph{k}.a)": 0.89 + settling[k] * np.exp(-t / TAU)
                 + 0.3 * np.sin(2 * np.pi * (t / PERIOD - k / 8)) for k in range(8)})
    return data


def write_raw(path, data):
    """A binary ngspice raw file of a transient with the given vectors."""
    names = list(data)
    lines = ["Title: spacing test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = np.column_stack([data[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())


# measurement

def test_even_phases_give_no_error():
    t, v = phases()
    result = spacing.figures(t, v, VDD / 2, START, TAU)
    assert result["error_ps"] < 0.05
    assert result["freq_mhz"] == pytest.approx(800, abs=0.05)
    assert result["period_ps"] == pytest.approx(1250, abs=0.05)


def test_one_late_phase():
    t, v = phases({3: 10e-12})
    errors, period = spacing.spacing_errors(t, v, VDD / 2, START)
    assert errors[2] * 1e12 == pytest.approx(10, abs=0.05)
    assert errors[3] * 1e12 == pytest.approx(-10, abs=0.05)
    result = spacing.figures(t, v, VDD / 2, START, TAU)
    assert result["error_ps"] == pytest.approx(10, abs=0.05)
    assert result["rms_ps"] == pytest.approx(5, abs=0.05)


def test_wrap_from_last_phase_to_first():
    t, v = phases({7: 6e-12})
    errors, _ = spacing.spacing_errors(t, v, VDD / 2, START)
    assert errors[6] * 1e12 == pytest.approx(6, abs=0.05)
    assert errors[7] * 1e12 == pytest.approx(-6, abs=0.05)


@pytest.mark.parametrize("shifts", [{2: 9e-12, 5: -4e-12}, {2: -4e-12, 5: 9e-12}])
def test_worst_spacing_in_either_order(shifts):
    t, v = phases(shifts)
    assert spacing.figures(t, v, VDD / 2, START, TAU)["error_ps"] == pytest.approx(9, abs=0.05)


def test_swapped_phases_are_not_reordered():
    t, v = phases()
    v[1], v[2] = v[2], v[1]
    assert spacing.figures(t, v, VDD / 2, START, TAU)["error_ps"] > 100


def test_each_cycle_is_kept():
    t, v = phases({4: 3e-12})
    errors, _ = spacing.cycle_errors(t, v, VDD / 2, START)
    assert errors.shape == (7, 8)
    assert np.allclose(errors[:, 3] * 1e12, 3, atol=0.05)


@pytest.mark.parametrize("settling", [3e-3, -3e-3])
def test_unsettled_bias_fails(settling):
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    offsets = np.zeros(8)
    offsets[4] = settling
    with pytest.raises(MeasureError, match="not settled"):
        spacing.record_figures(record(t, v, offsets), VDD, TAU)
    result = spacing.record_figures(record(t, v, offsets), VDD, TAU, residue_mv=10)
    edges = FIRST + np.arange(3, 6) * PERIOD
    expected = settling * np.mean(np.exp(-(edges + PERIOD / 2) / TAU)) * 1e3
    assert result["residue_mv"] == pytest.approx(expected, rel=0.02)


def test_settled_bias_leaves_no_residue():
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    assert abs(spacing.record_figures(record(t, v), VDD, TAU)["residue_mv"]) < 1e-3


def test_bias_residue_needs_the_coupled_nodes_whole():
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    data = record(t, v)
    data["v(xclock.xph2.a)"][500] = np.nan
    with pytest.raises(MeasureError):
        spacing.record_figures(data, VDD, TAU)
    del data["v(xclock.xph2.a)"]
    with pytest.raises(MeasureError, match="lacks"):
        spacing.record_figures(data, VDD, TAU)


def settling_phases(amplitude, tau=TAU):
    """Phases with ph4 late by amplitude exp(-t/tau), and the mean of that delay over the measured edges."""
    t, v = phases(stop=16e-9)
    delay = 4 * PERIOD / 8
    v[4] = clock(t, delay + amplitude * np.exp(-t / tau))
    _, _, times = spacing.timed_cycle_errors(t, v, VDD / 2, START)
    late = amplitude * np.exp(-(times + delay) / tau)
    return t, v, late.mean()


@pytest.mark.parametrize("amplitude", [0.3e-12, -0.3e-12])
def test_settle_residue_is_the_read_less_the_settled_spacing(amplitude):
    t, v, late = settling_phases(amplitude)
    errors, _, times = spacing.timed_cycle_errors(t, v, VDD / 2, START)
    residues = spacing.settle_residues(errors, times, TAU)
    assert residues[3] == pytest.approx(late, rel=0.03)
    assert residues[4] == pytest.approx(-late, rel=0.03)
    assert np.all(np.abs(np.delete(residues, [3, 4])) < 0.01e-12)
    result = spacing.figures(t, v, VDD / 2, START, TAU)
    assert abs(result["residue_ps"]) == pytest.approx(abs(late) * 1e12, rel=0.03)


def test_settled_phases_leave_no_residue():
    t, v = phases({4: 3e-12})
    assert abs(spacing.figures(t, v, VDD / 2, START, TAU)["residue_ps"]) < 0.01


def test_settle_residue_needs_three_cycles_and_a_time_constant():
    errors = np.zeros((2, 8))
    with pytest.raises(MeasureError):
        spacing.settle_residues(errors, [0, PERIOD], TAU)
    with pytest.raises(MeasureError):
        spacing.settle_residues(np.zeros((4, 8)), np.arange(4) * PERIOD, 0)
    garbled = np.zeros((4, 8))
    garbled[2, 3] = np.nan
    with pytest.raises(MeasureError):
        spacing.settle_residues(garbled, np.arange(4) * PERIOD, TAU)


# exponential fit

def test_exponential_fit_shares_one_time_constant():
    x = np.arange(1, 16) * PERIOD
    y = np.column_stack([0.892 + 2e-3 * np.exp(-x / TAU), 0.889 - 0.7e-3 * np.exp(-x / TAU)])
    final, amplitude, tau = spacing.exponential_fit(x, y)
    assert tau == pytest.approx(TAU, rel=0.01)
    assert final == pytest.approx([0.892, 0.889], abs=1e-6)
    assert amplitude == pytest.approx([2e-3, -0.7e-3], rel=0.01)


def test_exponential_fit_of_a_settled_series():
    x = np.arange(1, 16) * PERIOD
    final, amplitude, _ = spacing.exponential_fit(x, np.full(15, 0.891))
    assert final[0] == pytest.approx(0.891) and abs(amplitude[0]) < 1e-9


def test_exponential_fit_fails_without_a_time_constant():
    x = np.arange(1, 16) * PERIOD
    with pytest.raises(MeasureError, match="no time constant"):
        spacing.exponential_fit(x, 0.89 + 1e5 * x)


@pytest.mark.parametrize("y", [np.full(3, 0.89), np.array([0.89, np.nan, 0.89, 0.89, 0.89])])
def test_exponential_fit_fails_on_short_or_garbled_input(y):
    with pytest.raises(MeasureError):
        spacing.exponential_fit(np.arange(len(y)) * PERIOD, y)


def test_duty_range():
    t, v = phases()
    v[4] = clock(t, 4 * PERIOD / 8, high=0.4)
    low, high = spacing.duty_range(t, v, VDD / 2, START)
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
        spacing.figures(t, v[:7], VDD / 2, START, TAU)


def test_short_record_fails():
    t, v = phases(stop=7e-9)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START, TAU)


def test_garbled_samples_fail():
    t, v = phases()
    v[5][100] = np.nan
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START, TAU)


def test_stopped_phase_fails():
    t, v = phases()
    v[6] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START, TAU)


# handover from the ring run

B_OFFSET = PERIOD / 32
FINALS = 0.890 + 1e-3 * np.arange(8)
AMPLITUDES = 1e-3 * np.array([3, -2, 1, -1, 2, -3, 0.5, -0.5])


def ring_waveform(t, k):
    return 0.55 + 0.55 * np.sin(2 * np.pi * (t / PERIOD - k / 8))


def coupled_wave(t, k):
    return 0.3 * np.sin(2 * np.pi * (t / PERIOD - k / 8 - 0.5))


def ring_record(stop=spacing.RING_STOP):
    t = np.arange(0, stop, 1e-12)
    data = {"time": t, "v(ph0)": clock(t, FIRST)}
    for k in range(8):
        data[f"v(p{k})"] = ring_waveform(t, k)
        data[f"v(xclock.xph{k}.a)"] = FINALS[k] + coupled_wave(t, k)
        data[f"v(xclock.xph{k}.b)"] = clock(t, B_OFFSET + k * PERIOD / 8)
    data["v(xvco.vring)"] = np.full_like(t, 1.11)
    return data


def buffers_record(cycles=spacing.BUFFER_CYCLES, tau=TAU):
    t = np.linspace(0, cycles * PERIOD, cycles * 1250 + 1)
    data = {"time": t}
    for k in range(8):
        data[f"v(xph{k}.a)"] = FINALS[k] + AMPLITUDES[k] * np.exp(-t / tau) + coupled_wave(t, k)
        data[f"v(xph{k}.b)"] = clock(t, B_OFFSET + k * PERIOD / 8)
    return data


def test_ring_period_skips_the_first_edge():
    data = ring_record()
    t = data["time"]
    ph0 = clock(t, FIRST, period=PERIOD) * (t > 0.6e-9) + clock(t, FIRST + 20e-12) * (t <= 0.6e-9)
    assert spacing.ring_period(t, ph0, VDD / 2) == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(MeasureError):
        spacing.ring_period(t[t < 1.5e-9], ph0[t < 1.5e-9], VDD / 2)


def test_handover_has_every_b_at_a_rail_and_b0_low():
    data = ring_record()
    t = data["time"]
    firsts = [data[f"v(xclock.xph{k}.b)"] for k in range(8)]
    instant = spacing.handover_time(t, firsts, VDD, PERIOD)
    assert t[-1] - PERIOD <= instant <= t[-1]
    levels = np.array([np.interp(instant, t, b) for b in firsts])
    assert levels[0] < 0.01
    assert np.all(np.minimum(levels, VDD - levels) < 0.01)


def test_handover_fails_without_a_quiet_instant():
    data = ring_record()
    t = data["time"]
    firsts = [data[f"v(xclock.xph{k}.b)"] for k in range(8)]
    firsts[5] = np.full_like(t, VDD / 2)
    with pytest.raises(MeasureError, match="rail"):
        spacing.handover_time(t, firsts, VDD, PERIOD)
    with pytest.raises(MeasureError):
        spacing.handover_time(t, firsts[:7], VDD, PERIOD)


def test_ring_table_repeats_the_cycle_that_ends_at_the_handover():
    data = ring_record()
    t = data["time"]
    ring = [data[f"v(p{k})"] for k in range(8)]
    instant = 3.9e-9
    table = spacing.ring_table(t, ring, instant, PERIOD, 3, points=50)
    assert table.shape == (201, 9)
    assert np.allclose(np.diff(table[:, 0]), PERIOD / 50)
    at_handover = [ring_waveform(instant, k) for k in range(8)]
    assert np.allclose(table[0, 1:], at_handover, atol=1e-6)
    assert np.allclose(table[150, 1:], at_handover, atol=1e-6)
    expected = np.column_stack([ring_waveform(instant - 3 * PERIOD + table[:, 0], k) for k in range(8)])
    assert np.allclose(table[:, 1:], expected, atol=1e-5)


def test_ring_table_needs_a_whole_cycle_before_the_handover():
    data = ring_record()
    ring = [data[f"v(p{k})"] for k in range(8)]
    with pytest.raises(MeasureError):
        spacing.ring_table(data["time"], ring, 1.0e-9, PERIOD, 3)
    ring[2] = ring[2][:-1]
    with pytest.raises(MeasureError):
        spacing.ring_table(data["time"], ring, 3.9e-9, PERIOD, 3)


def test_settled_bias_removes_the_fitted_settling_at_the_end():
    data = buffers_record()
    t = data["time"]
    values, offsets, tau = spacing.settled_bias(t, [data[f"v(xph{k}.a)"] for k in range(8)],
                                                PERIOD, spacing.BUFFER_CYCLES)
    assert tau == pytest.approx(TAU, rel=0.02)
    left = AMPLITUDES * np.exp(-t[-1] / TAU)
    assert offsets == pytest.approx(left, rel=0.02, abs=2e-6)
    assert values == pytest.approx(FINALS + coupled_wave(t[-1], np.arange(8)), abs=5e-6)


def test_settled_bias_fails_on_a_short_run():
    data = buffers_record()
    short = data["time"] < 10 * PERIOD
    with pytest.raises(MeasureError, match="before its"):
        spacing.settled_bias(data["time"][short], [data[f"v(xph{k}.a)"][short] for k in range(8)],
                             PERIOD, spacing.BUFFER_CYCLES)


def test_ic_lines():
    text = spacing.ic_lines({"p0": 0.1, "p1": -0.02, "xvco.vring": 1.11, "xclock.xph0.a": 0.8912341,
                             "xclock.xph0.b": 1.79})
    assert text.splitlines() == [".ic v(p0)=0.100000 v(p1)=-0.020000 v(xvco.vring)=1.110000 "
                                 "v(xclock.xph0.a)=0.891234", ".ic v(xclock.xph0.b)=1.790000"]


# settling cycles and record length

def test_measurement_starts_after_the_settling_cycles():
    t, v = phases(offset=FIRST)
    start = spacing.measured_start(t, v[0], VDD / 2)
    assert start == pytest.approx(FIRST + spacing.SETTLE_CYCLES * PERIOD, abs=1e-13)
    result = spacing.record_figures(record(t, v), VDD, TAU)
    assert result["cycles"] == 7
    assert result["power_mw"] == pytest.approx(2.7)


def test_record_long_enough_needs_no_rerun():
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    assert spacing.needed_stop(t, v[0], VDD / 2) is None


def test_stop_holds_a_draw_down_to_750_mhz():
    slow = 1.33e-9
    t, v = phases(stop=spacing.STOP, offset=0.42 * slow, period=slow)
    assert spacing.needed_stop(t, v[0], VDD / 2) is None
    t, v = phases(stop=spacing.STOP, offset=0.42 * 1.36e-9, period=1.36e-9)
    assert spacing.needed_stop(t, v[0], VDD / 2) is not None


def test_short_record_asks_for_the_stop_it_needs():
    t, v = phases(stop=6e-9, offset=FIRST)
    stop = spacing.needed_stop(t, v[0], VDD / 2)
    assert stop == pytest.approx(FIRST + 6.6 * PERIOD, abs=1e-13)
    t, v = phases(stop=stop, offset=FIRST)
    assert spacing.needed_stop(t, v[0], VDD / 2) is None


def test_stopped_ring_fails():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasureError, match="does not run"):
        spacing.needed_stop(t, np.zeros_like(t), VDD / 2)


def test_record_without_a_phase_fails():
    t, v = phases()
    data = record(t, v)
    del data["v(ph7)"]
    with pytest.raises(MeasureError):
        spacing.record_figures(data, VDD, TAU)


# nominal run

def test_nominal_and_mismatch_headers():
    assert spacing.mismatch_flag(NOMINAL) == 0
    assert spacing.mismatch_flag(SAMPLE) == 1
    assert spacing.mismatch_flag(".PARAM  mc_mm_switch = 1\n") == 1


@pytest.mark.parametrize("header", ["* tt\n.param MC_PR_SWITCH=0\n",
                                    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
                                    ".param MC_MM_SWITCH=on\n", ""])
def test_missing_or_garbled_mismatch_switch_fails(header):
    with pytest.raises(MeasureError, match="MC_MM_SWITCH"):
        spacing.mismatch_flag(header)


# deck

def test_deck_is_plain():
    text = (ROOT / "benches" / "spacing.sp").read_text()
    assert ".control" not in text and "tran " not in text
    assert " vco\n" in text and "vvco vddvco" in text


@pytest.mark.parametrize("deck, include", [("spacing.sp", "benches/settled_cycle.sp"),
                                           ("noise_ring.sp", "benches/settled_cycle.sp"),
                                           ("model_vco.sp", "benches/settled_cycle.sp"),
                                           ("agree_tuning.sp", "settled_cycle.sp"),
                                           ("model_pfd.sp", "settled_cycle.sp"),
                                           ("lock_fit.sp", "settled_cycle.sp"),
                                           ("vco_merge.sp", "benches/settled_cycle.sp")])
def test_vco_decks_start_from_the_one_settled_cycle(deck, include):
    text = (ROOT / "benches" / deck).read_text()
    assert f".include {include}\n" in text
    assert not any(line.startswith(".ic ") and "xclock" in line for line in text.splitlines())


def test_snapshot_holds_each_buffer_with_its_first_stage_at_a_rail():
    text = (ROOT / "benches" / "settled_cycle.sp").read_text()
    ic = " ".join(line for line in text.splitlines() if line.startswith(".ic "))
    assert all(f"v(p{k})=" in ic for k in range(8)) and "v(xvco.vring)=" in ic
    held = {(node, int(k)): float(v) for k, node, v in re.findall(r"v\(xclock\.xph(\d)\.([ab])\)=(\S+)", ic)}
    assert sorted(held) == [(node, k) for node in "ab" for k in range(8)]
    assert all(min(held["b", k], VDD - held["b", k]) < 0.1 for k in range(8))
    # b0 low keeps ph0 and the divider's clock low
    assert held["b", 0] < 0.1


def test_composed_deck_runs_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = spacing.deck(tmp_path / "top.sp", 8.2e-9, root=ROOT)
    assert f".include {tmp_path / 'top.sp'}" in text
    assert f".include {ROOT / 'benches' / 'lanes.sp'}" in text
    assert re.search(r"^tran 2p 8\.2e-09 0 5p$", text, re.MULTILINE)
    write = next(line for line in text.splitlines() if line.startswith("write "))
    assert write.split()[1] == spacing.RECORD
    for name in [f"v(ph{k})" for k in range(8)] + ["i(vdd)", "i(vlane)"]:
        assert name in write.split()


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "x"]


def test_clock_side_draws_its_mismatch_before_the_vco():
    deck = instance_lines((ROOT / "benches" / "spacing.sp").read_text())
    assert [fields[0] for fields in deck] == ["xclock", "xlanes", "xvco"]


def test_buffers_deck_holds_the_clocks_buffers_first_and_in_order():
    cells = (ROOT / "cells" / "essaline.sp").read_text()
    clock = cells[cells.index(".subckt essaline_clock"):]
    clock = instance_lines(clock[:clock.index(".ends")])
    assert [fields[-1] for fields in clock[:8]] == ["phbuf"] * 8
    expected = [["0" if node == "vss" else node for node in fields] for fields in clock[:8]]
    assert instance_lines((ROOT / "benches" / "spacing_buffers.sp").read_text()) == expected


def test_buffers_deck_starts_from_the_handover(tmp_path):
    start = {f"xph{k}.{node}": 0.5 for k in range(8) for node in "ab"}
    text = spacing.buffers_deck(20e-9, start, root=ROOT)
    assert ".control" not in (ROOT / "benches" / "spacing_buffers.sp").read_text()
    assert read_initial(text) == start
    assert re.search(r"^tran 2p 2\.0+e-08 0 5p$", text, re.MULTILINE)
    write = next(line for line in text.splitlines() if line.startswith("write ")).split()
    assert write[1] == spacing.BUFFERS_RECORD
    assert all(f"v(xph{k}.{node})" in write for k in range(8) for node in "ab")


def test_ring_deck_writes_the_handover_nodes():
    text = spacing.ring_deck(None, root=ROOT)
    write = next(line for line in text.splitlines() if line.startswith("write ")).split()
    assert write[1] == spacing.RING_RECORD
    names = ["v(ph0)"] + [f"v({node})" for node in spacing.RING_NODES]
    names += [f"v(xclock.xph{k}.{node})" for k in range(8) for node in "ab"]
    assert sorted(write[2:]) == sorted(names)
    assert not read_initial(text)


def test_project_paths(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loads.sp").write_text("* loads\n")
    text = ".include benches/loads.sp\n.include /abs/cells.sp\n.include benches/missing.sp\n"
    lines = spice.project_paths(text, tmp_path).splitlines()
    assert lines == [f".include {tmp_path / 'benches' / 'loads.sp'}", ".include /abs/cells.sp",
                     ".include benches/missing.sp"]


# bench

class Corner:
    """Stands in for the sign-off corner: each read run writes the next of the given records."""

    FILES = {"spacing_ring": spacing.RING_RECORD, "spacing_buffers": spacing.BUFFERS_RECORD,
             "spacing": spacing.RECORD}

    def __init__(self, folder, records, header=NOMINAL, ring=None, buffers=None):
        self.folder = folder
        self.top = folder / "top.sp"
        self.header = header
        self.vdd = VDD
        self.merged = {"vco": (345, 50)}
        self.records = {"spacing_ring": [ring or ring_record()], "spacing_buffers": [buffers or buffers_record()],
                        "spacing": list(records)}
        self.stops = []
        self.decks = {}

    def run(self, name, body):
        self.stops.append(float(re.search(r"^tran 2p (\S+)", body, re.MULTILINE).group(1)))
        self.decks[name] = body
        source = self.records[name].pop(0)
        if isinstance(source, Path):
            shutil.copy(source, self.folder / self.FILES[name])
        elif source is not None:
            write_raw(self.folder / self.FILES[name], source)
        return "Total analysis time (seconds) = 2.5\nAccepted timepoints = 1000\n"


def read_initial(deck):
    return {node: float(value) for node, value in re.findall(
        r"v\(([^)]+)\)=(\S+)", " ".join(line for line in deck.splitlines() if line.startswith(".ic ")))}


def test_bench_measures_the_record(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases({3: 10e-12}, stop=spacing.STOP, offset=FIRST)
    corner = Corner(tmp_path, [record(t, v)])
    result = spacing.run(corner)
    assert corner.stops == [pytest.approx(spacing.RING_STOP), pytest.approx(spacing.BUFFER_CYCLES * PERIOD,
                            rel=1e-4), pytest.approx(spacing.STOP)]
    assert result["mismatch"] == 0
    assert list(result)[:3] == ["mismatch", "error_ps", "rms_ps"]
    assert result["error_ps"] == pytest.approx(10, abs=0.05)
    assert abs(result["residue_ps"]) < 0.01
    assert result["vco_devices"] == 50 and result["vco_devices_unmerged"] == 345
    assert result["analysis_s"] == 7.5 and result["buffers_s"] == 2.5


def test_read_run_starts_from_the_settled_bias(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    corner = Corner(tmp_path, [record(t, v)])
    result = spacing.run(corner)
    end = spacing.BUFFER_CYCLES * PERIOD
    left = AMPLITUDES * np.exp(-end / TAU)
    worst = int(np.argmax(np.abs(left)))
    assert result["buffers_residue_mv"] == pytest.approx(left[worst] * 1e3, rel=0.02)
    assert result["bias_tau_ns"] == pytest.approx(TAU * 1e9, rel=0.02)

    # the buffers start from the ring run's state at the handover, and the
    # read run from the ring's state there and the buffers' settled bias
    ring = ring_record()
    instant = spacing.handover_time(ring["time"], [ring[f"v(xclock.xph{k}.b)"] for k in range(8)], VDD, PERIOD)
    start = read_initial(corner.decks["spacing_buffers"])
    initial = read_initial(corner.decks["spacing"])
    for k in range(8):
        assert start[f"xph{k}.a"] == pytest.approx(FINALS[k] + coupled_wave(instant, k), abs=2e-6)
        assert initial[f"p{k}"] == pytest.approx(ring_waveform(instant, k), abs=2e-6)
        assert initial[f"xclock.xph{k}.a"] == pytest.approx(FINALS[k] + coupled_wave(end, k), abs=5e-6)
        assert initial[f"xclock.xph{k}.b"] == pytest.approx(clock(end, B_OFFSET + k * PERIOD / 8), abs=2e-6)
    assert initial["xvco.vring"] == pytest.approx(1.11)

    table = np.loadtxt(tmp_path / spacing.RING_TABLE)
    assert table.shape[1] == 9
    assert np.allclose(table[0, 1:], [initial[f"p{k}"] for k in range(8)], atol=2e-6)


def test_buffers_run_ending_off_the_rails_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    buffers = buffers_record()
    buffers["v(xph3.b)"] = np.full_like(buffers["time"], -0.26)
    with pytest.raises(MeasureError, match="rails"):
        spacing.run(Corner(tmp_path, [record(t, v)], buffers=buffers))


def test_ring_run_without_a_node_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    ring = ring_record()
    del ring["v(xclock.xph6.b)"]
    corner = Corner(tmp_path, [record(t, v)], ring=ring)
    with pytest.raises(MeasureError, match="lacks"):
        spacing.run(corner)
    assert len(corner.stops) == 1


def test_mismatch_draw_is_marked(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    assert spacing.run(Corner(tmp_path, [record(t, v)], SAMPLE))["mismatch"] == 1


def test_header_without_the_switch_fails_before_running(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases(stop=spacing.STOP, offset=FIRST)
    corner = Corner(tmp_path, [record(t, v)], "* tt\n")
    with pytest.raises(MeasureError):
        spacing.run(corner)
    assert corner.stops == []


def test_slow_draw_is_read_again_longer_from_the_same_start(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    short_t, short_v = phases(stop=6e-9, offset=FIRST)
    t, v = phases(stop=9e-9, offset=FIRST)
    corner = Corner(tmp_path, [record(short_t, short_v), record(t, v)])
    first = []
    original = corner.run

    def keep(name, body):
        if name == "spacing":
            first.append(read_initial(body))
        return original(name, body)

    corner.run = keep
    result = spacing.run(corner)
    assert corner.stops[3] == pytest.approx(FIRST + 6.6 * PERIOD, rel=1e-3)
    assert first[0] == first[1]
    assert result["analysis_s"] == 10.0 and result["points"] == 4000


def test_bench_fails_on_missing_and_garbled_records(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(spacing.rawfile.RawFileError):
        spacing.run(Corner(tmp_path, [None]))
    with pytest.raises(spacing.rawfile.RawFileError):
        spacing.run(Corner(tmp_path, [CASES / "garbled_header_raw.txt"]))
    with pytest.raises(spacing.rawfile.RawFileError):
        spacing.run(Corner(tmp_path, [], ring=CASES / "garbled_header_raw.txt"))


def test_main_fails_without_the_sign_off_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert spacing.main([]) == 1
    output = capsys.readouterr()
    assert "error_ps" not in output.out and "spacing bench failed" in output.err


def test_bench_error_is_reported(monkeypatch, capsys):
    def broken():
        raise BenchError("ngspice failed on spacing.sp")

    monkeypatch.setattr(spacing.spice, "Corner", broken)
    assert spacing.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["lock_held.sp", "agree_step.sp"])
def test_top_decks_start_from_the_settled_cycle_under_their_top(deck):
    snapshot = (ROOT / "benches" / "settled_cycle.sp").read_text()
    held = (ROOT / "benches" / deck).read_text()
    cycle = re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(
        line for line in snapshot.splitlines() if line.startswith(".ic ")))
    under_top = dict(re.findall(r"v\(xpll\.([^)]+)\)=(\S+)", " ".join(
        line for line in held.splitlines() if line.startswith(".ic "))))
    assert cycle and all(under_top.get(node) == value for node, value in cycle)


def test_ring_deck_starts_its_buffers_from_the_settled_cycle():
    snapshot = (ROOT / "benches" / "settled_cycle.sp").read_text()
    ring = (ROOT / "benches" / "ring.sp").read_text()

    def buffers(text):
        return re.findall(r"v\((xclock\.xph\d\.[ab])\)=(\S+)", " ".join(
            line for line in text.splitlines() if line.startswith(".ic ")))

    assert len(buffers(snapshot)) == 16 and buffers(ring) == buffers(snapshot)
