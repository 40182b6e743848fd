"""Sweeps of the macro bench outside CI: the clock rate, and the source resistance of VCM and VRST.

Usage: python3 benches/macro_sweep.py rate|reference [--jobs 2] [--passes 3] [--from-logs | --resume]
Writes build/rate-sweep or build/reference-sweep (results.csv and a log a run) and doc/rate_sweep.rst
or doc/reference_sweep.rst. A run that fails to simulate is recorded as failed, and the script exits non-zero.
"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"typical": "signoff/nensign.toml", "slow": "signoff/nensign.toml", "ss_bcs_hot": "benches/crossings.toml"}

RATES = [150, 175, 200, 225, 250, 275, 300]
RATE_CORNERS = ["typical", "ss_bcs_hot"]

REFERENCE_CORNERS = ["typical", "slow"]
REFERENCES = {"vcm": "rsource_vcm", "vrst": "rsource_vrst"}
NOMINAL_OHM = 20
FIRST_OHM = 1000
WIDEST_OHM = 100000
MOST_RUNS = 16


class Run:
    def __init__(self, corner, changes, folder):
        self.corner, self.changes, self.folder = corner, changes, folder
        self.correct = self.power = None
        self.fault = ""

    @property
    def command(self):
        at = [f"--at {name}={value}" for name, value in self.changes]
        return " ".join(["signoff sim", CONFIGS[self.corner], "macro", "--corner", self.corner, *at, "-j 1", "--out", str(self.folder)])

    @property
    def passed(self):
        return not self.fault and self.correct == 256


def figures(text):
    """Flags correct and VDD power from the summary line that signoff sim prints for a macro run."""
    summary = re.search(r"(?m)^macro [^:\n]*: (.*)$", text)
    if not summary:
        lines = text.strip().splitlines()
        raise ValueError(lines[-1] if lines else "nothing printed")
    correct = re.search(r"(?:^|[\s,])flags_correct=([^\s,]+)", summary[1])
    power = re.search(r"(?:^|[\s,])vdd_power_mw=([^\s,]+)", summary[1])
    try:
        count, milliwatts = float(correct[1]), float(power[1])
    except (TypeError, ValueError):
        raise ValueError(summary[1].split("; see")[0]) from None
    if count != round(count) or not 0 <= count <= 256 or not milliwatts > 0:
        raise ValueError(f"flags_correct = {correct[1]}, vdd_power_mw = {power[1]} are out of range")
    return round(count), milliwatts


def simulate(run):
    log = run.folder.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(run.command.split(), cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(f"$ {run.command}\n{text}")
    try:
        run.correct, run.power = figures(text)
    except ValueError as error:
        run.fault = str(error)
    print(f"{run.corner} {' '.join(f'{name}={value}' for name, value in run.changes)}: "
          + (f"failed, {run.fault}" if run.fault else f"flags_correct = {run.correct}, vdd_power_mw = {run.power:.4f}"), flush=True)
    return run


def reread(run):
    log = run.folder.with_suffix(".log")
    if not log.exists():
        run.fault = f"{log.name} is missing"
        return run
    try:
        run.correct, run.power = figures(log.read_text())
    except ValueError as error:
        run.fault = str(error)
    return run


def logged_runs(out):
    runs = []
    for log in sorted(out.glob("*.log")):
        command = log.read_text().partition("\n")[0]
        if not command.startswith("$ signoff sim "):
            continue
        corner = re.search(r"--corner (\S+)", command)[1]
        changes = tuple((name, int(value) if value.isdigit() else value) for name, value in re.findall(r"--at (\w+)=(\S+)", command))
        runs.append(reread(Run(corner, changes, log.with_suffix(""))))
    return runs


def run_all(runs, jobs, resume=False):
    if resume:
        runs = [reread(run) for run in runs]
    waiting = [run for run in runs if not resume or run.fault]
    for run in waiting:
        run.fault = ""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(simulate, waiting))
    return runs


def save(runs, out, names):
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "results.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", *names, "flags_correct", "vdd_power_mw", "fault"])
        for run in runs:
            values = dict(run.changes)
            table.writerow([run.corner, *(values.get(name, "") for name in names), run.correct if run.correct is not None else "",
                            f"{run.power:.4f}" if run.power is not None else "", run.fault])


def cell(run):
    if run is None:
        return "not run"
    if run.fault:
        return f"failed ({run.fault})"
    return f"{run.correct}, {run.power:.3f} mW"


def missed_flags(run):
    """Missed flags of a run as (same at both reads, differing), from the lines that the bench prints.

    The bench prints them into command.log, and did into run.log while it was a plain deck.
    """
    same = differing = 0
    for log in [*run.folder.glob("spec/macro/*/command.log"), *run.folder.glob("spec/macro/*/run.log")]:
        for early, late, expected in re.findall(r"flags read ([01 ]+) and ([01 ]+), expected ([01 ]+)", log.read_text()):
            for first, second, right in zip(early.split(), late.split(), expected.split()):
                if first != right or second != right:
                    same += first == second
                    differing += first != second
    return same, differing


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return lines


def period(rate):
    return f"{1e3 / rate:.6g}n"


def rate_sweep(jobs, from_logs, resume):
    out = ROOT / "build/rate-sweep"
    runs = [Run(corner, (("tclk", period(rate)),), out / f"{corner}-{rate}") for corner in RATE_CORNERS for rate in RATES]
    if from_logs:
        runs = [reread(run) for run in runs]
    else:
        run_all(runs, jobs, resume)
    save(runs, out, ["tclk"])

    found = {(run.corner, run.changes[0][1]): run for run in runs}
    rows = [[str(rate), f"{1e3 / rate:.3f}", *(cell(found[(corner, period(rate))]) for corner in RATE_CORNERS)] for rate in RATES]
    lines = ["Clock rate sweep", "================", ""]
    lines += ["The macro bench (benches/macro.py) is run on the 64 reference vectors at clock rates from 150 to 300 MS/s, "
              "at typical and at ss_bcs_hot. ss_bcs_hot is ss devices at 1.08 V and 125 C with bcs passives, and it is "
              "the slowest crossing of benches/crossings.toml in the crossings table of doc/design_notes.rst, with the "
              "longest decision (0.674 ns) and the longest CLK to flag (0.874 ns). Each cell gives the flags correct of 256 "
              "and the VDD power over the settled conversions. A flag is read at CLK rise + 0.9 ns and at the next rise + 0.15 ns, "
              "as in the function rows.", ""]
    lines += list_table(["Rate (MS/s)", "tclk (ns)", *(f"{corner}: flags correct, VDD power" for corner in RATE_CORNERS)], rows)
    lines += [""]
    for corner in RATE_CORNERS:
        missed = [rate for rate in RATES if not found[(corner, period(rate))].passed]
        if not missed:
            lines.append(f"At {corner} every flag is correct at every rate up to {RATES[-1]} MS/s.")
        elif missed[0] == RATES[0]:
            lines.append(f"At {corner} flags are missed from {RATES[0]} MS/s.")
        else:
            lines.append(f"At {corner} every flag is correct up to {RATES[RATES.index(missed[0]) - 1]} MS/s, and the first miss is at {missed[0]} MS/s.")
    for corner in RATE_CORNERS:
        missed = [missed_flags(run) for run in runs if run.corner == corner and not run.fault and run.correct < 256]
        if missed:
            same, differing = sum(pair[0] for pair in missed), sum(pair[1] for pair in missed)
            lines += ["", f"Of the flags missed at {corner}, {same} read the same wrong value at both instants and {differing} "
                      "changed between them, so the misses are mostly wrong decisions rather than late flags." if same > differing else
                      f"Of the flags missed at {corner}, {same} read the same wrong value at both instants and {differing} changed between them."]
    lines += ["", ".. image:: rate_sweep.png", ""]
    lines += generated_by("rate", runs, from_logs)
    (ROOT / "doc/rate_sweep.rst").write_text("\n".join(lines) + "\n")
    return runs


def nice(low, high):
    middle = math.sqrt(low * high)
    step = 10 ** math.floor(math.log10(middle))
    return int(round(middle / step) * step)


def next_ohm(points):
    """Halfway on a log scale between the last pass and the first miss, or five times further out while nothing misses."""
    first_miss = next((ohm for ohm, run in points.items() if not run.passed), None)
    passed = [ohm for ohm, run in points.items() if run.passed and (first_miss is None or ohm < first_miss)]
    if not passed:
        return None
    if first_miss is None:
        return 5 * passed[-1] if 5 * passed[-1] <= WIDEST_OHM else None
    if first_miss <= 2 * passed[-1]:
        return None
    return nice(passed[-1], first_miss)


def reference_sweep(jobs, passes, from_logs, resume):
    out = ROOT / "build/reference-sweep"
    runs = []

    # the period is given, because a row of the macro bench at 250 MS/s would otherwise add a second run
    def batch(wanted):
        made = [Run(corner, (("tclk", period(200)), *changes), out / "-".join([corner, *(f"{name}{value}" for name, value in changes)] if changes else [corner, "nominal"]))
                for corner, changes in wanted]
        if len(runs) + len(made) > MOST_RUNS:
            raise SystemExit(f"the reference sweep would take {len(runs) + len(made)} runs, more than {MOST_RUNS}")
        runs.extend(run_all(made, jobs, resume))

    def outcome(corner, parameter):
        points = {}
        for run in runs:
            changes = {name: value for name, value in run.changes if name in REFERENCES.values()}
            if run.corner == corner and not changes:
                points[NOMINAL_OHM] = run
            elif run.corner == corner and parameter in changes:
                points[changes[parameter]] = run
        return dict(sorted(points.items()))

    if from_logs:
        runs = logged_runs(out)
        passes = 0
        if not runs:
            raise SystemExit(f"no run logs in {out}")
    else:
        batch([(corner, ()) for corner in REFERENCE_CORNERS]
              + [(corner, ((parameter, FIRST_OHM),)) for corner in REFERENCE_CORNERS for parameter in REFERENCES.values()])
    for _ in range(passes - 1):
        wanted = [(corner, ((parameter, ohm),)) for corner in REFERENCE_CORNERS for parameter in REFERENCES.values()
                  if (ohm := next_ohm(outcome(corner, parameter)))]
        if not wanted:
            break
        batch(wanted)
    save(runs, out, list(REFERENCES.values()))

    lines = ["Reference impedance sweep", "=========================", ""]
    lines += ["The macro bench (benches/macro.py) is run on the 64 reference vectors at 200 MS/s with a larger source "
              "resistance in series with VCM (rsource_vcm) or with VRST (rsource_vrst), the other staying at the bench's "
              f"{NOMINAL_OHM} ohm, at typical and at slow. Each cell gives the flags correct of 256 and the VDD power over "
              "the settled conversions.", ""]
    tolerated = []
    for reference, parameter in REFERENCES.items():
        ohms = sorted({ohm for corner in REFERENCE_CORNERS for ohm in outcome(corner, parameter)})
        rows = [[str(ohm), *(cell(outcome(corner, parameter).get(ohm)) for corner in REFERENCE_CORNERS)] for ohm in ohms]
        lines += list_table([f"{reference.upper()} source (ohm)", *REFERENCE_CORNERS], rows) + [""]
        for corner in REFERENCE_CORNERS:
            points = outcome(corner, parameter)
            first_miss = next((ohm for ohm, run in points.items() if not run.passed), None)
            passed = [ohm for ohm, run in points.items() if run.passed and (first_miss is None or ohm < first_miss)]
            tolerated.append([reference.upper(), corner, str(passed[-1]) if passed else "none",
                              str(first_miss) if first_miss is not None else f"none up to {max(points)}"])
    lines += ["The largest source resistance run with every flag correct, and the smallest run with a miss:", ""]
    lines += list_table(["Reference", "Corner", "Largest tolerated (ohm)", "First miss (ohm)"], tolerated) + [""]
    lines += [".. image:: reference_sweep.png", ""]
    lines += generated_by("reference", runs, from_logs)
    (ROOT / "doc/reference_sweep.rst").write_text("\n".join(lines) + "\n")
    return runs


def generated_by(sweep, runs, from_logs):
    out = ROOT / f"build/{sweep}-sweep"
    command = "python3 benches/macro_sweep.py " + " ".join(sys.argv[1:])
    if from_logs:
        made = f"`{command}` from the run logs in build/{sweep}-sweep"
        if (out / "command.txt").exists():
            made += f" of `{(out / 'command.txt').read_text().strip()}`"
    else:
        (out / "command.txt").write_text(command + "\n")
        made = f"`{command}`" + f" (make {sweep}-sweep)" * (sys.argv[1:] == [sweep, "--jobs", "2"])
    words = [f"Generated by {made} on {datetime.date.today().isoformat()}, from {len(runs)} macro runs on the drawn core "
             "with the rest of the macro as schematic."]
    if failed := [run for run in runs if run.fault]:
        words.append(f" {len(failed)} runs gave no figures.")
    return ["".join(words)]


def main():
    parser = argparse.ArgumentParser(description="sweeps of the macro bench")
    parser.add_argument("sweep", choices=["rate", "reference"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--passes", type=int, default=3, help="reference sweep: the first values, then this many less one refinements")
    parser.add_argument("--from-logs", action="store_true", help="rewrite the results and the table from the logs of the last sweep")
    parser.add_argument("--resume", action="store_true", help="take each run that the last sweep finished from its log")
    args = parser.parse_args()
    started = time.monotonic()
    if args.sweep == "rate":
        runs = rate_sweep(args.jobs, args.from_logs, args.resume)
    else:
        runs = reference_sweep(args.jobs, args.passes, args.from_logs, args.resume)
    print(f"{len(runs)} runs in {(time.monotonic() - started) / 60:.1f} min")
    if failed := [run for run in runs if run.fault]:
        print(f"{len(failed)} runs gave no figures: " + "; ".join(f"{run.folder.name}: {run.fault}" for run in failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
