"""Largest pair terminal voltage and npn collector-emitter voltage from enable, six codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import worst_max

CORE = "xtop.xcore"
BUFFER = "xtop.xbuf"
NODES = ["xtop.dp", "xtop.dn", f"{CORE}.gp", f"{CORE}.gn",
    "xtop.c1p", "xtop.c1n", "xtop.c2p", "xtop.c2n", f"{BUFFER}.e1", f"{BUFFER}.e2"]


def main():
    where = lo.corner()
    pair, npn = {}, {}
    saves = " ".join(f"v({node})" for node in NODES)
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            columns = lo.macro_run(f"stress_b{band}_c{code}", band, code, trim, stop="31n",
                                   saves=saves, vectors=tuple(f"v({node})" for node in NODES))
            v = {node.split(".")[-1]: columns[f"v({node})"] for node in NODES}
            # sources and bulks sit on vss, so the pair's terminal pairs are d-g, d-s, g-s
            pair[band, code] = max(np.max(np.abs(v["dp"] - v["gn"])), np.max(np.abs(v["dn"] - v["gp"])),
                                   *(np.max(np.abs(v[net])) for net in ("dp", "dn", "gp", "gn")))
            npn[band, code] = max(np.max(v["c1p"] - v["e1"]), np.max(v["c1n"] - v["e1"]),
                                  np.max(v["c2p"] - v["e2"]), np.max(v["c2n"] - v["e2"]))
    lo.report("pair_vmax_v", worst_max(pair, "pair")[1])
    lo.report("npn_vce_max_v", worst_max(npn, "npn")[1])


if __name__ == "__main__":
    lo.bench(main)
