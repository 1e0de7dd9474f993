"""Integrated jitter of the locked loop.

Every figure here is an estimate from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are
silent in a transient.
"""

import math

import numpy as np

from .parameters import ParameterError
from .phase import OpenLoop

F_LOW = 10e3
F_HIGH = 50e6
GRID_POINTS = 4001

SPECTRA = {"ring": "L_dbc", "vi": "sv", "r1": "sv", "cp": "si"}
EDGES = ("reference_path", "buffers")


def rms_jitter(f, phase_noise, f_out):
    """sigma_t = sqrt(2 integral L(f) df)/(2 pi f_out) in s, L linear in 1/Hz.

    Trapezoids over the given grid, so a fine grid is needed for steep spectra.
    """
    f = np.asarray(f, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if f.ndim != 1 or len(f) < 2 or f.shape != phase_noise.shape:
        raise ParameterError("rms_jitter needs matching frequency and noise arrays")
    if np.any(np.diff(f) <= 0) or np.any(~np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ParameterError("rms_jitter needs ascending frequencies and finite noise >= 0")
    area = np.sum((phase_noise[1:] + phase_noise[:-1]) / 2 * np.diff(f))
    return math.sqrt(2 * area) / (2 * math.pi * f_out)


def integrated_jitter(params, n, band, vctrl, sources, f_low=F_LOW, f_high=F_HIGH,
                      converter=True, delay=True):
    """Output jitter in ps rms by source and in total (root sum of squares), f_low to f_high.

    This is an estimate from simulated sensitivities and device noise. The loop
    is taken at vctrl in band with divide ratio n, and the output at n f_ref.
    Each source is shaped by its own transfer to the output phase:

    ==============  =========================  ====================================
    key             contents                   transfer to the output
    ==============  =========================  ====================================
    ring            f (Hz), L_dbc (dBc/Hz)     |1/(1 + L)|^2
    vi              f (Hz), sv (V^2/Hz)        |(K_VCO/(j f)) H_vi/(1 + L)|^2
    r1              f (Hz), sv (V^2/Hz)        as vi
    cp              f (Hz), si (A^2/Hz)        |Z|^2 t_reset f_ref, then as vi
    reference_path  jitter_s (s rms, white)    |H|^2, spread over 0 to f_ref/2
    buffers         jitter_s (s rms)           added at the output
    ==============  =========================  ====================================

    ring is the free-running ring's single-sideband phase noise at the output
    frequency. vi is the converter's noise referred to vctrl, r1 is R1's noise
    at vctrl with the pump open, and cp is the pump's output current noise
    while its sources are on. In lock they are on only for the reset pulse,
    hence the t_reset f_ref share. Spectra are one-sided, interpolated in
    log-log over f and extended with the slopes of their end segments. Every
    key must be present. A source that does not apply is passed as zeros (or
    as a very low L_dbc for the ring).
    """
    _check_sources(sources)
    loop = OpenLoop(params, n, band, vctrl, converter, delay)
    f_out = n * params.f_ref
    f = np.logspace(math.log10(f_low), math.log10(f_high), GRID_POINTS)

    # transfers to the output phase
    gain = loop(f)
    error = np.abs(1 / (1 + gain)) ** 2
    tuning = (loop.kvco / f) ** 2 * np.abs(loop.h_vi(f)) ** 2 * error
    tracking = np.abs(loop.n * gain / (1 + gain)) ** 2

    # one-sided output phase spectra in rad^2/Hz
    ring = sources["ring"]
    spectra = {
        "ring": 2 * 10 ** (_loglog(ring["f"], np.asarray(ring["L_dbc"]) / 10, f)) * error,
        "vi": _spectrum(sources["vi"], "sv", f) * tuning,
        "r1": _spectrum(sources["r1"], "sv", f) * tuning,
        "cp": (_spectrum(sources["cp"], "si", f) * params.t_reset * params.f_ref
               * np.abs(loop.impedance(f)) ** 2 * tuning),
    }
    reference = 2 * math.pi * params.f_ref * sources["reference_path"]["jitter_s"]
    spectra["reference_path"] = reference ** 2 / (params.f_ref / 2) * tracking

    result = {name: rms_jitter(f, spectrum / 2, f_out) * 1e12 for name, spectrum in spectra.items()}
    result["buffers"] = sources["buffers"]["jitter_s"] * 1e12
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def _spectrum(source, key, f):
    values = np.asarray(source[key], dtype=float)
    if np.all(values == 0):
        return np.zeros_like(f)
    return 10 ** _loglog(source["f"], np.log10(values), f)


def _loglog(given_f, log_values, f):
    """log10 of a spectrum at f, linear in log f, end slopes outside the given range."""
    x = np.log10(np.asarray(given_f, dtype=float))
    y = np.asarray(log_values, dtype=float)
    target = np.log10(f)
    result = np.interp(target, x, y)
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    result = np.where(target < x[0], y[0] + low_slope * (target - x[0]), result)
    return np.where(target > x[-1], y[-1] + high_slope * (target - x[-1]), result)


def _check_sources(sources):
    if not isinstance(sources, dict):
        raise ParameterError("noise sources must be a dict")
    expected = set(SPECTRA) | set(EDGES)
    missing = sorted(expected - sources.keys())
    unknown = sorted(sources.keys() - expected)
    if missing:
        raise ParameterError(f"noise sources missing: {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"unknown noise sources: {', '.join(unknown)}")

    for name, key in SPECTRA.items():
        source = sources[name]
        if not isinstance(source, dict) or set(source) != {"f", key}:
            raise ParameterError(f"noise source {name} must hold exactly f and {key}")
        f = _array(f"{name}.f", source["f"])
        values = _array(f"{name}.{key}", source[key])
        if len(f) < 2 or len(f) != len(values):
            raise ParameterError(f"{name} needs at least two points and as many values as "
                                 "frequencies")
        if np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise ParameterError(f"{name}.f must be positive and ascending")
        if key != "L_dbc" and np.any(values <= 0) and not np.all(values == 0):
            raise ParameterError(f"{name}.{key} must be positive (or all zero)")

    for name in EDGES:
        source = sources[name]
        if not isinstance(source, dict) or set(source) != {"jitter_s"}:
            raise ParameterError(f"noise source {name} must hold exactly jitter_s")
        value = source["jitter_s"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise ParameterError(f"{name}.jitter_s must be a number >= 0")


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a list of numbers") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} is not a list of finite numbers")
    return array
