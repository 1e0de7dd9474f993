"""Clock, phase, ripple and power measurements of the lock bench."""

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
    t, v = _waveform(t, v, "v")
    threshold = _number("threshold", threshold)

    below = v < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, threshold, start=None):
    """Mean frequency in Hz over the rising edges at or after start."""
    edges = rising_edges(t, v, threshold)
    if start is not None:
        edges = edges[edges >= _number("start", start)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges found, at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def nearest_delays(ref_edges, fb_edges):
    """Delay from each reference edge to the nearest divided edge, positive when fb lags.

    No limit is put on the delay, so this also serves during acquisition.
    """
    ref = _edges("reference edges", ref_edges)
    fb = _edges("divided edges", fb_edges)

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
    period = _positive("period", period)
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
    t, ref = _waveform(t, ref, "ref")
    fb = _matching("fb", fb, t)
    vctrl = _matching("vctrl", vctrl, t)
    supply_current = _matching("supply_current", supply_current, t)
    vdd = _positive("vdd", vdd)
    f_ref = _positive("f_ref", f_ref)
    kcco_hz_per_v = _positive("kcco_hz_per_v", kcco_hz_per_v)
    settle_band = _positive("settle_band", settle_band)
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
    if _average(t, supply_current, window_start, window[-1]) <= 0:
        raise MeasureError("supply_current is not positive on average, pass the current drawn")
    current = _average(t, np.abs(supply_current), window_start, window[-1])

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
    t, v = _waveform(t, v, "v")
    frequency = _positive("frequency", frequency)
    cycles = _cycles(cycles)
    period = 1 / frequency
    bounds = _number("start", start) + period * np.arange(cycles + 1)

    # drift line
    means = [_average(t, v, bounds[k], bounds[k + 1]) for k in range(cycles)]
    slope, intercept = np.polyfit(bounds[:-1] + period / 2, means, 1)

    # Fourier component
    segment_t, segment_v = _segment(t, v, bounds[0], bounds[-1])
    residual = segment_v - (intercept + slope * segment_t)
    phasor = np.trapezoid(residual * np.exp(-2j * np.pi * frequency * segment_t), segment_t)
    return 2 * abs(phasor) / (bounds[-1] - bounds[0])


def spur_dbc(kcco_hz_per_v, ripple_v, f_ref):
    """Reference spur in dBc from a control ripple of peak amplitude ripple_v at f_ref.

    Narrow-band FM: the tone moves the frequency by K A peak, so each sideband
    is K A / (2 f_ref) of the carrier.
    """
    kcco_hz_per_v = _positive("kcco_hz_per_v", kcco_hz_per_v)
    ripple_v = _positive("ripple_v", ripple_v)
    f_ref = _positive("f_ref", f_ref)
    return float(20 * np.log10(kcco_hz_per_v * ripple_v / (2 * f_ref)))


def kcco(freqs_hz, vctrls_v):
    """Oscillator gain in Hz/V, the least-squares slope of frequency against control voltage."""
    freqs = _samples("freqs_hz", freqs_hz)
    vctrls = _samples("vctrls_v", vctrls_v)
    if len(freqs) != len(vctrls):
        raise MeasureError(f"{len(freqs)} frequencies against {len(vctrls)} voltages")
    if len(np.unique(vctrls)) < 2:
        raise MeasureError("at least two distinct control voltages are needed")

    dv = vctrls - np.mean(vctrls)
    df = freqs - np.mean(freqs)
    return float(np.sum(dv * df) / np.sum(dv * dv))


# input checks

def _samples(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, name):
    t = _samples("t", t)
    v = _samples(name, v)
    if len(t) != len(v):
        raise MeasureError(f"t has {len(t)} samples and {name} {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{name} has {len(t)} samples, at least 2 are needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _matching(name, values, t):
    array = _samples(name, values)
    if len(array) != len(t):
        raise MeasureError(f"t has {len(t)} samples and {name} {len(array)}")
    return array


def _edges(name, values):
    edges = _samples(name, values)
    if len(edges) == 0:
        raise MeasureError(f"no {name}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {number:g}")
    return number


def _cycles(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 2:
        raise MeasureError(f"cycles must be an integer of at least 2, not {value!r}")
    return int(value)


# piecewise-linear integrals

def _segment(t, v, start, stop):
    """Samples of v on [start, stop], with the ends interpolated."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the span {start:.6g} to {stop:.6g} s is not inside the record")
    inside = (t > start) & (t < stop)
    segment_t = np.concatenate(([start], t[inside], [stop]))
    segment_v = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return segment_t, segment_v


def _average(t, v, start, stop):
    segment_t, segment_v = _segment(t, v, start, stop)
    return np.trapezoid(segment_v, segment_t) / (stop - start)
