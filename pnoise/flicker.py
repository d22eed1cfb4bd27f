import numpy as np

from .checks import finite_array, finite_number, positive_offsets, shaped
from .errors import MeasurementError, NotResolvedError

STEP = 10e-3
RESOLUTION = 10


def sensitivity(f_plus, f_minus, f_a, f_b, step=STEP, label="device"):
    """Frequency sensitivity K (Hz/V) by central difference over a gate source of +step and -step (V).

    f_a and f_b come from two unperturbed runs started half a period apart,
    and the difference must exceed RESOLUTION times their spread.
    """
    f_plus = finite_number(f_plus, f"{label} f_plus")
    f_minus = finite_number(f_minus, f"{label} f_minus")
    spread = abs(finite_number(f_a, f"{label} f_a") - finite_number(f_b, f"{label} f_b"))
    step = finite_number(step, f"{label} step")
    if step <= 0:
        raise MeasurementError(f"{label}: step {step} V must be above zero")
    difference = f_plus - f_minus
    if not abs(difference) > RESOLUTION * spread:
        raise NotResolvedError(
            f"{label}: f_plus - f_minus is {difference:.4g} Hz, not above {RESOLUTION} times "
            f"the {spread:.4g} Hz spread of the unperturbed runs (sensitivity not resolved)"
        )
    return difference / (2 * step)


def _devices(sensitivities, densities, exponents):
    sensitivities = finite_array(np.atleast_1d(sensitivities), "sensitivities")
    densities = finite_array(np.atleast_1d(densities), "flicker densities")
    exponents = finite_array(np.atleast_1d(exponents), "flicker exponents")
    if exponents.size == 1:
        exponents = np.full(sensitivities.shape, exponents[0])
    if exponents.shape != sensitivities.shape:
        raise MeasurementError(f"{sensitivities.size} sensitivities against {exponents.size} flicker exponents")
    if densities.shape != sensitivities.shape:
        raise MeasurementError(f"{sensitivities.size} sensitivities against {densities.size} flicker densities")
    if sensitivities.size == 0:
        raise MeasurementError("no devices")
    if np.any(densities < 0):
        raise MeasurementError("flicker densities: a density is negative")
    return sensitivities, densities, exponents


def flicker_coefficient(sensitivities, densities):
    """Coefficient B (Hz^2) of the flicker phase noise L(fm) = B / fm^3 for a 1/f law.

    sensitivities in Hz/V, densities the gate-referred flicker voltage
    density of each device at 1 Hz (V^2/Hz).
    """
    sensitivities, densities, _ = _devices(sensitivities, densities, 1.0)
    return float(np.sum(sensitivities**2 * densities) / 2)


def flicker_noise(sensitivities, densities, offsets, exponents=1.0):
    """Flicker single-sideband phase noise (dBc/Hz) of the fundamental at offsets (Hz).

    Each device's gate density is densities / fm^exponent (V^2/Hz), and its
    frequency noise K^2 S_vg becomes phase noise K^2 S_vg / (2 fm^2).
    """
    sensitivities, densities, exponents = _devices(sensitivities, densities, exponents)
    fm = positive_offsets(offsets)[:, None]
    power = np.sum(sensitivities**2 * densities / fm**exponents, axis=1) / (2 * fm[:, 0] ** 2)
    return shaped(10 * np.log10(power), offsets)


def baseband_noise(sensitivity, density, offsets):
    """Phase noise (dBc/Hz) of the fundamental from one baseband source at offsets (Hz).

    density is the source's voltage density (V^2/Hz) at each offset, whatever its shape (a
    filtered bias is neither 1/f nor white), and sensitivity its frequency sensitivity (Hz/V).
    """
    sensitivity = finite_number(sensitivity, "baseband sensitivity")
    fm = positive_offsets(offsets)
    density = finite_array(np.atleast_1d(density), "baseband density")
    if density.shape != fm.shape:
        raise MeasurementError(f"{density.size} densities against {fm.size} offsets")
    if np.any(density <= 0):
        raise MeasurementError("baseband density: a density is not above zero")
    return shaped(10 * np.log10(sensitivity**2 * density / (2 * fm**2)), offsets)


def density_on(offsets, frequencies, density, label="density"):
    """A tabulated density (V^2/Hz) interpolated onto offsets, log against log."""
    fm = positive_offsets(offsets)
    frequencies = positive_offsets(frequencies)
    density = finite_array(density, label)
    if density.shape != frequencies.shape or np.any(density <= 0):
        raise MeasurementError(f"{label}: {density.size} positive values expected, one a frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"{label}: frequencies do not increase")
    if fm.min() < frequencies[0] * (1 - 1e-9) or fm.max() > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"{label}: offsets {fm.min():.4g} to {fm.max():.4g} Hz lie outside "
                               f"the table's {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    return 10 ** np.interp(np.log10(fm), np.log10(frequencies), np.log10(density))
