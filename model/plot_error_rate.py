"""Plot the flag error rate against margin from the model-check table."""

import csv
import sys
from pathlib import Path


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_error_rate.py TABLE.csv OUTPUT.png", file=sys.stderr)
        return 2
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plot_error_rate: matplotlib is not installed (pip install matplotlib)", file=sys.stderr)
        return 1
    source, output = arguments
    try:
        with open(source, newline="") as handle:
            rows = list(csv.DictReader(handle))
        centres = [(float(row["margin_low"]) + float(row["margin_high"])) / 2 for row in rows]
        rates = [float(row["error_rate"]) for row in rows]
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_error_rate: can't read {source} ({error})", file=sys.stderr)
        return 1
    if not rows:
        print(f"plot_error_rate: {source} has no rows", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    axes.plot(centres, [100 * rate for rate in rates], marker="o")
    axes.set_xlabel("margin |dot product| (units)")
    axes.set_ylabel("flag error rate (%)")
    axes.set_xlim(0, 0.5)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.5)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
