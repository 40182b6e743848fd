"""Input offset of the core's comparator 0 on its real node loads, bisected in one transient."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402

VCM = 0.6
VRST = 0.85
NODE_UNITS = 25
BAND_UNITS = 16
# a comparator's offset is nil by design; the search is in units of dot product
EXPECTED = 0.0
# eight halvings reach 0.8/256 = 0.0031 units. +/-0.4 holds 7 sigma of the 0.057 that the row allows
# but only 1.1 sigma of the drawn comparator (0.354 units), so 11 of its 30 samples widen, 328
# conversions against about 270 for +/-0.8. The bracket is kept for a comparator that meets the row.
HALF_WIDTH = 0.4
RESOLUTION = 2 * HALF_WIDTH / 2 ** 8
# two widenings reach 1.6 units either way, 1.5 times the 3 sigma of the drawn comparator
REACH = 1.6
WIDENINGS = 2
PLAN = search.Bracket(EXPECTED, HALF_WIDTH, RESOLUTION, WIDENINGS, EXPECTED - REACH, EXPECTED + REACH)
DISCARD = 2
# a differential step on the bands during the second discarded conversion gives the attenuation
STEP_VOLTS = 0.1
NAME = "offset"
SAVED = 3
PHASE_NETS = {"CLK": "clk", "DONE": "done", "CMP": "cmp", "CMPB": "cmpb", "RST": "rst", "EVAL": "eval",
              "VCMP": "vcmp", "VDD": "vdd", "VSS": "0"}
CORE_NETS = {"P0": "p0", "N0": "n0", "P1": "p1", "N1": "n1", "P2": "p2", "N2": "n2", "P3": "p3", "N3": "n3",
             "VRST": "vrst", "CMP": "cmp", "CMPB": "cmpb", "RSTH": "rsth", "FLAG0": "flag0", "FLAG1": "flag1",
             "FLAG2": "flag2", "FLAG3": "flag3", "DONE": "done", "VDD": "vdd", "VSS": "0"}
IDLE_SLICES = (1, 2, 3)


def band_levels(dot):
    """Band voltages of P and N that put a dot product of dot units on the pair."""
    half = dot / (2 * BAND_UNITS)
    return VCM + half, VCM - half


def node_loads(node, band):
    """16 units on the node's band line and 9 on VCM, with the matrix's wire estimates.

    A band line tied to VCM is held by the VCM source, so it gets no wire load.
    """
    lines = [f"XU{node}_{index} {node} {band} cap_cmim w=3.5u l=3.5u" for index in range(BAND_UNITS)]
    lines += [f"XD{node}_{index} {node} vcm cap_cmim w=3.5u l=3.5u" for index in range(NODE_UNITS - BAND_UNITS)]
    lines += [f"XW{node} {node} 0 cparasitic c=15f"]
    lines += [f"XWB{node} {band} 0 cparasitic c=25f"] if band != "vcm" else []
    return lines


def subcircuit_pins(netlist, cell):
    """Pins of a subcircuit in the netlist, continuation lines joined, or None when it is not there."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", text)
    if not found:
        return None
    return [word for word in found.group(1).split() if "=" not in word]


def instance(netlist, cell, name, nets):
    """An instance of cell with its pins connected by name."""
    pins = subcircuit_pins(netlist, cell)
    if pins is None:
        raise search.SearchError(f"{netlist}: no {cell} subcircuit")
    unknown = [pin for pin in pins if pin.upper() not in nets]
    if unknown:
        raise search.SearchError(f"{cell} has pins this bench does not drive: {' '.join(unknown)}")
    missing = sorted(set(nets) - {pin.upper() for pin in pins})
    if missing:
        raise search.SearchError(f"{cell} lacks the pins {' '.join(missing)}")
    return f"{name} " + " ".join(nets[pin.upper()] for pin in pins) + f" {cell}"


def core_instance(netlist):
    """The core's instance. A netlist without the core fails, because no schematic comparator may stand in."""
    if subcircuit_pins(netlist, "core") is None:
        raise search.SearchError(f"{netlist} has no core subcircuit, so there is no drawn comparator to measure; "
                                 "list core in the bench's cells")
    return instance(netlist, "core", "xcore", CORE_NETS)


def circuit(header, netlist, vrst):
    """The core with slice 0 on the measured node pair, and phases and reset line as in the macro.

    Slices 1 to 3 sit on node loads of their own with their band lines on VCM, so each decides on
    its own offset. The core's DONE ends the hold, and FLAG0 is read.
    """
    nodes = [f"p{slice_}" for slice_ in range(4)] + [f"n{slice_}" for slice_ in range(4)]
    lines = ["Nensign comparator offset in the core on its node loads",
             f'.include "{header}"',
             f'.include "{netlist}"',
             ".param tper=5n",
             ".option rshunt=1e12",
             "Vdd vdd 0 {vdd}",
             f"Vvcm vcm_source 0 {VCM}",
             "Rvcm vcm_source vcm 20",
             f"Vvrst vrst_source 0 {vrst}",
             "Rvrst vrst_source vrst 20",
             "Vperiod period_node 0 {tper}",
             "",
             "Vclk clk_source 0 PULSE({vdd} 0 {tper/2-50p} 100p 100p {tper/2-100p} {tper})",
             "Rclk clk_source clk 500",
             instance(netlist, "phase_gen", "xphase", PHASE_NETS),
             "xboostr rst rsth vdd 0 gate_boost kick=18.5u pre=12u pass=9u pull=5u",
             "XWRSTH rsth 0 cparasitic c=10f",
             "XWCMP cmp 0 cparasitic c=20f",
             "XWCMPB cmpb 0 cparasitic c=20f",
             "",
             core_instance(netlist)]
    lines += [f"Cflag{flag} flag{flag} 0 20f" for flag in range(4)]
    lines += ["",
              f"Vbp0 bp0_source 0 PWL(0 {VCM} {{1.5*tper+1n}} {VCM} {{1.5*tper+1.1n}} {VCM + STEP_VOLTS / 2})",
              "Rbp0 bp0_source bp0 500",
              f"Vbn0 bn0_source 0 PWL(0 {VCM} {{1.5*tper+1n}} {VCM} {{1.5*tper+1.1n}} {VCM - STEP_VOLTS / 2})",
              "Rbn0 bn0_source bn0 500"]
    lines += node_loads("p0", "bp0") + node_loads("n0", "bn0")
    for slice_ in IDLE_SLICES:
        lines += node_loads(f"p{slice_}", "vcm") + node_loads(f"n{slice_}", "vcm")
    lines += [".ic " + " ".join(f"v({node})={vrst}" for node in nodes)]
    return lines


def control():
    """Two conversions discarded (the second carries the attenuation step), then one search step a conversion.

    Each stop is 1.2 ns after a rise, when the flag is latched; the bands then return to VCM and take
    the next trial from T/2 + 1 ns, after RSTH is down at every corner.
    """
    lines = [".control",
             "save v(flag0) v(p0) v(n0)",
             "let period = @vperiod[dc]",
             "let supply = @vdd[dc]"]
    lines += search.bracket_start_lines(PLAN, 1)
    lines += [f"let stopid = {SAVED + 1}",
              "let stopat = 1.5*period + 0.9n",
              f"let tstop = {DISCARD + PLAN.most_steps() + 3}*period",
              "stop when time > $&stopat",
              "tran 20p $&tstop 0 50p",
              "let now = length(time) - 1",
              "let p_before = v(p0)[now]",
              "let n_before = v(n0)[now]"]
    lines += search.advance_lines(f"{DISCARD}*period - 60p")
    lines += ["let p_after = v(p0)[now]",
              "let n_after = v(n0)[now]",
              search.record_line(NAME, f"attenuation {STEP_VOLTS} $&p_before $&n_before $&p_after $&n_after"),
              f"let applied_p = {VCM + STEP_VOLTS / 2}",
              f"let applied_n = {VCM - STEP_VOLTS / 2}"]
    lines += search.advance_lines(f"{DISCARD}*period + {search.READ_AFTER_RISE}")
    lines += ["", "while searching gt 0", "  let trial = (low + high)/2"]
    lines += [f"  let level_p = {VCM} + trial/{2 * BAND_UNITS}",
              f"  let level_n = {VCM} - trial/{2 * BAND_UNITS}",
              "  let move = stopat - 1.2n + period/2 + 1n",
              "  let moved = move + 100p"]
    for side in "pn":
        lines += [f"  alter @vb{side}0[pwl] = [ 0 $&applied_{side} $&start $&applied_{side} $&edge {VCM} "
                  f"$&move {VCM} $&moved $&level_{side} ]",
                  f"  let applied_{side} = level_{side}"]
    lines += ["  " + line for line in search.advance_lines("stopat + period")]
    lines += ["  let decided = v(flag0)[now] gt supply/2",
              "  " + search.record_line(NAME, "step $&trial $&decided")]
    lines += ["  " + line for line in search.bracket_update_lines(PLAN)]
    lines += ["end", ".endc", ".end"]
    return lines


def read_records(path):
    """The attenuation record and the search steps from the bench's own record file."""
    path = Path(path)
    if not path.is_file():
        raise search.SearchError(f"{path}: no record file, so the search never ran to its first record")
    attenuation, steps = None, []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise search.SearchError(f"{path}: garbled record: {line}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise search.SearchError(f"{path}: record with a value that is not finite: {line}")
        if words[0] == "attenuation" and len(numbers) == 5 and attenuation is None:
            attenuation = numbers
        elif words[0] == "step" and len(numbers) == 2:
            steps.append(numbers)
        else:
            raise search.SearchError(f"{path}: unexpected record: {line}")
    if attenuation is None:
        raise search.SearchError(f"{path}: no attenuation record")
    return attenuation, steps


def attenuation(record):
    """Node attenuation a, so that one unit of dot product is 40*a mV between the nodes."""
    step, p_before, n_before, p_after, n_after = record
    moved = (p_after - n_after) - (p_before - n_before)
    value = NODE_UNITS * moved / (BAND_UNITS * step)
    if not 0.3 < value < 1.0:
        raise search.SearchError(f"attenuation {value:.4f} is not plausible; the step did not reach the nodes")
    return value


def offset(path):
    """(offset in units of dot product, offset in mV at the node, attenuation) from a record file."""
    record, steps = read_records(path)
    a = attenuation(record)
    if not steps:
        raise search.SearchError(f"{path}: no search steps")
    trials = [[trial] for trial, _ in steps]
    decisions = [[decided] for _, decided in steps]
    low, high = search.replay(trials, decisions, PLAN, ["the comparator"])
    units = float((low[0] + high[0]) / 2)
    return units, 40 * a * units, a


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vrst", type=float, default=VRST, help=f"node reset level, {VRST} V by default")
    arguments = parser.parse_args()

    try:
        paths = search.environment()
        folder = paths["folder"]
        deck = circuit(paths["header"], paths["netlist"], arguments.vrst) + control()
        search.run(folder, "\n".join(deck) + "\n", NAME)
        units, millivolts, a = offset(folder / f"{NAME}.records")
    except search.SearchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"attenuation = {a:.4f}")
    print(f"unit_mv = {40 * a:.3f}")
    print(f"offset_mv = {millivolts:.4f}")
    print(f"offset_units = {units:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
