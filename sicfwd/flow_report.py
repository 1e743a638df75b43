"""Flow figures from the stock ORFS run's own reports."""

import argparse
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")

ROW = re.compile(
    r"^(?P<endpoint>\S+)(?: \([^)]*\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)$"
)
HEADER = re.compile(r"^(?P<kind>max_delay/setup|min_delay/hold) group .+$")
DECORATION = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
DERATE = re.compile(r"^set_timing_derate\b(?P<options>.*?)\s(?P<value>\d+(?:\.\d+)?)(?:\s+\[.*\])?$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics object")
    return metrics


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source} has no number under {key}")
    return value


def worst_slacks(text, corner, title="corner"):
    """Worst setup and hold slack over every path group of one corner's report, whose first line is its title and corner."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"{title} {corner}":
        raise FlowReportError(f"report does not start with '{title} {corner}'")
    worst = {}
    kind = None
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if not line or DECORATION.match(line):
            continue
        header = HEADER.match(line)
        if header:
            kind = "setup" if header["kind"].startswith("max") else "hold"
            continue
        row = ROW.match(line)
        if not row or kind is None:
            raise FlowReportError(f"line {number} not understood: {line!r}")
        slack = float(row["slack"])
        if (slack < 0) != (row["verdict"] == "VIOLATED"):
            raise FlowReportError(f"line {number}: slack {slack} disagrees with {row['verdict']}")
        worst[kind] = min(slack, worst.get(kind, math.inf))
    for kind in ("setup", "hold"):
        if kind not in worst:
            raise FlowReportError(f"no {kind} paths at corner {corner}")
    return worst["setup"], worst["hold"]


def derate_percent(text):
    """The smallest early or late derate in an SDC written by the flow, in percent."""
    early, late = [], []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise FlowReportError(f"derate line not understood: {line!r}")
        options = match["options"].split()
        value = float(match["value"])
        if "-early" in options:
            early.append(100 * (1 - value))
        elif "-late" in options:
            late.append(100 * (value - 1))
        else:
            raise FlowReportError(f"derate line names neither -early nor -late: {line!r}")
    if not early or not late:
        raise FlowReportError("SDC lacks an early or a late derate")
    return min(early + late)


def figures(work):
    """Every figure of the flow bench, from the run under work (build/flow)."""
    place = ("sky130hd", "sicfwd", "base")
    logs = pathlib.Path(work, "logs", *place)
    reports = pathlib.Path(work, "reports", *place)
    results = pathlib.Path(work, "results", *place)

    route_json = logs / "5_2_route.json"
    final_json = logs / "6_report.json"
    route = read_metrics(route_json)
    final = read_metrics(final_json)
    found = {"route_violations": metric(route, "detailedroute__route__drc_errors", route_json)}

    for corner in CORNERS:
        setup, hold = worst_slacks(read_text(reports / f"6_finish_{corner}.rpt"), corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
        setup, hold = worst_slacks(read_text(reports / f"6_finish_{corner}_word.rpt"), corner, "word inputs at corner")
        found[f"word_setup_slack_{corner}_ns"] = setup
        found[f"word_hold_slack_{corner}_ns"] = hold

    found["derate_percent"] = derate_percent(read_text(results / "6_final.sdc"))
    found["cell_count"] = metric(final, "finish__design__instance__count__stdcell", final_json)
    found["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_json)
    found["utilization_percent"] = 100 * metric(final, "finish__design__instance__utilization", final_json)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow", type=pathlib.Path)
    args = parser.parse_args(argv)
    print(f"flow_report: reading {args.work}")
    try:
        found = figures(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        digits = 4 if name.endswith("_ns") else 2
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
