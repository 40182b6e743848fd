"""Test-mode trip point on TVT against the normal-mode threshold on one band, for the flag in SIGNOFF_FLAG."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

BRACKET = 0.16
STEPS = 5
CONVERSIONS = 4
DISCARD = 2
LIFT = 1.0


def search_block(label, flag, nodes, set_trial):
    """Control lines of one bisection, four conversions a step, the last one deciding.

    The first three conversions of a step let the band or test line forget the previous trial.
    The node pair is read before the last conversion's clock edge, for the gain.
    """
    lines = [f"let low = -{BRACKET}",
             f"let high = {BRACKET}",
             "let step = 0",
             f"while step lt {STEPS + 2}"]
    lines += ["  " + line for line in search.trial_lines()]
    lines += ["  " + line for line in set_trial]
    lines += ["  let decisions = vector(4)",
              "  let conversion = 0",
              f"  while conversion lt {CONVERSIONS}"]
    lines += ["    " + line for line in search.advance_lines(f"stopat + period - {search.READ_AFTER_RISE + search.SAMPLE_BEFORE_RISE}")]
    lines += [f"    let difference = v({nodes[0]})[now] - v({nodes[1]})[now]"]
    lines += ["    " + line for line in search.advance_lines(f"stopat + {search.READ_AFTER_RISE + search.SAMPLE_BEFORE_RISE}")]
    lines += [f"    let decisions[conversion] = v(flag{flag})[now] gt supply/2",
              "    let conversion = conversion + 1",
              "  end",
              "  let decided = decisions[3]",
              "  " + search.record_line("trip", f"{label}_step $&trial $&decided $&difference $&decisions")]
    lines += ["  " + line for line in search.narrow_lines()]
    lines += ["end"]
    return lines


def control(flag, band, weight, base, nodes):
    neutral = search.VCM + base[band]
    lines = [".control", f"save v(flag{flag}) v({nodes[0]}) v({nodes[1]})"]
    lines += search.start_lines(3, f"{DISCARD}*period + {search.READ_AFTER_RISE}",
                                f"{DISCARD * 2 + 2 * (STEPS + 2) * CONVERSIONS + 4}*period")
    lines += ["",
              "* normal mode, the one band moved",
              f"let applied = {neutral:.9f}"]
    band_trial = [f"let level = {search.VCM} + (trial - {LIFT})/({weight})"]
    band_trial += search.alter_source(f"vvin{band}", "applied", "level") + ["let applied = level"]
    lines += search_block("normal", flag, nodes, band_trial)

    # TEST is a static pin, so after it rises two conversions are thrown away
    lines += ["", "* test mode, TVT moved"]
    lines += search.alter_source(f"vvin{band}", "applied", f"{neutral:.9f}")
    lines += search.alter_source("vtest", "0", "supply")
    lines += search.advance_lines(f"stopat + {DISCARD}*period")
    lines += [f"let applied = {search.VCM}"]
    tvt_trial = [f"let level = {search.VCM} + trial"] + search.alter_source("vtvt", "applied", "level") + ["let applied = level"]
    lines += search_block("test", flag, nodes, tvt_trial)
    lines.append(".endc")
    return lines


def slope(trials, differences):
    """Least-squares slope of the node pair's difference against the trial value, in volts a unit."""
    trials, differences = np.asarray(trials, float), np.asarray(differences, float)
    if len(trials) < 2 or np.ptp(trials) == 0:
        raise search.SearchError("too few distinct trials for a slope")
    return float(np.polyfit(trials, differences, 1)[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flag", type=int, default=None, help="flag in place of SIGNOFF_FLAG")
    search.add_top_option(parser)
    arguments = parser.parse_args()

    try:
        flag = arguments.flag if arguments.flag is not None else int(float(os.environ.get("SIGNOFF_FLAG", "nan")))
    except ValueError:
        print("trip: SIGNOFF_FLAG is not set to a flag number", file=sys.stderr)
        return 1
    try:
        paths = search.bench_paths(arguments.top)
        if not 0 <= flag < search.weights.FLAGS:
            raise search.SearchError(f"there is no flag {flag}")
        matrix = search.reference_weights()
        band, base = search.trip_base(matrix, flag, LIFT)
        weight = matrix[flag, band]
        nets = search.matrix_nodes(paths["top"])
        nodes = (f"xdut.{nets[f'P{flag}']}", f"xdut.{nets[f'N{flag}']}")
        lift = matrix[flag] @ base
        print(f"flag {flag}: band {band} of weight {weight:+.0f} searched, the other bands lift the flag by {lift:.3f} units")

        levels = search.VCM + base
        levels[band] = search.VCM - lift / weight
        deck = search.circuit(paths, f"Nensign trip point of flag {flag}", band_levels=levels)
        deck += control(flag, band, weight, base, nodes) + [".end"]
        search.run(paths["folder"], "\n".join(deck) + "\n", "trip")
        text = search.record_text(paths["folder"], "trip")

        results = {}
        for mode in ("normal", "test"):
            steps = search.records(text, f"{mode}_step", 3 + CONVERSIONS)
            low, high = search.bisect(steps[:, :1], steps[:, 1:2], BRACKET, STEPS, [f"flag {flag} in {mode} mode"])
            results[mode] = (float((low + high)[0] / 2), slope(steps[:, 0], steps[:, 2]))

        # normal threshold: the reference dot product at the bisected band voltages
        voltages = base.copy()
        voltages[band] = (results["normal"][0] - lift) / weight
        if np.abs(voltages).max() > search.FULL_SCALE + 1e-9:
            raise search.SearchError("the bisected band lies outside VCM +/- 0.4 V")
        normal = float(matrix[flag] @ voltages)
        test = results["test"][0]

        # gain: the node pair's slope against TVT (one test unit) over its slope against the dot product
        # (band units), both read just before the deciding clock edge of every step
        gain = results["test"][1] / results["normal"][1]
    except search.SearchError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1

    print(f"threshold_normal_units = {normal:.4f}")
    print(f"trip_test_units = {test:.4f}")
    print(f"gap_units = {abs(normal - test):.4f}")
    print(f"gain = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
