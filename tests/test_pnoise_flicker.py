import numpy as np
import pytest

from pnoise import (
    MeasurementError,
    baseband_noise,
    density_on,
    NotResolvedError,
    corner,
    corner_from_coefficients,
    flicker_coefficient,
    flicker_noise,
    sensitivity,
)

F_A = 8.41230000e9
SPREAD = 2.0e3


def test_sensitivity_resolved_at_eleven_times_the_spread():
    difference = 11 * SPREAD
    k = sensitivity(F_A + difference / 2, F_A - difference / 2, F_A, F_A + SPREAD)
    assert k == pytest.approx(difference / 20e-3, rel=1e-9)


def test_sensitivity_sign_follows_the_gate_source():
    difference = 11 * SPREAD
    k = sensitivity(F_A - difference / 2, F_A + difference / 2, F_A + SPREAD, F_A)
    assert k == pytest.approx(-difference / 20e-3, rel=1e-9)


def test_sensitivity_not_resolved_at_nine_times_the_spread():
    difference = 9 * SPREAD
    with pytest.raises(NotResolvedError, match="pair m1: .*not resolved"):
        sensitivity(F_A + difference / 2, F_A - difference / 2, F_A, F_A + SPREAD, label="pair m1")


def test_no_difference_is_never_a_zero():
    with pytest.raises(NotResolvedError):
        sensitivity(F_A, F_A, F_A, F_A)


def test_flicker_noise_closed_form():
    k = np.array([4e7, -3e7])
    s = np.array([2e-9, 5e-9])
    offsets = np.array([1e4, 1e5, 1e6])
    dbc = flicker_noise(k, s, offsets)
    assert dbc == pytest.approx(10 * np.log10((1.6e15 * 2e-9 + 9e14 * 5e-9) / (2 * offsets**3)), abs=1e-9)
    assert np.diff(dbc) == pytest.approx([-30, -30], abs=1e-9)
    assert flicker_coefficient(k, s) == pytest.approx((1.6e15 * 2e-9 + 9e14 * 5e-9) / 2, rel=1e-12)


def test_flicker_noise_with_measured_exponent():
    dbc = flicker_noise([4e7], [2e-9], [1e5, 1e6], exponents=1.2)
    assert dbc[0] - dbc[1] == pytest.approx(32, abs=1e-9)
    assert flicker_noise([4e7], [2e-9], 1.0, exponents=1.2) == pytest.approx(10 * np.log10(1.6e15 * 2e-9 / 2), abs=1e-9)


def test_corner_from_a_known_flicker_to_thermal_ratio():
    k, s, thermal = 5e7, 2.4e-9, 10.0
    expected = k**2 * s / (2 * thermal)
    flicker = flicker_coefficient([k], [s])
    assert corner_from_coefficients(thermal, flicker, lower=1e3, upper=1e8) == pytest.approx(expected, rel=1e-12)

    offsets = np.logspace(3, 8, 26)
    curve = corner(offsets, 10 * np.log10(thermal / offsets**2), flicker_noise([k], [s], offsets))
    assert curve == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3e5)


def test_negative_density_refused():
    with pytest.raises(MeasurementError, match="negative"):
        flicker_noise([1e7], [-1e-9], 1e6)


def test_baseband_noise_of_a_white_source():
    # 1 GHz/V on 1e-16 V^2/Hz is 100 Hz^2/Hz of frequency noise, 50 / fm^2 of phase noise
    offsets = np.array([1e5, 1e6])
    expected = 10 * np.log10(100 / (2 * offsets**2))
    assert np.allclose(baseband_noise(1e9, [1e-16, 1e-16], offsets), expected, atol=1e-9)


def test_baseband_noise_keeps_the_shape_of_a_filtered_density():
    # a plateau that falls 20 dB a decade above its corner gives a 40 dB a decade skirt
    offsets = np.array([1e3, 1e6, 1e7])
    density = 1e-14 / (1 + (offsets / 1e4) ** 2)
    levels = baseband_noise(5e8, density, offsets)
    assert levels[1] - levels[2] == pytest.approx(40, abs=0.01)
    assert levels[0] > levels[1] + 60


def test_baseband_noise_refuses_bad_densities():
    with pytest.raises(MeasurementError):
        baseband_noise(1e9, [1e-16], [1e5, 1e6])
    with pytest.raises(MeasurementError):
        baseband_noise(1e9, [1e-16, 0.0], [1e5, 1e6])
    with pytest.raises(MeasurementError):
        baseband_noise(1e9, [1e-16, float("nan")], [1e5, 1e6])


def test_density_on_interpolates_a_power_law_exactly():
    frequencies = np.array([1e3, 1e5, 1e7])
    table = 1e-12 / frequencies
    assert density_on([1e4, 1e6], frequencies, table) == pytest.approx([1e-16, 1e-18], rel=1e-9)


def test_density_on_refuses_offsets_outside_its_table():
    with pytest.raises(MeasurementError, match="outside"):
        density_on([1e2, 1e6], [1e3, 1e7], [1e-15, 1e-17])
    with pytest.raises(MeasurementError, match="increase"):
        density_on([1e4], [1e7, 1e3], [1e-15, 1e-17])
