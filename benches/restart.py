"""Settled macro runs that save their state, and short runs restarted from it.

A settle runs the macro from enable with a kick and writes every vector of its last nanoseconds to
a binary raw file. A restart renders the same circuit with .ic on every circuit node, ic= on every
coil and uic, and holds each node along its saved trajectory through a conductance that falls to
zero over HOLD, because the OSDI devices start a uic run with their charges and internal nodes at
zero and would otherwise knock the bias network off its settled point.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import lo

SETTLE_TEMPLATE = lo.ROOT / "benches" / "settle_run.sp"
RESTART_TEMPLATE = lo.ROOT / "benches" / "restart_run.sp"
COILS = [lo.ROOT / "coils" / "transformer.sp", lo.ROOT / "coils" / "buffer_coils.sp"]
LO_TOP = lo.ROOT / "spice" / "lo_top.sp"
# the nets of the deck's one lo_top instance, xtop, in the order of its ports
TOP_NETS = "en band code0 code1 code2 code3 code4 trim0 trim1 trim2 rf_out vdd 0".split()
MAX_STEP = "1p"

# a kicked centre code settles in amplitude within about 12 ns of enable at every corner
SETTLE = 15e-9
# the settle's frequency is fitted over 50 crossings before the first saved state
CROSSINGS = 50
# states a and b sit a few periods apart at the end of the settle, and each needs HOLD of
# saved trajectory after it
STATE_TIMES = {"a": SETTLE - 0.6e-9, "b": SETTLE - 0.25e-9}
# each state is taken where the buffer npns are furthest from saturation within this span of its
# nominal time, because a restart from a saturated stage-2 npn stopped at its first step with
# timestep too small at every first step tried
STATE_SPAN = 125e-12
# a 60 ps hold left the restarted frequency 19 kHz off the uninterrupted run, 120 ps under 4 kHz
HOLD = 120e-12
HOLD_CONDUCTANCE = 100.0
HOLD_GRID = 1e-12
# the saved window starts this long before state a, so the settle's own frequency fits in it
RAW_SPAN = 7.5e-9

DRAIN = lo.DRAIN
SAVES = ("v(xtop.dp)", "v(xtop.dn)", "v(xtop.xcore.gn)", "v(rf_out)", "i(vdd)",
         "i(l.xtop.xcore.xfeed.l1)")

# each coil subcircuit of lo_core and lo_top, by the instance path of its one instance
COIL_INSTANCES = {"xtop.xcore.xtf": "transformer", "xtop.xcore.xfeed": "feed_coil",
                  "xtop.xcore.xret": "tap_return", "xtop.xtank3": "tank3", "xtop.xbalun": "balun"}

# slow sources that the patched cells carry, each a .param base (from t = 0) and step (after
# STEP_TIME of a restart)
SOURCES = ("g1", "g2", "vref", "drain")
STEP_TIME = HOLD + 30e-12
STEP_EDGE = 20e-12
# a uic run starts the buffer npns' internal nodes at 0 V, and about one restart in fifty stops with
# timestep too small in one of them within its first 100 ps; another first step passed every such
# deck tried, and moved the restarted frequency by 1.1 kHz at most, under the spread of two states
FIRST_STEPS = ("0.05p", "0.5p", "0.2p", "0.02p")


# raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, as a dict of arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise lo.BenchError(f"{path}: file not found") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise lo.BenchError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            variables = header[number + 1:]
            break
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise lo.BenchError(f"{path}: no variable or point count in the header") from None
    if fields.get("flags", "").lower() != "real":
        raise lo.BenchError(f"{path}: flags {fields.get('flags')!r}, a real plot expected")
    names = [line.split()[1] for line in variables[:count] if len(line.split()) >= 3]
    if len(names) != count:
        raise lo.BenchError(f"{path}: {len(names)} variables listed, {count} declared")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise lo.BenchError(f"{path}: {values.size} values, {count} x {points} expected, so the "
                            "file is cut short")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise lo.BenchError(f"{path}: a value is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise lo.BenchError(f"{path}: {names[0]} does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


# cells with the slow sources

def source_cells(netlist, target):
    """Copy the cells with a slow source in series with each pair side's gates, with the gate-bias
    generator's vref output and with the drain feed at pct_sw, each set by .param base_NAME and
    step_NAME."""
    text = Path(netlist).read_text()
    for name in ("pair", "core"):
        start = re.search(rf"^\.subckt {name}\b.*$", text, re.M | re.I)
        if start:
            break
    end = re.search(r"^\.ends\b.*$", text[start.end():], re.M | re.I) if start else None
    if not start or not end:
        raise lo.BenchError(f"{netlist}: no .subckt pair or core to put the slow sources in")
    body = text[start.end():start.end() + end.start()]
    gates = {"gn": "g1", "gp": "g2"}
    count = {"gate": 0, "vref": 0, "drain": 0}

    def pair_device(match):
        device, first, gate, second, rest = match.groups()
        if gate.lower() not in gates or not {first.lower(), second.lower()} & {"dp", "dn"}:
            return match.group(0)
        count["gate"] += 1
        return f"{device} {first} {gates[gate.lower()]} {second} {rest}"

    def bias_output(match):
        count["vref"] += 1
        return re.sub(r"(?<=\s)vref(?=\s)", "vref_bias", match.group(0))

    def feed_device(match):
        count["drain"] += 1
        return re.sub(r"(?<=\s)pct_sw(?=\s|$)", "pct_feed", match.group(0))

    body = re.sub(r"^(x\S+) (\S+) (\S+) (\S+) (\S+ sg13_hv_nmos.*)$", pair_device, body,
                  flags=re.M | re.I)
    body = re.sub(r"^x\S+\s.*\sbias\s*$", bias_output, body, flags=re.M | re.I)
    body = re.sub(r"^[xrcm]\S+\s(.*\s)?pct_sw(\s.*)?$", feed_device, body, flags=re.M | re.I)
    if count["gate"] == 0:
        raise lo.BenchError(f"{netlist}: no pair devices on dp or dn found")
    if count["vref"] != 1 or count["drain"] == 0:
        raise lo.BenchError(f"{netlist}: {count['vref']} gate-bias generators and {count['drain']} "
                            "devices on pct_sw found, one and at least one expected")
    lines = [source_line("vflicker1 g1 gn", "g1"), source_line("vflicker2 g2 gp", "g2"),
             source_line("vvref vref vref_bias", "vref"), source_line("vdrain pct_sw pct_feed", "drain")]
    body += "\n".join(lines) + "\n"
    Path(target).write_text(text[:start.end()] + body + text[start.end() + end.start():])
    return count["gate"]


def source_line(prefix, name):
    base, step = f"base_{name}", f"step_{name}"
    return (f"{prefix} dc {{{base}}} pwl(0 {{{base}}} {{step_time}} {{{base}}} "
            f"{{step_time + {STEP_EDGE:.3e}}} {{{base} + {step}}})")


def source_params(base=None, step=None):
    """.param line of the slow sources: base values from t = 0, steps after STEP_TIME (V)."""
    base, step = base or {}, step or {}
    unknown = (set(base) | set(step)) - set(SOURCES)
    if unknown:
        raise lo.BenchError(f"no slow source {sorted(unknown)}")
    values = [f"base_{name}={base.get(name, 0.0):.6e} step_{name}={step.get(name, 0.0):.6e}"
              for name in SOURCES]
    return f".param step_time={STEP_TIME:.4e} " + " ".join(values)


# settle

@dataclass
class Settled:
    name: str
    band: int
    code: int
    trim: int
    cells: Path
    folder: Path
    vectors: dict
    extra: str = ""
    tap: str = None
    states: dict = field(default_factory=dict)

    def columns(self):
        """The drain and probe vectors as a wrdata table would give them."""
        table = {"time": self.vectors["time"]}
        for name in SAVES:
            table[name] = self.vectors[name]
        table[DRAIN] = self.vectors["v(xtop.dp)"] - self.vectors["v(xtop.dn)"]
        return table

    def window(self):
        """The last CROSSINGS + 2 periods before state a, where the settle's frequency is fitted."""
        from pnoise import rising_crossings

        time = self.vectors["time"]
        crossings = rising_crossings(time, self.columns()[DRAIN], f"{self.name} drains")
        before = crossings[crossings < STATE_TIMES["a"]]
        if before.size < CROSSINGS + 2:
            raise lo.BenchError(f"{self.name}: {before.size} crossings before the first state, "
                                f"{CROSSINGS + 2} needed")
        return before[-CROSSINGS - 2], STATE_TIMES["a"]

    def frequency(self):
        """Frequency (Hz) over the window, where the drains must be running and steady."""
        from pnoise import frequency

        columns = self.columns()
        start, stop = self.window()
        inside = (columns["time"] >= start) & (columns["time"] <= stop)
        lo.steady_swing(columns["time"][inside], columns[DRAIN][inside], f"{self.name} settle")
        return frequency(columns["time"][inside], columns[DRAIN][inside], CROSSINGS,
                         f"{self.name} settle")

    def mean(self, vector):
        columns = self.columns()
        start, stop = self.window()
        inside = (columns["time"] >= start) & (columns["time"] <= stop)
        return float(np.mean(columns[vector][inside]))


def with_tap(deck, tap):
    """Set the tap return on the deck's one instance of lo_top, lo_core or tap_return."""
    if tap is None:
        return deck
    text = deck.read_text()
    text, count = re.subn(r"^(x\S+ .* (?:lo_top|lo_core|tap_return))[ \t]*$", rf"\1 ltap={tap}",
                          text, flags=re.M | re.I)
    if count != 1:
        raise lo.BenchError(f"{deck}: {count} instances to carry the tap return, 1 expected")
    deck.write_text(text)
    return deck


def settle(name, band, code, trim, cells, folder=None, base=None, extra="", tap=None,
           stop=SETTLE):
    """Run the macro from enable and a kick to stop, saving every vector of its last RAW_SPAN.

    cells are the patched cells of source_cells, and base sets their slow sources from t = 0.
    """
    where = lo.corner()
    folder = Path(folder or where["dir"])
    raw = folder / f"{name}.raw"
    deck = lo.render(SETTLE_TEMPLATE, folder / f"{name}.sp", {
        "band": band, "code": code, "trim": trim, "header": where["header"], "netlist": cells,
        "root": lo.ROOT, "pins": lo.pin_sources(band, code, trim), "kick": lo.pwl(lo.kick()),
        "params": source_params(base), "extra": extra, "stop": f"{stop:.6e}",
        "start": f"{stop - RAW_SPAN:.6e}", "max_step": MAX_STEP, "raw": raw,
    })
    lo.run(with_tap(deck, tap))
    settled = Settled(name, band, code, trim, Path(cells), folder, read_raw(raw), extra, tap)
    npns = buffer_npns(cells)
    settled.states = {label: state_at(settled.vectors, quiet_time(settled.vectors, time, npns),
                                      f"{name} state {label}")
                      for label, time in STATE_TIMES.items() if time < stop}
    # the restarts of one settle run side by side, so what they include is written here, once
    for label, saved in settled.states.items():
        (folder / f"{name}_state_{label}.sp").write_text(state_lines(saved))
    coil_copies(folder, name)
    return settled


def quiet_time(vectors, nominal, npns, span=STATE_SPAN):
    """The saved time within span of nominal where the smallest internal collector-emitter voltage
    of the buffer npns is largest; nominal itself without npns."""
    times = vectors["time"]
    window = np.flatnonzero(np.abs(times - nominal) <= span / 2)
    if not npns or not window.size:
        return nominal
    margin = np.full(window.size, np.inf)
    for device, _, emitter in npns:
        collector, emitter = f"v({device}#collci)", f"v({emitter})"
        if collector not in vectors or emitter not in vectors:
            raise lo.BenchError(f"{device}: no {collector} or {emitter} in the saved window")
        margin = np.minimum(margin, vectors[collector][window] - vectors[emitter][window])
    return float(times[window[int(np.argmax(margin))]])


def state_at(vectors, time, label):
    """Node voltages and coil currents at the saved point nearest time, and each node's
    trajectory over the following HOLD."""
    times = vectors["time"]
    index = int(np.argmin(np.abs(times - time)))
    at = times[index]
    if at + HOLD > times[-1]:
        raise lo.BenchError(f"{label}: the saved window ends {times[-1] - at:.3g} s after the "
                            f"state, {HOLD:.3g} s of trajectory needed")
    grid = np.arange(0.0, HOLD + HOLD_GRID / 2, HOLD_GRID)
    nodes, coils, devices = {}, {}, {}
    for name, values in vectors.items():
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        coil = re.fullmatch(r"i\(l\.(.+)\.(\w+)\)", name)
        internal = re.fullmatch(r"v\((q\.[^()]+#\w+)\)", name)
        # OSDI devices' internal nodes (n.DEVICE#node) cannot be named by .ic
        if node and not re.match(r"[nq]\.", node.group(1)):
            nodes[node.group(1)] = np.interp(at + grid, times, values)
        elif internal:
            devices[internal.group(1)] = float(values[index])
        elif coil:
            if coil.group(1) not in COIL_INSTANCES:
                raise lo.BenchError(f"{label}: coil {name} lies in no known coil instance")
            coils[f"ic_{COIL_INSTANCES[coil.group(1)]}_{coil.group(2)}"] = float(values[index])
    missing = set(COIL_INSTANCES.values()) - {key.split("_", 1)[1].rsplit("_", 1)[0] for key in coils}
    if not nodes or missing:
        raise lo.BenchError(f"{label}: {len(nodes)} nodes saved, no coil current of {sorted(missing)}")
    return {"time": at, "nodes": nodes, "coils": coils, "grid": grid, "devices": devices}


# buffer npns

def subcircuit_ports(text, name):
    found = re.search(rf"^\.subckt {name}\s+(.*)$", text, re.M | re.I)
    return [word for word in found.group(1).lower().split() if "=" not in word] if found else None


def buffer_npns(cells):
    """Each buffer npn13G2 as (VBIC instance, base node, emitter node), by their names in the deck.

    A uic run starts a VBIC's junctions at its icvbe and icvce, 0 V unless set, while its terminals
    start at their .ic; a restart sets them from the saved state, because that jump stopped about a
    third of the restarts at ff_hot with timestep too small.
    """
    text = Path(cells).read_text()
    top = LO_TOP.read_text()
    ports = subcircuit_ports(text, "buffer")
    top_ports = subcircuit_ports(top, "lo_top")
    instance = re.search(r"^(x\S+)\s+(.*)\sbuffer\s*$", top, re.M | re.I)
    body = re.search(r"^\.subckt buffer\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not ports or not top_ports or not instance or not body:
        return []
    path = f"xtop.{instance.group(1).lower()}"
    outer = dict(zip(ports, instance.group(2).lower().split()))
    top_nets = dict(zip(top_ports, TOP_NETS))

    def node(net):
        if net not in outer:
            return f"{path}.{net}"
        parent = outer[net]
        return top_nets.get(parent, f"xtop.{parent}")

    found = []
    for line in body.group(1).lower().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[5] == "npn13g2":
            found.append((f"q.{path}.{fields[0]}.qnpn13g2", node(fields[2]), node(fields[3])))
    return found


# restart

def coil_copies(folder, name):
    """Copies of the coil models whose inductors take their initial current from .param."""
    copies = []
    for path in COILS:
        lines, subcircuit = [], None
        for line in path.read_text().splitlines():
            opened = re.match(r"\.subckt (\S+)", line, re.I)
            if opened:
                subcircuit = opened.group(1).lower()
            if re.match(r"l\S*\s", line, re.I):
                line += f" ic={{ic_{subcircuit}_{line.split()[0].lower()}}}"
            lines.append(line)
        copy = Path(folder) / f"{name}_{path.name}"
        copy.write_text("\n".join(lines) + "\n")
        copies.append(copy)
    return copies


def state_lines(state):
    """.param of the coil currents, .ic of every node and the trajectory holds."""
    lines = [f".param {name}={value:.10e}" for name, value in sorted(state["coils"].items())]
    lines += [f".ic v({node})={values[0]:.10e}" for node, values in state["nodes"].items()]
    lines.append(f"vholdctl holdctl 0 pwl(0 {HOLD_CONDUCTANCE} {HOLD:.4e} 0)")
    for number, (node, values) in enumerate(state["nodes"].items()):
        points = " ".join(f"{time:.3e} {value:.10e}" for time, value in zip(state["grid"], values))
        lines.append(f"vhold{number} hold{number} 0 pwl({points})")
        lines.append(f"bhold{number} {node} 0 i=v(holdctl)*(v({node})-v(hold{number}))")
    return "\n".join(lines) + "\n"


def junction_lines(state, npns):
    """alter lines that start each buffer npn's junctions at the saved state."""
    lines = []
    for device, base, emitter in npns:
        nodes = state["nodes"]
        collector = state["devices"].get(f"{device}#collci")
        if base not in nodes or emitter not in nodes or collector is None:
            raise lo.BenchError(f"{device}: base {base}, emitter {emitter} or its internal collector "
                                "not in the saved state")
        vbe = nodes[base][0] - nodes[emitter][0]
        lines.append(f"alter @{device}[icvbe] = {vbe:.6f}")
        lines.append(f"alter @{device}[icvce] = {collector - nodes[emitter][0]:.6f}")
    return "\n".join(lines)


def restart(settled, state, name, stop, step=None, extra=""):
    """Run the settled circuit from one of its states for stop seconds; returns the table.

    step sets the slow sources' steps after STEP_TIME (V). The run's first HOLD follows the saved
    trajectory, so figures are taken after it.
    """
    where = lo.corner()
    folder = settled.folder
    if state not in settled.states:
        raise lo.BenchError(f"{settled.name}: no saved state {state}")
    state_file = folder / f"{settled.name}_state_{state}.sp"
    transformer, buffer_coils = (folder / f"{settled.name}_{path.name}" for path in COILS)
    table = folder / f"{name}.txt"
    values = {
        "band": settled.band, "code": settled.code, "trim": settled.trim,
        "header": where["header"], "netlist": settled.cells, "root": lo.ROOT,
        "transformer": transformer, "buffer_coils": buffer_coils,
        "pins": lo.pin_sources(settled.band, settled.code, settled.trim),
        "state": state_file, "params": source_params(None, step),
        "extra": "\n".join(line for line in (settled.extra, extra) if line),
        "stop": f"{stop:.6e}", "max_step": MAX_STEP, "table": table,
        "saves": " ".join(SAVES[:3]), "vectors": f"{DRAIN} {' '.join(SAVES[:3])}",
        "junctions": junction_lines(settled.states[state], buffer_npns(settled.cells)),
    }
    for attempt, first_step in enumerate(FIRST_STEPS):
        deck = lo.render(RESTART_TEMPLATE, folder / f"{name}.sp", {**values, "first_step": first_step})
        try:
            lo.run(with_tap(deck, settled.tap))
            break
        except lo.BenchError as error:
            log = deck.with_suffix(".log")
            stalled = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stalled or attempt + 1 == len(FIRST_STEPS):
                raise
            print(f"{name}: {error}; run again with a first step of {FIRST_STEPS[attempt + 1]}",
                  file=sys.stderr)
    from pnoise import read_table

    return read_table(table)


def side_by_side(jobs, workers):
    """Run callables at once, one thread and so one ngspice each; results in order."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(lambda job: job(), jobs))
