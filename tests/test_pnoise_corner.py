import numpy as np
import pytest

from pnoise import MeasurementError, NoCrossingError, corner, corner_from_coefficients

OFFSETS = np.logspace(2, 8, 13)


def thermal(offsets):
    return -110 - 20 * np.log10(offsets / 1e6)


def flicker(offsets, corner_hz, lift=0.0):
    return thermal(corner_hz) - 30 * np.log10(offsets / corner_hz) + lift


def test_lines_cross_at_the_known_corner():
    assert corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 3e5)) == pytest.approx(3e5, rel=1e-9)


def test_corner_rises_with_the_flicker_line():
    # the lines close at 10 dB a decade, so 10 dB more flicker moves the corner one decade up
    assert corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 3e5, lift=10)) == pytest.approx(3e6, rel=1e-9)
    assert corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 3e5, lift=-10)) == pytest.approx(3e4, rel=1e-9)


def test_corner_on_a_grid_point():
    assert corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 1e6)) == pytest.approx(1e6, rel=1e-12)


# flicker over thermal (dB) at the half decades of OFFSETS, so that the linear interpolation is exact
DEEP_DIP_FIRST = [6, 6, -6, -6, 6, 2, 2, 1, 1, -1, -3, -3, -3]
SHALLOW_DIP_FIRST = [1, 1, -1, -1, 1, 6, 6, 6, 6, -6, -6, -6, -6]
DEEP_CROSSING_FIRST = [6, 6, 3, -3, -3, -1, 1, -1, -3, -3, -3, -3, -3]
SHALLOW_CROSSING_FIRST = [1, 1, 1, -1, -1, -6, 6, -6, -6, -6, -6, -6, -6]


@pytest.mark.parametrize(
    "difference, last",
    [
        (DEEP_DIP_FIRST, 10**6.25),
        (SHALLOW_DIP_FIRST, 10**6.25),
        (DEEP_CROSSING_FIRST, 10**5.25),
        (SHALLOW_CROSSING_FIRST, 10**5.25),
    ],
    ids=["deep dip first", "shallow dip first", "deep crossing first", "shallow crossing first"],
)
def test_curves_that_cross_three_times_give_the_highest_corner(difference, last):
    # the first crossings lie at 10^2.75 and 10^3.25 Hz
    flicker_curve = thermal(OFFSETS) + np.array(difference, dtype=float)
    assert corner(OFFSETS, thermal(OFFSETS), flicker_curve) == pytest.approx(last, rel=1e-9)


def test_curves_that_cross_twice_have_no_corner():
    difference = np.array([3, 3, -3, -3, -3, -3, 3, 3, 3, 3, 3, 3, 3], dtype=float)
    with pytest.raises(NoCrossingError, match="above thermal noise at the highest offset"):
        corner(OFFSETS, thermal(OFFSETS), thermal(OFFSETS) + difference)
    with pytest.raises(NoCrossingError, match="below thermal noise at the lowest offset"):
        corner(OFFSETS, thermal(OFFSETS), thermal(OFFSETS) - difference)


def test_no_crossing_within_the_range():
    with pytest.raises(NoCrossingError, match="below thermal noise at the lowest offset"):
        corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 1e1))
    with pytest.raises(NoCrossingError, match="above thermal noise at the highest offset"):
        corner(OFFSETS, thermal(OFFSETS), flicker(OFFSETS, 1e9))
    with pytest.raises(NoCrossingError, match="outside"):
        corner_from_coefficients(10.0, 1e10, lower=1e3, upper=1e8)


def test_coefficients_with_an_exponent():
    # 1/f^1.5 law: thermal / f^2 = flicker / f^3.5 at f = (flicker/thermal)^(1/1.5)
    assert corner_from_coefficients(10.0, 1e10, 1.5, lower=1, upper=1e9) == pytest.approx(1e6, rel=1e-12)


def test_mismatched_curves():
    with pytest.raises(MeasurementError, match="13 offsets against 12 thermal"):
        corner(OFFSETS, thermal(OFFSETS)[:-1], flicker(OFFSETS, 3e5))
