import numpy as np
import pytest

from pnoise import MeasurementError, at_output, output_phase_noise, power_sum, worst_max, worst_min


def test_third_harmonic_adds_9_54_db():
    assert at_output(-105.0) - -105.0 == pytest.approx(20 * np.log10(3), abs=1e-12)
    assert at_output(-105.0) == pytest.approx(-95.458, abs=1e-3)


def test_row_phase_noise_sums_powers_at_the_output():
    assert power_sum(-110.0, -110.0) == pytest.approx(-110 + 10 * np.log10(2), abs=1e-12)
    expected = 10 * np.log10(10**-11 + 10**-11.5) + 20 * np.log10(3)
    assert output_phase_noise(-110.0, -115.0) == pytest.approx(expected, abs=1e-12)
    assert output_phase_noise(np.array([-110.0, -120.0]), np.array([-115.0, -125.0])) == pytest.approx(
        [expected, expected - 10], abs=1e-12
    )


def test_worst_corner_either_band():
    assert worst_max({(0, 15): 450e3, (1, 15): 300e3}) == ((0, 15), 450e3)
    assert worst_max({(0, 15): 300e3, (1, 15): 450e3}) == ((1, 15), 450e3)


def test_worst_phase_noise_is_the_highest():
    assert worst_max({"band0": -95.0, "band1": -97.5}) == ("band0", -95.0)
    assert worst_max({"band0": -97.5, "band1": -95.0}) == ("band1", -95.0)


def test_worst_power_is_the_lowest():
    assert worst_min({"band0": -9.0, "band1": -11.5}) == ("band1", -11.5)
    assert worst_min({"band0": -11.5, "band1": -9.0}) == ("band0", -11.5)


def test_worst_of_garbled_rows():
    with pytest.raises(MeasurementError, match="pn_1mhz_dbc at band1: nan is not finite"):
        worst_max({"band0": -95.0, "band1": float("nan")}, label="pn_1mhz_dbc")
    with pytest.raises(MeasurementError, match="no rows"):
        worst_min({})
