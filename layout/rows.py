# Rows of IHP SG13_dev PCells with their tracks, shared by the block scripts in layout/.
# A block script lists its devices row by row; this module draws each row in a cell of
# its own and joins the rows' pins through Metal3 tracks in the channel below each row and
# Metal4 spines on the left. Placement, row order and net names stay in the block's script.
import atexit
import os
import shutil
import sys
import tempfile

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes its preprocessed modules into the temp folder and deletes
# them after import, so two layout runs at once removed each other's files. Each run takes
# a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER_COLOURS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawing in um
DEVICE_GAP = 1.0
CAP_GAP = 4.0
TAP_HEIGHT = 1.0
STRAP = 0.26
TRACK = 0.3
TRACK_PITCH = 0.7
SPINE = 0.4
SPINE_PITCH = 1.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def cut(cell, layer, x, y, size, below, above=None):
    """A square cut with its metals, each given with its (x, y) enclosure."""
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal, (ex, ey) in [below] + ([above] if above else []):
        box(cell, metal, x - size / 2 - ex, y - size / 2 - ey, x + size / 2 + ex, y + size / 2 + ey)


def via(cell, x, y, lower, upper):
    for i in range(METALS.index(lower), METALS.index(upper)):
        cut(cell, "Via%d" % (i + 1), x, y, 0.19, (METALS[i], (0.1, 0.1)), (METALS[i + 1], (0.1, 0.1)))


def pcell(cell, name, params, x, y, rotation=0):
    """An SG13_dev PCell at (x, y), turned by `rotation` quarter turns."""
    device = layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, str) else "%gu" % v
                                                   for k, v in params.items()})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, False, x, y)))
    return device


def shapes_of(cell, layer):
    found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
             for s in cell.each_shape(layout.layer(*LAYERS[layer]))}
    return [db.DBox(*b) for b in sorted(found)]


# Devices
def mos(kind, size, drain, gate, source, units=1, fingers=None):
    w, l, ng = size
    return {"kind": kind, "w": w / units, "l": l, "ng": fingers or ng,
            "d": drain, "g": gate, "s": source}


def nmos(size, drain, gate, source, **split):
    return mos("nmos", size, drain, gate, source, **split)


def pmos(size, drain, gate, source, **split):
    return mos("pmos", size, drain, gate, source, **split)


def dummy(unit):
    rail = "vss" if unit["kind"] == "nmos" else "vdd"
    return dict(unit, d=rail, g=rail, s=rail)


def with_dummies(row):
    return [dummy(row[0])] + row + [dummy(row[-1])]


# Matched arrays
def cross_quad(devices, units):
    """Two rows in which every device has its units on both diagonals."""
    first = []
    for i in range(units // 2):
        first += devices if i % 2 == 0 else devices[::-1]
    blocks = [first[i:i + len(devices)] for i in range(0, len(first), len(devices))]
    second = [unit for block in blocks for unit in block[::-1]]
    return [with_dummies(first), with_dummies(second)]


def interdigitated(a, b, units):
    row = []
    for i in range(units):
        row += [a, b] if i % 2 == 0 else [b, a]
    return with_dummies(row)


# Rows, each in a cell of its own. A pin is (x, y, net, side) and lands in the channel on that side.
def mos_row(cell, units):
    kind = units[0]["kind"]
    body = TAP_HEIGHT + 1.3
    pins = []
    x = 2.0
    for unit in units:
        device = pcell(cell, kind, {"w": unit["w"], "l": unit["l"], "ng": str(unit["ng"])}, x, body)
        finger = unit["w"] / unit["ng"]

        # sources and drains up
        strips = sorted({round(s.center().x, 3) for s in shapes_of(device, "Metal1")
                         if s.height() > 0.9 * finger})
        for i, center in enumerate(strips):
            sx, sy = x + center, body + finger + 0.3
            box(cell, "Metal1", sx - 0.145, body + finger - 0.1, sx + 0.145, body + finger + 0.5)
            cut(cell, "Via1", sx, sy, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.035, 0.05)))
            pins.append((sx, sy, unit["s"] if i % 2 == 0 else unit["d"], "up"))

        # gate strap and contact down
        gates = shapes_of(device, "GatPoly")
        left, right = x + gates[0].left, x + gates[-1].right
        middle = round((left + right) / 2, 3)
        for g in gates:
            box(cell, "GatPoly", x + g.left, body - 0.4, x + g.right, body - 0.1)
        box(cell, "GatPoly", min(left, middle - 0.18), body - 0.76, max(right, middle + 0.18), body - 0.4)
        cut(cell, "Cont", middle, body - 0.58, 0.16, ("Metal1", (0.065, 0.1)))
        cut(cell, "Via1", middle, body - 0.58, 0.19, ("Metal1", (0.05, 0.085)), ("Metal2", (0.035, 0.05)))
        pins.append((middle, body - 0.58, unit["g"], "down"))
        x += device.dbbox().width() + DEVICE_GAP

    # tap along the bottom
    rail = "vss" if kind == "nmos" else "vdd"
    pcell(cell, "ptap1" if kind == "nmos" else "ntap1", {"w": x - 1.0, "l": TAP_HEIGHT}, 0.5, 0)
    cut(cell, "Via1", 0.9, 0.5, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.035, 0.05)))
    pins.append((0.9, 0.5, rail, "down"))
    height = body + max(u["w"] / u["ng"] for u in units) + 0.6
    if kind == "pmos":
        box(cell, "NWell", 0.0, -0.5, x + 0.5, height)
    return pins, height + 0.4


def resistor_row(cell, resistors):
    pins = []
    x = 2.0
    height = 0
    for (w, l, bends), a, b in resistors:
        device = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "b": str(bends)})
        lift = 0.5 - device.dbbox().bottom
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, lift)))
        ends = sorted(shapes_of(device, "Metal1"), key=lambda s: s.left)
        for end, net in zip(ends, (a, b)):
            cx, cy = x + end.center().x, lift + end.center().y
            cut(cell, "Via1", cx, cy, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.035, 0.05)))
            pins.append((cx, cy, net, "down"))
        x += device.dbbox().width() + 2.0
        height = max(height, device.dbbox().height() + 1.5)
    return pins, height


def cap_row(cell, caps):
    """MIMs with both plates brought down on tabs. The top plate's net comes first."""
    pins = []
    x = 2.0
    base = 4.0
    for (w, l), plate, bottom in caps:
        pcell(cell, "cmim", {"w": w, "l": l}, x, base)
        xt, xb = x + 0.7 * w, x + 0.3 * w
        box(cell, "TopMetal1", xt - 0.9, base - 3.0, xt + 0.9, base + 1.5)
        cut(cell, "TopVia1", xt, base - 2.2, 0.42, ("TopMetal1", (0.42, 0.42)), ("Metal5", (0.2, 0.2)))
        box(cell, "Metal5", xb - 0.3, base - 2.6, xb + 0.3, base - 0.6)
        for cx in (xt, xb):
            via(cell, cx, base - 2.2, "Metal2", "Metal5")
        pins += [(xt, base - 2.2, plate, "down"), (xb, base - 2.2, bottom, "down")]
        x += w + CAP_GAP
    return pins, base + max(c[0][1] for c in caps) + 1.5


# Rows are stacked with a channel of Metal3 tracks below each. Pins drop to their track
# on Metal2, and Metal4 spines on the left join a net's tracks across channels.
def assemble(name, rows, ports, partners=None, last=None):
    """Stacks the rows bottom up under a top cell `name`. `ports` get spines with pins,
    `partners` maps each half of a differential net to the other, and the net `last`
    takes the last track of its zone."""
    partners = partners or {}
    top = layout.create_cell(name)
    drawn = []
    for number, (draw, items) in enumerate(rows):
        cell = layout.create_cell("row%d" % number)
        pins, height = draw(cell, items)
        drawn.append((cell, pins, height))

    # The two halves of a differential net sit on neighbouring tracks, so that whatever
    # runs beside one runs beside the other.
    def ordered(pins):
        nets = list(dict.fromkeys(net for _, _, net, _ in sorted(pins)))
        paired = []
        for net in nets:
            if net in paired or net == last:
                continue
            paired.append(net)
            partner = partners.get(net)
            if partner in nets and partner not in paired:
                paired.append(partner)
        return paired + ([last] if last in nets else [])

    tracks = {}          # (channel, net, zone) -> y
    y = 0.0
    offsets = []
    for number in range(len(drawn) + 1):
        upper = ordered([p for p in drawn[number][1] if p[3] == "down"]) if number < len(drawn) else []
        lower = ordered([p for p in drawn[number - 1][1] if p[3] == "up"]) if number > 0 else []
        for i, net in enumerate(lower):
            tracks[(number, net, "lower")] = y + 1.0 + i * TRACK_PITCH
        for i, net in enumerate(upper):
            tracks[(number, net, "upper")] = y + 1.0 + (len(lower) + i) * TRACK_PITCH
        y += 1.5 + (len(lower) + len(upper)) * TRACK_PITCH
        if number < len(drawn):
            offsets.append(y)
            y += drawn[number][2]

    # drops
    reach = {}
    for number, ((cell, pins, _), offset) in enumerate(zip(drawn, offsets)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, offset)))
        for x, py, net, side in pins:
            key = (number, net, "upper") if side == "down" else (number + 1, net, "lower")
            ty = tracks[key]
            low, high = sorted((py + offset, ty))
            box(top, "Metal2", x - STRAP / 2, low - 0.15, x + STRAP / 2, high + 0.15)
            cut(top, "Via2", x, ty, 0.19, ("Metal2", (0.035, 0.05)), ("Metal3", (0.05, 0.055)))
            reach.setdefault(key, []).append(x)

    # tracks and spines
    count = {}
    for _, net, _ in tracks:
        count[net] = count.get(net, 0) + 1
    spined = list(ports) + sorted({n for n, c in count.items() if c > 1 and n not in ports})
    spine_x = {net: -1.0 - i * SPINE_PITCH for i, net in enumerate(spined)}
    for (channel, net, zone), ty in tracks.items():
        xs = reach[(channel, net, zone)] + ([spine_x[net]] if net in spine_x else [])
        box(top, "Metal3", min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)
        if net in spine_x:
            cut(top, "Via3", spine_x[net], ty, 0.19, ("Metal3", (0.05, 0.055)), ("Metal4", (0.105, 0.05)))
    for net, sx in spine_x.items():
        ys = [ty for (_, n, _), ty in tracks.items() if n == net]
        low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 1.5)
        box(top, "Metal4", sx - SPINE / 2, low, sx + SPINE / 2, high)
        if net in ports:
            box(top, "Metal4.pin", sx - SPINE / 2, high - 1.0, sx + SPINE / 2, high)
            top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText(net, sx, high - 0.5))
    return top


def picture(gds, path, width=400, height=800, texts=True):
    view = lay.LayoutView()
    if not texts:
        view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYER_COLOURS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


def write(top, path, twin=False):
    """Writes the block; with twin, the same drawing again as NAME_qs, the quasi-static twin
    that the chain-level transients instantiate."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    if twin:
        top.name = top.name + "_qs"
        layout.write(path.replace(".gds", "_qs.gds"))
        top.name = top.name[:-3]


# Hand-placed blocks: split devices with their drains toward one side
BAR = 0.4


def split_row(cell, kind, size, count, x, y, upper="s", gate="down"):
    """A device of size (w, l, fingers) drawn as `count` equal PCells side by side, the first
    active's lower left at (x, y). The strips of `upper` ("s" or "d") land on a Metal2 bar across
    the upper part of the fingers and the other strips on a bar across the lower part, so that the
    drains face one side. The gates are strapped in poly below or above the fingers and land on a
    third bar. Returns {"s": DBox, "d": DBox, "g": DBox} of the Metal2 bars and the row's right edge."""
    w, l, fingers = size
    ng = fingers // count
    finger = w / fingers
    inset = min(0.6, finger / 4)
    levels = {upper: y + finger - inset, ("d" if upper == "s" else "s"): y + inset}
    strap_y = y - 0.58 if gate == "down" else y + finger + 0.58
    reach = {"s": [], "d": [], "g": []}
    right = x
    for number in range(count):
        device = pcell(cell, kind, {"w": w / count, "l": l, "ng": str(ng)}, right, y)
        strips = sorted({round(s.center().x, 3) for s in shapes_of(device, "Metal1")
                         if s.height() > 0.9 * finger})
        for i, center in enumerate(strips):
            net = "s" if i % 2 == 0 else "d"
            sx = right + center
            cut(cell, "Via1", sx, levels[net], 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.05, 0.05)))
            reach[net].append(sx)

        gates = shapes_of(device, "GatPoly")
        left, last = right + gates[0].left, right + gates[-1].right
        for g in gates:
            if gate == "down":
                box(cell, "GatPoly", right + g.left, y - 0.4, right + g.right, y - 0.1)
            else:
                box(cell, "GatPoly", right + g.left, y + finger + 0.1, right + g.right, y + finger + 0.4)
        contacts = [right + c for c in strips[1:-1]] or [round((left + last) / 2, 3)]
        low = min(left, contacts[0] - 0.18)
        high = max(last, contacts[-1] + 0.18)
        box(cell, "GatPoly", low, strap_y - 0.18, high, strap_y + 0.18)
        for cx in contacts:
            cut(cell, "Cont", cx, strap_y, 0.16, ("Metal1", (0.065, 0.1)))
            cut(cell, "Via1", cx, strap_y, 0.19, ("Metal1", (0.05, 0.085)), ("Metal2", (0.05, 0.05)))
            reach["g"].append(cx)
        right += device.dbbox().width() + DEVICE_GAP

    bars = {}
    for net, bar_y in list(levels.items()) + [("g", strap_y)]:
        xs = reach[net]
        bars[net] = db.DBox(min(xs) - 0.2, bar_y - BAR / 2, max(xs) + 0.2, bar_y + BAR / 2)
        cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(bars[net])
    return bars, right - DEVICE_GAP


# Hand-placed blocks. The RF stages place each device themselves and join them with
# short straight wires, so that no RF net reaches a channel or a spine.
def wire(cell, layer, points, width):
    """A wire of one metal through `points`, turning at right angles."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
            max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def stack(cell, x, y, lower, upper):
    """Vias from `lower` up to `upper`, TopMetal1 included."""
    via(cell, x, y, lower, "Metal5" if upper == "TopMetal1" else upper)
    if upper == "TopMetal1":
        cut(cell, "TopVia1", x, y, 0.42, ("Metal5", (0.1, 0.1)), ("TopMetal1", (0.61, 0.61)))


def pin(cell, layer, net, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer + ".pin", x1, y1, x2, y2)
    cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def tap_ring(cell, x1, y1, x2, y2, width=TAP_HEIGHT):
    """A ptap1 ring whose outer edge is the box, with Metal1 all round."""
    for x, y, w, h in [(x1, y1, x2 - x1, width), (x1, y2 - width, x2 - x1, width),
                       (x1, y1 + width, width, y2 - y1 - 2 * width),
                       (x2 - width, y1 + width, width, y2 - y1 - 2 * width)]:
        pcell(cell, "ptap1", {"w": w, "l": h}, x, y)
        box(cell, "Metal1", x, y, x + w, y + h)


def split_mos(cell, name, kind, size, units, x, y, drains="down"):
    """A device (w, l, fingers) as PCells of `units` fingers each, side by side, with the
    lower left of the first Activ at (x, y). The gates are strapped in poly on the drain
    side and contacted at the strap's left end. The drains cross the strap to a Metal2 bar,
    and the sources meet on a Metal2 bar on the other side. Returns the gate contact and
    the two bars in the cell's coordinates."""
    w, l, fingers = size
    finger = w / fingers
    unit_cell = layout.create_cell(name)
    sources, drain_strips, gates = [], [], []
    ux = 0.0
    for count in units:
        device = pcell(unit_cell, kind, {"w": finger * count, "l": l, "ng": str(count)}, ux, 0)
        strips = sorted({round(s.center().x, 3) for s in shapes_of(device, "Metal1")
                         if s.height() > 0.9 * finger})
        for i, center in enumerate(strips):
            (sources if i % 2 == 0 else drain_strips).append(ux + center)
        gates += [db.DBox(g.left + ux, g.bottom, g.right + ux, g.top) for g in shapes_of(device, "GatPoly")]
        ux += device.dbbox().right + DEVICE_GAP

    # sources up, drains down across the gate strap
    for sx in sources:
        box(unit_cell, "Metal1", sx - 0.145, finger - 0.1, sx + 0.145, finger + 0.5)
        cut(unit_cell, "Via1", sx, finger + 0.3, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.05, 0.05)))
    for dx in drain_strips:
        box(unit_cell, "Metal1", dx - 0.145, -1.45, dx + 0.145, 0.1)
        cut(unit_cell, "Via1", dx, -1.25, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.05, 0.05)))
    bars = {"source": db.DBox(min(sources) - 0.2, finger + 0.05, max(sources) + 0.2, finger + 0.55),
            "drain": db.DBox(min(drain_strips) - 0.2, -1.45, max(drain_strips) + 0.2, -1.05)}
    for bar in bars.values():
        box(unit_cell, "Metal2", bar.left, bar.bottom, bar.right, bar.top)

    # gate strap, contacted left of the first Activ
    for g in gates:
        box(unit_cell, "GatPoly", g.left, -0.4, g.right, -0.1)
    box(unit_cell, "GatPoly", -0.45, -0.76, max(g.right for g in gates), -0.4)
    cut(unit_cell, "Cont", -0.3, -0.58, 0.16, ("Metal1", (0.065, 0.1)))
    cut(unit_cell, "Via1", -0.3, -0.58, 0.19, ("Metal1", (0.05, 0.085)), ("Metal2", (0.05, 0.05)))
    if kind == "pmos":
        box(unit_cell, "NWell", -0.8, -1.8, ux - DEVICE_GAP + 0.4, finger + 0.9)

    # drains up is the same drawing mirrored
    if drains == "down":
        trans = db.DTrans(x, y)
    else:
        trans = db.DTrans(db.DTrans.M0, x, y + finger)
    cell.insert(db.DCellInstArray(unit_cell.cell_index(), trans))
    gate = trans * db.DPoint(-0.3, -0.58)
    return {"gate": (gate.x, gate.y), "drain": trans * bars["drain"], "source": trans * bars["source"]}


def resistor(cell, size, x, y, rotation=0):
    """An rppd (w, l, bends) at (x, y), turned by `rotation` quarter turns, with Via1 on
    both ends. Returns the ends, bottom first, then left to right, as drawn before turning."""
    w, l, bends = size
    device = pcell(cell, "rppd", {"w": w, "l": l, "b": str(bends)}, x, y, rotation)
    trans = db.DTrans(rotation, False, x, y)
    ends = []
    for end in sorted(shapes_of(device, "Metal1"), key=lambda s: (s.bottom, s.left)):
        c = trans * end.center()
        cut(cell, "Via1", c.x, c.y, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.05, 0.05)))
        ends.append((c.x, c.y))
    return ends


class Pen:
    """Short names for drawing one block by hand: plates and straps by metal, wires of one width."""

    def __init__(self, cell, line):
        self.cell, self.line = cell, line

    def plate_tap(self, x, y, lower="Metal2"):
        stack(self.cell, x, y, lower, "TopMetal1")

    def tm1(self, x1, y1, x2, y2):
        box(self.cell, "TopMetal1", x1, y1, x2, y2)

    def m5(self, x1, y1, x2, y2):
        box(self.cell, "Metal5", x1, y1, x2, y2)

    def m2(self, *points):
        wire(self.cell, "Metal2", points, self.line)

    def m3(self, *points):
        wire(self.cell, "Metal3", points, self.line)

