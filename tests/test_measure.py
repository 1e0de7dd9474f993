import numpy as np
import pytest

from essaline import measure
from essaline.measure import MeasureError
from essaline.plots import lock_transient_png

VDD = 1.8
THRESHOLD = 0.9
F_REF = 100e6
PERIOD = 1 / F_REF
RISE = 100e-12
FIRST_EDGE = 2e-9
KCCO = 2.6e9


def grid(stop, seed=1):
    """Uneven time steps of 2 to 8 ps, as an adaptive simulator would take."""
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(stop / 4e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, edges, high=PERIOD / 2):
    """Trapezoidal clock whose rising edges cross VDD/2 exactly at edges."""
    edges = np.asarray(edges)
    corners = np.column_stack((edges - RISE / 2, edges + RISE / 2,
                               edges + high - RISE / 2, edges + high + RISE / 2)).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(t, corners, levels)


class Bench:
    """Reference, divided clock, vctrl and supply current of a synthetic locked loop."""

    def __init__(self, cycles=25, delay=0.0, offsets=None, seed=1):
        self.ref_edges = FIRST_EDGE + PERIOD * np.arange(cycles + 1)
        self.t = grid(self.ref_edges[-1] + 6e-9, seed)
        if offsets is None:
            offsets = np.zeros(cycles + 1)
        self.fb_edges = self.ref_edges + delay + np.asarray(offsets)
        self.ref = clock(self.t, self.ref_edges)
        self.fb = clock(self.t, self.fb_edges)
        self.vctrl = 0.9 + 1e-3 * np.sin(2 * np.pi * F_REF * self.t)
        self.current = np.full_like(self.t, 2e-3)

    def figures(self, **options):
        arguments = dict(vdd=VDD, f_ref=F_REF, kcco_hz_per_v=KCCO, threshold=THRESHOLD)
        arguments.update(options)
        return measure.lock_figures(self.t, self.ref, self.fb, self.vctrl, self.current, **arguments)


def steps_at(cycles, jumps):
    """Divided-edge offsets that step by each (edge, seconds) in jumps and hold."""
    offsets = np.zeros(cycles + 1)
    for edge, size in jumps:
        offsets[edge:] += size
    return offsets


# rising edges

def test_rising_edge_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.5, 2.5, 0.0, 0.0])
    assert measure.rising_edges(t, v, 1.0) == pytest.approx([1.5])


def test_rising_not_falling_edges():
    rising = FIRST_EDGE + PERIOD * np.arange(5)
    t = grid(60e-9)
    edges = measure.rising_edges(t, clock(t, rising, high=0.3 * PERIOD), THRESHOLD)
    assert edges == pytest.approx(rising, abs=1e-15)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 2.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 2.0, 0.0]),
])
def test_rising_edges_reject_bad_input(t, v):
    with pytest.raises(MeasureError):
        measure.rising_edges(t, v, 1.0)


# frequency

def test_frequency_after_start():
    slow = 1e-9 + 10e-9 * np.arange(5)
    fast = slow[-1] + 10e-9 + np.arange(10) / 123e6
    t = grid(fast[-1] + 5e-9)
    v = clock(t, np.concatenate((slow, fast)), high=3e-9)
    assert measure.frequency(t, v, THRESHOLD, start=fast[0] - 1e-12) == pytest.approx(123e6, rel=1e-6)
    assert measure.frequency(t, v, THRESHOLD) < 115e6


def test_frequency_needs_three_edges():
    t = grid(30e-9)
    v = clock(t, [5e-9, 15e-9])
    with pytest.raises(MeasureError, match="at least 3"):
        measure.frequency(t, v, THRESHOLD)


# phase errors

@pytest.mark.parametrize("delay", [37e-12, -37e-12])
def test_phase_error_sign(delay):
    ref = FIRST_EDGE + PERIOD * np.arange(10)
    errors = measure.phase_errors(ref, ref + delay, PERIOD)
    assert errors == pytest.approx(np.full(10, delay), abs=1e-16)


def test_phase_error_ends_cut_off():
    ref = FIRST_EDGE + PERIOD * np.arange(10)
    errors = measure.phase_errors(ref, ref[1:-1] + 37e-12, PERIOD)
    assert np.isnan(errors[0]) and np.isnan(errors[-1])
    assert errors[1:-1] == pytest.approx(np.full(8, 37e-12), abs=1e-16)


def test_phase_error_missing_edge_inside():
    ref = FIRST_EDGE + PERIOD * np.arange(10)
    fb = np.delete(ref, 4) + 37e-12
    with pytest.raises(MeasureError, match="reference edge 4"):
        measure.phase_errors(ref, fb, PERIOD)


@pytest.mark.parametrize("fb", [[], [np.nan, 1e-9]])
def test_phase_error_bad_fb(fb):
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9, 11e-9], fb, PERIOD)


# lock figures

@pytest.mark.parametrize("delay", [37e-12, -37e-12])
def test_lock_delay_sign(delay):
    figures = Bench(delay=delay).figures()
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(delay * 1e12, abs=0.01)
    assert figures["phase_spread_ps"] < 0.01
    assert figures["fb_period_error_pct"] < 1e-4


def test_period_off_by_0p2_percent_unlocks():
    offsets = 2e-3 * PERIOD * np.arange(26)
    figures = Bench(offsets=offsets).figures()
    assert figures["locked"] == 0
    assert figures["fb_period_error_pct"] == pytest.approx(0.2, abs=1e-4)


def test_period_off_by_0p05_percent_with_small_spread_locks():
    offsets = 5e-12 * (np.arange(26) % 2)
    figures = Bench(offsets=offsets).figures()
    assert figures["locked"] == 1
    assert figures["fb_period_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["phase_spread_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(2.5, abs=0.01)


def test_spread_alone_unlocks():
    offsets = 5e-12 * np.arange(26)
    figures = Bench(offsets=offsets).figures()
    assert figures["fb_period_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["phase_spread_ps"] == pytest.approx(95.0, abs=0.01)
    assert figures["locked"] == 0


@pytest.mark.parametrize("jumps", [
    [(10, 8e-12), (17, -3e-12)],
    [(10, -3e-12), (17, 8e-12)],
    [(10, -8e-12), (17, 3e-12)],
    [(10, 3e-12), (17, -8e-12)],
])
def test_worst_period_and_spread_in_either_order(jumps):
    figures = Bench(offsets=steps_at(25, jumps)).figures()
    assert figures["fb_period_error_pct"] == pytest.approx(0.08, abs=1e-4)
    assert figures["phase_spread_ps"] == pytest.approx(8.0, abs=0.01)
    assert figures["locked"] == 1


# ripple and spur

@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_ripple_with_drift_and_harmonics(amplitude):
    bench = Bench()
    phase = 2 * np.pi * F_REF * bench.t
    bench.vctrl = (0.9 + 0.05e6 * bench.t + amplitude * np.sin(phase + 0.7)
                   + 0.7e-3 * np.cos(2 * phase) + 0.4e-3 * np.sin(3 * phase))
    assert bench.figures()["ripple_mv"] == pytest.approx(amplitude * 1e3, rel=0.02)
    assert bench.figures()["ripple_mv"] == pytest.approx(amplitude * 1e3, rel=1e-3)


def test_drift_alone_gives_no_ripple():
    bench = Bench()
    bench.vctrl = 0.9 + 0.05e6 * bench.t + 1e-9 * np.sin(2 * np.pi * F_REF * bench.t)
    assert bench.figures()["ripple_mv"] < 1e-4


def test_spur_from_ripple():
    expected = 20 * np.log10(2.6e9 * 1.2e-3 / 2e8)
    assert expected == pytest.approx(-36.14, abs=0.01)
    assert measure.spur_dbc(2.6e9, 1.2e-3, 100e6) == pytest.approx(expected, abs=1e-9)

    bench = Bench()
    bench.vctrl = 0.9 + 1.2e-3 * np.sin(2 * np.pi * F_REF * bench.t)
    assert bench.figures(kcco_hz_per_v=2.6e9)["spur_dbc"] == pytest.approx(expected, abs=0.02)


# power

def test_power_over_last_cycles():
    bench = Bench()
    bench.current = 1e-3 + 1e-3 * bench.t / 100e-9 + 0.5e-3 * np.sin(2 * np.pi * F_REF * bench.t)
    window_end = bench.ref_edges[-1]
    mean_current = 1e-3 + 1e-3 * (window_end - 10 * PERIOD) / 100e-9
    assert bench.figures()["power_mw"] == pytest.approx(VDD * mean_current * 1e3, rel=1e-4)


def test_power_rejects_reported_sign():
    bench = Bench()
    bench.current = -bench.current
    with pytest.raises(MeasureError, match="supply_current"):
        bench.figures()


# settling

def approach(cycles, tau):
    """Divided-edge offsets decaying from 2 ns toward zero with time constant tau."""
    return 2e-9 * np.exp(-PERIOD * np.arange(cycles + 1) / tau)


def test_settling_on_phase():
    bench = Bench(cycles=220, delay=37e-12, offsets=approach(220, 200e-9))
    figures = bench.figures()
    # 2 ns e^(-t / 200 ns) first stays under 10 ps at the edge 1060 ns after the first one.
    assert figures["settling_us"] == pytest.approx((FIRST_EDGE + 1060e-9) * 1e6, abs=1e-6)
    assert figures["phase_error_ps"] == pytest.approx(37.0, abs=0.2)
    assert figures["locked"] == 1


def test_settling_on_period():
    bench = Bench(cycles=220, delay=37e-12, offsets=approach(220, 200e-9))
    # With a 500 ps band the 0.1 % period limit is reached last, at the edge 460 ns in.
    figures = bench.figures(settle_band=500e-12)
    assert figures["settling_us"] == pytest.approx((FIRST_EDGE + 460e-9) * 1e6, abs=1e-6)


def test_never_settled():
    offsets = 5e-12 * (np.arange(26) % 2)
    figures = Bench(offsets=offsets).figures(settle_band=1e-12)
    assert figures["locked"] == 1
    assert np.isnan(figures["settling_us"])


# missing and garbled inputs

def test_no_divided_edges():
    bench = Bench()
    bench.fb = np.zeros_like(bench.t)
    with pytest.raises(MeasureError, match="no rising edge"):
        bench.figures()


def test_divided_clock_stops_in_window():
    bench = Bench()
    bench.fb = clock(bench.t, bench.fb_edges[:15])
    with pytest.raises(MeasureError, match="missing for part"):
        bench.figures()


def test_too_few_reference_edges():
    with pytest.raises(MeasureError, match="reference edges"):
        Bench().figures(cycles=30)


def test_wrong_reference_frequency():
    with pytest.raises(MeasureError, match="not at f_ref"):
        Bench().figures(f_ref=50e6)


@pytest.mark.parametrize("signal", ["ref", "fb", "vctrl", "current"])
def test_nan_in_any_waveform(signal):
    bench = Bench()
    getattr(bench, signal)[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        bench.figures()


@pytest.mark.parametrize("signal", ["fb", "vctrl", "current"])
def test_mismatched_lengths(signal):
    bench = Bench()
    setattr(bench, signal, getattr(bench, signal)[:-1])
    with pytest.raises(MeasureError, match="samples"):
        bench.figures()


def test_empty_record():
    with pytest.raises(MeasureError):
        measure.lock_figures([], [], [], [], [], VDD, F_REF, KCCO, THRESHOLD)


# oscillator gain

def test_kcco_slope():
    assert measure.kcco([500e6, 1000e6, 1500e6], [0.8, 1.0, 1.2]) == pytest.approx(2.5e9)
    assert measure.kcco([0.0, 1.0, 3.0], [0.0, 1.0, 2.0]) == pytest.approx(1.5)


@pytest.mark.parametrize("freqs, vctrls", [
    ([500e6], [0.9]),
    ([500e6, 600e6], [0.9, 0.9]),
    ([500e6, 600e6], [0.9, 1.0, 1.1]),
    ([500e6, np.nan], [0.9, 1.0]),
    ([], []),
])
def test_kcco_rejects_bad_input(freqs, vctrls):
    with pytest.raises(MeasureError):
        measure.kcco(freqs, vctrls)


# plot

def test_lock_transient_png(tmp_path):
    bench = Bench()
    delays = measure.nearest_delays(bench.ref_edges, bench.fb_edges + 37e-12)
    path = tmp_path / "lock.png"
    lock_transient_png(path, bench.t, bench.vctrl, bench.ref_edges, delays * 1e12, 20e-9, "lock at tt")

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (700, 500)


def test_lock_transient_png_rejects_empty(tmp_path):
    with pytest.raises(ValueError):
        lock_transient_png(tmp_path / "empty.png", [], [], [], [], 0.0, "empty")


# ring cycles, block steps and pulses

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
    pole = measure.step_pole(T_STEP, stepped_current(T_STEP, tau), ring_edges(), STEP_AT)
    assert pole == pytest.approx(1 / (2 * np.pi * tau), rel=0.03)


def test_step_pole_ignores_the_step_direction():
    up = stepped_current(T_STEP, 5e-9, before=9e-6, after=10e-6)
    pole = measure.step_pole(T_STEP, up, ring_edges(), STEP_AT)
    assert pole == pytest.approx(1 / (2 * np.pi * 5e-9), rel=0.03)


def test_step_pole_refuses_a_response_with_a_jump():
    # half the change at once and half through the pole is not one pole
    current = stepped_current(T_STEP, 5e-9)
    current[T_STEP >= STEP_AT] -= 0.5e-6
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, current, ring_edges(), STEP_AT)


def test_step_pole_refuses_a_short_record_or_no_step():
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, stepped_current(T_STEP, 30e-9), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, stepped_current(T_STEP, 5e-9, after=10e-6), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, stepped_current(T_STEP, 5e-9), ring_edges(), 1e-9)


def test_step_pole_refuses_garbled_input():
    current = stepped_current(T_STEP, 5e-9)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, current, ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP[:-1], stepped_current(T_STEP, 5e-9), ring_edges(), STEP_AT)
    with pytest.raises(MeasureError):
        measure.step_pole(T_STEP, stepped_current(T_STEP, 5e-9), ring_edges()[::-1], STEP_AT)


# vctrl load from the step's charge

def source_current(t, capacitance, step_v, edge=20e-12, ripple=2e-6):
    """A source's current (into its positive node) as it steps a capacitor, with kickback at the ring rate."""
    slope = np.where((t >= STEP_AT) & (t < STEP_AT + edge), step_v / edge, 0.0)
    return -capacitance * slope + ripple * np.sin(2 * np.pi * (t - 0.37e-9) / RING_PERIOD)


@pytest.mark.parametrize("step_v", [-0.02, 0.02])
def test_step_charge_gives_the_capacitance(step_v):
    found = measure.step_charge_capacitance(T_STEP, source_current(T_STEP, 250e-15, step_v),
                                               ring_edges(), STEP_AT, step_v)
    assert found == pytest.approx(250e-15, rel=0.03)


def test_step_charge_refuses_a_reversed_current():
    with pytest.raises(MeasureError):
        measure.step_charge_capacitance(T_STEP, -source_current(T_STEP, 250e-15, -0.02),
                                           ring_edges(), STEP_AT, -0.02)


def test_step_charge_refuses_a_zero_step_or_a_missing_cycle():
    current = source_current(T_STEP, 250e-15, -0.02)
    with pytest.raises(MeasureError):
        measure.step_charge_capacitance(T_STEP, current, ring_edges(), STEP_AT, 0.0)
    with pytest.raises(MeasureError):
        measure.step_charge_capacitance(T_STEP, current, ring_edges(stop=14e-9), STEP_AT, -0.02)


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
    width_up, width_dn = measure.reset_pulse(T, up, dn, 0.9, start=20e-9)
    assert width_up == pytest.approx(360e-12, abs=1e-12)
    assert width_dn == pytest.approx(320e-12, abs=1e-12)


def test_following_delays_pair_each_start_with_the_next_end():
    delays = measure.following_delays([1.0, 4.0, 9.0], [2.5, 4.0, 4.5, 7.0])
    assert delays == pytest.approx([1.5, 0.5])
    assert measure.following_delays([2.5, 4.0, 4.5, 7.0], [1.0, 4.0, 9.0]) == pytest.approx([1.5, 5.0, 4.5, 2.0])
    assert len(measure.following_delays([5.0], [1.0, 2.0])) == 0
    with pytest.raises(MeasureError):
        measure.following_delays([1.0], ["late"])


def test_reset_pulse_of_an_inverted_signal_is_not_the_pulse():
    up = 1.8 - pulses(T, STARTS, 360e-12)
    widths = measure.pulse_widths(T, up, 0.9, start=5e-9)
    assert widths == pytest.approx(10e-9 - 360e-12, abs=1e-12)


def test_reset_pulse_needs_pulses():
    flat = np.zeros_like(T)
    with pytest.raises(MeasureError):
        measure.reset_pulse(T, flat, pulses(T, STARTS, 360e-12), 0.9, start=20e-9)
    with pytest.raises(MeasureError):
        measure.reset_pulse(T, pulses(T, STARTS, 360e-12)[:-3], flat, 0.9, start=20e-9)


# loop filter

def filter_response(f, r1, c1, c2):
    s = 2j * np.pi * f
    vz = 1 / (1 + s * r1 * c1)
    return s * c2 + s * c1 * vz, vz


def test_filter_values_of_a_known_network():
    f = np.logspace(4, 8, 41)
    current, vz = filter_response(f, 16e3, 20e-12, 0.8e-12)
    r1, c1, c2 = measure.filter_values(f, current, vz)
    assert r1 == pytest.approx(16e3, rel=1e-3)
    assert c1 == pytest.approx(20e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)


def test_filter_values_refuse_a_reversed_current_and_garbage():
    f = np.logspace(4, 8, 41)
    current, vz = filter_response(f, 16e3, 20e-12, 0.8e-12)
    with pytest.raises(MeasureError):
        measure.filter_values(f, -current, vz)
    with pytest.raises(MeasureError):
        measure.filter_values(f[:-1], current, vz)
    broken = current.copy()
    broken[5] = np.inf
    with pytest.raises(MeasureError):
        measure.filter_values(f, broken, vz)


# sweeps and worst cases

def test_slope_of_a_known_curve():
    x = np.linspace(0.65, 1.25, 121)
    assert measure.slope_at(x, 0.8 * x - 0.3, [0.7, 0.9]) == pytest.approx([0.8, 0.8])
    assert measure.slope_at(x, x * x, [1.0])[0] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.slope_at(x, x, [1.3])


@pytest.mark.parametrize("values, worst", [
    ([3.2, 4.9], 4.9),
    ([4.9, 3.2], 4.9),
    ([2.5, 5.2], 2.5),
    ([5.2, 2.5], 2.5),
    ([4.0, 5.4, 3.1], 5.4),
])
def test_nearest_limit_in_either_order(values, worst):
    assert measure.nearest_limit(values, 3.0, 5.0) == worst


def test_nearest_limit_needs_values():
    with pytest.raises(MeasureError):
        measure.nearest_limit([], 3.0, 5.0)


def edges_from(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_divided_frequencies_of_known_edges():
    edges = edges_from([10e-9, 10e-9, 9.9e-9])
    ends, frequency = measure.divided_frequencies(edges, 8)
    assert ends == pytest.approx(edges[1:])
    assert frequency == pytest.approx([800e6, 800e6, 8 / 9.9e-9])


def test_divided_frequencies_refuse_unordered_edges():
    with pytest.raises(MeasureError):
        measure.divided_frequencies([1e-9, 3e-9, 2e-9], 8)
    with pytest.raises(MeasureError):
        measure.divided_frequencies([1e-9], 8)


def test_step_error_of_a_known_pair():
    before = [10e-9] * 5
    transistors = edges_from(before + [8 / 808e6] * 10)
    model = edges_from(before + [8 / 808e6] * 3 + [8 / 810e6] + [8 / 808e6] * 6)
    step = transistors[5]
    error = measure.step_error_pct(model, transistors, 8, step, 8e6)
    assert error == pytest.approx(25.0, rel=1e-6)
    assert measure.step_error_pct(transistors, model, 8, step, 8e6) == pytest.approx(25.0, rel=1e-6)


def test_step_error_ignores_cycles_before_the_step():
    transistors = edges_from([10e-9] * 5 + [8 / 808e6] * 10)
    model = edges_from([9.9e-9] + [10e-9] * 4 + [8 / 808e6] * 10)
    step = transistors[5]
    model = model + (transistors[5] - model[5])
    assert measure.step_error_pct(model, transistors, 8, step, 8e6) == pytest.approx(0.0, abs=1e-6)


def test_step_error_needs_cycles_after_the_step():
    transistors = edges_from([10e-9] * 10)
    with pytest.raises(MeasureError):
        measure.step_error_pct(transistors, transistors, 8, transistors[-2], 8e6)



def test_average_of_a_known_ramp():
    t = np.array([0.0, 1.0, 3.0])
    assert measure.average(t, 2 * t, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.average(t, 2 * t, 0.5, 3.5)
    with pytest.raises(MeasureError):
        measure.increasing_edges("edges", [1.0, 3.0, 2.0])
    with pytest.raises(MeasureError):
        measure.positive("period", -1.0)


# agreement bench

def ring_wave(t, frequency):
    return np.sin(2 * np.pi * frequency * t)


def test_settled_frequency_reads_the_window():
    t = np.linspace(0, 60e-9, 60001)
    assert measure.settled_frequency(t, ring_wave(t, 800e6), 0.0, 30e-9, 60e-9) == pytest.approx(800e6, rel=1e-5)
    assert measure.settled_frequency(t, ring_wave(t, 400e6), 0.0, 30e-9, 60e-9) == pytest.approx(400e6, rel=1e-5)


def test_settled_frequency_refuses_a_drifting_ring():
    t = np.linspace(0, 60e-9, 60001)
    drifting = np.sin(2 * np.pi * 800e6 * t * (1 - 0.01 * t / 60e-9))
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_frequency(t, drifting, 0.0, 30e-9, 60e-9, drift=1e-4)


def test_settled_frequency_needs_its_window_in_the_record():
    t = np.linspace(0, 60e-9, 60001)
    with pytest.raises(MeasureError):
        measure.settled_frequency(t, ring_wave(t, 800e6), 0.0, 30e-9, 70e-9)
    with pytest.raises(MeasureError):
        measure.settled_frequency(t, ring_wave(t, 800e6), 0.0, 59e-9, 60e-9)


def test_level_for_interpolates_either_slope():
    assert measure.level_for([0.89, 0.91], [790e6, 810e6], 800e6) == pytest.approx(0.90)
    assert measure.level_for([0.89, 0.91], [790e6, 830e6], 800e6) == pytest.approx(0.895)
    assert measure.level_for([0.89, 0.91], [830e6, 790e6], 800e6) == pytest.approx(0.905)


def test_level_for_refuses_a_target_outside_or_a_bad_curve():
    with pytest.raises(MeasureError):
        measure.level_for([0.89, 0.91], [801e6, 810e6], 800e6)
    with pytest.raises(MeasureError):
        measure.level_for([0.91, 0.89], [790e6, 810e6], 800e6)
    with pytest.raises(MeasureError):
        measure.level_for([0.89, 0.90, 0.91], [790e6, 812e6, 810e6], 800e6)
    with pytest.raises(MeasureError):
        measure.level_for([0.89, "x"], [790e6, 810e6], 800e6)


def test_matched_frequency_from_the_divided_edges():
    ref = PERIOD * np.arange(5)
    fb = ref + 3e-12 + np.array([0.0, 0.0, 0.0, 0.0, 4e-12])
    assert measure.matched_frequency(ref, fb, 8) == pytest.approx(8 * 4 / (4 * PERIOD + 4e-12))
    assert measure.matched_frequency(ref, fb, 4) == pytest.approx(4 * 4 / (4 * PERIOD + 4e-12))


def test_matched_frequency_needs_an_edge_for_every_reference_edge():
    ref = PERIOD * np.arange(5)
    with pytest.raises(MeasureError):
        measure.matched_frequency(ref, ref[[0, 1, 3, 4]] + PERIOD * 0.6, 8)
    with pytest.raises(MeasureError):
        measure.matched_frequency(ref[:1], ref[:1], 8)


def test_frequency_peak_picks_the_highest_period_after_the_start():
    edges = edges_from([10e-9, 9.8e-9, 9.9e-9, 9.85e-9, 9.95e-9])
    hz, at = measure.frequency_peak(edges, 8, edges[1])
    assert hz == pytest.approx(8 / 9.8e-9)
    assert at == pytest.approx(edges[2] - edges[1])
    reversed_edges = edges_from([10e-9, 9.95e-9, 9.85e-9, 9.9e-9, 9.8e-9])
    hz, at = measure.frequency_peak(reversed_edges, 8, reversed_edges[1])
    assert hz == pytest.approx(8 / 9.8e-9)
    assert at == pytest.approx(reversed_edges[5] - reversed_edges[1])
    with pytest.raises(MeasureError):
        measure.frequency_peak(edges, 8, edges[-2])
