"""Generator of the datasheet's plots (doc/datasheet_*.png) from the tables of signoff runs."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import equations, receiver  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
FIGURE = {"figsize": (5.0, 3.2), "dpi": 100}


def printed(path, name):
    """A figure printed as 'name = number' in a run's log."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1))
    raise measure.MeasureError(f"{path}: no {name}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# RF gain over the band

def gain(run, out):
    figure, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        table = measure.read_table(run / "spec" / "rfgain" / corner / "rfgain.txt", scale="frequency")
        frequency = [value / 1e6 for value in measure.column(table, "frequency")]
        axes.plot(frequency, measure.column(table, "gain_db"), label=corner)
    axes.axhline(40, color="black", linestyle="--", linewidth=0.8, label="row limit")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain to the detector gate (dB)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_gain.png")


# offset of the mismatch samples

def offset(run, out):
    values = [printed(folder / "post.log", "offset_per_step")
              for folder in sorted((run / "spec" / "offset").glob("ss_hot_sample_*"))]
    if not values:
        raise measure.MeasureError(f"{run}: no offset samples")
    figure, axes = plt.subplots(**FIGURE)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("offset over the -60 dBm step")
    axes.set_ylabel(f"samples (of {len(values)})")
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_offset.png")


# turn-on with the tree on and gated

def turnon(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.4), dpi=100)
    for gated, style in [("0.0", "-"), ("1.0", "--")]:
        table = measure.read_table(run / "spec" / "startup" / f"tt_gated_{gated}" / "startup.txt")
        time = [(moment - 1001e-6) * 1e6 for moment in measure.column(table, "time")]
        label = "tree gated with EN" if gated == "1.0" else "tree on"
        upper.plot(time, measure.column(table, "vbdet"), style, label=label)
        lower.plot(time, measure.column(table, "detector_p"), style, label=label)
    upper.set_ylabel("VBDET (V)")
    lower.set_ylabel("detector output (V)")
    lower.set_xlabel("time after gate rise (us)")
    upper.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, out / "datasheet_turnon.png")


# detector step against the carrier amplitude, model and transistors

def model_parameters(run, corner):
    return json.loads((run / "spec" / "model" / corner / "model_parameters.json").read_text())


def steps(run, step_runs, out):
    figure, axes = plt.subplots(**FIGURE)
    for corner, color in [("tt", "tab:blue"), ("ss_hot", "tab:red")]:
        points = []
        for folder in (step_runs / "spec" / "step_level").glob(f"{corner}_gate_mv_*"):
            # the amplitude that the run set from its .ac; the transient's own peak reading
            # samples the carrier at 12 points a period and reads up to 3% low
            amplitude = float(folder.name.rsplit("_", 1)[1])
            points.append((amplitude, printed(folder / "post.log", "step_mv")))
        if not points:
            raise measure.MeasureError(f"{step_runs}: no step runs at {corner}")
        points.sort()
        axes.plot([a for a, _ in points], [v for _, v in points], "o", color=color,
                  label=f"{corner}, extracted core")
        parameters = model_parameters(run, corner)
        amplitudes = [points[0][0] * (points[-1][0] / points[0][0]) ** (index / 50) for index in range(51)]
        model_steps = [1e3 * float(equations.detector_step(1e-3 * a, parameters["slope_factor"],
                                                           parameters["temperature_c"])) for a in amplitudes]
        axes.plot(amplitudes, model_steps, "-", color=color, label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("carrier amplitude at the RF gate (mV, 31.6 = -60 dBm)")
    axes.set_ylabel("detector step (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_step.png")


# bit error rate against input level, model

def error_rate(run, out):
    figure, axes = plt.subplots(**FIGURE)
    levels = [-90 + 0.25 * index for index in range(121)]
    for corner in ["tt", "ss_hot", "ss_cold"]:
        parameters = model_parameters(run, corner)
        rates = [max(receiver.bit_error_rate(level, parameters), 1e-12) for level in levels]
        axes.plot(levels, rates, label=corner)
    axes.axhline(1e-3, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(-66, color="grey", linestyle=":", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_ylim(1e-9, 1)
    axes.set_xlabel("input level (dBm)")
    axes.set_ylabel("bit error rate, zero offset")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_ber.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="folder of a whole signoff run of signoff/wake.toml")
    parser.add_argument("--turnon", type=Path, help="folder of the turn-on comparison (make turnon)")
    parser.add_argument("--steps", type=Path, help="folder of the step runs (make step-levels)")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            gain(arguments.run, arguments.out)
            offset(arguments.run, arguments.out)
            error_rate(arguments.run, arguments.out)
        if arguments.run and arguments.steps:
            steps(arguments.run, arguments.steps, arguments.out)
        if arguments.turnon:
            turnon(arguments.turnon, arguments.out)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
