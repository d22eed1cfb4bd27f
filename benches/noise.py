"""Phase-noise estimate at each band's centre code: trim check, flicker corner, noise at 1 MHz.

The argument selects a recorded sweep in place of the bench: --trim (the trim search of make trim),
--cm-sweep, --edges[=1|2] (the lowest, centre and highest codes, one or two at once) and --tap=PH
(the trim search and the noise with the tap return set to PH picohenry) and --fcm=PH:T0,T1 (f_cm/f0
at trim codes T0 and T1 of the two bands with that tap return, - to leave a band out).

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: device densities come from .noise, and the transient runs give the
frequency sensitivities and the impulse-sensitivity function they multiply.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo
from pnoise import (MeasurementError, NoCrossingError, NotResolvedError, TrimError, at_output,
                    baseband_noise, corner, density_on, flicker_noise, frequency, interior_minimum,
                    isf, output_phase_noise, phase_shift, power_sum, read_log, read_table,
                    rising_crossings, sensitivity, thermal_noise, trim_search, worst_max)
from pnoise.flicker import RESOLUTION

BOLTZMANN = 1.380649e-23
STEP_V = 10e-3
CROSSINGS = 25
# started by a kick, the centre codes settle in amplitude within about 12 ns of enable at every
# corner; the perturbation windows need no more, because each sensitivity is a difference
SETTLE = 14e-9
# the amplitude, and with it the frequency, settles in about 5 ns after a 10 mV gate step
STEP_SETTLE = 6e-9
# a trim step that toggles every bit (3 to 4) left the swing still moving 10 ns later
TRIM_SETTLE = 15e-9
PHASES = 16
# each shift carries a timing error of fixed size, so the charge is as large as stays linear: 5 fC
# gave a thermal line 5 dB high, 20 fC 0.6 dB and 50 fC (about 2% of the tank charge) 0.1 dB
IMPULSE_CHARGE = 50e-15
IMPULSE_WIDTH = 1e-12
IMPULSE_EDGE = 1e-13
IMPULSE_SPACING = 2.5e-9
SHIFT_SETTLE = 1.2e-9
# each impulse's shift is read against a line fitted before the first one, so the frequency must
# no longer drift there
IMPULSE_START = 18e-9
REFERENCE_CROSSINGS = 50
OFFSETS = np.logspace(3, 8, 501)
# the plan's common-mode resonance, used for a band whose core does not run
FCM_TARGET = 2.1
MAX_STEP = "1p"
TEMPLATE = lo.ROOT / "benches" / "noise_run.sp"
DENSITY_TEMPLATE = lo.ROOT / "benches" / "noise_density.sp"
TANK_TEMPLATE = lo.ROOT / "benches" / "noise_tank.sp"
BIAS_TEMPLATE = lo.ROOT / "benches" / "noise_bias.sp"
# offsets at which each term's share of the non-thermal line is printed
SHARE_OFFSETS = {"100k": 1e5, "1m": 1e6}


def gate_sources(netlist, target):
    """Copy the cells with a slow source in series with each pair side's gates."""
    text = Path(netlist).read_text()
    # the pair is its own subcircuit in the schematic and flattened into core once extracted
    for name in ("pair", "core"):
        start = re.search(rf"^\.subckt {name}\b.*$", text, re.M | re.I)
        if start:
            break
    end = re.search(r"^\.ends\b.*$", text[start.end():], re.M | re.I) if start else None
    if not start or not end:
        raise lo.BenchError(f"{netlist}: no .subckt pair or core to put the gate sources in")
    body = text[start.end():start.end() + end.start()]
    swaps = {"gn": "g1", "gp": "g2"}
    count = 0

    def patch(match):
        nonlocal count
        device, first, gate, second, rest = match.groups()
        if gate.lower() not in swaps or not {first.lower(), second.lower()} & {"dp", "dn"}:
            return match.group(0)
        count += 1
        return f"{device} {first} {swaps[gate.lower()]} {second} {rest}"

    body = re.sub(r"^(x\S+) (\S+) (\S+) (\S+) (\S+ sg13_hv_nmos.*)$", patch, body, flags=re.M | re.I)
    if count == 0:
        raise lo.BenchError(f"{netlist}: no pair devices on dp or dn found")
    body += ("vflicker1 g1 gn dc @offset@ pwl(@flicker1@)\n"
             "vflicker2 g2 gp dc @offset@ pwl(@flicker2@)\n")
    Path(target).write_text(text[:start.end()] + body + text[start.end() + end.start():])
    return count


def steps(schedule, edge=20e-12):
    """PWL points of a piecewise-constant schedule [(start time, value), ...] from 0."""
    level = schedule[0][1] if schedule and schedule[0][0] == 0 else 0.0
    points = [(0.0, level)]
    for start, value in schedule:
        if start == 0:
            continue
        points += [(start, level), (start + edge, value)]
        level = value
    return points


class Schedule:
    """Windows of one perturbation run, each after its own settle time."""

    def __init__(self, period, trim, offset=0.0):
        self.period = period
        self.time = SETTLE
        self.windows = {}
        self.offset = offset
        self.flicker = {1: [(0.0, offset)], 2: [(0.0, offset)]}
        self.trims = [(0.0, trim)]

    def window(self, name, settle):
        start = self.time + settle
        stop = start + (CROSSINGS + 3) * self.period
        self.windows[name] = (start, stop)
        self.time = stop

    def gates(self, name, first, second):
        self.flicker[1].append((self.time, self.offset + first))
        self.flicker[2].append((self.time, self.offset + second))
        self.window(name, STEP_SETTLE)

    def trim(self, code):
        """Gates back to rest and the next trim code, then time to settle."""
        self.flicker[1].append((self.time, self.offset))
        self.flicker[2].append((self.time, self.offset))
        self.trims.append((self.time, code))
        self.time += TRIM_SETTLE


def window_frequency(columns, window, label):
    """Frequency over the window's last crossings, only if the core is running there."""
    time = columns["time"]
    inside = (time > window[0]) & (time < window[1])
    drains = columns[lo.DRAIN][inside]
    lo.steady_swing(time[inside], drains, label)
    return frequency(time[inside], drains, CROSSINGS, label)


# tap return inductance for the tap sweep, placed on the rendered decks only; None keeps the
# product's 30 pH from lo_core
TAP = None


def with_tap(deck):
    """Set the tap return on the deck's one instance of lo_top, lo_core or tap_return."""
    if TAP is None:
        return deck
    text = deck.read_text()
    text, count = re.subn(r"^(x\S+ .* (?:lo_top|lo_core|tap_return))[ \t]*$", rf"\1 ltap={TAP}",
                          text, flags=re.M | re.I)
    if count != 1:
        raise lo.BenchError(f"{deck}: {count} instances to carry the tap return, 1 expected")
    deck.write_text(text)
    return deck


def run_macro(name, band, trim, noise, extra, stop, netlist, folder=None, code=lo.CENTRE_CODE):
    """trim is a code, or a list of (time, code)."""
    where = lo.corner()
    folder = folder or where["dir"]
    table = folder / f"{name}.txt"
    deck = lo.render(TEMPLATE, folder / f"{name}.sp", {
        "band": band, "code": code, "header": where["header"], "netlist": netlist,
        "root": lo.ROOT, "pins": lo.pin_sources(band, code, trim), "noise": lo.pwl(noise),
        "extra": extra, "stop": f"{stop:.6e}", "max_step": MAX_STEP, "table": table,
        "vectors": lo.DRAIN,
    })
    lo.run(with_tap(deck))
    return read_table(table)


def perturbation_run(band, trim, netlist, devices, neighbours=(), offset=0.0, extra="", name=None,
                     folder=None, repeat=False, code=lo.CENTRE_CODE):
    """Settle, two unperturbed windows, both gates together, the gates in opposite directions, and
    the common gate steps again at each neighbouring trim code.

    repeat returns to the run's own code after the neighbours and steps the common gate once more,
    so the sensitivity's repeatability is measured in the same setting as the neighbours'. offset
    moves both gates' bias (V) for the whole run, and extra adds deck lines.
    """
    # windows are sized for the lowest fundamental
    plan = Schedule(1 / 7.2e9, trim, offset)
    plan.window("a", 0.0)
    plan.window("b", 0.0)
    plan.gates("common+", STEP_V, STEP_V)
    plan.gates("common-", -STEP_V, -STEP_V)
    if devices:
        plan.gates("differential+", STEP_V, -STEP_V)
        plan.gates("differential-", -STEP_V, STEP_V)
    for neighbour in neighbours:
        plan.trim(neighbour)
        plan.gates(f"common+ at {neighbour}", STEP_V, STEP_V)
        plan.gates(f"common- at {neighbour}", -STEP_V, -STEP_V)
    if repeat:
        plan.trim(trim)
        plan.gates("common+ again", STEP_V, STEP_V)
        plan.gates("common- again", -STEP_V, -STEP_V)
    name = name or f"noise_b{band}_t{trim}"
    folder = folder or lo.corner()["dir"]
    patched = folder / f"{name}_cells.sp"
    text = Path(netlist).read_text().replace("@offset@", f"{offset:.6f}")
    text = text.replace("@flicker1@", lo.pwl(steps(plan.flicker[1])))
    text = text.replace("@flicker2@", lo.pwl(steps(plan.flicker[2])))
    patched.write_text(text)
    columns = run_macro(name, band, plan.trims, lo.kick(), extra, plan.time, patched, folder, code)
    f = {name: window_frequency(columns, window, f"band {band} trim {trim} {name}")
         for name, window in plan.windows.items()}
    return plan, columns, f


def common_sensitivity(f, label, at=""):
    return sensitivity(f["common+" + at], f["common-" + at], f["a"], f["b"], STEP_V, label=label)


def side_sensitivities(common, f, band, tag=None):
    """Each pair side's sensitivity from the common step (k1 + k2) and the opposite step (k1 - k2).

    A balanced pair leaves the opposite step below the resolution of the unperturbed runs; k1 - k2
    is then taken at that resolution, which can only raise the pair's flicker term.
    """
    try:
        difference = sensitivity(f["differential+"], f["differential-"], f["a"], f["b"], STEP_V,
                                 f"band {band} opposite gates")
        lo.report(f"kdiff_{tag or f'b{band}'}_mhz_per_v", difference / 1e6)
    except NotResolvedError as error:
        print(error, file=sys.stderr)
        difference = RESOLUTION * abs(f["a"] - f["b"]) / (2 * STEP_V)
        lo.report(f"kdiff_bound_{tag or f'b{band}'}_mhz_per_v", difference / 1e6)
    return (common + difference) / 2, (common - difference) / 2


def impulse_points(times, charge=IMPULSE_CHARGE, width=IMPULSE_WIDTH, edge=IMPULSE_EDGE):
    """PWL points of trapezoidal pulses starting at times, each carrying exactly charge."""
    amplitude = charge / (width - edge)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + edge, amplitude), (start + width - edge, amplitude),
                   (start + width, 0.0)]
    return points


def impulse_run(band, trim, netlist, reference, code=lo.CENTRE_CODE, folder=None):
    """Charge impulses across the tank at 16 phases, one after another once each shift settles.

    The phases are placed from the perturbation run's period, and the shifts are read against this
    run's own settled line just before the first impulse.
    """
    period = reference["period"]
    first = reference["crossing"]
    times = []
    for phase in range(PHASES):
        cycle = IMPULSE_START + phase * IMPULSE_SPACING
        times.append(first + np.ceil((cycle - first) / period) * period + phase / PHASES * period)
    extra = f"iimpulse xtop.dn xtop.dp pwl({lo.pwl(impulse_points(times))})"
    folder = folder or lo.corner()["dir"]
    patched = folder / f"noise_b{band}_impulse_cells.sp"
    text = Path(netlist).read_text().replace("@offset@", "0").replace("@flicker1@", "0 0")
    text = text.replace("@flicker2@", "0 0")
    patched.write_text(text)
    stop = times[-1] + IMPULSE_SPACING
    columns = run_macro(f"noise_b{band}_impulse", band, trim, lo.kick(), extra, stop, patched,
                        folder, code)
    window = (IMPULSE_START - (REFERENCE_CROSSINGS + 3) * period, IMPULSE_START)
    return np.array(times), columns, settled_phase(columns, window, REFERENCE_CROSSINGS)


def settled_phase(columns, window, needed=CROSSINGS):
    time = columns["time"]
    crossings = rising_crossings(time, columns[lo.DRAIN])
    inside = crossings[(crossings > window[0]) & (crossings < window[1])]
    if inside.size < needed:
        raise MeasurementError(f"{inside.size} crossings in the reference window, {needed} needed")
    index = np.arange(inside.size)
    period, start = np.polyfit(index, inside, 1)
    return {"period": period, "crossing": start, "line": (start, period)}


def impulse_shifts(times, columns, line):
    """Settled phase shift (rad) that each impulse adds, against the unperturbed line."""
    start, period = line
    crossings = rising_crossings(columns["time"], columns[lo.DRAIN])
    shifts, previous = [], 0.0
    for index, time in enumerate(times):
        stop = times[index + 1] if index + 1 < len(times) else crossings[-1] + 1e-15
        inside = crossings[(crossings > time + SHIFT_SETTLE) & (crossings < stop)]
        first = np.ceil((inside[0] - start) / period - 0.5) if inside.size else 0
        reference = start + (first + np.arange(inside.size)) * period
        total = phase_shift(inside, reference, 1 / period, count=min(10, inside.size),
                            label=f"impulse {index}")
        shifts.append(total - previous)
        previous = total
    return np.array(shifts)


def densities(band_bias, folder=None):
    """Drain thermal noise of each pair side at 16 phases, and gate-referred flicker at rest."""
    where = lo.corner()
    folder = folder or where["dir"]
    lines = []
    for index, (drain, gate) in enumerate(band_bias):
        lines.append(f"alter vdrain dc = {drain:.6f}")
        lines.append(f"alter vgate dc = {gate:.6f}")
        lines.append("noise v(out) vgate lin 1 1e9 1e9")
        lines.append("let thermal = onoise_spectrum")
        lines.append(f'echo "thermal{index} = $&thermal"')
    sweep = "\n".join(lines)
    deck = lo.render(DENSITY_TEMPLATE, folder / "noise_density.sp", {
        "header": where["header"], "netlist": where["netlist"], "sweep": sweep,
    })
    log = lo.run(deck)
    names = [f"thermal{index}" for index in range(len(band_bias))] + ["flicker_1k", "flicker_10k", "white_gate"]
    values = read_log(log, names)
    thermal = np.array([values[f"thermal{index}"] ** 2 for index in range(len(band_bias))])
    low, high, white = values["flicker_1k"] ** 2, values["flicker_10k"] ** 2, values["white_gate"] ** 2
    if not low > high > white:
        raise MeasurementError(f"gate noise {low:.3g} at 1 kHz, {high:.3g} at 10 kHz, {white:.3g} white: no 1/f slope")
    exponent = np.log10((low - white) / (high - white))
    return thermal, (low - white) * 1e3 ** exponent, exponent


def tank_density(band, trim, temp, f0, code=lo.CENTRE_CODE, folder=None):
    where = lo.corner()
    deck = lo.render(TANK_TEMPLATE, (folder or where["dir"]) / f"noise_tank_b{band}.sp", {
        "header": where["header"], "netlist": where["netlist"], "root": lo.ROOT,
        "pins": lo.pin_sources(band, code, trim), "f0": f"{f0:.6e}",
    })
    conductance = read_log(lo.run(with_tap(deck)), "tank_g")["tank_g"]
    if conductance <= 0:
        raise MeasurementError(f"tank conductance {conductance} S is not positive")
    return 4 * BOLTZMANN * (temp + 273.15) * conductance


def bias_density(folder=None):
    """Noise density at the gate-bias node sct (V^2/Hz) on OFFSETS, from .noise of the bias network."""
    where = lo.corner()
    folder = folder or where["dir"]
    table = folder / "noise_bias.txt"
    deck = lo.render(BIAS_TEMPLATE, folder / "noise_bias.sp", {
        "header": where["header"], "netlist": where["netlist"], "table": table,
    })
    lo.run(deck)
    columns = read_table(table)
    return density_on(OFFSETS, columns["frequency"], columns["onoise_spectrum"] ** 2, "sct noise")


def search(band, netlist, folder=None):
    """The trim search of make trim: the chosen code, and whether a sign change bracketed it.

    Every code is settled and measured in one run, because a run for each code the search asks for
    would repeat the settle each time; the search then reads the codes it asks for. Where codes 0
    and 7 have one sign, a parabola fitted to the magnitude over all eight codes may still place an
    interior minimum; otherwise the nearer end is returned marked as unbracketed, so that the table
    says so and the common-mode bench can show whether the resonance is misplaced there.
    """
    others = [code for code in range(8) if code != 0]
    f = perturbation_run(band, 0, netlist, devices=False, neighbours=others, folder=folder)[2]
    values = {}

    def evaluate(code):
        at = "" if code == 0 else f" at {code}"
        values[code] = common_sensitivity(f, f"band {band} trim {code}", at=at)
        return values[code]

    try:
        chosen, bracketed = trim_search(evaluate)[0], 1
    except TrimError as error:
        print(f"band {band}: {error}", file=sys.stderr)
        chosen, bracketed = error.nearer, 0
        for code in range(8):
            if code not in values:
                evaluate(code)
        spread = abs(f["a"] - f["b"]) / (2 * STEP_V)
        try:
            chosen, bracketed = interior_minimum(values, spread), 2
        except TrimError as fit:
            print(f"band {band}: {fit}", file=sys.stderr)
    for code, value in sorted(values.items()):
        lo.report(f"trim_sensitivity_b{band}_t{code}_mhz_per_v", value / 1e6)
    lo.report(f"trim_search_b{band}", chosen)
    lo.report(f"trim_bracketed_b{band}", int(bracketed))
    return chosen


def search_or_fcm(band, netlist, folder=None):
    """The search's code; where the core does not run, the code whose f_cm is nearest 2.1 f0."""
    try:
        return search(band, netlist, folder)
    except MeasurementError as error:
        print(f"band {band}: no search, the core does not run: {error}", file=sys.stderr)
    ratios = {code: fcm_ratio(band, code, folder=folder) for code in range(8)}
    chosen = min(ratios, key=lambda code: abs(ratios[code] - FCM_TARGET))
    lo.report(f"trim_search_b{band}", chosen)
    lo.report(f"trim_bracketed_b{band}", -1)
    return chosen


# a neighbour counts as better only by more than this many times the sensitivity's own spread
RANK_SPREADS = 3


def trim_check(band, table_trim, f):
    """The table's code must not lose to a neighbour on common-gate sensitivity by more than the
    measurement resolves, or the table is stale.

    The resolution is three times the larger of the unperturbed windows' spread and the change of
    the table code's own sensitivity between its first reading and a second one taken after the
    neighbours, because a trim step leaves the sensitivity scattered by more than the windows show.
    """
    at_table = common_sensitivity(f, f"band {band} trim {table_trim}")
    again = common_sensitivity(f, f"band {band} trim {table_trim} again", at=" again")
    lo.report(f"trim_repeat_b{band}_mhz_per_v", again / 1e6)
    resolution = RANK_SPREADS * max(abs(f["a"] - f["b"]) / (2 * STEP_V), abs(again - at_table))
    lo.report(f"trim_sensitivity_b{band}_t{table_trim}_mhz_per_v", at_table / 1e6)
    lo.report(f"trim_resolution_b{band}_mhz_per_v", resolution / 1e6)
    for code in neighbours(table_trim):
        value = common_sensitivity(f, f"band {band} trim {code}", at=f" at {code}")
        lo.report(f"trim_sensitivity_b{band}_t{code}_mhz_per_v", value / 1e6)
        if abs(value) < abs(at_table) - resolution:
            raise lo.BenchError(f"band {band}: trim {code} has a smaller common-gate sensitivity "
                                f"({value / 1e6:.4g} MHz/V) than the table's {table_trim} "
                                f"({at_table / 1e6:.4g} MHz/V)")


def neighbours(code):
    return [other for other in (code - 1, code + 1) if 0 <= other <= 7]


def mismatch_sample():
    return bool(lo.os.environ.get("SIGNOFF_SEED"))


def band_noise(band, where, netlist, code=lo.CENTRE_CODE, trim=None, tag=None, folder=None,
               checked=None):
    """Noise figures at one code; by default the centre code with the table's trim code.

    tag names the printed figures (b0 by default) and checked lists the neighbouring trim codes
    to rank the trim against, None for the table code's own neighbours on a nominal run.
    """
    temp = where["temp"]
    trim = lo.trim_code(where["name"], band) if trim is None else trim
    tag = tag or f"b{band}"
    folder = folder or where["dir"]
    # a mismatch sample keeps the table's typical code, as the macro does, so only the nominal
    # runs check the table against its neighbours
    if checked is None:
        checked = () if mismatch_sample() else neighbours(trim)
    schedule, columns, f = perturbation_run(band, trim, netlist, True, checked, repeat=bool(checked),
                                            folder=folder, code=code)
    common = common_sensitivity(f, f"band {band} common gate")
    k1, k2 = side_sensitivities(common, f, band, tag)
    lo.report(f"k1_{tag}_mhz_per_v", k1 / 1e6)
    lo.report(f"k2_{tag}_mhz_per_v", k2 / 1e6)

    reference = settled_phase(columns, schedule.windows["a"])
    f0 = 1 / reference["period"]
    times, impulses, own = impulse_run(band, trim, netlist, reference, code, folder)
    shifts = impulse_shifts(times, impulses, own["line"])
    sensitivity_isf = isf(shifts, IMPULSE_CHARGE)

    thermal_side, flicker_1hz, exponent = densities(phase_bias(columns, reference), folder)
    opposite = np.roll(thermal_side, PHASES // 2)
    tank = tank_density(band, trim, temp, f0, code, folder)
    # a drain current to ground is half a differential current, so its density counts a quarter
    thermal = thermal_noise(sensitivity_isf, [thermal_side, opposite, tank], [0.25, 0.25, 1.0], OFFSETS)
    pair = flicker_noise([k1, k2], [flicker_1hz, flicker_1hz], OFFSETS, exponent)
    # the bias noise at sct reaches both gates together, so it counts through the common-gate
    # sensitivity with its whole filtered density
    lo.report(f"kcg_{tag}_mhz_per_v", common / 1e6)
    gate_bias = baseband_noise(common, bias_density(folder), OFFSETS)
    nonthermal = power_sum(pair, gate_bias)
    for name, offset in SHARE_OFFSETS.items():
        index = np.argmin(np.abs(OFFSETS - offset))
        for term, level in (("pair", pair), ("sct", gate_bias)):
            lo.report(f"share_{term}_{tag}_{name}", 10 ** ((level[index] - nonthermal[index]) / 10))
    at_1mhz = np.argmin(np.abs(OFFSETS - 1e6))
    noise_1mhz = output_phase_noise(thermal[at_1mhz], nonthermal[at_1mhz])
    lo.report(f"f0_{tag}_ghz", f0 / 1e9)
    lo.report(f"pn_1mhz_{tag}_dbc", noise_1mhz)
    lo.report(f"excess_{tag}_1m_db", nonthermal[at_1mhz] - thermal[at_1mhz])
    lo.report(f"excess_{tag}_100m_db", nonthermal[-1] - thermal[-1])
    # a white baseband term above the tank's thermal noise leaves the lines parallel with no
    # crossing, and then the corner is not printed
    try:
        flicker_corner = corner(OFFSETS, thermal, nonthermal) / 1e3
        lo.report(f"flicker_corner_{tag}_khz", flicker_corner)
    except NoCrossingError as error:
        print(f"band {band}: {error}", file=sys.stderr)
        flicker_corner = None
    if checked:
        trim_check(band, trim, f)
    elif mismatch_sample():
        print(f"band {band}: mismatch sample, trim table not checked against its neighbours",
              file=sys.stderr)
    return flicker_corner, noise_1mhz, (thermal, nonthermal)


# the lines written for a plot, 4 points a decade
CURVE_OFFSETS = np.logspace(3, 8, 21)


def curve_lines(thermal, nonthermal, offsets=CURVE_OFFSETS):
    """Output-referred thermal, non-thermal and total lines (dBc/Hz) at offsets, from OFFSETS."""
    grid = np.log10(OFFSETS)
    at = np.log10(offsets)
    thermal = np.interp(at, grid, thermal)
    nonthermal = np.interp(at, grid, nonthermal)
    return at_output(thermal), at_output(nonthermal), output_phase_noise(thermal, nonthermal)


def write_curves(path, lines, title):
    rows = [f"# {title}", "offset_hz,thermal_dbc,nonthermal_dbc,total_dbc"]
    for offset, *values in zip(CURVE_OFFSETS, *lines):
        rows.append(f"{offset:.4e}," + ",".join(f"{value:.2f}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


def state(tag, what, reason):
    """A line that the table scripts read: a code or band that failed or has no corner."""
    print(f"{tag} {what}: {' '.join(str(reason).split())}")
    sys.stdout.flush()


def edge_point(job):
    """Noise figures and lines at one code of the edge run, or its failure."""
    band, code, netlist = job
    where = lo.corner()
    tag = f"b{band}_c{code}"
    folder = where["dir"] / f"edge_{tag}"
    folder.mkdir(exist_ok=True)

    def measure():
        flicker_corner, _, lines = band_noise(band, where, netlist, code=code,
                                              trim=lo.trim_code(where["name"], band), tag=tag,
                                              folder=folder, checked=())
        write_curves(where["dir"] / f"curves_{tag}.csv", curve_lines(*lines),
                     f"phase-noise estimate at the output, {where['name']} band {band} code {code}, "
                     "written by benches/noise.py --edges")
        return flicker_corner

    return recorded_point(tag, measure)


def recorded_point(tag, measure):
    """Run one point of a recorded sweep; a failure or a missing corner is stated, never dropped."""
    try:
        flicker_corner = measure()
    except Exception as error:
        state(tag, "failed", error)
        return False
    if flicker_corner is None:
        state(tag, "no crossing", "the non-thermal line does not meet the thermal one between "
              "1 kHz and 100 MHz")
    return True


def edges(netlist, workers):
    """Noise at the lowest, centre and highest code of each band with the table's trim code.

    The table holds one trim code a band, tuned at the centre, so no edge code is checked
    against its neighbouring trim codes.
    """
    print("edge codes: trim table not checked against its neighbours")
    jobs = [(band, code, netlist) for band in (0, 1) for code in lo.EDGE_CODES]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(edge_point, jobs))
    failed = [f"b{band}_c{code}" for (band, code, _), ok in zip(jobs, done) if not ok]
    if failed:
        raise lo.BenchError(f"{len(failed)} of {len(jobs)} edge codes failed: {', '.join(failed)}")


def tap_band(band, netlist):
    """Trim search with the swept tap return, then noise at the centre code with the chosen trim."""
    folder = lo.corner()["dir"] / f"tap_b{band}"
    folder.mkdir(exist_ok=True)

    def measure():
        chosen = search_or_fcm(band, netlist, folder)
        return band_noise(band, lo.corner(), netlist, trim=chosen, folder=folder, checked=())[0]

    return recorded_point(f"b{band}", measure)


def tap_sweep(netlist, tap):
    global TAP
    TAP = tap
    print(f"tap return {tap}; the searched trim code is not checked against its neighbours again")
    with ThreadPoolExecutor(2) as pool:
        done = list(pool.map(lambda band: tap_band(band, netlist), (0, 1)))
    if not all(done):
        raise lo.BenchError(f"tap return {tap}: band {done.index(False)} failed")


def tap_fcm(tap, trims):
    """f_cm/f0 of each band at its trim code (None to leave the band out) with the tap return."""
    global TAP
    TAP = tap
    failed = []
    for band, trim in enumerate(trims):
        if trim is None:
            continue
        try:
            lo.report(f"fcm_ratio_b{band}", fcm_ratio(band, trim))
        except Exception as error:
            state(f"b{band}", "failed", error)
            failed.append(band)
    if failed:
        raise lo.BenchError(f"tap return {tap}: no f_cm/f0 in band {failed}")


def phase_bias(columns, reference):
    """Drain and gate voltage of pair side 1 at 16 phases of one settled period."""
    start, period = reference["line"]
    moments = start + 10 * period + np.arange(PHASES) / PHASES * period
    time = columns["time"]
    drain = np.interp(moments, time, columns["v(xtop.dp)"])
    gate = np.interp(moments, time, columns["v(xtop.xcore.gn)"])
    return list(zip(drain, gate))


# common-mode window of trim_fcm.sp (points, start, stop); a long tap return pulls the resonance
# below 12 GHz, so the tap sweep widens the window on its rendered decks
CM_WINDOW = "ac lin 1601 12e9 26e9"
TAP_CM_WINDOW = "ac lin 2629 3e9 26e9"


def fcm_ratio(band, trim, netlist=None, extra="", name=None, folder=None):
    where = lo.corner()
    folder = folder or where["dir"]
    deck = lo.render(lo.ROOT / "benches" / "trim_fcm.sp", folder / f"{name or f'trim_fcm_b{band}'}.sp", {
        "band": band, "trim": trim, "header": where["header"], "netlist": netlist or where["netlist"],
        "root": lo.ROOT, "pins": lo.pin_sources(band, lo.CENTRE_CODE, trim), "extra": extra,
    })
    text = deck.read_text()
    if text.count(CM_WINDOW) != 1:
        raise lo.BenchError(f"{deck}: no '{CM_WINDOW}' line")
    window = CM_WINDOW if TAP is None else TAP_CM_WINDOW
    deck.write_text(text.replace(CM_WINDOW, window))
    values = read_log(lo.run(with_tap(deck)), ["fcm_ratio", "fcm_hz"])
    points, start, stop = (float(word) for word in window.split()[2:])
    step = (stop - start) / (points - 1)
    if not start + step < values["fcm_hz"] < stop - step:
        raise MeasurementError(f"band {band} trim {trim}: f_cm at {values['fcm_hz'] / 1e9:.4g} GHz is "
                               f"an end of the {start / 1e9:g} to {stop / 1e9:g} GHz sweep, so the "
                               "common-mode resonance lies outside it")
    return values["fcm_ratio"]


# common-mode sweep: capacitance added to each drain (F, negative to take some away) and gate bias
# offsets (V), both beyond what the trim reaches
CM_DELTAS = (-400e-15, -200e-15, 0.0, 300e-15, 600e-15)
CM_OFFSETS = (0.0, 0.06)


def cm_point(job):
    """f_cm/f0 and the common-gate sensitivity at one added capacitance and gate offset."""
    band, trim, netlist, (index, offset), (step, delta) = job
    name = f"cm_b{band}_o{index}_d{step}"
    folder = lo.corner()["dir"] / name
    folder.mkdir(exist_ok=True)
    patched = folder / "cells.sp"
    patched.write_text(Path(netlist).read_text().replace("@offset@", f"{offset:.6f}")
                       .replace("@flicker1@", "0 0").replace("@flicker2@", "0 0"))
    caps = "cfixedp {p} 0 {c:.4e}\ncfixedn {n} 0 {c:.4e}"
    label = f"band {band} offset {offset * 1e3:.0f} mV added {delta * 1e15:.0f} fF"
    ratio = fcm_ratio(band, trim, patched, caps.format(p="dp", n="dn", c=delta), name, folder)
    try:
        f = perturbation_run(band, trim, netlist, False, offset=offset, name=name, folder=folder,
                             extra=caps.format(p="xtop.dp", n="xtop.dn", c=delta))[2]
        return name, ratio, f["a"], common_sensitivity(f, label)
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return name, ratio, None, None


def cm_sweep(netlist):
    where = lo.corner()
    jobs = [(band, lo.trim_code(where["name"], band), netlist, offset, delta)
            for band in (0, 1) for offset in enumerate(CM_OFFSETS) for delta in enumerate(CM_DELTAS)]
    with ThreadPoolExecutor(4) as pool:
        for name, ratio, f0, common in pool.map(cm_point, jobs):
            lo.report(f"{name}_fcm_ratio", ratio)
            if common is not None:
                lo.report(f"{name}_f0_ghz", f0 / 1e9)
                lo.report(f"{name}_kcg_mhz_per_v", common / 1e6)


def main():
    where = lo.corner()
    netlist = where["dir"] / "noise_cells.sp"
    gate_sources(where["netlist"], netlist)
    if sys.argv[1:] == ["--cm-sweep"]:
        cm_sweep(netlist)
        return
    mode = sys.argv[1:]
    if len(mode) == 1 and re.fullmatch(r"--edges(=[12])?", mode[0]):
        edges(netlist, int(mode[0].partition("=")[2] or 2))
        return
    if len(mode) == 1 and re.fullmatch(r"--tap=\d+", mode[0]):
        tap_sweep(netlist, mode[0].partition("=")[2] + "p")
        return
    found = re.fullmatch(r"--fcm=(\d+):([0-7-]),([0-7-])", mode[0]) if len(mode) == 1 else None
    if found:
        tap_fcm(found[1] + "p", [None if code == "-" else int(code) for code in found.groups()[1:]])
        return
    if sys.argv[1:] == ["--trim"]:
        with ThreadPoolExecutor(2) as pool:
            chosen = list(pool.map(lambda band: search_or_fcm(band, netlist), (0, 1)))
        for band in (0, 1):
            lo.report(f"fcm_ratio_b{band}", fcm_ratio(band, chosen[band]))
        return
    corners, noise = {}, {}
    for band in (0, 1):
        corners[band], noise[band], _ = band_noise(band, where, netlist)
    lo.report("pn_1mhz_dbc", worst_max(noise, "phase noise")[1])
    missing = [band for band, value in corners.items() if value is None]
    found = {band: value for band, value in corners.items() if value is not None}
    lo.report_worst("flicker_corner_khz", found, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
