"""Output power at the third harmonic once settled after enable, band centre codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import MeasurementError, frequency, worst_min
from pnoise.waveform import dbm, harmonic

# below this differential drain swing the core is taken as not running
RUNNING_V = 0.01
TAIL = 5e-9


def output_power(time, drains, out, band):
    """Third harmonic at rf_out, or the whole output power over the last 5 ns if the core is not running."""
    try:
        f0 = frequency(time, drains, label=f"band {band} drains")
        if harmonic(time, drains, f0, 1, 40, label="drains") > RUNNING_V:
            lo.report(f"fout_b{band}_ghz", 3 * f0 / 1e9)
            return dbm(harmonic(time, out, f0, 3, 40, label="rf_out"))
    except MeasurementError as error:
        print(f"band {band}: {error}", file=sys.stderr)
    print(f"band {band}: core not running, whole output power printed", file=sys.stderr)
    tail = time > time[-1] - TAIL
    return dbm(np.sqrt(2 * np.mean(out[tail] ** 2)) or 1e-9)


def main():
    where = lo.corner()
    powers = {}
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        columns = lo.macro_run(f"function_b{band}", band, lo.CENTRE_CODE, trim, stop="36n")
        powers[band] = output_power(columns["time"], columns[lo.DRAIN], columns["v(rf_out)"], band)
        lo.report(f"pout_b{band}_dbm", powers[band])
    lo.report("pout_dbm", worst_min(powers, "pout_dbm")[1])


if __name__ == "__main__":
    lo.bench(main)
