"""Whole macro with every hold ended by the time-out: full-scale vectors, each followed by one 0.5 units from zero of the opposite signs."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import macro  # noqa: E402
import make_stimulus  # noqa: E402
import make_vectors  # noqa: E402
import search  # noqa: E402

VECTORS = ROOT / "tests" / "cases" / "recovery_vectors.csv"
FLAGS = macro.FLAGS
GRID = "10p"
# the nodes float once RSTH falls through VRST + 0.5 V, about where the reset switches stop
# conducting at the slow corners
FLOAT_LEVEL = search.VRST + 0.5
# phase_gen's instance in the top cell; its DONE pin is the second net
PHASE = re.compile(r"(?im)^(xphase\s+\S+\s+)(\S+)(\s.*\bphase_gen\s*)$")


class RecoveryError(RuntimeError):
    pass


def timeout_top(top):
    """The top cell with phase_gen's DONE input on VSS, so that the time-out ends every hold."""
    text, count = PHASE.subn(r"\1VSS\3", top)
    if count != 1:
        raise RecoveryError(f"the top cell has {count} phase_gen instances named xphase, not one")
    return text


def control(conversions, ports, matrix, records):
    """Flags read as the macro bench reads them, the longest hold, and the largest plate residue at the float in units.

    The nodes float when RSTH falls through FLOAT_LEVEL after the CLK fall. A band line that is
    off VCM then moves its node by its weight times its distance from VCM once it gets there,
    so each flag's residue is the weights' dot product with the band lines' distance from VCM.
    """
    flags = [f"v(flag{flag})" for flag in range(FLAGS)] + [f"v(expect{flag})" for flag in range(FLAGS)]
    bands = [ports[f"B{band}"] for band in range(len(matrix[0]))]
    lines = ["save " + " ".join(flags) + " v(clk) v(vcm) v(xdut.cmp) v(xdut.rsth) " + " ".join(f"v(xdut.{net})" for net in bands),
             "let period = @vperiod[dc]",
             "let supply = @vdd[dc]",
             f"let first = {make_vectors.WARMUP}",
             f"let last = {conversions - 1}",
             f"let grid = {GRID}",
             "let tstop = (last + 2)*period + 0.5n",
             "tran $&grid $&tstop 0 50p",
             "",
             "* CLK rise n is at (n + 1) tclk and decides vector n, whose flags are read at rise + 0.9 ns and at the next rise + 0.15 ns",
             "* the hold runs from the CLK pin's rise to the fall of CMP; the nodes float after the CLK pin's fall before the rise",
             "let longest = 0",
             "let residue = 0",
             "let k = first",
             "while k le last",
             "  let rise_at = (k + 1)*period - 0.5n",
             "  meas tran rise_edge when v(clk)=$&supply/2 rise=1 td=$&rise_at",
             "  meas tran hold_end when v(xdut.cmp)=$&supply/2 fall=1 td=$&rise_edge",
             "  if hold_end - rise_edge > longest",
             "    let longest = hold_end - rise_edge",
             "  end",
             "  let fall_at = k*period + 0.5n",
             "  meas tran fall_edge when v(clk)=$&supply/2 fall=1 td=$&fall_at",
             f"  meas tran float_at when v(xdut.rsth)={FLOAT_LEVEL} fall=1 td=$&fall_edge",
             "  meas tran common find v(vcm) at=$&float_at"]
    lines += [f"  meas tran band{band} find v(xdut.{net}) at=$&float_at" for band, net in enumerate(bands)]
    for flag, row in enumerate(matrix):
        terms = " + ".join(f"({weight})*(band{band} - common)" for band, weight in enumerate(row))
        lines += [f"  let plate = {terms}",
                  "  if abs(plate) > residue",
                  "    let residue = abs(plate)",
                  "  end"]
    lines += ["  let k = k + 1",
              "end",
              "let hold_ns = longest*1e9",
              f'echo "hold $&hold_ns" >> {records}',
              f'echo "residue $&residue" >> {records}',
              "linearize " + " ".join(flags)]
    lines += macro.read_lines(records)
    lines += ["let conversions = last - first + 1",
              f'echo "conversions $&conversions" >> {records}',
              f'echo "correct $&correct" >> {records}']
    return lines


def deck(paths, top, stimulus, conversions, records):
    """The macro bench's circuit on the top cell given, with the recovery stimulus in place of the reference vectors."""
    circuit = search.macro_circuit(paths, top)
    include = f'.include "{ROOT / "benches" / "macro_stimulus.inc"}"'
    if circuit.count(include) != 1:
        raise RecoveryError("the macro bench no longer includes its stimulus once")
    circuit = circuit.replace(include, f'.include "{stimulus}"')
    ports = search.matrix_ports(paths["top"])
    matrix = search.reference_weights().astype(int).tolist()
    return "\n".join(["Nensign macro, every hold ended by the time-out",
                      f'.include "{paths["header"]}"',
                      f'.include "{paths["netlist"]}"',
                      circuit,
                      ".control",
                      *control(conversions, ports, matrix, records),
                      ".endc",
                      ".end"]) + "\n"


def figures(text, conversions):
    """Flags correct, longest hold and largest plate residue from the record file, with the misses as (vector, early, late, expected)."""
    found, misses, seen = {}, [], set()
    for line in text.split("\n"):
        words = line.strip().strip('"').split()
        if not words:
            continue
        key = tuple(words[:2]) if words[0] == "missed" else words[0]
        if key in seen:
            raise RecoveryError(f"repeated record: {line.strip()}")
        seen.add(key)
        try:
            if words[0] in ("conversions", "correct", "hold", "residue") and len(words) == 2:
                found[words[0]] = float(words[1])
            elif words[0] == "missed" and len(words) == 2 + 3 * FLAGS:
                misses.append(macro.miss_record(words))
            else:
                raise ValueError
        except ValueError:
            raise RecoveryError(f"garbled record: {line.strip()}") from None
    absent = [name for name in ("conversions", "correct", "hold", "residue") if name not in found]
    if absent:
        raise RecoveryError("the records give no " + ", ".join(absent))
    if found["conversions"] != conversions - make_vectors.WARMUP:
        raise RecoveryError(f"{found['conversions']:g} conversions recorded of {conversions - make_vectors.WARMUP}")
    wrong = macro.wrong_flags(misses)
    if found["correct"] != FLAGS * found["conversions"] - wrong:
        raise RecoveryError(f"{found['correct']:g} flags correct, but the miss records hold {wrong} wrong flags")
    return found, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    search.add_top_option(parser)
    arguments = parser.parse_args()
    try:
        paths = search.bench_paths(arguments.top)
        folder = paths["folder"]
        rows = make_vectors.read(VECTORS)
        (folder / "recovery_stimulus.inc").write_text(make_stimulus.render(rows, "tests/cases/recovery_vectors.csv"))
        (folder / "nensign_timeout.spice").write_text(timeout_top(paths["top"].read_text()))
        search.run(folder, deck(paths, folder / "nensign_timeout.spice", folder / "recovery_stimulus.inc", len(rows), "recovery.records"), "recovery")
        found, misses = figures(search.record_text(folder, "recovery"), len(rows))
    except (RecoveryError, search.SearchError, OSError, ValueError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1

    for vector, early, late, expected in misses:
        print(f"vector {vector} ({rows[vector]['kind']}) missed, flags read {' '.join(map(str, early))} and "
              f"{' '.join(map(str, late))}, expected {' '.join(map(str, expected))}")
    print(f"flags_correct = {found['correct']:g}")
    print(f"hold_ns = {found['hold']:.4f}")
    print(f"plate_residue_units = {found['residue']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
