"""Print the flow's figures from the slack lines of each corner and the detailed router's metrics."""

import argparse
import json
import re
import sys

SLACK_LINE = re.compile(r"^(setup|hold)_(slow|fast)_ns = (-?\d+(?:\.\d+)?(?:e[+-]?\d+)?)$")
# OpenSTA reports about 1e30 for a check that has no path
UNCONSTRAINED_NS = 1000.0
CHECKS = [f"{kind}_{corner}_ns" for corner in ("slow", "fast") for kind in ("setup", "hold")]
VIOLATIONS_KEY = "detailedroute__route__drc_errors"


class FigureError(RuntimeError):
    pass


def slacks(texts):
    """The four slacks by name, from the text of the timing logs."""
    found = {}
    for text in texts:
        for line in text.splitlines():
            match = SLACK_LINE.match(line.strip())
            if match:
                name = f"{match.group(1)}_{match.group(2)}_ns"
                if name in found:
                    raise FigureError(f"{name} is reported twice")
                found[name] = float(match.group(3))
                if abs(found[name]) >= UNCONSTRAINED_NS:
                    raise FigureError(f"{name} is {found[name]:g}, so no path is constrained")
    missing = [name for name in CHECKS if name not in found]
    if missing:
        raise FigureError(f"no slack line for {', '.join(missing)}")
    return found


def route_violations(metrics):
    """The detailed router's final violation count from its metrics."""
    if VIOLATIONS_KEY not in metrics:
        raise FigureError(f"no {VIOLATIONS_KEY} in the route metrics")
    count = metrics[VIOLATIONS_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{VIOLATIONS_KEY} is {count!r}, not a count")
    return count


def figure_lines(found, violations):
    lines = [f"{name} = {found[name]:.4f}" for name in CHECKS]
    lines.append(f"worst_slack_ns = {min(found.values()):.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_metrics", help="5_2_route.json of the flow")
    parser.add_argument("timing_logs", nargs="+", help="the report of each corner")
    options = parser.parse_args(arguments)
    try:
        texts = []
        for path in options.timing_logs:
            with open(path) as handle:
                texts.append(handle.read())
        with open(options.route_metrics) as handle:
            metrics = json.load(handle)
        lines = figure_lines(slacks(texts), route_violations(metrics))
    except (OSError, ValueError, FigureError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
