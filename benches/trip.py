"""Test-mode trip point on TVT against the normal-mode threshold on one band, for the flag in SIGNOFF_FLAG."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

# the model bench halves +/- BRACKET around zero for the same thresholds, on the model and on the macro
BRACKET = 0.16
# the four flags' thresholds and trip points lie from -0.025 to 0 units at typical, about the
# -0.015 that the comparator's own offset and kick-back give on the model
EXPECTED = -0.015
# three halvings reach 0.01 units, the bracket holds the typical figures with 0.025 units to spare
# either way, and a miss costs three steps
HALF_WIDTH = 0.04
RESOLUTION = 0.01
# six widenings take the test-mode search to the ends of TVT's range, +/-0.4 units. The normal-mode
# search ends at -0.2 units, where the searched band leaves VCM +/- 0.4 V, and reaches +0.445 above
WIDENINGS = 6
# each mode reads the node pair once here before it searches, so that the gain's slope has a lever
# of 0.16 units (about 5 mV) and not only the few hundredths that a search spans. Close to the
# threshold the decisions alternate, and a step's fourth decision repeats the flag that the step
# started from. The read lies below the bracket, so that the first step starts from a low flag,
# which keeps the figures of the end-trial search (design notes, Benches).
GAIN_POINT = EXPECTED - 0.16
# a second read after each search, as far above the expected figure, so that the slope spans the
# bracket of the end-trial search (+/-0.16) and a path's curvature does not tilt it
GAIN_HIGH = EXPECTED + 0.16
CONVERSIONS = 4
DISCARD = 2
LIFT = 1.0


def plans(weight):
    """The normal-mode search, whose band stays within VCM +/- 0.4 V, and the test-mode search on TVT."""
    reach = search.FULL_SCALE * abs(weight)
    normal = search.Bracket(EXPECTED, HALF_WIDTH, RESOLUTION, WIDENINGS, LIFT - reach, LIFT + reach)
    test = search.Bracket(EXPECTED, HALF_WIDTH, RESOLUTION, WIDENINGS, -search.FULL_SCALE, search.FULL_SCALE)
    return {"normal": normal, "test": test}


def conversion_lines(flag, nodes, count):
    """Control lines of count conversions at one trial, the node pair read before each clock edge."""
    lines = ["let decisions = vector(4)",
             "let conversion = 0",
             f"while conversion lt {count}"]
    lines += ["  " + line for line in search.advance_lines(f"stopat + period - {search.READ_AFTER_RISE + search.SAMPLE_BEFORE_RISE}")]
    lines += [f"  let difference = v({nodes[0]})[now] - v({nodes[1]})[now]"]
    lines += ["  " + line for line in search.advance_lines(f"stopat + {search.READ_AFTER_RISE + search.SAMPLE_BEFORE_RISE}")]
    lines += [f"  let decisions[conversion] = v(flag{flag})[now] gt supply/2",
              "  let conversion = conversion + 1",
              "end"]
    return lines


def search_block(label, flag, nodes, set_trial, plan):
    """Control lines of one bracketed search, four conversions a step, the last one deciding.

    The first three conversions of a step let the band or test line forget the previous trial.
    The node pair is read before the last conversion's clock edge, for the gain.
    """
    lines = search.bracket_start_lines(plan, 1)
    lines += ["while searching gt 0", "  let trial = (low + high)/2"]
    lines += ["  " + line for line in set_trial]
    lines += ["  " + line for line in conversion_lines(flag, nodes, CONVERSIONS)]
    lines += ["  let decided = decisions[3]",
              "  " + search.record_line("trip", f"{label}_step $&trial $&decided $&difference $&decisions")]
    lines += ["  " + line for line in search.bracket_update_lines(plan)]
    lines += ["end"]
    return lines


def high_read(label, flag, nodes, set_trial):
    """Control lines of the read at GAIN_HIGH after a search, four conversions like a step."""
    lines = [f"let trial = {GAIN_HIGH}"] + set_trial + conversion_lines(flag, nodes, CONVERSIONS)
    return lines + [search.record_line("trip", f"{label}_gain $&trial $&difference")]


def band_level(trial, weight):
    return search.VCM + (trial - LIFT) / weight


def control(flag, band, weight, base, nodes):
    """Each mode reads at GAIN_POINT, searches, then reads at GAIN_HIGH; the band starts at GAIN_POINT at time 0."""
    neutral = search.VCM + base[band]
    modes = plans(weight)
    most = modes["normal"].most_steps() + modes["test"].most_steps()
    lines = [".control", f"save v(flag{flag}) v({nodes[0]}) v({nodes[1]})"]
    lines += search.start_lines(3, f"{DISCARD}*period + {search.READ_AFTER_RISE}",
                                f"{4 * CONVERSIONS + most * CONVERSIONS + 4}*period")
    lines += ["",
              "* normal mode, the one band moved",
              f"let trial = {GAIN_POINT}"]
    lines += conversion_lines(flag, nodes, CONVERSIONS - DISCARD)
    lines += [search.record_line("trip", "normal_gain $&trial $&difference"),
              f"let applied = {band_level(GAIN_POINT, weight):.9f}"]
    band_trial = [f"let level = {search.VCM} + (trial - {LIFT})/({weight})"]
    band_trial += search.alter_source(f"vvin{band}", "applied", "level") + ["let applied = level"]
    lines += search_block("normal", flag, nodes, band_trial, modes["normal"])
    lines += high_read("normal", flag, nodes, band_trial)

    # TEST is a static pin and settles in the first two of the gain read's four conversions
    lines += ["", "* test mode, TVT moved",
              f"let trial = {GAIN_POINT}"]
    lines += search.alter_source(f"vvin{band}", "applied", f"{neutral:.9f}")
    lines += search.alter_source("vtest", "0", "supply")
    lines += search.alter_source("vtvt", f"{search.VCM}", f"{search.VCM + GAIN_POINT:.9f}")
    lines += conversion_lines(flag, nodes, CONVERSIONS)
    lines += [search.record_line("trip", "test_gain $&trial $&difference"),
              f"let applied = {search.VCM + GAIN_POINT:.9f}"]
    tvt_trial = [f"let level = {search.VCM} + trial"] + search.alter_source("vtvt", "applied", "level") + ["let applied = level"]
    lines += search_block("test", flag, nodes, tvt_trial, modes["test"])
    lines += high_read("test", flag, nodes, tvt_trial)
    lines.append(".endc")
    return lines


def slope(trials, differences):
    """Least-squares slope of the node pair's difference against the trial value, in volts a unit."""
    trials, differences = np.asarray(trials, float), np.asarray(differences, float)
    if len(trials) < 2 or np.ptp(trials) == 0:
        raise search.SearchError("too few distinct trials for a slope")
    return float(np.polyfit(trials, differences, 1)[0])


def mode_results(text, flag, weight):
    """Each mode's threshold, the midpoint of its final interval, and its slope in volts a unit."""
    results = {}
    for mode, plan in plans(weight).items():
        steps = search.records(text, f"{mode}_step", 3 + CONVERSIONS)
        if not len(steps):
            raise search.SearchError(f"flag {flag} in {mode} mode: no search steps recorded")
        low, high = search.replay(steps[:, :1], steps[:, 1:2], plan, [f"flag {flag} in {mode} mode"])
        gain_read = search.records(text, f"{mode}_gain", 2)
        if len(gain_read) != 2 or not np.allclose(gain_read[:, 0], [GAIN_POINT, GAIN_HIGH], atol=1e-6):
            raise search.SearchError(f"flag {flag} in {mode} mode: {len(gain_read)} reads at the gain points, "
                                     f"not one at {GAIN_POINT} and then one at {GAIN_HIGH}")
        points = np.vstack([gain_read, steps[:, [0, 2]]])
        results[mode] = (float((low + high)[0] / 2), slope(points[:, 0], points[:, 1]))
    return results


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
        levels[band] = band_level(GAIN_POINT, weight)
        deck = search.circuit(paths, f"Nensign trip point of flag {flag}", band_levels=levels)
        deck += control(flag, band, weight, base, nodes) + [".end"]
        search.run(paths["folder"], "\n".join(deck) + "\n", "trip")
        text = search.record_text(paths["folder"], "trip")

        results = mode_results(text, flag, weight)

        # normal threshold: the reference dot product at the bisected band voltages
        voltages = base.copy()
        voltages[band] = (results["normal"][0] - lift) / weight
        if np.abs(voltages).max() > search.FULL_SCALE + 1e-9:
            raise search.SearchError("the bisected band lies outside VCM +/- 0.4 V")
        normal = float(matrix[flag] @ voltages)
        test = results["test"][0]

        # gain: the node pair's slope against TVT (one test unit) over its slope against the dot product
        # (band units), both read just before the deciding clock edge of the gain reads and of every step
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
