"""Output power at the third harmonic once settled after enable, band centre codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lo
from pnoise import MeasurementError, frequency, worst_min
from pnoise.waveform import dbm, harmonic

STOP = "31n"  # rf_out settles to 1% by 20.7 ns at ff_hot, band 0; the tail starts 16% later
# the drains must be running and steady over the last 7 ns, or no figure is printed
TAIL = 7e-9
HARMONIC_PERIODS = 40


def output_power(time, drains, out, band):
    """Third harmonic at rf_out (dBm) of a core that is running and steady at the end of the run."""
    lo.steady_tail(time, drains, TAIL, f"band {band}")
    f0 = frequency(time, drains, label=f"band {band} drains")
    lo.report(f"fout_b{band}_ghz", 3 * f0 / 1e9)
    return dbm(harmonic(time, out, f0, 3, HARMONIC_PERIODS, label="rf_out"))


def main():
    where = lo.corner()
    powers, missing = {}, []
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        columns = lo.macro_run(f"function_b{band}", band, lo.CENTRE_CODE, trim, stop=STOP)
        try:
            powers[band] = output_power(columns["time"], columns[lo.DRAIN], columns["v(rf_out)"], band)
        except MeasurementError as error:
            missing.append(band)
            print(error, file=sys.stderr)
            continue
        lo.report(f"pout_b{band}_dbm", powers[band])
    # a core that is not running prints no figure, and the row fails for the missing value; the
    # bench itself exits cleanly, so a planted fault reads as a failed row, not as a crash
    lo.report_worst("pout_dbm", powers, missing, worst_min)


if __name__ == "__main__":
    lo.bench(main)
