import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "core.gds"
PORTS = ["dp", "dn", "gp", "gn", "sct", "pct_sw", "pct", "ret", "en", "band", "code0", "code1", "code2", "code3",
         "code4", "trim0", "trim1", "trim2", "vdd", "vss"]
RF = ["dp", "dn", "gp", "gn"]

# pitches and gaps in um
ROW_WIDTH = 430.0
DEVICE_GAP = 1.5
TRACK_PITCH = 0.56
TRUNK_PITCH = 0.6
RF_TRUNK_PITCH = 6.0
RESISTOR_SEGMENT = 80.0
RESISTOR_PITCH = 2.0
TAP_STEP = 10.0
# the kit's deck limits one mim device to 5625 um2, so larger plates are drawn as equal parallel squares
MIM_AREA = 5625.0

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}


# schematic

def spice_lines(path):
    text = path.read_text().replace("\n+", " ")
    for line in text.split("\n"):
        line = "" if line.lstrip().startswith("*") else line.strip()
        if line.lower().startswith(".include"):
            yield from spice_lines(path.parent / line.split()[1])
        elif line:
            yield line


def read_subcircuits(path):
    subcircuits, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            current["elements"].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(subcircuits, name, nets, prefix=""):
    cell = subcircuits[name]
    local = dict(zip(cell["ports"], nets))
    for element, nodes, model, params in cell["elements"]:
        mapped = [local.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            yield from flatten(subcircuits, model, mapped, prefix + element + ".")
        else:
            yield prefix + element, model, mapped, params


def microns(text):
    return float(text.rstrip("u"))


# drawing helpers

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def dbu(value):
    return int(round(value * 200)) * 5


def box(x0, y0, x1, y1):
    return db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))


def rect(layer, x0, y0, x1, y1, purpose=None):
    number, datatype = LAYERS[layer]
    top.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(box(x0, y0, x1, y1))


def label(layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, dbu(x), dbu(y)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(dbu(x), dbu(y)))))


ONE_VIA = {"vn_columns": 1, "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}


def via(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, **ONE_VIA), x, y)
    # a lone via pad is under the minimum metal area
    if bottom == "Metal2" and top_layer == "Metal5":
        for layer in ("Metal3", "Metal4"):
            rect(layer, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def shapes_of(cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    found = []
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        found.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found]


# devices, each with its extent and a draw that returns its terminals as (net, x, y)

class Part:
    def __init__(self, left, bottom, right, top_edge, draw, nets, kind=""):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top_edge
        self.draw, self.nets, self.kind = draw, set(nets), kind


def mos(model, w, l, ng, drain, gate, source):
    name = {"sg13_hv_nmos": "nmosHV", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    cell = pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    strips = sorted((s for s in shapes_of(cell, "Metal1") if s[3] - s[1] > 0.2 or w / ng <= 0.3),
                    key=lambda s: s[0])
    strips = list({round(s[0], 3): s for s in strips}.values())
    fingers = sorted(set(shapes_of(cell, "GatPoly")), key=lambda s: s[0])
    height = w / ng
    bbox = cell.bbox()

    supply = "vdd" if name == "pmos" else "vss"
    # a wide switch between two signal nodes joins its sources on a bar below, since risers
    # alternating with the drains' coupled the band element's nodes by about 0.5 pF
    comb = len(strips) > 4 and source != supply

    def draw(x, y, rail):
        place(cell, x, y)
        terminals = []
        if comb:
            rect("Metal1", x - 1.15, y - 1.2, x + strips[-1][2], y - 0.9)
            via("Metal1", "Metal2", x - 1.0, y - 1.05)
            terminals.append((source, x - 1.0, y - 1.05))
        # drain between fingers, so a two-finger device shares one drain
        for index, strip in enumerate(strips):
            centre = x + (strip[0] + strip[2]) / 2
            net = drain if index % 2 else source
            # supply strips drop straight to the tap line below, which keeps them out of the channel
            if net == supply:
                rect("Metal1", x + strip[0], rail, x + strip[2], y + 0.1)
                continue
            if comb and net == source:
                rect("Metal1", x + strip[0], y - 1.2, x + strip[2], y + 0.1)
                continue
            via("Metal1", "Metal2", centre, y + height - 0.15)
            if height < 0.6:
                rect("Metal1", centre - 0.145, y + height - 0.36, centre + 0.145, y + height)
            terminals.append((net, centre, y + height - 0.15))
        bar = y + height + 0.18
        rect("GatPoly", x - 0.65, bar, x + fingers[-1][2], bar + 0.3)
        via("GatPoly", "Metal2", x - 0.5, bar + 0.15)
        rect("Metal1", x - 0.645, bar - 0.05, x - 0.355, bar + 0.35)
        terminals.append((gate, x - 0.5, bar + 0.15))
        return terminals

    return Part(-1.2 if comb else -0.9, min(bbox.bottom / 1000, -1.2), bbox.right / 1000, height + 0.6, draw,
                [drain, gate, source],
                "p" if name == "pmos" else "n")


def capacitor(w, l, plate, bottom):
    cell = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")

    def draw(x, y, rail):
        place(cell, x, y)
        # top plate out on TopMetal1 past the bottom plate, down to Metal2 on an island of Metal5
        rect("TopMetal1", x + w / 2 - 1.0, y + l - 1.2, x + w / 2 + 1.0, y + l + 2.9)
        via("Metal5", "TopMetal1", x + w / 2, y + l + 2.1)
        via("Metal2", "Metal5", x + w / 2, y + l + 2.1)
        # bottom plate out on Metal5 at the left corner
        rect("Metal5", x - 0.6, y + l, x + 0.1, y + l + 2.5)
        via("Metal2", "Metal5", x - 0.25, y + l + 2.1)
        return [(plate, x + w / 2, y + l + 2.1), (bottom, x - 0.25, y + l + 2.1)]

    return Part(-0.6, -0.6, w + 0.6, l + 3.0, draw, [plate, bottom])


def resistor(w, l, first, second, segment=RESISTOR_SEGMENT):
    count = max(1, math.ceil(l / segment - 1e-9))
    length = round(l / count / 0.005) * 0.005
    cell = pcell("rppd", w=f"{w:g}u", l=f"{length:g}u", b="0")
    pitch = w + RESISTOR_PITCH - 0.5

    def draw(x, y, rail):
        for index in range(count):
            place(cell, x + index * pitch, y)
        # series segments joined at alternate ends
        for index in range(count - 1):
            head = (length + 0.13, length + 0.43) if index % 2 == 0 else (-0.43, -0.13)
            rect("Metal1", x + index * pitch + 0.02, y + head[0], x + (index + 1) * pitch + w - 0.02, y + head[1])
        end = x + (count - 1) * pitch + w / 2
        far = y + length + 0.28 if count % 2 else y - 0.28
        # the first end leaves to the left, so its stub clears the far end of a single segment
        rect("Metal1", x - 0.9, y - 0.43, x + 0.3, y - 0.13)
        via("Metal1", "Metal2", x - 0.75, y - 0.28)
        via("Metal1", "Metal2", end, far)
        return [(first, x - 0.75, y - 0.28), (second, end, far)]

    return Part(-1.1, -0.61, (count - 1) * pitch + w + 0.2, length + 0.61, draw, [first, second])


def well_tie(height):
    cell = pcell("ntap1", w="1u", l=f"{height:g}u")

    def draw(x, y, rail):
        place(cell, x, y)
        via("Metal1", "Metal2", x + 0.5, y + height - 0.5)
        return [("vdd", x + 0.5, y + height - 0.5)]

    return Part(-0.3, -0.3, 1.3, height + 0.3, draw, ["vdd"])


def device_part(model, nets, params):
    if model == "cap_cmim":
        w, l = microns(params["w"]), microns(params["l"])
        count = math.ceil(w * l / MIM_AREA)
        side = round(math.sqrt(w * l / count) / 0.01) * 0.01
        return [capacitor(side, side, nets[0], nets[1]) for _ in range(count)]
    if model == "rppd":
        return [resistor(microns(params["w"]), microns(params["l"]), nets[0], nets[1])]
    part = mos(model, microns(params["w"]), microns(params["l"]), int(params.get("ng", "1")), nets[0], nets[1], nets[2])
    return [part] * int(params.get("m", "1"))


# rows

subcircuits = read_subcircuits(ROOT / "spice" / "core.sp")
devices = {path: (model, nets, params) for path, model, nets, params in flatten(subcircuits, "core", PORTS)}
used = set()


def take(pattern):
    found = [path for path in devices if re.fullmatch(pattern, path) and path not in used]
    used.update(found)
    parts = []
    for path in found:
        parts += device_part(*devices[path])
    return parts


def dummy(pattern):
    path = next(path for path in devices if re.fullmatch(pattern, path))
    model, nets, params = devices[path]
    return device_part(model, ["vss"] * len(nets), params)[:1]


def unit(prefix):
    return take(prefix + r"\.xplatep") + take(prefix + r"\.xswitch") + take(prefix + r"\.xplaten")


def dummy_unit(prefix):
    return dummy(prefix + r"\.xplatep") + dummy(prefix + r"\.xswitch") + dummy(prefix + r"\.xplaten")


def trim_element(prefix):
    return take(prefix + r"\.xplate") + take(prefix + r"\.xswitch")


def dummy_trim(prefix):
    return dummy(prefix + r"\.xplate") + dummy(prefix + r"\.xswitch")


def feeds(prefix):
    # node feeds stand beside their element in short segments, so its nodes stay in the row
    parts = []
    for side in "pn":
        path = f"{prefix}.xbias{side}"
        used.add(path)
        _, nets, params = devices[path]
        parts.append(resistor(microns(params["w"]), microns(params["l"]), nets[0], nets[1], segment=18.0))
    return parts


# pair in ABBA groups between two dummies at each end, each instance drawn as its m devices
pair_row = dummy(r"xpair\.xm1") * 2
first, second = take(r"xpair\.xm1"), take(r"xpair\.xm2")
for group in range(len(first) // 2):
    a, b = 2 * group, 2 * group + 1
    pair_row += [first[a], second[a], second[b], first[b]]
pair_row += dummy(r"xpair\.xm1") * 2
pair_row += take(r"xpair\.xbias\.xm[12]")

# bits 0 to 3 in one row and bit 4 in the other, as 15 and 16 units of plate area
bank_rows = []
for bits in ((0, 1, 2, 3), (4,)):
    row = dummy_unit(r"xbank\.xcode0")
    for bit in bits:
        row += unit(rf"xbank\.xcode{bit}") + feeds(f"xbank.xcode{bit}")
    bank_rows.append(row + dummy_unit(r"xbank\.xcode0"))

trim_row = dummy_trim(r"xtrim\.xtrim0p")
for element in ("xtrim0p", "xtrim1p", "xtrim2p", "xtrim2n", "xtrim1n", "xtrim0n"):
    trim_row += trim_element(rf"xtrim\.{element}")
trim_row += dummy_trim(r"xtrim\.xtrim0p")

band_row = take(r"xtrim\.xfixedp") + take(r"xcdm\.xc1") + take(r"xcdm\.xc2") + take(r"xtrim\.xfixedn") + unit(r"xbank\.xband")
band_row += feeds("xbank.xband")

nmos_row = []
for path, (model, _, _) in list(devices.items()):
    if model == "sg13_lv_nmos" and path not in used:
        nmos_row += take(re.escape(path))

# a well tie beside every pmos, since the tallest are 40 um and the kit wants a tie within 20 um
pmos_row = []
for path, (model, _, _) in list(devices.items()):
    if model == "sg13_lv_pmos" and path not in used:
        pmos_row += take(re.escape(path))
        pmos_row.append(well_tie(max(1.0, round(pmos_row[-1].top - 0.6, 2))))

resistor_row = []
for path, (model, _, _) in sorted(devices.items(), key=lambda item: item[0]):
    if model == "rppd" and path not in used:
        resistor_row += take(re.escape(path))

cap_row = []
for path, (model, _, params) in sorted(devices.items(), key=lambda item: -microns(item[1][2].get("w", "0u"))):
    if model == "cap_cmim" and path not in used:
        cap_row += take(re.escape(path))

left = [path for path in devices if path not in used]
if left:
    raise SystemExit(f"devices left unplaced: {left}")


def split(row):
    rows, current, width = [], [], 0.0
    for part in row:
        size = part.right - part.left + DEVICE_GAP
        if current and width + size > ROW_WIDTH:
            rows.append(current)
            current, width = [], 0.0
        current.append(part)
        width += size
    return rows + [current]


rows = [(pair_row, "hv")] + [(row, "") for row in bank_rows] + [(trim_row, ""), (band_row, "")]
rows += [(row, "") for row in split(nmos_row)] + [(row, "p") for row in split(pmos_row)]
rows += [(row, "") for row in split(resistor_row)] + [(row, "") for row in split(cap_row)]


# nets that leave their row go to a Metal4 trunk right of the rows

def row_nets(row, kind):
    nets = set().union(*(part.nets for part in row))
    if any(part.kind for part in row):
        nets.add("vdd" if kind == "p" else "vss")
    return nets


rows_of = {}
for index, (row, kind) in enumerate(rows):
    for net in row_nets(row, kind):
        rows_of.setdefault(net, set()).add(index)
shared = sorted({net for net, found in rows_of.items() if len(found) > 1} | set(PORTS) - set(RF))
trunks = {net: ROW_WIDTH + 4.0 + index * TRUNK_PITCH for index, net in enumerate(shared)}
# the rf trunks stand left of the rows and leave at the bottom edge, next to the pair, which keeps
# their tracks short
trunks.update({net: -4.0 - index * RF_TRUNK_PITCH for index, net in enumerate(RF)})


def channel(terminals, row_top):
    """Metal3 tracks above a row, packed from the left, and the Metal2 stubs up to them."""
    nets = {}
    for net, x, _ in terminals:
        low, high = nets.get(net, (x, x))
        nets[net] = (min(low, x), max(high, x))
    intervals = []
    for net, (low, high) in nets.items():
        if net in RF:
            intervals.append((trunks[net] - 0.3, high + 0.3, net))
        else:
            intervals.append((low - 0.3, max(high, trunks.get(net, high)) + 0.3, net))
    intervals.sort(key=lambda item: (item[2] not in RF, item[0]))
    track_ends, track_of = [], {}
    for start, end, net in intervals:
        # an rf track keeps an empty track on either side, against coupling
        if net in RF:
            track = len(track_ends)
            track_ends += [end, math.inf]
        else:
            for track, last in enumerate(track_ends):
                if start > last + 0.6:
                    break
            else:
                track = len(track_ends)
                track_ends.append(0.0)
            track_ends[track] = end
        track_of[net] = track
    base = row_top + 1.5
    for start, end, net in intervals:
        level = base + track_of[net] * TRACK_PITCH
        rect("Metal3", start, level - 0.1, end, level + 0.1)
        if net in trunks:
            via("Metal3", "Metal4", trunks[net], level)
            low, high = spans.get(net, (level, level))
            spans[net] = (min(low, level), max(high, level))
    for net, x, y0 in terminals:
        level = base + track_of[net] * TRACK_PITCH
        rect("Metal2", x - 0.1, y0, x + 0.1, level + 0.1)
        via("Metal2", "Metal3", x, level)
    return base + len(track_ends) * TRACK_PITCH + 1.0


def snap(value):
    return round(value / 0.005) * 0.005


# rows from the bottom, a tap line under each row of transistors and a channel over each row

spans = {}
y = 0.0
for row, kind in rows:
    has_mos = any(part.kind for part in row)
    tap_y = y + 1.0
    base = snap(y + (4.5 if has_mos else 1.0) - min(part.bottom for part in row))
    x, terminals = 0.0, []
    for part in row:
        x = snap(x - part.left)
        terminals += part.draw(x, base, tap_y + 0.5)
        x += part.right + DEVICE_GAP
    right = x
    row_top = base + max(part.top for part in row)
    if has_mos:
        tap, net = ("ntap1", "vdd") if kind == "p" else ("ptap1", "vss")
        cell = pcell(tap, w="1u", l="1u")
        steps = int(right // TAP_STEP) + 1
        for step in range(steps):
            place(cell, step * TAP_STEP, tap_y)
        rect("Metal1", -1.5, tap_y + 0.03, right, tap_y + 0.97)
        via("Metal1", "Metal2", -1.1, tap_y + 0.5)
        terminals.append((net, -1.1, tap_y + 0.5))
    if kind == "hv":
        rect("ThickGateOx", -1.2, base - 0.8, right, row_top + 0.2)
    if kind == "p":
        rect("NWell", -1.6, tap_y - 0.6, right + 2.0, row_top + 0.4)
    y = channel(terminals, row_top)
placed_top = y


# trunks on Metal4, ports at the top edge; the rf nets leave on TopMetal2 at the bottom edge

height = placed_top + 8.0
for net, x in trunks.items():
    low, high = spans.get(net, (height - 1.0, height - 1.0))
    if net in RF:
        rect("Metal4", x - 0.15, -3.2, x + 0.15, high + 0.2)
        via("Metal4", "TopMetal2", x, -3.0)
        rect("TopMetal2", x - 1.0, -8.0, x + 1.0, -2.0)
        rect("TopMetal2", x - 1.0, -8.0, x + 1.0, -6.0, purpose=2)
        label("TopMetal2", net, x, -7.0)
        continue
    end = height if net in PORTS else high + 0.2
    rect("Metal4", x - 0.15, low - 0.2, x + 0.15, end)
    if net in PORTS:
        rect("Metal4", x - 0.15, height - 1.0, x + 0.15, height, purpose=2)
        label("Metal4", net, x, height - 0.5)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
bbox = top.bbox()
print(f"core: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {len(devices)} devices")
