"""Threshold of every flag, the four bisected together in one transient, for one mismatch sample."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

BRACKET = 1.2
STEPS = 8
DISCARD = 2


def control(base, inverse, steps):
    """Control block: discard two conversions, try both ends of the bracket, then halve it once a conversion."""
    lines = [".control", "save v(flag0) v(flag1) v(flag2) v(flag3)"]
    lines += search.vector_lines("base", search.VCM + base)
    for flag in range(inverse.shape[1]):
        lines += search.vector_lines(f"column{flag}", inverse[:, flag])
    lines += [f"let low = vector(4)*0 - {BRACKET}",
              f"let high = vector(4)*0 + {BRACKET}",
              "let applied = base"]
    lines += search.start_lines(4, f"{DISCARD}*period + {search.READ_AFTER_RISE}", f"{DISCARD + steps + 4}*period")
    lines += ["", "let step = 0", f"while step lt {steps + 2}"]
    lines += ["  " + line for line in search.trial_lines()]
    lines += ["  let level = base + column0*trial[0] + column1*trial[1] + column2*trial[2] + column3*trial[3]"]
    for band in range(len(base)):
        lines += ["  " + line for line in search.alter_source(f"vvin{band}", f"applied[{band}]", f"level[{band}]")]
    lines += ["  let applied = level"]
    lines += ["  " + line for line in search.advance_lines("stopat + period")]
    lines += ["  let decided = vector(4)"]
    lines += [f"  let decided[{flag}] = v(flag{flag})[now] gt supply/2" for flag in range(4)]
    lines += ["  " + search.record_line("mismatch", "search_step $&trial $&decided")]
    lines += ["  " + line for line in search.narrow_lines()]
    lines += ["end", ".endc"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", choices=("high", "low"), default="high",
                        help="common mode of the base vector: highest (default) or lowest reachable")
    search.add_top_option(parser)
    arguments = parser.parse_args()

    try:
        paths = search.bench_paths(arguments.top)
        matrix = search.reference_weights()
        side = 1 if arguments.base == "high" else -1
        base, fraction, _ = search.mismatch_base(matrix, BRACKET, side)
        inverse = search.right_inverse(matrix)
        rise = search.node_common_mode(matrix, base)
        print(f"base vector, {arguments.base} common mode: " + " ".join(f"{x:+.4f}" for x in base) + " V from VCM")
        print("node pair rise from VRST at a = 0.77, mV: " + " ".join(f"{1e3 * r:+.1f}" for r in rise)
              + f" ({100 * fraction:.0f} % of each flag's own reach at least)")

        levels = search.VCM + base
        deck = search.circuit(paths, "Nensign threshold search, four flags together", band_levels=levels)
        deck += control(base, inverse, STEPS) + [".end"]
        search.run(paths["folder"], "\n".join(deck) + "\n", "mismatch")

        steps = search.records(search.record_text(paths["folder"], "mismatch"), "search_step", 8)
        low, high = search.bisect(steps[:, :4], steps[:, 4:], BRACKET, STEPS)
        middle = (low + high) / 2
        voltages = base + inverse @ middle
        if np.abs(voltages).max() > search.FULL_SCALE + 1e-9:
            raise search.SearchError("a bisected band lies outside VCM +/- 0.4 V")
        thresholds = matrix @ voltages
    except search.SearchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    for flag, threshold in enumerate(thresholds):
        print(f"error_flag{flag} = {threshold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
