"""Waveform measurements shared by the command benches."""

import numpy as np

PERIOD_TOLERANCE = 1e-3
SPREAD_LIMIT = 20e-12


class MeasureError(ValueError):
    """A waveform is missing, garbled or too short for the measurement."""


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, interpolated linearly between samples.

    There is no hysteresis, so a waveform that rings through threshold gives an
    edge at every crossing.
    """
    t, v = waveform(t, v, "v")
    threshold = number("threshold", threshold)

    below = v < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, threshold, start=None):
    """Mean frequency in Hz over the rising edges at or after start."""
    edges = rising_edges(t, v, threshold)
    if start is not None:
        edges = edges[edges >= number("start", start)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges found, at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def nearest_delays(ref_edges, fb_edges):
    """Delay from each reference edge to the nearest divided edge, positive when fb lags.

    No limit is put on the delay, so this also serves during acquisition.
    """
    ref = increasing_edges("reference edges", ref_edges)
    fb = increasing_edges("divided edges", fb_edges)

    index = np.searchsorted(fb, ref)
    later = fb[np.minimum(index, len(fb) - 1)] - ref
    earlier = fb[np.maximum(index - 1, 0)] - ref
    return np.where(np.abs(earlier) < np.abs(later), earlier, later)


def phase_errors(ref_edges, fb_edges, period):
    """Delay in seconds from each reference edge to the divided edge within half a period.

    Positive when fb lags the reference. Only the first and the last reference
    edges may lack a divided edge within half a period, because the record can
    cut that edge off, and their entries are then NaN. Any other reference edge
    without one raises MeasureError.
    """
    period = positive("period", period)
    delays = nearest_delays(ref_edges, fb_edges)
    ref = np.asarray(ref_edges, dtype=float)

    unmatched = np.abs(delays) > period / 2
    if np.any(unmatched[1:-1]):
        first = 1 + int(np.flatnonzero(unmatched[1:-1])[0])
        raise MeasureError(f"no divided edge within half a period of reference edge {first} "
                           f"at {ref[first]:.6g} s")
    delays[unmatched] = np.nan
    return delays


def lock_figures(t, ref, fb, vctrl, supply_current, vdd, f_ref, kcco_hz_per_v, threshold,
                 cycles=20, settle_band=10e-12):
    """Lock figures of a closed-loop transient, over its last `cycles` reference cycles.

    The window ends at the last reference edge that has half a period of record
    after it. supply_current is the current drawn from the supply as a positive
    number (ngspice reports it negative through the source, so the caller flips
    it). Returns a dict of plain numbers:

    ==================== ==========================================================
    locked               1 when every divided period is within 0.1 % of 1/f_ref and
                         the phase error spread is under 20 ps, else 0
    phase_error_ps       mean phase error, positive when fb lags the reference
    phase_spread_ps      max minus min phase error
    fb_period_error_pct  worst divided period error
    ripple_mv            peak amplitude of vctrl at f_ref, straight-line drift removed
    spur_dbc             20 log10(K A / 2 f_ref), the FM sideband of that ripple
    power_mw             vdd times the mean magnitude of supply_current
    settling_us          first reference edge (from t = 0) after which every phase
                         error is within settle_band of phase_error_ps and every
                         divided period within 0.1 %, NaN if never
    ==================== ==========================================================

    MeasureError is raised for bad waveforms, fewer than `cycles` + 1 reference
    edges, a reference away from f_ref, no divided edge at all, or a divided
    clock missing for more than two reference periods inside the window. A
    divided clock at the wrong frequency is not an error, it only reads unlocked.
    """
    t, ref = waveform(t, ref, "ref")
    fb = matching("fb", fb, t)
    vctrl = matching("vctrl", vctrl, t)
    supply_current = matching("supply_current", supply_current, t)
    vdd = positive("vdd", vdd)
    f_ref = positive("f_ref", f_ref)
    kcco_hz_per_v = positive("kcco_hz_per_v", kcco_hz_per_v)
    settle_band = positive("settle_band", settle_band)
    cycles = _cycles(cycles)
    period = 1 / f_ref

    # reference window
    ref_edges = rising_edges(t, ref, threshold)
    ref_edges = ref_edges[ref_edges + period / 2 <= t[-1]]
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, {cycles + 1} are needed")
    window = ref_edges[-cycles - 1:]
    measured_period = (window[-1] - window[0]) / cycles
    if abs(measured_period * f_ref - 1) > PERIOD_TOLERANCE:
        raise MeasureError(f"the reference runs at {1 / measured_period:.6g} Hz, not at f_ref")

    # divided clock in the window
    fb_edges = rising_edges(t, fb, threshold)
    if len(fb_edges) == 0:
        raise MeasureError("the divided clock has no rising edge")
    start, stop = window[0] - period / 2, window[-1] + period / 2
    fb_window = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    gaps = np.diff(np.concatenate(([start], fb_window, [stop])))
    if len(fb_window) < 2 or np.max(gaps) > 2 * period:
        raise MeasureError(f"the divided clock is missing for part of the last {cycles} cycles")
    period_error = np.max(np.abs(np.diff(fb_window) * f_ref - 1))

    # phase error
    delays = nearest_delays(window[1:], fb_edges)
    phase_error = np.mean(delays)
    spread = np.max(delays) - np.min(delays)
    locked = (np.all(np.abs(delays) <= period / 2)
              and period_error <= PERIOD_TOLERANCE
              and spread < SPREAD_LIMIT)

    # ripple, spur and power over exactly `cycles` periods
    window_start = window[-1] - cycles * period
    ripple = tone_amplitude(t, vctrl, f_ref, window_start, cycles)
    if average(t, supply_current, window_start, window[-1]) <= 0:
        raise MeasureError("supply_current is not positive on average, pass the current drawn")
    current = average(t, np.abs(supply_current), window_start, window[-1])

    # settling
    all_delays = nearest_delays(ref_edges, fb_edges)
    unsettled = (np.abs(all_delays - phase_error) > settle_band) | (np.abs(all_delays) > period / 2)
    first = int(np.flatnonzero(unsettled)[-1]) + 1 if np.any(unsettled) else 0
    off_periods = np.flatnonzero(np.abs(np.diff(fb_edges) * f_ref - 1) > PERIOD_TOLERANCE)
    if len(off_periods):
        last_start = fb_edges[off_periods[-1]]
        first = max(first, int(np.searchsorted(ref_edges, last_start + period / 2, side="right")))
    settling = ref_edges[first] * 1e6 if first < len(ref_edges) else float("nan")

    return {
        "locked": int(locked),
        "phase_error_ps": float(phase_error * 1e12),
        "phase_spread_ps": float(spread * 1e12),
        "fb_period_error_pct": float(period_error * 100),
        "ripple_mv": float(ripple * 1e3),
        "spur_dbc": spur_dbc(kcco_hz_per_v, ripple, f_ref),
        "power_mw": float(vdd * current * 1e3),
        "settling_us": float(settling),
    }


def tone_amplitude(t, v, frequency, start, cycles):
    """Peak amplitude of v at frequency over exactly `cycles` periods from start.

    The drift is taken as the straight line through the means of the single
    periods, which a periodic waveform of any shape leaves unbiased, unlike a
    line fitted to the samples themselves.
    """
    t, v = waveform(t, v, "v")
    frequency = positive("frequency", frequency)
    cycles = _cycles(cycles)
    period = 1 / frequency
    bounds = number("start", start) + period * np.arange(cycles + 1)

    # drift line
    means = [average(t, v, bounds[k], bounds[k + 1]) for k in range(cycles)]
    slope, intercept = np.polyfit(bounds[:-1] + period / 2, means, 1)

    # Fourier component
    segment_t, segment_v = segment(t, v, bounds[0], bounds[-1])
    residual = segment_v - (intercept + slope * segment_t)
    phasor = np.trapezoid(residual * np.exp(-2j * np.pi * frequency * segment_t), segment_t)
    return 2 * abs(phasor) / (bounds[-1] - bounds[0])


def spur_dbc(kcco_hz_per_v, ripple_v, f_ref):
    """Reference spur in dBc from a control ripple of peak amplitude ripple_v at f_ref.

    Narrow-band FM: the tone moves the frequency by K A peak, so each sideband
    is K A / (2 f_ref) of the carrier.
    """
    kcco_hz_per_v = positive("kcco_hz_per_v", kcco_hz_per_v)
    ripple_v = positive("ripple_v", ripple_v)
    f_ref = positive("f_ref", f_ref)
    return float(20 * np.log10(kcco_hz_per_v * ripple_v / (2 * f_ref)))


def kcco(freqs_hz, vctrls_v):
    """Oscillator gain in Hz/V, the least-squares slope of frequency against control voltage."""
    freqs = samples("freqs_hz", freqs_hz)
    vctrls = samples("vctrls_v", vctrls_v)
    if len(freqs) != len(vctrls):
        raise MeasureError(f"{len(freqs)} frequencies against {len(vctrls)} voltages")
    if len(np.unique(vctrls)) < 2:
        raise MeasureError("at least two distinct control voltages are needed")

    dv = vctrls - np.mean(vctrls)
    df = freqs - np.mean(freqs)
    return float(np.sum(dv * df) / np.sum(dv * dv))


# block steps, pulses and sweeps

STEP_DELAY = 1e-9
TAU_GRID = np.geomspace(0.2e-9, 200e-9, 400)


def cycle_means(t, v, edges):
    """Mean of v over each whole cycle between successive edges: (cycle centres, means)."""
    t, v = waveform(t, v, "v")
    edges = increasing_edges("cycle edges", edges)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the cycle edges run past the record")
    if len(edges) < 2:
        raise MeasureError("at least two cycle edges are needed")
    means = np.array([average(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return (edges[:-1] + edges[1:]) / 2, means


def step_pole(t, current, edges, step_time, delay=STEP_DELAY, before=3):
    """Pole in Hz of a current's response to a step at step_time, from its ring-cycle means.

    The ring's switching rides on the current at the cycle rate, so we average
    it over each ring cycle first. The means that start delay or more after the
    step are fitted with a + b exp(-(t - step_time)/tau), tau taken from
    TAU_GRID and refined around the best. The means of the `before` cycles
    that end before the step give the start level, which the fitted
    exponential must come back to at the step.
    """
    step_time = number("step time", step_time)
    centres, means = cycle_means(t, current, edges)
    ends = edges[1:]
    starts = edges[:-1]
    early = means[ends <= step_time]
    if len(early) < before:
        raise MeasureError(f"{len(early)} whole cycles before the step, {before} are needed")
    level = float(np.mean(early[-before:]))
    used = starts >= step_time + delay
    if np.count_nonzero(used) < 6:
        raise MeasureError(f"{np.count_nonzero(used)} whole cycles after the step, 6 are needed")
    x = centres[used] - step_time
    y = means[used]

    def fit(tau):
        design = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
        solution, *_ = np.linalg.lstsq(design, y, rcond=None)
        return float(np.sum((design @ solution - y) ** 2)), solution

    residuals = [fit(tau)[0] for tau in TAU_GRID]
    best = int(np.argmin(residuals))
    if best in (0, len(TAU_GRID) - 1):
        raise MeasureError("the step response has no time constant inside the fitted range")
    fine = np.geomspace(TAU_GRID[best - 1], TAU_GRID[best + 1], 101)
    tau = float(fine[int(np.argmin([fit(value)[0] for value in fine]))])
    _, (final, amplitude) = fit(tau)
    if tau > x[-1] / 2:
        raise MeasureError(f"the record after the step is short for a time constant of {tau * 1e9:.3g} ns")
    change = final - level
    if change == 0 or abs(final + amplitude - level) > 0.3 * abs(change):
        raise MeasureError("the fitted response does not start from the level before the step, "
                           "so it is not one pole")
    return 1 / (2 * np.pi * tau)


def step_charge_capacitance(t, current, edges, step_time, step_v, after=3e-9):
    """Capacitance that a voltage source sees from the charge it delivers across its own step.

    current is the source's current as ngspice gives it (into its positive
    node through the source), so the charge into the load is its negative.
    The charge is integrated over whole ring cycles, from the last edge before
    the step to the first edge after step_time + after, so the ring's
    kickback drops out, and taken against the mean over the cycles before.
    """
    t, current = waveform(t, current, "current")
    edges = increasing_edges("cycle edges", edges)
    step_time = number("step time", step_time)
    step_v = number("step", step_v)
    if step_v == 0:
        raise MeasureError("the step is zero")
    earlier = edges[edges < step_time]
    later = edges[edges >= step_time + after]
    if len(earlier) < 3 or len(later) < 1:
        raise MeasureError("the step needs two whole cycles before it and one after the charge window")
    base = average(t, current, earlier[-3], earlier[-1])
    charge = -(average(t, current, earlier[-1], later[0]) - base) * (later[0] - earlier[-1])
    capacitance = charge / step_v
    if capacitance <= 0:
        raise MeasureError("the load took charge against the step, the current's sign is reversed")
    return float(capacitance)


def following_delays(starts, ends):
    """Delay from each start edge to the first end edge after it; a start with none after it is left out."""
    starts = samples("start edges", starts)
    ends = np.sort(samples("end edges", ends))
    index = np.searchsorted(ends, starts, side="right")
    kept = index < len(ends)
    return ends[index[kept]] - starts[kept]


def pulse_widths(t, v, threshold, start=0.0):
    """Widths of the high pulses of v that rise at or after start, each from its rise to its fall."""
    rises = rising_edges(t, v, threshold)
    falls = rising_edges(t, -np.asarray(v, dtype=float), -threshold)
    widths = following_delays(rises[rises >= start], falls)
    if not len(widths):
        raise MeasureError("no complete high pulse after the start")
    return widths


def reset_pulse(t, up, dn, threshold, start, pulses=2):
    """Mean up and dn pulse widths after start, with coincident inputs."""
    up_widths = pulse_widths(t, up, threshold, start)
    dn_widths = pulse_widths(t, dn, threshold, start)
    if len(up_widths) < pulses or len(dn_widths) < pulses:
        raise MeasureError(f"{len(up_widths)} up and {len(dn_widths)} dn pulses, {pulses} of each are needed")
    return float(np.mean(up_widths)), float(np.mean(dn_widths))


def filter_values(frequencies, current, vz, spread=0.05):
    """R1, C1 and C2 of the loop filter from its response to 1 V at vctrl.

    current is the current into vctrl and vz the voltage on C1, both complex.
    At each frequency the branch gives R1 C1 = (1 - vz) / (j w vz) and the
    admittance I / (j w) = C2 + C1 vz, so C1 = Im(I / j w) / Im(vz). We keep
    the frequencies within a decade of the zero and take the medians.
    """
    frequencies = samples("frequencies", frequencies)
    try:
        current = np.asarray(current, dtype=complex)
        vz = np.asarray(vz, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("the filter response is not complex numbers") from None
    if current.shape != frequencies.shape or vz.shape != frequencies.shape:
        raise MeasureError("the filter response and its frequencies differ in length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vz))) or np.any(vz == 0):
        raise MeasureError("the filter response holds zero, NaN or infinite values")

    omega = 2 * np.pi * frequencies
    tau = ((1 - vz) / (1j * omega * vz)).real
    if np.median(tau) <= 0:
        raise MeasureError("the filter has no zero: vz does not lag vctrl")
    zero = omega * np.median(tau)
    used = (zero >= 0.1) & (zero <= 10) & (np.abs(vz.imag) > 1e-3)
    if np.count_nonzero(used) < 3:
        raise MeasureError("fewer than 3 frequencies lie within a decade of the filter's zero")

    admittance = current[used] / (1j * omega[used])
    c1 = admittance.imag / vz[used].imag
    c2 = admittance.real - c1 * vz[used].real
    r1 = tau[used] / c1
    for name, values in (("R1", r1), ("C1", c1), ("C2", c2)):
        if np.any(values <= 0):
            raise MeasureError(f"{name} comes out negative")
        if np.ptp(values) > spread * np.median(values):
            raise MeasureError(f"{name} varies by more than {spread:.0%} over the frequencies used")
    return float(np.median(r1)), float(np.median(c1)), float(np.median(c2))


def slope_at(x, y, points):
    """dy/dx of a sampled curve at the given points, from central differences."""
    x = samples("x", x)
    y = samples("y", y)
    if len(x) != len(y) or len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep must have at least 3 strictly increasing points")
    points = samples("points", points)
    if np.any(points < x[0]) or np.any(points > x[-1]):
        raise MeasureError("a point lies outside the sweep")
    return np.interp(points, x, np.gradient(y, x))


def nearest_limit(values, low, high):
    """The value with the least margin to [low, high]: the furthest outside, else the nearest a limit."""
    values = samples("values", values)
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


def divided_frequencies(edges, divide):
    """Output frequency over each divided period: (end time of the period, N / period)."""
    edges = increasing_edges("divided edges", edges)
    if len(edges) < 2:
        raise MeasureError("at least two divided edges are needed")
    return edges[1:], divide / np.diff(edges)


def step_error_pct(model_edges, transistor_edges, divide, step_time, step_hz, cycles=5):
    """Largest difference in per-cycle output frequency after step_time, in percent of step_hz.

    The divided periods that end after step_time are paired in order, the
    first with the first, over the shorter of the two records.
    """
    step_hz = positive("step_hz", step_hz)
    ends_m, model = divided_frequencies(model_edges, divide)
    ends_t, transistors = divided_frequencies(transistor_edges, divide)
    model = model[ends_m > step_time]
    transistors = transistors[ends_t > step_time]
    count = min(len(model), len(transistors))
    if count < cycles:
        raise MeasureError(f"{count} divided periods after the step, {cycles} are needed")
    difference = np.abs(model[:count] - transistors[:count])
    return float(np.max(difference) / step_hz * 100)


# input checks

def samples(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def waveform(t, v, name):
    t = samples("t", t)
    v = samples(name, v)
    if len(t) != len(v):
        raise MeasureError(f"t has {len(t)} samples and {name} {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{name} has {len(t)} samples, at least 2 are needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def matching(name, values, t):
    array = samples(name, values)
    if len(array) != len(t):
        raise MeasureError(f"t has {len(t)} samples and {name} {len(array)}")
    return array


def increasing_edges(name, values):
    edges = samples(name, values)
    if len(edges) == 0:
        raise MeasureError(f"no {name}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def number(name, value):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(result):
        raise MeasureError(f"{name} is not finite")
    return result


def positive(name, value):
    result = number(name, value)
    if result <= 0:
        raise MeasureError(f"{name} must be positive, not {result:g}")
    return result


def _cycles(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 2:
        raise MeasureError(f"cycles must be an integer of at least 2, not {value!r}")
    return int(value)


# piecewise-linear integrals

def segment(t, v, start, stop):
    """Samples of v on [start, stop], with the ends interpolated."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the span {start:.6g} to {stop:.6g} s is not inside the record")
    inside = (t > start) & (t < stop)
    segment_t = np.concatenate(([start], t[inside], [stop]))
    segment_v = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return segment_t, segment_v


def average(t, v, start, stop):
    segment_t, segment_v = segment(t, v, start, stop)
    return np.trapezoid(segment_v, segment_t) / (stop - start)


# agreement bench

def settled_frequency(t, v, threshold, start, stop, drift=1e-4):
    """Mean frequency of v over its rising edges in [start, stop], once it has settled.

    The edges are split into two halves, and the frequencies over the halves
    must agree within drift (relative), so a ring that is still settling
    raises MeasureError rather than giving a figure.
    """
    t, v = waveform(t, v, "v")
    start, stop = number("start", start), number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is not inside the record")
    edges = rising_edges(t, v, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} rising edges in the window, at least 5 are needed")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second / first - 1) > drift:
        raise MeasureError(f"the frequency moves by {(second / first - 1) * 100:.3g} % across the window, "
                           "so it has not settled")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def level_for(x, y, target):
    """x at which the sampled curve y(x) reaches target, linear between the two points around it.

    The curve must be strictly monotonic and reach target inside its points.
    """
    x, y = samples("x", x), samples("y", y)
    target = number("target", target)
    if len(x) != len(y) or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the curve needs at least 2 points with x strictly increasing")
    steps = np.diff(y)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the curve is not monotonic")
    if not np.min(y) <= target <= np.max(y):
        raise MeasureError(f"the curve runs from {np.min(y):.6g} to {np.max(y):.6g} and does not reach {target:.6g}")
    if steps[0] < 0:
        x, y = x[::-1], y[::-1]
    return float(np.interp(target, y, x))


def matched_frequency(ref_edges, fb_edges, divide):
    """Output frequency over the reference cycles from the first reference edge to the last.

    Each reference edge must have a divided edge within half a reference
    period, and the frequency is divide times the cycles over the time
    between the divided edges that match the first and the last.
    """
    ref = increasing_edges("reference edges", ref_edges)
    if len(ref) < 2:
        raise MeasureError("at least two reference edges are needed")
    delays = nearest_delays(ref, fb_edges)
    periods = np.diff(ref)
    if np.any(np.abs(delays) > np.min(periods) / 2):
        raise MeasureError("a reference edge has no divided edge within half a period")
    span = (ref[-1] + delays[-1]) - (ref[0] + delays[0])
    return float(divide * (len(ref) - 1) / span)


def frequency_peak(edges, divide, start):
    """Highest output frequency over the divided periods that end after start: (Hz, end of that period less start)."""
    start = number("start", start)
    ends, frequencies = divided_frequencies(edges, divide)
    after = ends > start
    if np.count_nonzero(after) < 2:
        raise MeasureError("fewer than two divided periods end after the start")
    best = int(np.argmax(frequencies[after]))
    return float(frequencies[after][best]), float(ends[after][best] - start)
