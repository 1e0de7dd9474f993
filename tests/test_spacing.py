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


def record(t, v):
    data = {"time": t, "i(vdd)": -np.full_like(t, 1e-3), "i(vlane)": -np.full_like(t, 0.5e-3)}
    data.update({f"v(ph{k})": v[k] for k in range(8)})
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
    result = spacing.figures(t, v, VDD / 2, START)
    assert result["error_ps"] < 0.05
    assert result["freq_mhz"] == pytest.approx(800, abs=0.05)
    assert result["period_ps"] == pytest.approx(1250, abs=0.05)


def test_one_late_phase():
    t, v = phases({3: 10e-12})
    errors, period = spacing.spacing_errors(t, v, VDD / 2, START)
    assert errors[2] * 1e12 == pytest.approx(10, abs=0.05)
    assert errors[3] * 1e12 == pytest.approx(-10, abs=0.05)
    result = spacing.figures(t, v, VDD / 2, START)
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
    assert spacing.figures(t, v, VDD / 2, START)["error_ps"] == pytest.approx(9, abs=0.05)


def test_swapped_phases_are_not_reordered():
    t, v = phases()
    v[1], v[2] = v[2], v[1]
    assert spacing.figures(t, v, VDD / 2, START, settle_ps=1e3)["error_ps"] > 100


def test_each_cycle_is_kept():
    t, v = phases({4: 3e-12})
    errors, _ = spacing.cycle_errors(t, v, VDD / 2, START)
    assert errors.shape == (7, 8)
    assert np.allclose(errors[:, 3] * 1e12, 3, atol=0.05)


def test_settling_phase_fails():
    t, v = phases()
    v[4] = clock(t, 4 * PERIOD / 8 + 100e-12 * np.exp(-t / 1.5e-9))
    with pytest.raises(MeasureError, match="not settled"):
        spacing.figures(t, v, VDD / 2, START)
    assert spacing.figures(t, v, VDD / 2, START, settle_ps=10)["settle_ps"] > 1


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
        spacing.figures(t, v[:7], VDD / 2, START)


def test_short_record_fails():
    t, v = phases(stop=7e-9)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START)


def test_garbled_samples_fail():
    t, v = phases()
    v[5][100] = np.nan
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START)


def test_stopped_phase_fails():
    t, v = phases()
    v[6] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spacing.figures(t, v, VDD / 2, START)


# settling cycles and record length

def test_measurement_starts_after_the_settling_cycles():
    t, v = phases(offset=FIRST)
    start = spacing.measured_start(t, v[0], VDD / 2)
    assert start == pytest.approx(FIRST + spacing.SETTLE_CYCLES * PERIOD, abs=1e-13)
    result = spacing.record_figures(record(t, v), VDD)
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
        spacing.record_figures(data, VDD)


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


def test_project_paths(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loads.sp").write_text("* loads\n")
    text = ".include benches/loads.sp\n.include /abs/cells.sp\n.include benches/missing.sp\n"
    lines = spice.project_paths(text, tmp_path).splitlines()
    assert lines == [f".include {tmp_path / 'benches' / 'loads.sp'}", ".include /abs/cells.sp",
                     ".include benches/missing.sp"]


# bench

class Corner:
    """Stands in for the sign-off corner: each run writes the next of the given records."""

    def __init__(self, folder, records, header=NOMINAL):
        self.folder = folder
        self.top = folder / "top.sp"
        self.header = header
        self.vdd = VDD
        self.merged = {"vco": (345, 50)}
        self.records = list(records)
        self.stops = []

    def run(self, name, body):
        self.stops.append(float(re.search(r"^tran 2p (\S+)", body, re.MULTILINE).group(1)))
        source = self.records.pop(0)
        if isinstance(source, Path):
            shutil.copy(source, self.folder / spacing.RECORD)
        elif source is not None:
            write_raw(self.folder / spacing.RECORD, source)
        return "Total analysis time (seconds) = 2.5\nAccepted timepoints = 1000\n"


def test_bench_measures_the_record(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    t, v = phases({3: 10e-12}, stop=spacing.STOP, offset=FIRST)
    corner = Corner(tmp_path, [record(t, v)])
    result = spacing.run(corner)
    assert corner.stops == [pytest.approx(spacing.STOP)]
    assert result["mismatch"] == 0
    assert list(result)[:3] == ["mismatch", "error_ps", "rms_ps"]
    assert result["error_ps"] == pytest.approx(10, abs=0.05)
    assert result["vco_devices"] == 50 and result["vco_devices_unmerged"] == 345
    assert result["analysis_s"] == 2.5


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


def test_slow_draw_is_run_again_longer(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    short_t, short_v = phases(stop=6e-9, offset=FIRST)
    t, v = phases(stop=9e-9, offset=FIRST)
    corner = Corner(tmp_path, [record(short_t, short_v), record(t, v)])
    result = spacing.run(corner)
    assert corner.stops[1] == pytest.approx(FIRST + 6.6 * PERIOD, rel=1e-3)
    assert result["analysis_s"] == 5.0 and result["points"] == 2000


def test_bench_fails_on_missing_and_garbled_records(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(spacing.rawfile.RawFileError):
        spacing.run(Corner(tmp_path, [None]))
    with pytest.raises(spacing.rawfile.RawFileError):
        spacing.run(Corner(tmp_path, [CASES / "garbled_header_raw.txt"]))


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
