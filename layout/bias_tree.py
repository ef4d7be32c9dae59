# Always-on mirror tree drawn from IHP's SG13_dev PCells

from rows import (LAYERS, TAP_HEIGHT, DEVICE_GAP, SPINE, SPINE_PITCH, assemble, box, cut, db, layout,
                  mos_row, nmos, pcell, picture, pmos, shapes_of, via, with_dummies, write)

OUTPUT = "build/layout/bias_tree.gds"
PICTURE = "doc/bias_tree_layout.png"
PORTS = ["vdd", "vss", "iref", "vbp", "vbn", "vbdet", "vbgain", "vpark", "vcas", "vhold", "vhold1"]
# vbpc carries no pin, but its MIM lands on its spine, so it takes a spine of its own
SPINED = PORTS + ["vbpc"]
TOP_PINS = ["vbp", "vbn", "vbdet", "vbgain", "vpark", "vcas", "vhold", "vhold1"]

# MOS sizes in um: (w, l, fingers)
UNIT_N = (4, 2, 1)
UNIT_N_LONG = (4, 3, 1)
UNIT_P = (4, 1, 1)
DIODE_P = (1.8, 1, 1)
TWIN = (30, 5, 2)
LEG_CASCODE = (32, 2, 4)
GAIN_CASCODE = (10, 1, 1)
GAIN_FINGER = (1, 0.13, 1)
HOLD_FINGER = (1, 0.13, 1)
CASCODE_DIODE = (2.5, 1, 1)
REPLICA_HALF = (16, 1, 4)
FOLLOWER = (16, 1, 4)
HOLD_PULLUP = (0.35, 1, 1)
HOLD1_SOURCE = (0.7, 1, 1)
CASCODE_SOURCE = (0.8, 1, 1)
PARK_SOURCE = (0.5, 1, 1)

# rppd (w, l of one stripe, bends) and MIM (w, l) in um
ISOLATION = (0.5, 4, 0)
TAIL_FILTER = (0.5, 20, 0)
DEGENERATION = (0.5, 47.3, 7)
HOLD_REPLICA = (0.5, 104.6, 31)
HOLD1_DROP = (0.5, 76.5, 15)
CASCODE_DROP = (0.5, 41.5, 15)
PARK_DROP = (0.5, 17.5, 3)
LARGE = (50, 50)
GAIN_HOLD = (45, 45)
PARK_HOLD = (36, 36)
SMALL = (20, 20)

# Devices, by their schematic names
N = {
    "MN3": nmos(TWIN, "iref", "iref", "nref"),
    "MN0": nmos(UNIT_N, "nref", "nref", "vss"),
    "MC1": nmos(LEG_CASCODE, "vbpc", "iref", "nleg"),
    "MN1": nmos(UNIT_N, "nleg", "nref", "nlegs"),
    "MN1S": nmos(UNIT_N, "nlegs", "nref", "vss"),
    "MC2": nmos(LEG_CASCODE, "vbp", "iref", "nlegb"),
    "MN1B": nmos(UNIT_N, "nlegb", "nref", "nlegc"),
    "MN1C": nmos(UNIT_N, "nlegc", "nref", "vss"),
    "MN2": nmos(UNIT_N, "nbias", "nbias", "vss"),
    "MN5": nmos(GAIN_CASCODE, "vbgain", "vbgain", "gleg"),
    "MN6": nmos(GAIN_FINGER, "gleg", "vbgain", "sleg"),
    "MN8": nmos(UNIT_N_LONG, "hgate", "vbn", "hs1"),
    "MN8A": nmos(UNIT_N_LONG, "hs1", "vbn", "hs2"),
    "MN8B": nmos(UNIT_N_LONG, "hs2", "vbn", "hs3"),
    "MN8C": nmos(UNIT_N_LONG, "hs3", "vbn", "vss"),
    "MN9": nmos(HOLD_FINGER, "hdiode", "hdiode", "vss"),
    "MK0": nmos(CASCODE_DIODE, "vcas", "vcas", "vcs"),
    "MN7": nmos(UNIT_N, "vs7", "vs7", "vs7a"),
    "MN7A": nmos(UNIT_N, "vs7a", "vs7", "vs7b"),
    "MN7B": nmos(UNIT_N, "vs7b", "vs7", "vs7c"),
    "MN7C": nmos(UNIT_N, "vs7c", "vs7", "vss"),
}
PARK_STACK = ["vp0", "vp1", "vp2", "vp3", "vp4", "vp5", "vp6", "vss"]
for number in range(7):
    N["MN1%d" % number] = nmos(UNIT_N, PARK_STACK[number], "vp0", PARK_STACK[number + 1])

P = {
    "MP1": pmos(DIODE_P, "vbpc", "vbpc", "vdd"),
    "MP1B": pmos(UNIT_P, "vbp", "vbp", "pstack"),
    "MP1C": pmos(UNIT_P, "pstack", "vbp", "vdd"),
    "MP2": pmos(UNIT_P, "nbias", "vbpc", "vdd"),
    "MP5": pmos(UNIT_P, "vbgain", "vbpc", "vdd"),
    "MPA": pmos(REPLICA_HALF, "hgate", "hgate", "hreplica"),
    "MPB": pmos(HOLD_PULLUP, "vhold", "vbpc", "vdd"),
    "MPF": pmos(FOLLOWER, "vss", "hgate", "vhold"),
    "MP9": pmos(HOLD1_SOURCE, "vhold1", "vbpc", "vdd"),
    "MP3": pmos(CASCODE_SOURCE, "vcas", "vbpc", "vdd"),
    "MPP": pmos(PARK_SOURCE, "vpark", "vbpc", "vdd"),
}

RESISTORS = {
    "RD": (ISOLATION, "iref", "vbdet"),
    "RN": (TAIL_FILTER, "nbias", "vbn"),
    "RS6": (DEGENERATION, "sleg", "vss"),
    "RH": (HOLD_REPLICA, "vdd", "hreplica"),
    "RH1": (HOLD1_DROP, "vhold1", "hdiode"),
    "RC1": (CASCODE_DROP, "vcs", "vs7"),
    "RP": (PARK_DROP, "vpark", "vp0"),
}

# Every top plate is the line and every Metal5 bottom plate a rail (vdd for the two PMOS lines)
CAPS = {
    "CI": (SMALL, "iref", "vss"),
    "CD1": (LARGE, "vbdet", "vss"),
    "CP": (SMALL, "vbpc", "vdd"),
    "CPC": (SMALL, "vbp", "vdd"),
    "CN": (SMALL, "vbn", "vss"),
    "CG": (GAIN_HOLD, "vbgain", "vss"),
    "CH": (SMALL, "vhold", "vss"),
    "CH1": (SMALL, "vhold1", "vss"),
    "CK": (LARGE, "vcas", "vss"),
    "CV": (PARK_HOLD, "vpark", "vss"),
}


def pick(table, names):
    return [table[name] for name in names]


# Matched arrays
# The unit NMOS array is symmetric about the reference diode MN0: each copy of nref sits on
# both sides of it, and the two diode stacks are spread over the whole array.
REFERENCE_ARRAY = pick(N, ["MN14", "MN12", "MN7B", "MN10", "MN7", "MN1B", "MN1", "MN0",
                           "MN16", "MN1S", "MN1C", "MN7A", "MN11", "MN7C", "MN13", "MN15"])
TAIL_ARRAY = pick(N, ["MN8", "MN8A", "MN2", "MN8B", "MN8C"])
# The PMOS copies of vbpc sit around their diode MP1, the vbp stack on both ends
PMOS_ARRAY = pick(P, ["MP1B", "MP5", "MP3", "MP9", "MP1", "MPB", "MPP", "MP2", "MP1C"])
# MPA in two halves about its follower
REPLICA = [P["MPA"], P["MPF"], P["MPA"]]


# Rows
BODY = TAP_HEIGHT + 1.3


def flanked_finger(cell, unit, x):
    """One NMOS finger between two dummy fingers in the same diffusion, at the PCell's own
    poly pitch. Each dummy's gate and far strip are tied to the strip it shares with the finger."""
    w, l = unit["w"], unit["l"]
    device = pcell(cell, "nmos", {"w": 3 * w, "l": l, "ng": "3"}, x, BODY)
    strips = sorted({round(s.center().x, 3) for s in shapes_of(device, "Metal1") if s.height() > 0.9 * w})
    gates = [round(g.center().x, 3) for g in shapes_of(device, "GatPoly")]
    top = BODY + w

    # strips: drain pair left, source pair right
    box(cell, "Metal1", x + strips[0] - 0.08, top - 0.1, x + strips[1] + 0.145, top + 0.5)
    box(cell, "Metal1", x + strips[2] - 0.145, top - 0.1, x + strips[3] + 0.08, top + 0.5)
    pins = []
    for strip, net in [(strips[1], unit["d"]), (strips[2], unit["s"])]:
        cut(cell, "Via1", x + strip, top + 0.3, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.035, 0.05)))
        pins.append((x + strip, top + 0.3, net, "up"))

    # a contact on each gate; the dummies' gates go to the outer strips
    for gate in gates:
        gx = x + gate
        box(cell, "GatPoly", gx - 0.065, BODY - 0.4, gx + 0.065, BODY - 0.1)
        box(cell, "GatPoly", gx - 0.15, BODY - 0.76, gx + 0.15, BODY - 0.4)
        cut(cell, "Cont", gx, BODY - 0.58, 0.16, ("Metal1", (0.065, 0.1)))
    left, middle, right = (x + g for g in gates)
    box(cell, "Metal1", x + strips[0] - 0.08, BODY - 0.76, left + 0.145, BODY - 0.4)
    box(cell, "Metal1", x + strips[0] - 0.08, BODY - 0.76, x + strips[0] + 0.08, BODY + 0.2)
    box(cell, "Metal1", right - 0.145, BODY - 0.76, x + strips[3] + 0.08, BODY - 0.4)
    box(cell, "Metal1", x + strips[3] - 0.08, BODY - 0.76, x + strips[3] + 0.08, BODY + 0.2)
    cut(cell, "Via1", middle, BODY - 0.58, 0.19, ("Metal1", (0.05, 0.085)), ("Metal2", (0.035, 0.05)))
    pins.append((middle, BODY - 0.58, unit["g"], "down"))
    return pins, device.dbbox().width()


def nmos_row(cell, items):
    """A mos_row, then the flanked fingers to its right on a tap of their own, joined to the row's."""
    units, fingers = items
    pins, height = mos_row(cell, units)
    row_end = cell.dbbox().right + 0.5
    x = row_end + 0.5
    for unit in fingers:
        more, width = flanked_finger(cell, unit, x)
        pins += more
        x += width + DEVICE_GAP
    pcell(cell, "ptap1", {"w": x - row_end - 1.0, "l": TAP_HEIGHT}, row_end + 0.5, 0)
    box(cell, "Metal1", row_end - 0.9, 0.1, row_end + 0.9, 0.9)
    return pins, height


def resistor_line(cell, resistors):
    """rppd PCells turned a quarter so that their stripes run along the row, ends on the left.
    Where both ends of a bent resistor face the same way, the upper one steps left on Metal2
    before it drops, clear of the lower one."""
    pins = []
    x = 2.0
    height = 0
    for (w, l, bends), a, b in resistors:
        device = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "b": str(bends)})
        frame = device.dbbox()
        turn = db.DTrans(db.DTrans.R270, db.DVector(x - frame.bottom, 1.0 + frame.right))
        cell.insert(db.DCellInstArray(device.cell_index(), turn))
        ends = [turn * s.center() for s in sorted(shapes_of(device, "Metal1"), key=lambda s: s.left)]
        stacked = abs(ends[0].x - ends[1].x) < 1.0
        for end, net in zip(ends, (a, b)):
            cut(cell, "Via1", end.x, end.y, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.035, 0.05)))
            px = end.x
            if stacked and end.y > min(e.y for e in ends):
                px = end.x - 1.0
                box(cell, "Metal2", px - 0.13, end.y - 0.145, end.x + 0.13, end.y + 0.145)
            pins.append((px, end.y, net, "down"))
        x += frame.height() + 3.0
        height = max(height, frame.width() + 1.5)
    return pins, height


# MN6 stands for one finger of the gain stages' M1, so it gets dummy poly on both sides as an
# inner finger of M1 does. MN3 (m=2) is two devices side by side in the 15 um fingers of the
# drawn detector pair, which this kit's model gives about 17 mV more gate voltage at 1 uA than
# the schematic's 30 um fingers.
ROWS = [
    (nmos_row, (with_dummies(REFERENCE_ARRAY) + pick(N, ["MN3", "MN3", "MC1", "MC2"])
                + with_dummies(TAIL_ARRAY) + pick(N, ["MK0", "MN5"]), pick(N, ["MN6", "MN9"]))),
    (mos_row, with_dummies(PMOS_ARRAY) + REPLICA),
    (resistor_line, [RESISTORS[name] for name in ["RH", "RS6", "RD"]]),
    (resistor_line, [RESISTORS[name] for name in ["RH1", "RC1", "RP", "RN"]]),
]


# MIMs over the rows
# The caps sit in two bands over the transistors and resistors, which use no Metal5. Each band's
# rail plates are joined under it by a Metal5 bar, and each top plate steps down on TopMetal1 to a
# Metal5 strap of its own. Bars and straps run left to their nets' Metal4 spines.
CAP_BANDS = [["CI", "CD1", "CK", "CG"], ["CP", "CPC", "CV", "CN", "CH", "CH1"]]
CAP_GAP = 3.0
PLATE = 0.6
STRAP = 1.0
STRAP_PITCH = 1.8
BAR = 1.2


def spine(net):
    return -1.0 - SPINED.index(net) * SPINE_PITCH


def land(top, net, y):
    via(top, spine(net), y, "Metal4", "Metal5")


def cap_band(top, names, left, ceiling):
    """Draws one band of MIMs with its top at `ceiling`, and returns the y below its straps."""
    bottom = ceiling - max(CAPS[name][0][1] for name in names)
    x = left
    placed = []
    for name in names:
        (w, l), plate, rail = CAPS[name]
        pcell(top, "cmim", {"w": w, "l": l}, x, bottom)
        placed.append((x, w, plate, rail))
        x += w + CAP_GAP

    # rail bars: vdd right under its plates, vss one level lower where vdd is present
    y = bottom - PLATE
    rails = [rail for _, _, _, rail in placed]
    for rail in dict.fromkeys(rails):
        members = [(cx, w) for cx, w, _, r in placed if r == rail]
        start = min(spine(rail) - 0.5, members[0][0] - PLATE)
        reach = max(cx + w for cx, w in members) + PLATE
        if rail == rails[0]:
            box(top, "Metal5", start, y - BAR, reach, y + PLATE)
            land(top, rail, y - BAR / 2)
            low = y - BAR
        else:
            level = low - 1.0
            box(top, "Metal5", start, level - BAR, reach, level)
            for cx, w in members:
                box(top, "Metal5", cx - PLATE, level - 0.1, cx + w + PLATE, y + PLATE)
            land(top, rail, level - BAR / 2)
            low = level - BAR

    # one strap a top plate, the leftmost plate's strap highest
    level = low - 1.0 - STRAP / 2
    for cx, w, plate, _ in placed:
        tab = cx + 2.0
        box(top, "TopMetal1", tab - 0.9, level - 0.9, tab + 0.9, bottom + 1.5)
        cut(top, "TopVia1", tab, level, 0.42, ("TopMetal1", (0.42, 0.42)), ("Metal5", (0.2, 0.2)))
        ends = (spine(plate), tab)
        box(top, "Metal5", min(ends) - 0.5, level - STRAP / 2, max(ends) + 0.5, level + STRAP / 2)
        land(top, plate, level)
        level -= STRAP_PITCH
    return level + STRAP_PITCH - 0.9


def label_ports(top, low, high):
    """Spines of the ports run the whole height; the lines leave at the top, the rest at the bottom."""
    for layer in ("Metal4.pin", "Metal4.text"):
        top.shapes(layout.layer(*LAYERS[layer])).clear()
    for net in SPINED:
        sx = spine(net)
        box(top, "Metal4", sx - SPINE / 2, low, sx + SPINE / 2, high)
        if net in PORTS:
            y = high - 1.0 if net in TOP_PINS else low
            box(top, "Metal4.pin", sx - SPINE / 2, y, sx + SPINE / 2, y + 1.0)
            top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText(net, sx, y + 0.5))


if __name__ == "__main__":
    # vbp takes the last track of each zone, away from vbpc, because the header kicks it at
    # every gate rise. Beside vbpc's tracks it coupled 16 fF into that line.
    tree = assemble("bias_tree", ROWS, SPINED, last="vbp")
    rows_area = tree.dbbox()
    ceiling = rows_area.top - 1.0
    left = spine(SPINED[-1]) - 1.0
    for band in CAP_BANDS:
        ceiling = cap_band(tree, band, left, ceiling) - 2.5
    area = tree.dbbox()
    label_ports(tree, area.bottom, area.top)
    write(tree, OUTPUT)
    area = tree.dbbox()
    picture(OUTPUT, PICTURE, 400, round(400 * area.height() / area.width()))
    print("bias_tree %.1f x %.1f um" % (area.width(), area.height()))
