"""Frequency, output spectrum and power at the lowest, centre and highest codes of both bands.

Each code is one run from enable, started by a kick and measured in its last 7 ns, which count only
where the drain swing is steady there.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import MeasurementError, frequency, worst_max, worst_min
from pnoise.waveform import dbm, harmonic

PERIODS = 40
# a code step within one run collapsed the swing at the low-gain codes, so each code starts from
# enable with a kick; the drains settle by about 10 ns at ss_cold, and the window of 7 ns holds 50
# periods down to 7.2 GHz
WINDOW = (15e-9, 22e-9)
STOP = "22n"  # not shorter: h3 at rf_out still rises 0.024 dB/ns at 22 ns at ss_cold, 0.04 dB/ns at tt


def measure(columns, window, vdd, label):
    time = columns["time"]
    inside = (time > window[0]) & (time < window[1])
    time, out, drains = time[inside], columns["v(rf_out)"][inside], columns[lo.DRAIN][inside]
    lo.steady_swing(time, drains, label)
    f0 = frequency(time, drains, label=f"{label} drains")
    levels = [dbm(harmonic(time, out, f0, order, PERIODS, label="rf_out")) for order in (1, 2, 3)]
    power = -np.mean(columns["i(vdd)"][inside]) * vdd * 1e3
    # the class-F23 waveform: third harmonic of the differential drain voltage over its fundamental
    drain = [harmonic(time, drains, f0, order, PERIODS, label="drains") for order in (1, 3)]
    return {"f0": f0, "h1": levels[0], "h2": levels[1], "h3": levels[2], "power": power,
            "drain_h3": 20 * np.log10(drain[1] / drain[0])}


def main():
    where = lo.corner()
    results, missing = {}, []
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            columns = lo.macro_run(f"tune_b{band}_c{code}", band, code, trim, stop=STOP, start="kick")
            try:
                results[band, code] = measure(columns, WINDOW, where["vdd"], f"band {band} code {code}")
            except MeasurementError as error:
                missing.append((band, code))
                print(error, file=sys.stderr)
                continue
            item = results[band, code]
            lo.report(f"fout_b{band}_c{code}_ghz", 3 * item["f0"] / 1e9)
            lo.report(f"h3_b{band}_c{code}_dbm", item["h3"])
            lo.report(f"h1_rej_b{band}_c{code}_db", item["h3"] - item["h1"])
            lo.report(f"drain_h3_b{band}_c{code}_db", item["drain_h3"])
            lo.report(f"power_b{band}_c{code}_mw", item["power"])

    band0 = [(0, code) for code in lo.EDGE_CODES]
    band1 = [(1, code) for code in lo.EDGE_CODES]
    if all(key in results for key in band0):
        lo.report("fmin_ghz", 3 * min(results[key]["f0"] for key in band0) / 1e9)
    if all(key in results for key in band1):
        lo.report("fmax_ghz", 3 * max(results[key]["f0"] for key in band1) / 1e9)
    if not missing:
        top0 = max(results[key]["f0"] for key in band0)
        bottom1 = min(results[key]["f0"] for key in band1)
        lo.report("overlap_pct", (top0 - bottom1) / ((top0 + bottom1) / 2) * 100)
        lo.report("h3_dbm", worst_min({k: v["h3"] for k, v in results.items()}, "h3")[1])
        lo.report("h1_rej_db", worst_min({k: v["h3"] - v["h1"] for k, v in results.items()}, "h1")[1])
        lo.report("h2_rej_db", worst_min({k: v["h3"] - v["h2"] for k, v in results.items()}, "h2")[1])
        lo.report("power_mw", worst_max({k: v["power"] for k, v in results.items()}, "power")[1])
    else:
        print(f"no settled oscillation at {missing}; figures that need them are not printed",
              file=sys.stderr)


if __name__ == "__main__":
    lo.bench(main)
