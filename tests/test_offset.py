import pytest

import offset
import search
from test_search import ideal_search


def write_records(path, threshold, a=0.7, step=offset.STEP_VOLTS):
    """A record file of a search on a comparator whose threshold is known, with attenuation a."""
    moved = a * offset.BAND_UNITS * step / offset.NODE_UNITS
    lines = [f"attenuation {step} 0.81 0.81 {0.81 + moved / 2} {0.81 - moved / 2}"]
    path_steps, _ = ideal_search(offset.PLAN, threshold)
    lines += [f"step {trial:.6g} {int(decided)}" for trial, decided in path_steps]
    path.write_text("\n".join(lines) + "\n")
    return len(path_steps)


@pytest.mark.parametrize("threshold, steps", [(0.137, 8), (-0.291, 8), (0.52, 16), (-1.3, 24)])
def test_known_offset(tmp_path, threshold, steps):
    records = tmp_path / "records.txt"
    assert write_records(records, threshold, a=0.7) == steps
    units, millivolts, a = offset.offset(records)
    resolution = 1.6 / 512
    assert offset.PLAN.resolution == pytest.approx(resolution)
    assert a == pytest.approx(0.7, rel=1e-6)
    assert units == pytest.approx(threshold, abs=resolution / 2)
    assert millivolts == pytest.approx(40 * 0.7 * threshold, abs=40 * 0.7 * resolution / 2)


@pytest.mark.parametrize("threshold, side", [(1.7, "above"), (-2.0, "below")])
def test_offset_beyond_reach(tmp_path, threshold, side):
    records = tmp_path / "records.txt"
    write_records(records, threshold)
    with pytest.raises(search.SearchError, match=f"threshold {side}"):
        offset.offset(records)


def test_band_levels_carry_the_dot_product():
    high, low = offset.band_levels(0.32)
    assert offset.BAND_UNITS * (high - offset.VCM) - offset.BAND_UNITS * (low - offset.VCM) == pytest.approx(0.32)


def test_missing_record_file(tmp_path):
    with pytest.raises(search.SearchError):
        offset.offset(tmp_path / "records.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("step 0 ", "step 0condition met: stop ", 1),
    lambda text: "\n".join(text.split("\n")[:-3]) + "\n",
    lambda text: text.replace("attenuation", "atten", 1),
    lambda text: text.replace("step 0.2 1", "step 0.2 nan", 1),
    lambda text: text.replace("step 0.2 1", "step 0.2 0", 1),
])
def test_garbled_record_file(tmp_path, damage):
    records = tmp_path / "records.txt"
    write_records(records, 0.05)
    records.write_text(damage(records.read_text()))
    with pytest.raises(search.SearchError):
        offset.offset(records)


PHASE_GEN = ".subckt phase_gen CLK DONE CMP CMPB RST EVAL VCMP VDD VSS\n.ends phase_gen\n"


def write_netlist(path, core):
    path.write_text(PHASE_GEN + core)
    return path


def test_core_pins_by_name(tmp_path):
    # an extracted core may list its pins in another order and over continuation lines
    core = (".subckt core VDD VSS FLAG0 FLAG1 FLAG2 FLAG3 DONE CMP CMPB RSTH VRST\n"
            "+ P0 N0 P1 N1 P2 N2 P3 N3\n.ends core\n")
    netlist = write_netlist(tmp_path / "cells.spice", core)
    assert offset.core_instance(netlist) == ("xcore vdd 0 flag0 flag1 flag2 flag3 done cmp cmpb rsth vrst "
                                             "p0 n0 p1 n1 p2 n2 p3 n3 core")


def test_netlist_without_core_fails(tmp_path):
    netlist = write_netlist(tmp_path / "cells.spice", ".subckt comparator INP INN CMP CMPB OUTP OUTN VDD VSS\n.ends\n")
    with pytest.raises(search.SearchError, match="no core subcircuit"):
        offset.circuit(tmp_path / "header.spice", netlist, offset.VRST)


def test_core_with_unknown_pin_fails(tmp_path):
    core = ".subckt core P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 DONE VDD VSS TEST\n.ends\n"
    netlist = write_netlist(tmp_path / "cells.spice", core)
    with pytest.raises(search.SearchError, match="TEST"):
        offset.core_instance(netlist)


def test_deck_measures_the_core(tmp_path):
    core = ".subckt core P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 DONE VDD VSS\n.ends\n"
    netlist = write_netlist(tmp_path / "cells.spice", core)
    deck = "\n".join(offset.circuit(tmp_path / "header.spice", netlist, offset.VRST) + offset.control())
    includes = [line for line in deck.split("\n") if line.lower().startswith(".include")]
    assert includes == [f'.include "{tmp_path / "header.spice"}"', f'.include "{netlist}"']
    instances = [line.split()[-1] for line in deck.split("\n") if line.lower().startswith("x")]
    assert not {"comparator", "reset_switch"} & set(instances)
    assert not [cell for cell in instances if cell.startswith("sg13g2_")]
    assert "xcore p0 n0 p1 n1 p2 n2 p3 n3 vrst cmp cmpb rsth flag0 flag1 flag2 flag3 done vdd 0 core" in deck
    assert "xphase clk done cmp cmpb rst eval vcmp vdd 0 phase_gen" in deck
    assert "v(flag0)[now]" in deck
    for slice_ in offset.IDLE_SLICES:
        for side in "pn":
            node = f"{side}{slice_}"
            units = [line for line in deck.split("\n") if line.startswith((f"XU{node}_", f"XD{node}_"))]
            assert len(units) == offset.NODE_UNITS
            assert all(line.split()[2] == "vcm" for line in units)
            assert f"v({node})={offset.VRST}" in deck
