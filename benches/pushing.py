"""Output frequency against supply at the lowest, centre and highest codes of both bands.

Each band is one run from enable. At each code the frequency is fitted in two windows at vdd, the
supply steps up by 20 mV, and it is fitted again; the supply then steps back with the next code.
The core's frequency still drifts by about 3e-5 a window as its amplitude settles, so the
frequency at vdd is extrapolated from the two windows to the centre of the third.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lo
from pnoise import MeasurementError, frequency, worst_max

STEP_V = 0.02
EDGE = 50e-12
WINDOW = 7e-9
# 30 ns of start-up, then 15 ns after each code step; 6 ns after the supply step for the feed coil
# and the amplitude to settle
START = 30e-9
SETTLE = 15e-9
RING = 6e-9
SEGMENT = 3 * WINDOW + RING + SETTLE


def windows(index):
    """Two windows at vdd, one at vdd + 20 mV, and the supply step time, for the index-th code."""
    base = START + index * SEGMENT
    first = (base, base + WINDOW)
    second = (base + WINDOW, base + 2 * WINDOW)
    step = second[1]
    third = (step + RING, step + RING + WINDOW)
    return first, second, third, step


def fitted(time, drains, window, label):
    inside = (time > window[0]) & (time < window[1])
    lo.steady_swing(time[inside], drains[inside], label)
    return frequency(time[inside], drains[inside], label=label)


def main():
    where = lo.corner()
    pushing, missing = {}, []
    steps, points = [], ["0", "{vdd}"]
    for index, code in enumerate(lo.EDGE_CODES):
        first, _, third, step = windows(index)
        steps.append((0.0 if index == 0 else first[0] - SETTLE, code))
        points += [f"{step:.4e}", "{vdd}", f"{step + EDGE:.4e}", f"{{vdd + {STEP_V}}}",
                   f"{third[1]:.4e}", f"{{vdd + {STEP_V}}}", f"{third[1] + EDGE:.4e}", "{vdd}"]
    supply = f"pwl({' '.join(points)})"
    stop = f"{windows(len(lo.EDGE_CODES) - 1)[2][1]:.4e}"
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        columns = lo.macro_run(f"pushing_b{band}", band, steps, trim, stop=stop, supply=supply,
                               vectors=(lo.DRAIN,))
        time, drains = columns["time"], columns[lo.DRAIN]
        for index, code in enumerate(lo.EDGE_CODES):
            label = f"band {band} code {code}"
            spans = windows(index)[:3]
            try:
                f1, f2, f3 = (fitted(time, drains, span, label) for span in spans)
            except MeasurementError as error:
                missing.append((band, code))
                print(f"{label}: {error}", file=sys.stderr)
                continue
            centres = [sum(span) / 2 for span in spans]
            at_vdd = f2 + (f2 - f1) * (centres[2] - centres[1]) / (centres[1] - centres[0])
            pushing[band, code] = abs(3 * (f3 - at_vdd) / STEP_V) / 1e6
            lo.report(f"pushing_b{band}_c{code}_mhz_per_v", pushing[band, code])
    lo.report_worst("mhz_per_v", pushing, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
