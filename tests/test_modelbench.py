from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from essaline import loopfit, modelbench
from essaline.spice import BenchError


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
    assert loopfit.vco_extracted(Netlist(SCHEMATIC_VCO)) == 0
    assert loopfit.vco_extracted(Netlist(EXTRACTED_VCO)) == 1
    with pytest.raises(BenchError):
        loopfit.vco_extracted(Netlist(SCHEMATIC_VCO.replace("vco", "oscillator")))


# band search

def test_search_keeps_the_fastest_band_not_above_the_target():
    table = {band: 450e6 + 50e6 * band for band in range(8)}
    assert loopfit.searched_band(table.__getitem__, 8) == 7
    assert loopfit.searched_band(table.__getitem__, 6) == 3
    faster = {band: 480e6 + 50e6 * band for band in range(8)}
    assert loopfit.searched_band(faster.__getitem__, 8) == 6
    slow = {band: 200e6 for band in range(8)}
    assert loopfit.searched_band(slow.__getitem__, 8) == 7
    fast = {band: 2e9 for band in range(8)}
    assert loopfit.searched_band(fast.__getitem__, 8) == 0


# per-cycle frequency and the agreement figure

def edges_from(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# reading the decks' output

class Folder:
    def __init__(self, path):
        self.folder = path


CASES = Path(__file__).resolve().parent / "cases"


def test_printed_value_must_appear_once():
    log = "Circuit: model bench\npreset_v = 0.888545\n"
    assert loopfit.printed(log, "preset_v") == pytest.approx(0.888545)
    with pytest.raises(BenchError):
        loopfit.printed(log + "preset_v = 0.9\n", "preset_v")
    with pytest.raises(BenchError):
        loopfit.printed("Circuit: model bench\n", "preset_v")
    with pytest.raises(BenchError):
        loopfit.printed("preset_v = failed\n", "preset_v")


def test_garbled_or_missing_record_fails():
    with pytest.raises(BenchError):
        loopfit.load(Folder(CASES), "model_dc_garbled.txt", 3)
    with pytest.raises(BenchError):
        loopfit.load(Folder(CASES), "no_such_record.txt", 3)


def test_bench_fails_without_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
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
    filled = loopfit.stepped_values(grid, poles)
    assert filled == pytest.approx([20e6, 20e6 + 10e6 * 0.15 / 0.19, 30e6, 30e6 + 10e6 * 0.08 / 0.31, 40e6])
    assert loopfit.stepped_values(grid[:3], [np.nan, 25e6, np.nan]) == pytest.approx([25e6] * 3)
    with pytest.raises(BenchError):
        loopfit.stepped_values(grid, [np.nan] * 5)


def test_slow_record_is_longer_by_its_factor():
    assert loopfit.record_length(0, slow=True) == pytest.approx(3 * loopfit.record_length(0))
    assert loopfit.record_length(0) > loopfit.record_length(7)


# points the search and the lock points need

def fake_fit(monkeypatch, band0_hz):
    """fit_parameters on made-up blocks whose bands step by 60 MHz and rise 1.2 GHz/V; the vco runs it asked for."""
    runs = []

    def table(corner, bands, vctrls, stepped_band=None, stepped_points=(), name="vco"):
        runs.append((tuple(round(v, 4) for v in vctrls), stepped_band, tuple(stepped_points), name))
        rows = {}
        for band in bands:
            stepped = [band == stepped_band and index in stepped_points for index in range(len(vctrls))]
            rows[band] = {"f": np.array([band0_hz + 60e6 * band + 1.2e9 * (v - 0.9) for v in vctrls]),
                          "vring": np.full(len(vctrls), 0.8), "ipump": np.full(len(vctrls), 1e-6),
                          "pole": np.array([20e6 + 40e6 * (v - 0.7) if s else np.nan for v, s in zip(vctrls, stepped)]),
                          "load": np.array([200e-15 if s else np.nan for s in stepped])}
        return rows

    sweep = {"vctrl": np.linspace(0.65, 1.25, 121)}
    sweep.update(ipump=1e-6 + 1e-5 * sweep["vctrl"], i_up=np.full(121, 10e-6), i_dn=np.full(121, 10e-6))

    class Corner:
        name = "tt"
        vdd = 1.8

    monkeypatch.setattr(loopfit, "vco_table", table)
    monkeypatch.setattr(loopfit, "vco_extracted", lambda corner: 1)
    monkeypatch.setattr(loopfit, "pump_sweep", lambda corner, band: (0.9, sweep))
    monkeypatch.setattr(loopfit, "detector_reset", lambda corner, band, vctrl: (300e-12, 290e-12))
    monkeypatch.setattr(loopfit, "loop_filter", lambda corner, vctrl: (16e3, 20e-12, 1e-12))
    figures = {}
    params, searched = loopfit.fit_parameters(Corner(), figures)
    return runs, params, searched, figures


def test_fit_runs_the_bands_around_the_preset_when_every_lock_point_lies_there(monkeypatch):
    # band 0 gives 400 MHz at the preset and band 7 800 MHz at 0.88 V
    runs, params, searched, figures = fake_fit(monkeypatch, 400e6)
    assert runs == [((0.86, 0.9, 0.98), 7, (0, 2), "vco")]
    assert searched == {4: 0, 5: 1, 6: 3, 7: 5, 8: 7}
    assert params.vctrl_points == pytest.approx([0.86, 0.9, 0.98])
    assert sorted(params.tuning) == [str(band) for band in range(8)]
    assert params.vi_pole_hz == pytest.approx([26.4e6, 28e6, 31.2e6])
    assert params.c2 == pytest.approx(1.2e-12)
    assert figures["vco_points"] == 24


def test_fit_adds_the_bottom_for_a_lock_point_below_the_grid(monkeypatch):
    # band 0 gives 500 MHz at the preset, so N = 4 locks near 0.82 V
    runs, params, searched, figures = fake_fit(monkeypatch, 500e6)
    assert runs == [((0.86, 0.9, 0.98), 7, (0, 2), "vco"), ((0.7,), 7, (0,), "vco_ends")]
    assert searched[4] == 0
    assert params.vctrl_points == pytest.approx([0.7, 0.86, 0.9, 0.98])
    assert params.tuning["0"] == pytest.approx([260e6, 452e6, 500e6, 596e6])
    assert params.vi_pole_hz == pytest.approx([20e6, 26.4e6, 28e6, 31.2e6])
    assert figures["vco_points"] == 32


def test_fit_adds_the_top_for_a_lock_point_above_the_grid(monkeypatch):
    # band 7 gives 700 MHz at the preset, so N = 8 locks near 1.0 V
    runs, params, searched, figures = fake_fit(monkeypatch, 280e6)
    assert runs[1] == ((1.2,), 7, (0,), "vco_ends")
    assert searched[8] == 7
    assert params.vctrl_points == pytest.approx([0.86, 0.9, 0.98, 1.2])


def test_outer_points_follow_the_searched_bands():
    table = {0: {"f": np.array([450e6, 500e6, 600e6])}, 7: {"f": np.array([700e6, 760e6, 790e6])}}
    assert loopfit.outer_points(table, {4: 0, 8: 7}) == ["bottom", "top"]
    assert loopfit.outer_points(table, {5: 0}) == []
    assert loopfit.outer_points(table, {7: 7}) == []


# preset from a cold filter

def cold_record(params, times):
    c1_voltage, vctrl = modelbench.loop_model().preset_response(params, 0.0, 0.0, times)
    return np.column_stack([times, vctrl, c1_voltage])


def loop_case(**changes):
    import dataclasses
    params = modelbench.loop_model().LoopParameters.from_json(CASES / "loop_tt.json")
    return dataclasses.replace(params, **changes)


# uneven steps, as the simulator writes them
RECORD_TIMES = np.concatenate([np.linspace(0, 20e-9, 201), np.linspace(21e-9, 1.4e-6, 700)])


@pytest.mark.parametrize("preset_r, switch_r", [(1e3, 300.0), (2e3, 300.0), (1e3, 5e3)])
def test_preset_fit_recovers_the_source(preset_r, switch_r):
    params = loop_case()
    record = cold_record(loop_case(preset_r=preset_r, switch_r=switch_r), RECORD_TIMES)
    fitted_r, fitted_switch, error, window_error = loopfit.fit_preset(record, params)
    assert fitted_r == pytest.approx(preset_r, rel=1e-3)
    assert fitted_switch == pytest.approx(switch_r, rel=1e-2)
    assert error < 1e-5
    assert window_error <= error


def test_preset_fit_error_shows_a_record_it_can_not_follow():
    params = loop_case()
    record = cold_record(loop_case(preset_r=1e3, switch_r=300.0), RECORD_TIMES)
    record[:, 1:] *= 1.02
    assert loopfit.fit_preset(record, params)[2:] == pytest.approx((0.02 * params.preset_v,) * 2, rel=1e-2)

    # vctrl 3 mV high in the second window only, and C1 2 mV low at the release
    record = cold_record(loop_case(preset_r=1e3, switch_r=300.0), RECORD_TIMES)
    record[(record[:, 0] > 0.7e-6) & (record[:, 0] < 0.8e-6), 1] += 3e-3
    assert loopfit.fit_preset(record, params)[3] == pytest.approx(3e-3, rel=1e-2)
    record[:, 2] -= 2e-3 * (record[:, 0] > 1.3e-6)
    record[:, 1] -= 3e-3 * ((record[:, 0] > 0.7e-6) & (record[:, 0] < 0.8e-6))
    assert loopfit.fit_preset(record, params)[3] == pytest.approx(2e-3, rel=1e-2)


def test_cold_preset_figures():
    params = loop_case(preset_r=1e3, switch_r=1.0)
    window, residual = loopfit.cold_preset(params)
    tau = 1e3 * (params.c1 + params.c2)
    assert window == pytest.approx(params.preset_v * np.exp(-0.24e-6 / tau), rel=1e-2)
    assert residual == pytest.approx(-params.preset_v * np.exp(-1.36e-6 / tau), rel=1e-2)
    assert loopfit.cold_preset(loop_case()) == (0.0, 0.0)

    # Without the switch C1 lags far behind vctrl at the release.
    params = loop_case(preset_r=1e3)
    g_source, g_r1 = 1e-3, 1 / params.r1
    network = np.array([[-g_r1 / params.c1, g_r1 / params.c1, 0.0],
                        [g_r1 / params.c2, -(g_r1 + g_source) / params.c2, g_source / params.c2],
                        [0.0, 0.0, 0.0]])
    c1_voltage, vctrl, _ = expm(network * 1.36e-6) @ np.array([0.0, 0.0, params.preset_v])
    assert abs(vctrl - params.preset_v) < 0.1 * abs(c1_voltage - params.preset_v)
    assert loopfit.cold_preset(params)[1] == pytest.approx(c1_voltage - params.preset_v, rel=1e-6)


def test_garbled_or_missing_preset_record_fails(tmp_path):
    good = cold_record(loop_case(preset_r=1e3, switch_r=300.0), RECORD_TIMES)
    broken = [good[:, :2], good[:2], good[::-1], good[good[:, 0] < 1e-6], good[1:]]
    with_nan = good.copy()
    with_nan[50, 1] = np.nan
    broken.append(with_nan)
    for record in broken:
        with pytest.raises(BenchError):
            loopfit.fit_preset(record, loop_case())

    class Silent:
        folder = tmp_path
        top = tmp_path / "top.sp"
        name = "tt"

        def run(self, name, body):
            return "no record written\n"

    with pytest.raises(BenchError):
        loopfit.preset_transient(Silent(), 7, 1.2)
    (tmp_path / "model_preset.txt").write_text("0 0 0\n1e-9 garbled 0.1\n")
    with pytest.raises(BenchError):
        loopfit.preset_transient(Silent(), 7, 1.2)
