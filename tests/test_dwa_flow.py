import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("dwa_flow", ROOT / "benches" / "dwa_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# dwa_corners.rpt is the corners report of one run of flow/dwa_flow.sh, copied unchanged.


def path(delay: str, corner: str, slack: float, status: str = "MET") -> str:
    return (
        "Startpoint: therm[1] (input port clocked by dwa_clk)\n"
        "Endpoint: sel[0] (output port clocked by dwa_clk)\n"
        "Path Group: dwa_clk\n"
        f"Path Type: {delay}\n"
        f"Corner: {corner}\n\n"
        "    Delay      Time   Description\n"
        "-------------------------------------------------------------\n"
        "             0.1762   data required time\n"
        "-------------------------------------------------------------\n"
        f"            {slack:7.4f}   slack ({status})\n\n\n"
    )


def report(*paths: tuple) -> str:
    return "\n" + "".join(path(*fields) for fields in paths)


# known report

def test_known_report():
    slacks = flow.path_slacks((CASES / "dwa_corners.rpt").read_text())
    assert slacks == {("slow", "max"): 41.6391, ("slow", "min"): 0.5753,
                      ("fast", "max"): 43.2867, ("fast", "min"): 0.2331}
    assert flow.worst_slack(slacks, "max") == 41.6391
    assert flow.worst_slack(slacks, "min") == 0.2331


# worst of the two corners

@pytest.mark.parametrize("slow, fast", [(1.5, 3.0), (3.0, 1.5)])
@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_corner_in_both_orders(slow, fast, slow_first):
    paths = [("max", "slow", slow), ("min", "slow", slow / 10), ("max", "fast", fast), ("min", "fast", fast / 10)]
    if not slow_first:
        paths = paths[2:] + paths[:2]
    slacks = flow.path_slacks(report(*paths))
    assert flow.worst_slack(slacks, "max") == 1.5
    assert flow.worst_slack(slacks, "min") == pytest.approx(0.15)


def test_negative_slack_is_worst():
    slacks = flow.path_slacks(report(("min", "slow", 0.4), ("min", "fast", -0.2, "VIOLATED")))
    assert flow.worst_slack(slacks, "min") == -0.2


# missing or garbled report

def test_missing_corner_fails():
    slacks = flow.path_slacks(report(("max", "slow", 41.0), ("min", "slow", 0.5), ("min", "fast", 0.2)))
    with pytest.raises(flow.FlowError, match="no max path at corner fast"):
        flow.worst_slack(slacks, "max")


def test_unexpected_corner_fails():
    slacks = flow.path_slacks(report(("max", "slow", 41.0), ("max", "fast", 43.0), ("max", "typ", 42.0)))
    with pytest.raises(flow.FlowError, match="unexpected corner typ"):
        flow.worst_slack(slacks, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no .*6_corners.rpt"):
        flow.read(tmp_path / "6_corners.rpt")


@pytest.mark.parametrize("text, message", [
    ("", "no path"),
    ("No paths found.\n", "no path"),
    ("worst slack max 41.15\n" + report(("max", "slow", 41.0)), "ahead of the first path"),
    (report(("max", "slow", 41.0)).replace("41.0000", "4l.0000"), "cannot read"),
    (report(("max", "slow", 41.0)).replace("Corner: slow", "Corner:"), "cannot read"),
    (report(("max", "slow", 41.0)).replace("Path Type: max\n", ""), "Path Type"),
    (report(("max", "slow", 41.0), ("max", "slow", 40.0)), "two max paths at corner slow"),
    (report(("max", "slow", 41.0, "VIOLATED")), "marked VIOLATED"),
    (report(("max", "slow", -1.0)), "marked MET"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.path_slacks(text)


# agreement with the flow's own metrics

def test_metrics_agree():
    flow.check_against_metrics(41.1515, 0.2350,
                               {"finish__timing__setup__ws": 41.1515, "finish__timing__hold__ws": 0.235013}, "m")


@pytest.mark.parametrize("metrics, message", [
    ({"finish__timing__setup__ws": 41.1515, "finish__timing__hold__ws": 0.47}, "hold__ws = 0.47"),
    ({"finish__timing__setup__ws": 41.1515}, "no finish__timing__hold__ws"),
    ({"finish__timing__setup__ws": "41.15", "finish__timing__hold__ws": 0.235}, "not a number"),
])
def test_metrics_disagree_fails(metrics, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.check_against_metrics(41.1515, 0.2350, metrics, "m")


# routing violations

def route_case():
    return json.loads((CASES / "dwa_route.json").read_text()), (CASES / "dwa_route.log").read_text()


def test_route_violations_from_last_pass():
    metrics, log = route_case()
    assert flow.route_violations(metrics, log, "") == 0


def test_route_violations_counted():
    metrics, log = route_case()
    metrics["detailedroute__route__drc_errors"] = 57
    log = log.replace("violations = 0.", "violations = 57.")
    assert flow.route_violations(metrics, log, "violation type: Short\n") == 57


@pytest.mark.parametrize("change, message", [
    (lambda metrics, log, drc: ({}, log, drc), "no detailedroute__route__drc_errors"),
    (lambda metrics, log, drc: ({"detailedroute__route__drc_errors": 2.5}, log, drc), "not a count"),
    (lambda metrics, log, drc: (metrics, "", drc), "no 'Number of violations'"),
    (lambda metrics, log, drc: (metrics, log.replace("= 0.", "= none."), drc), "cannot read"),
    (lambda metrics, log, drc: (metrics, log.replace("= 0.", "= 3."), drc), "ends with 3"),
    (lambda metrics, log, drc: (metrics, log, "violation type: Short\n"), "not empty"),
])
def test_garbled_routing_fails(change, message):
    metrics, log = route_case()
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(*change(metrics, log, ""))


def test_missing_metrics_file_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text("{\"detailedroute")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_metrics(tmp_path / "5_2_route.json")


# the flow itself

def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("echo stopped in floorplan\nexit 3\n")
    monkeypatch.setattr(flow, "FLOW_SCRIPT", script)
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_flow(tmp_path / "work")


def test_no_build_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError, match="SIGNOFF_DIR"):
        flow.main([])
