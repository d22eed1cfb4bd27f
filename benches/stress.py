"""Largest pair terminal voltage and npn collector-emitter voltage from enable, six codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import MeasurementError, worst_max

CORE = "xtop.xcore"
BUFFER = "xtop.xbuf"
# the swing is largest once settled, so a code counts only where the drains are steady at the end
STOP = "41n"
TAIL = 5e-9
NODES = ["xtop.dp", "xtop.dn", f"{CORE}.gp", f"{CORE}.gn",
    "xtop.c1p", "xtop.c1n", "xtop.c2p", "xtop.c2n", f"{BUFFER}.e1", f"{BUFFER}.e2"]


def terminal_figures(time, v, label):
    """Largest pair terminal voltage and npn Vce (V) of a run whose drains are steady at its end."""
    lo.steady_tail(time, v["dp"] - v["dn"], TAIL, label)
    # sources and bulks sit on vss, so the pair's terminal pairs are d-g, d-s, g-s
    pair = max(np.max(np.abs(v["dp"] - v["gn"])), np.max(np.abs(v["dn"] - v["gp"])),
               *(np.max(np.abs(v[net])) for net in ("dp", "dn", "gp", "gn")))
    npn = max(np.max(v["c1p"] - v["e1"]), np.max(v["c1n"] - v["e1"]),
              np.max(v["c2p"] - v["e2"]), np.max(v["c2n"] - v["e2"]))
    return float(pair), float(npn)


def main():
    where = lo.corner()
    pair, npn, missing = {}, {}, []
    saves = " ".join(f"v({node})" for node in NODES)
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            columns = lo.macro_run(f"stress_b{band}_c{code}", band, code, trim, stop=STOP,
                                   saves=saves, vectors=tuple(f"v({node})" for node in NODES))
            v = {node.split(".")[-1]: columns[f"v({node})"] for node in NODES}
            try:
                pair[band, code], npn[band, code] = terminal_figures(
                    columns["time"], v, f"band {band} code {code}")
            except MeasurementError as error:
                missing.append((band, code))
                print(error, file=sys.stderr)
    lo.report_worst("pair_vmax_v", pair, missing, worst_max)
    lo.report_worst("npn_vce_max_v", npn, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
