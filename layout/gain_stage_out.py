# Output gain stage with its output coupling and plate clamp, drawn from IHP's SG13_dev PCells
from rows import Pen, box, layout, pcell, picture, pin, resistor, split_mos, stack, tap_ring, wire, write

OUTPUT = "build/layout/gain_stage_out.gds"
PICTURE = "doc/gain_stage_out_layout.png"

# MOS sizes in um: (w, l, fingers)
LOWER = (28, 0.13, 14)
UPPER = (72, 0.13, 4)
FOOTER = (120, 0.13, 24)
SWITCH = (120, 0.13, 24)
DIVIDER_SWITCH = (1, 0.13, 1)
SMALL = (0.3, 0.13, 1)
CLAMP = (4, 0.13, 1)
REARM = (0.5, 0.13, 1)

# rppd (w, l, bends) and MIM (w, l) in um
BIAS_FILTER = (0.5, 10, 3)
TEE = (0.5, 25, 3)
DEGENERATION = (4, 4.13, 0)
LOWER_LOAD = (1, 1.87, 0)
DIVIDER = (0.5, 30, 1)
UPPER_LOAD = (1, 3.93, 0)
PLATE_REST = (0.5, 2.4, 7)
CLAMP_DELAY = (0.5, 48, 15)
INPUT_COUPLING = (31, 31)
INTERSTAGE = (60, 60)
OUTPUT_COUPLING = (72, 72)
FILTER_CAP = (58, 58)
RAIL_CAP = (58, 58)
CLAMP_CAP = (44.72, 44.72)
# The source and mid bypasses are split as in gain_stage (MIM.g), the source one into
# four narrow MIMs that fill the row under the RF band.
SOURCE_CAP = (46, 69.57)
MID_CAP = (56.57, 56.57)

# floorplan
GAP = 4.0
LINE = 0.3
LEFT = 4.0
WIDTH = 211.0
SOURCE_ROW = 16.0
BAND = SOURCE_ROW + SOURCE_CAP[1] + 3.43
MID_ROW = BAND + 78.0
TOP_ROW = MID_ROW + MID_CAP[1] + GAP
HEIGHT = TOP_ROW + FILTER_CAP[1] + 2.9

# vertical lines at the left and right edges
VBF_X = 2.3
VHOLD_X, DIS_X, EN_X, ENB_X, VDD_X = (205.0 + i for i in range(5))

stage = layout.create_cell("gain_stage_out")
tap_ring(stage, 0, 0, WIDTH, HEIGHT)


def grid(value):
    """Rounds to the 5 nm drawing grid."""
    return round(value * 200) / 200

pen = Pen(stage, LINE)
plate_tap, tm1, m5, m2, m3 = pen.plate_tap, pen.tm1, pen.m5, pen.m2, pen.m3


def mim(size, x, y):
    pcell(stage, "cmim", {"w": size[0], "l": size[1]}, x, y)


# Bypass MIMs with their bottom plates on vss, the band between the source and mid rows
# as in gain_stage
source_x = [LEFT + i * (SOURCE_CAP[0] + GAP) for i in range(4)]
for x in source_x:
    mim(SOURCE_CAP, x, SOURCE_ROW)
for x in source_x[1:]:
    tm1(x - GAP - 1, SOURCE_ROW + 4, x + 1, SOURCE_ROW + SOURCE_CAP[1] - 4)
    m5(x - GAP, SOURCE_ROW + 4, x, SOURCE_ROW + SOURCE_CAP[1] - 4)
for x in (45, 100, 150, 190):
    m5(x - 1, 0.5, x + 1, SOURCE_ROW)
    stack(stage, x, 0.5, "Metal1", "Metal5")

mid_x = [LEFT, LEFT + MID_CAP[0] + GAP]
clamp_cap_x = mid_x[1] + MID_CAP[0] + 4.4
for x in mid_x:
    mim(MID_CAP, x, MID_ROW)
mim(CLAMP_CAP, clamp_cap_x, MID_ROW)
tm1(mid_x[1] - GAP - 1, MID_ROW + 4, mid_x[1] + 1, MID_ROW + MID_CAP[1] - 4)
m5(mid_x[1] - GAP, MID_ROW + 4, mid_x[1], MID_ROW + MID_CAP[1] - 4)

rail_x = [LEFT + FILTER_CAP[0] + 3.5, LEFT + FILTER_CAP[0] + 3.5 + RAIL_CAP[0] + 4.0]
mim(FILTER_CAP, LEFT, TOP_ROW)
for x in rail_x:
    mim(RAIL_CAP, x, TOP_ROW)
m5(rail_x[0] - 3.5, TOP_ROW + 4, rail_x[0], TOP_ROW + 40)
for x in (30, 90, 150):
    m5(x - 1, MID_ROW + CLAMP_CAP[1], x + 1, TOP_ROW)
    m5(x - 1, HEIGHT - 3, x + 1, HEIGHT - 0.5)
    stack(stage, x, HEIGHT - 0.5, "Metal1", "Metal5")

# input coupling, bottom plate on gate1 as in gain_stage
input_x, input_y = LEFT + 1, BAND + 6
mim(INPUT_COUPLING, input_x, input_y)
in_y = input_y + INPUT_COUPLING[1] / 2
tm1(0, in_y - 1, input_x + 1, in_y + 1)
pin(stage, "TopMetal1", "in", 0, in_y - 1, 1.64, in_y + 1)

# Lower section, drains up and sources down to the bypass
m1_x = input_x + INPUT_COUPLING[0] + 2.6
m1 = split_mos(stage, "lower", "nmos", LOWER, [4, 4, 3, 3], m1_x, BAND + 2.5, drains="up")
gate_x, gate_y = m1["gate"]
stack(stage, gate_x, gate_y, "Metal2", "Metal5")
m5(input_x + INPUT_COUPLING[0] - 0.5, gate_y - 0.2, gate_x + 0.19, input_y)

source = m1["source"]
m5(source.left, BAND - 1.5, source.right, source.top)
for i in range(6):
    stack(stage, grid(source.left + 0.2 + i * (source.width() - 0.4) / 5), source.center().y, "Metal2", "Metal5")
for i in range(5):
    plate_tap(grid(source.left + 0.6 + i * (source.width() - 1.2) / 4), BAND - 1.2, "Metal5")
# The tab runs on to the plate's edge, because stopping short of it leaves a TopMetal1 notch.
tm1(source.left - 0.3, SOURCE_ROW + SOURCE_CAP[1] - 1, LEFT + SOURCE_CAP[0] + 0.3, BAND - 0.38)

# local ties (LU.b), as in gain_stage
pcell(stage, "ptap1", {"w": 7.5, "l": 1}, m1_x - 3.1, BAND + 0.4)
stack(stage, m1_x - 2.6, BAND + 0.9, "Metal1", "Metal5")
m5(m1_x - 3.0, SOURCE_ROW + SOURCE_CAP[1], m1_x - 2.2, BAND + 1.1)

# interstage coupling, top plate on drain1 and bottom plate on gate2
cc_x, cc_y = m1_x + 15.1, BAND + 2
mim(INTERSTAGE, cc_x, cc_y)
cc_right = cc_x + INTERSTAGE[0]
drain = m1["drain"]
drain1_x = cc_x - 1.4
m2((drain.left, drain.center().y), (drain1_x, drain.center().y))
plate_tap(drain1_x, drain.center().y)
tm1(drain1_x - 0.82, drain.center().y - 0.82, cc_x + 1, drain.center().y + 0.82)

# lower load through the two MIMs' top plates, as in gain_stage
load_x = cc_x - 4.1
load = resistor(stage, LOWER_LOAD, load_x, BAND + 58.28)
plate_tap(drain1_x, load[0][1])
tm1(drain1_x - 0.82, load[0][1] - 0.82, cc_x + 1, load[0][1] + 0.82)
m2(load[0], (drain1_x, load[0][1]))
mid_tap_y = MID_ROW - 1.4
plate_tap(load[1][0], mid_tap_y)
m2(load[1], (load[1][0], mid_tap_y))
tm1(load[1][0] - 0.82, mid_tap_y - 0.82, load[1][0] + 0.82, MID_ROW + 1)

# upper section, sources up to the bypass and drains down
m2_x = cc_right + 2.7
finger = UPPER[0] / UPPER[2]
upper = split_mos(stage, "upper", "nmos", UPPER, [2, 2], m2_x, MID_ROW - 1.7 - finger)
gate_x, gate_y = upper["gate"]
stack(stage, gate_x, gate_y, "Metal2", "Metal5")
m5(cc_right, gate_y - 0.3, gate_x + 0.19, gate_y + 0.3)

source = upper["source"]
for x in (source.left + 0.2, source.center().x, source.right - 0.2):
    stack(stage, x, source.center().y, "Metal2", "TopMetal1")
m5(source.left, source.bottom, source.right, source.top)
tm1(source.left - 0.62, source.center().y - 0.82, source.right + 0.62, MID_ROW + 1)

pcell(stage, "ptap1", {"w": 1, "l": 16}, m2_x - 1.6, MID_ROW - 19)
stack(stage, m2_x - 1.1, MID_ROW - 3.4, "Metal1", "Metal5")
m5(m2_x - 1.5, MID_ROW - 3.6, m2_x - 0.7, MID_ROW)

# Output coupling, top plate on drain2 and bottom plate on out. On out its 50 fF adds
# to the detector's coupling chain (about 0.9 pF) and reaches drain2 through 7.8 pF at
# about 0.8 of its value, where on drain2 it would count in full.
cx_x, cx_y = m2_x + 14.6, BAND + 2
mim(OUTPUT_COUPLING, cx_x, cx_y)
drain = upper["drain"]
drain2_y = drain.center().y
drain2_x = cx_x - 1.4
load = resistor(stage, UPPER_LOAD, drain.right + 1.2, drain2_y + 0.28)
m2((drain.left, drain2_y), (drain2_x, drain2_y))
plate_tap(drain2_x, drain2_y)
tm1(drain2_x - 0.82, drain2_y - 0.82, cx_x + 1, drain2_y + 0.82)
rail_top = load[1]
out_y = cx_y + OUTPUT_COUPLING[1] / 2
m5(cx_x + OUTPUT_COUPLING[0], out_y - 1, WIDTH, out_y + 1)
pin(stage, "Metal5", "out", WIDTH - 1.5, out_y - 1, WIDTH, out_y + 1)

# rail, up between the mid bypass and the clamp MIM to the rail MIMs
rail_line_x = mid_x[1] + MID_CAP[0] + 2.15
rail_tap_x = rail_x[1] - 2
rail_turn_y = MID_ROW + MID_CAP[1] + 2
stack(stage, rail_top[0], rail_top[1], "Metal2", "Metal3")
m3(rail_top, (rail_line_x, rail_top[1]), (rail_line_x, rail_turn_y), (rail_tap_x, rail_turn_y),
   (rail_tap_x, TOP_ROW + 10))
stack(stage, rail_tap_x, TOP_ROW + 10, "Metal3", "TopMetal1")
tm1(rail_x[0] + RAIL_CAP[0] - 1, TOP_ROW + 2, rail_x[1] + 1, TOP_ROW + 14)

# rail switch
switch_x = rail_x[1] + RAIL_CAP[0] + 3.5
switch = split_mos(stage, "switch", "pmos", SWITCH, [12, 12], switch_x, TOP_ROW + 12)
pcell(stage, "ntap1", {"w": 14.6, "l": 1}, switch_x - 0.3, TOP_ROW + 18.3)
box(stage, "NWell", switch_x - 0.9, TOP_ROW + 9.5, switch_x + 14.9, TOP_ROW + 19.8)
drain = switch["drain"]
plate_tap(drain.left + 0.2, drain.center().y)
tm1(rail_x[1] + RAIL_CAP[0] - 1, drain.center().y - 0.82, drain.left + 1.02, drain.center().y + 0.82)
source = switch["source"]
vdd_top = TOP_ROW + 18.8
m2((source.right - 0.2, source.center().y), (source.right - 0.2, vdd_top))
stack(stage, source.right - 0.2, vdd_top, "Metal1", "Metal2")
stack(stage, source.right - 0.2, vdd_top, "Metal2", "Metal3")
m3((source.right - 0.2, vdd_top), (VDD_X, vdd_top))
stack(stage, VDD_X, vdd_top, "Metal2", "Metal3")
gx, gy = switch["gate"]
stack(stage, gx, gy, "Metal2", "Metal3")
m3((gx, gy), (gx, TOP_ROW + 8), (ENB_X, TOP_ROW + 8))
stack(stage, ENB_X, TOP_ROW + 8, "Metal2", "Metal3")

# Upper-gate divider, divider switch and drain2 hold, right of the interstage MIM. The
# divider taps gate2 on the MIM's bottom plate.
region_x = cc_right + 1.2
row_y = BAND + 4
pull_down = split_mos(stage, "gate2_pull_down", "nmos", SMALL, [1], region_x + 2.0, row_y)
diode_upper = split_mos(stage, "diode_upper", "nmos", SMALL, [1], region_x + 5.0, row_y)
diode_lower = split_mos(stage, "diode_lower", "nmos", SMALL, [1], region_x + 8.0, row_y)
gate2_y = pull_down["drain"].center().y
gate2_x = region_x + 0.2
stack(stage, gate2_x, gate2_y, "Metal2", "Metal5")
m5(cc_right, gate2_y - 0.2, gate2_x + 0.19, gate2_y + 0.2)
m2((gate2_x, gate2_y), (diode_upper["drain"].right, gate2_y))
m2(diode_upper["gate"], (diode_upper["gate"][0], gate2_y))
diode_x = diode_lower["gate"][0] - 0.7
m2((diode_upper["source"].left, diode_upper["source"].center().y),
   (diode_x, diode_upper["source"].center().y), (diode_x, gate2_y),
   (diode_lower["drain"].right, gate2_y))
m2((diode_x, diode_lower["gate"][1]), diode_lower["gate"])

tie_y = row_y + 2.5
pcell(stage, "ptap1", {"w": 9.5, "l": 1}, region_x, tie_y)
for device in (pull_down, diode_lower):
    x = device["source"].center().x
    m2((x, device["source"].center().y), (x, tie_y + 0.5))
    stack(stage, x, tie_y + 0.5, "Metal1", "Metal2")
stack(stage, region_x + 9.0, tie_y + 0.5, "Metal1", "Metal5")
m5(region_x + 8.6, SOURCE_ROW + SOURCE_CAP[1], region_x + 9.4, tie_y + 0.7)

divider = resistor(stage, DIVIDER, region_x + 0.4, BAND + 12.5)
gate2_tap, divtop = divider[0], divider[1]
stack(stage, gate2_tap[0], gate2_tap[1], "Metal2", "Metal5")
m5(cc_right, gate2_tap[1] - 0.2, gate2_tap[0] + 0.19, gate2_tap[1] + 0.2)

well_y = BAND + 17
divider_switch = split_mos(stage, "divider_switch", "pmos", DIVIDER_SWITCH, [1], region_x + 4.5, well_y + 3)
hold_p = split_mos(stage, "hold_p", "pmos", SMALL, [1], region_x + 8.0, well_y + 5)
pcell(stage, "ntap1", {"w": 7.5, "l": 1}, region_x + 3.0, well_y + 8.5)
box(stage, "NWell", region_x + 2.6, well_y, region_x + 10.9, well_y + 10)
m2(divtop, (divtop[0], well_y - 1.5), (divider_switch["drain"].center().x, well_y - 1.5),
   (divider_switch["drain"].center().x, divider_switch["drain"].center().y))

hold_n = split_mos(stage, "hold_n", "nmos", SMALL, [1], region_x + 8.0, BAND + 33, drains="up")
pcell(stage, "ptap1", {"w": 2, "l": 1}, region_x + 4.5, BAND + 32.5)

# hold drains up to drain2 on Metal4, over the lines that feed this corner
for device in (hold_p, hold_n):
    x, y = device["drain"].center().x, device["drain"].center().y
    stack(stage, x, y, "Metal2", "Metal4")
    wire(stage, "Metal4", [(x, y), (x, drain2_y)], LINE)
    stack(stage, x, drain2_y, "Metal2", "Metal4")
x, y = divider_switch["source"].left + 0.2, divider_switch["source"].center().y
stack(stage, x, y, "Metal2", "Metal3")
m3((x, y), (x, rail_top[1]), rail_top)

# rest resistor, clamp and its gate network above the output coupling
plate_x = clamp_cap_x + CLAMP_CAP[0] + 3.5
clamp = split_mos(stage, "clamp", "nmos", CLAMP, [1], plate_x + 12.5, MID_ROW + 3.5)
rest = resistor(stage, PLATE_REST, plate_x + 15.5, MID_ROW + 2.5)
for x, y in (clamp["drain"].center().x, clamp["drain"].center().y), rest[0]:
    stack(stage, x, y, "Metal2", "Metal5")
    m5(x - 0.2, cx_y + OUTPUT_COUPLING[1], x + 0.2, y)
pcell(stage, "ptap1", {"w": 9.5, "l": 1}, plate_x + 12, MID_ROW + 9)
for x, y in (clamp["source"].center().x, clamp["source"].center().y), rest[1]:
    m2((x, y), (x, MID_ROW + 9.5))
    stack(stage, x, MID_ROW + 9.5, "Metal1", "Metal2")
stack(stage, plate_x + 19.5, MID_ROW + 9.5, "Metal1", "Metal5")
m5(clamp_cap_x + CLAMP_CAP[0], MID_ROW + 9.1, plate_x + 19.9, MID_ROW + 9.9)

delay = resistor(stage, CLAMP_DELAY, plate_x, MID_ROW + 3.0)
rearm = split_mos(stage, "rearm", "pmos", REARM, [1], plate_x + 14, MID_ROW + 15)
pcell(stage, "ntap1", {"w": 4, "l": 1}, plate_x + 13, MID_ROW + 18)
box(stage, "NWell", plate_x + 12.6, MID_ROW + 12.5, plate_x + 17.4, MID_ROW + 19.5)
clamp_y = MID_ROW - 1.0
m2(delay[0], (delay[0][0], clamp_y), (clamp["gate"][0], clamp_y), clamp["gate"])
plate_tap(clamp_cap_x + CLAMP_CAP[0] + 1.6, clamp_y)
m2((clamp_cap_x + CLAMP_CAP[0] + 1.6, clamp_y), (delay[0][0], clamp_y))
tm1(clamp_cap_x + CLAMP_CAP[0] - 1, clamp_y - 0.82, clamp_cap_x + CLAMP_CAP[0] + 2.42, MID_ROW + 3)
x, y = rearm["drain"].left, rearm["drain"].center().y
m2((x, y), (plate_x + 11.4, y), (plate_x + 11.4, clamp_y))

# degeneration, footer and bias filter along the bottom
degeneration = resistor(stage, DEGENERATION, 19.0, SOURCE_ROW - 1.4 - 0.28 - DEGENERATION[1])
x, y = degeneration[1]
stack(stage, x, y, "Metal2", "TopMetal1")
tm1(x - 0.82, y - 0.82, x + 0.82, SOURCE_ROW + 1)

footer = split_mos(stage, "footer", "nmos", FOOTER, [12, 12], 25.0, 2.0, drains="up")
foot = footer["drain"]
m2(degeneration[0], (degeneration[0][0], foot.center().y), (foot.right, foot.center().y))
source = footer["source"]
for x in (source.left + 0.2, source.center().x, source.right - 0.2):
    box(stage, "Metal1", x - 0.145, 0.5, x + 0.145, source.top)
en_x = 24.0
m2(footer["gate"], (en_x, footer["gate"][1]), (en_x, 0))
pin(stage, "Metal2", "en", en_x - 0.15, 0, en_x + 0.15, 1)
stack(stage, en_x, 4.0, "Metal2", "Metal3")
m3((en_x, 4.0), (EN_X, 4.0))
stack(stage, EN_X, 4.0, "Metal2", "Metal3")

bias_filter = resistor(stage, BIAS_FILTER, 6.0, 2.6)
m2(bias_filter[0], (bias_filter[0][0], 0))
pin(stage, "Metal2", "vbgain", bias_filter[0][0] - 0.15, 0, bias_filter[0][0] + 0.15, 1)
vbf_cap_y = TOP_ROW + FILTER_CAP[1] / 2
m2(bias_filter[1], (bias_filter[1][0], 1.8), (VBF_X, 1.8), (VBF_X, vbf_cap_y))
plate_tap(VBF_X, vbf_cap_y)
tm1(VBF_X - 0.82, vbf_cap_y - 0.82, LEFT + 1, vbf_cap_y + 0.82)

tee = resistor(stage, TEE, LEFT + 1.3, input_y + INPUT_COUPLING[1] + 3.5, rotation=3)
m2(tee[0], (VBF_X, tee[0][1]))
stack(stage, tee[1][0], tee[1][1], "Metal2", "Metal5")
m5(tee[1][0] - 0.2, input_y + INPUT_COUPLING[1] - 1, tee[1][0] + 0.2, tee[1][1])

# Lines from the bottom pins. The divider and hold switches take theirs along the gap
# under the output coupling, where they pass only out and drain2, which the detector's
# coupling chain loads with close to a picofarad.
feed_y = {"vhold": BAND - 0.7, "dis": BAND - 1.3, "en": BAND - 1.9, "vdd": BAND - 2.5}
drop_x = {"vhold": region_x + 11.0, "dis": region_x + 11.6, "en": region_x + 12.2, "vdd": region_x + 12.8}
tops = {"vhold": BAND - 0.7, "dis": MID_ROW + 1.5, "en": MID_ROW + 16.5, "enb": TOP_ROW + 8, "vdd": vdd_top}
for net, x in [("vhold", VHOLD_X), ("dis", DIS_X), ("en", EN_X), ("enb", ENB_X), ("vdd", VDD_X)]:
    m2((x, 0), (x, tops[net]))
    pin(stage, "Metal2", net, x - 0.15, 0, x + 0.15, 1)
for net, x in [("vhold", VHOLD_X), ("dis", DIS_X), ("en", EN_X), ("vdd", VDD_X)]:
    y = feed_y[net]
    stack(stage, x, y, "Metal2", "Metal3")
    m3((x, y), (drop_x[net], y))
    stack(stage, drop_x[net], y, "Metal2", "Metal3")
feeds = {"vhold": [hold_n["source"], hold_p["source"]], "dis": [hold_n["gate"], divider_switch["gate"], pull_down["gate"]],
         "en": [hold_p["gate"]], "vdd": [(region_x + 10.0, well_y + 9.0)]}
for net, targets in feeds.items():
    x = drop_x[net]
    ys = []
    for target in targets:
        tx, ty = (target.center().x, target.center().y) if hasattr(target, "center") else target
        stack(stage, tx, ty, "Metal2", "Metal3")
        m3((tx, ty), (x, ty))
        stack(stage, x, ty, "Metal2", "Metal3")
        ys.append(ty)
    m2((x, feed_y[net]), (x, max(ys)))
stack(stage, region_x + 10.0, well_y + 9.0, "Metal1", "Metal2")

# clamp gate network
stack(stage, DIS_X, MID_ROW + 1.5, "Metal2", "Metal3")
m3((DIS_X, MID_ROW + 1.5), (delay[1][0], MID_ROW + 1.5))
stack(stage, delay[1][0], MID_ROW + 1.5, "Metal2", "Metal3")
m2(delay[1], (delay[1][0], MID_ROW + 1.5))
gx, gy = rearm["gate"]
stack(stage, gx, gy, "Metal2", "Metal3")
m3((gx, gy), (gx, MID_ROW + 16.5), (EN_X, MID_ROW + 16.5))
stack(stage, EN_X, MID_ROW + 16.5, "Metal2", "Metal3")
x, y = rearm["source"].right - 0.2, rearm["source"].center().y
m2((x, y), (x, MID_ROW + 18.5))
stack(stage, x, MID_ROW + 18.5, "Metal1", "Metal2")
stack(stage, plate_x + 16.5, MID_ROW + 18.5, "Metal1", "Metal3")
m3((plate_x + 16.5, MID_ROW + 18.5), (VDD_X, MID_ROW + 18.5))
stack(stage, VDD_X, MID_ROW + 18.5, "Metal2", "Metal3")

# vss pin
stack(stage, 50, 0.5, "Metal1", "Metal2")
pin(stage, "Metal2", "vss", 49.8, 0, 50.2, 1)


if __name__ == "__main__":
    write(stage, OUTPUT, twin=True)
    picture(OUTPUT, PICTURE, 292, 400)
    area = stage.dbbox()
    print("gain_stage_out %.1f x %.1f um" % (area.width(), area.height()))
