"""Plots of the macro sweeps for doc/rate_sweep.rst and doc/reference_sweep.rst.

Usage: python3 doc/sweep_plots.py rate|reference
Reads build/rate-sweep/results.csv or build/reference-sweep/results.csv, written by benches/macro_sweep.py,
and writes doc/rate_sweep.png or doc/reference_sweep.png. Needs matplotlib, which CI does not use.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "ss_bcs_hot": "tab:red"}


def results(sweep):
    path = ROOT / f"build/{sweep}-sweep/results.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing; run make {sweep}-sweep first")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no runs")
    return rows


def axes_pair():
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    upper.set_ylabel("flags correct")
    lower.set_ylabel("VDD power (mW)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    return figure, upper, lower


def plot_rate():
    rows = [row for row in results("rate") if not row["fault"]]
    figure, upper, lower = axes_pair()
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = sorted((round(1e3 / float(row["tclk"].rstrip("n"))), int(row["flags_correct"]), float(row["vdd_power_mw"]))
                        for row in rows if row["corner"] == corner)
        rates, correct, power = zip(*points)
        upper.plot(rates, correct, "o-", color=COLOURS.get(corner), label=corner)
        lower.plot(rates, power, "o-", color=COLOURS.get(corner), label=corner)
    upper.axhline(256, color="grey", linestyle=":")
    upper.legend(fontsize=8)
    lower.set_xlabel("clock rate (MS/s)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/rate_sweep.png", dpi=90)


def plot_reference():
    rows = [row for row in results("reference") if not row["fault"]]
    figure, upper, lower = axes_pair()
    for reference, style in (("rsource_vcm", "o-"), ("rsource_vrst", "s--")):
        other = "rsource_vrst" if reference == "rsource_vcm" else "rsource_vcm"
        for corner in dict.fromkeys(row["corner"] for row in rows):
            points = sorted((float(row[reference] or 20), int(row["flags_correct"]), float(row["vdd_power_mw"]))
                            for row in rows if row["corner"] == corner and not row[other])
            ohms, correct, power = zip(*points)
            label = f"{reference.split('_')[1].upper()}, {corner}"
            upper.plot(ohms, correct, style, color=COLOURS.get(corner), label=label)
            lower.plot(ohms, power, style, color=COLOURS.get(corner), label=label)
    upper.axhline(256, color="grey", linestyle=":")
    upper.legend(fontsize=7)
    lower.set_xscale("log")
    lower.set_xlabel("reference source resistance (ohm)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/reference_sweep.png", dpi=90)


if __name__ == "__main__":
    if sys.argv[1:] == ["rate"]:
        plot_rate()
    elif sys.argv[1:] == ["reference"]:
        plot_reference()
    else:
        raise SystemExit("usage: python3 doc/sweep_plots.py rate|reference")
