"""Output frequency against supply at the lowest, centre and highest codes of both bands.

Each code is run twice from enable and a kick, once at vdd and once at vdd + 20 mV, each from its
own operating point, so the gate bias, vref and the pins (driven from the supply, as the logic that
sets them shares it) are settled at each supply. The frequencies are fitted in the same window.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import MeasurementError, frequency, worst_max

STEP_V = 0.02
SUPPLIES = ("vdd", f"vdd + {STEP_V}")
# the drains settle to 1e-4 in frequency by 11.2 ns at ss_cold, band 0 code 31, and the window starts
# 25% later; a 4 ns window resolves the pushing to about 0.4 MHz/V
STOP = "18n"
WINDOW = (14e-9, 18e-9)
CROSSINGS = 25  # 3.2 ns at 7.57 GHz, inside the window down to about 6.2 GHz
GATE_BIAS = "v(xtop.xcore.sct)"


def settled(columns, label):
    """Frequency (Hz) and gate bias (V) in the window, where the drains must be steady."""
    time = columns["time"]
    inside = (time > WINDOW[0]) & (time < WINDOW[1])
    drains = columns[lo.DRAIN][inside]
    lo.steady_swing(time[inside], drains, label)
    return (frequency(time[inside], drains, count=CROSSINGS, label=label),
            float(np.mean(columns[GATE_BIAS][inside])))


def main():
    where = lo.corner()
    pushing, missing = {}, []
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            label = f"band {band} code {code}"
            try:
                (f_low, bias_low), (f_high, bias_high) = (
                    settled(lo.macro_run(f"pushing_b{band}_c{code}_{step}", band, code, trim,
                                         stop=STOP, supply=supply, start="kick",
                                         vectors=(lo.DRAIN, GATE_BIAS),
                                         saves=f"{lo.SAVES} {GATE_BIAS}"), f"{label} at {supply}")
                    for step, supply in enumerate(SUPPLIES))
            except MeasurementError as error:
                missing.append((band, code))
                print(error, file=sys.stderr)
                continue
            pushing[band, code] = abs(3 * (f_high - f_low) / STEP_V) / 1e6
            lo.report(f"pushing_b{band}_c{code}_mhz_per_v", pushing[band, code])
            lo.report(f"sct_b{band}_c{code}_v", bias_low)
            lo.report(f"dsct_dvdd_b{band}_c{code}", (bias_high - bias_low) / STEP_V)
    lo.report_worst("mhz_per_v", pushing, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
