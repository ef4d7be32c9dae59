"""Figures of the startup, chain, offset and step-level benches, read from the tables that their decks write."""

import argparse
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if scale not in columns:
        raise MeasureError(f"{path}: no {scale} column")
    points = columns[scale]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# settling

def settle_time(time, values, start, tolerance, target=None):
    """Time after start at which values last lie outside target +- tolerance.

    The target defaults to the last value. Zero means inside the band from start on.
    """
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start} outside the run")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if target is None:
        target = values[-1]
    last = start
    for moment, value in zip(time, values):
        if moment >= start and abs(value - target) > tolerance:
            last = moment
    return last - start


def startup(table, start, relative_nodes, gate_pairs, absolute_nodes):
    """Settling figures of the startup bench, in us.

    relative_nodes settle to 2% of their final values; in gate_pairs (gate, reference)
    the gate settles to 0.3 mV of the reference and the reference to 0.3 mV of its own
    final value; absolute_nodes (detector outputs) settle to 1 mV.
    """
    time = column(table, "time")
    figures = {}
    figures["gated_us"] = max(
        settle_time(time, column(table, node), start, 0.02 * abs(column(table, node)[-1]))
        for node in relative_nodes) * 1e6
    offsets = []
    for gate, reference in gate_pairs:
        difference = [a - b for a, b in zip(column(table, gate), column(table, reference))]
        offsets.append(settle_time(time, difference, start, 0.3e-3, target=0.0))
        offsets.append(settle_time(time, column(table, reference), start, 0.3e-3))
    figures["gate_us"] = max(offsets) * 1e6
    figures["output_us"] = max(
        settle_time(time, column(table, node), start, 1e-3) for node in absolute_nodes) * 1e6
    figures["settle_us"] = max(figures["gated_us"], figures["gate_us"], figures["output_us"])
    return figures


# bits

def falling_edges(time, values, level):
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] >= level > values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise MeasureError(f"{moment} after the run")


def decode(table, expected, supply):
    """Bits read from bit_out as each bit_valid pulse ends, against the expected pattern."""
    time = column(table, "time")
    valid = column(table, "bit_valid")
    out = column(table, "bit_out")
    edges = falling_edges(time, valid, supply / 2)
    if len(edges) != len(expected):
        raise MeasureError(f"{len(edges)} bits captured, {len(expected)} sent")
    bits = []
    for edge in edges:
        level = value_at(time, out, edge)
        if 0.1 * supply < level < 0.9 * supply:
            raise MeasureError(f"bit_out at {level:.3f} V is no logic level")
        bits.append(1 if level > supply / 2 else 0)
    figures = {f"bit{index}": bit for index, bit in enumerate(bits, start=1)}
    figures["bits_correct"] = sum(bit == sent for bit, sent in zip(bits, expected))
    return figures


# detector step

def window_average(time, values, start, width):
    """Trapezoidal average of values over [start, start + width]."""
    if start < time[0] or start + width > time[-1]:
        raise MeasureError(f"window {start} + {width} outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], start + width)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / width


def settled_value(time, values, starts, width):
    """Final value of a single-pole settling, from window averages at three equally spaced starts.

    Aitken's extrapolation: the last average plus the remaining geometric series of its
    increments. Windows that do not settle geometrically (steps that grow or change sign)
    are refused.
    """
    if len(starts) != 3 or not starts[0] < starts[1] < starts[2]:
        raise MeasureError("three increasing window starts needed")
    if abs((starts[2] - starts[1]) - (starts[1] - starts[0])) > 1e-3 * (starts[1] - starts[0]):
        raise MeasureError("window starts not equally spaced")
    first, second, third = (window_average(time, values, start, width) for start in starts)
    early = second - first
    late = third - second
    if early == 0 or late / early <= 0 or late / early >= 0.9:
        raise MeasureError(f"no geometric settling: increments {early:.4g}, {late:.4g}")
    ratio = late / early
    return third + late * ratio / (1 - ratio), third


def step_figures(table, starts, width):
    """Detector step at the detector input, in mV.

    comparison is the preamp's differential input in the carrier run, quiet its value
    without carrier, replica_gain the comparison per volt of threshold (sign included).
    """
    time = column(table, "time")
    final, last = settled_value(time, column(table, "comparison"), starts, width)
    quiet = column(table, "quiet")[0]
    gain = column(table, "replica_gain")[0]
    if gain <= 0:
        raise MeasureError(f"replica gain {gain} is not positive")
    step = 1e3 * (final - quiet) / gain
    if step <= 0:
        raise MeasureError(f"step {step:.4g} mV is not positive")
    return {"step_mv": step, "step_settled_pct": 100 * (last - quiet) / (final - quiet)}


def offset_figures(table, starts, width):
    """The step, and the trip point offset_mv (referred to the detector input) over it."""
    figures = step_figures(table, starts, width)
    figures["offset_per_step"] = column(table, "offset_mv")[0] / figures["step_mv"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["startup", "chain", "offset", "step"])
    parser.add_argument("table")
    parser.add_argument("--start", type=float, help="gate rise, s (startup)")
    parser.add_argument("--relative", nargs="*", default=[], help="nodes to 2%% (startup)")
    parser.add_argument("--gate", nargs="*", default=[], help="gate:reference pairs to 0.3 mV (startup)")
    parser.add_argument("--absolute", nargs="*", default=[], help="nodes to 1 mV (startup)")
    parser.add_argument("--expected", default="010", help="bits sent (chain)")
    parser.add_argument("--supply", type=float, help="logic high level, V (chain)")
    parser.add_argument("--windows", type=float, nargs="*", default=[],
                        help="three equally spaced window starts, s (offset, step)")
    parser.add_argument("--width", type=float, help="window width, s (offset, step)")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
        if arguments.kind == "startup":
            if arguments.start is None or not arguments.relative or not arguments.gate or not arguments.absolute:
                raise MeasureError("startup needs --start, --relative, --gate and --absolute")
            pairs = []
            for pair in arguments.gate:
                if pair.count(":") != 1:
                    raise MeasureError(f"gate pair {pair} is not gate:reference")
                pairs.append(tuple(pair.split(":")))
            figures = startup(table, arguments.start, arguments.relative, pairs, arguments.absolute)
        elif arguments.kind in ("offset", "step"):
            if len(arguments.windows) != 3 or arguments.width is None:
                raise MeasureError(f"{arguments.kind} needs three --windows and --width")
            measure_step = offset_figures if arguments.kind == "offset" else step_figures
            figures = measure_step(table, arguments.windows, arguments.width)
        else:
            if arguments.supply is None or set(arguments.expected) - {"0", "1"}:
                raise MeasureError("chain needs --supply and a pattern of 0 and 1")
            figures = decode(table, [int(bit) for bit in arguments.expected], arguments.supply)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
