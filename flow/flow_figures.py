#!/usr/bin/env python3
"""Router violations and worst slack of the sequencer's flow run."""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SECTION = re.compile(r"corner (\S+) (\S+)")
HEADER = re.compile(r"Group\s+Slack|-+")
GROUP = re.compile(r"(\S+)\s+(-?\d+\.\d+)")


class ReportError(Exception):
    pass


def parse(path, what, reader):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file; the flow wrote no {what}")
    try:
        return reader(path.read_text())
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    count = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if "DRT-0199" in line:
            match = VIOLATIONS.fullmatch(line)
            if not match:
                raise ReportError(f"unparsed router line: {line!r}")
            count = int(match.group(1))
            finished = False
        elif line.startswith("[INFO DRT-0198]"):
            finished = True
    if count is None:
        raise ReportError("the router log holds no violation count")
    if not finished:
        raise ReportError("the router log ends before detailed routing completed")
    return count


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the report that flow/corner_timing.tcl writes."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            key = None
            continue
        section = SECTION.fullmatch(line)
        if section:
            key = section.groups()
            if key[1] not in CHECKS:
                raise ReportError(f"line {number}: unknown check {key[1]!r}")
            if key in slacks:
                raise ReportError(f"line {number}: corner {key[0]} {key[1]} appears twice")
            slacks[key] = []
            continue
        if key is None:
            raise ReportError(f"line {number}: text outside a corner section: {line!r}")
        if HEADER.fullmatch(line):
            continue
        group = GROUP.fullmatch(line)
        if not group:
            raise ReportError(f"line {number}: unparsed slack line: {line!r}")
        slacks[key].append(float(group.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.pop((corner, check), None)
            if values is None:
                raise ReportError(f"no {check} section for corner {corner}")
            if not values:
                raise ReportError(f"the {check} section of corner {corner} holds no slack")
            worst[corner, check] = min(values)
    if slacks:
        extra = ", ".join(" ".join(key) for key in slacks)
        raise ReportError(f"sections of unexpected corners: {extra}")
    return worst


def figures(route_log, slack_report):
    violations = parse(route_log, "detailed router log", route_violations)
    worst = parse(slack_report, "corner slack report", corner_slacks)
    return {
        "route_violations": violations,
        "setup_slack_ns": min(worst[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(worst[corner, "hold"] for corner in CORNERS),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_log", help="the flow's 5_2_route.log")
    parser.add_argument("slack_report", help="corner_slack.rpt from flow/corner_timing.tcl")
    args = parser.parse_args()
    try:
        found = figures(args.route_log, args.slack_report)
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
