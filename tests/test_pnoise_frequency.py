import numpy as np
import pytest

from pnoise import MeasurementError, fit_period, frequency, rising_crossings

PERIOD = 1 / 8.5e9
HALF_WIDTH = PERIOD / 8
RATE = 2 * np.pi / PERIOD


def skewed_sine(seed=1, cycles=60, startup=10, jitter=0.02 * PERIOD):
    """Sine with known rising crossings, jittered, after slower start-up cycles.

    The phase is linear for HALF_WIDTH either side of every crossing and
    bends between them. The duty cycle drifts from 0.35 to 0.65 over the
    fitted cycles, so falling edges run at a different period.
    """
    rng = np.random.default_rng(seed)
    periods = np.where(np.arange(cycles) < startup, 1.1 * PERIOD, PERIOD)
    nominal = np.concatenate([[0], np.cumsum(periods[:-1])]) + PERIOD
    error = rng.uniform(-jitter, jitter, cycles)
    rising = nominal + error
    duty = np.full(cycles, 0.5)
    duty[startup:] = np.linspace(0.35, 0.65, cycles - startup)
    falling = rising + duty * periods

    knot_times, knot_phases = [], []
    for k in range(cycles):
        for centre, phase in ((rising[k], 2 * np.pi * k), (falling[k], 2 * np.pi * k + np.pi)):
            knot_times += [centre - HALF_WIDTH, centre + HALF_WIDTH]
            knot_phases += [phase - RATE * HALF_WIDTH, phase + RATE * HALF_WIDTH]
    knot_times, knot_phases = np.array(knot_times), np.array(knot_phases)
    assert np.all(np.diff(knot_times) > 0)

    step = PERIOD / 64
    times = np.cumsum(rng.uniform(0.5 * step, 1.5 * step, int(1.2 * knot_times[-1] / step)))
    times = times[times < knot_times[-1] + PERIOD / 4]
    volts = 0.7 * np.sin(np.interp(times, knot_times, knot_phases))
    return times, volts, rising, falling, 1.5 * step


def interpolation_bound(largest_step):
    # root of sin(x) interpolated between -a and b is off by ab(b - a)/6, at most h^3/(36 sqrt 3) for a + b = h;
    # doubled for the higher-order terms
    h = RATE * largest_step
    return 2 * h**3 / (36 * np.sqrt(3)) / RATE


def slope_gain(count=50):
    index = np.arange(count) - (count - 1) / 2
    return np.sum(np.abs(index)) / np.sum(index**2)


def test_rising_crossings_land_on_the_known_times():
    times, volts, rising, falling, largest = skewed_sine()
    found = rising_crossings(times, volts)
    assert found.size == rising.size
    assert np.max(np.abs(found - rising)) < interpolation_bound(largest)


def test_frequency_within_the_jitter_bound():
    jitter = 0.02 * PERIOD
    times, volts, rising, _, largest = skewed_sine(jitter=jitter)
    # a timing error of at most e on each crossing moves the fitted period by at most e sum|k - kbar| / sum (k - kbar)^2
    bound = (jitter + interpolation_bound(largest)) * slope_gain() / PERIOD
    measured = frequency(times, volts)
    assert abs(measured * PERIOD - 1) < bound
    assert bound < 2e-3

    index = np.arange(50)
    exact = np.polyfit(index, rising[-50:], 1)[0]
    assert abs(1 / measured - exact) < interpolation_bound(largest) * slope_gain()


def test_falling_edges_would_fail_the_bound():
    jitter = 0.02 * PERIOD
    times, volts, _, falling, largest = skewed_sine(jitter=jitter)
    bound = (jitter + interpolation_bound(largest)) * slope_gain() / PERIOD
    assert abs(frequency(times, -volts) * PERIOD - 1) > 3 * bound
    assert np.max(np.abs(rising_crossings(times, -volts) - falling)) < interpolation_bound(largest)


def test_fit_uses_the_last_crossings_only():
    times, volts, _, _, _ = skewed_sine(jitter=0)
    every = rising_crossings(times, volts)
    assert abs(fit_period(every) / PERIOD - 1) < 1e-6
    assert abs(fit_period(every[:50]) / PERIOD - 1) > 1e-2


def test_fewer_crossings_than_asked():
    times, volts, _, _, _ = skewed_sine(cycles=30, startup=0)
    with pytest.raises(MeasurementError, match=r"v\(dp,dn\): 30 rising crossings, 50 needed"):
        frequency(times, volts, label="v(dp,dn)")


def test_time_that_does_not_increase():
    times, volts, _, _, _ = skewed_sine()
    times[100] = times[99]
    with pytest.raises(MeasurementError, match=r"v\(dp,dn\) time: axis does not increase at index 100"):
        frequency(times, volts, label="v(dp,dn)")


def test_not_finite_sample():
    times, volts, _, _, _ = skewed_sine()
    volts[7] = np.nan
    with pytest.raises(MeasurementError, match="index 7 is not finite"):
        rising_crossings(times, volts)


def naive_crossings(times, volts):
    below = volts < 0
    edge = np.flatnonzero(below[:-1] & ~below[1:])
    t0, t1, v0, v1 = times[edge], times[edge + 1], volts[edge], volts[edge + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def noisy_sine(seed=5, cycles=60, per_period=1024, share=0.005):
    """0.6 V sine with gaussian noise of share times its amplitude on every sample, densely sampled."""
    rng = np.random.default_rng(seed)
    step = PERIOD / per_period
    times = np.cumsum(rng.uniform(0.5 * step, 1.5 * step, cycles * per_period))
    noise = rng.normal(0, share * 0.6, times.size)
    return times, 0.6 * np.sin(RATE * times) + noise, np.max(np.abs(noise)), 1.5 * step


def test_ringing_after_the_edge_counts_once():
    # each rising edge rings back from 0.19 V to just under zero, inside the 0.06 V hysteresis
    step = PERIOD / 1024
    times = np.arange(1, 60 * 1024) * step
    rising = PERIOD * np.arange(1, 60)
    delay, width = PERIOD / 20, PERIOD / 400
    rings = np.exp(-(((times[:, None] - rising - delay) / width) ** 2)).sum(axis=1)
    volts = 0.6 * np.sin(RATE * times) - 0.21 * rings
    ring = volts[(times % PERIOD > 0.04 * PERIOD) & (times % PERIOD < 0.06 * PERIOD)]
    assert -0.06 < ring.min() < 0
    assert naive_crossings(times, volts).size == 2 * rising.size

    found = rising_crossings(times, volts)
    assert found.size == rising.size
    assert np.max(np.abs(found - rising)) < 1e-6 * PERIOD
    assert frequency(times, volts) * PERIOD == pytest.approx(1, abs=1e-9)


def test_noisy_sine_within_the_noise_bound():
    times, volts, largest_noise, largest_step = noisy_sine()
    # a counted edge lies where the clean sine is within the largest noise sample of zero, one step either side
    error = largest_noise / (0.6 * RATE) + largest_step
    bound = error * slope_gain() / PERIOD
    assert bound < 5e-4
    assert abs(frequency(times, volts) * PERIOD - 1) < bound

    naive = naive_crossings(times, volts)
    assert naive.size > 65
    assert abs(PERIOD / np.polyfit(np.arange(50), naive[-50:], 1)[0] - 1) > 0.1
    with pytest.raises(MeasurementError, match="fitted periods apart .* so a crossing was missed or added"):
        fit_period(naive)


def test_crossing_interval_within_the_window():
    crossings = PERIOD * np.arange(60)
    crossings[40] += 0.45 * PERIOD
    assert fit_period(crossings) / PERIOD == pytest.approx(1, abs=0.01)
    crossings[40] += 0.1 * PERIOD
    with pytest.raises(MeasurementError, match=r"crossings 39 and 40 lie 1\.55 fitted periods apart"):
        fit_period(crossings, label="v(dp,dn)")


@pytest.mark.parametrize("change", ["missed", "added"])
def test_missed_or_added_crossing_is_refused(change):
    crossings = PERIOD * np.arange(60)
    if change == "missed":
        crossings, ratio = np.delete(crossings, 30), r"1\.9\d+"
    else:
        crossings, ratio = np.sort(np.append(crossings, 30.02 * PERIOD)), r"0\.0\d+"
    with pytest.raises(MeasurementError, match=rf"v\(dp,dn\): crossings \d+ and \d+ lie {ratio} fitted periods apart"):
        fit_period(crossings, label="v(dp,dn)")
