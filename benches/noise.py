"""Phase-noise estimate at each band's centre code with the trim table's code.

Each band's core is settled once, and every short run restarts from its saved state: two
unperturbed runs from states a few periods apart, the pair's gates stepped together and in
opposite directions by +10 and -10 mV, the drain feed stepped the same way, and the impulse run of
the thermal estimate. vref moves the frequency only through slow filters, so its sensitivity comes
from a second settle with vref 10 mV higher. At the typical corner the table's trim code is
compared with its neighbours against the scatter of its own sensitivity between the two states.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: device densities come from .noise, and the transient runs give the
frequency sensitivities and the impulse-sensitivity function they multiply.

An argument selects a recorded sweep instead (benches/noise_sweeps.py).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import lo, restart, thermal
from pnoise import (MeasurementError, NoCrossingError, NotResolvedError, at_output,
                    baseband_noise, corner, density_on, flicker_noise, frequency, output_phase_noise,
                    power_sum, read_table, sensitivity, worst_max)
from pnoise.flicker import RESOLUTION

STEP_V = 10e-3
CROSSINGS = 50
# after a 10 mV gate step the sensitivity fitted from 2 ns on was within 0.07% of the one fitted
# from 6 ns on (tt, band 0)
STEP_SETTLE = 2e-9
WINDOW_START = restart.STEP_TIME + STEP_SETTLE
OFFSETS = np.logspace(3, 8, 501)
SHARE_OFFSETS = {"100khz": 1e5, "1mhz": 1e6}
BIAS_TEMPLATE = lo.ROOT / "benches" / "noise_bias.sp"
STEP_TEMPLATE = lo.ROOT / "benches" / "noise_step.sp"
# maximum steps tried on lossless tanks, and what each must meet: 1% on a sensitivity is 0.09 dB of
# phase noise, and the third harmonic's resonance must stay within 1% for the class-F23 waveform
STEP_CANDIDATES = ("0.5p", "1p", "1.5p", "2p")
STEP_TOLERANCE = {"k_f0": 1e-2, "f_h3": 1e-2}
STEP_TANKS = {"f0": 8.5e9, "h3": 25.5e9}
STEP_INDUCTANCE = 100e-12
STEP_CAPACITANCE = 1e-3
# a neighbouring trim code counts as better only by more than this many times the scatter
RANK_SPREADS = 3
# the comparison settles both neighbours again, about 80 ns a band, so it runs at the typical corner
# only, where the trim table's codes come from the same f_cm/f0 rule as at the other corners
TRIM_CHECK_CORNERS = ("tt",)
WORKERS = 3

PERTURBATIONS = {
    "common+": {"g1": STEP_V, "g2": STEP_V},
    "common-": {"g1": -STEP_V, "g2": -STEP_V},
    "differential+": {"g1": STEP_V, "g2": -STEP_V},
    "differential-": {"g1": -STEP_V, "g2": STEP_V},
    "drain+": {"drain": STEP_V},
    "drain-": {"drain": -STEP_V},
}


def run_length(f0):
    """Restart length (s): the step, its settling and CROSSINGS + 3 periods."""
    return WINDOW_START + (CROSSINGS + 3) / f0


def window_frequency(columns, label):
    """Frequency over the window after the step, only if the core is running steadily there."""
    time = columns["time"]
    inside = time >= WINDOW_START
    lo.steady_swing(time[inside], columns[lo.DRAIN][inside], label)
    return frequency(time[inside], columns[lo.DRAIN][inside], CROSSINGS, label)


def restarted(settled, f0, name, state="a", step=None):
    """A job: one restart from the settled state and its windowed frequency."""
    def job():
        label = name.replace("+", "p").replace("-", "m").replace(" ", "_")
        columns = restart.restart(settled, state, f"{settled.name}_{label}", run_length(f0), step)
        return window_frequency(columns, f"{settled.name} {name}")
    return job


def frequencies(settled, f0, names, extra_states=()):
    """Frequencies of the unperturbed runs from states a and b, the named perturbations from a,
    and the common-gate pair again from each state in extra_states."""
    jobs = {"a": restarted(settled, f0, "a"), "b": restarted(settled, f0, "b", "b")}
    for name in names:
        jobs[name] = restarted(settled, f0, name, step=PERTURBATIONS[name])
    for state in extra_states:
        for name in ("common+", "common-"):
            jobs[f"{name} {state}"] = restarted(settled, f0, f"{name} {state}", state, PERTURBATIONS[name])
    return dict(zip(jobs, restart.side_by_side(list(jobs.values()), WORKERS)))


def pair_sensitivities(f, tag):
    """K_cg, and each pair side's sensitivity from the common (k1 + k2) and opposite (k1 - k2) steps.

    A balanced pair leaves the opposite step below the resolution of the unperturbed runs; k1 - k2
    is then taken at that resolution, which can only raise the pair's flicker term.
    """
    common = sensitivity(f["common+"], f["common-"], f["a"], f["b"], STEP_V, f"{tag} common gate")
    try:
        difference = sensitivity(f["differential+"], f["differential-"], f["a"], f["b"], STEP_V,
                                 f"{tag} opposite gates")
        lo.report(f"kdiff_{tag}_mhz_per_v", difference / 1e6)
    except NotResolvedError as error:
        print(error, file=sys.stderr)
        difference = RESOLUTION * abs(f["a"] - f["b"]) / (2 * STEP_V)
        lo.report(f"kdiff_bound_{tag}_mhz_per_v", difference / 1e6)
    return common, (common + difference) / 2, (common - difference) / 2


def slow_sensitivity(f_step, f_rest, f, label):
    """Sensitivity (Hz/V) from a settled pair of runs one STEP_V apart; unresolved, the bound.

    A one-sided step of STEP_V is a central difference of half of it about the midpoint.
    """
    try:
        return sensitivity(f_step, f_rest, f["a"], f["b"], STEP_V / 2, label), True
    except NotResolvedError as error:
        print(error, file=sys.stderr)
        return RESOLUTION * abs(f["a"] - f["b"]) / STEP_V, False


def baseband_densities(feed_current, folder, tag):
    """Noise densities (V^2/Hz) on OFFSETS at sct, vref and the drain feed, from .noise."""
    where = lo.corner()
    tables = {name: folder / f"noise_{tag}_{name}.txt" for name in ("sct", "vref", "drain")}
    deck = lo.render(BIAS_TEMPLATE, folder / f"noise_{tag}_bias.sp", {
        "header": where["header"], "netlist": where["netlist"],
        "feed_current": f"{feed_current:.6e}",
        **{f"table_{name}": table for name, table in tables.items()},
    })
    lo.run(deck)
    found = {}
    for name, table in tables.items():
        columns = read_table(table)
        found[name] = density_on(OFFSETS, columns["frequency"], columns["onoise_spectrum"] ** 2,
                                 f"{name} noise")
    return found


def tank_errors(columns):
    """Relative errors of the frequency and of df/dC of each lossless tank against the closed form."""
    errors = {}
    for name, target in STEP_TANKS.items():
        fitted = {sign: frequency(columns["time"], columns[f"v({name}{sign})"], CROSSINGS, f"{name} tank")
                  for sign in "npm"}
        capacitance = 1 / ((2 * np.pi * target) ** 2 * STEP_INDUCTANCE)
        slope = (fitted["p"] - fitted["m"]) / (2 * STEP_CAPACITANCE * capacitance)
        errors[f"f_{name}"] = fitted["n"] / target - 1
        errors[f"k_{name}"] = slope / (-target / (2 * capacitance)) - 1
    return errors


def step_check(folder):
    """The largest candidate maximum step that meets STEP_TOLERANCE on the lossless tanks, which
    must be the one the restarts run at."""
    passing = []
    for step in STEP_CANDIDATES:
        table = folder / f"noise_step_{step}.txt"
        deck = lo.render(STEP_TEMPLATE, folder / f"noise_step_{step}.sp", {"max_step": step, "table": table})
        lo.run(deck)
        errors = tank_errors(read_table(table))
        label = step.replace(".", "p")[:-1] if "." in step else step[:-1]
        for name, value in errors.items():
            lo.report(f"step_{label}ps_{name}_error_pct", value * 100)
        if all(abs(errors[name]) <= limit for name, limit in STEP_TOLERANCE.items()):
            passing.append(step)
    chosen = max(passing, key=lambda step: float(step[:-1]), default=None)
    if chosen != restart.MAX_STEP:
        raise lo.BenchError(f"the maximum-step check chose {chosen}, the restarts run at {restart.MAX_STEP}")
    lo.report("max_step_ps", float(chosen[:-1]))


def neighbours(code):
    return [other for other in (code - 1, code + 1) if 0 <= other <= 7]


def mismatch_sample():
    return bool(os.environ.get("SIGNOFF_SEED"))


def trim_comparison(band, trim, cells, folder, f, common, tag):
    """The table's code against its neighbours on |K_cg|, scaled by the scatter of the table code's
    own K_cg between states a and b; a neighbour better by RANK_SPREADS scatters is reported."""
    again = sensitivity(f["common+ b"], f["common- b"], f["a"], f["b"], STEP_V, f"{tag} common gate from b")
    scatter = abs(again - common)
    lo.report(f"kcg_b_state_{tag}_mhz_per_v", again / 1e6)
    lo.report(f"trim_scatter_{tag}_mhz_per_v", scatter / 1e6)
    for code in neighbours(trim):
        try:
            settled = restart.settle(f"noise_{tag}_t{code}", band, lo.CENTRE_CODE, code, cells, folder)
            f0 = settled.frequency()
            jobs = [restarted(settled, f0, name, step=PERTURBATIONS[name]) for name in ("common+", "common-")]
            plus, minus = restart.side_by_side(jobs, 2)
            value = sensitivity(plus, minus, f["a"], f["b"], STEP_V, f"{tag} trim {code}")
        except MeasurementError as error:
            print(f"{tag} trim {code}: {error}", file=sys.stderr)
            continue
        lo.report(f"kcg_{tag}_t{code}_mhz_per_v", value / 1e6)
        margin = (abs(value) - abs(common)) / max(scatter, 1e-9)
        lo.report(f"trim_margin_{tag}_t{code}", margin)
        if margin < -RANK_SPREADS:
            print(f"{tag}: trim {code} has a smaller common-gate sensitivity ({value / 1e6:.4g} MHz/V) "
                  f"than the table's {trim} ({common / 1e6:.4g} MHz/V) by {-margin:.3g} scatters",
                  file=sys.stderr)


def band_noise(band, cells, folder, code=lo.CENTRE_CODE, trim=None, tag=None, checked=None, tap=None):
    """Noise figures at one code, by default the centre code with the table's trim code.

    checked runs the trim comparison (None: at TRIM_CHECK_CORNERS, not on a mismatch sample). Returns
    the flicker corner
    (Hz, or None without a crossing), the noise at 1 MHz and the two lines (dBc/Hz at the
    fundamental, on OFFSETS).
    """
    where = lo.corner()
    trim = lo.trim_code(where["name"], band) if trim is None else trim
    tag = tag or f"b{band}"
    if checked is None:
        checked = where["name"] in TRIM_CHECK_CORNERS and not mismatch_sample()
    folder = Path(folder)

    # settles
    settles = restart.side_by_side([
        lambda: restart.settle(f"noise_{tag}", band, code, trim, cells, folder, tap=tap),
        lambda: restart.settle(f"noise_{tag}_vref", band, code, trim, cells, folder,
                               base={"vref": STEP_V}, tap=tap),
    ], 2)
    settled, vref_settled = settles
    f0 = settled.frequency()
    f_vref = vref_settled.frequency()
    lo.report(f"f0_{tag}_ghz", f0 / 1e9)

    # restarts
    f = frequencies(settled, f0, PERTURBATIONS, extra_states=("b",) if checked else ())
    lo.report(f"spread_{tag}_khz", abs(f["a"] - f["b"]) / 1e3)
    common, k1, k2 = pair_sensitivities(f, tag)
    drain = sensitivity(f["drain+"], f["drain-"], f["a"], f["b"], STEP_V, f"{tag} drain feed")
    vref, resolved = slow_sensitivity(f_vref, f0, f, f"{tag} vref")
    lo.report(f"kcg_{tag}_mhz_per_v", common / 1e6)
    lo.report(f"k1_{tag}_mhz_per_v", k1 / 1e6)
    lo.report(f"k2_{tag}_mhz_per_v", k2 / 1e6)
    lo.report(f"kdrain_{tag}_mhz_per_v", drain / 1e6)
    lo.report(f"kvref_{tag}_mhz_per_v" if resolved else f"kvref_bound_{tag}_mhz_per_v", vref / 1e6)

    # thermal line
    estimate = thermal.estimate(settled, f0)
    thermal_line = 10 * np.log10(estimate["coefficient"] / OFFSETS ** 2)

    # non-thermal line, every baseband source with its whole density
    feed_current = abs(settled.mean("i(l.xtop.xcore.xfeed.l1)"))
    lo.report(f"feed_current_{tag}_ma", feed_current * 1e3)
    density = baseband_densities(feed_current, folder, tag)
    terms = {
        "pair": flicker_noise([k1, k2], [estimate["flicker_1hz"]] * 2, OFFSETS, estimate["exponent"]),
        "sct": baseband_noise(common, density["sct"], OFFSETS),
        "vref": baseband_noise(vref, density["vref"], OFFSETS),
        "drain": baseband_noise(drain, density["drain"], OFFSETS),
    }
    nonthermal = power_sum(*terms.values())
    for name, offset in SHARE_OFFSETS.items():
        index = int(np.argmin(np.abs(OFFSETS - offset)))
        for term, level in terms.items():
            lo.report(f"share_{term}_{tag}_{name}", 10 ** ((level[index] - nonthermal[index]) / 10))
        lo.report(f"pn_{name}_{tag}_dbc", output_phase_noise(thermal_line[index], nonthermal[index]))
        lo.report(f"thermal_{name}_{tag}_dbc", at_output(thermal_line[index]))
        lo.report(f"nonthermal_{name}_{tag}_dbc", at_output(nonthermal[index]))
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))
    noise_1mhz = output_phase_noise(thermal_line[at_1mhz], nonthermal[at_1mhz])
    # a white baseband term above the tank's thermal noise leaves the lines parallel with no
    # crossing, and then the corner is not printed
    try:
        flicker_corner = corner(OFFSETS, thermal_line, nonthermal)
        lo.report(f"flicker_corner_{tag}_khz", flicker_corner / 1e3)
    except NoCrossingError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        flicker_corner = None

    if checked:
        trim_comparison(band, trim, cells, folder, f, common, tag)
    return flicker_corner, noise_1mhz, (thermal_line, nonthermal)


def main():
    if sys.argv[1:]:
        from benches import noise_sweeps

        noise_sweeps.main(sys.argv[1:])
        return
    where = lo.corner()
    step_check(where["dir"])
    cells = where["dir"] / "noise_cells.sp"
    restart.source_cells(where["netlist"], cells)
    results = restart.side_by_side([lambda band=band: band_noise(band, cells, where["dir"])
                                    for band in (0, 1)], 2)
    noise = {band: result[1] for band, result in enumerate(results)}
    lo.report("pn_1mhz_dbc", worst_max(noise, "phase noise")[1])
    corners = {band: result[0] for band, result in enumerate(results)}
    missing = [band for band, value in corners.items() if value is None]
    found = {band: value / 1e3 for band, value in corners.items() if value is not None}
    lo.report_worst("flicker_corner_khz", found, missing, worst_max)


if __name__ == "__main__":
    lo.bench(main)
