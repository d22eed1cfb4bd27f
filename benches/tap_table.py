"""Writes runs/tap_sweep/tt.csv from the trim choice and noise bench at each tap return (make tap-sweep)."""

import argparse
import csv
import fcntl
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.noise_edges_table import figures

CORNER = "tt"
TAPS_PH = (20, 30, 50, 100, 200, 400)
TABLE = ROOT / "runs" / "tap_sweep" / f"{CORNER}.csv"
COLUMNS = ["tap_ph", "band", "trim", "bracketed", "fcm_ratio", "kcg_mhz_per_v", "flicker_corner_khz",
           "pn_1mhz_dbc", "status"]
RULES = {1: "sign change", 2: "interior minimum", 0: "no, nearer end",
         -1: "no, core not running so f_cm nearest 2.1 f0", 3: "f_cm nearest 2.1 f0"}


def output(tap):
    return ROOT / "build" / "tap_sweep" / f"{tap}ph"


def fcm_output(tap):
    return ROOT / "build" / "tap_sweep" / f"{tap}ph_fcm"


def run_folder(tap):
    return output(tap) / "spec" / "noise" / CORNER


def fcm_folder(tap):
    return fcm_output(tap) / "spec" / "noise" / CORNER


def sim(mode, out):
    subprocess.run(["signoff", "sim", "signoff/lo.toml", "noise", "--corner", CORNER,
                    "-D", f"noise_mode={mode}", "--samples", "0", "--out", str(out)],
                   cwd=ROOT, capture_output=True, text=True)


def searched_trims(log):
    """The trim code each band's search chose, - for a band that printed none."""
    try:
        values = figures(log)[0]
    except SystemExit:
        return None
    trims = [values.get(f"trim_search_b{band}") for band in (0, 1)]
    return None if trims == [None, None] else ["-" if trim is None else str(int(trim)) for trim in trims]


def simulate(tap, recorded=False):
    """The search and noise run, unless recorded, then f_cm/f0 at the codes it chose."""
    if not recorded:
        sim(f"--tap={tap}", output(tap))
    trims = searched_trims(run_folder(tap) / "command.log")
    if trims:
        sim(f"--fcm={tap}:{','.join(trims)}", fcm_output(tap))


def band_row(tap, band, values, states, stopped, log, fcm):
    """One row; what the band printed before a failure is kept beside the reason.

    fcm holds the figures, states and stop line of the f_cm/f0 run, or the reason it has none.
    """
    tag = f"b{band}"
    row = {"tap_ph": str(tap), "band": str(band)}
    if f"trim_search_{tag}" in values:
        row["trim"] = str(int(values[f"trim_search_{tag}"]))
        bracketed = int(values.get(f"trim_bracketed_{tag}", 99))
        if bracketed not in RULES:
            raise SystemExit(f"{log}: band {band} chose trim {row['trim']} without saying how")
        row["bracketed"] = RULES[bracketed]
    if isinstance(fcm, str):
        fcm_failure = fcm
    else:
        fcm_failure = fcm[1].get(tag, {}).get("failed")
        if f"fcm_ratio_{tag}" in fcm[0]:
            row["fcm_ratio"] = f"{fcm[0][f'fcm_ratio_{tag}']:.4f}"
        elif not fcm_failure:
            fcm_failure = f"no f_cm/f0: {fcm[2]}" if fcm[2] else "no f_cm/f0 in its log"
    noise = {"kcg_mhz_per_v": f"kcg_{tag}_mhz_per_v", "pn_1mhz_dbc": f"pn_1mhz_{tag}_dbc"}
    for column, name in noise.items():
        if name in values:
            row[column] = f"{values[name]:.4g}" if column == "kcg_mhz_per_v" else f"{values[name]:.1f}"
    state = states.get(tag, {})
    if f"flicker_corner_{tag}_khz" in values:
        row["flicker_corner_khz"] = f"{values[f'flicker_corner_{tag}_khz']:.4g}"
    elif "no crossing" in state:
        row["flicker_corner_khz"] = "no crossing"
    if "failed" in state:
        row["status"] = state["failed"]
    elif "trim" in row and "fcm_ratio" not in row:
        row["status"] = fcm_failure
    elif all(column in row for column in ("trim", "fcm_ratio", "kcg_mhz_per_v", "pn_1mhz_dbc",
                                          "flicker_corner_khz")):
        row["status"] = "measured"
    elif len(row) > 2:
        row["status"] = "cut short with no failure line"
    else:
        row["status"] = f"bench stopped before this band: {stopped}" if stopped else \
            "no figure for this band in the log"
    return [row.get(column, "") for column in COLUMNS]


def rows(tap, folder=None, fcm_folder_path=None):
    log = Path(folder or run_folder(tap)) / "command.log"
    try:
        values, states, stopped = figures(log)
    except SystemExit as error:
        return [[str(tap), str(band)] + [""] * 6 + [str(error)] for band in (0, 1)]
    try:
        fcm = figures(Path(fcm_folder_path or fcm_folder(tap)) / "command.log")
    except SystemExit as error:
        fcm = str(error)
    return [band_row(tap, band, values, states, stopped, log, fcm) for band in (0, 1)]


def record(tap, recorded=False):
    simulate(tap, recorded)
    return rows(tap)


def write(found, table=TABLE):
    """Replace the rows of the taps just run and keep the others, one writer at a time."""
    table.parent.mkdir(parents=True, exist_ok=True)
    lock_path = ROOT / "build" / "tap_sweep" / "table.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        taps = {row[0] for row in found}
        kept = []
        if table.exists():
            lines = [line for line in table.read_text().splitlines() if line and not line.startswith("#")]
            kept = [row for row in csv.reader(lines[1:]) if row[0] not in taps]
        ordered = sorted(kept + found, key=lambda row: (float(row[0]), row[1]))
        with open(table, "w", newline="") as handle:
            handle.write(f"# generated by make tap-sweep (benches/tap_table.py) at {CORNER}; schematic "
                         "estimate at the centre code with the searched trim; do not edit\n")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(COLUMNS)
            writer.writerows(ordered)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("taps", nargs="*", type=int, default=list(TAPS_PH), help="tap returns (pH)")
    parser.add_argument("--jobs", type=int, choices=range(1, 5), default=4,
                        help="tap returns simulated at once, two runs each")
    parser.add_argument("--recorded", action="store_true",
                        help="search and noise from the runs already in build/tap_sweep; "
                             "only f_cm/f0 is simulated again")
    arguments = parser.parse_args()
    found = []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for rows_of_tap in pool.map(lambda tap: record(tap, arguments.recorded), arguments.taps):
            write(rows_of_tap)
            found += rows_of_tap
    print(TABLE.read_text(), end="")
    failed = [f"{row[0]} pH band {row[1]}" for row in found if row[-1] != "measured"]
    if failed:
        raise SystemExit(f"no figures at {', '.join(failed)}; see the status column")


if __name__ == "__main__":
    main()
