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


# deck and records

def test_deck_sets_every_point_and_keeps_the_title():
    deck = ringbench.tuning_deck("title line\nvdd vdd 0 1.8\n.end\n", Path("top.sp"),
                                 [(0, 0.7), (7, 1.2)], Path("run"))
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include top.sp"
    assert "alterparam band=7" in lines and "alterparam vc=1.2" in lines
    assert deck.count("\ntran ") == 2
    assert deck.count(".end\n") == 1 and deck.rstrip().endswith(".end")


def test_the_bench_deck_has_the_parameters_it_sets():
    text = (ROOT / "benches" / "ring.sp").read_text()
    assert ".param band=" in text and " vc=" in text
    assert " vco\n" in text and "vvco " in text and "essaline_clock" in text
    deck = ringbench.tuning_deck(text, Path("top.sp"), [(0, 0.7)], Path("run"))
    assert "v(p0) v(p4) v(p1) v(p5) v(xvco.vring) i(vvco) i(vpump)" in deck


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
    def __init__(self, folder, records, slow=None):
        self.folder = folder
        self.top = ROOT / "cells" / "essaline.sp"
        self.records = {"ring": ("point", records), "ring_slow": ("slow", slow or {})}
        self.runs = []

    def run(self, name, body):
        self.runs.append(name)
        prefix, records = self.records[name]
        for index, data in records.items():
            np.savetxt(self.folder / f"{prefix}_{index}.txt", data)
        return ""


def supply_columns(t, current, pump):
    """The vco's supply current (negative, as ngspice gives it) and the pump current."""
    supply = -(current + (1 + ringbench.DIODE_UNITS) * pump)
    return [np.full_like(t, supply), np.full_like(t, pump)]


def record(frequency, vring=1.2, current=1e-3, lag=0.125):
    t = np.arange(0, 10e-9, 2e-12)
    p0 = 0.6 + stage(t, frequency) / 2
    p1 = 0.6 + stage(t, frequency, lag) / 2
    columns = [p0, 1.2 - p0, p1, 1.2 - p1, np.full_like(t, vring)] + supply_columns(t, current, current / 20)
    return np.column_stack([value for column in columns for value in (t, column)])


def test_tuning_table_reads_each_point(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6, 1.0, 0.5e-3), 1: record(900e6, 1.3, 1e-3)})
    table = ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    assert table[3]["f"] == pytest.approx([500e6, 900e6], rel=1e-3)
    assert table[3]["vring"] == pytest.approx([1.0, 1.3])
    assert table[3]["iring"] == pytest.approx([0.5e-3, 1e-3])
    assert table[3]["ipump"] == pytest.approx([25e-6, 50e-6])


def test_a_slow_point_is_run_again_with_a_longer_record(tmp_path):
    # 150 MHz gives one cycle in the first 10 ns record and so is run again
    t = np.arange(0, 70e-9, 5e-12)
    p0 = 0.6 + stage(t, 60e6) / 2
    p1 = 0.6 + stage(t, 60e6, 0.125) / 2
    columns = [p0, 1.2 - p0, p1, 1.2 - p1, np.full_like(t, 0.7)] + supply_columns(t, 2e-4, 3e-6)
    slow = np.column_stack([value for column in columns for value in (t, column)])
    corner = FakeCorner(tmp_path, {0: record(150e6), 1: record(900e6)}, slow={0: slow})
    table = ringbench.tuning_table(corner, bands=(0,), vctrls=(0.7, 1.2))
    assert corner.runs == ["ring", "ring_slow"]
    assert table[0]["f"] == pytest.approx([60e6, 900e6], rel=1e-3)
    assert table[0]["iring"][0] == pytest.approx(2e-4)


def test_a_point_still_too_slow_fails(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(150e6), 1: record(900e6)}, slow={0: record(150e6)})
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(0,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_the_wrong_mode(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6), 1: record(900e6, lag=0.375)})
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_a_missing_point(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6)})
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_a_garbled_record(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6)[:, :12], 1: record(900e6)})
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_window_figures_take_the_ends_of_the_outer_bands():
    table = band_table(300, 2.0, bands=8)
    figures = ringbench.window_figures(table)
    assert figures["low_mhz"] == pytest.approx(300)
    assert figures["high_mhz"] == pytest.approx(300 * 1.2 ** 7 * 2.0)
    assert figures["overlap_pct"] == pytest.approx((2.0 / 1.2 - 1) * 100)
    assert figures["f_b3_950mv_mhz"] == pytest.approx(300 * 1.2 ** 3 * 1.5)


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
