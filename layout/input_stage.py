# Input stage: shunt-feedback inverter behind the RFIN DC block
import klayout.db as db

from rows import box, cut, layout, pcell, picture, pin, shapes_of, split_row, stack, tap_ring, write

OUTPUT = "build/layout/input_stage.gds"
PICTURE = "doc/input_stage_layout.png"
WIDTH, HEIGHT = 111.0, 115.0

# MOS sizes in um: (w, l, fingers)
HEADER = (600, 1, 150)          # XMH, five rows of 30 fingers
HEADER_ROWS = 5
SWITCH = (60, 0.13, 12)         # XMS
INVERTER_P = (60, 0.13, 12)     # XMP, three PCells
INVERTER_N = (40, 0.13, 8)      # XMN, two PCells
FOOTER = (40, 0.13, 8)          # XMF, two PCells
SHUNT = (20, 0.15, 10)          # XCS, one of m=9
SHUNT_ROWS, SHUNT_COLUMNS = 3, 3
DIVIDER_SWITCH = 1.0            # XMPB width
HOLD = 0.3                      # XMHN and XMHP width

# rppd (w, l, bends) and MIM (w, l) in um
BIAS_FILTER = (0.5, 12, 7)      # XRB
DIVIDER_TOP = (0.5, 28.5, 15)   # XRPA
DIVIDER_BOTTOM = (0.5, 43.1, 15)  # XRPB
FEEDBACK = (0.5, 11, 7)         # XRF
DC_BLOCK = (19.5, 19.5)         # XCI
SPLIT = (45, 45)                # XCG
RAIL_BYPASS = (58, 58)          # XCR
FILTER_CAP = (20, 20)           # XCB
KICK_CAP = (10, 10)             # XCK

# placement in um, lower left corners unless noted
DC_BLOCK_AT = (5.0, 91.5)
SPLIT_AT = (30.0, 66.0)
RAIL_BYPASS_AT = (46.5, 3.0)
FILTER_AT = (23.0, 14.0)
KICK_AT = (7.5, 36.0)
SHUNT_AT = (5.5, 94.3)
SHUNT_PITCH = 4.0
HEADER_AT = (50.0, 5.5)
HEADER_PITCH = 6.6
SWITCH_AT = (78.0, 40.0)
INVERTER_X = 85.0
NMOS_Y = 97.8
PMOS_Y = 104.0
HOLD_Y = 107.0
HOLD_N_X, HOLD_P_X = 100.0, 104.8
DIVIDER_SWITCH_AT = (26.5, 65.0)
# resistor origins, the ends' row
BIAS_FILTER_AT = (10.0, 6.0)
DIVIDER_TOP_AT = (73.75, 96.92)     # turned, ends on top
DIVIDER_BOTTOM_AT = (31.0, 67.0)
FEEDBACK_AT = (82.46, 110.8)        # turned, ends on top

# tracks
VDD_Y = 2.3
EN_Y = 63.5
VBPF_Y = 24.0
KICK_EN_Y = 41.02
OUT_Y = PMOS_Y + 0.6
DIS_Y = 109.6
SHUNT_VDD_X = 4.9
HEADER_VDD_X, VBPF_X, HEAD_X = 48.5, 46.8, 93.5
GATE_DROP_X, PGATE_DROP_X = 83.5, 86.15
FOOTER_EN_X, FOOTER_VSS_X = 94.5, 97.6
RAIL_X1, RAIL_X2 = 99.6, 103.4
RAIL_DROPS = (89.0, 93.0)
SWITCH_RAIL = (101.5, 66.0)
EN_X, ENB_X, DIS_X, VDD_X, VHOLD_X = 105.9, 106.8, 107.7, 108.6, 109.5
EN_PIN_X, VSS_PIN_X = 45.2, 40.0
GATE_PIN_X = 73.02


def via1(cell, x, y):
    cut(cell, "Via1", x, y, 0.19, ("Metal1", (0.05, 0.05)), ("Metal2", (0.05, 0.05)))


def via2(cell, x, y):
    cut(cell, "Via2", x, y, 0.19, ("Metal2", (0.1, 0.1)), ("Metal3", (0.1, 0.1)))


def vias_along(cell, bar, y, pitch=1.0):
    x = bar.left + 0.3
    while x < bar.right - 0.2:
        cut(cell, "Via2", x, y, 0.19, ("Metal2", (0.05, 0.05)), ("Metal3", (0.05, 0.05)))
        x += pitch


def capacitor(cell, size, corner):
    pcell(cell, "cmim", {"w": size[0], "l": size[1]}, *corner)


def resistor(cell, size, at, rotation=0):
    """An rppd placed at `at`; returns its two ends, left first, each with a Via1."""
    w, l, bends = size
    device = pcell(cell, "rppd", {"w": w, "l": l, "b": str(bends)}, *at, rotation)
    turn = db.DTrans(rotation, False, *at)
    ends = sorted((turn * s.center() for s in shapes_of(device, "Metal1")), key=lambda p: p.x)
    for end in ends:
        via1(cell, end.x, end.y)
    return ends


def switch(cell, name, kind, w, x, y, rotation=0, mirror=False):
    """One finger with its drain up, its source down and its gate contacted at the top left.
    Returns the Metal2 pads {"d", "g", "s"} where they land in `cell`."""
    local = layout.create_cell(name)
    pcell(local, kind, {"w": w, "l": 0.13, "ng": "1"}, 0, 0)
    box(local, "Metal1", 0.515, w - 0.1, 0.805, w + 0.75)
    box(local, "Metal1", 0.005, -0.75, 0.295, 0.1)
    box(local, "GatPoly", -0.5, w + 0.1, 0.47, w + 0.46)
    cut(local, "Cont", -0.3, w + 0.28, 0.16, ("Metal1", (0.065, 0.1)))
    pads = {"d": db.DPoint(0.66, w + 0.55), "g": db.DPoint(-0.3, w + 0.28), "s": db.DPoint(0.15, -0.55)}
    for p in pads.values():
        via1(local, p.x, p.y)
    turn = db.DTrans(rotation, mirror, x, y)
    cell.insert(db.DCellInstArray(local.cell_index(), turn))
    return {k: turn * p for k, p in pads.items()}


top = layout.create_cell("input_stage")
tap_ring(top, 0, 0, WIDTH, HEIGHT)

# MIMs, top plate first as in the schematic
# Bottom plates on Metal5: in (DC block), pgate (split cap), vss (rail bypass), vdd (filter
# cap) and vbpf (kick cap). The DC block's bottom plate is on in because its substrate
# parasitic then only adds to the shunt that sets the match, while on gate it would load
# the Miller node. The split cap's sits behind 3 pF on pgate, where it costs little.
for size, corner in [(DC_BLOCK, DC_BLOCK_AT), (SPLIT, SPLIT_AT), (RAIL_BYPASS, RAIL_BYPASS_AT),
                     (FILTER_CAP, FILTER_AT), (KICK_CAP, KICK_AT)]:
    capacitor(top, size, corner)
split_right = SPLIT_AT[0] + SPLIT[0] + 0.6
split_top = SPLIT_AT[1] + SPLIT[1] + 0.6

# gate: both top plates joined on TopMetal1
box(top, "TopMetal1", DC_BLOCK_AT[0] + 18.0, 100.0, SPLIT_AT[0] + 1.5, 106.0)

# in
box(top, "Metal5", 0.0, 100.0, DC_BLOCK_AT[0], 102.0)
stack(top, 0.8, 101.0, "Metal4", "Metal5")
pin(top, "Metal4", "in", 0.0, 100.6, 1.6, 101.4)

# Matching shunt under the DC block, gates dropped straight from its bottom plate
x, y = SHUNT_AT
width, length, fingers = SHUNT
for row in range(SHUNT_ROWS):
    bars, right = split_row(top, "pmos", (width * SHUNT_COLUMNS, length, fingers * SHUNT_COLUMNS),
                            SHUNT_COLUMNS, x, y + SHUNT_PITCH * row, upper="s", gate="up")
    for net in ("s", "d"):
        box(top, "Metal2", SHUNT_VDD_X - 0.2, bars[net].bottom, bars[net].left + 0.2, bars[net].top)
        via2(top, SHUNT_VDD_X, bars[net].center().y)
    for column in range(SHUNT_COLUMNS):
        stack(top, x + 3.5 + 7.2 * column, bars["g"].center().y, "Metal2", "Metal5")
shunt_top = y + SHUNT_PITCH * (SHUNT_ROWS - 1) + width / fingers
tap_y = y - 1.6
pcell(top, "ntap1", {"w": 20.0, "l": 1.0}, x, tap_y - 0.5)
box(top, "NWell", x - 0.5, y - 2.4, right + 0.5, shunt_top + 0.31)
box(top, "Metal3", SHUNT_VDD_X - 0.2, tap_y - 0.2, SHUNT_VDD_X + 0.2, shunt_top - 0.3)
box(top, "Metal2", SHUNT_VDD_X - 0.2, tap_y - 0.2, x + 0.6, tap_y + 0.2)
via1(top, x + 0.4, tap_y)
stack(top, SHUNT_VDD_X, tap_y, "Metal2", "Metal4")
box(top, "Metal4", SHUNT_VDD_X - 0.2, VDD_Y, SHUNT_VDD_X + 0.2, tap_y)
stack(top, SHUNT_VDD_X, VDD_Y, "Metal3", "Metal4")

# Split-gate divider under the split cap, its pgate ends straight up to the bottom plate
top_ends = resistor(top, DIVIDER_TOP, DIVIDER_TOP_AT, rotation=2)
stack(top, top_ends[0].x, top_ends[0].y, "Metal2", "Metal5")
bottom_ends = resistor(top, DIVIDER_BOTTOM, DIVIDER_BOTTOM_AT)
stack(top, bottom_ends[1].x, bottom_ends[1].y, "Metal2", "Metal5")

# divider switch with its own tap, source tied to the ring
divider = switch(top, "divider_switch", "nmos", DIVIDER_SWITCH, *DIVIDER_SWITCH_AT)
s, d, g = divider["s"], divider["d"], divider["g"]
pcell(top, "ptap1", {"w": 2.0, "l": 1.0}, s.x - 1.15, 62.6)
via1(top, s.x, 63.1)
box(top, "Metal2", s.x - 0.13, 62.9, s.x + 0.13, s.y)
box(top, "Metal2", 0.5, 62.9, s.x + 0.13, 63.3)
via1(top, 0.5, 63.1)
box(top, "Metal2", d.x - 0.13, d.y - 0.13, bottom_ends[0].x + 0.15, d.y + 0.13)
box(top, "Metal2", bottom_ends[0].x - 0.15, d.y - 0.13, bottom_ends[0].x + 0.15, bottom_ends[0].y + 0.15)
stack(top, g.x, EN_Y, "Metal3", "Metal4")
box(top, "Metal3", g.x - 0.2, EN_Y - 0.2, g.x + 0.2, g.y + 0.2)
via2(top, g.x, g.y)

# Inverter right of the split cap. The PMOS has its drains down and the NMOS and footer
# theirs up, so out runs between the rows and leaves on the right.
nmos_bars, nmos_right = split_row(top, "nmos", INVERTER_N, 2, INVERTER_X, NMOS_Y, upper="d", gate="down")
footer_bars, footer_right = split_row(top, "nmos", FOOTER, 2, nmos_right + 2.0, NMOS_Y, upper="s", gate="down")
pmos_bars, pmos_right = split_row(top, "pmos", INVERTER_P, 3, INVERTER_X, PMOS_Y, upper="s", gate="up")

# out
nmos_out = nmos_bars["d"].center().y
box(top, "Metal3", INVERTER_X - 3.0, OUT_Y - 0.3, pmos_right, OUT_Y + 0.3)
box(top, "Metal3", nmos_bars["d"].left - 0.1, nmos_out - 0.3, nmos_bars["d"].right + 0.1, nmos_out + 0.3)
for strap_x in (nmos_bars["d"].left + 0.15, nmos_bars["d"].right - 0.35):
    box(top, "Metal3", strap_x, nmos_out, strap_x + 0.5, OUT_Y)
box(top, "Metal3", pmos_right, OUT_Y - 0.25, WIDTH, OUT_Y + 0.25)
vias_along(top, nmos_bars["d"], nmos_out)
vias_along(top, pmos_bars["d"], OUT_Y)
pin(top, "Metal3", "out", WIDTH - 1.6, OUT_Y - 0.25, WIDTH, OUT_Y + 0.25)

# nsource
box(top, "Metal2", nmos_bars["s"].right - 0.2, nmos_bars["s"].bottom, footer_bars["d"].left + 0.2, nmos_bars["s"].top)

# gate drop from TopMetal1, joined by the divider's gate end
gate_y = nmos_bars["g"].center().y
box(top, "TopMetal1", split_right - 1.6, gate_y - 0.82, GATE_DROP_X + 0.9, gate_y + 0.82)
stack(top, GATE_DROP_X, gate_y, "Metal2", "TopMetal1")
end = top_ends[1]
box(top, "Metal2", end.x - 0.2, gate_y - 0.2, nmos_bars["g"].left + 0.2, gate_y + 0.2)
box(top, "Metal2", end.x - 0.15, min(gate_y, end.y) - 0.15, end.x + 0.15, max(gate_y, end.y) + 0.15)

# pgate tab of the split cap's bottom plate
pgate_y = pmos_bars["g"].center().y
box(top, "Metal5", split_right - 1.0, pgate_y - 0.3, PGATE_DROP_X + 0.45, pgate_y + 0.3)
stack(top, PGATE_DROP_X, pgate_y, "Metal2", "Metal5")

# inverter PMOS well on rail
tap_x = pmos_right + 0.6
pcell(top, "ntap1", {"w": 1.0, "l": 5.0}, tap_x, PMOS_Y)
box(top, "NWell", INVERTER_X - 0.4, PMOS_Y - 0.31, tap_x + 1.3, PMOS_Y + 5.31)
box(top, "Metal2", pmos_bars["s"].right - 0.2, pmos_bars["s"].bottom, tap_x + 0.7, pmos_bars["s"].top)
via1(top, tap_x + 0.5, pmos_bars["s"].center().y)

# footer source to a local tap and the top of the ring
pcell(top, "ptap1", {"w": 15.5, "l": 1.0}, INVERTER_X - 1.0, NMOS_Y - 2.8)
local_x = footer_right + 0.5
box(top, "Metal2", footer_bars["s"].left, footer_bars["s"].bottom, local_x + 0.2, footer_bars["s"].top)
box(top, "Metal2", local_x - 0.2, NMOS_Y - 2.5, local_x + 0.2, footer_bars["s"].top)
via1(top, local_x, NMOS_Y - 2.3)
stack(top, FOOTER_VSS_X, footer_bars["s"].center().y, "Metal2", "Metal4")
box(top, "Metal4", FOOTER_VSS_X - 0.2, footer_bars["s"].center().y, FOOTER_VSS_X + 0.2, HEIGHT - 0.5)
stack(top, FOOTER_VSS_X, HEIGHT - 0.5, "Metal1", "Metal4")

# footer en
en_y = footer_bars["g"].center().y
box(top, "Metal4", FOOTER_EN_X - 0.2, EN_Y - 0.2, FOOTER_EN_X + 0.2, en_y)
stack(top, FOOTER_EN_X, en_y, "Metal2", "Metal4")

# Feedback resistor turned so both ends face the top edge, fb next to the gate pin
fb_end, out_end = resistor(top, FEEDBACK, FEEDBACK_AT, rotation=2)
stack(top, fb_end.x, fb_end.y, "Metal1", "Metal4")
stack(top, out_end.x, out_end.y, "Metal1", "Metal4")
box(top, "Metal4", out_end.x - 0.2, OUT_Y, out_end.x + 0.2, out_end.y)
stack(top, out_end.x, OUT_Y, "Metal3", "Metal4")

# gate and fb pins, 0.24 um apart on the top edge
box(top, "TopMetal1", GATE_PIN_X - 0.82, split_top - 4.0, GATE_PIN_X + 0.82, split_top + 1.52)
stack(top, GATE_PIN_X, split_top + 0.91, "Metal4", "TopMetal1")
pin(top, "Metal4", "gate", GATE_PIN_X - 0.2, split_top + 0.7, GATE_PIN_X + 0.2, HEIGHT)
fb_pin_x = GATE_PIN_X + 0.64
box(top, "Metal4", fb_pin_x - 0.2, fb_end.y - 0.2, fb_end.x, fb_end.y + 0.2)
pin(top, "Metal4", "fb", fb_pin_x - 0.2, fb_end.y - 0.2, fb_pin_x + 0.2, HEIGHT)

# Sleep hold, drains facing the out line
hold_n = switch(top, "hold_n", "nmos", HOLD, HOLD_N_X, HOLD_Y, mirror=True)
hold_p = switch(top, "hold_p", "pmos", HOLD, HOLD_P_X, HOLD_Y, rotation=2)
for pads in (hold_n, hold_p):
    d = pads["d"]
    box(top, "Metal2", d.x - 0.13, OUT_Y - 0.2, d.x + 0.13, d.y)
    via2(top, d.x, OUT_Y)

# vhold1
s_n, s_p = hold_n["s"], hold_p["s"]
box(top, "Metal2", s_n.x - 0.13, s_n.y - 0.13, s_p.x + 0.13, s_n.y + 0.13)
via2(top, s_p.x, s_p.y)
box(top, "Metal3", s_p.x - 0.2, s_p.y - 0.2, VHOLD_X + 0.2, s_p.y + 0.2)
stack(top, VHOLD_X, s_p.y, "Metal3", "Metal4")

# dis leaves upward, away from the out line
g = hold_n["g"]
box(top, "Metal2", g.x - 0.53, g.y - 0.145, g.x + 0.145, g.y + 0.145)
box(top, "Metal2", g.x - 0.53, g.y, g.x - 0.27, DIS_Y)
via2(top, g.x - 0.4, DIS_Y)
box(top, "Metal3", g.x - 0.6, DIS_Y - 0.2, DIS_X + 0.2, DIS_Y + 0.2)
stack(top, DIS_X, DIS_Y, "Metal3", "Metal4")

# en and the vdd well of the PMOS hold
g = hold_p["g"]
box(top, "Metal2", g.x - 0.13, g.y - 0.13, EN_X, g.y + 0.13)
stack(top, EN_X, g.y, "Metal2", "Metal4")
pcell(top, "ntap1", {"w": 2.0, "l": 1.0}, HOLD_P_X - 1.4, HOLD_Y + 1.3)
box(top, "NWell", HOLD_P_X - 1.7, HOLD_Y - 1.0, HOLD_P_X + 0.9, HOLD_Y + 2.6)
stack(top, HOLD_P_X + 0.2, HOLD_Y + 1.8, "Metal1", "Metal3")
box(top, "Metal3", HOLD_P_X, HOLD_Y + 1.6, VDD_X + 0.2, HOLD_Y + 2.0)
stack(top, VDD_X, HOLD_Y + 1.8, "Metal3", "Metal4")

# Rail: the bypass cap's top plate rises on TopMetal1 and drops onto the PMOS sources
rail_y = pmos_bars["s"].center().y
box(top, "TopMetal1", RAIL_X1, RAIL_BYPASS_AT[1] + 57.0, RAIL_X2, pgate_y + 0.32)
box(top, "TopMetal1", RAIL_DROPS[0] - 1.2, rail_y - 1.2, RAIL_X2, pgate_y + 0.32)
for rail_x in RAIL_DROPS:
    stack(top, rail_x, rail_y, "Metal2", "TopMetal1")

# Header under the rail bypass cap. A well tap strip above every row keeps each finger
# within the latch-up distance.
hx, hy = HEADER_AT
w, l, fingers = HEADER
for row in range(HEADER_ROWS):
    row_y = hy + HEADER_PITCH * row
    bars, _ = split_row(top, "pmos", (w / HEADER_ROWS, l, fingers // HEADER_ROWS), 1, hx, row_y,
                        upper="s", gate="down")
    box(top, "Metal2", HEADER_VDD_X - 0.2, bars["s"].bottom, bars["s"].left + 0.2, bars["s"].top)
    via2(top, HEADER_VDD_X, bars["s"].center().y)
    box(top, "Metal2", VBPF_X - 0.2, bars["g"].bottom, bars["g"].left + 0.2, bars["g"].top)
    via2(top, VBPF_X, bars["g"].center().y)
    box(top, "Metal2", bars["d"].right - 0.2, bars["d"].bottom, HEAD_X + 0.2, bars["d"].top)
    via2(top, HEAD_X, bars["d"].center().y)
    tap_y = row_y + w / fingers + 0.4
    pcell(top, "ntap1", {"w": 44.0, "l": 1.0}, hx - 2.0, tap_y)
    stack(top, HEADER_VDD_X, tap_y + 0.5, "Metal1", "Metal3")
box(top, "Metal3", HEADER_VDD_X - 0.2, VDD_Y, HEADER_VDD_X + 0.2, tap_y + 0.7)
box(top, "Metal3", VBPF_X - 0.2, hy - 0.8, VBPF_X + 0.2, bars["g"].top)

# series switch above the header, its drain up to the rail
switch_bars, _ = split_row(top, "pmos", SWITCH, 3, *SWITCH_AT, upper="d", gate="down")
box(top, "NWell", hx - 2.5, hy - 0.31, HEAD_X - 1.0, SWITCH_AT[1] + 5.31)
bar = switch_bars["s"]
box(top, "Metal2", bar.right - 0.2, bar.bottom, HEAD_X + 0.2, bar.top)
via2(top, HEAD_X, bar.center().y)
box(top, "Metal3", HEAD_X - 0.2, hy, HEAD_X + 0.2, bar.center().y + 0.2)
bar = switch_bars["g"]
box(top, "Metal2", bar.right - 0.2, bar.bottom, ENB_X + 0.2, bar.top)
stack(top, ENB_X, bar.center().y, "Metal2", "Metal4")
bar = switch_bars["d"]
rail_x, rail_drop_y = SWITCH_RAIL
box(top, "Metal2", bar.right - 0.2, bar.bottom, rail_x + 0.2, bar.top)
via2(top, rail_x, bar.center().y)
box(top, "Metal3", rail_x - 0.2, bar.center().y - 0.2, rail_x + 0.2, rail_drop_y)
stack(top, rail_x, rail_drop_y, "Metal3", "TopMetal1")

# rail bypass bottom plate to the ring
for plate_x in (60.0, 90.0):
    box(top, "Metal5", plate_x - 0.3, 0.2, plate_x + 0.3, RAIL_BYPASS_AT[1])
    stack(top, plate_x, 0.5, "Metal1", "Metal5")

# Bias filter
vbp_end, vbpf_end = resistor(top, BIAS_FILTER, BIAS_FILTER_AT)
stack(top, vbp_end.x, vbp_end.y, "Metal2", "Metal4")
pin(top, "Metal4", "vbp", vbp_end.x - 0.2, 0.0, vbp_end.x + 0.2, vbp_end.y)
stack(top, vbpf_end.x, vbpf_end.y, "Metal2", "Metal3")
box(top, "Metal3", vbpf_end.x - 0.2, vbpf_end.y, vbpf_end.x + 0.2, VBPF_Y + 0.2)
box(top, "Metal3", vbpf_end.x - 0.2, VBPF_Y - 0.2, VBPF_X + 0.2, VBPF_Y + 0.2)

# filter cap: top plate on vbpf, bottom plate down to vdd
fx, fy = FILTER_AT
box(top, "TopMetal1", fx - 2.7, VBPF_Y - 0.82, fx + 1.0, VBPF_Y + 0.82)
stack(top, fx - 2.0, VBPF_Y, "Metal3", "TopMetal1")
box(top, "Metal5", fx + 9.7, VDD_Y - 0.2, fx + 10.3, fy)
stack(top, fx + 10.0, VDD_Y, "Metal3", "Metal5")

# kick cap: bottom plate on vbpf, top plate to en
kx, ky = KICK_AT
box(top, "Metal5", vbpf_end.x - 0.3, VBPF_Y - 0.2, vbpf_end.x + 0.3, ky)
stack(top, vbpf_end.x, VBPF_Y, "Metal3", "Metal5")
box(top, "TopMetal1", kx + 7.5, KICK_EN_Y - 0.82, kx + 12.9, KICK_EN_Y + 0.82)
stack(top, kx + 12.1, KICK_EN_Y, "Metal4", "TopMetal1")
box(top, "Metal4", kx + 11.9, KICK_EN_Y - 0.2, EN_PIN_X + 0.2, KICK_EN_Y + 0.2)

# Lines and pins on the bottom edge
box(top, "Metal3", SHUNT_VDD_X - 0.2, VDD_Y - 0.4, VDD_X + 0.2, VDD_Y + 0.4)
stack(top, VDD_X, VDD_Y, "Metal3", "Metal4")
box(top, "Metal4", EN_PIN_X - 0.2, 0.0, EN_PIN_X + 0.2, EN_Y + 0.2)
box(top, "Metal4", divider["g"].x - 0.2, EN_Y - 0.2, EN_X + 0.2, EN_Y + 0.2)
box(top, "Metal4", EN_X - 0.2, EN_Y - 0.2, EN_X + 0.2, hold_p["g"].y + 0.2)
pin(top, "Metal4", "en", EN_PIN_X - 0.2, 0.0, EN_PIN_X + 0.2, 1.0)
stack(top, VSS_PIN_X, 0.5, "Metal1", "Metal4")
pin(top, "Metal4", "vss", VSS_PIN_X - 0.2, 0.0, VSS_PIN_X + 0.2, 0.7)
for net, x, reach in [("enb", ENB_X, switch_bars["g"].center().y), ("dis", DIS_X, DIS_Y),
                      ("vdd", VDD_X, HOLD_Y + 1.8), ("vhold1", VHOLD_X, s_p.y)]:
    box(top, "Metal4", x - 0.2, 0.0, x + 0.2, reach + 0.2)
    pin(top, "Metal4", net, x - 0.2, 0.0, x + 0.2, 1.0)

write(top, OUTPUT, twin=True)
picture(OUTPUT, PICTURE, 400, 416)
area = top.dbbox()
print("input_stage %.1f x %.1f um" % (area.width(), area.height()))
