"""Plots of a finished signoff run for the README: decision time and threshold spread.

Usage: python3 doc/plots.py [build/signoff/nensign]
Writes doc/decision_time.png and doc/threshold_spread.png. Needs matplotlib, which CI does not use.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow", "slow_cold", "fast"]


def decision_points(values):
    points = {}
    for row in values:
        if row["row"] == "decision_time":
            corner, offset = re.fullmatch(r"(\w+) dcm=(\S+)", row["where"]).groups()
            points.setdefault(corner, []).append((float(offset), float(row["value"])))
    if set(points) != set(CORNERS):
        raise SystemExit(f"decision_time rows found for {sorted(points)}, not for every corner")
    return points


def thresholds(run):
    found = {flag: [] for flag in range(4)}
    logs = sorted((run / "spec" / "mismatch").glob("typical_sample_*/command.log"))
    if not logs:
        raise SystemExit(f"no mismatch samples under {run}")
    for log in logs:
        text = log.read_text()
        for flag in range(4):
            match = re.search(rf"(?m)^error_flag{flag} = (\S+)$", text)
            if not match:
                raise SystemExit(f"{log} has no error_flag{flag}")
            found[flag].append(float(match[1]))
    return found


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/nensign")
    with open(run / "spec" / "values.csv") as handle:
        values = list(csv.DictReader(handle))

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner, points in decision_points(values).items():
        points.sort()
        axes.plot([1000 * x for x, _ in points], [y for _, y in points], "o-", label=corner)
    axes.axhline(0.9, color="red", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("node common mode from VRST (mV)")
    axes.set_ylabel("CMP to latched flag (ns)")
    axes.set_ylim(0, 1.0)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("decision time, 2 mV, drawn core", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/decision_time.png")

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    spread = thresholds(run)
    axes.hist([spread[flag] for flag in range(4)], bins=12, label=[f"flag {flag}" for flag in range(4)])
    for bound in (-0.25, 0.25):
        axes.axvline(bound, color="red", linestyle="--", linewidth=1)
    axes.set_xlabel("threshold error (units)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.set_title(f"threshold over {len(spread[0])} mismatch samples, typical", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/threshold_spread.png")


if __name__ == "__main__":
    main()
