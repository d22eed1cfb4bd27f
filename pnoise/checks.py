import numbers

import numpy as np

from .errors import MeasurementError


def finite_array(values, label, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label}: not an array of numbers") from None
    if array.ndim != ndim:
        raise MeasurementError(f"{label}: {array.ndim}-d array, {ndim}-d expected")
    bad = np.flatnonzero(~np.isfinite(array.ravel()))
    if bad.size:
        index = np.unravel_index(bad[0], array.shape)
        position = index[0] if ndim == 1 else index
        raise MeasurementError(f"{label}: {array.ravel()[bad[0]]} at index {position} is not finite")
    return array


def finite_number(value, label):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{label}: {value!r} is not a number")
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{label}: {value} is not finite")
    return value


def increasing(array, label, unit="s"):
    step = np.diff(array)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        i = bad[0]
        raise MeasurementError(
            f"{label}: axis does not increase at index {i + 1} "
            f"({array[i]:.10g} {unit} then {array[i + 1]:.10g} {unit})"
        )


def positive_offsets(offsets):
    offsets = finite_array(np.atleast_1d(offsets), "offsets")
    if np.any(offsets <= 0):
        raise MeasurementError("offsets: every offset must be above 0 Hz")
    return offsets


def shaped(result, like):
    return float(result[0]) if np.ndim(like) == 0 else result
