"""Plots and the generated figure table of doc/datasheet.rst (make datasheet)."""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
BANDS = (0, 1)
CODES = range(32)
CENTRE_CODE = 16
BAND_LOW_GHZ, BAND_HIGH_GHZ = 24.25, 27.5
PN_LIMIT_DBC, PN_LIMIT_OFFSET_HZ = -93.0, 1e6
CORNER_LIMIT_KHZ, CORNER_STRETCH_KHZ = 1000.0, 200.0
TAP_DESIGN_PH = 30
PNG_LIMIT_BYTES = 100_000
HARMONICS = (1, 2, 3, 4, 5)

PRODUCTS = ("table", "frequency", "noise", "spectrum", "startup", "cm", "tap")

MODEL_COLUMNS = ["band", "code", "f_model_ghz", "f_macro_ghz"]
CURVE_COLUMNS = ["band", "code", "offset_hz", "thermal_dbc", "nonthermal_dbc", "total_dbc"]
EDGE_COLUMNS = ["band", "code", "trim", "f0_ghz", "pn_1mhz_dbc", "flicker_corner_khz",
                "kcg_mhz_per_v", "status"]
TAP_COLUMNS = ["tap_ph", "band", "trim", "bracketed", "fcm_ratio", "kcg_mhz_per_v",
               "flicker_corner_khz", "pn_1mhz_dbc", "status"]
CM_COLUMNS = ["band", "gate_offset_mv", "added_ff_per_drain", "fcm_ratio", "f0_ghz",
              "kcg_mhz_per_v"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(RuntimeError):
    pass


# readers

def read_csv(path, columns):
    """Rows of a CSV file as (line number, dict), after '#' comment lines; the header must match."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not UTF-8") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: empty, a header {','.join(columns)} was expected")
    number, header = lines[0]
    header = next(csv.reader([header]))
    if header != columns:
        raise DatasheetError(f"{path}:{number}: header {','.join(header)}, expected {','.join(columns)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: header only, no rows")
    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
        rows.append((number, dict(zip(columns, (field.strip() for field in fields)))))
    return rows


def number(text, where, blank=False):
    """A finite float from a field; an empty field gives None where blank is allowed."""
    if text == "" and blank:
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def integer(text, where, allowed):
    try:
        value = int(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not an integer") from None
    if value not in allowed:
        raise DatasheetError(f"{where}: {value} is out of range")
    return value


def read_model(path):
    """{(band, code): (f_model_ghz, f_macro_ghz or None)}, every code of both bands."""
    table = {}
    for line, row in read_csv(path, MODEL_COLUMNS):
        where = f"{path}:{line}"
        key = (integer(row["band"], where, BANDS), integer(row["code"], where, CODES))
        if key in table:
            raise DatasheetError(f"{where}: band {key[0]} code {key[1]} repeated")
        model = number(row["f_model_ghz"], where)
        macro = number(row["f_macro_ghz"], where, blank=True)
        if model <= 0 or (macro is not None and macro <= 0):
            raise DatasheetError(f"{where}: frequencies must be positive")
        table[key] = (model, macro)
    missing = [key for key in ((band, code) for band in BANDS for code in CODES) if key not in table]
    if missing:
        raise DatasheetError(f"{path}: no row for band {missing[0][0]} code {missing[0][1]} "
                             f"and {len(missing) - 1} more")
    if not any(macro is not None for _, macro in table.values()):
        raise DatasheetError(f"{path}: no code has a transistor frequency")
    return table


def read_curves(path, code=CENTRE_CODE):
    """{band: arrays of offset, thermal, non-thermal and total (dBc/Hz)} at one code.

    A band whose code was not measured has no points and no entry.
    """
    points = {band: [] for band in BANDS}
    for line, row in read_csv(path, CURVE_COLUMNS):
        where = f"{path}:{line}"
        band = integer(row["band"], where, BANDS)
        if integer(row["code"], where, CODES) != code:
            continue
        values = [number(row[name], where) for name in CURVE_COLUMNS[2:]]
        if values[0] <= 0:
            raise DatasheetError(f"{where}: offset must be above 0 Hz")
        points[band].append(values)
    curves = {}
    for band, rows in points.items():
        if not rows:
            continue
        if len(rows) < 2:
            raise DatasheetError(f"{path}: {len(rows)} points for band {band} code {code}, "
                                 "at least 2 needed")
        array = np.array(rows)
        if np.any(np.diff(array[:, 0]) <= 0):
                raise DatasheetError(f"{path}: offsets of band {band} code {code} do not increase")
        curves[band] = {"offset": array[:, 0], "thermal": array[:, 1],
                        "nonthermal": array[:, 2], "total": array[:, 3]}
    return curves


def read_edges(path):
    """{(band, code): row} of the noise rows, with numbers where the run gave them."""
    table = {}
    for line, row in read_csv(path, EDGE_COLUMNS):
        where = f"{path}:{line}"
        key = (integer(row["band"], where, BANDS), integer(row["code"], where, CODES))
        if key in table:
            raise DatasheetError(f"{where}: band {key[0]} code {key[1]} repeated")
        item = {"status": row["status"], "trim": integer(row["trim"], where, range(8))}
        for name in ("f0_ghz", "pn_1mhz_dbc", "flicker_corner_khz", "kcg_mhz_per_v"):
            item[name] = number(row[name], where, blank=True)
        if not item["status"]:
            raise DatasheetError(f"{where}: empty status")
        table[key] = item
    return table


def read_tap(path):
    """Rows of the tap sweep, numbers where the run gave them, sorted by tap return."""
    rows = []
    for line, row in read_csv(path, TAP_COLUMNS):
        where = f"{path}:{line}"
        item = {"band": integer(row["band"], where, BANDS), "status": row["status"],
                "tap_ph": number(row["tap_ph"], where), "bracketed": row["bracketed"]}
        if item["tap_ph"] <= 0:
            raise DatasheetError(f"{where}: tap return must be positive")
        for name in ("fcm_ratio", "kcg_mhz_per_v", "flicker_corner_khz", "pn_1mhz_dbc"):
            item[name] = number(row[name], where, blank=True)
        item["trim"] = None if row["trim"] == "" else integer(row["trim"], where, range(8))
        if not item["status"]:
            raise DatasheetError(f"{where}: empty status")
        rows.append(item)
    if {row["band"] for row in rows} != set(BANDS):
        raise DatasheetError(f"{path}: both bands are needed")
    return sorted(rows, key=lambda row: (row["band"], row["tap_ph"]))


def read_cm_sweep(path):
    """{(band, gate offset in mV): [(f_cm/f0, K_cg in MHz/V)]} of the points that ran, by ratio."""
    lines = {}
    for line, row in read_csv(path, CM_COLUMNS):
        where = f"{path}:{line}"
        key = (integer(row["band"], where, BANDS), number(row["gate_offset_mv"], where))
        ratio = number(row["fcm_ratio"], where)
        kcg = None if row["kcg_mhz_per_v"] == "not running" else number(row["kcg_mhz_per_v"], where)
        lines.setdefault(key, [])
        if kcg is not None:
            lines[key].append((ratio, kcg))
    if not any(lines.values()):
        raise DatasheetError(f"{path}: no point has a common-gate sensitivity")
    return {key: sorted(points) for key, points in lines.items()}


def read_values(path):
    """{row: [(corner, qualifier, value or None, unit, netlist)]} of a signoff values.csv."""
    table = {}
    for line, row in read_csv(path, VALUE_COLUMNS):
        where = f"{path}:{line}"
        if not row["row"] or not row["where"]:
            raise DatasheetError(f"{where}: row or where is empty")
        corner, _, qualifier = row["where"].partition(" ")
        value = number(row["value"], where, blank=True)
        if value is not None and not row["netlist"]:
            raise DatasheetError(f"{where}: a value with no netlist")
        table.setdefault(row["row"], []).append((corner, qualifier, value, row["unit"], row["netlist"]))
    return table


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        limits = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not limits.get("spec") or not limits.get("corner"):
        raise DatasheetError(f"{path}: no [[spec]] or [[corner]] entries")
    return limits


def read_pending(path):
    """{key: reason} of the pending list, one 'KEY  reason' a line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    reasons = {}
    for line, text in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not text.strip() or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{line}: {parts[0]} has no reason")
        reasons[parts[0]] = parts[1].strip()
    return reasons


def read_figures(log):
    """'name = number' lines of a command bench's log."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log}: file not found")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(errors="replace"), re.M)}


# figure table

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    text = ", ".join(parts)
    at = spec.get("at")
    if at:
        conditions = []
        if "vdd" in at:
            conditions.append(f"{at['vdd']:g} V")
        if "temp" in at:
            conditions.append(f"{at['temp']:g} C")
        text += f", at {' and '.join(conditions)}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def meets(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def figure(value):
    return f"{value:.4g}"


def cell(spec, entries):
    """One corner's text from that corner's values, or None where none has a number."""
    numbers = [entry[2] for entry in entries if entry[2] is not None]
    if not numbers:
        return None
    if len(entries) == 1 or len(numbers) == 1:
        text = figure(numbers[0])
    else:
        text = f"{figure(min(numbers))} to {figure(max(numbers))} over {len(numbers)} samples"
    if len(numbers) < len(entries):
        text += f", {len(entries) - len(numbers)} with no figure"
    missed = [value for value in numbers if not meets(spec, value)]
    if missed or len(numbers) < len(entries):
        text += ", missed" if not spec.get("stretch") else ", not reached"
    return text


def figure_rows(limits, values, pending, config="lo"):
    """Rows of the figure table: cells of text and the notes that no-figure cells point to."""
    corners = [corner["name"] for corner in limits["corner"]]
    known = {spec["name"] for spec in limits["spec"]}
    strange = sorted(set(values) - known)
    if strange:
        raise DatasheetError(f"values for rows that the limits do not hold: {', '.join(strange)}")
    rows, notes = [], []
    for spec in limits["spec"]:
        name = spec["name"]
        entries = values.get(name, [])
        places = {entry[0] for entry in entries} - set(corners)
        if places:
            raise DatasheetError(f"{name}: values at {', '.join(sorted(places))}, not a corner")
        judged = spec.get("corners", corners)
        if spec.get("samples"):
            judged = [corner["name"] for corner in limits["corner"] if corner["process"] == "tt"]
        bench = spec["figure"].split(".")[0]
        cells, empty = [], []
        for corner in corners:
            if corner not in judged:
                cells.append("not required")
                continue
            text = cell(spec, [entry for entry in entries if entry[0] == corner])
            if text is None:
                empty.append(corner)
                cells.append("no figure")
            else:
                cells.append(text)
        if empty:
            key = f"{config}:spec:{name}"
            if key in pending:
                reason = pending[key]
            elif spec.get("stretch"):
                reason = "no figure in this run; a stretch row gates nothing and has no pending entry"
            else:
                raise DatasheetError(f"{name} has no figure at {', '.join(empty)} and no pending "
                                     f"entry {key}")
            notes.append((name, reason))
            cells = [f"no figure [#{name}]_" if text == "no figure" else text for text in cells]
        netlists = sorted({entry[4] for entry in entries if entry[2] is not None})
        about = spec.get("about") or spec.get("reason", "")
        rows.append([f"{name} ({bench}): {about}", limit_text(spec), *cells,
                     ", ".join(netlists) or "none"])
    return corners, rows, notes


def figure_table(corners, rows, notes, sources, caption):
    lines = [f".. generated by doc/plots.py from {', '.join(sources)}; do not edit", "",
             caption, "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 " + " ".join(
                 ["13"] * len(corners)) + " 10", ""]
    for cells in [["row (bench)", "limit", *corners, "netlist"], *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" for text in cells[1:]]
    lines.append("")
    for name, reason in notes:
        lines += [f".. [#{name}] {reason}", ""]
    return "\n".join(lines)


def values_label(path, label):
    if label:
        return label
    match = re.fullmatch(r"ci_([0-9a-f]{7,40})_values\.csv", Path(path).name)
    if not match:
        raise DatasheetError(f"{path}: name the run that wrote it with --values-run")
    return f"the clean-clone CI run of revision {match.group(1)}"


# netlists

def configured_netlist(config):
    """'extracted' where the configuration gives a cell a layout, else 'schematic'."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: file not found")
    library = tomllib.loads(config.read_text()).get("library", {})
    return "extracted" if library.get("layout") else "schematic"


def run_netlist(run):
    """'schematic' or 'extracted' from the netlists that a signoff sim run wrote."""
    found = sorted(Path(run, "netlists").glob("*.spice"))
    if not found:
        raise DatasheetError(f"{run}/netlists: no netlist, so this is not a signoff sim run")
    kinds = {path.name.split(".")[1] for path in found}
    return "schematic" if kinds == {"schematic"} else "extracted"


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})
    return plt


def save(plt, figure_handle, path):
    from PIL import Image

    path = Path(path)
    figure_handle.savefig(path, dpi=100)
    plt.close(figure_handle)
    # a palette of 64 colours keeps each plot well under the size limit
    with Image.open(path) as image:
        image.convert("RGB").quantize(64).save(path, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over {PNG_LIMIT_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def plot_frequency(models, netlist, source, path):
    plt = pyplot()
    figure_handle, axes = plt.subplots(figsize=(8, 5))
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    for corner, table in models.items():
        for band in BANDS:
            codes = list(CODES)
            model = [table[band, code][0] for code in codes]
            axes.plot(codes, model, color=colours[corner], linestyle="-" if band == 0 else "--",
                      label=f"{corner} band {band}, model")
            marked = [(code, table[band, code][1]) for code in codes if table[band, code][1]]
            axes.plot([code for code, _ in marked], [value for _, value in marked], "o",
                      color=colours[corner], markerfacecolor="none")
    axes.plot([], [], "ko", markerfacecolor="none", label=f"transistors ({netlist})")
    for edge in (BAND_LOW_GHZ, BAND_HIGH_GHZ):
        axes.axhline(edge, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("output frequency, 3 f0 (GHz)")
    axes.set_xlim(0, 31)
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, loc="upper right")
    axes.set_title(f"Output frequency against code: model, with transistor points on the {netlist}\n"
                   f"from {source}")
    figure_handle.tight_layout()
    save(plt, figure_handle, path)


def plot_noise(curves, edges, corner, netlist, source, path):
    rows = {}
    for band in BANDS:
        rows[band] = edges.get((band, CENTRE_CODE))
        if rows[band] is None:
            raise DatasheetError(f"{source}: no noise row for band {band} code {CENTRE_CODE}")
        if (band in curves) != (rows[band]["status"] == "measured"):
            raise DatasheetError(f"{source}: band {band} code {CENTRE_CODE} has status "
                                 f"{rows[band]['status']!r} {'with' if band in curves else 'without'} "
                                 "curves")
    if not curves:
        raise DatasheetError(f"{source}: neither band centre was measured "
                             f"({rows[0]['status']}; {rows[1]['status']})")
    plt = pyplot()
    figure_handle, panels = plt.subplots(1, 2, figsize=(8, 5), sharex=True, sharey=True)
    for band, axes in zip(BANDS, panels):
        edge = rows[band]
        axes.set_title(f"band {band}, code {CENTRE_CODE}, trim {edge['trim']}")
        axes.set_xscale("log")
        axes.set_xlabel("offset (Hz)")
        axes.grid(alpha=0.3, which="both")
        if band not in curves:
            reason = textwrap.fill(f"not measured: {edge['status']}", 40)
            axes.text(0.5, 0.5, reason, transform=axes.transAxes, ha="center", va="center")
            continue
        line = curves[band]
        axes.plot(line["offset"], line["total"], color="black", label="total")
        axes.plot(line["offset"], line["thermal"], color="tab:blue", linestyle="--", label="thermal")
        axes.plot(line["offset"], line["nonthermal"], color="tab:red", linestyle="--",
                  label="non-thermal")
        axes.plot(PN_LIMIT_OFFSET_HZ, PN_LIMIT_DBC, "kv", label="limit at 1 MHz")
        if edge["flicker_corner_khz"] is not None:
            axes.axvline(edge["flicker_corner_khz"] * 1e3, color="grey", linestyle=":",
                         label=f"corner {edge['flicker_corner_khz']:.0f} kHz")
        else:
            axes.plot([], [], " ", label="no corner")
        axes.axvline(CORNER_LIMIT_KHZ * 1e3, color="tab:red", linewidth=0.6, alpha=0.5,
                     label="corner limit 1 MHz")
        axes.legend(loc="lower left")
    panels[0].set_ylabel("phase noise at the output (dBc/Hz)")
    figure_handle.suptitle(f"Phase-noise estimate at {corner}, band centres, {netlist}\n"
                           f"from {source}", fontsize=9)
    figure_handle.tight_layout()
    save(plt, figure_handle, path)


def plot_tap(rows, netlist, source, path):
    plt = pyplot()
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

    figure_handle, (left, right) = plt.subplots(1, 2, figsize=(8, 5))
    skipped = []
    for band, marker in zip(BANDS, ("o", "s")):
        mine = [row for row in rows if row["band"] == band]
        ratio = [(row["tap_ph"], row["fcm_ratio"]) for row in mine if row["fcm_ratio"] is not None]
        corner = [(row["tap_ph"], row["flicker_corner_khz"]) for row in mine
                  if row["flicker_corner_khz"] is not None]
        skipped += [f"{row['tap_ph']:g} pH band {band} ({row['status']})" for row in mine
                    if row["flicker_corner_khz"] is None]
        if ratio:
            left.plot(*zip(*ratio), marker=marker, label=f"band {band}")
        if corner:
            right.plot(*zip(*corner), marker=marker, label=f"band {band}")
    if not any(row["flicker_corner_khz"] is not None for row in rows):
        raise DatasheetError(f"{source}: no tap return has a flicker corner")
    left.axhline(2.0, color="grey", linewidth=0.8, linestyle=":")
    left.set_ylabel("f_cm / f0 at the searched trim")
    right.axhline(CORNER_LIMIT_KHZ, color="tab:red", linewidth=0.8, label="limit")
    right.axhline(CORNER_STRETCH_KHZ, color="tab:red", linewidth=0.8, linestyle="--",
                  label="stretch")
    right.set_ylabel("flicker corner at the output (kHz)")
    right.set_yscale("log")
    right.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    right.yaxis.set_major_formatter(ScalarFormatter())
    right.yaxis.set_minor_formatter(NullFormatter())
    for axes in (left, right):
        axes.set_xscale("log")
        axes.set_xticks(sorted({row["tap_ph"] for row in rows}))
        axes.xaxis.set_major_formatter(ScalarFormatter())
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.axvline(TAP_DESIGN_PH, color="grey", linestyle=":", label="design, 30 pH")
        axes.set_xlabel("tap return (pH)")
        axes.grid(alpha=0.3, which="both")
        axes.legend()
    if skipped:
        figure_handle.text(0.01, 0.01, "no corner at " + "; ".join(skipped), fontsize=7)
    figure_handle.suptitle(f"Tap-return sweep at tt, {netlist}\nfrom {source}", fontsize=9)
    figure_handle.tight_layout(rect=(0, 0.04 if skipped else 0, 1, 1))
    save(plt, figure_handle, path)


def plot_cm(lines, netlist, source, path):
    plt = pyplot()
    figure_handle, axes = plt.subplots(figsize=(8, 5))
    for (band, offset), points in sorted(lines.items()):
        if not points:
            continue
        axes.plot(*zip(*points), marker="o" if band == 0 else "s",
                  linestyle="-" if offset == 0 else "--",
                  label=f"band {band}, gate bias {offset:+g} mV")
    axes.axvline(2.0, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_xlabel("f_cm / f0")
    axes.set_ylabel("common-gate sensitivity K_cg at f0 (MHz/V)")
    axes.grid(alpha=0.3)
    axes.legend()
    axes.set_title(f"Common-gate sensitivity against the common-mode resonance at tt, code 16, "
                   f"{netlist}\nfrom {source}")
    figure_handle.tight_layout()
    save(plt, figure_handle, path)


def spectrum_levels(run, band=0, code=CENTRE_CODE, corner="tt"):
    """Harmonic levels (dBm) at rf_out of a tune run's table, with f0, checked against its log."""
    from benches.tune import PERIODS, WINDOW
    from pnoise import MeasurementError, frequency, read_table
    from pnoise.waveform import dbm, harmonic

    folder = Path(run, "spec", "tune", corner)
    figures = read_figures(folder / "command.log")
    table = folder / f"tune_b{band}_c{code}.txt"
    try:
        columns = read_table(table, ["v(xtop.dp,xtop.dn)", "v(rf_out)"])
        time = columns["time"]
        inside = (time > WINDOW[0]) & (time < WINDOW[1])
        drains, out = columns["v(xtop.dp,xtop.dn)"][inside], columns["v(rf_out)"][inside]
        f0 = frequency(time[inside], drains, label=f"{table} drains")
        levels = {order: dbm(harmonic(time[inside], out, f0, order, PERIODS, label=str(table)))
                  for order in HARMONICS}
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    printed = figures.get(f"h3_b{band}_c{code}_dbm")
    if printed is None:
        raise DatasheetError(f"{folder}/command.log: no h3_b{band}_c{code}_dbm, the bench gave no "
                             "figure for this code")
    # the bench prints four digits, so more than rounding means another table or window
    if abs(levels[3] - printed) > 0.01 + 1e-3 * abs(printed):
        raise DatasheetError(f"{table}: third harmonic {levels[3]:.3f} dBm here, "
                             f"{printed} dBm in the bench's log")
    return f0, levels


def plot_spectrum(run, netlist, path, band=0, code=CENTRE_CODE):
    f0, levels = spectrum_levels(run, band, code)
    plt = pyplot()
    figure_handle, axes = plt.subplots(figsize=(8, 5))
    floor = min(levels.values()) - 10
    for order, level in levels.items():
        frequency_ghz = order * f0 / 1e9
        axes.vlines(frequency_ghz, floor, level, color="tab:blue" if order == 3 else "grey",
                    linewidth=3)
        axes.annotate(f"H{order}\n{level:.1f} dBm", (frequency_ghz, level), ha="center",
                      textcoords="offset points", xytext=(0, 4))
    axes.axhline(-12, color="tab:red", linewidth=0.8, label="third harmonic limit, -12 dBm")
    axes.axhline(levels[3] - 20, color="tab:red", linewidth=0.8, linestyle="--",
                 label="20 dB under the third harmonic")
    axes.set_ylim(floor, max(levels.values()) + 12)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"Output spectrum at tt, band {band} code {code}, f0 {f0 / 1e9:.3f} GHz, {netlist}\n"
                   f"tune run in {run} (tune_b{band}_c{code}), last 40 periods of 15 to 22 ns")
    figure_handle.tight_layout()
    save(plt, figure_handle, path)
    return levels


def startup_envelopes(run, corner="tt"):
    """The slowest code's drain and rf_out envelopes (normalised) from a startup run."""
    from benches.startup import ENABLE, PERIODS, SETTLED_WINDOWS, TAIL, TAIL_CROSSINGS
    from pnoise import MeasurementError, frequency, read_table
    from pnoise.waveform import envelope, settle_time

    folder = Path(run, "spec", "startup", corner)
    figures = read_figures(folder / "command.log")
    times = {}
    for band in BANDS:
        for code in (0, CENTRE_CODE, 31):
            name = f"t90_b{band}_c{code}_ns"
            if name not in figures:
                raise DatasheetError(f"{folder}/command.log: no {name}, so the slowest code is unknown")
            times[band, code] = figures[name]
    band, code = max(times, key=times.get)
    table = folder / f"startup_b{band}_c{code}.txt"
    try:
        columns = read_table(table, ["v(xtop.dp,xtop.dn)", "v(rf_out)"])
        time, drains = columns["time"], columns["v(xtop.dp,xtop.dn)"]
        tail = time > time[-1] - TAIL
        f0 = frequency(time[tail], drains[tail], count=TAIL_CROSSINGS, label=f"{table} drains")
        traces = {}
        for label, volts in (("rf_out", columns["v(rf_out)"]), ("drains", drains)):
            ends, swings = envelope(time, volts, PERIODS / f0, label)
            elapsed, settled = settle_time(ends, swings, ENABLE, settled_windows=SETTLED_WINDOWS,
                                           label=label)
            traces[label] = (ends, swings, settled, elapsed)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    window = PERIODS / f0
    if abs(traces["rf_out"][3] * 1e9 - times[band, code]) > window * 1e9 + 1e-3:
        raise DatasheetError(f"{table}: t90 {traces['rf_out'][3] * 1e9:.2f} ns here, "
                             f"{times[band, code]} ns in the bench's log")
    return band, code, ENABLE, times[band, code], traces


def plot_startup(run, netlist, path):
    band, code, enable, t90, traces = startup_envelopes(run)
    plt = pyplot()
    figure_handle, axes = plt.subplots(figsize=(8, 5))
    for label, colour in (("rf_out", "tab:blue"), ("drains", "tab:orange")):
        ends, swings, settled, _ = traces[label]
        name = "rf_out" if label == "rf_out" else "drains, differential"
        axes.plot((ends - enable) * 1e9, swings / settled, color=colour,
                  label=f"{name}, settled amplitude {settled * 1e3:.0f} mV")
    axes.axhline(0.9, color="grey", linewidth=0.8, linestyle=":", label="90%")
    axes.axvline(t90, color="tab:blue", linewidth=0.8, linestyle="--",
                 label=f"rf_out at 90%, {t90:.1f} ns")
    axes.axvline(20, color="tab:red", linewidth=0.8, label="limit, 20 ns")
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("envelope over its settled value")
    axes.set_xlim(0, None)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"Start-up envelope at tt, band {band} code {code} (the slowest code), {netlist}\n"
                   f"startup run in {run} (startup_b{band}_c{code}), windows of two periods")
    figure_handle.tight_layout()
    save(plt, figure_handle, path)


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description="Plots and figure table of doc/datasheet.rst.")
    parser.add_argument("products", nargs="*",
                        help=f"what to make, of {', '.join(PRODUCTS)}; all when none is named")
    parser.add_argument("--values", default=ROOT / "build" / "ci_0aef1e0_values.csv",
                        help="values.csv of a whole signoff run")
    parser.add_argument("--values-run", default="",
                        help="the run that wrote --values, where its file name does not say")
    parser.add_argument("--row-values", action="append", default=[], metavar="ROW=PATH,...",
                        help="take ROW from the values.csv files of other runs (signoff sim), "
                             "for a row that the whole run had no bench for")
    parser.add_argument("--row-values-run", default="",
                        help="the runs that wrote the --row-values files")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lo.limits.toml")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--config", default=ROOT / "signoff" / "lo.toml",
                        help="configuration of the runs/ tables, for their netlist")
    parser.add_argument("--model", default=ROOT / "runs" / "model",
                        help="folder of {tt,ss_cold,ff_hot}.csv")
    parser.add_argument("--noise", default=ROOT / "runs" / "noise_edges",
                        help="folder of curves_CORNER.csv and CORNER.csv")
    parser.add_argument("--noise-corner", default="tt", choices=CORNERS)
    parser.add_argument("--cm", default=ROOT / "runs" / "cm_sweep" / "tt.csv")
    parser.add_argument("--tap", default=ROOT / "runs" / "tap_sweep" / "tt.csv")
    parser.add_argument("--tune-run", default=ROOT / "build" / "ds_tune",
                        help="--out folder of signoff sim signoff/lo.toml tune --corner tt")
    parser.add_argument("--startup-run", default=ROOT / "build" / "ds_startup",
                        help="--out folder of signoff sim signoff/lo.toml startup --corner tt")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNGs and the table")
    options = parser.parse_args(argv)
    unknown = [product for product in options.products if product not in PRODUCTS]
    if unknown:
        parser.error(f"no product {', '.join(unknown)}; choose from {', '.join(PRODUCTS)}")
    return options


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def make(product, options):
    out = Path(options.out)
    if product == "table":
        sources = [options.values, options.limits, options.pending]
        values = read_values(options.values)
        label = values_label(options.values, options.values_run)
        caption = f"Figures of every row at every corner from {label}"
        taken = []
        for item in options.row_values:
            row, _, paths = item.partition("=")
            if not row or not paths:
                raise DatasheetError(f"--row-values {item!r}: ROW=PATH,... expected")
            if not options.row_values_run:
                raise DatasheetError("--row-values needs --row-values-run to name its runs")
            values[row] = []
            for path in paths.split(","):
                found = read_values(path)
                if row not in found:
                    raise DatasheetError(f"{path}: no values for {row}")
                values[row] += found[row]
                sources.append(path)
            taken.append(row)
        if taken:
            caption += f", except {', '.join(taken)} from {options.row_values_run}"
        caption += ", with the netlist that each bench simulated."
        corners, rows, notes = figure_rows(read_limits(options.limits), values,
                                           read_pending(options.pending))
        target = out / "datasheet_figures.rst"
        target.write_text(figure_table(corners, rows, notes, [shown(path) for path in sources],
                                       caption))
        print(f"wrote {target}")
    elif product == "frequency":
        models = {corner: read_model(Path(options.model) / f"{corner}.csv") for corner in CORNERS}
        plot_frequency(models, configured_netlist(options.config), f"{shown(options.model)}/",
                       out / "frequency_code.png")
    elif product == "noise":
        corner = options.noise_corner
        curves_path = Path(options.noise) / f"curves_{corner}.csv"
        edges_path = Path(options.noise) / f"{corner}.csv"
        plot_noise(read_curves(curves_path), read_edges(edges_path), corner,
                   configured_netlist(options.config),
                   f"{shown(curves_path)} and {shown(edges_path)}", out / "phase_noise.png")
    elif product == "cm":
        plot_cm(read_cm_sweep(options.cm), configured_netlist(options.config), shown(options.cm),
                out / "cm_sweep.png")
    elif product == "tap":
        plot_tap(read_tap(options.tap), configured_netlist(options.config), shown(options.tap),
                 out / "tap_sweep.png")
    elif product == "spectrum":
        plot_spectrum(shown(options.tune_run), run_netlist(options.tune_run), out / "spectrum.png")
    elif product == "startup":
        plot_startup(shown(options.startup_run), run_netlist(options.startup_run),
                     out / "startup.png")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    failed = []
    for product in options.products or PRODUCTS:
        try:
            make(product, options)
        except DatasheetError as error:
            print(f"{product}: {error}", file=sys.stderr)
            failed.append(product)
    if failed:
        raise SystemExit(f"doc/plots.py: no {', '.join(failed)} made")


if __name__ == "__main__":
    main()
