"""Writes runs/noise_edges/ from the noise bench at each band's lowest, centre and highest code (make noise-edges)."""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lo

CORNERS = ("tt", "ss_cold", "ff_hot")
TABLES = ROOT / "runs" / "noise_edges"
NUMBER = r"[-+0-9.eE]+|nan|inf|-inf"
CURVE_COLUMNS = ["offset_hz", "thermal_dbc", "nonthermal_dbc", "total_dbc"]


def output(corner):
    return ROOT / "build" / "noise_edges" / corner


def run_folder(corner):
    return output(corner) / "spec" / "noise" / corner


def simulate(corner, workers):
    subprocess.run(["signoff", "sim", "signoff/lo.toml", "noise", "--corner", corner,
                    "-D", f"noise_mode=--edges={workers}", "--samples", "0",
                    "--out", str(output(corner))], cwd=ROOT, capture_output=True, text=True)


def figures(log):
    """Printed figures and state lines of a command.log; a missing or unreadable log fails."""
    log = Path(log)
    if log.is_absolute() and log.is_relative_to(ROOT):
        log = log.relative_to(ROOT)
    if not (ROOT / log).exists():
        raise SystemExit(f"{log} is missing")
    text = (ROOT / log).read_text(errors="replace").replace(f"{ROOT}/", "")
    values, states = {}, {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise SystemExit(f"{log}: {name} = {value} does not parse")
        if not math.isfinite(number):
            raise SystemExit(f"{log}: {name} = {value} is not a finite number")
        values[name] = number
    for tag, what, reason in re.findall(r"^(b[01](?:_c\d+)?) (failed|no crossing): (.*)$", text, re.M):
        states.setdefault(tag, {})[what] = reason.strip()
    stopped = re.findall(r"^bench failed: (.*)$", text, re.M)
    if not values and not states:
        raise SystemExit(f"{log}: no figure and no failure line, the log is not the noise bench's")
    return values, states, stopped[-1] if stopped else None


def code_row(band, code, values, states, stopped, log):
    """One table row; a code without its figures gives the reason in status."""
    tag = f"b{band}_c{code}"
    names = {"f0": f"f0_{tag}_ghz", "pn": f"pn_1mhz_{tag}_dbc", "kcg": f"kcg_{tag}_mhz_per_v",
             "corner": f"flicker_corner_{tag}_khz"}
    state = states.get(tag, {})
    if "failed" in state:
        return {"status": state["failed"]}
    present = [key for key in ("f0", "pn", "kcg") if names[key] in values]
    if not present:
        reason = f"bench stopped before this code: {stopped}" if stopped else \
            "no figure for this code in the log"
        return {"status": reason}
    # a run that is killed or times out leaves a code cut short without a failure line
    if len(present) < 3:
        return {"status": f"cut short after {', '.join(present)} with no failure line"}
    if names["corner"] in values:
        flicker_corner = f"{values[names['corner']]:.4g}"
    elif "no crossing" in state:
        flicker_corner = "no crossing"
    else:
        return {"status": "cut short before the flicker corner with no failure line"}
    return {"f0_ghz": f"{values[names['f0']]:.4f}", "pn_1mhz_dbc": f"{values[names['pn']]:.1f}",
            "flicker_corner_khz": flicker_corner, "kcg_mhz_per_v": f"{values[names['kcg']]:.4g}",
            "status": "measured"}


def read_curves(path):
    """Offset and the three lines of one code's curves file."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != CURVE_COLUMNS:
        raise SystemExit(f"{path}: header {lines[:1]} is not {','.join(CURVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SystemExit(f"{path}: line {number} does not parse: {line}")
        if len(values) != len(CURVE_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"{path}: line {number} does not hold four finite numbers: {line}")
        rows.append(fields)
    if not rows:
        raise SystemExit(f"{path}: no offsets")
    return rows


def tables(corner, trims, folder=None):
    """Rows of the corner's table and of its curves from the run folder."""
    folder = Path(folder or run_folder(corner))
    log = folder / "command.log"
    try:
        values, states, stopped = figures(log)
    except SystemExit as error:
        values, states, stopped = None, None, str(error)
    rows, curves = [], []
    for band in (0, 1):
        for code in lo.EDGE_CODES:
            if values is None:
                found = {"status": stopped}
            else:
                found = code_row(band, code, values, states, stopped, log)
            if found["status"] == "measured":
                for fields in read_curves(folder / f"curves_b{band}_c{code}.csv"):
                    curves.append([str(band), str(code)] + fields)
            rows.append([str(band), str(code), str(trims[band])] + [
                found.get(column, "") for column in
                ("f0_ghz", "pn_1mhz_dbc", "flicker_corner_khz", "kcg_mhz_per_v")] + [found["status"]])
    return rows, curves


def write(corner, rows, curves, tables_folder=TABLES):
    tables_folder.mkdir(parents=True, exist_ok=True)
    note = (f"# generated by make noise-edges (benches/noise_edges_table.py) from {corner}; "
            "schematic estimate, edge codes are not checked against neighbouring trim codes; "
            "do not edit\n")
    with open(tables_folder / f"{corner}.csv", "w", newline="") as handle:
        handle.write(note)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["band", "code", "trim", "f0_ghz", "pn_1mhz_dbc", "flicker_corner_khz",
                         "kcg_mhz_per_v", "status"])
        writer.writerows(rows)
    with open(tables_folder / f"curves_{corner}.csv", "w", newline="") as handle:
        handle.write(f"# generated by make noise-edges (benches/noise_edges_table.py) from {corner}; "
                     "schematic estimate of the phase noise at the output in dBc/Hz; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["band", "code"] + CURVE_COLUMNS)
        writer.writerows(curves)


def record(corner, workers, recorded=False):
    trims = {band: lo.trim_code(corner, band) for band in (0, 1)}
    if not recorded:
        simulate(corner, workers)
    rows, curves = tables(corner, trims)
    write(corner, rows, curves)
    return corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2,
                        help="codes simulated at once in each corner")
    parser.add_argument("--recorded", action="store_true",
                        help="tables from the runs already in build/noise_edges, without simulating")
    arguments = parser.parse_args()
    with ThreadPoolExecutor(len(arguments.corners)) as pool:
        done = list(pool.map(lambda corner: record(corner, arguments.workers, arguments.recorded),
                             arguments.corners))
    failed = 0
    for corner, rows in done:
        print((TABLES / f"{corner}.csv").read_text(), end="")
        failed += sum(row[-1] != "measured" for row in rows)
    if failed:
        raise SystemExit(f"{failed} edge codes have no figures; see the status column")


if __name__ == "__main__":
    main()
