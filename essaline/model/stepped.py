"""Time-stepped view of the loop."""

import bisect
import math

import numpy as np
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
        """A loop with both capacitors and the converter at vctrl, or at 0 V without it.

        The 0 V start is the cold filter at reset release, from which the
        preset charges the capacitors.
        """
        if not isinstance(params, LoopParameters):
            raise ParameterError("params must be LoopParameters")
        self.params = params
        self.t = float(t)
        start = 0.0 if vctrl is None else float(vctrl)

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
        self.stopped = False
        self._set_codes(band, n)
        self._last_edge_phase = math.floor(self.phase / self.n) * self.n
        self._next_edge_phase = self._last_edge_phase + self.n

    @property
    def frequency(self):
        if self.stopped:
            return 0.0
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

    def advance(self, t_end, reference_edges, band, n, preset=False, en=True, pd=False):
        """Run the loop to t_end and return the divided clock's rising edges in (t, t_end].

        With pd high the oscillator stops, the pump is off and the start-up
        cell's pull-down discharges the filter. The PFD still sees the
        reference edges.
        """
        t_end = float(t_end)
        if t_end < self.t:
            raise ValueError(f"t_end {t_end} is before the loop's time {self.t}")
        edges = [float(edge) for edge in reference_edges]
        if any(later < earlier for earlier, later in zip(edges, edges[1:])):
            raise ValueError("reference edges are not sorted")
        if edges and (edges[0] <= self.t or edges[-1] > t_end):
            raise ValueError(f"reference edges must lie in ({self.t}, {t_end}]")
        self._set_codes(band, n)
        if pd and self.params.pulldown_r is None:
            raise ParameterError("power-down needs pulldown_r in the loop parameters")
        self.stopped = bool(pd)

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
                interval = _Interval(self, preset, en, pd)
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

    vctrl is a level, a ramp and a sum of decaying terms. With the pump on,
    the capacitors' mean voltage ramps with the current and their difference
    settles with l = 1/(R1 Cs), so vctrl(s) = A + B s + G exp(-l s). In preset
    the source and its switch give two decays and no ramp, and so does the
    pull-down in power-down, where the phase stands still. The converter
    follows vctrl through its pole w, which adds one more decaying term.
    """

    def __init__(self, loop, preset, en, pd=False):
        params = loop.params
        self.loop = loop
        self.tuning = loop._tuning
        self.stopped = bool(pd)
        x0 = loop.converter_voltage

        # pump current
        up, dn = params.pump_currents(x0)
        current = 0.0
        if en and not preset and not pd:
            current = (up if loop.up else 0.0) - (dn if loop.dn else 0.0)
        self.current = current
        self.held = (bool(preset), bool(pd)) if preset or pd else None

        # vctrl as level, ramp and decays
        if self.held:
            level, self.rate = held_network(params, *self.held)[0], 0.0
            decays = [(on_vctrl, rate) for _, on_vctrl, rate
                      in held_modes(params, loop.c1_voltage, loop.vctrl, *self.held)]
        else:
            level, self.rate, decays = _pumped(params, loop.c1_voltage, loop.vctrl, current)
        decays = [(size, rate) for size, rate in decays if size]

        # converter pole
        pole = 2 * math.pi * params.vi_pole(x0)
        for _, rate in decays:
            if abs(pole - rate) < 1e-8 * rate:
                # Nudge the pole off the filter's own to keep the closed form. A relative
                # shift of 1e-8 balances its own error against the cancellation it causes.
                pole = rate * (1 + 1e-8)
        self.pole = pole
        self.offset = level - self.rate / pole
        self.terms = [(size * pole / (pole - rate), rate) for size, rate in decays]
        self.terms.append((x0 - self.offset - sum(size for size, _ in self.terms), pole))

    # closed forms
    def converter(self, s):
        return self.offset + self.rate * s + math.fsum(size * math.exp(-rate * s)
                                                       for size, rate in self.terms)

    def converter_integral(self, s):
        return (self.offset * s + self.rate * s * s / 2
                - math.fsum(size * math.expm1(-rate * s) / rate for size, rate in self.terms))

    # pieces on which the frequency is one straight line in x
    def pieces(self, duration):
        slope = [(self.rate, 0.0)] + [(-rate * size, rate) for size, rate in self.terms]
        bounds = [0.0] + exponential_zeros(slope, 0.0, duration) + [duration]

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
        if self.stopped:
            return None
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
            loop.c1_voltage, loop.vctrl = held_response(loop.params, loop.c1_voltage, loop.vctrl, s,
                                                        *self.held)
        else:
            loop.c1_voltage, loop.vctrl = filter_response(
                loop.params.r1, loop.params.c1, loop.params.c2, loop.c1_voltage, loop.vctrl,
                self.current, s)
        loop.converter_voltage = self.converter(s)
        loop.phase = phase


def _pumped(params, c1_voltage, vctrl, current):
    """vctrl under a constant pump current as (level, ramp, [(size, decay)])."""
    r1, c1, c2 = params.r1, params.c1, params.c2
    total = c1 + c2
    mean = (c1 * c1_voltage + c2 * vctrl) / total
    settled = current * r1 * c1 / total
    share = c1 / total
    level = mean + share * settled

    # C2 = 0 leaves no filter pole, and vctrl follows the pump at once
    if c2 == 0:
        return level, current / total, []
    decay = total / (r1 * c1 * c2)
    return level, current / total, [(share * (vctrl - c1_voltage - settled), decay)]


def exponential_zeros(terms, start, stop):
    """Zeros in (start, stop) of the sum of size exp(-rate s) over terms (size, rate).

    Between two zeros of its derivative the sum is monotone, and the
    derivative of the sum scaled by its slowest term has one term fewer, so
    every zero is bracketed.
    """
    terms = [(size, rate) for size, rate in terms if size]
    if len(terms) < 2:
        return []

    # scaled so that every term decays
    slowest = min(rate for _, rate in terms)
    scaled = [(size, rate - slowest) for size, rate in terms]

    def value(s):
        return math.fsum(size * math.exp(-rate * s) for size, rate in scaled)

    turns = exponential_zeros([(-rate * size, rate) for size, rate in scaled if rate > 0], start, stop)
    bounds = [start, *turns, stop]
    zeros = []
    for low, high in zip(bounds, bounds[1:]):
        if value(low) * value(high) < 0:
            zeros.append(brentq(value, low, high, xtol=TIME_TOLERANCE))
    return zeros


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


def held_network(params, preset, pd):
    """The network that holds the filter in preset or power-down as (level, source, bridge).

    source is the conductance from vctrl to level (None for an ideal preset)
    and bridge the conductance across R1. The preset is a source of preset_v
    behind preset_r with its switch (switch_r) across R1, and power-down is
    the start-up cell's pull-down (pulldown_r) from vctrl to ground. With
    both asserted the two share vctrl.
    """
    bridge = 1 / params.r1
    if preset and params.switch_r is not None:
        bridge += 1 / params.switch_r
    if preset and params.preset_r is None:
        return params.preset_v, None, bridge
    source, drive = 0.0, 0.0
    if preset:
        source += 1 / params.preset_r
        drive += params.preset_v / params.preset_r
    if pd:
        if params.pulldown_r is None:
            raise ParameterError("power-down needs pulldown_r in the loop parameters")
        source += 1 / params.pulldown_r
    if not source:
        raise ValueError("neither preset nor power-down is asserted")
    return drive / source, source, bridge


def held_modes(params, c1_voltage, vctrl, preset=True, pd=False):
    """The filter's decay towards the held level as [(on C1, on vctrl, rate)].

    An ideal preset has no modes: it holds both nodes at its level.
    """
    level, source, bridge = held_network(params, preset, pd)
    if source is None:
        return []
    c1, c2 = params.c1, params.c2
    on_c1, on_vctrl = c1_voltage - level, vctrl - level

    # C2 = 0: vctrl sits on the divider of the two conductances
    if c2 == 0:
        share = bridge / (source + bridge)
        return [(on_c1, share * on_c1, source * share / c1)]

    trace = bridge / c1 + (source + bridge) / c2
    product = source * bridge / (c1 * c2)
    fast = (trace + math.sqrt(trace * trace - 4 * product)) / 2
    slow = product / fast
    fast_ratio, slow_ratio = (1 - rate * c1 / bridge for rate in (fast, slow))
    fast_size = (on_vctrl - slow_ratio * on_c1) / (fast_ratio - slow_ratio)
    slow_size = on_c1 - fast_size
    return [(fast_size, fast_size * fast_ratio, fast), (slow_size, slow_size * slow_ratio, slow)]


def held_response(params, c1_voltage, vctrl, duration, preset=True, pd=False):
    """Voltages on C1 and C2 after duration (a number or an array) in preset or power-down."""
    level = held_network(params, preset, pd)[0]
    duration = np.asarray(duration, dtype=float)
    c1_out = np.full(duration.shape, level)
    vctrl_out = np.full(duration.shape, level)
    for on_c1, on_vctrl, rate in held_modes(params, c1_voltage, vctrl, preset, pd):
        decay = np.exp(-rate * duration)
        c1_out += on_c1 * decay
        vctrl_out += on_vctrl * decay
    if duration.ndim == 0:
        return float(c1_out), float(vctrl_out)
    return c1_out, vctrl_out


def preset_response(params, c1_voltage, vctrl, duration):
    """Voltages on C1 and C2 after duration (a number or an array) with preset high."""
    return held_response(params, c1_voltage, vctrl, duration)


def powerdown_response(params, c1_voltage, vctrl, duration):
    """Voltages on C1 and C2 after duration (a number or an array) in power-down."""
    return held_response(params, c1_voltage, vctrl, duration, preset=False, pd=True)
