"""Shared steps of the macro's command benches: corner, trim table, deck rendering, ngspice runs."""

import atexit
import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TRIM_TABLE = ROOT / "cal" / "cm_trim.csv"
CENTRE_CODE = 16
EDGE_CODES = (0, CENTRE_CODE, 31)

class BenchError(RuntimeError):
    pass


# simulator time points and cpu seconds of every run, printed when the bench ends
USAGE = {"points": 0}


def print_usage():
    if USAGE["points"]:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"sim_points = {USAGE['points']}")
        print(f"sim_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


atexit.register(print_usage)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def corner():
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "dir": Path(environment("SIGNOFF_DIR")),
    }


def trim_code(corner_name, band, table=TRIM_TABLE):
    if not table.exists():
        raise BenchError(f"{table} is missing; make trim writes it")
    found = []
    with open(table, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    header, body = rows[0], rows[1:]
    try:
        corner_column = header.index("corner")
        band_column = header.index("band")
        code_column = header.index("code")
    except ValueError:
        raise BenchError(f"{table}: header {header} lacks corner, band or code")
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise BenchError(f"{table}: row {number} has {len(row)} fields, {len(header)} expected")
        if row[corner_column] == corner_name and row[band_column] == str(band):
            found.append(row[code_column])
    if len(found) != 1:
        raise BenchError(f"{table}: {len(found)} rows for corner {corner_name} band {band}, 1 expected")
    code = int(found[0])
    if not 0 <= code <= 7:
        raise BenchError(f"{table}: trim code {code} for {corner_name} band {band} is out of range")
    return code


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def pin_levels(band, code, trim):
    """Source values for the static pins, in units of vdd."""
    levels = {"band": band}
    for bit, level in enumerate(bits(code, 5)):
        levels[f"code{bit}"] = level
    for bit, level in enumerate(bits(trim, 3)):
        levels[f"trim{bit}"] = level
    return levels


def schedule(value):
    """A pin group's value as [(time, value), ...], from a plain value or such a list."""
    return [(0.0, value)] if isinstance(value, int) else sorted(value)


def level_at(steps, time):
    return [value for start, value in steps if start <= time][-1]


def pin_sources(band, code, trim, edge=50e-12, high="vdd"):
    """Deck lines that drive every pin through 1 kohm, a high pin at the supply expression high.

    code and trim are each a value, or a list of (time, value) whose later entries step those pins
    with 50 ps edges, for benches that settle at several codes in one run.
    """
    codes, trims = schedule(code), schedule(trim)
    times = sorted({time for time, _ in codes + trims})
    states = [pin_levels(band, level_at(codes, time), level_at(trims, time)) for time in times]
    supply = high if high.isidentifier() else f"({high})"
    lines = []
    for pin, level in states[0].items():
        if all(state[pin] == level for state in states):
            value = f"{{{high}}}" if level else "0"
        else:
            points, now = ["0", f"{{{level}*{supply}}}"], level
            for time, state in zip(times[1:], states[1:]):
                if state[pin] != now:
                    points += [f"{time:.4e}", f"{{{now}*{supply}}}", f"{time + edge:.4e}",
                               f"{{{state[pin]}*{supply}}}"]
                    now = state[pin]
            value = f"pwl({' '.join(points)})"
        lines.append(f"v{pin} {pin}_drv 0 {value}")
        lines.append(f"r{pin} {pin}_drv {pin} 1k")
    return "\n".join(lines)


def render(template, target, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[a-z_0-9]+@", text)))
    if left:
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    Path(target).write_text(text)
    return Path(target)


def run(deck, log=None):
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    USAGE["points"] += sum(int(rows) for rows in re.findall(r"No\. of Data Rows : (\d+)", text))
    if status != 0:
        raise BenchError(f"{log}: ngspice exited with status {status}")
    check_log(log, text)
    return log


def check_log(log, text):
    """Fail on the first line that voids the run, by the same patterns as pnoise.read_log."""
    from pnoise.readers import log_failure

    failure = log_failure(text.splitlines())
    if failure:
        raise BenchError(f"{log}:{failure[0]}: {failure[1]}")


# a window is an oscillation only with this differential drain swing, steady to within 5%
RUNNING_V = 0.05
STEADY = 0.05


def steady_tail(time, drains, span, label):
    """The drains' half swing over the last span (s) of a run, which must be running and steady."""
    time, drains = np.asarray(time), np.asarray(drains)
    tail = time > time[-1] - span
    return steady_swing(time[tail], drains[tail], label)


def steady_swing(time, drains, label):
    """The drains' half swing (V) over a window, which must be running and neither growing nor dying."""
    from pnoise import MeasurementError

    thirds = np.array_split(np.asarray(drains), 3)
    swings = [np.ptp(part) / 2 for part in thirds if part.size]
    if len(swings) < 3 or min(swings) < RUNNING_V:
        raise MeasurementError(f"{label}: drain swing {min(swings or [0]):.3g} V, the core is not running")
    if abs(swings[2] - swings[0]) > STEADY * swings[0]:
        raise MeasurementError(f"{label}: drain swing moves from {swings[0]:.3g} to {swings[2]:.3g} V "
                               "across the window, not settled")
    return float(np.mean(swings))


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr)
    sys.exit(1)


def bench(main):
    """Run a bench's main; any error fails the bench with its message and a non-zero exit."""
    try:
        main()
    except Exception as error:
        fail(error)


def report_worst(name, values, missing, pick):
    """Print the worst of values, or say why not when some codes gave no figure."""
    if missing:
        print(f"no figure at {missing}, so {name} is not printed", file=sys.stderr)
    else:
        report(name, pick(values, name)[1])


# the loop-gain bench's tank noise at tt is 5.4e-22 to 6.0e-22 A^2/Hz; this gaussian current held
# 10 ps a sample, sigma = sqrt(S / (2 * 10 ps)), carries 5.0e-22, sized for the 260 um pair's 4.0e-22
# to 5.7e-22, and is kept, since less seed noise tends to slow the start-up figures
TANK_NOISE_SIGMA = 5e-6
NOISE_STEP = 10e-12
# the noise runs from enable until the core has grown out of it, then stops
NOISE_STOP = 4e-9


def seed_noise(sigma=TANK_NOISE_SIGMA, seed=None):
    """PWL points of a seeded gaussian current held 10 ps a sample from enable, then zero."""
    if seed is None:
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    rng = np.random.default_rng(seed)
    times = np.arange(1e-9, NOISE_STOP, NOISE_STEP)
    values = rng.normal(0.0, sigma, times.size)
    points = [(0.0, 0.0)]
    for time, value in zip(times, values):
        points += [(time, value), (time + NOISE_STEP * 0.99, value)]
    points.append((points[-1][0] + 1e-12, 0.0))
    return points


# a steady-state bench may start the tank from a fixed differential kick instead of noise: a
# half-period pulse of charge once the header and the feed have settled after enable
KICK_TIME = 2e-9
KICK_WIDTH = 60e-12
KICK_CHARGE = 1e-12


def kick(charge=KICK_CHARGE, start=KICK_TIME, width=KICK_WIDTH):
    """PWL points of one rectangular current pulse of the given charge, with 1 ps edges."""
    level = charge / width
    return [(0.0, 0.0), (start, 0.0), (start + 1e-12, level), (start + width - 1e-12, level),
            (start + width, 0.0)]


def pwl(points):
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise BenchError("pwl times do not increase")
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
def starting(start):
    if start == "noise":
        return seed_noise()
    if start == "kick":
        return kick()
    raise BenchError(f"unknown start {start!r}")


TEMPLATE = ROOT / "benches" / "lo_run.sp"
DRAIN = "v(xtop.dp,xtop.dn)"
SAVES = "v(xtop.dp) v(xtop.dn) v(rf_out) i(vdd)"


def macro_run(name, band, code, trim, stop, max_step="1p", supply="vdd",
              vectors=(DRAIN, "v(rf_out)", "i(vdd)"), saves=SAVES, start="noise"):
    """Render and run the whole macro from enable; returns the wrdata table's columns.

    supply is the expression of the supply voltage, which en and every high pin follow. start is
    "noise" (seeded tank noise, for benches that judge start-up) or "kick".
    """
    from pnoise import read_table

    where = corner()
    table = where["dir"] / f"{name}.txt"
    first = code if isinstance(code, int) else code[0][1]
    deck = render(TEMPLATE, where["dir"] / f"{name}.sp", {
        "band": band, "code": first, "trim": trim,
        "header": where["header"], "netlist": where["netlist"], "root": ROOT,
        "supply": f"{{{supply}}}", "pins": pin_sources(band, code, trim, high=supply),
        "noise": pwl(starting(start)),
        "stop": stop, "max_step": max_step, "saves": saves,
        "table": table, "vectors": " ".join(vectors),
    })
    run(deck)
    return read_table(table)
