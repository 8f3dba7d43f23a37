"""Prints the flow bench's figures from the routing metrics and the timing of each corner."""

import argparse
import json
import math
import sys


def read_timing(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != 2 or parts[0] not in ("setup_ns", "hold_ns") or parts[0] in figures:
                raise ValueError(f"{path}: unexpected line {line.strip()!r}")
            value = float(parts[1])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {parts[0]} is not finite")
            figures[parts[0]] = value
    missing = {"setup_ns", "hold_ns"} - figures.keys()
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    return figures


def read_count(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{path}: {key} is missing or not a count")
    return value


# the detailed router's last count, and the antenna check after its last repair (the key repeats, the last wins)
def read_violations(path):
    with open(path) as handle:
        metrics = json.load(handle)
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a metrics record")
    drc = read_count(metrics, "detailedroute__route__drc_errors", path)
    antenna = read_count(metrics, "detailedroute__antenna__violating__nets", path)
    return drc + antenna


def figures(route, timings):
    corners = [read_timing(path) for path in timings]
    return {
        "setup_slack_ns": min(corner["setup_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_ns"] for corner in corners),
        "violations": read_violations(route),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("route", help="the detailed route's metrics (5_2_route.json)")
    parser.add_argument("timing", nargs="+", help="the worst slacks of one corner a file")
    args = parser.parse_args(argv)
    try:
        found = figures(args.route, args.timing)
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
