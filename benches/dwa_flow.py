#!/usr/bin/env python3
"""DWA flow bench: the stock OpenROAD flow from scratch, slack and routing figures, routed netlist testbenches."""

import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "dwa_flow.sh"
RTL_BENCH = ROOT / "tb" / "run_dwa_rtl.py"
CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/dwa/base"
CORES = 2

# The corners report has four digits and the metrics full precision.
METRIC_TOLERANCE_NS = 5e-4

PATH_TYPE = re.compile(r"Path Type: (max|min)")
CORNER = re.compile(r"Corner: (\S+)")
SLACK = re.compile(r"(-?\d+\.\d+) +slack \((MET|VIOLATED)\)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def only_match(lines: list[str], pattern: re.Pattern, what: str, where: str) -> re.Match:
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} '{what}' lines in {where}, expected one")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise FlowError(f"cannot read '{lines[0]}' in {where}")
    return match


def path_slacks(text: str) -> dict[tuple[str, str], float]:
    """Slack of every path in an OpenSTA path report, keyed by corner and path type."""
    if "No paths found" in text:
        raise FlowError("the corners report found no path")
    blocks = text.split("Startpoint:")
    if blocks[0].strip():
        raise FlowError("text ahead of the first path in the corners report")
    if len(blocks) == 1:
        raise FlowError("no path in the corners report")

    slacks = {}
    for number, block in enumerate(blocks[1:], start=1):
        where = f"path {number} of the corners report"
        lines = [line.strip() for line in block.splitlines()]
        delay = only_match([line for line in lines if line.startswith("Path Type:")], PATH_TYPE, "Path Type", where)[1]
        corner = only_match([line for line in lines if line.startswith("Corner:")], CORNER, "Corner", where)[1]
        slack_match = only_match([line for line in lines if "slack" in line], SLACK, "slack", where)
        slack = float(slack_match[1])
        if (slack >= 0) != (slack_match[2] == "MET"):
            raise FlowError(f"slack {slack} marked {slack_match[2]} in {where}")
        if (corner, delay) in slacks:
            raise FlowError(f"two {delay} paths at corner {corner} in the corners report")
        slacks[(corner, delay)] = slack
    return slacks


def worst_slack(slacks: dict[tuple[str, str], float], delay: str, corners=CORNERS) -> float:
    """The smaller slack of one path type over the corners, each of which must be reported."""
    unknown = sorted({corner for corner, _ in slacks} - set(corners))
    if unknown:
        raise FlowError(f"corners report has unexpected corner {', '.join(unknown)}")
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"no {delay} path at corner {', '.join(missing)} in the corners report")
    return min(slacks[(corner, delay)] for corner in corners)


def metric(metrics: dict, name: str, where: str) -> float:
    if name not in metrics:
        raise FlowError(f"no {name} in {where}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name} = {value!r} in {where} is not a number")
    return value


def check_against_metrics(setup: float, hold: float, metrics: dict, where: str) -> None:
    """The corners report and the flow's own final metrics must give the same worst slacks."""
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        flow_value = metric(metrics, name, where)
        if abs(flow_value - value) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{name} = {flow_value} in {where}, but the corners report gives {value}")


def route_violations(metrics: dict, log_text: str, drc_report: str) -> int:
    """Violations after the last detailed-routing pass: metric, log and DRC report must agree."""
    count = metric(metrics, "detailedroute__route__drc_errors", "the routing metrics")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"detailedroute__route__drc_errors = {count!r} is not a count")
    counts = [line for line in log_text.splitlines() if "Number of violations" in line]
    if not counts:
        raise FlowError("no 'Number of violations' line in the routing log")
    last = VIOLATIONS.fullmatch(counts[-1].strip())
    if not last:
        raise FlowError(f"cannot read '{counts[-1].strip()}' in the routing log")
    if int(last[1]) != count:
        raise FlowError(f"the routing log ends with {last[1]} violations, the metrics give {count}")
    empty = drc_report.strip() == ""
    if (count == 0) != empty:
        raise FlowError(f"{count} violations, but the DRC report is {'empty' if empty else 'not empty'}")
    return count


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text()


def read_metrics(path: Path) -> dict:
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run_flow(work: Path) -> None:
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    environment = dict(os.environ, NUM_CORES=str(CORES))
    with log.open("w") as output:
        result = subprocess.run(["sh", str(FLOW_SCRIPT), str(work)], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {result.returncode} (log {log})\n{tail}")


def gate_failures(netlist: Path, build: Path) -> int:
    spec = importlib.util.spec_from_file_location("run_dwa_rtl", RTL_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    try:
        return bench.failures(bench.netlist_sources(netlist), build)
    except bench.BenchError as error:
        raise FlowError(f"routed netlist: {error}") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="build folder of the flow (default $SIGNOFF_DIR/flow)")
    args = parser.parse_args(argv)
    if args.work is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise FlowError("neither --work nor SIGNOFF_DIR is given")
        args.work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work = args.work.resolve()
    os.chdir(ROOT)

    run_flow(work)
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    results = work / "results" / RUN

    # timing
    slacks = path_slacks(read(reports / "6_corners.rpt"))
    setup = worst_slack(slacks, "max")
    hold = worst_slack(slacks, "min")
    check_against_metrics(setup, hold, read_metrics(logs / "6_report.json"), "the final metrics")

    # routing
    violations = route_violations(read_metrics(logs / "5_2_route.json"), read(logs / "5_2_route.log"),
                                  read(reports / "5_route_drc.rpt"))

    # routed netlist
    failures = gate_failures(results / "6_final.v", work / "gate")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"gate_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        sys.exit(1)
