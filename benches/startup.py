"""Enable to 90% of the settled output amplitude: the lowest, centre and highest codes of both bands, or
one band, code and trim given on the command line."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lo
from pnoise import MeasurementError, frequency, worst_max
from pnoise.waveform import envelope, settle_time

ENABLE = 1.025e-9
# rf_out carries the fundamental about 20 dB under the third harmonic, and a window that cuts its
# period moves the peak-to-peak by up to 8% from window to window, so each window holds exactly
# two periods of the drains' settled frequency
PERIODS = 2
SETTLED_WINDOWS = 12
STOP = "32n"  # band 0 code 31 at ss_cold settles only by 23.9 ns, 3 ns before the tail starts
# a dead or still-growing core gives a small envelope that settles early, so the drains must be
# running and steady over the last 5 ns before an envelope time counts
TAIL = 5e-9
TAIL_CROSSINGS = 30


def start_time(time, drains, out, label):
    """Enable to 90% of the settled rf_out envelope (s), for a core running and steady at the end."""
    lo.steady_tail(time, drains, TAIL, label)
    tail = time > time[-1] - TAIL
    f0 = frequency(time[tail], drains[tail], count=TAIL_CROSSINGS, label=f"{label} drains")
    ends, swings = envelope(time, out, PERIODS / f0, "rf_out")
    elapsed, _ = settle_time(ends, swings, ENABLE, settled_windows=SETTLED_WINDOWS, label=label)
    return elapsed


def cases(arguments, corner_name):
    """(band, code, trim) of every run: each band's edge codes at the table's trim, or one given case."""
    given = [arguments.band, arguments.code, arguments.trim]
    if all(value is None for value in given):
        return [(band, code, lo.trim_code(corner_name, band)) for band in (0, 1) for code in lo.EDGE_CODES]
    if any(value is None for value in given):
        raise lo.BenchError("--band, --code and --trim go together")
    return [tuple(given)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, choices=(0, 1))
    parser.add_argument("--code", type=int, choices=range(32), metavar="0..31")
    parser.add_argument("--trim", type=int, choices=range(8), metavar="0..7")
    arguments = parser.parse_args()
    where = lo.corner()
    times, missing = {}, []
    for band, code, trim in cases(arguments, where["name"]):
        columns = lo.macro_run(f"startup_b{band}_c{code}", band, code, trim, stop=STOP,
                               vectors=(lo.DRAIN, "v(rf_out)"))
        try:
            elapsed = start_time(columns["time"], columns[lo.DRAIN], columns["v(rf_out)"],
                                 f"band {band} code {code}")
        except MeasurementError as error:
            missing.append((band, code))
            print(error, file=sys.stderr)
            continue
        times[band, code] = elapsed * 1e9
        lo.report(f"t90_b{band}_c{code}_ns", times[band, code])
    lo.report_worst("t90_ns", times, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
