import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
INPUT_STAGE_PORTS = "vdd vss in out en enb vbp dis vhold1 gate fb".split()


def instances(text, cell):
    """Node lists of every instance of `cell`, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and cell in words:
            found.append(words[1:words.index(cell)])
    return found


def loop_joins(text):
    """(gate, fb) of every input stage: the level above must tie them together."""
    joins = []
    for cell in ("input_stage", "input_stage_qs"):
        for nodes in instances(text, cell):
            if len(nodes) != len(INPUT_STAGE_PORTS):
                raise ValueError("input stage with %d nodes" % len(nodes))
            joins.append((nodes[-2], nodes[-1]))
    return joins


def wire_loads(text):
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw_"):
            loads[words[0].lower()] = words[3].lower()
    return loads


# Every level above the input stage closes its loop, except the stability bench, which opens it.
@pytest.mark.parametrize("path", ["spice/chain.spice", "benches/rfgain.sp", "benches/gain_models.sp",
                                  "benches/power_blocks.sp", "model/decks.py"])
def test_input_stage_loop_closed(path):
    joins = loop_joins((ROOT / path).read_text())
    assert joins
    assert all(gate == fb for gate, fb in joins)


def test_stability_bench_opens_loop():
    joins = loop_joins((ROOT / "benches/stability.sp").read_text())
    assert joins == [("x_input", "y_input")]


def test_open_loop_case_is_caught():
    joins = loop_joins((CASES / "chain_open_loop.spice").read_text())
    assert any(gate != fb for gate, fb in joins)


def test_wrong_port_count_is_refused():
    with pytest.raises(ValueError):
        loop_joins("XIN vdd vss rfin rf1 en enb vbp dis vhold1 gin input_stage_qs\n")


# The AC benches wire the stages themselves, with the chain level's loads between blocks.
def test_ac_wire_loads_match_chain():
    chain = wire_loads((ROOT / "spice/chain.spice").read_text())
    shared = wire_loads((ROOT / "benches/chain_wires.inc").read_text())
    assert shared
    for name, value in shared.items():
        assert chain.get(name) == value, name
