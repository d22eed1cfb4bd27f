"""Recorded sweeps on the noise bench's steps, chosen by the noise bench's argument.

--trim             f_cm/f0 at every trim code of both bands, and the code nearest 2.1 (make trim)
--cm-sweep         K_cg against f_cm/f0 with capacitance added beyond the trim range (make cm-sweep)
--edges[=N]        noise at the lowest, centre and highest codes, N at once (make noise-edges)
--tap=PH           trim by f_cm/f0 and noise at the centre code with a PH picohenry tap return
--fcm=PH:T0,T1     f_cm/f0 at trim codes T0 and T1 with that tap return, - to leave a band out
--restart-check    a restarted unperturbed run against the uninterrupted one, both bands
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import lo, noise, restart
from pnoise import MeasurementError, frequency, read_log

# the common-mode resonance that the trim table's code is placed nearest to, in units of f0
FCM_TARGET = 2.1
# common-mode window of trim_fcm.sp (points, start, stop); a long tap return pulls the resonance
# below 12 GHz, so the tap sweep widens the window on its rendered decks
CM_WINDOW = "ac lin 1601 12e9 26e9"
TAP_CM_WINDOW = "ac lin 2629 3e9 26e9"
# common-mode sweep: capacitance added to each drain (F, negative to take some away) and gate bias
# offsets (V), both beyond what the trim reaches
CM_DELTAS = (-400e-15, -200e-15, 0.0, 300e-15, 600e-15)
CM_OFFSETS = (0.0, 0.06)
# the lines written for a plot, 4 points a decade
CURVE_OFFSETS = np.logspace(3, 8, 21)


def state(tag, what, reason):
    """A line that the table scripts read: a code or band that failed or has no corner."""
    print(f"{tag} {what}: {' '.join(str(reason).split())}")
    sys.stdout.flush()


def fcm_ratio(band, trim, netlist=None, extra="", name=None, folder=None, tap=None):
    where = lo.corner()
    folder = Path(folder or where["dir"])
    deck = lo.render(lo.ROOT / "benches" / "trim_fcm.sp", folder / f"{name or f'trim_fcm_b{band}_t{trim}'}.sp", {
        "band": band, "trim": trim, "header": where["header"], "netlist": netlist or where["netlist"],
        "root": lo.ROOT, "pins": lo.pin_sources(band, lo.CENTRE_CODE, trim), "extra": extra,
    })
    text = deck.read_text()
    if text.count(CM_WINDOW) != 1:
        raise lo.BenchError(f"{deck}: no '{CM_WINDOW}' line")
    window = CM_WINDOW if tap is None else TAP_CM_WINDOW
    deck.write_text(text.replace(CM_WINDOW, window))
    values = read_log(lo.run(restart.with_tap(deck, tap)), ["fcm_ratio", "fcm_hz"])
    points, start, stop = (float(word) for word in window.split()[2:])
    step = (stop - start) / (points - 1)
    if not start + step < values["fcm_hz"] < stop - step:
        raise MeasurementError(f"band {band} trim {trim}: f_cm at {values['fcm_hz'] / 1e9:.4g} GHz is "
                               f"an end of the {start / 1e9:g} to {stop / 1e9:g} GHz sweep, so the "
                               "common-mode resonance lies outside it")
    return values["fcm_ratio"]


def nearest_trim(band, folder=None, tap=None):
    """The trim code whose f_cm/f0 lies nearest FCM_TARGET, with every code's ratio printed."""
    ratios = {code: fcm_ratio(band, code, folder=folder, tap=tap) for code in range(8)}
    for code, ratio in ratios.items():
        lo.report(f"fcm_ratio_b{band}_t{code}", ratio)
    chosen = min(ratios, key=lambda code: abs(ratios[code] - FCM_TARGET))
    lo.report(f"trim_search_b{band}", chosen)
    lo.report(f"fcm_ratio_b{band}", ratios[chosen])
    return chosen


def trim_table():
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(nearest_trim, (0, 1)))


def curve_lines(thermal, nonthermal, offsets=CURVE_OFFSETS):
    """Output-referred thermal, non-thermal and total lines (dBc/Hz) at offsets, from OFFSETS."""
    from pnoise import at_output, output_phase_noise

    grid = np.log10(noise.OFFSETS)
    at = np.log10(offsets)
    thermal = np.interp(at, grid, thermal)
    nonthermal = np.interp(at, grid, nonthermal)
    return at_output(thermal), at_output(nonthermal), output_phase_noise(thermal, nonthermal)


def write_curves(path, lines, title):
    rows = [f"# {title}", "offset_hz,thermal_dbc,nonthermal_dbc,total_dbc"]
    for offset, *values in zip(CURVE_OFFSETS, *lines):
        rows.append(f"{offset:.4e}," + ",".join(f"{value:.2f}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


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


def edges(cells, workers):
    """Noise at the lowest, centre and highest code of each band with the table's trim code.

    The table holds one trim code a band, placed at the centre code, so no edge code is compared
    with its neighbouring trim codes.
    """
    where = lo.corner()
    print("edge codes: trim table not checked against its neighbours")

    def point(job):
        band, code = job
        tag = f"b{band}_c{code}"
        folder = where["dir"] / f"edge_{tag}"
        folder.mkdir(exist_ok=True)

        def measure():
            flicker_corner, _, lines = noise.band_noise(band, cells, folder, code=code, tag=tag,
                                                        checked=False)
            write_curves(where["dir"] / f"curves_{tag}.csv", curve_lines(*lines),
                         f"phase-noise estimate at the output, {where['name']} band {band} code "
                         f"{code}, written by benches/noise.py --edges")
            return flicker_corner

        return recorded_point(tag, measure)

    jobs = [(band, code) for band in (0, 1) for code in lo.EDGE_CODES]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(point, jobs))
    failed = [f"b{band}_c{code}" for (band, code), ok in zip(jobs, done) if not ok]
    if failed:
        raise lo.BenchError(f"{len(failed)} of {len(jobs)} edge codes failed: {', '.join(failed)}")


def tap_sweep(cells, tap):
    """Trim by f_cm/f0 with the swept tap return, then noise at the centre code with that trim."""
    print(f"tap return {tap}; the chosen trim code is not compared with its neighbours")

    def band(number):
        folder = lo.corner()["dir"] / f"tap_b{number}"
        folder.mkdir(exist_ok=True)

        def measure():
            chosen = nearest_trim(number, folder, tap)
            lo.report(f"trim_bracketed_b{number}", 3)
            return noise.band_noise(number, cells, folder, trim=chosen, checked=False, tap=tap)[0]

        return recorded_point(f"b{number}", measure)

    with ThreadPoolExecutor(2) as pool:
        done = list(pool.map(band, (0, 1)))
    if not all(done):
        raise lo.BenchError(f"tap return {tap}: band {done.index(False)} failed")


def tap_fcm(tap, trims):
    failed = []
    for band, trim in enumerate(trims):
        if trim is None:
            continue
        try:
            lo.report(f"fcm_ratio_b{band}", fcm_ratio(band, trim, tap=tap))
        except Exception as error:
            state(f"b{band}", "failed", error)
            failed.append(band)
    if failed:
        raise lo.BenchError(f"tap return {tap}: no f_cm/f0 in band {failed}")


def cm_point(job):
    """f_cm/f0 and the common-gate sensitivity at one added capacitance and gate offset."""
    band, trim, cells, (index, offset), (step, delta) = job
    name = f"cm_b{band}_o{index}_d{step}"
    folder = lo.corner()["dir"] / name
    folder.mkdir(exist_ok=True)
    caps = "cfixedp {p} 0 {c:.4e}\ncfixedn {n} 0 {c:.4e}"
    label = f"band {band} offset {offset * 1e3:.0f} mV added {delta * 1e15:.0f} fF"
    base = {"g1": offset, "g2": offset}
    ratio = fcm_ratio(band, trim, cells, caps.format(p="dp", n="dn", c=delta) + "\n" +
                      restart.source_params(base), name, folder)
    try:
        settled = restart.settle(name, band, lo.CENTRE_CODE, trim, cells, folder, base=base,
                                 extra=caps.format(p="xtop.dp", n="xtop.dn", c=delta))
        f0 = settled.frequency()
        f = noise.frequencies(settled, f0, ("common+", "common-"))
        common = noise.sensitivity(f["common+"], f["common-"], f["a"], f["b"], noise.STEP_V, label)
        return name, ratio, f0, common
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return name, ratio, None, None


def cm_sweep(cells):
    where = lo.corner()
    jobs = [(band, lo.trim_code(where["name"], band), cells, offset, delta)
            for band in (0, 1) for offset in enumerate(CM_OFFSETS) for delta in enumerate(CM_DELTAS)]
    with ThreadPoolExecutor(2) as pool:
        for name, ratio, f0, common in pool.map(cm_point, jobs):
            lo.report(f"{name}_fcm_ratio", ratio)
            if common is not None:
                lo.report(f"{name}_f0_ghz", f0 / 1e9)
                lo.report(f"{name}_kcg_mhz_per_v", common / 1e6)


def restart_check(cells):
    """Frequency of a restarted unperturbed run against the uninterrupted run over the same span,
    beside the spread of the runs restarted from states a and b, at the centre code of each band."""
    where = lo.corner()

    def band(number):
        trim = lo.trim_code(where["name"], number)
        tag = f"b{number}"
        settled = restart.settle(f"check_{tag}", number, lo.CENTRE_CODE, trim, cells)
        f0 = settled.frequency()
        length = noise.run_length(f0)
        longer = restart.settle(f"check_{tag}_long", number, lo.CENTRE_CODE, trim, cells,
                                stop=settled.states["a"]["time"] + length)
        runs = restart.side_by_side([noise.restarted(settled, f0, "a"),
                                     noise.restarted(settled, f0, "b", "b")], 2)
        columns = longer.columns()
        inside = columns["time"] >= settled.states["a"]["time"] + noise.WINDOW_START
        whole = frequency(columns["time"][inside], columns[lo.DRAIN][inside], noise.CROSSINGS,
                          f"{tag} uninterrupted")
        lo.report(f"restart_{tag}_ghz", runs[0] / 1e9, digits=10)
        lo.report(f"uninterrupted_{tag}_ghz", whole / 1e9, digits=10)
        lo.report(f"restart_error_{tag}_khz", (runs[0] - whole) / 1e3)
        lo.report(f"spread_{tag}_khz", abs(runs[0] - runs[1]) / 1e3)

    restart.side_by_side([lambda: band(0), lambda: band(1)], 2)


def main(arguments):
    where = lo.corner()
    cells = where["dir"] / "noise_cells.sp"
    restart.source_cells(where["netlist"], cells)
    mode = arguments[0] if len(arguments) == 1 else ""
    if mode == "--trim":
        trim_table()
    elif mode == "--cm-sweep":
        cm_sweep(cells)
    elif mode == "--restart-check":
        restart_check(cells)
    elif re.fullmatch(r"--edges(=[1-6])?", mode):
        edges(cells, int(mode.partition("=")[2] or 2))
    elif re.fullmatch(r"--tap=\d+", mode):
        tap_sweep(cells, mode.partition("=")[2] + "p")
    elif re.fullmatch(r"--fcm=(\d+):([0-7-]),([0-7-])", mode):
        found = re.fullmatch(r"--fcm=(\d+):([0-7-]),([0-7-])", mode)
        tap_fcm(found[1] + "p", [None if code == "-" else int(code) for code in found.groups()[1:]])
    else:
        raise lo.BenchError(f"unknown noise bench arguments {arguments}")
