"""Largest pair terminal voltage and npn collector-emitter voltage from enable, six codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import MeasurementError, worst_max, worst_min

CORE = "xtop.xcore"
DRAWN = f"{CORE}.xcore"
BUFFER = "xtop.xbuf"
# the largest voltages come in the start-up overshoot, and a code counts only where the drains are
# steady at the end
STOP = "24n"  # at ss, 1.32 V and -20 C the drains settle by 16.4 ns and the last peak comes at 18.2 ns
TAIL = 5e-9
NODES = ["xtop.dp", "xtop.dn", f"{CORE}.gp", f"{CORE}.gn",
    "xtop.c1p", "xtop.c1n", "xtop.c2p", "xtop.c2n", f"{BUFFER}.e1", f"{BUFFER}.e2"]
# lv switches as (drain, gate, source): the bank's least and most significant units and band
# element, and the trim's smallest and largest element on one drain; bulks sit on vss
SWITCHES = {
    "bank lsb": (f"{DRAWN}.xbank.xcode0.np", f"{DRAWN}.xbank.gate0", f"{DRAWN}.xbank.xcode0.nn"),
    "bank msb": (f"{DRAWN}.xbank.xcode4.np", f"{DRAWN}.xbank.gate4", f"{DRAWN}.xbank.xcode4.nn"),
    "bank band": (f"{DRAWN}.xbank.xband.np", f"{DRAWN}.xbank.gateband", f"{DRAWN}.xbank.xband.nn"),
    "trim lsb": (f"{DRAWN}.xtrim.xtrim0p.node", f"{DRAWN}.xtrim.gate0", "0"),
    "trim msb": (f"{DRAWN}.xtrim.xtrim2p.node", f"{DRAWN}.xtrim.gate2", "0"),
}
SWITCH_NODES = sorted({node for nodes in SWITCHES.values() for node in nodes if node != "0"})


def switch_figures(v):
    """Largest terminal-to-terminal voltage on an lv switch, and its lowest node against the bulk (V)."""
    largest, lowest = 0.0, np.inf
    for drain, gate, source in SWITCHES.values():
        terminals = [v[node] if node != "0" else 0.0 * v[drain] for node in (drain, gate, source)]
        terminals.append(0.0 * v[drain])
        for first in range(4):
            for second in range(first + 1, 4):
                largest = max(largest, float(np.max(np.abs(terminals[first] - terminals[second]))))
        lowest = min(lowest, float(np.min(terminals[0])), float(np.min(terminals[2])))
    return largest, lowest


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
    pair, npn, switch, node_low, missing = {}, {}, {}, {}, []
    probes = NODES + SWITCH_NODES
    saves = " ".join(f"v({node})" for node in probes)
    for band in (0, 1):
        trim = lo.trim_code(where["name"], band)
        for code in lo.EDGE_CODES:
            columns = lo.macro_run(f"stress_b{band}_c{code}", band, code, trim, stop=STOP,
                                   saves=saves, vectors=tuple(f"v({node})" for node in probes))
            v = {node.split(".")[-1]: columns[f"v({node})"] for node in NODES}
            switches = {node: columns[f"v({node})"] for node in SWITCH_NODES}
            try:
                pair[band, code], npn[band, code] = terminal_figures(
                    columns["time"], v, f"band {band} code {code}")
                switch[band, code], node_low[band, code] = switch_figures(switches)
            except MeasurementError as error:
                missing.append((band, code))
                print(error, file=sys.stderr)
    lo.report_worst("pair_vmax_v", pair, missing, worst_max)
    lo.report_worst("npn_vce_max_v", npn, missing, worst_max)
    lo.report_worst("switch_vmax_v", switch, missing, worst_max)
    lo.report_worst("switch_node_min_v", node_low, missing, worst_min)


if __name__ == "__main__":
    lo.bench(main)
