"""VDD energy a conversion of each block of the macro, every block on a supply of its own."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

FIRST = 2
LAST = 65


class EnergyError(RuntimeError):
    pass


def group_of(cell, nets):
    """The energy group of one instance, from its cell and, for a booster, the line it drives."""
    if cell == "gate_boost":
        return "reset_line" if nets[1].upper() == "RSTH" else "boosters"
    if cell == "band_switch":
        return "band_switches"
    return cell


def split_supplies(top):
    """The top cell with VDD cut into one supply port a group, and the groups in order.

    Every instance keeps its other nets. Wire loads have no supply and stay as they are.
    """
    text = top.replace("\n+", " ")
    found = re.search(r"^\.subckt\s+nensign\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise EnergyError("no .subckt nensign in the top cell")
    ports = found.group(1).split()
    if "VDD" not in ports:
        raise EnergyError("the top cell has no VDD port")
    body, groups = [], []
    for line in found.group(2).split("\n"):
        line = line.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] not in "xX":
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
        raise EnergyError("no instance of the top cell is on VDD")
    ports = [port for port in ports if port != "VDD"][:-1] + [f"VDD_{group}" for group in groups] + [ports[-1]]
    return "\n".join([".subckt nensign_split " + " ".join(ports)] + body + [".ends nensign_split"]) + "\n", groups


def deck(paths, groups, split_top, records):
    """The macro bench's deck with the split top and a control block that integrates each supply."""
    circuit = search.macro_circuit(paths, split_top)
    supplies = [f"Vdd_{group} vdd_{group} 0 {{vdd}}" for group in groups]
    circuit = circuit.replace("Vdd vdd 0 {vdd}", "\n".join(supplies))
    dut = " ".join(f"vdd_{group}" for group in groups)
    circuit, count = re.subn(r"(?m)^xdut (.*) vdd 0 nensign$", rf"xdut \1 {dut} 0 nensign_split", circuit)
    if count != 1 or "Vdd vdd" in circuit:
        raise EnergyError("the macro deck's supply or instance line is not where it was expected")
    lines = ["Nensign energy a conversion by block",
             f'.include "{paths["header"]}"',
             f'.include "{paths["netlist"]}"',
             circuit,
             ".control",
             "save " + " ".join(f"i(vdd_{group})" for group in groups),
             "let period = @vperiod[dc]",
             f"let supply = @vdd_{groups[0]}[dc]",
             f"let tstop = {LAST + 2}*period + 0.5n",
             "tran 10p $&tstop 0 50p",
             f"let begin = {FIRST + 1}*period",
             f"let finish = {LAST + 2}*period",
             f"echo \"conversions {LAST - FIRST + 1} $&supply $&period\" > {records}"]
    for group in groups:
        lines += [f"meas tran charge_{group} integ i(vdd_{group}) from=$&begin to=$&finish",
                  f"echo \"supply {group} $&charge_{group}\" >> {records}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def energies(path, groups):
    """pJ a conversion of each group from the record file: supply voltage times the charge drawn."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise EnergyError(f"no record file {path}") from None
    conversions, supply, period, charges = None, None, None, {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "conversions" and len(words) == 4:
                conversions, supply, period = int(words[1]), float(words[2]), float(words[3])
            elif words[0] == "supply" and len(words) == 3:
                charges[words[1]] = float(words[2])
            else:
                raise ValueError
        except ValueError:
            raise EnergyError(f"garbled record: {line.strip()}") from None
    if conversions is None or conversions <= 0:
        raise EnergyError("the record file does not give the count of conversions")
    missing = [group for group in groups if group not in charges]
    if missing:
        raise EnergyError("no charge recorded for " + ", ".join(missing))
    # the sources deliver current out of their positive node, so the drawn charge is negative
    return {group: -supply * charges[group] / conversions * 1e12 for group in groups}, period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    search.add_top_option(parser)
    arguments = parser.parse_args()
    try:
        paths = search.bench_paths(arguments.top)
        split_top, groups = split_supplies(paths["top"].read_text())
        folder = paths["folder"]
        (folder / "nensign_split.spice").write_text(split_top)
        records = folder / "energy_records.txt"
        records.unlink(missing_ok=True)
        search.run(folder, deck(paths, groups, folder / "nensign_split.spice", records.name), "energy")
        energy, period = energies(records, groups)
    except (EnergyError, search.SearchError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    total = sum(energy.values())
    for group in groups:
        print(f"energy_{group}_pj = {energy[group]:.4f}")
    print(f"energy_total_pj = {total:.4f}")
    print(f"vdd_power_mw = {total * 1e-12 / period * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
