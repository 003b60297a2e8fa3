import json
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd") / "antsw_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
CLOCK_GATE = re.compile(r"^\s*sky130_fd_sc_hd__dlclkp_1\s+clock_gate\s*\(", re.MULTILINE)
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
AGREEMENT_NS = 0.001  # rounding of the corner report against the flow's metrics


class FlowError(Exception):
    pass


# REPORT READERS

def corner_slack(path):
    """Slack in ns for each (corner, check) of the flow's corner report."""
    slack = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: cannot read '{line.strip()}'")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowError(f"{path}: {key[0]} {key[1]} given twice")
        slack[key] = float(match.group(3))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def metric(path, key, count=False):
    metrics = json.loads(Path(path).read_text())
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}")
    if count and (value < 0 or value != int(value)):
        raise FlowError(f"{path}: {key} is {value}, not a count")
    return int(value) if count else float(value)


def drc_entries(path):
    text = Path(path).read_text()
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# FIGURES

def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    slack = corner_slack(reports / "6_corner_slack.rpt")
    setup = worst(slack, "setup")
    hold = worst(slack, "hold")

    # The corner report and the flow's own worst slack come from one session.
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(logs / "6_report.json", f"finish__timing__{name}__ws")
        if abs(flow_value - value) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {value} ns against the flow's {flow_value} ns")

    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors", count=True)
    listed = drc_entries(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowError(f"detailed routing counts {drc} violations and lists {listed}")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__pins", count=True)

    if not CLOCK_GATE.search((results / "6_final.v").read_text()):
        raise FlowError("the final netlist has no sky130_fd_sc_hd__dlclkp_1 named clock_gate")
    sdc = (results / "6_final.sdc").read_text().splitlines()
    for derate in DERATES:
        if derate not in sdc:
            raise FlowError(f"the final SDC lacks '{derate}'")

    return {
        "slack": slack,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc": drc,
        "antenna": antenna,
        "violations": drc + antenna,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except (FlowError, OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow_figures: {corner} setup {found['slack'][(corner, 'setup')]:.4f} ns,"
              f" hold {found['slack'][(corner, 'hold')]:.4f} ns")
    print(f"flow_figures: routing {found['drc']}, antenna {found['antenna']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
