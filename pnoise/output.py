import numpy as np

from .checks import finite_array, shaped

HARMONIC = 3


def at_output(dbc, harmonic=HARMONIC):
    """Phase noise (dBc/Hz) at the harmonic taken out, which carries harmonic times the phase deviation."""
    return dbc + 20 * np.log10(harmonic)


def power_sum(*dbc):
    """Sum of phase-noise powers given in dBc/Hz, in dBc/Hz."""
    terms = [finite_array(np.atleast_1d(term), "phase noise") for term in dbc]
    total = 10 * np.log10(np.sum([10 ** (term / 10) for term in terms], axis=0))
    return shaped(total, dbc[0])


def output_phase_noise(thermal, flicker):
    """Phase noise at the output (dBc/Hz) from the fundamental's thermal and flicker parts (dBc/Hz)."""
    return at_output(power_sum(thermal, flicker))
