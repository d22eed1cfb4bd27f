import numpy as np
import pytest

from pnoise import (
    MeasurementError,
    isf,
    normalised_isf,
    phase_shift,
    rising_crossings,
    thermal_coefficient,
    thermal_noise,
)

FREQUENCY = 8.5e9
OMEGA = 2 * np.pi * FREQUENCY
CAPACITANCE = 1e-12
AMPLITUDE = 0.5
Q_MAX = CAPACITANCE * AMPLITUDE
PHASES = 2 * np.pi * np.arange(16) / 16


def tank_run(phase, charge, seed=3):
    """Ideal LC tank v = V cos(wt + theta), with a charge impulse at the given phase of cycle 5."""
    rng = np.random.default_rng(seed)
    step = 1 / (64 * FREQUENCY)
    times = np.cumsum(rng.uniform(0.5 * step, 1.5 * step, 30 * 64))
    theta = 0.3
    t_impulse = (5 * 2 * np.pi + phase - theta) / OMEGA
    # the impulse moves the voltage by dq/C and leaves the current alone
    jump = charge / CAPACITANCE
    shift = np.angle(np.exp(1j * (np.arctan2(AMPLITUDE * np.sin(phase), AMPLITUDE * np.cos(phase) + jump) - phase)))
    amplitude = np.hypot(AMPLITUDE * np.sin(phase), AMPLITUDE * np.cos(phase) + jump)
    reference = AMPLITUDE * np.cos(OMEGA * times + theta)
    perturbed = np.where(
        times < t_impulse, reference, amplitude * np.cos(OMEGA * times + theta + shift)
    )
    return times, reference, perturbed, shift


def test_ideal_tank_isf_is_minus_sine():
    charge = 0.01 * Q_MAX
    shifts, exact = [], []
    for phase in PHASES:
        times, reference, perturbed, shift = tank_run(phase, charge)
        shifts.append(
            phase_shift(rising_crossings(times, perturbed), rising_crossings(times, reference), FREQUENCY, tolerance=1e-4)
        )
        exact.append(shift)
    shifts = np.array(shifts)
    assert np.max(np.abs(shifts - np.array(exact))) < 1e-4

    gamma = normalised_isf(isf(shifts, charge), Q_MAX)
    assert np.max(np.abs(gamma + np.sin(PHASES))) < 0.02


def test_phase_shift_sign_and_value():
    reference = np.arange(40) / FREQUENCY
    earlier = reference - 0.01 / FREQUENCY
    assert phase_shift(earlier, reference, FREQUENCY) == pytest.approx(2 * np.pi * 0.01, rel=1e-9)
    assert phase_shift(reference + 0.01 / FREQUENCY, reference, FREQUENCY) == pytest.approx(-2 * np.pi * 0.01, rel=1e-9)


def test_phase_shift_not_settled():
    reference = np.arange(40) / FREQUENCY
    drifting = reference - np.linspace(0, 0.01, 40) / FREQUENCY
    with pytest.raises(MeasurementError, match="not settled"):
        phase_shift(drifting, reference, FREQUENCY, tolerance=1e-3)


def test_phase_shift_of_half_a_period_is_refused():
    reference = np.arange(40) / FREQUENCY
    with pytest.raises(MeasurementError, match="half a period"):
        phase_shift(reference + 0.5 / FREQUENCY, reference, FREQUENCY)


def expected_dbc(gamma_rms_squared, density, offset):
    # Hajimiri and Lee, L = Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2)
    return 10 * np.log10(gamma_rms_squared * density / (2 * Q_MAX**2 * (2 * np.pi * offset) ** 2))


def test_thermal_noise_closed_form():
    charge = 1e-3 * Q_MAX
    shifts = -np.sin(PHASES) / Q_MAX * charge
    values = isf(shifts, charge)
    density = 4e-24

    # a drain-to-ground source injects half its current across the tank
    dbc = thermal_noise(values, [density], [0.25], [1e5, 1e6, 1e7])
    assert dbc == pytest.approx(expected_dbc(0.5, 0.25 * density, np.array([1e5, 1e6, 1e7])), abs=1e-9)
    assert np.diff(dbc) == pytest.approx([-20, -20], abs=1e-9)

    # a density following 1 + cos(2 phase) halves Gamma_eff rms^2 to 1/4
    cyclo = density * (1 + np.cos(2 * PHASES))
    assert thermal_noise(values, [cyclo], [1], 1e6) == pytest.approx(expected_dbc(0.25, density, 1e6), abs=1e-9)

    both = thermal_coefficient(values, [density, cyclo], [0.25, 1])
    assert both == pytest.approx(
        (0.5 * 0.25 * density + 0.25 * density) / (2 * Q_MAX**2 * (2 * np.pi) ** 2), rel=1e-12
    )


def test_phase_aligned_density_matters():
    values = -np.sin(PHASES) / Q_MAX
    peaked = 1 + np.cos(2 * PHASES)
    shifted = np.roll(peaked, 4)
    assert thermal_coefficient(values, [shifted], [1]) > 2.9 * thermal_coefficient(values, [peaked], [1])


def test_isf_needs_every_phase():
    with pytest.raises(MeasurementError, match="15 given, one for each of 16 phases"):
        isf(np.zeros(15), 1e-15)


def test_density_with_wrong_phase_count():
    with pytest.raises(MeasurementError, match="source 1 density: 8 phases, 16 expected"):
        thermal_coefficient(np.ones(16), [1e-24, np.ones(8)], [1, 1])


def test_nan_density():
    density = np.full(16, 1e-24)
    density[3] = np.nan
    with pytest.raises(MeasurementError, match="source 0 density: nan at index 3"):
        thermal_coefficient(np.ones(16), [density], [1])
