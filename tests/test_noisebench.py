import math
from pathlib import Path

import numpy as np
import pytest

from essaline import noisebench as nb
from essaline.measure import MeasureError
from essaline.spice import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
BOLTZMANN = 1.380649e-23


def synthetic_crossings(steps, period=PERIOD, cycles=None, drift=0.0, settling=0.0):
    """Rising crossings of a ring kicked at kick_schedule's times, each kick moving later crossings by -dphi T/2pi.

    The cycle right after a kick carries an extra 30 % of the step that has died
    out by the next one, as a ring's amplitude disturbance would.
    """
    times, charges = nb.kick_schedule(len(steps), 5, period)
    centres = nb.kick_centres(times)
    cycles = cycles or int((centres[-1] + 6 * period) / period)
    k = np.arange(cycles)
    crossings = 0.1 * period + k * period + drift * (k / cycles) ** 2
    # start-up settling: the period is short by `settling` at t = 0 and recovers with 5 ns
    crossings -= settling * 5e-9 / period * (1 - np.exp(-crossings / 5e-9))
    for centre, dphi in zip(centres, steps):
        shift = -dphi * period / (2 * math.pi)
        after = crossings > centre
        first = np.flatnonzero(after)[0]
        crossings[after] += shift
        crossings[first] += 0.3 * shift
    return crossings, centres


# phase reading

def test_kick_shifts_recovers_each_step_and_its_sign():
    steps = np.array([4e-3, -2e-3, 1e-3, 3e-3, -5e-3, 0.0, 2.5e-3, 1.5e-3])
    crossings, centres = synthetic_crossings(steps, drift=2e-13)
    result = nb.kick_shifts(crossings, centres, PERIOD)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["dphi"] == pytest.approx(steps, abs=2e-5)


def test_kick_shifts_take_out_the_start_up_settling():
    steps = np.array([4e-3, -2e-3, 1e-3, 3e-3, -5e-3, 0.0, 2.5e-3, 1.5e-3])
    crossings, centres = synthetic_crossings(steps, settling=5e-12)
    result = nb.kick_shifts(crossings, centres, PERIOD)
    assert result["dphi"] == pytest.approx(steps, abs=1e-4)
    assert result["tau"] == pytest.approx(5e-9, rel=0.15)


def test_kick_phase_is_measured_from_the_rising_crossing():
    crossings, centres = synthetic_crossings(np.full(4, 1e-3))
    result = nb.kick_shifts(crossings, centres, PERIOD)
    # each kick moves the crossings after it 1e-3 rad earlier
    moved = 0.1 * PERIOD - np.arange(4) * 1e-3 * PERIOD / (2 * math.pi)
    expected = 2 * math.pi * np.mod((centres - moved) / PERIOD, 1.0)
    assert result["x"] == pytest.approx(expected, abs=1e-3)


def test_kick_shifts_refuses_a_short_segment():
    crossings, centres = synthetic_crossings(np.full(4, 1e-3))
    with pytest.raises(MeasureError):
        nb.kick_shifts(crossings, centres + np.array([0, 0, 0, 3.5]) * PERIOD, PERIOD)


def test_kick_shifts_refuses_a_missing_cycle():
    crossings, centres = synthetic_crossings(np.full(4, 1e-3))
    with pytest.raises(MeasureError):
        nb.kick_shifts(np.delete(crossings, 20), centres, PERIOD)


def test_schedule_pairs_half_kicks_with_the_phase_before():
    times, charges = nb.kick_schedule(8, 5, PERIOD, dq=1e-15)
    assert charges.tolist() == [1e-15, 1e-15, 1e-15, 0.5e-15, 1e-15, 0.0, 1e-15, 0.5e-15]
    gaps = np.diff(times) / PERIOD
    assert gaps[2] == pytest.approx(5)
    assert gaps[0] == pytest.approx(5 + nb.GOLDEN)
    _, charges = nb.kick_schedule(8, 5, PERIOD, dq=1e-15, halves=False)
    assert charges.tolist() == [1e-15] * 5 + [0.0] + [1e-15] * 2


# impulse sensitivity and phase noise

def test_isf_rms_and_mean_of_a_known_function():
    x = 2 * math.pi * np.mod(np.arange(24) * nb.GOLDEN, 1.0)
    gamma = 0.3 + 0.5 * np.cos(x)
    rms, mean = nb.isf_figures(x, gamma)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.5 ** 2 / 2), rel=0.03)
    assert mean == pytest.approx(0.3, rel=0.03)


def test_white_phase_noise_hand_value():
    # 0.25 * 1e-22 / (8 pi^2 * (50 fC)^2 * (1 MHz)^2) = 1.2665e-10, -98.97 dBc/Hz
    value = nb.white_phase_noise(0.5, 1e-22, 50e-15, 1e6)
    assert value == pytest.approx(1.2665e-10, rel=1e-3)
    assert nb.white_phase_noise(0.5, 1e-22, 50e-15, 2e6) == pytest.approx(value / 4)


def test_ring_phase_noise_reduces_to_the_white_formula():
    x = 2 * math.pi * np.mod(np.arange(24) * nb.GOLDEN, 1.0)
    q_max = 50e-15
    gamma = 0.2 + 0.6 * np.sin(x)
    f = np.logspace(3, 10, 36)
    bias_x = np.arange(16) * 2 * math.pi / 16
    spectra = {"xm": np.full((16, len(f)), 1e-22)}
    total, parts = nb.ring_phase_noise(x, gamma / q_max, bias_x, spectra, f, 800e6, nodes=8)
    gamma_rms, _ = nb.isf_figures(x, gamma)
    assert total == pytest.approx(8 * nb.white_phase_noise(gamma_rms, 1e-22, q_max, f), rel=1e-6)
    assert parts["xm"] == pytest.approx(total)


def test_flicker_reaches_the_ring_only_through_the_isf_mean():
    x = 2 * math.pi * np.mod(np.arange(24) * nb.GOLDEN, 1.0)
    f = np.logspace(3, 10, 36)
    bias_x = np.arange(16) * 2 * math.pi / 16
    flicker = {"xm": np.tile(1e-14 / f, (16, 1))}
    odd, _ = nb.ring_phase_noise(x, np.sin(x), bias_x, flicker, f, 800e6)
    offset, _ = nb.ring_phase_noise(x, 0.25 + np.sin(x), bias_x, flicker, f, 800e6)
    low = f < 1e5
    assert np.all(odd[low] < 1e-3 * offset[low])
    expected = 8 * 0.25 ** 2 * 1e-14 / f / (8 * math.pi ** 2 * f ** 2)
    assert offset[low] == pytest.approx(expected[low], rel=0.02)


def test_ring_phase_noise_refuses_a_garbled_spectrum():
    x = np.linspace(0, 6, 8)
    with pytest.raises(MeasureError):
        nb.ring_phase_noise(x, np.ones(8), np.arange(16), {"xm": np.ones((15, 4))}, np.logspace(3, 6, 4), 8e8)


# ngspice records

def test_noise_record_of_r1_gives_its_thermal_noise():
    f, density = nb.read_spectrum(CASES / "noise_r1_tt.txt")
    # 4kTR1 at 27 C shared between C1 (20 pF) and C2 (0.8 pF plus the converter's gate)
    expected = 4 * BOLTZMANN * 300.15 * 16e3 * (20 / 20.8) ** 2
    assert f[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(expected, rel=0.03)
    assert density[-1] < density[0] / 10


@pytest.mark.parametrize("name", ["noise_garbled.txt", "no_such_record.txt", "rc_step.sp"])
def test_noise_record_missing_or_garbled_fails(name):
    with pytest.raises(BenchError):
        nb.read_spectrum(CASES / name)


# edge stages

def test_edge_jitter_hand_value():
    f = np.array([1e3, 1e10])
    assert nb.edge_jitter(np.full(2, 1e-18), f, 1e10) == pytest.approx(1e-14, rel=1e-6)
    assert nb.edge_jitter(np.full(2, 1e-18), f, -1e10) == pytest.approx(1e-14, rel=1e-6)
    with pytest.raises(MeasureError):
        nb.edge_jitter(np.full(2, 1e-18), f, 0.0)


def test_chain_jitter_adds_stages_in_power():
    f = np.array([1e3, 1e10])
    stages = [(f, np.full(2, 1e-18)), (f, np.full(2, 4e-18))]
    assert nb.chain_jitter(stages, [1e10, 1e10]) == pytest.approx(math.sqrt(5) * 1e-14, rel=1e-6)
    with pytest.raises(MeasureError):
        nb.chain_jitter(stages, [1e10])


def test_stage_trips_follow_the_chain_back_from_the_last_level():
    inputs = np.linspace(0, 1.8, 901)
    first = np.clip(0.9 - 10 * (inputs - 0.8), 0, 1.8)
    second = np.clip(0.9 - 10 * (inputs - 1.0), 0, 1.8)
    trips = nb.stage_trips([(inputs, first), (inputs, second)], 0.9)
    assert trips[1] == pytest.approx((1.0, 0.9), abs=1e-6)
    # the first stage is taken where its output sits at the second stage's trip
    assert trips[0] == pytest.approx((0.79, 1.0), abs=1e-6)


def test_stage_trips_refuse_a_stage_that_never_crosses():
    inputs = np.linspace(0, 1.8, 10)
    with pytest.raises(MeasureError):
        nb.stage_trips([(inputs, np.full(10, 1.8))], 0.9)


def inverter(inputs, trip, gain=10.0, vdd=1.8):
    return np.clip(vdd / 2 - gain * (inputs - trip), 0, vdd)


@pytest.mark.parametrize("falling", [True, False])
def test_crossing_window_brackets_the_one_crossing_in_either_direction(falling):
    inputs = np.arange(0, 1.8001, 0.02)
    outputs = inverter(inputs, 0.8317) if falling else 1.8 - inverter(inputs, 0.8317)
    # 0.9 V is crossed between 0.82 and 0.84 V in, and one coarse point is kept on either side
    assert nb.crossing_window(inputs, outputs, 0.9) == pytest.approx((0.80, 0.86))
    assert nb.crossing_window(inputs[:43], outputs[:43], 0.9) == pytest.approx((0.80, 0.84))


def test_crossing_window_refuses_no_crossing_two_crossings_or_garbage():
    inputs = np.arange(0, 1.8001, 0.02)
    with pytest.raises(MeasureError):
        nb.crossing_window(inputs, np.full(len(inputs), 1.8), 0.9)
    with pytest.raises(MeasureError):
        nb.crossing_window(inputs, 1.8 * np.abs(np.sin(3 * inputs)), 0.9)
    with pytest.raises(MeasureError):
        nb.crossing_window(inputs, inverter(inputs, 0.83)[:-1], 0.9)


def test_coarse_and_fine_sweeps_give_the_fine_trip():
    def stage(inputs):
        return 0.9 - 0.9 * np.tanh(40 * (inputs - 0.8317))

    coarse_in = np.arange(0, 1.8001, 0.02)
    first, last = nb.crossing_window(coarse_in, stage(coarse_in), 0.7)
    fine_in = np.arange(first, last + 1e-9, 0.002)
    merged = nb.merged_sweep((coarse_in, stage(coarse_in)), (fine_in, stage(fine_in)))
    assert np.all(np.diff(merged[0]) > 0)
    whole = np.arange(0, 1.8001, 0.002)
    exact = 0.8317 + np.arctanh(0.2 / 0.9) / 40
    trip = nb.stage_trip(*merged, 0.7)
    assert trip == pytest.approx(nb.stage_trip(whole, stage(whole), 0.7), abs=1e-9)
    assert trip == pytest.approx(exact, abs=1e-5)
    # the coarse sweep alone is further off
    assert abs(nb.stage_trip(coarse_in, stage(coarse_in), 0.7) - exact) > 3e-5


# ring devices

def test_node_devices_pick_drains_on_the_kicked_node():
    devices = nb.node_devices(CASES / "ring_cell.sp", "p0")
    assert [name for name, _ in devices] == ["xmn0a", "xmp0a"]
    assert devices[0][1].split()[:5] == ["xmn0a", "pin0", "p3", "0", "0"]
    assert devices[1][1].split()[:5] == ["xmp0a", "pin1", "p4", "vring", "vring"]


def test_node_devices_missing_cell_fails():
    with pytest.raises(BenchError):
        nb.node_devices(CASES / "no_such_cell.sp", "p0")
    with pytest.raises(BenchError):
        nb.node_devices(CASES / "ring_cell.sp", "p9")


# output spectra against the model

def test_output_spectra_integrate_to_the_model_jitter():
    from essaline.model import LoopParameters, integrated_jitter, lock_point

    params = LoopParameters.from_json(str(CASES / "loop_tt.json"))
    band = max(params.tuning, key=int)
    vctrl = lock_point(params, band, 8)
    f_in = np.logspace(3, 8, 26)
    noise = {
        "ring": {"f": f_in.tolist(), "L_dbc": (-100 - 30 * np.log10(f_in / 1e6)).tolist()},
        "vi": {"f": f_in.tolist(), "sv": (4e-16 * (1 + 1e5 / f_in)).tolist()},
        "r1": {"f": f_in.tolist(), "sv": np.full(26, 2.4e-16).tolist()},
        "cp": {"f": f_in.tolist(), "si": np.full(26, 1e-23).tolist()},
        "reference_path": {"jitter_s": 300e-15},
        "buffers": {"jitter_s": 100e-15},
    }
    expected = integrated_jitter(params, 8, band, vctrl, noise)
    f = np.logspace(4, math.log10(50e6), 4001)
    spectra = nb.output_spectra(params, 8, band, vctrl, noise, f)
    for name, spectrum in spectra.items():
        area = np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(f))
        sigma = math.sqrt(2 * area) / (2 * math.pi * 8 * params.f_ref) * 1e12
        assert sigma == pytest.approx(expected[name], rel=1e-3), name


def test_phase_noise_png_is_written_and_refuses_a_bad_spectrum(tmp_path):
    from essaline import plots

    f = np.logspace(4, 7, 10)
    jitter = {"ring": 1.0, "vi": 2.0, "buffers": 0.1, "total": 2.3}
    plots.phase_noise_png(tmp_path / "pn.png", f, {"ring": 1e-10 / f, "vi": 1e-9 / f}, jitter, "test")
    assert (tmp_path / "pn.png").stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.phase_noise_png(tmp_path / "bad.png", f, {"ring": -np.ones(10)}, jitter, "test")


def test_linearity_of_half_kicks():
    x = 2 * math.pi * np.mod(np.arange(16) * nb.GOLDEN, 1.0)
    x_half = x[:4] + 0.05
    charges = np.array([1.0] * 16 + [0.5] * 4)
    exact = np.concatenate((1 + np.cos(x), (1 + np.cos(x_half)) / 2))
    worst, used = nb.linearity(np.concatenate((x, x_half)), exact, charges, 1.0)
    assert used >= 3 and worst < 0.05
    bent = np.concatenate((1 + np.cos(x), 0.7 * (1 + np.cos(x_half))))
    assert nb.linearity(np.concatenate((x, x_half)), bent, charges, 1.0)[0] > 0.2
    assert math.isnan(nb.linearity(x, 1 + np.cos(x), np.ones(16), 1.0)[0])


def test_node_charge_reads_the_step_on_the_flat_top():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.65 + 0.65 * np.clip(3 * np.sin(2 * math.pi * t / PERIOD), -1, 1)
    # one kick on the flat top, one on the rising edge that the reading must skip
    centres = np.array([10 * PERIOD + 0.25 * PERIOD, 13 * PERIOD + 0.02 * PERIOD])
    for centre, step in zip(centres, (0.7e-15 / 50e-15, 0.05)):
        v = v + step * (t > centre) * np.exp(-np.clip(t - centre, 0, None) / 200e-12)
    capacitance, swing, used = nb.node_charge(t, v, centres, np.array([0.7e-15, 0.7e-15]), PERIOD)
    assert used == 1
    assert capacitance == pytest.approx(50e-15, rel=0.1)
    assert swing == pytest.approx(1.3, rel=1e-3)


def test_schematic_converter_is_the_renamed_vi(tmp_path):
    cell = tmp_path / "vco.sp"
    cell.write_text(""".subckt vco vctrl ipump vdd vss
xvi vctrl vring ipump vdd vss vi
.ends vco
.subckt vi vctrl iring ipump vdd vss
xm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=160 l=0.5 $ wide
.ends vi
.subckt ring vring p0 vss
.ends ring
""")
    text = nb.schematic_converter(cell).splitlines()
    assert text[0] == ".subckt noise_vi vctrl iring ipump vdd vss"
    assert text[1] == "xm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=160 l=0.5"
    assert text[-1] == ".ends noise_vi"


def test_schematic_converter_needs_a_whole_vi(tmp_path):
    cell = tmp_path / "vco.sp"
    cell.write_text(".subckt vi vctrl iring ipump vdd vss\nxm1 vpb vctrl vs vs sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(BenchError):
        nb.schematic_converter(cell)
    with pytest.raises(BenchError):
        nb.schematic_converter(tmp_path / "missing.sp")


def test_ring_devices_come_from_the_vco_cell():
    devices = nb.node_devices()
    assert [name for name, _ in devices] == ["xmn0a", "xms0a", "xmu0a", "xmp0a"]
