"""Loop parameters of one corner, as fitted by the block benches."""

import bisect
import json
import math
import operator
from dataclasses import MISSING, asdict, dataclass, field, fields


class ParameterError(ValueError):
    """A parameter set or file is missing, garbled or inconsistent."""


@dataclass
class LoopParameters:
    corner: str
    source: str
    f_ref: float
    vdd: float
    r1: float
    c1: float
    c2: float
    window: list[float]
    preset_v: float
    vctrl_points: list[float]
    i_up: list[float]
    i_dn: list[float]
    t_reset: float
    vi_pole_hz: list[float]
    tuning: dict[str, list[float]]
    gm_r2: list[float] | None = field(default=None)
    preset_r: float | None = field(default=None)
    switch_r: float | None = field(default=None)
    pulldown_r: float | None = field(default=None)

    def __post_init__(self):
        self.corner = _text("corner", self.corner)
        self.source = _text("source", self.source)
        for name in ("f_ref", "vdd", "r1", "c1", "t_reset"):
            setattr(self, name, _number(name, getattr(self, name), positive=True))
        self.c2 = _number("c2", self.c2)
        if self.c2 < 0:
            raise ParameterError("c2 is negative")
        self.preset_v = _number("preset_v", self.preset_v)

        self.window = _numbers("window", self.window)
        if len(self.window) != 2 or self.window[0] >= self.window[1]:
            raise ParameterError("window must be [low, high] with low < high")

        self.vctrl_points = _numbers("vctrl_points", self.vctrl_points)
        if len(self.vctrl_points) < 2:
            raise ParameterError("vctrl_points needs at least two voltages")
        if any(b <= a for a, b in zip(self.vctrl_points, self.vctrl_points[1:])):
            raise ParameterError("vctrl_points must be strictly ascending")

        self.i_up = self._table("i_up", self.i_up, positive=True)
        self.i_dn = self._table("i_dn", self.i_dn, positive=True)
        self.vi_pole_hz = self._table("vi_pole_hz", self.vi_pole_hz, positive=True)
        if self.gm_r2 is not None:
            self.gm_r2 = self._table("gm_r2", self.gm_r2)
        for name in ("preset_r", "switch_r", "pulldown_r"):
            if getattr(self, name) is not None:
                setattr(self, name, _number(name, getattr(self, name), positive=True))
        if self.switch_r is not None and self.preset_r is None:
            raise ParameterError("switch_r needs preset_r: an ideal preset holds both nodes")

        if not isinstance(self.tuning, dict) or not self.tuning:
            raise ParameterError("tuning must map band codes to frequency lists")
        self.tuning = {_band_key(band): self._table(f"tuning[{band}]", values)
                       for band, values in self.tuning.items()}

    def _table(self, name, values, positive=False):
        values = _numbers(name, values, positive)
        if len(values) != len(self.vctrl_points):
            raise ParameterError(f"{name} has {len(values)} entries, vctrl_points has "
                                 f"{len(self.vctrl_points)}")
        return values

    @property
    def t_ref(self):
        return 1 / self.f_ref

    # table look-ups
    def tuning_table(self, band):
        key = _band_key(band)
        if key not in self.tuning:
            raise ParameterError(f"band {key} is not in the tuning table "
                                 f"(bands {', '.join(sorted(self.tuning))}, corner {self.corner})")
        return self.tuning[key]

    def frequency(self, band, vctrl):
        """Output frequency in Hz, linear between points, end slopes outside, never below zero."""
        return max(0.0, interpolate(self.vctrl_points, self.tuning_table(band), vctrl))

    def kvco(self, band, vctrl):
        """Slope of the tuning table at vctrl in Hz/V (mean of both sides on a grid point)."""
        return slope(self.vctrl_points, self.tuning_table(band), vctrl)

    def pump_currents(self, vctrl):
        """Up and down currents in A, extrapolated outside the grid but never below zero."""
        return (max(0.0, interpolate(self.vctrl_points, self.i_up, vctrl)),
                max(0.0, interpolate(self.vctrl_points, self.i_dn, vctrl)))

    def vi_pole(self, vctrl):
        """Converter pole in Hz. Held at the end values outside the grid, where a
        straight line could run it to zero."""
        low, high = self.vctrl_points[0], self.vctrl_points[-1]
        return interpolate(self.vctrl_points, self.vi_pole_hz, min(max(vctrl, low), high))

    # files
    def to_json(self, path):
        with open(path, "w") as stream:
            json.dump(asdict(self), stream, indent=2, allow_nan=False)
            stream.write("\n")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as stream:
                data = json.load(stream)
        except OSError as error:
            raise ParameterError(f"can't read loop parameters: {error}") from error
        except ValueError as error:
            raise ParameterError(f"{path} is not valid JSON: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a JSON object")

        known = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING}
        missing = sorted(required - data.keys())
        unknown = sorted(data.keys() - known)
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"{path} has unknown keys {', '.join(unknown)}")
        return cls(**data)


def interpolate(points, values, x):
    """Linear interpolation, extrapolated with the end segments' slopes."""
    index = min(max(bisect.bisect_right(points, x) - 1, 0), len(points) - 2)
    x0, x1 = points[index], points[index + 1]
    y0, y1 = values[index], values[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def slope(points, values, x):
    """Slope of the piecewise-linear table at x."""
    def segment(index):
        return (values[index + 1] - values[index]) / (points[index + 1] - points[index])

    last = len(points) - 2
    index = bisect.bisect_left(points, x)
    if index < len(points) and points[index] == x and 0 < index <= last:
        return (segment(index - 1) + segment(index)) / 2
    return segment(min(max(bisect.bisect_right(points, x) - 1, 0), last))


def code(name, value):
    """A band code or divide ratio as a plain int; numpy and simulator integers are accepted."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} {value!r} is not a code")
    if isinstance(value, str) and value.isdigit():
        return int(value)
    try:
        return operator.index(value)
    except TypeError:
        raise ParameterError(f"{name} {value!r} is not a code") from None


def _band_key(band):
    return str(code("band", band))


def _text(name, value):
    if not isinstance(value, str):
        raise ParameterError(f"{name} must be a string")
    return value


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive")
    return value


def _numbers(name, values, positive=False):
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"{name} must be a list of numbers")
    return [_number(f"{name}[{index}]", value, positive) for index, value in enumerate(values)]
