"""Whole macro on the reference vectors: flags correct, VDD power and its split by block, input charge."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

FIRST = 2
LAST = 65
GRID = "10p"
FLAGS = 4
BANDS = 8


class MacroError(RuntimeError):
    pass


def group_of(cell, nets):
    """The energy group of one instance, from its cell and, for a booster, the line it drives."""
    if cell == "gate_boost":
        return "reset_line" if nets[1].upper() == "RSTH" else "boosters"
    if cell == "band_switch":
        return "band_switches"
    return cell


def split_supplies(top):
    """The top cell's file with nensign replaced by nensign_split, VDD cut into one supply port a group, and the groups in order.

    Every instance keeps its other nets. Wire loads have no supply and stay as they are.
    """
    text = top.replace("\n+", " ")
    found = re.search(r"^\.subckt\s+nensign\s+(.*?)$(.*?)^\.ends[^\n]*$", text, re.I | re.M | re.S)
    if not found:
        raise MacroError("no .subckt nensign in the top cell")
    ports = found.group(1).split()
    if "VDD" not in ports:
        raise MacroError("the top cell has no VDD port")
    body, groups = [], []
    for line in found.group(2).split("\n"):
        line = line.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0][0] not in "xX":
            # VDD is no longer a net of the split cell, so any other element on it would float
            if re.search(r"\bVDD\b", line):
                raise MacroError(f"an element other than an instance is on VDD: {line.strip()}")
            body.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets.pop()
        if "VDD" not in nets:
            body.append(line)
            continue
        group = group_of(cell, nets)
        if group not in groups:
            groups.append(group)
        body.append(" ".join(f"VDD_{group}" if word == "VDD" else word for word in words))
    if not groups:
        raise MacroError("no instance of the top cell is on VDD")
    ports = [port for port in ports if port != "VDD"][:-1] + [f"VDD_{group}" for group in groups] + [ports[-1]]
    split = "\n".join([".subckt nensign_split " + " ".join(ports)] + body + [".ends nensign_split"])
    return text[:found.start()] + split + text[found.end():], groups


def set_parameters(circuit, environment):
    """The circuit with each of its .param values replaced by the SIGNOFF_<NAME> that a row's at gives."""
    def replace(found):
        value = environment.get(f"SIGNOFF_{found.group(1).upper()}")
        return found.group(0) if value is None else f".param {found.group(1)}={value}"

    return re.sub(r"(?m)^\.param (\w+)\s*=\s*(\S+)$", replace, circuit)


def read_lines(records):
    """Control lines that count the flags correct over conversions first to last, on a linearized grid.

    A flag is right when it reads the expected level at rise + 0.9 ns and at the next rise + 0.15 ns,
    and each conversion with a wrong flag is recorded as a miss.
    """
    lines = ["let correct = 0",
             "let k = first",
             "while k le last",
             "  let early = floor(((k + 1)*period + 0.9n)/grid + 0.5)",
             "  let late = floor(((k + 2)*period + 0.15n)/grid + 0.5)"]
    for name, probe, level in (("expected", "expect", "0.5"), ("read_early", "flag", "supply/2"), ("read_late", "flag", "supply/2")):
        instant = "late" if name == "read_late" else "early"
        lines.append(f"  let {name} = vector({FLAGS})")
        lines += [f"  let {name}[{flag}] = v({probe}{flag})[{instant}] gt {level}" for flag in range(FLAGS)]
    return lines + ["  let right = (1 - abs(read_early - expected))*(1 - abs(read_late - expected))",
                    "  let correct = correct + 4*mean(right)",
                    "  if mean(right) lt 1",
                    f'    echo "missed $&k $&read_early $&read_late $&expected" >> {records}',
                    "  end",
                    "  let k = k + 1",
                    "end"]


def control(groups, records):
    """The control block: flags at both reads, each supply's charge and the input pins' charge."""
    supplies = [f"charge_{group}" for group in groups]
    inputs = [f"charge_in{band}" for band in range(BANDS)]
    flags = [f"v(flag{flag})" for flag in range(FLAGS)] + [f"v(expect{flag})" for flag in range(FLAGS)]
    lines = ["save " + " ".join(flags),
             "save " + " ".join(f"i(vdd_{group})" for group in groups) + " " + " ".join(f"i(vvin{band})" for band in range(BANDS)),
             "let period = @vperiod[dc]",
             f"let supply = @vdd_{groups[0]}[dc]",
             f"let first = {FIRST}",
             f"let last = {LAST}",
             f"let grid = {GRID}",
             "let tstop = (last + 2)*period + 0.5n",
             "tran $&grid $&tstop 0 50p",
             "",
             "* charges delivered by the sources, integrated on the simulator's own points before resampling"]
    lines += [f"let charge_{group} = -integ(i(vdd_{group}))" for group in groups]
    lines += [f"let charge_in{band} = -integ(i(vvin{band}))" for band in range(BANDS)]
    lines += ["linearize " + " ".join(flags + supplies + inputs),
              "",
              "* CLK rise n is at (n + 1) tclk and decides vector n, whose flags are read at rise + 0.9 ns and at the next rise + 0.15 ns"]
    lines += read_lines(records)
    lines += ["",
              "* supply charges over the settled conversions, rise 2 to rise 66",
              "let conversions = last - first + 1",
              "let begin = floor((first + 1)*period/grid + 0.5)",
              "let finish = floor((last + 2)*period/grid + 0.5)",
              f'echo "conversions $&conversions $&supply $&period" >> {records}',
              f'echo "correct $&correct" >> {records}']
    for group in groups:
        lines += [f"let drawn = charge_{group}[finish] - charge_{group}[begin]",
                  f'echo "supply {group} $&drawn" >> {records}']
    lines += ["",
              "* input charge: each pin's net charge from one rise to the next, in magnitude, summed over the eight pins",
              "let drawn = 0",
              "let k = first",
              "while k le last",
              "  let lower = floor((k + 1)*period/grid + 0.5)",
              "  let upper = floor((k + 2)*period/grid + 0.5)"]
    lines += [f"  let drawn = drawn + abs(charge_in{band}[upper] - charge_in{band}[lower])" for band in range(BANDS)]
    lines += ["  let k = k + 1",
              "end",
              f'echo "inputs $&drawn" >> {records}']
    return lines


def deck(paths, groups, split_top, records, environment):
    """The macro bench's circuit on the split top, one supply a group at the same level, and the control block."""
    circuit = set_parameters(search.macro_circuit(paths, split_top), environment)
    supplies = [f"Vdd_{group} vdd_{group} 0 {{vdd}}" for group in groups]
    circuit, count = re.subn(r"(?m)^Vdd vdd 0 \{vdd\}$", "\n".join(supplies), circuit)
    dut = " ".join(f"vdd_{group}" for group in groups)
    circuit, instances = re.subn(r"(?m)^xdut (.*) vdd 0 nensign$", rf"xdut \1 {dut} 0 nensign_split", circuit)
    if count != 1 or instances != 1:
        raise MacroError("the macro deck's supply or instance line is not where it was expected")
    return "\n".join(["Nensign macro on the reference vectors, one supply a block",
                      f'.include "{paths["header"]}"',
                      f'.include "{paths["netlist"]}"',
                      circuit,
                      ".control",
                      *control(groups, records),
                      ".endc",
                      ".end"]) + "\n"


def miss_record(words):
    """(vector, flags read early, flags read late, flags expected) from the words of a missed record."""
    bits = [int(float(word)) for word in words[2:]]
    return int(float(words[1])), bits[:FLAGS], bits[FLAGS:2 * FLAGS], bits[2 * FLAGS:]


def wrong_flags(misses):
    """Flags wrong at either read over the missed records."""
    return sum(early[flag] != expected[flag] or late[flag] != expected[flag]
               for _, early, late, expected in misses for flag in range(FLAGS))


def figures(text, groups):
    """Flags correct, VDD power, input charge and each group's energy from the record file's text.

    Misses come back as (vector, read early, read late, expected).
    """
    found, charges, misses, seen = {}, {}, [], set()
    for line in text.split("\n"):
        # echo inside a control loop keeps its quotes
        words = line.strip().strip('"').split()
        if not words:
            continue
        key = tuple(words[:2]) if words[0] in ("supply", "missed") else words[0]
        if key in seen:
            raise MacroError(f"repeated record: {line.strip()}")
        seen.add(key)
        try:
            if words[0] == "conversions" and len(words) == 4:
                found["conversions"], found["supply"], found["period"] = int(float(words[1])), float(words[2]), float(words[3])
            elif words[0] in ("correct", "inputs") and len(words) == 2:
                found[words[0]] = float(words[1])
            elif words[0] == "supply" and len(words) == 3:
                charges[words[1]] = float(words[2])
            elif words[0] == "missed" and len(words) == 2 + 3 * FLAGS:
                misses.append(miss_record(words))
            else:
                raise ValueError
        except ValueError:
            raise MacroError(f"garbled record: {line.strip()}") from None
    absent = [name for name in ("conversions", "correct", "inputs") if name not in found]
    if absent:
        raise MacroError("the records give no " + ", ".join(absent))
    if found["conversions"] <= 0 or found["period"] <= 0:
        raise MacroError(f"{found['conversions']} conversions of {found['period']} s recorded")
    missing = [group for group in groups if group not in charges]
    if missing:
        raise MacroError("no charge recorded for " + ", ".join(missing))
    conversions = found["conversions"]
    wrong = wrong_flags(misses)
    if found["correct"] != FLAGS * conversions - wrong:
        raise MacroError(f"{found['correct']:g} flags correct of {FLAGS * conversions}, but the miss records hold {wrong} wrong flags")

    energy = {group: found["supply"] * charges[group] / conversions * 1e12 for group in groups}
    total = sum(energy.values())
    return {"flags_correct": found["correct"],
            "vdd_power_mw": total * 1e-12 / found["period"] * 1e3,
            "input_charge_pc": found["inputs"] / conversions * 1e12,
            "energy": energy,
            "energy_total_pj": total,
            "misses": misses}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    search.add_top_option(parser)
    arguments = parser.parse_args()
    try:
        paths = search.bench_paths(arguments.top)
        split_top, groups = split_supplies(paths["top"].read_text())
        folder = paths["folder"]
        (folder / "nensign_split.spice").write_text(split_top)
        search.run(folder, deck(paths, groups, folder / "nensign_split.spice", "macro.records", os.environ), "macro")
        result = figures(search.record_text(folder, "macro"), groups)
    except (MacroError, search.SearchError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    for vector, early, late, expected in result["misses"]:
        print(f"vector {vector} missed, flags read {' '.join(map(str, early))} and {' '.join(map(str, late))}, "
              f"expected {' '.join(map(str, expected))}")
    print(f"flags_correct = {result['flags_correct']:g}")
    print(f"vdd_power_mw = {result['vdd_power_mw']:.4f}")
    print(f"input_charge_pc = {result['input_charge_pc']:.4f}")
    for group in groups:
        print(f"energy_{group}_pj = {result['energy'][group]:.4f}")
    print(f"energy_total_pj = {result['energy_total_pj']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
