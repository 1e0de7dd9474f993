"""Plots of the closed-loop lock bench."""

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure


def lock_transient_png(path, t, vctrl, phase_error_t, phase_error_ps, release_s, title):
    """Write vctrl and the phase error against time in microseconds as a 700x500 PNG.

    A dashed line marks the release of the loop at release_s. NaN phase errors
    (edges the record cut off) are left as gaps.
    """
    t = _finite("t", t)
    vctrl = _finite("vctrl", vctrl)
    phase_error_t = _finite("phase_error_t", phase_error_t)
    phase_error_ps = np.asarray(phase_error_ps, dtype=float)
    if len(t) != len(vctrl) or len(t) < 2:
        raise ValueError(f"t has {len(t)} samples and vctrl {len(vctrl)}")
    if phase_error_ps.shape != phase_error_t.shape or not np.any(np.isfinite(phase_error_ps)):
        raise ValueError("phase_error_ps must match phase_error_t and hold finite values")
    release_us = float(release_s) * 1e6

    figure = Figure(figsize=(7, 5), dpi=100)
    FigureCanvasAgg(figure)
    upper, lower = figure.subplots(2, 1, sharex=True)

    upper.plot(t * 1e6, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title)

    lower.plot(phase_error_t * 1e6, phase_error_ps, ".-", linewidth=0.8, markersize=2)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (µs)")

    for axes in (upper, lower):
        axes.axvline(release_us, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(path, format="png")


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty array of finite numbers")
    return array


def tuning_curves_png(path, table, title):
    """Write each band's frequency against vctrl as a 600x450 PNG.

    table is the ring bench's {band: {"vctrl": [...], "f": [...]}} in V and Hz.
    Dotted lines mark 400 and 800 MHz.
    """
    if not table:
        raise ValueError("the tuning table is empty")
    figure = Figure(figsize=(6, 4.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()

    for band in sorted(table):
        vctrl = _finite(f"band {band} vctrl", table[band]["vctrl"])
        f = _finite(f"band {band} f", table[band]["f"])
        if len(vctrl) != len(f):
            raise ValueError(f"band {band} has {len(vctrl)} voltages and {len(f)} frequencies")
        axes.plot(vctrl, f * 1e-6, "o-", markersize=3, linewidth=1, label=f"band {band}")

    for limit in (400, 800):
        axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)

    figure.tight_layout()
    figure.savefig(path, format="png")


def phase_noise_png(path, f, spectra, jitter, title):
    """Write each source's output phase noise in dBc/Hz against offset as a 600x420 PNG.

    spectra maps source names to linear L(f) on f, and jitter gives each
    source's integrated figure in ps rms for the legend.
    """
    f = _finite("f", f)
    if not spectra:
        raise ValueError("no spectra to plot")
    figure = Figure(figsize=(6, 4.2), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for name, spectrum in spectra.items():
        spectrum = _finite(name, spectrum)
        if spectrum.shape != f.shape or np.any(spectrum <= 0):
            raise ValueError(f"{name} must hold a positive value at every frequency")
        axes.semilogx(f, 10 * np.log10(spectrum), linewidth=1.0,
                      label=f"{name} ({jitter[name]:.2f} ps)")
    axes.plot([], [], " ", label=f"buffers, white ({jitter['buffers']:.2f} ps)")
    axes.plot([], [], " ", label=f"total {jitter['total']:.2f} ps rms")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, format="png")
