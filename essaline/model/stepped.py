"""Time-stepped view of the loop."""

import bisect
import math

from scipy.optimize import brentq

from .parameters import LoopParameters, ParameterError, code

TIME_TOLERANCE = 1e-16
RESET, REFERENCE, END = 0, 1, 2


class TimeSteppedLoop:
    """The loop stepped from event to event: reference edges, divided edges and PFD resets.

    Between two events the pump current is constant, so we have closed forms for
    the R1-C1-C2 filter, the converter's pole and the oscillator phase, and the
    next divided edge is solved for as a phase crossing. The pump currents and
    the converter's pole are taken at the converter's voltage at the start of
    each such interval.
    """

    def __init__(self, params, band, n, vctrl=None, t=0.0, phase=0.0):
        if not isinstance(params, LoopParameters):
            raise ParameterError("params must be LoopParameters")
        self.params = params
        self.t = float(t)
        start = params.preset_v if vctrl is None else float(vctrl)

        # filter and converter state
        self.c1_voltage = start
        self.vctrl = start
        self.converter_voltage = start

        # PFD and divider state
        self.up = False
        self.dn = False
        self.reset_time = None
        self.phase = float(phase)
        self.band = None
        self.n = None
        self._set_codes(band, n)
        self._last_edge_phase = math.floor(self.phase / self.n) * self.n
        self._next_edge_phase = self._last_edge_phase + self.n

    @property
    def frequency(self):
        return self._tuning.frequency(self.converter_voltage)

    def _set_codes(self, band, n):
        band, n = code("band", band), code("divide ratio", n)
        if band != self.band:
            self._tuning = _Tuning(self.params.vctrl_points, self.params.tuning_table(band))
            self.band = band
        if n < 1:
            raise ParameterError(f"divide ratio {n} is not positive")
        if n != self.n and self.n is not None:
            # A changed ratio counts from the last divided edge, and an edge that
            # is already overdue comes on the next output cycle.
            self._next_edge_phase = max(self._last_edge_phase + n, math.floor(self.phase) + 1)
        self.n = n

    def advance(self, t_end, reference_edges, band, n, preset=False, en=True):
        """Run the loop to t_end and return the divided clock's rising edges in (t, t_end]."""
        t_end = float(t_end)
        if t_end < self.t:
            raise ValueError(f"t_end {t_end} is before the loop's time {self.t}")
        edges = [float(edge) for edge in reference_edges]
        if any(later < earlier for earlier, later in zip(edges, edges[1:])):
            raise ValueError("reference edges are not sorted")
        if edges and (edges[0] <= self.t or edges[-1] > t_end):
            raise ValueError(f"reference edges must lie in ({self.t}, {t_end}]")
        self._set_codes(band, n)

        divided = []
        next_reference = 0
        while True:
            # next event, resets first at a tie
            stop, kind = t_end, END
            if next_reference < len(edges) and edges[next_reference] <= stop:
                stop, kind = edges[next_reference], REFERENCE
            if self.reset_time is not None and self.reset_time <= stop:
                stop, kind = self.reset_time, RESET

            # constant-current interval up to it
            duration = stop - self.t
            if duration > 0:
                interval = _Interval(self, preset, en)
                crossing = interval.crossing(duration, self._next_edge_phase - self.phase)
                if crossing is not None:
                    interval.apply(crossing, self._next_edge_phase)
                    self.t = stop if crossing >= duration else self.t + crossing
                    divided.append(self.t)
                    self._divided_edge()
                    continue
                interval.apply(duration)
            self.t = stop

            if kind == END:
                return divided
            if kind == RESET:
                self.up = self.dn = False
                self.reset_time = None
            else:
                next_reference += 1
                if not self.up:
                    self.up = True
                    if self.dn:
                        self.reset_time = self.t + self.params.t_reset

    def _divided_edge(self):
        self._last_edge_phase = self._next_edge_phase
        self._next_edge_phase += self.n
        if not self.dn:
            self.dn = True
            if self.up:
                self.reset_time = self.t + self.params.t_reset


class _Tuning:
    """One band's tuning curve, split at the grid points and at any zero of a segment."""

    def __init__(self, points, values):
        self.points = points
        self.lines = []
        for index in range(len(points) - 1):
            gain = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
            self.lines.append((values[index] - gain * points[index], gain))

        breaks = list(points[1:-1])
        for index, (offset, gain) in enumerate(self.lines):
            if gain != 0:
                zero = -offset / gain
                low = points[index] if index > 0 else -math.inf
                high = points[index + 1] if index < len(self.lines) - 1 else math.inf
                if low < zero < high:
                    breaks.append(zero)
        self.breaks = sorted(breaks)

    def line(self, voltage):
        """Offset and gain of the frequency at voltage, (0, 0) where it is clamped at zero."""
        index = min(max(bisect.bisect_right(self.points, voltage) - 1, 0), len(self.lines) - 1)
        offset, gain = self.lines[index]
        return (offset, gain) if offset + gain * voltage > 0 else (0.0, 0.0)

    def frequency(self, voltage):
        offset, gain = self.line(voltage)
        return offset + gain * voltage


class _Interval:
    """Filter, converter and phase across one interval of constant pump current.

    The capacitors' mean voltage ramps with the current and their difference
    settles with l = 1/(R1 Cs), so vctrl(s) = A + B s + G exp(-l s). The
    converter's output is then x(s) = offset + B s + filter_term exp(-l s)
    + pole_term exp(-w s), with w its pole.
    """

    def __init__(self, loop, preset, en):
        params = loop.params
        self.loop = loop
        self.tuning = loop._tuning
        r1, c1, c2 = params.r1, params.c1, params.c2
        total = c1 + c2
        x0 = loop.converter_voltage

        # pump current
        up, dn = params.pump_currents(x0)
        current = 0.0
        if en and not preset:
            current = (up if loop.up else 0.0) - (dn if loop.dn else 0.0)
        self.current, self.held = current, bool(preset)

        # filter
        if preset:
            mean, self.rate = params.preset_v, 0.0
            difference = settled = 0.0
        else:
            mean = (c1 * loop.c1_voltage + c2 * loop.vctrl) / total
            self.rate = current / total
            settled = current * r1 * c1 / total
            difference = loop.vctrl - loop.c1_voltage
        share = c1 / total

        # C2 = 0 leaves no filter pole, and vctrl follows the pump at once
        if c2 > 0:
            self.decay = 1 / (r1 * c1 * c2 / total)
            gap = share * (difference - settled)
        else:
            self.decay = math.inf
            gap = 0.0

        # converter pole
        pole = 2 * math.pi * params.vi_pole(x0)
        if gap and abs(pole - self.decay) < 1e-8 * self.decay:
            # Nudge the pole off the filter's own to keep the closed form. A relative
            # shift of 1e-8 balances its own error against the cancellation it causes.
            pole = self.decay * (1 + 1e-8)
        self.pole = pole
        base = mean + share * settled
        self.offset = base - self.rate / pole
        self.filter_term = gap * pole / (pole - self.decay) if gap else 0.0
        self.pole_term = x0 - self.offset - self.filter_term

    # closed forms
    def converter(self, s):
        value = self.offset + self.rate * s + self.pole_term * math.exp(-self.pole * s)
        if self.filter_term:
            value += self.filter_term * math.exp(-self.decay * s)
        return value

    def converter_integral(self, s):
        value = (self.offset * s + self.rate * s * s / 2
                 - self.pole_term * math.expm1(-self.pole * s) / self.pole)
        if self.filter_term:
            value -= self.filter_term * math.expm1(-self.decay * s) / self.decay
        return value

    def converter_slope(self, s):
        value = self.rate - self.pole * self.pole_term * math.exp(-self.pole * s)
        if self.filter_term:
            value -= self.decay * self.filter_term * math.exp(-self.decay * s)
        return value

    # pieces on which the frequency is one straight line in x
    def pieces(self, duration):
        turns = []
        if self.filter_term and self.pole_term and self.filter_term * self.pole_term < 0:
            ratio = -(self.pole ** 2 * self.pole_term) / (self.decay ** 2 * self.filter_term)
            inflection = math.log(ratio) / (self.pole - self.decay)
            if 0 < inflection < duration:
                turns.append(inflection)

        monotone = []
        for start, stop in zip([0.0] + turns, turns + [duration]):
            low, high = self.converter_slope(start), self.converter_slope(stop)
            if low * high < 0:
                monotone.append(brentq(self.converter_slope, start, stop, xtol=TIME_TOLERANCE))
        bounds = sorted([0.0] + monotone + [duration])

        splits = []
        breaks = self.tuning.breaks
        for start, stop in zip(bounds, bounds[1:]):
            first, last = self.converter(start), self.converter(stop)
            low, high = min(first, last), max(first, last)
            for index in range(bisect.bisect_right(breaks, low), bisect.bisect_left(breaks, high)):
                level = breaks[index]
                splits.append(brentq(lambda s: self.converter(s) - level, start, stop,
                                     xtol=TIME_TOLERANCE))
        times = sorted(bounds + splits)

        pieces = []
        for start, stop in zip(times, times[1:]):
            if stop > start:
                pieces.append((start, stop, self.tuning.line(self.converter((start + stop) / 2))))
        return pieces

    def phase_step(self, start, stop, line):
        offset, gain = line
        if not gain:
            return offset * (stop - start)
        return offset * (stop - start) + gain * (self.converter_integral(stop)
                                                 - self.converter_integral(start))

    def crossing(self, duration, remaining):
        """Time into the interval at which the phase has grown by remaining, or None."""
        self.phase_gain = 0.0
        for start, stop, line in self.pieces(duration):
            step = self.phase_step(start, stop, line)
            if self.phase_gain + step >= remaining:
                needed = remaining - self.phase_gain
                if needed <= 0:
                    return start
                return brentq(lambda s: self.phase_step(start, s, line) - needed, start, stop,
                              xtol=TIME_TOLERANCE)
            self.phase_gain += step
        return None

    def apply(self, s, phase=None):
        """Move the loop's state s into the interval; phase, when given, is its exact value."""
        loop = self.loop
        if phase is None:
            phase = loop.phase + self.phase_gain
        if self.held:
            loop.c1_voltage = loop.vctrl = loop.params.preset_v
        else:
            loop.c1_voltage, loop.vctrl = filter_response(
                loop.params.r1, loop.params.c1, loop.params.c2, loop.c1_voltage, loop.vctrl,
                self.current, s)
        loop.converter_voltage = self.converter(s)
        loop.phase = phase


def filter_response(r1, c1, c2, c1_voltage, vctrl, current, duration):
    """Voltages on C1 and C2 after duration with a constant current into vctrl."""
    total = c1 + c2
    mean = (c1 * c1_voltage + c2 * vctrl) / total + current * duration / total
    settled = current * r1 * c1 / total
    difference = settled
    if c2 > 0:
        decay = total / (r1 * c1 * c2)
        difference += (vctrl - c1_voltage - settled) * math.exp(-decay * duration)
    return mean - c2 / total * difference, mean + c1 / total * difference
