"""Enable to 90% of the settled output amplitude, lowest, centre and highest codes of both bands."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lo
from pnoise import MeasurementError, worst_max
from pnoise.waveform import envelope, settle_time

ENABLE = 1.025e-9
# an envelope window shorter than one fundamental period sees the fundamental's own share of
# rf_out as a ripple of about 10% at the lowest code, so each window holds two periods
WINDOW = 0.27e-9
SETTLED_WINDOWS = 12
STOP = "32n"
# a dead or still-growing core gives a small envelope that settles early, so the drains must be
# running and steady over the last 5 ns before an envelope time counts
TAIL = 5e-9


def start_time(time, drains, out, label):
    """Enable to 90% of the settled rf_out envelope (s), for a core running and steady at the end."""
    lo.steady_tail(time, drains, TAIL, label)
    ends, swings = envelope(time, out, WINDOW, "rf_out")
    elapsed, _ = settle_time(ends, swings, ENABLE, settled_windows=SETTLED_WINDOWS, label=label)
    return elapsed


def main():
    where = lo.corner()
    times, missing = {}, []
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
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
