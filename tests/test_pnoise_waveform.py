import numpy as np
import pytest

from pnoise.errors import MeasurementError
from pnoise.waveform import dbm, envelope, harmonic, settle_time

F0 = 8.6e9


def uneven_grid(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def test_harmonic_amplitudes_of_a_known_sum():
    times = uneven_grid(4e-9, 0.4e-12)
    volts = 0.3 * np.cos(2 * np.pi * F0 * times + 0.4) + 0.05 * np.sin(2 * np.pi * 3 * F0 * times)
    volts += 0.01 * np.cos(2 * np.pi * 2 * F0 * times - 1.0) + 0.7
    assert harmonic(times, volts, F0, 1, 20) == pytest.approx(0.3, rel=2e-3)
    assert harmonic(times, volts, F0, 2, 20) == pytest.approx(0.01, rel=2e-2)
    assert harmonic(times, volts, F0, 3, 20) == pytest.approx(0.05, rel=5e-3)


def test_harmonic_is_not_fooled_by_the_wrong_fundamental():
    times = uneven_grid(4e-9, 0.4e-12)
    volts = 0.05 * np.cos(2 * np.pi * 3 * F0 * times)
    assert harmonic(times, volts, F0, 3, 20) == pytest.approx(0.05, rel=5e-3)
    assert harmonic(times, volts, F0 * 1.1, 3, 20) < 0.01


def test_dbm_of_known_amplitudes():
    assert dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert dbm(0.1) == pytest.approx(10 * np.log10(0.01 / 100 / 1e-3))
    with pytest.raises(MeasurementError):
        dbm(0.0)


def test_harmonic_needs_enough_samples():
    times = uneven_grid(1e-9, 0.4e-12)
    with pytest.raises(MeasurementError, match="needed"):
        harmonic(times, np.cos(2 * np.pi * F0 * times), F0, 3, 20)


def ramped(rise_start, tau, stop=30e-9):
    times = uneven_grid(stop, 1e-12)
    growth = np.clip((times - rise_start) / tau, 0, None)
    amplitude = 0.2 * (1 - np.exp(-growth))
    return times, amplitude * np.sin(2 * np.pi * 3 * F0 * times)


def test_settle_time_of_a_known_exponential():
    times, volts = ramped(2e-9, 1e-9)
    ends, swings = envelope(times, volts, 0.1e-9)
    elapsed, settled = settle_time(ends, swings, start=1e-9)
    # 90% of the final swing is reached ln(10) time constants after the rise starts
    assert elapsed == pytest.approx(1e-9 + np.log(10) * 1e-9, abs=0.15e-9)
    assert settled == pytest.approx(0.2, rel=0.01)


def test_settle_time_counts_from_the_given_start():
    times, volts = ramped(2e-9, 1e-9)
    ends, swings = envelope(times, volts, 0.1e-9)
    early, _ = settle_time(ends, swings, start=1e-9)
    late, _ = settle_time(ends, swings, start=1.5e-9)
    assert early - late == pytest.approx(0.5e-9, abs=0.11e-9)


def test_unsettled_envelope_fails():
    times = uneven_grid(30e-9, 1e-12)
    volts = 0.2 * (times / 10e-9) ** 2 * np.sin(2 * np.pi * 3 * F0 * times)
    ends, swings = envelope(times, volts, 0.1e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        settle_time(ends, swings, start=1e-9)


def test_envelope_rejects_garbled_input():
    times = uneven_grid(2e-9, 1e-12)
    volts = np.sin(2 * np.pi * F0 * times)
    volts[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        envelope(times, volts, 0.1e-9)
