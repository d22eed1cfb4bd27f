from .corner import corner, corner_from_coefficients
from .errors import MeasurementError, NoCrossingError, NotResolvedError, ReadError
from .flicker import baseband_noise, density_on, flicker_coefficient, flicker_noise, sensitivity
from .frequency import fit_period, frequency, rising_crossings
from .isf import isf, normalised_isf, phase_shift, thermal_coefficient, thermal_noise
from .output import at_output, output_phase_noise, power_sum
from .readers import read_log, read_table
from .worst import worst_max, worst_min

__all__ = [
    "MeasurementError",
    "NoCrossingError",
    "NotResolvedError",
    "ReadError",
    "at_output",
    "baseband_noise",
    "corner",
    "corner_from_coefficients",
    "density_on",
    "fit_period",
    "flicker_coefficient",
    "flicker_noise",
    "frequency",
    "isf",
    "normalised_isf",
    "output_phase_noise",
    "phase_shift",
    "power_sum",
    "read_log",
    "read_table",
    "rising_crossings",
    "sensitivity",
    "thermal_coefficient",
    "thermal_noise",
    "worst_max",
    "worst_min",
]
