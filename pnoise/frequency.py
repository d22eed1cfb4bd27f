import numpy as np

from .checks import finite_array, increasing
from .errors import MeasurementError

CROSSINGS = 50


def waveform(times, volts, label="signal"):
    times = finite_array(times, f"{label} time")
    volts = finite_array(volts, label)
    if times.shape != volts.shape:
        raise MeasurementError(f"{label}: {times.size} times against {volts.size} values")
    if times.size < 2:
        raise MeasurementError(f"{label}: {times.size} samples, at least 2 needed")
    increasing(times, f"{label} time")
    return times, volts


def rising_crossings(times, volts, label="signal"):
    """Times (s) where volts goes from below zero to zero or above, interpolated linearly."""
    times, volts = waveform(times, volts, label)
    below = volts < 0
    edge = np.flatnonzero(below[:-1] & ~below[1:])
    t0, t1 = times[edge], times[edge + 1]
    v0, v1 = volts[edge], volts[edge + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def fit_period(crossings, count=CROSSINGS, label="signal"):
    """Period (s) fitted by least squares to the last count crossing times against their index."""
    crossings = finite_array(crossings, f"{label} crossings")
    if count < 3:
        raise MeasurementError(f"{label}: a fit over {count} crossings, at least 3 needed")
    if crossings.size < count:
        raise MeasurementError(f"{label}: {crossings.size} rising crossings, {count} needed")
    last = crossings[-count:]
    increasing(last, f"{label} crossings")
    index = np.arange(count) - (count - 1) / 2
    return float(np.sum(index * (last - last.mean())) / np.sum(index**2))


def frequency(times, volts, count=CROSSINGS, label="signal"):
    """Frequency (Hz) fitted over the last count rising zero crossings."""
    return 1 / fit_period(rising_crossings(times, volts, label), count, label)
