"""Real-number model of the macro, fitted at the corner and checked against the transistors.

The model's frequency is the low resonance of the transformer tank. Its capacitances come from AC
runs of the cells (bank and trim at every code, the pair with its loads as a two-port), its coils
from coils/transformer.sp, and one settled whole-macro run at each band's centre code sets one
effective capacitance offset a band. The lowest and highest codes of both bands are then
predictions, checked against short kicked runs.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo, restart, startup, thermal
from pnoise import MeasurementError, at_output, frequency, read_log, read_table, rising_crossings
from pnoise.waveform import harmonic

CELLS_TEMPLATE = lo.ROOT / "benches" / "model_cells.sp"
GROWTH_TEMPLATE = lo.ROOT / "benches" / "model_growth.sp"
TRANSFORMER = lo.ROOT / "coils" / "transformer.sp"
MODEL = lo.ROOT / "model" / "lo_model.sv"
SWEEP = lo.ROOT / "model" / "lo_sweep.sv"
# the cells are measured near the middle of the fundamental range
CELL_FREQUENCY = 8.6e9
HARMONIC = 3
BANK_BITS = 5
TRIM_BITS = 3
OUTPUT_PERIODS = 30
WORKERS = 2

# the loop gain is swept across every band's fundamental at every corner, and fitted within 3% of
# its zero-phase frequency
GROWTH_SWEEP = (6e9, 11e9, 501)
GROWTH_SPAN = 0.03
# band 0 code 31 settles slowest after the kick: at ss_cold its frequency over the last 50
# crossings lay 155 ppm off the 32 ns run from enable at 14 ns and 29 ppm at 16 ns
KICK_STOP = 16e-9
CROSSINGS = 50

PARAMETER_ORDER = (
    "L_PRIMARY", "L_SECONDARY", "L_MUTUAL", "C_PRIMARY", "C_SECONDARY", "C_MUTUAL",
    "C_TRIM", "C_TRIM_BIT0", "C_TRIM_BIT1", "C_TRIM_BIT2",
    "C_BANK", "C_BAND0", "C_BANK_BIT0", "C_BANK_BIT1", "C_BANK_BIT2", "C_BANK_BIT3", "C_BANK_BIT4",
    "C_OFFSET_BAND0", "C_OFFSET_BAND1", "JITTER_BAND0", "JITTER_BAND1",
    "START_BAND0_CODE0", "START_BAND0_CODE16", "START_BAND0_CODE31",
    "START_BAND1_CODE0", "START_BAND1_CODE16", "START_BAND1_CODE31", "AMPLITUDE",
)


# transformer

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match or (match.group(2) and match.group(2)[0] not in SI):
        raise lo.BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * (SI[match.group(2)[0]] if match.group(2) else 1.0)


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise lo.BenchError(f"no .subckt {name}")
    return found.group(1).split(), found.group(2)


def path_signs(elements, start, stop):
    """Each element's sign along the one series path from start to stop (+1 where it runs first to last)."""
    signs, node, used = {}, start, set()
    while node != stop:
        step = [(name, ends) for name, ends in elements.items() if name not in used and node in ends]
        if len(step) != 1:
            raise lo.BenchError(f"no single series path from {start} to {stop} at node {node}")
        name, (first, last) = step[0]
        used.add(name)
        signs[name] = 1 if first == node else -1
        node = last if first == node else first
    return signs


def transformer_inductance(path=TRANSFORMER):
    """Differential inductance matrix [[L1, M], [M, L2]] (H) between (dp - dn) and (gp - gn)."""
    ports, body = subcircuit(Path(path).read_text(), "transformer")
    if ports[:2] != ["dp", "dn"] or ports[3:5] != ["gp", "gn"]:
        raise lo.BenchError(f"{path}: transformer ports {ports}, dp dn pct gp gn sct expected")
    inductors, series, couplings = {}, {}, []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind in "lr":
            series[fields[0].lower()] = (fields[1], fields[2])
            if kind == "l":
                inductors[fields[0].lower()] = spice_number(fields[3])
        elif kind == "k":
            couplings.append((fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
        else:
            raise lo.BenchError(f"{path}: unexpected line {line!r} in the transformer")
    primary = path_signs({name: ends for name, ends in series.items() if "s" not in ends}, "dp", "dn")
    secondary = path_signs({name: ends for name, ends in series.items() if name not in primary},
                           "gp", "gn")
    names = sorted(inductors)
    index = {name: number for number, name in enumerate(names)}
    matrix = np.diag([inductors[name] for name in names])
    for first, second, k in couplings:
        mutual = k * np.sqrt(inductors[first] * inductors[second])
        matrix[index[first], index[second]] = matrix[index[second], index[first]] = mutual
    ports = np.zeros((len(names), 2))
    for column, signs in enumerate((primary, secondary)):
        for name, sign in signs.items():
            if name in index:
                ports[index[name], column] = sign
    return ports.T @ matrix @ ports


# cells

def cell_runs(where):
    deck = lo.render(CELLS_TEMPLATE, where["dir"] / "model_cells.sp", {
        "header": where["header"], "netlist": where["netlist"], "root": lo.ROOT,
        "frequency": f"{CELL_FREQUENCY:.6e}",
    })
    log = lo.run(deck)
    names = [f"pair_y{port}_im" for port in ("11", "12", "21", "22")]
    names += [f"bank_b{band}_c{code}_im" for band in (0, 1) for code in range(32)]
    names += [f"trim_b0_c{code}_im" for code in range(8)]
    return read_log(log, names)


def bit_weights(values, bits, extra=None):
    """Least-squares base and bit weights of values[code], with an optional extra column."""
    codes = sorted(values)
    columns = [np.ones(len(codes))] + [np.array([(code >> bit) & 1 for code in codes], float)
                                       for bit in range(bits)]
    if extra is not None:
        columns.insert(1, np.array([extra(code) for code in codes], float))
    design = np.column_stack(columns)
    target = np.array([values[code] for code in codes])
    weights = np.linalg.lstsq(design, target, rcond=None)[0]
    return weights, float(np.max(np.abs(design @ weights - target)))


def cell_parameters(figures, inductance):
    omega = 2 * np.pi * CELL_FREQUENCY
    pair = {port: figures[f"pair_y{port}_im"] / omega for port in ("11", "12", "21", "22")}
    parameters = {
        "L_PRIMARY": inductance[0, 0], "L_SECONDARY": inductance[1, 1], "L_MUTUAL": inductance[0, 1],
        "C_PRIMARY": pair["11"], "C_SECONDARY": pair["22"], "C_MUTUAL": (pair["12"] + pair["21"]) / 2,
    }
    # bank codes indexed 32 band + code, the band-0 element as the extra column
    bank = {32 * band + code: figures[f"bank_b{band}_c{code}_im"] / omega
            for band in (0, 1) for code in range(32)}
    weights, bank_residual = bit_weights(bank, BANK_BITS, extra=lambda key: key < 32)
    parameters["C_BANK"], parameters["C_BAND0"] = weights[0], weights[1]
    for bit in range(BANK_BITS):
        parameters[f"C_BANK_BIT{bit}"] = weights[2 + bit]
    trim = {code: figures[f"trim_b0_c{code}_im"] / omega for code in range(8)}
    weights, trim_residual = bit_weights(trim, TRIM_BITS)
    parameters["C_TRIM"] = weights[0]
    for bit in range(TRIM_BITS):
        parameters[f"C_TRIM_BIT{bit}"] = weights[1 + bit]
    return parameters, bank_residual, trim_residual


# the model's equation, as lo_model.sv writes it

def bit_sum(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def fundamental(p, band, code, trim):
    c1 = p["C_PRIMARY"] + p["C_TRIM"] + bit_sum(trim, [p[f"C_TRIM_BIT{bit}"] for bit in range(3)])
    c2 = p["C_SECONDARY"] + p["C_BANK"] + bit_sum(code, [p[f"C_BANK_BIT{bit}"] for bit in range(5)])
    c2 += p["C_OFFSET_BAND1"] if band else p["C_BAND0"] + p["C_OFFSET_BAND0"]
    trace = p["L_PRIMARY"] * c1 + p["L_SECONDARY"] * c2 + 2 * p["L_MUTUAL"] * p["C_MUTUAL"]
    determinant = ((p["L_PRIMARY"] * p["L_SECONDARY"] - p["L_MUTUAL"] ** 2)
                   * (c1 * c2 - p["C_MUTUAL"] ** 2))
    root = (trace + np.sqrt(trace ** 2 - 4 * determinant)) / 2
    return 1 / (2 * np.pi * np.sqrt(root))


def band_offset(p, band, code, trim, target, span=500e-15):
    """The secondary capacitance offset that puts the model's fundamental on target (Hz)."""
    low, high = -span, span
    trial = dict(p)
    key = f"C_OFFSET_BAND{band}"
    trial[key] = low
    above = fundamental(trial, band, code, trim) > target
    trial[key] = high
    if above == (fundamental(trial, band, code, trim) > target):
        raise MeasurementError(f"band {band}: no offset within {span * 1e15:.0f} fF meets "
                               f"{target / 1e9:.4g} GHz")
    for _ in range(80):
        trial[key] = (low + high) / 2
        if fundamental(trial, band, code, trim) > target:
            low = trial[key]
        else:
            high = trial[key]
    return (low + high) / 2


# start-up growth

def growth_cases(trims, vdd, folder):
    """Control lines of the growth deck: the loop gain at each band's edge codes, one table each."""
    lines, tables = [], {}
    for band in (0, 1):
        for code in lo.EDGE_CODES:
            for pin, level in lo.pin_levels(band, code, trims[band]).items():
                lines.append(f"alter v{pin} dc = {level * vdd:.4f}")
            tables[band, code] = Path(folder) / f"model_growth_b{band}_c{code}.txt"
            lines += [f"ac lin {GROWTH_SWEEP[2]} {GROWTH_SWEEP[0]:.4e} {GROWTH_SWEEP[1]:.4e}",
                      "let loop = v(sp) - v(sn)", "let loop_re = real(loop)", "let loop_im = imag(loop)",
                      f"wrdata {tables[band, code]} loop_re loop_im", "destroy $curplot"]
    return "\n".join(lines), tables


def growth_runs(where, trims):
    cases, tables = growth_cases(trims, where["vdd"], where["dir"])
    deck = lo.render(GROWTH_TEMPLATE, where["dir"] / "model_growth.sp", {
        "header": where["header"], "netlist": where["netlist"], "root": lo.ROOT,
        "pins": "\n".join(f"v{pin} {pin} 0 0" for pin in lo.pin_levels(0, 0, 0)), "cases": cases,
    })
    lo.run(deck)
    loops = {}
    for key, table in tables.items():
        columns = read_table(table, ["loop_re", "loop_im"])
        loops[key] = (columns["frequency"], columns["loop_re"] + 1j * columns["loop_im"])
    return loops


def growth_rate(frequencies, loop, span=GROWTH_SPAN, label="loop"):
    """Growth rate (1/s) and frequency (Hz) of the closed loop's oscillating pole, from the loop
    gain L(jw) with the loop broken at the gates.

    jw (1/L - 1) is fitted as a quadratic in w about the zero-phase frequency, which is exact for
    one parallel tank, and its root nearest that frequency is the pole.
    """
    frequencies, loop = np.asarray(frequencies, float), np.asarray(loop, complex)
    falling = np.flatnonzero((loop.imag[:-1] > 0) & (loop.imag[1:] <= 0) & (loop.real[1:] > 0))
    if not falling.size:
        raise MeasurementError(f"{label}: the loop phase never falls through zero")
    centre = frequencies[falling[0]]
    inside = np.abs(frequencies / centre - 1) <= span
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"{label}: {np.count_nonzero(inside)} points within {span:.0%} of "
                               f"{centre / 1e9:.4g} GHz, at least 5 needed")
    offset = frequencies[inside] / centre - 1
    target = 2j * np.pi * frequencies[inside] * (1 / loop[inside] - 1)
    roots = np.roots(np.polyfit(offset, target, 2))
    root = roots[np.argmin(np.abs(roots))]
    return -2 * np.pi * centre * root.imag, centre * (1 + root.real)


def start_delays(rates, measured):
    """Enable-to-90% time (s) at every code, t0 + K / rate through the two codes run from enable.

    Growth from the seeded tank noise takes about the same number K of e-folds at every code, and t0
    holds what does not scale with the rate: enable, the header and the buffer. The noise leaves
    each code its own starting amplitude and band 1 code 0 waits on the buffer, so a derived delay
    lay 0.5 ns early to 2.6 ns late of the code's own run from enable at tt, ss_cold and ff_hot.
    """
    if len(measured) != 2:
        raise lo.BenchError(f"{len(measured)} codes from enable, 2 expected")
    slow = [key for key, rate in rates.items() if not rate > 0]
    if slow:
        raise MeasurementError(f"no small-signal growth at {slow}, so the core does not start there")
    (first, first_time), (second, second_time) = measured.items()
    if np.isclose(rates[first], rates[second], rtol=1e-3):
        raise MeasurementError(f"{first} and {second} grow alike, so they fix no slope")
    slope = (first_time - second_time) / (1 / rates[first] - 1 / rates[second])
    base = first_time - slope / rates[first]
    return {key: base + slope / rate for key, rate in rates.items()}


# transistor runs

def centre_point(band, trim):
    """The settled centre code's fundamental, output amplitude and thermal line."""
    where = lo.corner()
    # each band settles in its own folder, because the thermal estimate writes its density deck
    # under one name beside the settle
    folder = where["dir"] / f"band{band}"
    folder.mkdir(exist_ok=True)
    settled = restart.settle(f"model_b{band}_c{lo.CENTRE_CODE}", band, lo.CENTRE_CODE, trim,
                             where["netlist"], folder=folder)
    f0 = settled.frequency()
    columns = settled.columns()
    amplitude = harmonic(columns["time"], columns["v(rf_out)"], f0, HARMONIC, OUTPUT_PERIODS,
                         label=f"band {band} rf_out")

    # a restart can stop on a buffer npn whose internal nodes uic starts at 0 V, as band 0 did
    # from state a at ff_hot, so the second saved state stands in
    try:
        line = thermal.estimate(settled, f0)
    except lo.BenchError as error:
        print(f"band {band} restarted from state b: {error}", file=sys.stderr)
        line = thermal.estimate(settled, f0, state="b")
    return {"f0": f0, "amplitude": amplitude, "thermal": line}


def settled_frequency(time, drains, label):
    """Frequency (Hz) over the last 50 crossings, where the drains must be running and steady."""
    crossings = rising_crossings(time, drains, label)
    if crossings.size < CROSSINGS + 2:
        raise MeasurementError(f"{label}: {crossings.size} rising crossings, {CROSSINGS + 2} needed")
    inside = np.asarray(time) >= crossings[-CROSSINGS - 2]
    lo.steady_swing(np.asarray(time)[inside], np.asarray(drains)[inside], label)
    return frequency(np.asarray(time)[inside], np.asarray(drains)[inside], CROSSINGS, label)


def kicked_point(band, code, trim):
    columns = lo.macro_run(f"model_b{band}_c{code}", band, code, trim, stop=f"{KICK_STOP:.4e}",
                           vectors=(lo.DRAIN,), start="kick")
    return settled_frequency(columns["time"], columns[lo.DRAIN], f"band {band} code {code}")


def enable_point(band, code, trim):
    columns = lo.macro_run(f"model_enable_b{band}_c{code}", band, code, trim, stop=startup.STOP,
                           vectors=(lo.DRAIN, "v(rf_out)"))
    return startup.start_time(columns["time"], columns[lo.DRAIN], columns["v(rf_out)"],
                              f"band {band} code {code} from enable")


# icarus

def icarus_sweep(parameters, trims, folder):
    """Output frequency (Hz) of the model at every band and code, from its own edges."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise lo.BenchError(f"{tool} is not installed")
    fit = folder / "lo_fit.sv"
    lines = [f"// generated by benches/model.py at {lo.corner()['name']}; do not edit", "module lo_fit;"]
    lines += [f"  defparam lo_sweep.model.{name} = {parameters[name]:.9e};" for name in PARAMETER_ORDER]
    lines.append(f"  defparam lo_sweep.model.SEED = {int(os.environ.get('SIGNOFF_SEED') or 1)};")
    fit.write_text("\n".join(lines + ["endmodule", ""]))
    binary = folder / "lo_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SWEEP), str(MODEL), str(fit)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise lo.BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+trim0={trims[0]}", f"+trim1={trims[1]}"],
                         capture_output=True, text=True)
    (folder / "lo_sweep.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise lo.BenchError(f"model sweep failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    found = {(int(band), int(code)): float(value) for band, code, value in
             re.findall(r"^fmodel_b(\d)_c(\d+)_hz = (\S+)$", ran.stdout, re.M)}
    if len(found) != 64:
        raise lo.BenchError(f"model sweep printed {len(found)} frequencies, 64 expected")
    return found


# figures

def largest_error(model, macro):
    """The code and relative error (%) of the model's largest miss against the transistors."""
    if not macro or any(key not in model for key in macro):
        raise MeasurementError("model frequency missing at a simulated code")
    errors = {key: (model[key] / macro[key] - 1) * 100 for key in macro}
    key = max(errors, key=lambda item: abs(errors[item]))
    return key, errors[key], errors


def overlap(frequencies, band0, band1):
    top = max(frequencies[key] for key in band0)
    bottom = min(frequencies[key] for key in band1)
    return (top - bottom) / ((top + bottom) / 2) * 100


def order(frequencies, codes):
    """Codes sorted from highest frequency to lowest."""
    return tuple(sorted(codes, key=lambda code: -frequencies[code]))


def main():
    where = lo.corner()
    folder = where["dir"]
    trims = {band: lo.trim_code(where["name"], band) for band in (0, 1)}

    # cells
    parameters, bank_residual, trim_residual = cell_parameters(cell_runs(where), transformer_inductance())
    lo.report("bank_fit_residual_ff", bank_residual * 1e15)
    lo.report("trim_fit_residual_ff", trim_residual * 1e15)

    # small-signal growth at six codes
    rates = {}
    for (band, code), (frequencies, loop) in growth_runs(where, trims).items():
        rates[band, code], _ = growth_rate(frequencies, loop, label=f"band {band} code {code} loop")
        lo.report(f"growth_b{band}_c{code}_per_ns", rates[band, code] * 1e-9)

    # transistors: centre codes settled, edge codes kicked, the slowest and fastest growing codes
    # from enable, so that every other code's start-up delay lies between theirs
    starting = (min(rates, key=rates.get), max(rates, key=rates.get))
    jobs = [lambda band=band: centre_point(band, trims[band]) for band in (0, 1)]
    jobs += [lambda key=key: enable_point(*key, trims[key[0]]) for key in starting]
    edges = [(band, code) for band in (0, 1) for code in lo.EDGE_CODES if code != lo.CENTRE_CODE]
    jobs += [lambda key=key: kicked_point(*key, trims[key[0]]) for key in edges]
    results = restart.side_by_side(jobs, WORKERS)
    centres = dict(zip((0, 1), results[:2]))
    enabled = dict(zip(starting, results[2:4]))
    fundamentals = dict(zip(edges, results[4:]))
    fundamentals.update({(band, lo.CENTRE_CODE): centres[band]["f0"] for band in (0, 1)})
    macro = {key: HARMONIC * f0 for key, f0 in fundamentals.items()}

    # one offset a band at its centre code
    for band in (0, 1):
        parameters[f"C_OFFSET_BAND{band}"] = band_offset(
            parameters, band, lo.CENTRE_CODE, trims[band], centres[band]["f0"])
        lo.report(f"offset_b{band}_ff", parameters[f"C_OFFSET_BAND{band}"] * 1e15)

    # start-up delays from the growth rates through the two runs from enable
    for (band, code), delay in start_delays(rates, enabled).items():
        parameters[f"START_BAND{band}_CODE{code}"] = delay
        lo.report(f"t90_b{band}_c{code}_ns", delay * 1e9)

    # thermal jitter at the band centres
    for band in (0, 1):
        coefficient = centres[band]["thermal"]["coefficient"]
        f0 = centres[band]["f0"]
        parameters[f"JITTER_BAND{band}"] = coefficient / f0 ** 2
        lo.report(f"thermal_1mhz_b{band}_dbc", at_output(10 * np.log10(coefficient / 1e12)))
        lo.report(f"jitter_b{band}_fs", np.sqrt(coefficient / f0 ** 2 / (HARMONIC * f0)) * 1e15)
    parameters["AMPLITUDE"] = min(centres[band]["amplitude"] for band in (0, 1))
    for name in PARAMETER_ORDER:
        lo.report(f"parameter_{name.lower()}", parameters[name])

    # model against transistors
    model = icarus_sweep(parameters, trims, folder)
    for (band, code), value in sorted(model.items()):
        lo.report(f"fmodel_b{band}_c{code}_ghz", value / 1e9, digits=6)
    worst, error, errors = largest_error(model, macro)
    for (band, code), value in sorted(errors.items()):
        lo.report(f"fmacro_b{band}_c{code}_ghz", macro[band, code] / 1e9, digits=6)
        lo.report(f"freq_error_b{band}_c{code}_pct", value)
    print(f"largest model error at band {worst[0]} code {worst[1]}")
    lo.report("freq_error_pct", abs(error))

    band0 = [(0, code) for code in range(32)]
    band1 = [(1, code) for code in range(32)]
    lo.report("overlap_model_pct", overlap(model, band0, band1))
    lo.report("overlap_macro_pct", overlap(macro, [(0, code) for code in lo.EDGE_CODES],
                                           [(1, code) for code in lo.EDGE_CODES]))
    for band in (0, 1):
        codes = [(band, code) for code in range(32)]
        lo.report(f"monotonic_model_b{band}", int(order(model, codes) == tuple(codes)))
        edges = [(band, code) for code in lo.EDGE_CODES]
        lo.report(f"order_match_b{band}", int(order(model, edges) == order(macro, edges)))


if __name__ == "__main__":
    lo.bench(main)
