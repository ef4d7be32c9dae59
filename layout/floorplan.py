# Floorplan of the drawn blocks: placement, picture and the route lengths between pins
import re
import sys

from rows import db, layout, picture

OUTPUT = "build/layout/floorplan.gds"
PICTURE = "doc/floorplan.png"
CHAIN = "spice/chain.spice"
GAP = 10.0
FF_PER_UM = 0.1
# Bias lines run in a channel of their own, with a vss track between them and the switch
# drives; what still couples is taken as 0.005 fF per um of parallel run.
SHIELDED_FF_PER_UM = 0.005
SENSITIVE = ["vbdet", "vbgain", "vbn"]
DRIVES = ["en", "enb", "dis"]

# signal order along one edge, each block's RF input at the height of the previous output,
# and the tree above the gain stages
ROW = ["XIN", "XG1", "XG2", "XG3", "XCORE"]
RF_IN = {"XG1": "in", "XG2": "in", "XG3": "in", "XCORE": "rf"}
RF_OUT = {"XIN": "out", "XG1": "out", "XG2": "out", "XG3": "out"}
ABOVE = {"XBIAS": "XG2"}
# the switch drivers sit under the middle of the row
DRIVERS = ["XDEN", "XDENB", "XDDIS", "XDSMP", "XDOUT"]
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def subckt_ports(cell):
    path = "build/spice/%s.spice" % cell if cell.endswith("_qs") else "spice/%s.spice" % cell
    text = re.sub(r"\n\+", " ", open(path).read())
    match = re.search(r"^\.subckt %s ((?:\S+ ?)+)$" % cell, text, re.M)
    return [word for word in match.group(1).split() if "=" not in word]


def chain_instances():
    text = re.sub(r"\n\+", " ", open(CHAIN).read())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ROW + list(ABOVE):
            found[words[0]] = (words[-1], words[1:-1])
    return found


def pins(cell):
    """Port label positions of a drawn block, in its own um."""
    source = db.Layout()
    source.read("build/layout/%s.gds" % cell)
    top = source.top_cell()
    found = {}
    for layer in TEXT_LAYERS:
        index = source.find_layer(*layer)
        if index is None:
            continue
        for shape in top.each_shape(index):
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((shape.dtext.x, shape.dtext.y))
    return source, top, found


def place():
    instances = chain_instances()
    top = layout.create_cell("floorplan")
    origin, boxes, labels = {}, {}, {}
    x = 0.0
    for name in ROW + list(ABOVE):
        cell, _ = instances[name]
        drawn = cell[:-3] if cell.endswith("_qs") else cell
        source, block, found = pins(drawn)
        target = layout.create_cell(name.lower() + "_" + drawn)
        target.copy_tree(block)
        box = target.dbbox()
        if name in ABOVE:
            below = ABOVE[name]
            ox = origin[below][0] + boxes[below].center().x - box.center().x
            oy = max(b.top for b in boxes.values()) + 3 * GAP - box.bottom
        else:
            ox, oy = x - box.left, -box.bottom
            if name in RF_IN:
                previous = ROW[ROW.index(name) - 1]
                oy = labels[previous][RF_OUT[previous]][0][1] - found[RF_IN[name]][0][1]
            x += box.width() + GAP
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(ox, oy)))
        origin[name] = (ox, oy)
        boxes[name] = db.DBox(box.left, box.bottom, box.right, box.top)
        labels[name] = {net: [(px + ox, py + oy) for px, py in spots] for net, spots in found.items()}
    return top, instances, origin, boxes, labels


def routes(instances, labels, boxes, origin):
    """Trunk length of each net between blocks: the span of its pins in x plus in y."""
    reach = {}
    for name, (cell, nodes) in instances.items():
        for port, net in zip(subckt_ports(cell), nodes):
            if net in ("vdd", "vss"):
                continue
            if port not in labels[name]:
                sys.exit("%s (%s) has no pin %s" % (name, cell, port))
            reach.setdefault(net, []).append(labels[name][port][0])
    # drivers: the gate lines' under the middle of the row, the strobe's under the core
    bottom = min(origin[n][1] + boxes[n].bottom for n in ROW) - GAP
    middle = (origin["XG2"][0] + boxes["XG2"].center().x, bottom)
    for net in DRIVES:
        reach.setdefault(net, []).append(middle)
    reach["smp"].append((origin["XCORE"][0] + boxes["XCORE"].left, bottom))
    lengths, spans = {}, {}
    for net, spots in reach.items():
        if len(spots) < 2:
            continue
        xs, ys = [p[0] for p in spots], [p[1] for p in spots]
        lengths[net] = (max(xs) - min(xs)) + (max(ys) - min(ys))
        spans[net] = (min(xs), max(xs))
    coupling = {}
    for line in SENSITIVE:
        for drive in DRIVES:
            run = min(spans[line][1], spans[drive][1]) - max(spans[line][0], spans[drive][0])
            coupling[(line, drive)] = max(run, 0.0)
    return lengths, coupling


if __name__ == "__main__":
    top, instances, origin, boxes, labels = place()
    layout.write(OUTPUT)
    picture(OUTPUT, PICTURE, 800, 560, texts=False)
    area = top.dbbox()
    print("floorplan %.1f x %.1f um" % (area.width(), area.height()))
    for name in ROW + list(ABOVE):
        print("%-6s at (%.1f, %.1f), %.1f x %.1f um" % (name, origin[name][0] + boxes[name].left,
              origin[name][1] + boxes[name].bottom, boxes[name].width(), boxes[name].height()))
    lengths, coupling = routes(instances, labels, boxes, origin)
    print("net      route_um  estimate_fF")
    for net, length in sorted(lengths.items()):
        print("%-8s %8.1f %12.1f" % (net, length, length * FF_PER_UM))
    print("line     drive  parallel_um  coupling_fF")
    for (line, drive), run in sorted(coupling.items()):
        print("%-8s %-6s %11.1f %12.2f" % (line, drive, run, run * SHIELDED_FF_PER_UM))
