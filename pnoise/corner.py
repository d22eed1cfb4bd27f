import numpy as np

from .checks import finite_array, finite_number, increasing
from .errors import MeasurementError, NoCrossingError


def corner(offsets, thermal, flicker):
    """Offset (Hz) where the flicker curve falls below the thermal one (both dBc/Hz on offsets).

    The difference is interpolated linearly against log offset, which is
    exact for power laws. Where the curves cross more than once, the last
    crossing from flicker above to below is taken, which is the highest and
    so the worst against the corner's limit.
    """
    offsets = finite_array(offsets, "offsets")
    thermal = finite_array(thermal, "thermal curve")
    flicker = finite_array(flicker, "flicker curve")
    if not offsets.shape == thermal.shape == flicker.shape:
        raise MeasurementError(
            f"{offsets.size} offsets against {thermal.size} thermal and {flicker.size} flicker points"
        )
    if offsets.size < 2 or offsets[0] <= 0:
        raise MeasurementError("offsets: at least two, all above 0 Hz")
    increasing(offsets, "offsets", "Hz")

    span = f"{offsets[0]:.4g} to {offsets[-1]:.4g} Hz"
    above = flicker - thermal > 0
    if not above[0]:
        raise NoCrossingError(f"flicker lies below thermal noise at the lowest offset, no corner within {span}")
    if above[-1]:
        raise NoCrossingError(f"flicker lies above thermal noise at the highest offset, no corner within {span}")
    i = np.flatnonzero(above)[-1]
    difference = flicker - thermal
    fraction = difference[i] / (difference[i] - difference[i + 1])
    lower, upper = np.log10(offsets[i]), np.log10(offsets[i + 1])
    return float(10 ** (lower + fraction * (upper - lower)))


def corner_from_coefficients(thermal, flicker, exponent=1.0, *, lower, upper):
    """Corner (Hz) of L = thermal / fm^2 against L = flicker / fm^(2 + exponent), within lower and upper (Hz)."""
    thermal = finite_number(thermal, "thermal coefficient")
    flicker = finite_number(flicker, "flicker coefficient")
    exponent = finite_number(exponent, "flicker exponent")
    if thermal <= 0 or flicker <= 0 or exponent <= 0:
        raise MeasurementError("coefficients and exponent must be above zero")
    frequency = (flicker / thermal) ** (1 / exponent)
    if not lower <= frequency <= upper:
        raise NoCrossingError(f"corner at {frequency:.4g} Hz lies outside {lower:.4g} to {upper:.4g} Hz")
    return frequency
