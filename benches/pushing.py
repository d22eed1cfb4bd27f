"""Output frequency against supply at the lowest, centre and highest codes of both bands.

Each code is one run from enable. The frequency is fitted in two windows at vdd, the supply steps
up by 20 mV, and it is fitted again. The core's frequency still drifts by about 3e-5 a window as
its amplitude settles, so the frequency at vdd is extrapolated from the two windows to the centre
of the third.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lo
from pnoise import MeasurementError, frequency, worst_max

STEP_V = 0.02
EDGE = 50e-12
# windows of 7 ns from 31 ns; the supply steps at 45 ns and the feed coil and the amplitude get
# 6 ns before the third window
WINDOWS = ((31e-9, 38e-9), (38e-9, 45e-9), (51e-9, 58e-9))
STEP_AT = 45e-9
STOP = "58n"
SUPPLY = f"pwl(0 {{vdd}} {STEP_AT:.4e} {{vdd}} {STEP_AT + EDGE:.4e} {{vdd + {STEP_V}}})"


def fitted(time, drains, window, label):
    inside = (time > window[0]) & (time < window[1])
    lo.steady_swing(time[inside], drains[inside], label)
    return frequency(time[inside], drains[inside], label=label)


def main():
    where = lo.corner()
    pushing, missing = {}, []
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            label = f"band {band} code {code}"
            columns = lo.macro_run(f"pushing_b{band}_c{code}", band, code, trim, stop=STOP,
                                   supply=SUPPLY, vectors=(lo.DRAIN,))
            time, drains = columns["time"], columns[lo.DRAIN]
            try:
                f1, f2, f3 = (fitted(time, drains, window, label) for window in WINDOWS)
            except MeasurementError as error:
                missing.append((band, code))
                print(error, file=sys.stderr)
                continue
            centres = [sum(window) / 2 for window in WINDOWS]
            at_vdd = f2 + (f2 - f1) * (centres[2] - centres[1]) / (centres[1] - centres[0])
            pushing[band, code] = abs(3 * (f3 - at_vdd) / STEP_V) / 1e6
            lo.report(f"pushing_b{band}_c{code}_mhz_per_v", pushing[band, code])
    lo.report_worst("mhz_per_v", pushing, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
