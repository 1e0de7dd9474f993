import math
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


# vco stand-in

def test_extension_follows_the_end_slopes_and_never_goes_negative():
    vctrl, frequency = lockbench.extended([0.8, 0.9, 1.2], [2e8, 5e8, 8e8])
    assert vctrl == pytest.approx([0.5, 0.8, 0.9, 1.2, 1.5])
    assert frequency[0] == 0.0
    assert frequency[-1] == pytest.approx(8e8 + 0.3 * 1e9)
    _, current = lockbench.extended([0.8, 1.2], [8e-6, 10e-6])
    assert current == pytest.approx([6.5e-6, 8e-6, 10e-6, 11.5e-6])


def test_search_ends_on_the_fastest_band_not_above_the_target():
    frequencies = {band: 600e6 + 60e6 * band for band in range(8)}
    assert lockbench.search_outcomes(frequencies) == [3]
    frequencies = {band: 550e6 + 60e6 * band for band in range(8)}
    assert lockbench.search_outcomes(frequencies) == [4]


def test_search_follows_the_bits_not_the_fastest_band():
    # band 4 counts too many, so bits 1 and 0 are tried under code 0
    frequencies = dict(enumerate([700e6, 720e6, 740e6, 760e6, 900e6, 780e6, 790e6, 795e6]))
    assert lockbench.search_outcomes(frequencies) == [3]


def test_a_trial_where_the_count_depends_on_the_phase_gives_both_bands():
    frequencies = {band: 600e6 + 60e6 * band for band in range(8)}
    frequencies[4] = 810e6
    assert lockbench.search_outcomes(frequencies) == [3, 4]
    frequencies[4] = 830e6
    assert lockbench.search_outcomes(frequencies) == [3]
    frequencies[4] = 799e6
    assert lockbench.search_outcomes(frequencies) == [3, 4]
    frequencies[4] = 795e6
    assert lockbench.search_outcomes(frequencies) == [4]


def test_search_without_every_band_fails():
    with pytest.raises(BenchError):
        lockbench.search_outcomes({band: 700e6 for band in range(7)})


def test_curve_points_lie_past_the_preset_on_the_lock_side():
    assert lockbench.curve_points(0.9, 760e6) == pytest.approx([0.78, 0.9292, 1.02])
    assert lockbench.curve_points(0.9, 820e6) == pytest.approx([1.02, 0.8864, 0.78])
    assert lockbench.curve_points(0.9, 799e6) == pytest.approx([0.78, 0.91, 1.02])
    assert lockbench.curve_points(0.9, 600e6) == pytest.approx([0.78, 1.01, 1.02])


def test_fit_control_runs_each_point_for_its_settle_and_record():
    lines = lockbench.fit_control([(7, 0.9), (0, 0.85)], "search", 20e-9, input_at=0.889)
    assert lines[:5] == ["alterparam band=7", "alterparam vc=0.9", "reset", "tran 5p 2.6e-08 0 20p",
                         "wrdata search_0.txt v(p0) v(p4) i(vsense)"]
    # band 0 runs slower, so it records 15/8 as long as band 7
    assert lines[8] == "tran 5p 3.125e-08 0 20p"
    assert lines[10:] == ["alterparam vc=0.889", "alterparam step=0.01", "alterparam tstep=4e-08", "reset",
                          "tran 5p 8e-08 0 5p", "wrdata search_input.txt v(p0) v(p4) v(vctrl) i(vc)"]
    assert not any("step" in line for line in lockbench.fit_control([(7, 0.9)], "kcco", 26e-9))


def fit_rows(voltages=(0.8, 0.9, 1.2), bands=range(8)):
    """Rows of a vco whose band k runs (1 + 0.1 k) times a base curve, in a shuffled order."""
    rows = []
    for band in bands:
        for vctrl in voltages:
            rows.append((band, vctrl, (1 + 0.1 * band) * 1e9 * (vctrl - 0.3), 20e-6 * (vctrl - 0.5)))
    return rows[::-1][::2] + rows[::-1][1::2]


def test_vco_table_puts_each_row_in_its_band_and_voltage():
    table = lockbench.vco_table(fit_rows(), 0.6e-12)
    assert table["vctrl"][0] == pytest.approx([0.8, 0.9, 1.2])
    assert table["f"][0] == pytest.approx([5e8, 6e8, 9e8])
    assert table["f"][7][2] == pytest.approx(1.7 * 9e8)
    assert table["ipump"][3] == pytest.approx([6e-6, 8e-6, 14e-6])
    assert table["input_capacitance"] == pytest.approx(0.6e-12)


def test_a_band_fitted_at_one_point_takes_the_shape_of_the_nearest_curve():
    rows = fit_rows((0.89,), (0, 2, 3, 4, 5, 6, 7)) + fit_rows((0.93, 0.99), (5,)) + fit_rows((0.8, 0.85, 0.95), (1,))
    rows = [(b, v, f * (0.9 if (b, v) == (2, 0.89) else 1), i) for b, v, f, i in rows]
    table = lockbench.vco_table(rows, 0.6e-12)
    assert table["curves"] == {1, 5}
    assert table["vctrl"][5] == pytest.approx([0.89, 0.93, 0.99])
    assert table["f"][5] == pytest.approx([1.5e9 * 0.59, 1.5e9 * 0.63, 1.5e9 * 0.69])
    # band 2 is nearer to band 1, but only band 5's curve passes its point
    assert table["vctrl"][2] == pytest.approx([0.89, 0.93, 0.99])
    assert table["f"][2] == pytest.approx(0.9 * 1.2 / 1.5 * table["f"][5])
    assert table["ipump"][2] == pytest.approx(table["ipump"][5])


def test_a_band_fitted_at_one_point_without_a_curve_through_it_is_held_flat():
    table = lockbench.vco_table(fit_rows((0.89,), (0, 1, 2, 3, 4, 6, 7)) + fit_rows((0.88, 0.93), (5,)), 0.6e-12)
    assert table["curves"] == {5}
    assert table["vctrl"][2] == pytest.approx([0.89])


@pytest.mark.parametrize("change", ["missing", "twice", "band 8", "slower", "less pump"])
def test_a_fit_that_is_not_a_full_rising_table_fails(change):
    rows = fit_rows()
    if change == "missing":
        rows = [row for row in rows if row[0] != 5]
    elif change == "twice":
        rows.append(rows[0])
    elif change == "band 8":
        rows.append((8, 0.9, 1e9, 1e-5))
    elif change == "slower":
        rows = [(b, v, f * (0.5 if (b, v) == (2, 1.2) else 1), i) for b, v, f, i in rows]
    else:
        rows = [(b, v, f, i * (0.5 if (b, v) == (6, 0.9) else 1)) for b, v, f, i in rows]
    with pytest.raises(BenchError):
        lockbench.vco_table(rows, 0.6e-12)


def selected(expression, code):
    """Value of a band weight with the selection nodes at the levels of code."""
    for bit in range(3):
        expression = expression.replace(f"v(sel{bit})", str((code >> bit) & 1))
    return eval(expression)


def test_each_band_weight_is_one_at_its_own_code_only():
    for band in range(8):
        weights = [selected(lockbench.band_weight(band), code) for code in range(8)]
        assert weights == [int(code == band) for code in range(8)]
    assert lockbench.band_weight(4) == "v(sel2)*(1-v(sel1))*(1-v(sel0))"


def test_standin_tables_carry_each_band_in_ghz_and_microamps():
    table = lockbench.vco_table(fit_rows(), 0.6e-12)
    text = lockbench.standin_tables(table)
    assert text.startswith("* vco stand-in tables, written by essaline.lockbench")
    # band 6 at 1.2 V runs 1.6 times 900 MHz
    frequency = text.split("bghz")[1].split("bua")[0]
    term = [line for line in frequency.splitlines() if "v(sel2)*v(sel1)*(1-v(sel0))" in line][0]
    assert "1.2, 1.44," in term
    current = text.split("bua")[1]
    term = [line for line in current.splitlines() if "(1-v(sel2))*v(sel1)*v(sel0)" in line][0]
    assert "0.9, 8," in term
    assert current.count("pwl(v(vctrl)") == 8


def test_a_band_fitted_at_one_point_is_held_flat():
    vctrl, frequency = lockbench.extended([0.889], [7.2e8])
    assert vctrl == pytest.approx([0.589, 1.189])
    assert frequency == pytest.approx([7.2e8, 7.2e8])


SCHEMATIC_VCO = """.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xvi vctrl band2 band1 band0 vring ipump vdd vss vi
xring vring p7 p6 p5 p4 p3 p2 p1 p0 vss ring
.ends vco
"""

FLAT_VCO = """.subckt vco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
X0 vpb vctrl x1_vs x1_vs sky130_fd_pr__nfet_01v8 w=5 l=0.5
C0 vring vss 1.2f
.ends
"""


def test_vco_extracted_tells_the_schematic_from_the_extraction():
    assert lockbench.vco_extracted(SCHEMATIC_VCO) == 0
    assert lockbench.vco_extracted(FLAT_VCO) == 1


@pytest.mark.parametrize("netlist", [
    SCHEMATIC_VCO.replace("xring vring p7 p6 p5 p4 p3 p2 p1 p0 vss ring\n", ""),
    ".subckt ring vring p0 vss\n.ends\n",
    ""])
def test_a_netlist_with_half_a_vco_or_none_fails(netlist):
    with pytest.raises(BenchError):
        lockbench.vco_extracted(netlist)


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


# decks

def wire_loads(path, nets=("vctrl", "ipump", "band2", "band1", "band0")):
    loads = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            loads[fields[1]] = fields[3]
    return loads


@pytest.mark.parametrize("deck", ["lock_fit.sp", "lock_settling.sp"])
def test_the_fit_and_the_stand_in_see_the_top_level_wire_loads_of_the_vco(deck):
    top = wire_loads(TOP)
    assert len(top) == 5
    assert wire_loads(lockbench.BENCHES / deck) == top


def level(expression, **values):
    return eval(expression.strip("{}"), {"floor": math.floor}, values)


def test_the_held_loop_gives_each_driver_the_complement_of_its_bit():
    lines = {line.split()[0]: line.split()[3] for line in (lockbench.BENCHES / "lock_held.sp").read_text().splitlines()
             if line.startswith(("vband", "vn"))}
    for band in range(8):
        for bit in range(3):
            assert level(lines[f"vband{bit}b"], band=band, vdd=1.8) == pytest.approx(1.8 * (1 - ((band >> bit) & 1)))
    for divide in (4, 8, 13):
        for bit in range(4):
            assert level(lines[f"vn{bit}b"], divide=divide, vdd=1.8) == pytest.approx(1.8 * (1 - ((divide >> bit) & 1)))


def test_the_fit_deck_sets_the_band_bits():
    lines = {line.split()[0]: line.split()[3] for line in (lockbench.BENCHES / "lock_fit.sp").read_text().splitlines()
             if line.startswith("vband")}
    for band in range(8):
        for bit in range(3):
            assert level(lines[f"vband{bit}"], band=band, vdd=1.8) == pytest.approx(1.8 * ((band >> bit) & 1))


class LoggedCorner:
    """A corner whose runs return a given log."""

    def __init__(self, log, vdd=1.8):
        self.log, self.vdd, self.runs = log, vdd, []

    def run(self, name, body):
        self.runs.append((name, body))
        return self.log


def test_preset_level_read_from_its_run():
    corner = LoggedCorner("Note: ...\npreset_v = 0.888545\n")
    assert lockbench.preset_level(corner) == pytest.approx(0.888545)
    assert corner.runs[0][1].startswith("lock bench, preset\n.include ")


@pytest.mark.parametrize("log", ["", "preset_v = \n", "preset_v = nan1\n", "preset_v = 0.2\n",
                                 "preset_v = 0.9\npreset_v = 0.9\n"])
def test_preset_level_missing_garbled_or_far_off_fails(log):
    with pytest.raises(BenchError):
        lockbench.preset_level(LoggedCorner(log))


def test_parameters_follow_the_deck_so_they_override_its_defaults():
    corner = LoggedCorner("")
    lockbench.run_deck(corner, "held", "lock_held.sp", {"band": 5, "lead": 1.5e-12})
    lines = corner.runs[0][1].splitlines()
    assert lines[0] == "lock bench, held"
    assert lines[1].endswith("lock_held.sp")
    assert lines[2:4] == [".param band=5", ".param lead=1.5e-12"]


# log parsing

def test_cpu_seconds_read_from_the_log():
    log = "Total analysis time (seconds) = 12.5\nAccepted timepoints = 3400\n"
    assert lockbench.cpu_seconds(log) == (12.5, 3400)


def test_cpu_seconds_missing_from_the_log_fails():
    with pytest.raises(BenchError):
        lockbench.cpu_seconds("Accepted timepoints = 3400\n")


def fit_record(path, frequency, current, stop=26e-9):
    t = np.arange(0, stop, 5e-12)
    p0 = np.sin(2 * np.pi * frequency * t)
    np.savetxt(path, np.column_stack([t, p0, t, -p0, t, np.full_like(t, current)]))


def test_fit_record_gives_frequency_and_pump_current(tmp_path):
    fit_record(tmp_path / "fit_0.txt", 640e6, 9.5e-6)
    fit_record(tmp_path / "fit_1.txt", 910e6, 12e-6)
    rows = lockbench.read_fit_points(tmp_path, [(2, 0.8), (2, 1.2)], 8e-9)
    assert rows[0][:2] == (2, 0.8) and rows[1][:2] == (2, 1.2)
    assert rows[0][2] == pytest.approx(640e6, rel=1e-3)
    assert rows[1][2] == pytest.approx(910e6, rel=1e-3)
    assert rows[0][3] == pytest.approx(9.5e-6)
    assert rows[1][3] == pytest.approx(12e-6)


def test_fit_record_garbled_missing_or_still_fails(tmp_path):
    (tmp_path / "fit_0.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(BenchError):
        lockbench.read_fit_points(tmp_path, [(0, 0.7)], 8e-9)
    fit_record(tmp_path / "fit_0.txt", 640e6, 9.5e-6)
    with pytest.raises(BenchError):
        lockbench.read_fit_points(tmp_path, [(0, 0.7), (7, 0.7)], 8e-9)
    (tmp_path / "fit_0.txt").write_text("".join(f"{k}e-9 0.1 {k}e-9 0.2 {k}e-9 1e-5\n" for k in range(30)))
    with pytest.raises(BenchError):
        lockbench.read_fit_points(tmp_path, [(0, 0.7)], 8e-9)


class FitCorner:
    """A corner whose fit runs write a record for each point, at its frequency and with its own current.

    Points under 400 MHz come out short in the plain run, and the slow run must ask for them again, in order.
    """

    def __init__(self, folder, frequencies):
        self.folder, self.frequencies, self.runs = folder, frequencies, []

    def run(self, name, body):
        self.runs.append(name)
        rerun = name.endswith("_slow")
        lines = body.splitlines()
        stops = [float(line.split()[2]) for line in lines if line.startswith("tran")]
        records = [line.split()[1] for line in lines if line.startswith("wrdata")]
        for index, (record, stop) in enumerate(zip(records, stops)):
            point = self.slow[index] if rerun else index
            fit_record(self.folder / record, self.frequencies[point], 1e-6 * (point + 1), stop)
        if not rerun:
            self.slow = [index for index, f in enumerate(self.frequencies) if f < 400e6]
        return ""


def test_a_fit_point_with_a_short_record_is_run_again_alone_with_a_longer_one(tmp_path):
    corner = FitCorner(tmp_path, [800e6, 300e6, 700e6, 320e6])
    points = [(7, 0.95), (7, 0.73), (6, 0.9), (6, 0.73)]
    rows, _ = lockbench.fit_run(corner, "curve", points, 26e-9)
    assert corner.runs == ["curve", "curve_slow"]
    assert [row[:2] for row in rows] == points
    assert [row[2] for row in rows] == pytest.approx([800e6, 300e6, 700e6, 320e6], rel=1e-3)
    assert [row[3] for row in rows] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6])


def test_a_stopped_ring_fails_after_its_longer_run(tmp_path):
    corner = FitCorner(tmp_path, [800e6, 0.0])
    with pytest.raises(BenchError, match="does not oscillate"):
        lockbench.fit_run(corner, "curve", [(7, 0.95), (7, 0.6)], 26e-9)
    assert corner.runs == ["curve", "curve_slow"]


def test_a_fit_run_without_short_records_runs_once(tmp_path):
    corner = FitCorner(tmp_path, [800e6, 700e6])
    lockbench.fit_run(corner, "kcco", [(7, 0.9), (6, 0.9)], 36e-9)
    assert corner.runs == ["kcco"]


def test_the_slow_run_records_three_times_as_long():
    lines = lockbench.fit_control([(7, 0.73)], "curve_slow", 26e-9, slow=True)
    assert lines[3] == "tran 5p 4.4e-08 0 20p"


RING = 1.1e-9


def input_record(path, fast=0.1e-12, slow=0.05e-12, step=0.01, sign=1.0, leak=20e-12, stop=80e-9):
    """Stepped run of a vctrl load: fast is charged at the step, slow with a 5 ns pole, under the ring's kickback."""
    t = np.arange(0, stop, 5e-12)
    at = lockbench.INPUT_STEP_AT
    rise = np.clip((t - at) / 20e-12, 0, 1)
    settled = np.where(t > at, 1 - np.exp(-(t - at) / 5e-9), 0.0)
    vctrl = 0.853 + step * rise
    charge = fast * step * rise + slow * step * settled
    delivered = np.gradient(charge, t) + leak + 3e-6 * np.sin(2 * np.pi * t / RING)
    p0 = np.sin(2 * np.pi * t / RING)
    np.savetxt(path, np.column_stack([t, p0, t, -p0, t, vctrl, t, -sign * delivered]))


def test_input_capacitance_from_the_stepped_record(tmp_path):
    input_record(tmp_path / "fit_input.txt")
    assert lockbench.read_input_capacitance(tmp_path) == pytest.approx(0.15e-12, rel=0.01)
    input_record(tmp_path / "fit_input.txt", fast=0.3e-12, slow=0.0)
    assert lockbench.read_input_capacitance(tmp_path) == pytest.approx(0.3e-12, rel=0.01)


@pytest.mark.parametrize("record", [{"sign": -1.0}, {"step": 0.0}, {"step": 0.02}, {"stop": 70e-9}])
def test_input_capacitance_reversed_unstepped_or_short_fails(tmp_path, record):
    input_record(tmp_path / "fit_input.txt", **record)
    with pytest.raises(BenchError):
        lockbench.read_input_capacitance(tmp_path)


@pytest.mark.parametrize("text", [None, "", "1e6 6e-13\n", "".join(f"{k}e-9 0 {k}e-9 0 {k}e-9 0.85 {k}e-9 nan\n"
                                                                    for k in range(80))])
def test_input_capacitance_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "fit_input.txt").write_text(text)
    with pytest.raises(BenchError):
        lockbench.read_input_capacitance(tmp_path)


def test_input_capacitance_without_a_running_ring_fails(tmp_path):
    input_record(tmp_path / "fit_input.txt")
    data = np.loadtxt(tmp_path / "fit_input.txt")
    data[:, 1] = data[:, 3] = 0.9
    np.savetxt(tmp_path / "fit_input.txt", data)
    with pytest.raises(BenchError):
        lockbench.read_input_capacitance(tmp_path)


# logic outputs

def test_lock_declared_from_a_known_trace():
    t = grid(4e-6, 1e-9)
    lock = np.where(t > 3.05e-6, 1.8, 0.0)
    declared, delay = lockbench.lock_declared(t, lock, 0.9, 50e-9)
    assert declared == 1
    assert delay == pytest.approx(3.0e-6, abs=2e-9)


def test_lock_dropped_and_declared_again_counts_the_last_rise():
    t = grid(4e-6, 1e-9)
    lock = np.where((t > 2.0e-6) & (t < 2.3e-6) | (t > 3.5e-6), 1.8, 0.0)
    assert lockbench.lock_declared(t, lock, 0.9, 50e-9)[1] == pytest.approx(3.45e-6, abs=2e-9)


def test_lock_dropped_before_the_end_is_not_declared():
    t = grid(4e-6, 1e-9)
    lock = np.where((t > 2.0e-6) & (t < 3.9e-6), 1.8, 0.0)
    declared, delay = lockbench.lock_declared(t, lock, 0.9, 50e-9)
    assert declared == 0 and np.isnan(delay)


def test_lock_before_release_fails():
    t = grid(1e-6, 1e-9)
    with pytest.raises(BenchError):
        lockbench.lock_declared(t, np.where(t > 20e-9, 1.8, 0.0), 0.9, 50e-9)


def test_code_reads_the_most_significant_level_first():
    record = {"v(band2)": np.array([0.0, 1.8]), "v(band1)": np.array([1.8, 0.1]), "v(band0)": np.array([0.0, 1.7])}
    names = ("v(band2)", "v(band1)", "v(band0)")
    assert lockbench.code(record, names, 0.9) == 5
    assert lockbench.code(record, names, 0.9, at=0) == 2


def test_settling_record_missing_a_vector_fails():
    record = {name: np.zeros(4) for name in ["time"] + lockbench.SETTLING_VECTORS.split()}
    del record["v(lock)"]
    with pytest.raises(BenchError):
        lockbench.settling_figures(record, {"vctrl": {0: np.array([0.8, 1.2])}, "curves": {0}}, 1.8)


def test_settling_record_with_nan_fails():
    record = {name: np.zeros(4) for name in ["time"] + lockbench.SETTLING_VECTORS.split()}
    record["v(vctrl)"][2] = np.nan
    with pytest.raises(BenchError):
        lockbench.settling_figures(record, {"vctrl": {0: np.array([0.8, 1.2])}, "curves": {0}}, 1.8)


# phase step in the transistor run

def stepped_run(lag, step, drift, response, steady=5, stepped=5, missing=None):
    """Locked clocks whose reference moves by step after `steady` cycles, and a C1 trace.

    C1 drifts at `drift` V/s throughout and ramps by `response` V/s once the step is in.
    """
    t = grid(130e-9)
    turn = 3e-9 + steady * PERIOD + step
    ref = np.where(t < turn - PERIOD / 4, square(t, PERIOD, 3e-9), square(t, PERIOD, 3e-9 + step))
    fb = square(t, PERIOD, 3e-9 + lag)
    if missing is not None:
        fb[(t > missing) & (t < missing + PERIOD)] = 0.0
    c1 = 0.95 + drift * t + response * np.clip(t - turn, 0, None)
    return t, ref, fb, c1


@pytest.mark.parametrize("step, response, sign", [
    (-100e-12, +2e3, 1), (-100e-12, -2e3, 0), (+100e-12, -2e3, 1), (+100e-12, +2e3, 0)])
def test_correction_sign_follows_the_step(step, response, sign):
    t, ref, fb, c1 = stepped_run(20e-12, step, 0.0, response)
    checked = lockbench.correction(t, ref, fb, c1, 0.9, 5, 5, step)
    assert checked["right_sign"] == sign
    assert checked["correction_mv"] == pytest.approx(response * 50e-9 * 1e3, rel=0.05)
    assert checked["right_count"] == 1


def test_drift_before_the_step_is_taken_out():
    # C1 falls steadily, and the step slows the fall: the correction is upward
    t, ref, fb, c1 = stepped_run(20e-12, -100e-12, -4e3, +2e3)
    checked = lockbench.correction(t, ref, fb, c1, 0.9, 5, 5, -100e-12)
    assert checked["c1_change_mv"] < 0
    assert checked["correction_mv"] == pytest.approx(0.1, rel=0.05)
    assert checked["right_sign"] == 1


def test_phase_errors_before_and_after_the_step():
    t, ref, fb, c1 = stepped_run(20e-12, -100e-12, 0.0, 1e3)
    checked = lockbench.correction(t, ref, fb, c1, 0.9, 5, 5, -100e-12)
    assert checked["steady_phase_error_ps"] == pytest.approx(20, abs=1)
    assert checked["stepped_phase_error_ps"] == pytest.approx(120, abs=1)


def test_a_missing_divided_edge_is_the_wrong_count():
    t, ref, fb, c1 = stepped_run(20e-12, -100e-12, 0.0, 1e3, missing=70e-9)
    checked = lockbench.correction(t, ref, fb, c1, 0.9, 5, 5, -100e-12)
    assert checked["fb_count"] == 9
    assert checked["right_count"] == 0


def test_too_few_reference_cycles_fail():
    t, ref, fb, c1 = stepped_run(20e-12, -100e-12, 0.0, 1e3)
    keep = t < 70e-9
    with pytest.raises(BenchError):
        lockbench.correction(t[keep], ref[keep], fb[keep], c1[keep], 0.9, 5, 5, -100e-12)


def test_a_zero_step_fails():
    with pytest.raises(BenchError):
        lockbench.correction(*stepped_run(20e-12, 0.0, 0.0, 1e3), 0.9, 5, 5, 0.0)


# ripple and spur of the steady cycles

def test_steady_ripple_and_spur_of_a_known_tone():
    t = grid(80e-9)
    vctrl = 0.95 + 2e4 * t + 0.5e-3 * np.sin(2 * np.pi * 100e6 * t + 0.3)
    window = 3e-9 + PERIOD * np.arange(8)
    ripple = lockbench.steady_ripple(t, vctrl, window, 4)
    assert ripple == pytest.approx(0.5e-3, rel=0.01)
    # 1.5 GHz/V and 0.5 mV: 20 log10(750e3 / 200e6)
    assert lockbench.measure.spur_dbc(1.5e9, ripple, 100e6) == pytest.approx(-48.52, abs=0.05)


def test_transistor_record_missing_a_vector_fails():
    record = {name: np.zeros(4) for name in ["time"] + lockbench.TRANSISTOR_VECTORS.split()}
    del record["v(xpll.xcontrol.xlpf.vz)"]
    with pytest.raises(BenchError):
        lockbench.transistor_figures(record, 1.5e9, 1.8)


def test_figure_runs_line_names_each_run_and_is_not_a_figure():
    line = lockbench.figure_runs({"phase_error_ps": 10.0, "spur_dbc": -60.0, "kcco_ghz_per_v": 1.5})
    assert " = " not in line
    assert "settling: phase_error_ps" in line
    assert "transistor: spur_dbc" in line
    assert "vco fit: kcco_ghz_per_v" in line


def test_start_shift_moves_a_fast_ring_down():
    assert lockbench.start_shift(2e9, 808e6) == pytest.approx(-4e-3)
    assert lockbench.start_shift(2e9, 792e6) == pytest.approx(+4e-3)


@pytest.mark.parametrize("kcco", [0.0, -1e9, float("nan")])
def test_start_shift_of_a_ring_that_does_not_tune_fails(kcco):
    with pytest.raises(BenchError):
        lockbench.start_shift(kcco, 800e6)


def test_correction_counts_only_edges_after_start():
    t, ref, fb, c1 = stepped_run(20e-12, -100e-12, 0.0, 1e3)
    shifted = np.interp(t - 20e-9, t, ref, left=0.0)
    checked = lockbench.correction(t, shifted, fb, c1, 0.9, 3, 3, -100e-12, start=24e-9)
    assert checked["window"][0] == pytest.approx(33.0e-9, abs=30e-12)


def settling_record(vctrl_path, lock_at=3.0e-6, stop=4.0e-6):
    """A locked settling record whose vctrl follows vctrl_path(t)."""
    t = grid(stop, 20e-12)
    record = {"time": t, "v(ref)": square(t, PERIOD, 3e-9), "v(fb)": square(t, PERIOD, 3e-9 + 10e-12),
              "v(rst_n)": np.where(t > 50e-9, 1.8, 0.0), "v(lock)": np.where(t > lock_at, 1.8, 0.0),
              "v(en)": np.full_like(t, 1.8), "v(preset)": np.zeros_like(t),
              "v(vctrl)": vctrl_path(t) + 0.1e-3 * np.sin(2 * np.pi * 100e6 * t), "v(xcontrol.xlpf.vz)": np.full_like(t, 0.96),
              "v(ipump)": np.full_like(t, 0.75), "i(vdd)": np.full_like(t, -3.5e-3)}
    for name, level in (("band2", 1), ("band1", 1), ("band0", 0), ("n3", 1), ("n2", 0), ("n1", 0), ("n0", 0)):
        record[f"v({name})"] = np.full_like(t, 1.8 * level)
    return record


def test_settling_figures_of_a_known_record():
    table = {"vctrl": {6: np.array([0.8, 1.2])}, "curves": {6}}
    figures = lockbench.settling_figures(settling_record(lambda t: np.full_like(t, 0.96)), table, 1.8)
    assert figures["searched_band"] == 6 and figures["divide_n"] == 8
    assert figures["lock_declared"] == 1
    assert figures["lock_declared_us"] == pytest.approx(2.95, abs=0.01)
    assert figures["locked_settling"] == 1
    assert figures["phase_error_ps"] == pytest.approx(10, abs=1)
    assert figures["vctrl_lock_v"] == pytest.approx(0.96, abs=1e-5)
    assert figures["fit_covered"] == 1 and figures["fit_overshoot_mv"] == 0


def test_vctrl_overshoot_either_way_is_reported_and_a_lock_point_outside_the_fit_is_not_covered():
    table = {"vctrl": {6: np.array([0.8, 1.2])}, "curves": {6}}
    overshoot = lambda t: np.where((t > 2e-6) & (t < 2.5e-6), 1.25, 1.1)
    figures = lockbench.settling_figures(settling_record(overshoot), table, 1.8)
    assert figures["fit_overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert figures["settling_vctrl_high_v"] == pytest.approx(1.25, abs=2e-4)
    assert figures["fit_covered"] == 1
    undershoot = lambda t: np.where((t > 2e-6) & (t < 2.5e-6), 0.77, 0.9)
    figures = lockbench.settling_figures(settling_record(undershoot), table, 1.8)
    assert figures["fit_overshoot_mv"] == pytest.approx(30, abs=0.5)
    outside = lockbench.settling_figures(settling_record(lambda t: np.full_like(t, 1.22)), table, 1.8)
    assert outside["fit_covered"] == 0


# transistor loops

def test_the_transistor_run_copies_fb_and_steps_and_the_full_run_does_neither():
    held = lockbench.transistor_parameters(5, 0.95, 0.94, 10e-12)
    assert held["copy_fb"] == 1 and held["closed"] == 1
    assert (held["band"], held["divide"], held["vctrl0"], held["vz0"], held["lead"]) == (5, 8, 0.95, 0.94, 10e-12)
    assert (held["step_cycles"], held["step_shift"]) == (5, -100e-12)
    # the last of the ten cycles ends at most 11 periods after the hold
    assert held["runstop"] == pytest.approx(held["hold"] + 114e-9)
    full = lockbench.full_parameters(7, 1.8, 2e-6)
    assert full["copy_fb"] == 0 and full["closed"] == 0 and full["step_cycles"] == 0
    assert (full["release"], full["vctrl0"], full["lead"], full["runstop"]) == (100e-9, 0.9, 2e-9, 2e-6)


def test_the_png_title_names_the_view():
    assert lockbench.view(1) == "extracted"
    assert lockbench.view(0) == "schematic"


def test_a_settling_run_on_a_band_without_its_curve_is_not_covered():
    table = {"vctrl": {6: np.array([0.96])}, "curves": set()}
    figures = lockbench.settling_figures(settling_record(lambda t: np.full_like(t, 0.96)), table, 1.8)
    assert figures["fit_covered"] == 0


def test_a_later_settle_reads_only_the_later_cycles(tmp_path):
    t = np.arange(0, 40e-9, 5e-12)
    frequency = np.where(t < 20e-9, 820e6, 800e6)
    p0 = np.sin(2 * np.pi * np.cumsum(frequency) * 5e-12)
    np.savetxt(tmp_path / "fit_0.txt", np.column_stack([t, p0, t, -p0, t, np.full_like(t, 9e-6)]))
    early = lockbench.read_fit_points(tmp_path, [(5, 0.9)], 8e-9)[0][2]
    late = lockbench.read_fit_points(tmp_path, [(5, 0.9)], settle=24e-9)[0][2]
    assert early == pytest.approx(810e6, rel=5e-3)
    assert late == pytest.approx(800e6, rel=1e-3)
