"""Generator of the datasheet's plots (doc/datasheet_*.png) from the tables of signoff runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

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
        lower.plot(time, measure.column(table, "rail_out"), style, label=label)
    upper.set_ylabel("VBDET (V)")
    lower.set_ylabel("last stage rail (V)")
    lower.set_xlabel("time after gate rise (us)")
    upper.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, out / "datasheet_turnon.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="folder of a whole signoff run of signoff/wake.toml")
    parser.add_argument("--turnon", type=Path, help="folder of the turn-on comparison (make turnon)")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            gain(arguments.run, arguments.out)
            offset(arguments.run, arguments.out)
        if arguments.turnon:
            turnon(arguments.turnon, arguments.out)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
