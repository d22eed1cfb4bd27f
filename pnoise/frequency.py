import numpy as np

from .checks import finite_array, increasing
from .errors import MeasurementError

CROSSINGS = 50
# a crossing is armed this share of the peak-to-peak swing below zero, well above the noise at an
# edge and well inside the swing of a running core
HYSTERESIS = 0.05
SHORTEST = 0.5
LONGEST = 1.5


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
    """Times (s) where volts goes from below zero to zero or above, interpolated linearly.

    A crossing counts only if volts has fallen below -HYSTERESIS times its peak-to-peak
    swing since the previous one, so noise at an edge does not add crossings.
    """
    times, volts = waveform(times, volts, label)
    below = volts < 0
    edge = np.flatnonzero(below[:-1] & ~below[1:])

    armed = np.where(volts < -HYSTERESIS * np.ptp(volts), np.arange(volts.size), -1)
    last_armed = np.maximum.accumulate(armed)[edge]
    edge = edge[last_armed > np.concatenate([[-1], edge[:-1]])]

    t0, t1 = times[edge], times[edge + 1]
    v0, v1 = volts[edge], volts[edge + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def fit_period(crossings, count=CROSSINGS, label="signal"):
    """Period (s) fitted by least squares to the last count crossing times against their index.

    Every interval between those crossings must lie within SHORTEST to LONGEST times the
    fitted period, or a crossing was missed or added.
    """
    crossings = finite_array(crossings, f"{label} crossings")
    if count < 3:
        raise MeasurementError(f"{label}: a fit over {count} crossings, at least 3 needed")
    if crossings.size < count:
        raise MeasurementError(f"{label}: {crossings.size} rising crossings, {count} needed")
    last = crossings[-count:]
    increasing(last, f"{label} crossings")
    index = np.arange(count) - (count - 1) / 2
    period = float(np.sum(index * (last - last.mean())) / np.sum(index**2))

    ratio = np.diff(last) / period
    bad = np.flatnonzero((ratio < SHORTEST) | (ratio > LONGEST))
    if bad.size:
        i = bad[0]
        first = crossings.size - count + i
        raise MeasurementError(
            f"{label}: crossings {first} and {first + 1} lie {ratio[i]:.3g} fitted periods apart "
            f"({last[i]:.10g} and {last[i + 1]:.10g} s), outside {SHORTEST} to {LONGEST}, "
            "so a crossing was missed or added"
        )
    return period


def frequency(times, volts, count=CROSSINGS, label="signal"):
    """Frequency (Hz) fitted over the last count rising zero crossings."""
    return 1 / fit_period(rising_crossings(times, volts, label), count, label)
