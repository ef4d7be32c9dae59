# Detector-plus-comparator core drawn from IHP's SG13_dev PCells
import os

from rows import (assemble, cap_row, cross_quad, interdigitated, layout, mos_row, nmos, pmos,
                  picture, resistor_row)

OUTPUT = "build/layout/core.gds"
PICTURE = "doc/core_layout.png"
PORTS = ["vdd", "vss", "rf", "vbdet", "vthr", "vbn", "en", "enb", "dis", "smp", "q", "qb", "vpark", "vcas"]

# MOS sizes in um: (w, l, fingers)
DETECTOR_RF = (30, 5, 1)
DETECTOR_DC = (36, 8, 1)
DETECTOR_CASCODE = (10, 1, 1)
DETECTOR_TAIL = (8, 2, 2)
DETECTOR_LOAD = (16, 12.5, 1)
DETECTOR_LOWPASS = (7, 14, 1)
DISCHARGE = (0.5, 1, 1)
PREAMP_INPUT = (40, 10, 1)
PREAMP_TAIL = (20, 2, 5)
LATCH_INPUT = (32, 2, 1)
LATCH_TAIL = (2, 0.5, 1)
LATCH_CROSS = (8, 1, 1)
TAIL_SWITCH = (2, 0.13, 1)
LOAD_SWITCH = (4, 0.13, 1)
PRECHARGE = (2, 0.13, 1)
BUFFER_N = (0.5, 0.13, 1)
BUFFER_P = (1, 0.13, 1)
NAND = (1, 0.13, 1)

# rppd (w, l, bends) and MIM (w, l) in um
GATE_BIAS = (0.5, 12, 7)
TAIL_FILTER = (0.5, 12, 7)
PREAMP_LOAD = (0.5, 13, 9)
COUPLING = (45, 45)
SOURCE_HOLD = (40, 40)
FILTER_CAP = (20, 20)
KICKBACK_HOLD = (36, 36)
INTEGRATION = (20, 20)

# units per device in the matched arrays
DETECTOR_UNITS = 2
LOAD_UNITS = 2
PREAMP_UNITS = 4
PREAMP_UNIT_FINGERS = 2
LATCH_UNITS = 4


# differential nets, routed side by side
PAIRS = [("sa_outp", "sa_outn"), ("sa_outpb", "sa_outnb"), ("sa_x", "sa_y"), ("sa_set", "sa_reset"),
         ("sa_stackq", "sa_stackqb"), ("q", "qb"), ("ap", "an"), ("dp", "dn"), ("rp", "rn"),
         ("pre_loadp", "pre_loadn")]
PARTNERS = dict(PAIRS + [(b, a) for a, b in PAIRS])


# Circuit: nets are flat, with a prefix per block
def detector(p, rf, vg, vref, outp, outn):
    return {
        "rf": nmos(DETECTOR_RF, p + "drainn", p + "gate", p + "source", units=DETECTOR_UNITS),
        "dc": nmos(DETECTOR_DC, p + "drainp", vref, p + "source", units=DETECTOR_UNITS),
        "cascode_n": nmos(DETECTOR_CASCODE, outn, "vcas", p + "drainn"),
        "cascode_p": nmos(DETECTOR_CASCODE, outp, "vcas", p + "drainp"),
        "tail": nmos(DETECTOR_TAIL, p + "tail", p + "vbf", "vss"),
        "tail_switch": nmos(TAIL_SWITCH, p + "source", "en", p + "tail"),
        "load_p": pmos(DETECTOR_LOAD, outp, outp, p + "loadp", units=LOAD_UNITS),
        "load_n": pmos(DETECTOR_LOAD, outn, outn, p + "loadn", units=LOAD_UNITS),
        "switch_p": pmos(LOAD_SWITCH, p + "loadp", "enb", "vdd"),
        "switch_n": pmos(LOAD_SWITCH, p + "loadn", "enb", "vdd"),
        "lowpass_p": nmos(DETECTOR_LOWPASS, "vss", outp, "vss"),
        "lowpass_n": nmos(DETECTOR_LOWPASS, "vss", outn, "vss"),
        "discharge_p": nmos(DISCHARGE, outp, "dis", "vpark"),
        "discharge_n": nmos(DISCHARGE, outn, "dis", "vpark"),
        "gate_bias": (GATE_BIAS, vg, p + "gate"),
        "tail_filter": (TAIL_FILTER, "vbn", p + "vbf"),
        "coupling": (COUPLING, rf, p + "gate"),
        "source_hold": (SOURCE_HOLD, p + "source", "vss"),
        "filter": (FILTER_CAP, p + "vbf", "vss"),
    }


def preamp(p, dp, dn, rp, rn, outp, outn):
    split = {"units": PREAMP_UNITS, "fingers": PREAMP_UNIT_FINGERS}
    return {
        "dp": nmos(PREAMP_INPUT, outn, dp, p + "sourcea", **split),
        "dn": nmos(PREAMP_INPUT, outp, dn, p + "sourcea", **split),
        "rp": nmos(PREAMP_INPUT, outp, rp, p + "sourceb", **split),
        "rn": nmos(PREAMP_INPUT, outn, rn, p + "sourceb", **split),
        "tail_a": nmos(PREAMP_TAIL, p + "taila", p + "vbf", "vss"),
        "tail_b": nmos(PREAMP_TAIL, p + "tailb", p + "vbf", "vss"),
        "switch_a": nmos(TAIL_SWITCH, p + "sourcea", "en", p + "taila"),
        "switch_b": nmos(TAIL_SWITCH, p + "sourceb", "en", p + "tailb"),
        "switch_p": pmos(LOAD_SWITCH, p + "loadp", "enb", "vdd"),
        "switch_n": pmos(LOAD_SWITCH, p + "loadn", "enb", "vdd"),
        "discharge_p": nmos(DISCHARGE, outp, "dis", "vss"),
        "discharge_n": nmos(DISCHARGE, outn, "dis", "vss"),
        "tail_filter": (TAIL_FILTER, "vbn", p + "vbf"),
        "load_p": (PREAMP_LOAD, outp, p + "loadp"),
        "load_n": (PREAMP_LOAD, outn, p + "loadn"),
        "filter": (FILTER_CAP, p + "vbf", "vss"),
        "kickback_p": (KICKBACK_HOLD, outp, "vss"),
        "kickback_n": (KICKBACK_HOLD, outn, "vss"),
    }


def strongarm(p, inp, inn, clk, q, qb):
    n = {k: p + k for k in ["tail", "x", "y", "outp", "outn", "outpb", "outnb",
                            "set", "reset", "stackq", "stackqb"]}
    return {
        "tail": nmos(LATCH_TAIL, n["tail"], clk, "vss"),
        "inp": nmos(LATCH_INPUT, n["x"], inp, n["tail"], units=LATCH_UNITS),
        "inn": nmos(LATCH_INPUT, n["y"], inn, n["tail"], units=LATCH_UNITS),
        "cross_nx": nmos(LATCH_CROSS, n["outn"], n["outp"], n["x"]),
        "cross_ny": nmos(LATCH_CROSS, n["outp"], n["outn"], n["y"]),
        "cross_pn": pmos(LATCH_CROSS, n["outn"], n["outp"], "vdd"),
        "cross_pp": pmos(LATCH_CROSS, n["outp"], n["outn"], "vdd"),
        "precharge_outn": pmos(PRECHARGE, n["outn"], clk, "vdd"),
        "precharge_outp": pmos(PRECHARGE, n["outp"], clk, "vdd"),
        "precharge_x": pmos(PRECHARGE, n["x"], clk, "vdd"),
        "precharge_y": pmos(PRECHARGE, n["y"], clk, "vdd"),
        "buffer_n1p": pmos(BUFFER_P, n["outnb"], n["outn"], "vdd"),
        "buffer_n1n": nmos(BUFFER_N, n["outnb"], n["outn"], "vss"),
        "buffer_n2p": pmos(BUFFER_P, n["set"], n["outnb"], "vdd"),
        "buffer_n2n": nmos(BUFFER_N, n["set"], n["outnb"], "vss"),
        "buffer_p1p": pmos(BUFFER_P, n["outpb"], n["outp"], "vdd"),
        "buffer_p1n": nmos(BUFFER_N, n["outpb"], n["outp"], "vss"),
        "buffer_p2p": pmos(BUFFER_P, n["reset"], n["outpb"], "vdd"),
        "buffer_p2n": nmos(BUFFER_N, n["reset"], n["outpb"], "vss"),
        "q_set_p": pmos(NAND, q, n["set"], "vdd"),
        "q_hold_p": pmos(NAND, q, qb, "vdd"),
        "q_set_n": nmos(NAND, q, n["set"], n["stackq"]),
        "q_hold_n": nmos(NAND, n["stackq"], qb, "vss"),
        "qb_reset_p": pmos(NAND, qb, n["reset"], "vdd"),
        "qb_hold_p": pmos(NAND, qb, q, "vdd"),
        "qb_reset_n": nmos(NAND, qb, n["reset"], n["stackqb"]),
        "qb_hold_n": nmos(NAND, n["stackqb"], q, "vss"),
        "integration_x": (INTEGRATION, n["x"], "vss"),
        "integration_y": (INTEGRATION, n["y"], "vss"),
    }


det = detector("det_", "rf", "vbdet", "vbdet", "dp", "dn")
rep = detector("rep_", "vss", "vthr", "vbdet", "rp", "rn")
pre = preamp("pre_", "dp", "dn", "rp", "rn", "ap", "an")
latch = strongarm("sa_", "ap", "an", "smp", "q", "qb")


def members(block, names):
    return [block[name] for name in names]


latch_mos = {k: v for k, v in latch.items() if isinstance(v, dict) and k not in ("inp", "inn")}
latch_n = [v for v in latch_mos.values() if v["kind"] == "nmos"]
latch_p = [v for v in latch_mos.values() if v["kind"] == "pmos"]
preamp_rows = cross_quad([pre["dp"], pre["dn"], pre["rp"], pre["rn"]], PREAMP_UNITS)
pair_rows = cross_quad([det["rf"], det["dc"], rep["dc"], rep["rf"]], DETECTOR_UNITS)
load_rows = cross_quad([det["load_p"], det["load_n"], rep["load_n"], rep["load_p"]], LOAD_UNITS)
detector_n = ["cascode_p", "cascode_n", "lowpass_p", "lowpass_n", "tail", "tail_switch",
              "discharge_p", "discharge_n"]

ROWS = [
    (mos_row, interdigitated(latch["inp"], latch["inn"], LATCH_UNITS) + latch_n),
    (mos_row, latch_p + members(pre, ["switch_p", "switch_n"])),
    (mos_row, preamp_rows[0] + members(pre, ["tail_a", "switch_a", "discharge_p"])),
    (mos_row, preamp_rows[1] + members(pre, ["tail_b", "switch_b", "discharge_n"])),
    (mos_row, pair_rows[0] + members(det, detector_n)),
    (mos_row, pair_rows[1] + members(rep, detector_n)),
    (mos_row, load_rows[0] + members(det, ["switch_p", "switch_n"])),
    (mos_row, load_rows[1] + members(rep, ["switch_p", "switch_n"])),
    (resistor_row, [det["gate_bias"], rep["gate_bias"], det["tail_filter"], rep["tail_filter"],
                    pre["tail_filter"], pre["load_p"], pre["load_n"]]),
    (cap_row, [det["coupling"], rep["coupling"]]),
    (cap_row, [det["source_hold"], rep["source_hold"], det["filter"], rep["filter"]]),
    (cap_row, [pre["kickback_p"], pre["kickback_n"], pre["filter"],
               latch["integration_x"], latch["integration_y"]]),
]


if __name__ == "__main__":
    # the strobe takes the last track of its zone
    core = assemble("core", ROWS, PORTS, PARTNERS, last="smp")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    picture(OUTPUT, PICTURE)
    area = core.dbbox()
    print("core %.1f x %.1f um" % (area.width(), area.height()))
