"""Phase-domain view of the loop."""

import math

import control
import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .parameters import ParameterError, code

SEARCH_LOW_HZ = 1.0
SEARCH_HIGH_HZ = 1e11


class OpenLoop:
    """L(s) = (I_cp/2pi) Z(s) H_vi(s) (2pi K_VCO/s) (1/N) exp(-s T_REF/2) at one operating point.

    The rational part is a python-control transfer function. The sampling delay
    is applied exactly on the frequency response, with no Pade approximant.
    converter=False leaves the converter's pole out (H_vi = 1), and delay=False
    the sampling delay, to check the loop against a second-order case.
    """

    def __init__(self, params, n, band, vctrl, converter=True, delay=True):
        n = code("divide ratio", n)
        if n < 1:
            raise ParameterError(f"divide ratio {n} is not positive")
        self.params, self.n, self.band, self.vctrl = params, n, band, float(vctrl)

        up, dn = params.pump_currents(vctrl)
        self.i_cp = (up + dn) / 2
        self.kvco = params.kvco(band, vctrl)
        if self.i_cp <= 0 or self.kvco <= 0:
            raise ParameterError(f"no loop gain at {vctrl} V in band {band}: "
                                 f"I_cp {self.i_cp:.3g} A, K_VCO {self.kvco:.3g} Hz/V")
        self.vi_pole_hz = params.vi_pole(vctrl) if converter else math.inf
        self.delay = params.t_ref / 2 if delay else 0.0

        # Z(s), H_vi(s) and the oscillator
        s = control.tf("s")
        r1, c1, c2 = params.r1, params.c1, params.c2
        total = c1 + c2
        series = c1 * c2 / total
        self.filter = (1 + s * r1 * c1) / (s * total * (1 + s * r1 * series))
        if converter:
            self.converter = 1 / (1 + s / (2 * math.pi * self.vi_pole_hz))
        else:
            self.converter = control.tf([1], [1])
        self.oscillator = 2 * math.pi * self.kvco / s
        self.rational = (self.i_cp / (2 * math.pi)) * self.filter * self.converter \
            * self.oscillator * (1 / n)

        self._zeros = self.rational.zeros()
        self._poles = self.rational.poles()

    def __call__(self, f):
        """L(j 2pi f), complex, with the delay."""
        f = np.asarray(f, dtype=float)
        omega = 2 * np.pi * f
        return self.rational(1j * omega) * np.exp(-1j * omega * self.delay)

    def impedance(self, f):
        return self.filter(2j * np.pi * np.asarray(f, dtype=float))

    def h_vi(self, f):
        return self.converter(2j * np.pi * np.asarray(f, dtype=float))

    def closed(self, f):
        """H(j 2pi f)/N, the reference-to-output phase transfer over N."""
        gain = self(f)
        return gain / (1 + gain)

    def phase_deg(self, f):
        """Phase of L without wrapping, summed over the zeros, poles and the delay."""
        point = 2j * np.pi * f
        angle = (sum(np.angle(point - zero) for zero in self._zeros)
                 - sum(np.angle(point - pole) for pole in self._poles)
                 - 2 * np.pi * f * self.delay)
        return math.degrees(float(np.real(angle)))

    def crossover(self):
        """Unity-gain frequency of L in Hz."""
        grid = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), 2001)
        level = np.log(np.abs(self(grid)))
        below = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
        if len(below) == 0:
            raise ParameterError("the open loop has no unity-gain crossover between "
                                 f"{SEARCH_LOW_HZ:g} and {SEARCH_HIGH_HZ:g} Hz")
        index = below[0]
        return brentq(lambda f: math.log(abs(self(f))), grid[index], grid[index + 1],
                      xtol=1e-9 * grid[index], rtol=1e-13)

    def peaking_db(self):
        """max |H|/N in dB over frequency."""
        grid = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), 4001)
        magnitude = np.abs(self.closed(grid))
        index = int(np.argmax(magnitude))
        low = math.log10(grid[max(index - 1, 0)])
        high = math.log10(grid[min(index + 1, len(grid) - 1)])
        best = minimize_scalar(lambda x: -abs(self.closed(10 ** x)), bounds=(low, high),
                               method="bounded", options={"xatol": 1e-9})
        return 20 * math.log10(max(-best.fun, magnitude[index]))


def loop_figures(params, n, band, vctrl, converter=True, delay=True):
    """Bandwidth, peaking and phase margin of the loop in band and N at vctrl."""
    loop = OpenLoop(params, n, band, vctrl, converter, delay)
    bandwidth = loop.crossover()
    return {
        "bandwidth_hz": bandwidth,
        "peaking_db": loop.peaking_db(),
        "phase_margin_deg": 180 + loop.phase_deg(bandwidth),
        "kvco_hz_per_v": loop.kvco,
        "i_cp": loop.i_cp,
        "vi_pole_hz": loop.vi_pole_hz,
        "vi_phase_deg_at_fbw": -math.degrees(math.atan(bandwidth / loop.vi_pole_hz)),
    }


def lock_point(params, band, n):
    """vctrl at which band gives n f_ref, or None outside the control window.

    Where the table crosses the target more than once, the lowest crossing on a
    rising slope is taken, because a falling slope can't hold lock.
    """
    target = n * params.f_ref
    low, high = params.window
    voltages = [low] + [v for v in params.vctrl_points if low < v < high] + [high]
    for start, stop in zip(voltages, voltages[1:]):
        first = params.frequency(band, start)
        last = params.frequency(band, stop)
        if first <= target <= last and last > first:
            # solved from the top end, since the bottom may be clamped at zero
            gain = params.kvco(band, (start + stop) / 2)
            return stop - (last - target) / gain
    return None


def frequency_step_response(params, n, band, vctrl, times, converter=True, delay=True,
                            pade_order=6):
    """Output frequency change over N times the reference's, after a reference frequency step.

    This is the step response of H(s)/N at times (s). The time domain needs a
    rational delay, so here the sampling delay is a Pade approximant of
    pade_order, and the loop is rescaled to nanoseconds because the polynomial
    coefficients in seconds overflow the state-space solver.
    """
    loop = OpenLoop(params, n, band, vctrl, converter, delay)
    unit = 1e-9

    def rescale(coefficients):
        order = len(coefficients) - 1
        return [value / unit ** (order - index) for index, value in enumerate(coefficients)]

    numerator = np.atleast_1d(np.squeeze(loop.rational.num[0][0]))
    denominator = np.atleast_1d(np.squeeze(loop.rational.den[0][0]))
    gain = control.tf(rescale(numerator), rescale(denominator))
    if loop.delay:
        gain = gain * control.tf(*control.pade(loop.delay / unit, pade_order))
    closed = control.feedback(gain, 1)
    times = np.asarray(times, dtype=float) / unit
    return np.asarray(control.step_response(closed, times).outputs).ravel()
