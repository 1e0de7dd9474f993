"""Loop model of Essaline: a time-stepped view and a phase-domain view on one parameter set."""

from .parameters import LoopParameters, ParameterError
from .stepped import TimeSteppedLoop, filter_response

__all__ = ["LoopParameters", "ParameterError", "TimeSteppedLoop", "filter_response"]
