"""Figures of the routed sequencer."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    """A flow report that is missing or cannot be read."""


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_metric(path, key):
    """One number from a stage's JSON metrics log."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return finite(metrics[key], f"{path} {key}")


def read_corner_slack(path, corners=CORNERS):
    """Worst setup and hold slack of each corner, keyed by (corner, check)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None

    slack = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowError(f"{path} line {number}: expected 'CORNER setup|hold SLACK', got {line!r}")
        slack[(fields[0], fields[1])] = finite(fields[2], f"{path} line {number}")

    # Require every corner and check
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    """Smallest slack of one check over every corner, with the corner that sets it."""
    pairs = [(value, corner) for (corner, kind), value in slack.items() if kind == check]
    if not pairs:
        raise FlowError(f"no {check} slack")
    return min(pairs)


def figures(log_folder, report_folder):
    """Setup and hold slack over both corners, and the router's violations."""
    slack = read_corner_slack(Path(report_folder) / "6_corner_slack.txt")
    for (corner, check), value in sorted(slack.items()):
        print(f"flow: {check} slack at {corner} {value:.4f} ns", flush=True)
    setup, setup_corner = worst_slack(slack, "setup")
    hold, hold_corner = worst_slack(slack, "hold")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)

    # Count the router's violations
    route_log = Path(log_folder) / "5_2_route.json"
    drc_errors = read_metric(route_log, "detailedroute__route__drc_errors")
    antenna_nets = read_metric(route_log, "detailedroute__antenna__violating__nets")
    print(f"flow: {drc_errors:.0f} routing errors, {antenna_nets:.0f} nets over the antenna rule", flush=True)

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": drc_errors + antenna_nets,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's log folder of the design")
    parser.add_argument("reports", help="the flow's report folder of the design")
    options = parser.parse_args(arguments)
    try:
        values = figures(options.logs, options.reports)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
