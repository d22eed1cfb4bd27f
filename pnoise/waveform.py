import numpy as np

from .checks import finite_number
from .errors import MeasurementError
from .frequency import waveform

LOAD_OHM = 50.0


def harmonic(times, volts, fundamental, order, periods, label="signal"):
    """Amplitude (V) of one harmonic over the last whole periods of the fundamental (Hz).

    The samples are resampled onto an even grid of 64 points a harmonic period and
    projected on the cosine and sine of the harmonic, so uneven simulator steps do not leak.
    """
    times, volts = waveform(times, volts, label)
    fundamental = finite_number(fundamental, f"{label} fundamental")
    if fundamental <= 0 or order < 1 or periods < 1:
        raise MeasurementError(f"{label}: fundamental, order and periods must be positive")
    span = periods / fundamental
    if times[-1] - times[0] < span:
        raise MeasurementError(
            f"{label}: {times[-1] - times[0]:.4g} s of samples, {span:.4g} s needed"
        )
    points = 64 * order * periods
    grid = times[-1] - span + np.arange(points) * span / points
    sampled = np.interp(grid, times, volts)
    angle = 2 * np.pi * order * fundamental * grid
    cosine = 2 * np.mean(sampled * np.cos(angle))
    sine = 2 * np.mean(sampled * np.sin(angle))
    return float(np.hypot(cosine, sine))


def dbm(amplitude, load=LOAD_OHM):
    """Power (dBm) of a sine of the given peak amplitude (V) into the load (ohm)."""
    amplitude = finite_number(amplitude, "amplitude")
    if amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude} V has no power in dBm")
    return float(10 * np.log10(amplitude**2 / (2 * load) / 1e-3))


def envelope(times, volts, window, label="signal"):
    """Peak-to-peak half swing (V) in consecutive windows (s), with the window end times."""
    times, volts = waveform(times, volts, label)
    window = finite_number(window, f"{label} window")
    if window <= 0:
        raise MeasurementError(f"{label}: window must be positive")
    edges = np.arange(times[0], times[-1] + window / 2, window)
    if edges.size < 3:
        raise MeasurementError(f"{label}: fewer than two windows of {window:.4g} s")
    index = np.searchsorted(times, edges)
    ends, swings = [], []
    for start, stop, end in zip(index[:-1], index[1:], edges[1:]):
        if stop - start < 2:
            raise MeasurementError(f"{label}: window ending at {end:.4g} s holds under 2 samples")
        piece = volts[start:stop]
        ends.append(end)
        swings.append((piece.max() - piece.min()) / 2)
    return np.array(ends), np.array(swings)


def settle_time(ends, swings, start, share=0.9, settled_windows=20, label="signal"):
    """Time (s) from start until the envelope first reaches share of its settled value.

    The settled value is the mean of the last settled_windows windows, and must itself hold
    to within 5% over them, or the run was too short to call it settled.
    """
    ends = np.asarray(ends, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if ends.size != swings.size or ends.size <= settled_windows:
        raise MeasurementError(f"{label}: {ends.size} windows, more than {settled_windows} needed")
    tail = swings[-settled_windows:]
    settled = tail.mean()
    if settled <= 0 or np.ptp(tail) > 0.05 * settled:
        raise MeasurementError(
            f"{label}: envelope not settled ({tail.min():.4g} to {tail.max():.4g} V at the end)"
        )
    reached = np.flatnonzero((swings >= share * settled) & (ends > start))
    if not reached.size:
        raise MeasurementError(f"{label}: never reaches {share:.0%} of {settled:.4g} V")
    return float(ends[reached[0]] - start), float(settled)
