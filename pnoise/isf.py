import numpy as np

from .checks import finite_array, finite_number, positive_offsets, shaped
from .errors import MeasurementError

PHASES = 16


def phase_shift(crossings, reference, frequency, count=10, tolerance=None, label="impulse"):
    """Settled phase shift (rad) of a perturbed run against an unperturbed one.

    Each of the last count perturbed crossings is paired with the nearest
    reference crossing. An earlier crossing is a phase advance, so the shift
    is positive. With tolerance (rad), the shift must not move by more than
    that across the window.
    """
    crossings = finite_array(crossings, f"{label} crossings")
    reference = np.sort(finite_array(reference, f"{label} reference crossings"))
    frequency = finite_number(frequency, f"{label} frequency")
    if count < 1:
        raise MeasurementError(f"{label}: a window of {count} crossings")
    if crossings.size < count:
        raise MeasurementError(f"{label}: {crossings.size} crossings after the impulse, {count} needed")
    if reference.size < 2:
        raise MeasurementError(f"{label}: {reference.size} reference crossings, at least 2 needed")

    window = crossings[-count:]
    after = np.clip(np.searchsorted(reference, window), 1, reference.size - 1)
    nearest = np.where(
        np.abs(window - reference[after - 1]) <= np.abs(window - reference[after]),
        reference[after - 1],
        reference[after],
    )
    delay = window - nearest
    if np.any(np.abs(delay) * frequency >= 0.5):
        worst = delay[np.argmax(np.abs(delay))]
        raise MeasurementError(
            f"{label}: a crossing lies {worst:.4g} s from the nearest reference crossing, "
            "half a period or more (shift too large or runs not aligned)"
        )
    shift = -2 * np.pi * frequency * delay
    if tolerance is not None and np.ptp(shift) > tolerance:
        raise MeasurementError(
            f"{label}: shift moves by {np.ptp(shift):.3g} rad across the window, "
            f"more than {tolerance:.3g} rad (not settled)"
        )
    return float(shift.mean())


def isf(phase_shifts, charge, phases=PHASES):
    """Impulse-sensitivity function (rad/C) from the shifts (rad) left by impulses of charge (C)."""
    shifts = finite_array(phase_shifts, "phase shifts")
    charge = finite_number(charge, "impulse charge")
    if charge == 0:
        raise MeasurementError("impulse charge: zero")
    if shifts.size != phases:
        raise MeasurementError(f"phase shifts: {shifts.size} given, one for each of {phases} phases needed")
    return shifts / charge


def normalised_isf(isf_values, q_max):
    """Dimensionless Gamma from the ISF (rad/C) and the tank's peak charge (C)."""
    return finite_array(isf_values, "isf") * finite_number(q_max, "q_max")


def thermal_coefficient(isf_values, densities, weights):
    """Coefficient A (Hz) of the thermal phase noise L(fm) = A / fm^2.

    densities holds, for each source, either one density (A^2/Hz,
    single-sided) or one for each phase, and weights the share of each
    density injected across the tank.
    """
    # Hajimiri and Lee, L = Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2) with Gamma/q_max the isf here,
    # so a cyclostationary source adds mean(isf^2 w S) / (2 (2 pi)^2) to A
    isf_values = finite_array(isf_values, "isf")
    densities = list(densities)
    weights = finite_array(weights, "weights")
    if weights.size != len(densities):
        raise MeasurementError(f"{len(densities)} noise sources against {weights.size} weights")
    if not densities:
        raise MeasurementError("no noise sources")
    total = 0.0
    for source, (density, weight) in enumerate(zip(densities, weights)):
        if np.ndim(density) == 0:
            density = np.full(isf_values.shape, finite_number(density, f"source {source} density"))
        density = finite_array(density, f"source {source} density")
        if density.shape != isf_values.shape:
            raise MeasurementError(f"source {source} density: {density.size} phases, {isf_values.size} expected")
        if np.any(density < 0) or weight < 0:
            raise MeasurementError(f"source {source}: negative density or weight")
        total += weight * np.mean(isf_values**2 * density)
    return float(total / (2 * (2 * np.pi) ** 2))


def thermal_noise(isf_values, densities, weights, offsets):
    """Thermal single-sideband phase noise (dBc/Hz) of the fundamental at offsets (Hz)."""
    coefficient = thermal_coefficient(isf_values, densities, weights)
    return shaped(10 * np.log10(coefficient / positive_offsets(offsets) ** 2), offsets)
