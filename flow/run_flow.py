"""Route wake_seq with the stock OpenROAD flow and print its violations and worst slacks."""

import argparse
import json
import math
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2") / "wake_seq" / "base"
CORNERS = ("slow", "fast")
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

# OpenSTA reports an unconstrained slack as about 1e30
UNCONSTRAINED = 1e29


class FlowError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, source):
    if name not in metrics:
        raise FlowError(f"{source}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise FlowError(f"{source}: {name} is {value}")
    return value


def route_violations(metrics, source="route metrics"):
    total = 0
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(metrics, name, source)
        if count != int(count) or count < 0:
            raise FlowError(f"{source}: {name} is not a count ({count})")
        total += int(count)
    return total


def worst_slack(metrics, check, source="final metrics"):
    """Worst of the flow's overall figure and each corner's own, in ns."""
    names = [f"finish__timing__{check}__ws"]
    names += [f"finish__timing__{check}__ws__corner:{corner}" for corner in CORNERS]
    slacks = [metric(metrics, name, source) for name in names]
    if any(abs(slack) >= UNCONSTRAINED for slack in slacks):
        raise FlowError(f"{source}: no constrained {check} path")
    return min(slacks)


def check_derate(sdc):
    sdc = Path(sdc)
    if not sdc.is_file():
        raise FlowError(f"no constraints {sdc}")
    lines = [line.strip() for line in sdc.read_text().splitlines()]
    for line in DERATE:
        if line not in lines:
            raise FlowError(f"{sdc}: no '{line}'")


def figures(work):
    logs = work / "logs" / STAGE
    check_derate(work / "results" / STAGE / "6_final.sdc")
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")
    return {
        "route_violations": route_violations(route, logs / "5_2_route.json"),
        "setup_slack_ns": worst_slack(final, "setup", logs / "6_report.json"),
        "hold_slack_ns": worst_slack(final, "hold", logs / "6_report.json"),
    }


def run_orfs(work, cores, timeout):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")

    # The folder is emptied first, so it must lie in build/. Results of an earlier
    # run must never be read as this one's.
    if ROOT / "build" not in work.parents:
        raise FlowError(f"{work} is not inside {ROOT / 'build'}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # abc hangs with a long TMPDIR
    env = dict(os.environ, FLOW_HOME=str(flow_home), WAKE_ROOT=str(ROOT), TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # make's children (openroad, yosys) go too
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow stopped after {timeout} s, see {log}") from None
    if returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("\n".join(tail + [f"flow failed with exit code {returncode}, see {log}"]))


def picture(work, path):
    import klayout.lay as lay

    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(work / "results" / STAGE / "6_final.gds"))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 500, 500)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=1800, help="seconds")
    parser.add_argument("--picture", type=Path, help="PNG of the routed block")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run's metrics")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.report_only:
            run_orfs(work, args.cores, args.timeout)
        values = figures(work)
        if args.picture:
            picture(work, args.picture)
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
