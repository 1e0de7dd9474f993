"""Loop model of Essaline: a time-stepped view and a phase-domain view on one parameter set."""

from .jitter import integrated_jitter, rms_jitter
from .parameters import LoopParameters, ParameterError
from .phase import OpenLoop, frequency_step_response, lock_point, loop_figures
from .stepped import TimeSteppedLoop, filter_response, preset_response

__all__ = ["LoopParameters", "OpenLoop", "ParameterError", "TimeSteppedLoop", "filter_response",
           "frequency_step_response", "integrated_jitter", "lock_point", "loop_figures",
           "preset_response", "rms_jitter"]
