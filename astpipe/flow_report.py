import math
import os
import sys

CORNERS = ("slow", "fast")
HEADER = ("corner", "liberty", "setup_slack_ns", "hold_slack_ns", "timing_check_problems", "antenna_violations")
REPORTS = os.path.join("reports", "sky130hd", "align", "base")

# with no constrained path the slack is OpenSTA's infinity, 1e30 s, written in ns
LARGEST_SLACK_NS = 1e6


def read_timing(path):
    """The figures at the head of one corner's report from flow/signoff.tcl."""
    with open(path) as handle:
        lines = [handle.readline() for _ in HEADER]
    values = {}
    for name, line in zip(HEADER, lines):
        words = line.split()
        if len(words) != 2 or words[0] != name:
            raise ValueError(f"{path}: expected '{name} VALUE', found {line.strip()!r}")
        values[name] = words[1]
    report = {"corner": values["corner"], "liberty": values["liberty"]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        slack = float(values[name])
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise ValueError(f"{path}: {name} is {values[name]}, so no path was timed")
        report[name] = slack
    for name in ("timing_check_problems", "antenna_violations"):
        if not values[name].isdigit():
            raise ValueError(f"{path}: {name} is {values[name]!r}, not a count")
        report[name] = int(values[name])
    # an unconstrained endpoint or a missing delay leaves paths out of the slack
    if report["timing_check_problems"]:
        raise ValueError(f"{path}: check_setup found {report['timing_check_problems']} kinds of problem")
    return report


def count_route_violations(path):
    """Violations in the detailed router's DRC report, which is empty when routing is clean."""
    count = 0
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if text.startswith("violation type:"):
                count += 1
            elif text and not text.startswith(("srcs:", "bbox =")):
                raise ValueError(f"{path}: cannot read {text!r}")
    return count


def figures(timing_paths, route_drc_path):
    """Violations and the worst setup and hold slack over the slow and fast corners."""
    reports = [read_timing(path) for path in timing_paths]
    corners = sorted(report["corner"] for report in reports)
    if corners != sorted(CORNERS):
        raise ValueError(f"need one report for each of {', '.join(CORNERS)}, got {', '.join(corners) or 'none'}")
    return {
        "violations": count_route_violations(route_drc_path) + max(report["antenna_violations"] for report in reports),
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in reports),
    }


def main(folder):
    timing = [os.path.join(folder, f"timing_{corner}.rpt") for corner in CORNERS]
    result = figures(timing, os.path.join(folder, REPORTS, "5_route_drc.rpt"))
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "flow"))
    except (OSError, ValueError) as error:
        sys.exit(f"flow_report: {error}")
