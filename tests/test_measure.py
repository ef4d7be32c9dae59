import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def exponential(time, start, initial, final, tau):
    return [initial if moment < start else final + (initial - final) * math.exp(-(moment - start) / tau)
            for moment in time]


# settling

def test_settle_time_of_an_exponential():
    time = [index * 1e-9 for index in range(20001)]
    values = exponential(time, 1e-6, 0.0, 0.5, 0.2e-6)
    # 2% of 0.5 V is reached after tau * ln(50)
    expected = 0.2e-6 * math.log(50)
    assert measure.settle_time(time, values, 1e-6, 0.01) == pytest.approx(expected, abs=2e-9)


def test_settle_time_of_a_falling_node():
    time = [index * 1e-9 for index in range(20001)]
    values = exponential(time, 1e-6, 0.5, 0.1, 0.1e-6)
    expected = 0.1e-6 * math.log(0.4 / 1e-3)
    assert measure.settle_time(time, values, 1e-6, 1e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_inside_band_is_zero():
    time = [index * 1e-9 for index in range(1001)]
    values = [0.3] * len(time)
    assert measure.settle_time(time, values, 0.2e-6, 1e-3) == 0.0


def startup_table(tmp_path, tau_a, tau_b):
    time = [index * 2e-9 for index in range(5001)]
    return write_table(tmp_path / "startup.txt", {
        "time": time,
        "node_a": exponential(time, 1e-6, 0.0, 0.5, tau_a),
        "node_b": exponential(time, 1e-6, 0.0, 0.5, tau_b),
        "gate": exponential(time, 1e-6, 0.6, 0.55, 0.1e-6),
        "vbdet": [0.55] * len(time),
        "out": exponential(time, 1e-6, 0.0, 0.7, 0.5e-6),
    })


@pytest.mark.parametrize("tau_a, tau_b", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_startup_takes_the_slowest_node_in_either_order(tmp_path, tau_a, tau_b):
    table = measure.read_table(startup_table(tmp_path, tau_a, tau_b))
    figures = measure.startup(table, 1e-6, ["node_a", "node_b"], [("gate", "vbdet")], ["out"])
    assert figures["gated_us"] == pytest.approx(0.3 * math.log(50), abs=0.005)
    assert figures["gate_us"] == pytest.approx(0.1 * math.log(0.05 / 0.3e-3), abs=0.005)
    assert figures["output_us"] == pytest.approx(0.5 * math.log(0.7 / 1e-3), abs=0.005)
    assert figures["settle_us"] == pytest.approx(figures["output_us"])


def test_gate_below_reference_counts_too(tmp_path):
    time = [index * 2e-9 for index in range(5001)]
    path = write_table(tmp_path / "startup.txt", {
        "time": time,
        "node": [0.5] * len(time),
        "gate": exponential(time, 1e-6, 0.50, 0.55, 0.2e-6),
        "vbdet": [0.55] * len(time),
        "out": [0.7] * len(time),
    })
    figures = measure.startup(measure.read_table(path), 1e-6, ["node"], [("gate", "vbdet")], ["out"])
    assert figures["gate_us"] == pytest.approx(0.2 * math.log(0.05 / 0.3e-3), abs=0.005)


def test_startup_command_prints_figures(tmp_path, capsys):
    path = startup_table(tmp_path, 0.1e-6, 0.2e-6)
    status = measure.main(["startup", str(path), "--start", "1e-6", "--relative", "node_a", "node_b",
                           "--gate", "gate:vbdet", "--absolute", "out"])
    assert status == 0
    assert "settle_us = " in capsys.readouterr().out


# bits

def bits_table(tmp_path, levels, supply=1.2):
    time, out, valid = [], [], []
    step = 0.1e-6
    previous = 0.0
    for index, level in enumerate(levels):
        start = 7e-6 * (index + 1)
        high = level * supply
        for moment, out_level, valid_level in [
                (start - 2 * step, previous, 0.0), (start, high, 0.0), (start + step, high, supply),
                (start + 10 * step, high, supply), (start + 11 * step, high, 0.0)]:
            time.append(moment)
            out.append(out_level)
            valid.append(valid_level)
        previous = high
    return write_table(tmp_path / "chain.txt", {"time": time, "bit_out": out, "bit_valid": valid})


def test_decode_counts_correct_bits(tmp_path):
    table = measure.read_table(bits_table(tmp_path, [0, 1, 0]))
    figures = measure.decode(table, [0, 1, 0], 1.2)
    assert (figures["bit1"], figures["bit2"], figures["bit3"]) == (0, 1, 0)
    assert figures["bits_correct"] == 3


def test_decode_catches_inverted_bits(tmp_path):
    table = measure.read_table(bits_table(tmp_path, [1, 0, 1]))
    assert measure.decode(table, [0, 1, 0], 1.2)["bits_correct"] == 0


def test_decode_catches_one_wrong_bit(tmp_path):
    table = measure.read_table(bits_table(tmp_path, [0, 0, 0]))
    assert measure.decode(table, [0, 1, 0], 1.2)["bits_correct"] == 2


def test_decode_fails_on_a_missing_bit(tmp_path):
    table = measure.read_table(bits_table(tmp_path, [0, 1]))
    with pytest.raises(measure.MeasureError):
        measure.decode(table, [0, 1, 0], 1.2)


# detector step

def step_table(tmp_path, final, quiet=-6e-3, gain=2.0, offset=0.5, tau=0.5e-6, ripple=1e-4):
    time = [index * 5e-11 for index in range(30401)]
    comparison = [final + (quiet - final) * math.exp(-moment / tau)
                  + ripple * math.sin(2 * math.pi * 915e6 * moment) for moment in time]
    return write_table(tmp_path / "step.txt", {
        "time": time,
        "comparison": comparison,
        "quiet": [quiet] * len(time),
        "replica_gain": [gain] * len(time),
        "offset_mv": [offset] * len(time),
    })


WINDOWS = [0.8e-6, 1.1e-6, 1.4e-6]


def test_step_is_the_settled_shift_over_the_replica_gain(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=3.4e-3))
    figures = measure.offset_figures(table, WINDOWS, 0.1e-6)
    # (3.4 mV + 6 mV) / 2 at the detector input
    assert figures["step_mv"] == pytest.approx(4.7, rel=2e-3)
    assert figures["offset_per_step"] == pytest.approx(0.5 / 4.7, rel=2e-3)
    assert 90 < figures["step_settled_pct"] < 97


def test_step_scales_with_the_replica_gain(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=3.4e-3, gain=4.0))
    assert measure.offset_figures(table, WINDOWS, 0.1e-6)["step_mv"] == pytest.approx(2.35, rel=2e-3)


def test_negative_offset_keeps_its_sign(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=3.4e-3, offset=-0.5))
    assert measure.offset_figures(table, WINDOWS, 0.1e-6)["offset_per_step"] < 0


def test_step_of_the_wrong_sign_fails(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=-9e-3))
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(table, WINDOWS, 0.1e-6)


def test_negative_replica_gain_fails(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=3.4e-3, gain=-2.0))
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(table, WINDOWS, 0.1e-6)


def test_unsettled_ramp_is_refused(tmp_path):
    time = [index * 1e-9 for index in range(1601)]
    ramp = [1e3 * moment for moment in time]
    with pytest.raises(measure.MeasureError):
        measure.settled_value(time, ramp, WINDOWS, 0.1e-6)


def test_window_past_the_run_fails(tmp_path):
    table = measure.read_table(step_table(tmp_path, final=3.4e-3))
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(table, [1.0e-6, 1.3e-6, 1.6e-6], 0.1e-6)


def test_step_command_needs_no_offset(tmp_path, capsys):
    path = step_table(tmp_path, final=3.4e-3)
    table = measure.read_table(path)
    del table["offset_mv"]
    write_table(path, table)
    status = measure.main(["step", str(path), "--windows", "0.8e-6", "1.1e-6", "1.4e-6", "--width", "1e-7"])
    assert status == 0
    assert "step_mv = 4.7" in capsys.readouterr().out
    assert measure.main(["offset", str(path), "--windows", "0.8e-6", "1.1e-6", "1.4e-6", "--width", "1e-7"]) == 1


def test_offset_command_needs_its_windows(tmp_path):
    path = step_table(tmp_path, final=3.4e-3)
    assert measure.main(["offset", str(path), "--width", "1e-7"]) == 1


# bad input

def test_missing_table_fails(tmp_path, capsys):
    assert measure.main(["chain", str(tmp_path / "none.txt"), "--supply", "1.2"]) == 1
    assert "error" in capsys.readouterr().err


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_table.txt")


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "chain.txt", {"time": [0.0, 1.0, 2.0], "bit_out": [0.0, 0.0, 0.0]})
    with pytest.raises(measure.MeasureError):
        measure.decode(measure.read_table(path), [0, 1, 0], 1.2)


def test_bad_gate_pair_fails(tmp_path):
    path = startup_table(tmp_path, 0.1e-6, 0.2e-6)
    assert measure.main(["startup", str(path), "--start", "1e-6", "--relative", "node_a",
                         "--gate", "gate", "--absolute", "out"]) == 1
