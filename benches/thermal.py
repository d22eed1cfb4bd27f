"""Thermal phase-noise coefficient of a settled core from its impulse-sensitivity function.

The ISF comes from charge impulses across the tank at 16 phases in one run restarted from the
settled state, and the device densities from .noise of a pair side forced to each phase's drain
and gate voltage and of the tank's conductance at f0. ngspice has no periodic noise analysis and
its devices are silent in transient, so the result is an estimate.
"""

import numpy as np

from benches import lo, restart
from pnoise import (MeasurementError, isf, phase_shift, read_log, rising_crossings,
                    thermal_coefficient)

BOLTZMANN = 1.380649e-23
PHASES = 16
# each shift carries a timing error of fixed size, so the charge is as large as stays linear: 5 fC
# gave a thermal line 5 dB high, 20 fC 0.6 dB and 50 fC (about 2% of the tank charge) 0.1 dB
IMPULSE_CHARGE = 50e-15
IMPULSE_WIDTH = 1e-12
# 0.1 ps edges stopped the buffer's npn with timestep too small at ff_hot, band 1 code 16
IMPULSE_EDGE = 2e-13
# impulses 1.6 ns apart read an ISF with an rms 11% under that of impulses 2.5 ns apart from the
# same settled state (tt, band 1), so each impulse is left 2.5 ns to settle
IMPULSE_SPACING = 2.5e-9
SHIFT_SETTLE = 1.2e-9
SHIFT_CROSSINGS = 10
# the line that each shift is read against is fitted after the hold and before the first impulse
REFERENCE_START = restart.HOLD + 0.1e-9
REFERENCE_CROSSINGS = 25
DENSITY_TEMPLATE = lo.ROOT / "benches" / "noise_density.sp"
TANK_TEMPLATE = lo.ROOT / "benches" / "noise_tank.sp"


def impulse_points(times, charge=IMPULSE_CHARGE, width=IMPULSE_WIDTH, edge=IMPULSE_EDGE):
    """PWL points of trapezoidal pulses starting at times, each carrying exactly charge."""
    amplitude = charge / (width - edge)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + edge, amplitude), (start + width - edge, amplitude),
                   (start + width, 0.0)]
    return points


def impulse_times(f0, crossing, earliest):
    """16 impulse times, one a phase after a rising crossing, IMPULSE_SPACING apart from earliest.

    crossing is one rising crossing of the run (s), possibly before it starts.
    """
    period = 1 / f0
    times = []
    for phase in range(PHASES):
        cycle = earliest + phase * IMPULSE_SPACING
        times.append(crossing + np.ceil((cycle - crossing) / period) * period + phase / PHASES * period)
    return np.array(times)


def impulse_run(settled, f0, state="a"):
    """Charge impulses across the tank at 16 phases, restarted from the settled state.

    The phases count from the settle's last rising crossing before the state, which the restart
    follows to well under a picosecond.
    """
    columns = settled.columns()
    crossings = rising_crossings(columns["time"], columns[lo.DRAIN])
    saved = settled.states[state]["time"]
    crossing = crossings[crossings <= saved][-1] - saved
    times = impulse_times(f0, crossing, REFERENCE_START + (REFERENCE_CROSSINGS + 3) / f0)
    extra = f"iimpulse xtop.dn xtop.dp pwl({lo.pwl(impulse_points(times))})"
    run = restart.restart(settled, state, f"{settled.name}_impulse", times[-1] + IMPULSE_SPACING,
                          extra=extra)
    line = reference_line(run, (REFERENCE_START, times[0]))
    return times, run, line


def reference_line(columns, window, needed=REFERENCE_CROSSINGS):
    """Start and period (s) of the crossings fitted within the window."""
    crossings = rising_crossings(columns["time"], columns[lo.DRAIN])
    inside = crossings[(crossings > window[0]) & (crossings < window[1])]
    if inside.size < needed:
        raise MeasurementError(f"{inside.size} crossings in the reference window, {needed} needed")
    period, start = np.polyfit(np.arange(inside.size), inside, 1)
    return start, period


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
        total = phase_shift(inside, reference, 1 / period, count=min(SHIFT_CROSSINGS, inside.size),
                            label=f"impulse {index}")
        shifts.append(total - previous)
        previous = total
    return np.array(shifts)


def phase_bias(settled, f0):
    """Drain and gate voltage of pair side 1 at 16 phases of one settled period."""
    columns = settled.columns()
    time = columns["time"]
    start = settled.window()[0]
    crossings = rising_crossings(time, columns[lo.DRAIN])
    first = crossings[crossings >= start][0]
    moments = first + np.arange(PHASES) / PHASES / f0
    drain = np.interp(moments, time, columns["v(xtop.dp)"])
    gate = np.interp(moments, time, columns["v(xtop.xcore.gn)"])
    return list(zip(drain, gate))


def densities(band_bias, folder, name="noise"):
    """Drain thermal noise of each pair side at 16 phases, and gate-referred flicker at rest.

    name prefixes the deck, so that runs of several bands can share a folder."""
    where = lo.corner()
    lines = []
    for index, (drain, gate) in enumerate(band_bias):
        lines.append(f"alter vdrain dc = {drain:.6f}")
        lines.append(f"alter vgate dc = {gate:.6f}")
        lines.append("noise v(out) vgate lin 1 1e9 1e9")
        lines.append("let thermal = onoise_spectrum")
        lines.append(f'echo "thermal{index} = $&thermal"')
    deck = lo.render(DENSITY_TEMPLATE, folder / f"{name}_density.sp", {
        "header": where["header"], "netlist": where["netlist"], "sweep": "\n".join(lines),
    })
    log = lo.run(deck)
    names = [f"thermal{index}" for index in range(len(band_bias))]
    values = read_log(log, names + ["flicker_1k", "flicker_10k", "white_gate"])
    thermal = np.array([values[name] ** 2 for name in names])
    low, high, white = values["flicker_1k"] ** 2, values["flicker_10k"] ** 2, values["white_gate"] ** 2
    if not low > high > white:
        raise MeasurementError(f"gate noise {low:.3g} at 1 kHz, {high:.3g} at 10 kHz, {white:.3g} "
                               "white: no 1/f slope")
    exponent = np.log10((low - white) / (high - white))
    return thermal, (low - white) * 1e3 ** exponent, exponent


def tank_density(settled, f0):
    """Thermal current density (A^2/Hz) of the tank's conductance at f0, loop broken at the gates."""
    where = lo.corner()
    deck = lo.render(TANK_TEMPLATE, settled.folder / f"{settled.name}_tank.sp", {
        "header": where["header"], "netlist": where["netlist"], "root": lo.ROOT,
        "pins": lo.pin_sources(settled.band, settled.code, settled.trim), "f0": f"{f0:.6e}",
    })
    conductance = read_log(lo.run(restart.with_tap(deck, settled.tap)), "tank_g")["tank_g"]
    if conductance <= 0:
        raise MeasurementError(f"tank conductance {conductance} S is not positive")
    return 4 * BOLTZMANN * (where["temp"] + 273.15) * conductance


def estimate(settled, f0, state="a"):
    """Thermal coefficient A (Hz) of L = A / fm^2, the ISF and the pair's flicker density.

    A drain current to ground is half a differential current, so its density counts a quarter.
    """
    times, columns, line = impulse_run(settled, f0, state)
    values = isf(impulse_shifts(times, columns, line), IMPULSE_CHARGE)
    side, flicker_1hz, exponent = densities(phase_bias(settled, f0), settled.folder, settled.name)
    tank = tank_density(settled, f0)
    coefficient = thermal_coefficient(values, [side, np.roll(side, PHASES // 2), tank],
                                      [0.25, 0.25, 1.0])
    return {"coefficient": coefficient, "isf": values, "flicker_1hz": flicker_1hz,
            "exponent": exponent}
