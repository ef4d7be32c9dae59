# Current-reused gain stage drawn from IHP's SG13_dev PCells
from rows import Pen, box, layout, pcell, picture, pin, resistor, split_mos, stack, tap_ring, wire, write

OUTPUT = "build/layout/gain_stage.gds"
PICTURE = "doc/gain_stage_layout.png"

# MOS sizes in um: (w, l, fingers)
LOWER = (10, 0.13, 5)
UPPER = (26, 0.13, 2)
FOOTER = (40, 0.13, 8)
SWITCH = (40, 0.13, 8)
DIVIDER_SWITCH = (1, 0.13, 1)
SMALL = (0.3, 0.13, 1)

# rppd (w, l, bends) and MIM (w, l) in um
BIAS_FILTER = (0.5, 10, 3)
TEE = (0.5, 25, 3)
DEGENERATION = (2, 6.69, 0)
LOWER_LOAD = (1, 6.03, 0)
DIVIDER = (0.5, 37.6, 1)
UPPER_LOAD = (1, 12.4, 0)
INPUT_COUPLING = (22, 22)
INTERSTAGE = (45, 45)
FILTER_CAP = (58, 58)
RAIL_CAP = (52, 52)
# The source and mid bypasses are two MIMs each, because one MIM may hold at most
# 5625 um2 (MIM.g).
BYPASS = (56.57, 56.57)

# floorplan
GAP = 4.0
LINE = 0.3
LEFT = 4.0
RIGHT = LEFT + BYPASS[0] + GAP
WIDTH = 124.0
SOURCE_ROW = 16.0
BAND = SOURCE_ROW + BYPASS[1] + 3.43
MID_ROW = BAND + 52.0
TOP_ROW = MID_ROW + BYPASS[1] + GAP
HEIGHT = TOP_ROW + FILTER_CAP[1] + 2.9

# vertical lines at the left edge and under the right column
VBF_X = 2.3
VHOLD_X, DIS_X, EN_X, ENB_X, VDD_X, RAIL_X = (115.4 + i for i in range(6))

stage = layout.create_cell("gain_stage")
tap_ring(stage, 0, 0, WIDTH, HEIGHT)

pen = Pen(stage, LINE)
plate_tap, tm1, m5, m2, m3 = pen.plate_tap, pen.tm1, pen.m5, pen.m2, pen.m3


# Bypass MIMs with their bottom plates on vss. The RF band runs between the source
# bypass below and the mid bypass above, so that each section's source reaches its
# bypass straight down or up.
for x in (LEFT, RIGHT):
    pcell(stage, "cmim", {"w": BYPASS[0], "l": BYPASS[1]}, x, SOURCE_ROW)
    pcell(stage, "cmim", {"w": BYPASS[0], "l": BYPASS[1]}, x, MID_ROW)
pcell(stage, "cmim", {"w": FILTER_CAP[0], "l": FILTER_CAP[1]}, LEFT, TOP_ROW)
rail_cap_x = RIGHT + 1.43
pcell(stage, "cmim", {"w": RAIL_CAP[0], "l": RAIL_CAP[1]}, rail_cap_x, TOP_ROW)
for row in (SOURCE_ROW, MID_ROW):
    tm1(RIGHT - GAP - 1, row + 4, RIGHT + 1, row + BYPASS[1] - 4)
    m5(RIGHT - GAP, row + 4, RIGHT, row + BYPASS[1] - 4)
for x in (30, 90):
    m5(x - 1, MID_ROW + BYPASS[1], x + 1, TOP_ROW)
    m5(x - 1, HEIGHT - 3, x + 1, HEIGHT - 0.5)
    stack(stage, x, HEIGHT - 0.5, "Metal1", "Metal5")
for x in (45, 100):
    m5(x - 1, 0.5, x + 1, SOURCE_ROW)
    stack(stage, x, 0.5, "Metal1", "Metal5")

# Input coupling, top plate on in and bottom plate on gate1. Through 730 fF the bottom
# plate's parasitic loads the previous stage about as much on either side, so the
# schematic's order is kept.
input_x, input_y = LEFT + 1, BAND + 6
pcell(stage, "cmim", {"w": INPUT_COUPLING[0], "l": INPUT_COUPLING[1]}, input_x, input_y)
in_y = input_y + INPUT_COUPLING[1] / 2
tm1(0, in_y - 1, input_x + 1, in_y + 1)
pin(stage, "TopMetal1", "in", 0, in_y - 1, 1.64, in_y + 1)

# Lower section, drains up and sources down to the bypass
m1_x = input_x + INPUT_COUPLING[0] + 2.6
m1 = split_mos(stage, "lower", "nmos", LOWER, [3, 2], m1_x, BAND + 2.5, drains="up")
gate_x, gate_y = m1["gate"]
stack(stage, gate_x, gate_y, "Metal2", "Metal5")
m5(input_x + INPUT_COUPLING[0] - 0.5, gate_y - 0.2, gate_x + 0.19, input_y)

source = m1["source"]
m5(source.left, BAND - 1.5, source.right, source.top)
for x in (source.left + 0.2, source.center().x, source.right - 0.2):
    stack(stage, x, source.center().y, "Metal2", "Metal5")
for x in (source.left + 0.6, source.right - 0.6):
    plate_tap(x, BAND - 1.2, "Metal5")
tm1(source.left, SOURCE_ROW + BYPASS[1] - 1, source.right, BAND - 0.38)

# Local tie on the bypass's bottom plate, because the ring is more than 20 um away (LU.b)
pcell(stage, "ptap1", {"w": 7.5, "l": 1}, m1_x - 3.1, BAND + 0.4)
stack(stage, m1_x - 2.6, BAND + 0.9, "Metal1", "Metal5")
m5(m1_x - 3.0, SOURCE_ROW + BYPASS[1], m1_x - 2.2, BAND + 1.1)

# Interstage coupling, top plate on drain1 and bottom plate on gate2
cc_x, cc_y = m1_x + 7.9, BAND + 2
pcell(stage, "cmim", {"w": INTERSTAGE[0], "l": INTERSTAGE[1]}, cc_x, cc_y)
drain = m1["drain"]
drain1_x = cc_x - 1.4
m2((drain.left, drain.center().y), (drain1_x, drain.center().y))
plate_tap(drain1_x, drain.center().y)
tm1(drain1_x - 0.82, drain.center().y - 0.82, cc_x + 1, drain.center().y + 0.82)

# The lower load reaches drain1 and mid through the top plates of the interstage MIM
# and the mid bypass, so that neither node runs a wire across the band.
load_x = cc_x - 4.1
load = resistor(stage, LOWER_LOAD, load_x, BAND + 36)
plate_tap(drain1_x, load[0][1])
tm1(drain1_x - 0.82, load[0][1] - 0.82, cc_x + 1, load[0][1] + 0.82)
m2(load[0], (drain1_x, load[0][1]))
mid_tap_y = MID_ROW - 1.4
plate_tap(load[1][0], mid_tap_y)
m2(load[1], (load[1][0], mid_tap_y))
tm1(load[1][0] - 0.82, mid_tap_y - 0.82, load[1][0] + 0.82, MID_ROW + 1)

# Upper section, sources up to the bypass and drains down. Its two fingers stay one
# PCell: split in two, each finger would have its own drain, about 3 fF more on out.
m2_x = cc_x + INTERSTAGE[0] + 2.7
m2_device = split_mos(stage, "upper", "nmos", UPPER, [2], m2_x, MID_ROW - 1.7 - UPPER[0] / UPPER[2])
gate_x, gate_y = m2_device["gate"]
stack(stage, gate_x, gate_y, "Metal2", "Metal5")
m5(cc_x + INTERSTAGE[0], gate_y - 0.3, gate_x + 0.19, gate_y + 0.3)

source = m2_device["source"]
for x in (source.left + 0.2, source.right - 0.2):
    stack(stage, x, source.center().y, "Metal2", "TopMetal1")
m5(source.left, source.bottom, source.right, source.top)
tm1(source.left - 0.62, source.center().y - 0.82, source.right + 0.62, MID_ROW + 1)

# local tie
pcell(stage, "ptap1", {"w": 1, "l": 11}, m2_x - 1.6, MID_ROW - 14)
stack(stage, m2_x - 1.1, MID_ROW - 3.4, "Metal1", "Metal5")
m5(m2_x - 1.5, MID_ROW - 3.6, m2_x - 0.7, MID_ROW)

# upper load and out
drain = m2_device["drain"]
load = resistor(stage, UPPER_LOAD, m2_x + 2.8, drain.center().y + 0.28)
out_y = drain.center().y
m2((drain.left, out_y), (load[0][0] + 1.5, out_y))
stack(stage, load[0][0] + 1.5, out_y, "Metal2", "Metal5")
wire(stage, "Metal5", [(load[0][0] + 1.5, out_y), (WIDTH, out_y)], 0.5)
pin(stage, "Metal5", "out", WIDTH - 1.5, out_y - 0.25, WIDTH, out_y + 0.25)
rail_top = load[1]

# switch, divider top and out hold in one well
well_x = m2_x + 7
switch = split_mos(stage, "switch", "pmos", SWITCH, [8], well_x + 1.5, MID_ROW - 9)
divider_switch = split_mos(stage, "divider_switch", "pmos", DIVIDER_SWITCH, [1], well_x + 8.5, MID_ROW - 6.5)
hold_p = split_mos(stage, "hold_p", "pmos", SMALL, [1], well_x + 12.5, MID_ROW - 5.5)
pcell(stage, "ntap1", {"w": 16, "l": 1}, well_x + 0.5, MID_ROW - 2.8)
box(stage, "NWell", well_x, MID_ROW - 11.8, well_x + 17, MID_ROW - 1.3)

# rail up to its bypass
m2(rail_top, (rail_top[0], switch["drain"].center().y), (switch["drain"].right, switch["drain"].center().y))
rail_y = rail_top[1]
stack(stage, rail_top[0], rail_y, "Metal2", "Metal3")
m3(rail_top, (RAIL_X, rail_y))
x = divider_switch["source"].center().x
stack(stage, x, divider_switch["source"].center().y, "Metal2", "Metal3")
m3((x, rail_y), (x, divider_switch["source"].center().y))
stack(stage, RAIL_X, rail_y, "Metal2", "Metal3")
rail_tap_x, rail_tap_y = rail_cap_x + RAIL_CAP[0] - 6, TOP_ROW - 1.77
m2((RAIL_X, rail_y), (RAIL_X, rail_tap_y))
stack(stage, RAIL_X, rail_tap_y, "Metal2", "Metal3")
m3((RAIL_X, rail_tap_y), (rail_tap_x, rail_tap_y))
stack(stage, rail_tap_x, rail_tap_y, "Metal3", "TopMetal1")
tm1(rail_tap_x - 0.82, rail_tap_y - 0.82, rail_tap_x + 0.82, TOP_ROW + 1)

# vdd
vdd_y = MID_ROW - 2.3
source = switch["source"]
m2((source.left + 0.2, source.center().y), (source.left + 0.2, vdd_y))
stack(stage, source.left + 0.2, vdd_y, "Metal1", "Metal2")
stack(stage, well_x + 15.5, vdd_y, "Metal1", "Metal3")
m3((well_x + 15.5, vdd_y), (VDD_X, vdd_y))
stack(stage, VDD_X, vdd_y, "Metal2", "Metal3")

# hold switches
hold_n = split_mos(stage, "hold_n", "nmos", SMALL, [1], well_x + 12.5, out_y - 2.55, drains="up")
pcell(stage, "ptap1", {"w": 2, "l": 1}, well_x + 9.5, out_y - 3.5)
for device in (hold_p, hold_n):
    x, y = device["drain"].center().x, device["drain"].center().y
    m2((x, y), (x, out_y))
    stack(stage, x, out_y, "Metal2", "Metal5")

# Upper-gate divider. It taps gate2 on the interstage MIM's bottom plate.
divider_x, divider_y = cc_x + INTERSTAGE[0] + 1.5, BAND + 25
divider = resistor(stage, DIVIDER, divider_x, divider_y, rotation=3)
gate2_tap, divtop = divider[0], divider[1]
stack(stage, gate2_tap[0], gate2_tap[1], "Metal2", "Metal5")
m5(cc_x + INTERSTAGE[0], gate2_tap[1] - 0.2, gate2_tap[0] + 0.19, gate2_tap[1] + 0.2)
x = divider_switch["drain"].center().x
m2(divtop, (divtop[0], divider_y - 2.5))
stack(stage, divtop[0], divider_y - 2.5, "Metal2", "Metal3")
m3((divtop[0], divider_y - 2.5), (x, divider_y - 2.5))
stack(stage, x, divider_y - 2.5, "Metal2", "Metal3")
m2((x, divider_y - 2.5), (x, divider_switch["drain"].center().y))

row_y = BAND + 4
pull_down = split_mos(stage, "gate2_pull_down", "nmos", SMALL, [1], cc_x + INTERSTAGE[0] + 3.5, row_y)
diode_upper = split_mos(stage, "diode_upper", "nmos", SMALL, [1], cc_x + INTERSTAGE[0] + 6.5, row_y)
diode_lower = split_mos(stage, "diode_lower", "nmos", SMALL, [1], cc_x + INTERSTAGE[0] + 9.5, row_y)
gate2_y = pull_down["drain"].center().y
gate2_x = cc_x + INTERSTAGE[0] + 1.4
stack(stage, gate2_x, gate2_y, "Metal2", "Metal5")
m5(cc_x + INTERSTAGE[0], gate2_y - 0.2, gate2_x + 0.19, gate2_y + 0.2)
m2((gate2_x, gate2_y), (diode_upper["drain"].right, gate2_y))
m2(diode_upper["gate"], (diode_upper["gate"][0], gate2_y))
diode_x = diode_lower["gate"][0] - 0.7
m2((diode_upper["source"].left, diode_upper["source"].center().y),
   (diode_x, diode_upper["source"].center().y), (diode_x, gate2_y),
   (diode_lower["drain"].right, gate2_y))
m2((diode_x, diode_lower["gate"][1]), diode_lower["gate"])

# their tie and vss
tie_y = row_y + 2.5
pcell(stage, "ptap1", {"w": 10, "l": 1}, cc_x + INTERSTAGE[0] + 1, tie_y)
for device in (pull_down, diode_lower):
    x = device["source"].center().x
    m2((x, device["source"].center().y), (x, tie_y + 0.5))
    stack(stage, x, tie_y + 0.5, "Metal1", "Metal2")
stack(stage, cc_x + INTERSTAGE[0] + 10.5, tie_y + 0.5, "Metal1", "Metal5")
m5(cc_x + INTERSTAGE[0] + 10.1, SOURCE_ROW + BYPASS[1], cc_x + INTERSTAGE[0] + 10.9, tie_y + 0.7)

# degeneration, footer and bias filter along the bottom
degeneration = resistor(stage, DEGENERATION, 20.0, SOURCE_ROW - 1.4 - 0.28 - DEGENERATION[1])
x, y = degeneration[1]
stack(stage, x, y, "Metal2", "TopMetal1")
tm1(x - 0.82, y - 0.82, x + 0.82, SOURCE_ROW + 1)

footer = split_mos(stage, "footer", "nmos", FOOTER, [8], 24.0, 2.0, drains="up")
foot = footer["drain"]
m2(degeneration[0], (degeneration[0][0], foot.center().y), (foot.right, foot.center().y))
source = footer["source"]
for x in (source.left + 0.2, source.right - 0.2):
    box(stage, "Metal1", x - 0.145, 0.5, x + 0.145, source.top)
en_x = 23.0
m2(footer["gate"], (en_x, footer["gate"][1]), (en_x, 0))
pin(stage, "Metal2", "en", en_x - 0.15, 0, en_x + 0.15, 1)
stack(stage, en_x, 4.0, "Metal2", "Metal3")
m3((en_x, 4.0), (EN_X, 4.0))
stack(stage, EN_X, 4.0, "Metal2", "Metal3")

bias_filter = resistor(stage, BIAS_FILTER, 6.0, 2.6)
m2(bias_filter[0], (bias_filter[0][0], 0))
pin(stage, "Metal2", "vbgain", bias_filter[0][0] - 0.15, 0, bias_filter[0][0] + 0.15, 1)
m2(bias_filter[1], (bias_filter[1][0], 1.8), (VBF_X, 1.8), (VBF_X, TOP_ROW + FILTER_CAP[1] / 2))
vbf_cap_y = TOP_ROW + FILTER_CAP[1] / 2
plate_tap(VBF_X, vbf_cap_y)
tm1(VBF_X - 0.82, vbf_cap_y - 0.82, LEFT + 1, vbf_cap_y + 0.82)

# tee to gate1
tee = resistor(stage, TEE, LEFT + 1.3, input_y + INPUT_COUPLING[1] + 3.5, rotation=3)
m2(tee[0], (VBF_X, tee[0][1]))
stack(stage, tee[1][0], tee[1][1], "Metal2", "Metal5")
m5(tee[1][0] - 0.2, input_y + INPUT_COUPLING[1] - 1, tee[1][0] + 0.2, tee[1][1])

# lines from the bottom pins
for net, x, top in [("vhold", VHOLD_X, hold_p["source"].center().y), ("dis", DIS_X, divider_switch["gate"][1]),
                    ("en", EN_X, hold_p["gate"][1]), ("enb", ENB_X, switch["gate"][1]), ("vdd", VDD_X, vdd_y)]:
    m2((x, 0), (x, top))
    pin(stage, "Metal2", net, x - 0.15, 0, x + 0.15, 1)
for device, x in [(hold_p, VHOLD_X), (hold_n, VHOLD_X)]:
    y = device["source"].center().y
    stack(stage, device["source"].center().x, y, "Metal2", "Metal3")
    m3((device["source"].center().x, y), (x, y))
    stack(stage, x, y, "Metal2", "Metal3")
for (gx, gy), x in [(divider_switch["gate"], DIS_X), (hold_n["gate"], DIS_X), (pull_down["gate"], DIS_X),
                    (hold_p["gate"], EN_X), (switch["gate"], ENB_X)]:
    y = gy if (gx, gy) != pull_down["gate"] else BAND + 1.0
    stack(stage, gx, gy, "Metal2", "Metal3")
    m3((gx, gy), (gx, y), (x, y))
    stack(stage, x, y, "Metal2", "Metal3")

# vss pin
stack(stage, 50, 0.5, "Metal1", "Metal2")
pin(stage, "Metal2", "vss", 49.8, 0, 50.2, 1)


if __name__ == "__main__":
    write(stage, OUTPUT, twin=True)
    picture(OUTPUT, PICTURE, 210, 400)
    area = stage.dbbox()
    print("gain_stage %.1f x %.1f um" % (area.width(), area.height()))
