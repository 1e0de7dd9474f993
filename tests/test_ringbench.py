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
                       "iring": f / 1e6 * 1e-6}
    return table


def differential(t, frequency, phase=0.0):
    p0 = 0.6 * (1 + np.sin(2 * np.pi * frequency * t + phase))
    p4 = 0.6 * (1 - np.sin(2 * np.pi * frequency * t + phase))
    return p0, p4


# frequency, vring and current of one point

def test_point_figures_gives_frequency_and_whole_cycle_means():
    t = np.arange(0, 10e-9, 1e-12)
    p0, p4 = differential(t, 800e6)
    vring = 1.2 + 0.1 * np.sin(2 * np.pi * 1.6e9 * t)
    current = np.full_like(t, 1e-3)
    f, mean_vring, mean_current = ringbench.point_figures(t, p0, p4, vring, current)
    assert f == pytest.approx(800e6, rel=1e-4)
    assert mean_vring == pytest.approx(1.2, abs=1e-4)
    assert mean_current == pytest.approx(1e-3)


def test_point_figures_reads_the_pair_in_its_order():
    # p4 - p0 rises half a period later, so the same figures come out, but a
    # frequency of twice the ring's would mean both edges were counted
    t = np.arange(0, 10e-9, 1e-12)
    p0, p4 = differential(t, 500e6)
    f, _, _ = ringbench.point_figures(t, p4, p0, np.ones_like(t), np.ones_like(t))
    assert f == pytest.approx(500e6, rel=1e-4)


def test_point_figures_rejects_a_stopped_ring():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, np.full_like(t, 0.9), np.full_like(t, 0.1), np.ones_like(t), np.ones_like(t))


def test_point_figures_rejects_garbled_input():
    t = np.arange(0, 10e-9, 1e-12)
    p0, p4 = differential(t, 800e6)
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, p0, p4, np.ones(5), np.ones_like(t))
    with pytest.raises(MeasureError):
        ringbench.point_figures(t, p0, p4, np.ones_like(t), np.full_like(t, np.nan))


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


def test_lock_point_elasticity_of_a_saturating_ring():
    table = {0: {"vctrl": np.array([0.7, 0.95, 1.2]), "f": np.array([600e6, 700e6, 900e6]),
                 "iring": np.array([1e-3, 1.2e-3, 1.96e-3])}}
    point = ringbench.lock_point(table, 0)
    # f rises as the square root of current between the two upper points
    assert point["elasticity"] == pytest.approx(np.log(900 / 700) / np.log(1.96 / 1.2))
    assert point["elasticity"] < 0.6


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
    assert "vsense" in text and "essaline_clock" in text


class FakeCorner:
    def __init__(self, folder, records):
        self.folder = folder
        self.top = ROOT / "cells" / "essaline.sp"
        self.records = records

    def run(self, name, body):
        for index, data in self.records.items():
            np.savetxt(self.folder / f"point_{index}.txt", data)
        return ""


def record(frequency, vring=1.2, current=1e-3):
    t = np.arange(0, 10e-9, 2e-12)
    p0, p4 = differential(t, frequency)
    return np.column_stack([t, p0, t, p4, t, np.full_like(t, vring), t, np.full_like(t, current)])


def test_tuning_table_reads_each_point(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6, 1.0, 0.5e-3), 1: record(900e6, 1.3, 1e-3)})
    table = ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))
    assert table[3]["f"] == pytest.approx([500e6, 900e6], rel=1e-3)
    assert table[3]["vring"] == pytest.approx([1.0, 1.3])
    assert table[3]["iring"] == pytest.approx([0.5e-3, 1e-3])


def test_tuning_table_fails_on_a_missing_point(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6)})
    with pytest.raises(BenchError):
        ringbench.tuning_table(corner, bands=(3,), vctrls=(0.7, 1.2))


def test_tuning_table_fails_on_a_garbled_record(tmp_path):
    corner = FakeCorner(tmp_path, {0: record(500e6)[:, :5], 1: record(900e6)})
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
