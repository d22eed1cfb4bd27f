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
