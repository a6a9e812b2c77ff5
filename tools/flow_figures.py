#!/usr/bin/env python3
"""Routing violations and worst setup and hold slack of the sequencer's routed block."""

import argparse
import json
import math
import sys
from pathlib import Path

DRC_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives 1e30 where no path is timed
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"{path}: no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {DRC_METRIC} is {count!r}, not a count")
    return count


def read_timing(path):
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("corner",) + SLACKS or not value:
            raise FlowError(f"{path}:{number}: expected 'corner = NAME' or 'SLACK = ns', got {line.strip()!r}")
        if name in entries:
            raise FlowError(f"{path}:{number}: {name} given twice")
        entries[name] = value

    missing = [name for name in ("corner",) + SLACKS if name not in entries]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")

    slacks = {}
    for name in SLACKS:
        try:
            slack = float(entries[name])
        except ValueError:
            raise FlowError(f"{path}: {name} is {entries[name]!r}, not a number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}: {name} is {entries[name]}, so no path was timed")
        slacks[name] = slack
    return entries["corner"], slacks


def worst_slacks(paths):
    by_corner = {}
    for path in paths:
        corner, slacks = read_timing(path)
        if corner not in CORNERS:
            raise FlowError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        if corner in by_corner:
            raise FlowError(f"{path}: corner {corner} given twice")
        by_corner[corner] = slacks
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    return {name: min(slacks[name] for slacks in by_corner.values()) for name in SLACKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route (5_2_route.json)")
    parser.add_argument("--timing", required=True, nargs="+", help="one report of wake_timing.tcl a corner")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route)
        slacks = worst_slacks(args.timing)
    except FlowError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
