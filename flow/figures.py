#!/usr/bin/env python3
"""Route violations and worst slack of the routed test controller."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: no final {ROUTE_KEY}")
    return count


def worst_slack(path, corner, delay):
    """Smallest slack over the path groups of one report_checks report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(str(error))
    if not lines or lines[0].strip() != f"corner: {corner}":
        raise ReportError(f"{path}: not a report of the {corner} corner")

    slacks = []
    paths = 0
    for line in lines[1:]:
        if line.startswith("Path Type:"):
            paths += 1
            if line.split(":", 1)[1].strip() != delay:
                raise ReportError(f"{path}: {line.strip()}, want {delay}")
        elif "slack (" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{path}: unreadable slack line: {line.strip()}")
            text, status = match.groups()
            if text.startswith("-") != (status == "VIOLATED"):
                raise ReportError(f"{path}: slack {text} marked {status}")
            slacks.append(text)
    if not slacks:
        raise ReportError(f"{path}: no timed path")
    if len(slacks) != paths:
        raise ReportError(f"{path}: {paths} paths but {len(slacks)} slacks")
    return min(slacks, key=float)


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py ROUTE_METRICS TIMING_DIR", file=sys.stderr)
        return 2
    route_path, timing = argv[1], Path(argv[2])
    try:
        violations = route_violations(route_path)
        slack = {}
        for check, delay in CHECKS.items():
            for corner in CORNERS:
                report = timing / f"{check}_{corner}.rpt"
                slack[check, corner] = worst_slack(report, corner, delay)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for check in CHECKS:
        worst = min((slack[check, corner] for corner in CORNERS), key=float)
        print(f"{check}_slack_ns = {worst}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[check, corner]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
