"""Input offset of one comparator on its real node loads, bisected in one transient."""

import argparse
import math
import os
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
# eight halvings reach 0.8/256 = 0.0031 units. +/-0.4 holds 1.5 sigma of the present comparator
# (0.26 units) and 7 sigma of the 0.057 that the row allows, and with one threshold a sample a
# widening costs less over 30 samples than a wider bracket would
HALF_WIDTH = 0.4
RESOLUTION = 2 * HALF_WIDTH / 2 ** 8
# two widenings reach 1.6 units either way, twice the 3 sigma of any comparator tried
REACH = 1.6
WIDENINGS = 2
PLAN = search.Bracket(EXPECTED, HALF_WIDTH, RESOLUTION, WIDENINGS, EXPECTED - REACH, EXPECTED + REACH)
DISCARD = 2
# a differential step on the bands during the second discarded conversion gives the attenuation
STEP_VOLTS = 0.1
NAME = "offset"
SAVED = 3
STANDARD_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1")
PHASE_NETS = {"CLK": "clk", "DONE": "done", "CMP": "cmp", "CMPB": "cmpb", "RST": "rst", "EVAL": "eval",
              "VCMP": "vcmp", "VDD": "vdd", "VSS": "0"}


def band_levels(dot):
    """Band voltages of P and N that put a dot product of dot units on the pair."""
    half = dot / (2 * BAND_UNITS)
    return VCM + half, VCM - half


def node_loads(node, band):
    """16 units on the node's band line and 9 on VCM, with the matrix's wire estimates."""
    lines = [f"XU{node}_{index} {node} {band} cap_cmim w=3.5u l=3.5u" for index in range(BAND_UNITS)]
    lines += [f"XD{node}_{index} {node} vcm cap_cmim w=3.5u l=3.5u" for index in range(NODE_UNITS - BAND_UNITS)]
    lines += [f"XW{node} {node} 0 cparasitic c=15f", f"XWB{node} {band} 0 cparasitic c=25f"]
    return lines


def phase_instance(netlist):
    """The phase generator's instance, its pins connected by name."""
    found = re.search(r"(?im)^\.subckt\s+phase_gen\s+([^\n]*)", Path(netlist).read_text(errors="replace"))
    if not found:
        raise search.SearchError(f"{netlist}: no phase_gen")
    pins = found.group(1).split()
    unknown = [pin for pin in pins if pin.upper() not in PHASE_NETS]
    if unknown:
        raise search.SearchError(f"phase_gen has pins this bench does not drive: {' '.join(unknown)}")
    return "xphase " + " ".join(PHASE_NETS[pin.upper()] for pin in pins) + " phase_gen"


def circuit(header, netlist, extra, vrst):
    """The measured comparator in slice 0 and three idle ones, so CMP, CMPB and RSTH carry the core's load.

    Every output drives one minimum inverter. The measured pair's inverters set a NAND latch and
    an XOR that tells phase_gen the decision is made, as the core's detect does for four slices.
    """
    lines = ["Nensign comparator offset on its node loads",
             f'.include "{header}"',
             f'.include "{netlist}"']
    lines += [f'.include "{extra}"'] if extra else []
    high, low = band_levels(0)
    lines += [".param tper=5n",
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
              phase_instance(netlist),
              "xboostr rst rsth vdd 0 gate_boost kick=24u pre=20u pass=15u pull=8u",
              "XWRSTH rsth 0 cparasitic c=25f",
              "XWCMP cmp 0 cparasitic c=20f",
              "XWCMPB cmpb 0 cparasitic c=20f",
              "",
              "xdut p n cmp cmpb outp outn vdd 0 comparator",
              "xinvp setb outp vdd 0 sg13g2_inv_1",
              "xinvn resetb outn vdd 0 sg13g2_inv_1",
              "xlatchq flag setb flagb vdd 0 sg13g2_nand2_1",
              "xlatchqb flagb resetb flag vdd 0 sg13g2_nand2_1",
              "xdone done setb resetb vdd 0 sg13g2_xor2_1",
              "Cflag flag 0 5f",
              "Cflagb flagb 0 5f",
              "xresetp p vrst rsth 0 reset_switch",
              "xresetn n vrst rsth 0 reset_switch"]
    for slice_ in (1, 2, 3):
        lines += [f"xidle{slice_} vrst vcm cmp cmpb outp{slice_} outn{slice_} vdd 0 comparator",
                  f"xidlep{slice_} setb{slice_} outp{slice_} vdd 0 sg13g2_inv_1",
                  f"xidlen{slice_} resetb{slice_} outn{slice_} vdd 0 sg13g2_inv_1"]
    lines += [f"xspare{index} vrst vrst rsth 0 reset_switch" for index in range(6)]
    lines += ["",
              f"Vbp bp_source 0 PWL(0 {VCM} {{1.5*tper+1n}} {VCM} {{1.5*tper+1.1n}} {VCM + STEP_VOLTS / 2})",
              "Rbp bp_source bp 500",
              f"Vbn bn_source 0 PWL(0 {VCM} {{1.5*tper+1n}} {VCM} {{1.5*tper+1.1n}} {VCM - STEP_VOLTS / 2})",
              "Rbn bn_source bn 500"]
    lines += node_loads("p", "bp") + node_loads("n", "bn")
    lines += [f".ic v(p)={vrst} v(n)={vrst}"]
    return lines


def control():
    """Two conversions discarded (the second carries the attenuation step), then one search step a conversion.

    Each stop is 1.2 ns after a rise, when the flag is latched; the bands then return to VCM and take
    the next trial from T/2 + 1 ns, after RSTH is down at every corner.
    """
    lines = [".control",
             "save v(flag) v(p) v(n)",
             "let period = @vperiod[dc]",
             "let supply = @vdd[dc]"]
    lines += search.bracket_start_lines(PLAN, 1)
    lines += [f"let stopid = {SAVED + 1}",
              "let stopat = 1.5*period + 0.9n",
              f"let tstop = {DISCARD + PLAN.most_steps() + 3}*period",
              "stop when time > $&stopat",
              "tran 20p $&tstop 0 50p",
              "let now = length(time) - 1",
              "let p_before = v(p)[now]",
              "let n_before = v(n)[now]"]
    lines += search.advance_lines(f"{DISCARD}*period - 60p")
    lines += ["let p_after = v(p)[now]",
              "let n_after = v(n)[now]",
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
        lines += [f"  alter @vb{side}[pwl] = [ 0 $&applied_{side} $&start $&applied_{side} $&edge {VCM} "
                  f"$&move {VCM} $&moved $&level_{side} ]",
                  f"  let applied_{side} = level_{side}"]
    lines += ["  " + line for line in search.advance_lines("stopat + period")]
    lines += ["  let decided = v(flag)[now] gt supply/2",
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
    parser.add_argument("--extra", default=None, help="netlist included after the cells, for kit cells they lack")
    parser.add_argument("--vrst", type=float, default=VRST, help=f"node reset level, {VRST} V by default")
    arguments = parser.parse_args()

    try:
        paths = search.environment()
        folder = paths["folder"]
        extra = arguments.extra or standard_cells(paths["netlist"], folder)
        deck = circuit(paths["header"], paths["netlist"], extra, arguments.vrst) + control()
        deck[3:3] = schematic_blocks(paths["netlist"])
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


def schematic_blocks(netlist):
    """Include lines for the comparator and reset switch when the core comes extracted and flat.

    The extracted core keeps no subcircuit of its own blocks, so this bench then measures the
    comparator's schematic and says so.
    """
    defined = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"))}
    missing = [name for name in ("comparator", "reset_switch") if name not in defined]
    for name in missing:
        print(f"note: {name} is taken from spice/{name}.spice, because the netlist has no such subcircuit")
    return [f'.include "{search.ROOT / "spice" / f"{name}.spice"}"' for name in missing]


def standard_cells(netlist, folder):
    """A file with the kit cells that the bench places and the cells' netlist does not define, or None."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace")))
    missing = [name for name in STANDARD_CELLS if name.lower() not in {cell.lower() for cell in defined}]
    if not missing:
        return None
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = library.read_text(errors="replace")
    found = []
    for name in missing:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
        if not match:
            raise search.SearchError(f"{library}: no cell {name}")
        found.append(match.group(0))
    extra = folder / "offset_cells.spice"
    extra.write_text("\n\n".join(found) + "\n")
    return extra


if __name__ == "__main__":
    sys.exit(main())
