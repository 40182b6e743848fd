"""Largest gate-source and gate-drain voltage of every device that touches a boosted net, whole macro."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_stress_vectors  # noqa: E402
import search  # noqa: E402

VECTORS = ROOT / "tests" / "cases" / "stress_vectors.csv"
STIMULUS = ROOT / "benches" / "stress_stimulus.inc"
# a net counts as boosted once it leaves the rails by more than this. logic nets ring up to
# about 0.25 V past the rails on the kick capacitors' edges, and the boosters lift by 0.4 vdd
MARGIN = 0.3
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


class StressError(RuntimeError):
    pass


def subcircuits(text):
    """Each .subckt of a netlist as its ports and its instance lines (name, nets, cell)."""
    cells, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm":
            nets = [w.lower() for w in words[1:] if "=" not in w]
            if len(nets) < 2:
                raise StressError(f"instance line with no cell: {line.strip()}")
            cells[current]["instances"].append((keyword, nets[:-1], nets[-1]))
    return cells


def devices(cells, top, top_nets, path="xdut"):
    """Every MOSFET under top as (instance path, drain, gate, source) on hierarchical net names.

    Kit standard cells stay whole and are returned apart with their pin nets, since their
    inner nets never carry a boosted level unless a pin does.
    """
    ports = cells[top]["ports"]
    if len(ports) != len(top_nets):
        raise StressError(f"{path}: {len(top_nets)} nets for the {len(ports)} ports of {top}")
    names = dict(zip(ports, top_nets))

    def net(name):
        return names.get(name, "0" if name in ("0", "gnd") else f"{path}.{name}")

    found, standard = [], []
    for instance, nets, cell in cells[top]["instances"]:
        nets = [net(name) for name in nets]
        if MOS.search(cell):
            found.append((f"{path}.{instance}", nets[0], nets[1], nets[2]))
        elif cell.startswith("sg13g2_"):
            standard.append((f"{path}.{instance}", nets))
        elif cell in cells:
            inner, inner_standard = devices(cells, cell, nets, f"{path}.{instance}")
            found += inner
            standard += inner_standard
    return found, standard


def deck(paths, nets, data, conversions):
    """The macro bench's circuit on the stress vectors, one period past the last, writing every listed net to a file.

    The stress stimulus drives the bands, TVT and TEST, so the macro bench's own sources of them go.
    """
    circuit = search.macro_circuit(paths, paths["top"])
    fixed = ["Vtvt tvt_source 0 {vcm}", "Vtest test_source 0 0", f'.include "{ROOT / "benches" / "macro_stimulus.inc"}"']
    missing = [line for line in fixed if circuit.count(line) != 1]
    if missing:
        raise StressError("the macro bench no longer has the line " + "; ".join(missing))
    for line in fixed[:2]:
        circuit = circuit.replace(line, "")
    circuit = circuit.replace(fixed[2], f'.include "{STIMULUS}"')
    probes = " ".join(f"v({name})" for name in nets)
    return "\n".join(["Nensign device stress on the boosted nets",
                      f'.include "{paths["header"]}"',
                      f'.include "{paths["netlist"]}"',
                      circuit,
                      ".control",
                      f"save {probes}",
                      "let period = @vperiod[dc]",
                      f"let tstop = {conversions + 1}*period",
                      "tran 10p $&tstop 0 10p",
                      "set wr_singlescale",
                      f"wrdata {data} {probes}",
                      ".endc",
                      ".end"]) + "\n"


def waveforms(path, nets):
    """Time and one column a net from the wrdata file; a short or ragged file fails."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StressError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != len(nets) + 1 or table.shape[0] < 10:
        raise StressError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows "
                          f"for {len(nets)} nets")
    return {name: table[:, index + 1] for index, name in enumerate(nets)}


def worst(found, levels, supply):
    """The boosted nets, and the largest |V_GS| and |V_GD| over the devices that touch one."""
    def level(name):
        return np.zeros_like(next(iter(levels.values()))) if name == "0" else levels[name]

    boosted = {name for name, wave in levels.items()
               if wave.max() > supply + MARGIN or wave.min() < -MARGIN}
    touched = [device for device in found if boosted & set(device[1:])]
    if not touched:
        raise StressError("no device touches a boosted net, so nothing was measured")
    gate_source = max(((np.abs(level(g) - level(s)).max(), name) for name, d, g, s in touched))
    gate_drain = max(((np.abs(level(g) - level(d)).max(), name) for name, d, g, s in touched))
    return boosted, touched, gate_source, gate_drain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    search.add_top_option(parser)
    arguments = parser.parse_args()
    try:
        paths = search.bench_paths(arguments.top)
        cells = subcircuits(Path(paths["netlist"]).read_text() + "\n" + paths["top"].read_text())
        top_nets = search.PORTS.split()
        found, standard = devices(cells, "nensign", top_nets)
        nets = sorted({name for device in found for name in device[1:]} - {"0"}
                      | {name for _, pins in standard for name in pins} - {"0"})
        data = paths["folder"] / "stress_waveforms.txt"
        data.unlink(missing_ok=True)
        conversions = len(make_stress_vectors.read(VECTORS))
        search.run(paths["folder"], deck(paths, nets, data.name, conversions), "stress")
        supply = float(re.search(r"(?m)^\.param vdd\s*=\s*(\S+)", Path(paths["header"]).read_text()).group(1))
        levels = waveforms(data, nets)
        boosted, touched, gate_source, gate_drain = worst(found, levels, supply)
        pins = [name for name, pins in standard if boosted & set(pins)]
        if pins:
            raise StressError("a boosted net reaches a standard cell: " + ", ".join(pins))
    except (StressError, search.SearchError, AttributeError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"boosted nets: {' '.join(sorted(boosted))}")
    print(f"largest |V_GS| at {gate_source[1]}, largest |V_GD| at {gate_drain[1]}")
    print(f"devices_on_boosted_nets = {len(touched)}")
    print(f"vgs_max_v = {gate_source[0]:.4f}")
    print(f"vgd_max_v = {gate_drain[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
