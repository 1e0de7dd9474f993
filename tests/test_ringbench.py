from pathlib import Path

import numpy as np
import pytest

from essaline import plots, ringbench
from essaline.measure import MeasureError
from essaline.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent


def band_table(f_low_mhz, ratio, bands=2, vctrl=(0.70, 0.95, 1.20)):
    """Bands whose frequency rises linearly over vctrl by `ratio`, each band 1.2 times the last."""
    table = {}
    for band in range(bands):
        low = f_low_mhz * 1e6 * 1.2 ** band
        f = np.linspace(low, low * ratio, len(vctrl))
        table[band] = {"vctrl": np.array(vctrl), "f": f, "vring": np.linspace(1.0, 1.3, len(vctrl)),
                       "iring": f / 1e6 * 1e-6, "ipump": f / 1e6 * 1e-7}
    return table


def stage(t, frequency, lag=0.0):
    """Differential output of a stage lagging by `lag` periods."""
    return 1.2 * np.sin(2 * np.pi * frequency * (t - lag / frequency))


def test_point_figures_gives_frequency_lag_and_whole_cycle_means():
    t = np.arange(0, 10e-9, 1e-12)
    vring = 1.2 + 0.1 * np.sin(2 * np.pi * 1.6e9 * t)
    currents = (np.full_like(t, 1e-3), np.full_like(t, 5e-6))
    f, lag, mean_vring, (current, pump) = ringbench.point_figures(
        t, stage(t, 800e6), stage(t, 800e6, 0.125), vring, currents)
    assert f == pytest.approx(800e6, rel=1e-4)
    assert lag == pytest.approx(0.125, abs=1e-3)
    assert mean_vring == pytest.approx(1.2, abs=1e-4)
    assert current == pytest.approx(1e-3)
    assert pump == pytest.approx(5e-6)


def test_point_figures_tells_a_lead_from_a_lag():
    t = np.arange(0, 10e-9, 1e-12)
    _, lag, _, _ = ringbench.point_figures(t, stage(t, 500e6), stage(t, 500e6, -0.125), np.ones_like(t), ())
    assert lag == pytest.approx(0.875, abs=1e-3)
    _, lag, _, _ = ringbench.point_figures(t, stage(t, 500e6), stage(t, 500e6, 0.375), np.ones_like(t), ())
    assert lag == pytest.approx(0.375, abs=1e-3)


def test_point_figures_rejects_a_stopped_ring():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, np.full_like(t, 0.8), stage(t, 800e6), np.ones_like(t), ())


def test_point_figures_rejects_garbled_input():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, stage(t, 800e6), stage(t, 800e6, 0.125), np.ones(5), ())
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, stage(t, 800e6), stage(t, 800e6, 0.125), np.ones_like(t),
                                (np.full_like(t, np.nan),))


# overlap of adjacent bands

def test_overlap_of_two_bands():
    table = {0: {"f": [300e6, 400e6, 500e6]}, 1: {"f": [450e6, 600e6, 700e6]}}
    assert ringbench.overlap_pct(table) == pytest.approx((500 - 450) / 450 * 100)


def test_overlap_picks_the_worst_pair_in_either_order():
    table = {0: {"f": [100e6, 150e6, 200e6]}, 1: {"f": [180e6, 250e6, 300e6]},
             2: {"f": [290e6, 350e6, 400e6]}}
    assert ringbench.overlap_pct(table) == pytest.approx((300 - 290) / 290 * 100)
    table = {0: {"f": [100e6, 150e6, 200e6]}, 1: {"f": [195e6, 250e6, 300e6]},
             2: {"f": [200e6, 350e6, 400e6]}}
    assert ringbench.overlap_pct(table) == pytest.approx((200 - 195) / 195 * 100)


def test_a_gap_between_bands_is_a_negative_overlap():
    table = {0: {"f": [300e6, 400e6]}, 1: {"f": [500e6, 600e6]}}
    assert ringbench.overlap_pct(table) == pytest.approx(-20)


def test_overlap_needs_adjacent_bands():
    with pytest.raises(MeasureError):
        ringbench.overlap_pct({0: {"f": [1e8, 2e8]}})
    with pytest.raises(MeasureError):
        ringbench.overlap_pct({0: {"f": [1e8, 2e8]}, 2: {"f": [1e8, 2e8]}})
    with pytest.raises(MeasureError):
        ringbench.overlap_pct({0: {"f": [1e8, 2e8]}, 1: {"vring": [1.0, 1.2]}})


# band search and lock point

def test_search_picks_the_fastest_band_not_above_the_target():
    table = band_table(500, 2.0, bands=4)
    # at 0.95 V the bands run 750, 900, 1080 and 1296 MHz
    assert ringbench.searched_band(table, 0.95) == 0
    assert ringbench.searched_band(table, 0.95, target=1000e6) == 1
    assert ringbench.searched_band(table, 0.95, target=1100e6) == 2


def test_search_falls_back_to_band_zero_when_every_band_is_fast():
    assert ringbench.searched_band(band_table(900, 2.0, bands=3), 0.95) == 0


def test_search_rejects_a_voltage_outside_the_sweep():
    with pytest.raises(MeasureError):
        ringbench.searched_band(band_table(500, 2.0), 0.5)


def test_lock_point_of_a_linear_band():
    table = band_table(600, 2.0)
    point = ringbench.lock_point(table, 0)
    # 600 to 1200 MHz over 0.5 V: 800 MHz at 0.70 + 200/1200
    assert point["vctrl"] == pytest.approx(0.70 + 200 / 1200)
    assert point["kcco"] == pytest.approx(1.2e9)
    # frequency proportional to current
    assert point["elasticity"] == pytest.approx(1.0)
    assert point["ring_elasticity"] == pytest.approx(1.0)


def test_lock_point_elasticities_of_a_saturating_mirror():
    # the ring follows its own current, but the mirror gives it only part of
    # the rise in I_ctrl (and so in the pump current) between 0.95 and 1.2 V
    table = {0: {"vctrl": np.array([0.7, 0.95, 1.2]), "f": np.array([600e6, 700e6, 900e6]),
                 "iring": np.array([1e-3, 1.2e-3, 900 / 700 * 1.2e-3]),
                 "ipump": np.array([5e-6, 6e-6, 6e-6 * (900 / 700) ** 2])}}
    point = ringbench.lock_point(table, 0)
    assert point["ring_elasticity"] == pytest.approx(1.0)
    assert point["elasticity"] == pytest.approx(0.5)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(MeasureError):
        ringbench.lock_point(band_table(300, 2.0), 0)
    with pytest.raises(MeasureError):
        ringbench.lock_point(band_table(900, 2.0), 0)


# decks

def test_start_deck_runs_each_point_from_the_default_start(tmp_path):
    deck = ringbench.start_deck(Path("top.sp"), [(0, 0.7), (7, 1.2)], tmp_path)
    lines = deck.splitlines()
    assert lines[0].startswith("ring tuning point")
    assert lines[1] == ".include top.sp"
    assert "alterparam band=7" in lines and "alterparam vc=1.2" in lines
    assert lines.count("alterparam start_v=1") == 2
    assert deck.count("\ntran ") == 2 and deck.count("\nreset\n") == 2
    assert f"wrdata {tmp_path / 'start_1.txt'} {ringbench.PROBES}" in lines
    assert deck.rstrip().endswith(".end") and deck.count(".end\n") == 1


def test_start_run_covers_two_slow_periods_with_fifty_steps_a_typical_one():
    stop, step = ringbench.start_run(0, 0.7)
    period = 1 / 272e6
    assert stop == pytest.approx(2 * period / 0.75)
    assert step == pytest.approx(period / 50)
    assert ringbench.start_run(7, 1.2)[0] == pytest.approx(2 / 1275e6 / 0.75)
    assert ringbench.start_run(0, 0.7, slow=True)[0] == pytest.approx(3 * stop)


def test_read_deck_starts_each_point_at_its_own_mean_vring(tmp_path):
    deck = ringbench.read_deck(Path("top.sp"), [(0, 0.7), (7, 1.2)], [(4e-9, 0.81), (0.8e-9, 1.42)], tmp_path)
    lines = deck.splitlines()
    assert "alterparam start_v=0.81" in lines and "alterparam start_v=1.42" in lines
    # the start-up run, then two skipped cycles and three read, at 20 ps or fifty steps a cycle if finer
    assert "tran 5p 2.32e-08 0 2e-11" in lines
    assert "tran 5p 4.64e-09 0 1.6e-11" in lines
    assert lines.index("alterparam start_v=0.81") < lines.index("tran 5p 2.32e-08 0 2e-11")


def test_the_bench_deck_has_the_parameters_it_sets():
    text = (ROOT / "benches" / "ring.sp").read_text()
    assert ".param band=" in text and " vc=" in text and " start_v=" in text
    assert " vco\n" in text and "vvco " in text and "essaline_clock" in text
    start = text.index("\n.ic ")
    ic = text[start:text.index("\n\n", start)].replace("\n+", " ")
    for net in ("p4", "p3", "xvco.vring"):
        assert f"v({net})={{start_v}}" in ic
    for net in ("p0", "p7"):
        assert f"v({net})=0 " in ic
    # stages 1 and 2 part way, as in a cycle with the stages 1/8 of a period apart
    for net, share in (("p1", 0.3), ("p5", 0.7), ("p2", 0.7), ("p6", 0.3)):
        assert f"v({net})={{{share}*start_v}}" in ic


def test_last_cycle_gives_the_period_and_mean_vring_of_the_last_cycle():
    t = np.arange(0, 10e-9, 1e-12)
    # vring steps from 1.0 to 0.8 V at 5 ns, so only the last cycle sees 0.8 V
    vring = np.where(t < 5e-9, 1.0, 0.8)
    period, mean = ringbench.last_cycle(t, stage(t, 400e6, -0.1), vring)
    assert period == pytest.approx(2.5e-9, rel=1e-4)
    assert mean == pytest.approx(0.8, abs=1e-4)


def test_last_cycle_needs_a_whole_cycle():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        ringbench.last_cycle(t, stage(t, 400e6, 0.3), np.ones_like(t))
    with pytest.raises(MeasureError):
        ringbench.last_cycle(t, stage(t, 800e6), np.ones(5))


# ring current from the supply

def test_ring_current_takes_the_diode_and_pump_off_the_supply():
    # 2 mA from the supply, of which 10 uA is the pump and 80 uA the diode
    assert ringbench.ring_current(-2e-3, 10e-6) == pytest.approx(2e-3 - 90e-6)


def test_ring_current_rejects_a_supply_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        ringbench.ring_current(2e-3, 10e-6)
    with pytest.raises(MeasureError):
        ringbench.ring_current(-2e-3, -10e-6)
    with pytest.raises(MeasureError):
        ringbench.ring_current(float("nan"), 10e-6)


class FakeCorner:
    """Writes canned records where each run would, keyed by run name and point index."""

    def __init__(self, folder, records):
        self.folder = folder
        self.top = ROOT / "cells" / "essaline.sp"
        self.records = records
        self.runs = []
        self.decks = {}

    def run(self, name, body):
        self.runs.append(name)
        self.decks[name] = body
        prefix = {"ring_start": "start", "ring_start_slow": "slow", "ring": "point", "ring_long": "long"}[name]
        for index, data in self.records.get(name, {}).items():
            np.savetxt(self.folder / f"{prefix}_{index}.txt", data)
        return ""


def supply_columns(t, current, pump):
    """The vco's supply current (negative, as ngspice gives it) and the pump current."""
    supply = -(current + (1 + ringbench.DIODE_UNITS) * pump)
    return [np.full_like(t, supply), np.full_like(t, pump)]


def record(frequency, vring=1.2, current=1e-3, lag=0.125, length=16e-9, step=2e-12):
    t = np.arange(0, length, step)
    p0 = 0.6 + stage(t, frequency) / 2
    p1 = 0.6 + stage(t, frequency, lag) / 2
    columns = [t, p0, 1.2 - p0, p1, 1.2 - p1, np.full_like(t, vring)] + supply_columns(t, current, current / 20)
    return np.column_stack(columns)


def runs(start, read, slow=None):
    records = {"ring_start": start, "ring": read}
    if slow is not None:
        records["ring_start_slow"] = slow
    return records


def test_tuning_table_reads_each_point(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6, 0.98), 1: record(900e6, 1.31)},
                                       {0: record(500e6, 1.0, 0.5e-3), 1: record(900e6, 1.3, 1e-3)}))
    table = ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    assert corner.runs == ["ring_start", "ring"]
    assert table[3]["f"] == pytest.approx([500e6, 900e6], rel=1e-3)
    assert table[3]["vring"] == pytest.approx([1.0, 1.3])
    assert table[3]["iring"] == pytest.approx([0.5e-3, 1e-3])
    assert table[3]["ipump"] == pytest.approx([25e-6, 50e-6])


def test_the_read_starts_from_the_start_up_runs_vring_and_period(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6, 0.98), 1: record(900e6, 1.31)},
                                       {0: record(500e6), 1: record(900e6)}))
    ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    lines = corner.decks["ring"].splitlines()
    assert "alterparam start_v=0.98" in lines and "alterparam start_v=1.31" in lines
    assert f"tran 5p {5.8 / 500e6:.6g} 0 2e-11" in lines


def test_a_start_up_run_without_a_whole_cycle_is_run_again_longer(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(150e6, length=8e-9), 1: record(900e6)},
                                       {0: record(150e6, length=50e-9), 1: record(900e6)},
                                       slow={0: record(150e6, 0.7, length=30e-9)}))
    table = ringbench.tuning_table(corner, bands=(0,), vctrls=(0.7, 1.2))
    assert corner.runs == ["ring_start", "ring_start_slow", "ring"]
    assert "alterparam start_v=0.7" in corner.decks["ring"].splitlines()
    assert table[0]["f"] == pytest.approx([150e6, 900e6], rel=1e-3)


def test_a_point_still_without_a_cycle_fails(tmp_path):
    short = record(150e6, length=8e-9)
    corner = FakeCorner(tmp_path, runs({0: short, 1: record(900e6)}, {}, slow={0: short}))
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(0,), vctrls=(0.7, 1.2))


def test_the_read_skips_the_first_two_cycles(tmp_path):
    # the first two whole cycles, from 0.625 ns, run at 400 MHz and the rest at 500 MHz
    t = np.arange(0, 16e-9, 2e-12)
    phase = np.where(t < 5.625e-9, t * 400e6 - 0.25, 2 + (t - 5.625e-9) * 500e6)
    read = record(500e6)
    read[:, 1] = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    read[:, 2] = 1.2 - read[:, 1]
    read[:, 3] = 0.6 + 0.6 * np.sin(2 * np.pi * (phase - 0.125))
    read[:, 4] = 1.2 - read[:, 3]
    corner = FakeCorner(tmp_path, runs({0: record(500e6), 1: record(900e6)}, {0: read, 1: record(900e6)}))
    table = ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    assert table[3]["f"][0] == pytest.approx(500e6, rel=1e-4)


def test_a_read_short_of_three_cycles_fails(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6), 1: record(900e6)},
                                       {0: record(500e6, length=9e-9), 1: record(900e6)}))
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_the_wrong_mode(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6), 1: record(900e6)},
                                       {0: record(500e6), 1: record(900e6, lag=0.375)}))
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_a_missing_point(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6), 1: record(900e6)}, {0: record(500e6)}))
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    corner = FakeCorner(tmp_path / "start", runs({0: record(500e6)}, {0: record(500e6), 1: record(900e6)}))
    (tmp_path / "start").mkdir()
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_a_garbled_record(tmp_path):
    corner = FakeCorner(tmp_path, runs({0: record(500e6), 1: record(900e6)},
                                       {0: record(500e6)[:, :7], 1: record(900e6)}))
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_settling_compares_the_read_with_the_end_of_the_long_run(tmp_path):
    # the long run starts 3 % fast at band 0 and ends at the read's frequency
    t = np.arange(0, 60e-9, 5e-12)
    slow = 270e6 * (1 + 0.03 * np.exp(-t / 5e-9))
    phase = np.cumsum(slow) * 5e-12
    p0 = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    p1 = 0.6 + 0.6 * np.sin(2 * np.pi * (phase - 0.125))
    columns = [t, p0, 1.2 - p0, p1, 1.2 - p1, np.full_like(t, 0.8)] + supply_columns(t, 3e-4, 4e-6)
    long_band0 = np.column_stack(columns)
    corner = FakeCorner(tmp_path, {"ring_start": {0: record(270e6, length=12e-9), 1: record(1.27e9)},
                                   "ring": {0: record(270.27e6, length=26e-9), 1: record(1.27e9)},
                                   "ring_long": {0: long_band0, 1: record(1.27e9 / 0.998, length=20e-9)}})
    figures = ringbench.settling_figures(corner, [(0, 0.7), (7, 1.2)])
    assert figures["long_b0_700mv_mhz"] == pytest.approx(270, rel=1e-5)
    assert figures["settling_error_b0_700mv_pct"] == pytest.approx(0.1, abs=2e-3)
    # the worst is taken by size, so the slow read at band 7 sets it
    assert figures["settling_error_b7_1200mv_pct"] == pytest.approx(-0.2, abs=2e-3)
    assert figures["settling_error_pct"] == pytest.approx(0.2, abs=2e-3)
    lines = corner.decks["ring_long"].splitlines()
    assert "tran 5p 6e-08 0 2e-11" in lines and "tran 5p 6e-08 0 1.575e-11" in lines


def test_window_figures_take_the_ends_of_the_outer_bands():
    table = band_table(300, 2.0, bands=8)
    figures = ringbench.window_figures(table)
    assert figures["low_mhz"] == pytest.approx(300)
    assert figures["high_mhz"] == pytest.approx(300 * 1.2 ** 7 * 2.0)
    assert figures["overlap_pct"] == pytest.approx((2.0 / 1.2 - 1) * 100)
    assert figures["f_b3_700mv_mhz"] == pytest.approx(300 * 1.2 ** 3)
    assert figures["f_b3_1200mv_mhz"] == pytest.approx(300 * 1.2 ** 3 * 2.0)


def test_tuning_plot_is_written_and_rejects_bad_tables(tmp_path):
    path = tmp_path / "curves.png"
    plots.tuning_curves_png(path, band_table(300, 2.0, bands=3), "test")
    assert path.read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(ValueError):
        plots.tuning_curves_png(tmp_path / "bad.png", {}, "test")
    with pytest.raises(ValueError):
        plots.tuning_curves_png(tmp_path / "bad.png", {0: {"vctrl": [0.7, 1.2], "f": [1e8]}}, "test")


# which vco ran

def test_vco_view_tells_the_schematic_from_the_extraction():
    schematic = "\n".join((ROOT / "cells" / name).read_text() for name in ("vco.sp", "vi.sp", "ring.sp"))
    assert ringbench.vco_view(schematic) == "schematic"
    extracted = (ROOT / "tests" / "cases" / "vco_extracted.sp").read_text()
    assert ringbench.vco_view(extracted) == "extracted"
    with pytest.raises(BenchError):
        ringbench.vco_view((ROOT / "tests" / "cases" / "ring_cell.sp").read_text())


# start decks

@pytest.mark.parametrize("name", ["ringstart.sp", "start.sp"])
def test_start_decks_hold_the_vco_in_the_common_mode_state(name):
    text = (ROOT / "benches" / name).read_text()
    assert "xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco" in text
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    for net in ("p0", "p4", "p2", "p6"):
        assert f"v({net})=1.2" in ic
    for net in ("p1", "p5", "p3", "p7"):
        assert f"v({net})=0" in ic
    assert "v(xvco.vring)=" in ic
    assert "foreach band 0 7" in text and 'echo "started_cycles = $&worst"' in text


def test_start_deck_loads_each_buffer_as_in_the_top():
    text = (ROOT / "benches" / "start.sp").read_text()
    for k in range(8):
        assert sum(line.startswith(f"xs{k}") and line.split()[1] == f"ph{k}" and line.endswith(" sampler")
                   for line in text.splitlines()) == 4
        assert f"croute{k} ph{k} 0 50f" in text
        assert f"xd{k} aux{k} vdd 0 div_dummy" in text


def test_band_figures_give_the_control_voltage_at_the_target():
    figures = ringbench.band_figures(band_table(600, 2.0), 0)
    assert figures["reaches_target"] == 1
    assert figures["target_vctrl_v"] == pytest.approx(0.70 + 200 / 1200)
    assert figures["f_b0_1200mv_mhz"] == pytest.approx(1200)


def test_band_figures_of_a_band_short_of_the_target():
    figures = ringbench.band_figures(band_table(300, 2.0), 0)
    assert figures["reaches_target"] == 0
    assert "target_vctrl_v" not in figures
