import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow as run  # noqa: E402

CASES = Path(__file__).parent / "cases"


def final_metrics(setup, hold):
    """Metrics of the final report: setup and hold as {corner: slack}."""
    metrics = {
        "finish__timing__setup__ws": min(setup.values()),
        "finish__timing__hold__ws": min(hold.values()),
    }
    for corner in run.CORNERS:
        metrics[f"finish__timing__setup__ws__corner:{corner}"] = setup[corner]
        metrics[f"finish__timing__hold__ws__corner:{corner}"] = hold[corner]
    return metrics


def write_run(work, route, final, derate=run.DERATE):
    logs = work / "logs" / run.STAGE
    results = work / "results" / run.STAGE
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    (results / "6_final.sdc").write_text("\n".join(["create_clock -name clk -period 1000.0", *derate]) + "\n")
    return work


CLEAN_ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


# figures of a whole run

def test_figures_of_a_clean_run(tmp_path):
    work = write_run(tmp_path, CLEAN_ROUTE,
                     final_metrics({"slow": 297.1, "fast": 298.9}, {"slow": 0.48, "fast": 0.2}))
    assert run.figures(work) == {"route_violations": 0, "setup_slack_ns": 297.1, "hold_slack_ns": 0.2}


def test_main_prints_three_figures(tmp_path, capsys):
    work = write_run(tmp_path, CLEAN_ROUTE,
                     final_metrics({"slow": 297.1, "fast": 298.9}, {"slow": 0.48, "fast": 0.2}))
    assert run.main(["--work", str(work), "--report-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 297.1", "hold_slack_ns = 0.2"]


# worst corner, in both orders

@pytest.mark.parametrize("setup, expected", [
    ({"slow": -1.5, "fast": 2.0}, -1.5),
    ({"slow": 2.0, "fast": -1.5}, -1.5),
])
def test_setup_takes_the_worse_corner(setup, expected):
    metrics = final_metrics(setup, {"slow": 0.3, "fast": 0.4})
    assert run.worst_slack(metrics, "setup") == expected


@pytest.mark.parametrize("hold, expected", [
    ({"slow": 0.48, "fast": 0.2}, 0.2),
    ({"slow": 0.2, "fast": 0.48}, 0.2),
])
def test_hold_takes_the_worse_corner(hold, expected):
    metrics = final_metrics({"slow": 297.1, "fast": 298.9}, hold)
    assert run.worst_slack(metrics, "hold") == expected


def test_overall_figure_counts_when_worse_than_the_corners():
    metrics = final_metrics({"slow": 5.0, "fast": 6.0}, {"slow": 0.3, "fast": 0.4})
    metrics["finish__timing__hold__ws"] = -0.05
    assert run.worst_slack(metrics, "hold") == -0.05


def test_violations_add_routing_and_antenna_faults():
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert run.route_violations(route) == 5


# inputs that must fail

def test_missing_corner_fails():
    metrics = final_metrics({"slow": 5.0, "fast": 6.0}, {"slow": 0.3, "fast": 0.4})
    del metrics["finish__timing__hold__ws__corner:fast"]
    with pytest.raises(run.FlowError, match="corner:fast"):
        run.worst_slack(metrics, "hold")


def test_unconstrained_slack_fails():
    metrics = final_metrics({"slow": 1e30, "fast": 1e30}, {"slow": 0.3, "fast": 0.4})
    with pytest.raises(run.FlowError, match="no constrained setup"):
        run.worst_slack(metrics, "setup")


@pytest.mark.parametrize("value", [float("nan"), "0.2", None, True])
def test_slack_that_is_not_a_number_fails(value):
    metrics = final_metrics({"slow": 5.0, "fast": 6.0}, {"slow": 0.3, "fast": 0.4})
    metrics["finish__timing__hold__ws__corner:slow"] = value
    with pytest.raises(run.FlowError):
        run.worst_slack(metrics, "hold")


@pytest.mark.parametrize("count", [-1, 2.5])
def test_violation_count_that_is_not_a_count_fails(count):
    route = dict(CLEAN_ROUTE, detailedroute__route__drc_errors=count)
    with pytest.raises(run.FlowError, match="not a count"):
        run.route_violations(route)


def test_missing_antenna_count_fails():
    with pytest.raises(run.FlowError, match="antenna"):
        run.route_violations({"detailedroute__route__drc_errors": 0})


def test_garbled_metrics_fail():
    with pytest.raises(run.FlowError):
        run.read_metrics(CASES / "garbled_flow_metrics.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(run.FlowError, match="no metrics"):
        run.read_metrics(tmp_path / "6_report.json")


def test_constraints_without_derate_fail(tmp_path):
    work = write_run(tmp_path, CLEAN_ROUTE,
                     final_metrics({"slow": 297.1, "fast": 298.9}, {"slow": 0.48, "fast": 0.2}),
                     derate=["set_timing_derate -late 1.0500"])
    with pytest.raises(run.FlowError, match="early"):
        run.figures(work)


def test_missing_run_prints_no_figure(tmp_path, capsys):
    assert run.main(["--work", str(tmp_path / "none"), "--report-only"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_flow_fails_before_any_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert run.main(["--work", str(tmp_path / "work")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no OpenROAD flow" in output.err


def test_work_folder_outside_build_is_refused(tmp_path, capsys):
    kept = tmp_path / "kept.txt"
    kept.write_text("x")
    assert run.main(["--work", str(tmp_path)]) == 1
    assert kept.exists()
    assert capsys.readouterr().out == ""
