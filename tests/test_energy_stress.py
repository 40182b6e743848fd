import numpy as np
import pytest

import macro
import stress

TOP = """.subckt nensign VIN0 CLK FLAG0 VDD VSS
xphase CLK CMP RST VDD VSS phase_gen
xboostv SV BV VDD VSS gate_boost kick=9.6u
xboostr RST RSTH VDD VSS gate_boost kick=24u $ sized for the reset switches on rsth
xband0 VIN0 B0 BV VDD VSS band_switch
xcore B0 CMP RSTH FLAG0 VDD VSS core
XCWB0 B0 VSS cparasitic c=5f
.ends nensign
"""


def test_split_supplies():
    text, groups = macro.split_supplies(TOP)
    assert groups == ["phase_gen", "boosters", "reset_line", "band_switches", "core"]
    header = text.split("\n")[0].split()
    assert header[1] == "nensign_split"
    assert header[2:] == ["VIN0", "CLK", "FLAG0", "VDD_phase_gen", "VDD_boosters", "VDD_reset_line",
                          "VDD_band_switches", "VDD_core", "VSS"]
    assert "xboostr RST RSTH VDD_reset_line VSS gate_boost kick=24u" in text
    assert "sized" not in text
    assert "XCWB0 B0 VSS cparasitic c=5f" in text
    with pytest.raises(macro.MacroError, match="no VDD port"):
        macro.split_supplies(TOP.replace(" VDD", " VDDA"))
    with pytest.raises(macro.MacroError, match="CWB0"):
        macro.split_supplies(TOP.replace("XCWB0 B0 VSS", "CWB0 B0 VDD"))


RECORDS = """conversions 64 1.2 5e-09
correct 254
supply core 1.28e-10
supply phase_gen 3.2e-11
"missed 7 1 0 1 1 1 0 1 1 1 0 0 1"
"missed 9 0 0 0 0 1 0 0 0 1 0 0 0"
inputs 3.2e-11
"""


def test_figures():
    found = macro.figures(RECORDS, ["core", "phase_gen"])
    assert found["flags_correct"] == 254
    assert found["energy"] == {"core": pytest.approx(2.4), "phase_gen": pytest.approx(0.6)}
    assert found["energy_total_pj"] == pytest.approx(3.0)
    assert found["vdd_power_mw"] == pytest.approx(0.6)
    assert found["input_charge_pc"] == pytest.approx(0.5)
    assert found["misses"] == [(7, [1, 0, 1, 1], [1, 0, 1, 1], [1, 0, 0, 1]), (9, [0, 0, 0, 0], [1, 0, 0, 0], [1, 0, 0, 0])]
    with pytest.raises(macro.MacroError, match="wrong flags"):
        macro.figures(RECORDS.replace("correct 254", "correct 255"), ["core", "phase_gen"])
    with pytest.raises(macro.MacroError, match="no charge"):
        macro.figures(RECORDS, ["core", "reset_line"])
    with pytest.raises(macro.MacroError, match="garbled"):
        macro.figures(RECORDS.replace("supply core 1.28e-10", "supply core x"), ["core"])
    with pytest.raises(macro.MacroError, match="garbled"):
        macro.figures(RECORDS.replace('1 0 0 1"\n', '1 0 0"\n'), ["core"])
    with pytest.raises(macro.MacroError, match="inputs"):
        macro.figures(RECORDS.replace("inputs 3.2e-11\n", ""), ["core"])
    with pytest.raises(macro.MacroError, match="repeated"):
        macro.figures(RECORDS + RECORDS, ["core", "phase_gen"])
    with pytest.raises(macro.MacroError):
        macro.figures("", ["core"])


def test_set_parameters():
    circuit = ".param tclk=5n\n.param vcm=0.6\n.param rsource_vcm=20\nVperiod period 0 {tclk}\n"
    changed = macro.set_parameters(circuit, {"SIGNOFF_TCLK": "4e-09", "SIGNOFF_RSOURCE_VCM": "1000", "SIGNOFF_CORNER": "slow"})
    assert changed == ".param tclk=4e-09\n.param vcm=0.6\n.param rsource_vcm=1000\nVperiod period 0 {tclk}\n"
    assert macro.set_parameters(circuit, {}) == circuit


NETLIST = """.subckt boost PHI LINE VDD VSS
XM1 VDD LINE xa xa sg13_lv_pmos w=1u l=0.13u
XM2 LINE PHI VSS VSS sg13_lv_nmos w=1u l=0.13u $ pulls the line down
x1 pb PHI VDD VSS sg13g2_inv_1
.ends
.subckt top A Y VDD VSS
xb A Y VDD VSS boost
.ends
"""


def test_devices():
    found, standard = stress.devices(stress.subcircuits(NETLIST), "top", ["a", "y", "vdd", "0"], "xdut")
    assert found == [("xdut.xb.xm1", "vdd", "y", "xdut.xb.xa"), ("xdut.xb.xm2", "y", "a", "0")]
    assert standard == [("xdut.xb.x1", ["xdut.xb.pb", "a", "vdd", "0"])]
    with pytest.raises(stress.StressError):
        stress.devices(stress.subcircuits(NETLIST), "top", ["a", "y"], "xdut")


def test_worst_in_both_orders():
    time = np.linspace(0, 1, 11)
    levels = {"vdd": np.full(11, 1.2), "line": 1.2 + 0.5 * time, "gate": np.full(11, 0.3), "x": np.full(11, 0.6)}
    first = [("m1", "vdd", "line", "x"), ("m2", "line", "gate", "0")]
    for found in (first, first[::-1]):
        boosted, touched, gate_source, gate_drain = stress.worst(found, levels, 1.2)
        assert boosted == {"line"}
        assert gate_source == (pytest.approx(1.1), "m1")
        assert gate_drain == (pytest.approx(1.4), "m2")
    with pytest.raises(stress.StressError, match="nothing was measured"):
        stress.worst([("m3", "vdd", "x", "0")], levels, 1.2)


def test_waveforms(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(f"{t} {t * 2} {t * 3}" for t in range(12)))
    levels = stress.waveforms(path, ["a", "b"])
    assert levels["b"][4] == 12
    with pytest.raises(stress.StressError):
        stress.waveforms(path, ["a", "b", "c"])
    path.write_text("0 1 2\n1 2\n")
    with pytest.raises(stress.StressError):
        stress.waveforms(path, ["a", "b"])
    with pytest.raises(stress.StressError):
        stress.waveforms(tmp_path / "missing.txt", ["a"])


def test_stress_deck(root, monkeypatch):
    paths = {"header": root / "header.spice", "netlist": root / "cells.spice", "top": root / "spice" / "nensign.spice"}
    text = stress.deck(paths, ["xdut.bc", "vdd"], "waves.txt", 12)
    assert f'.include "{stress.STIMULUS}"' in text and "macro_stimulus.inc" not in text
    assert "Vtvt tvt_source 0 {vcm}" not in text and "Vtest test_source 0 0" not in text
    assert "Rtvt tvt_source tvt 500" in text
    assert "let tstop = 13*period" in text
    circuit = stress.search.macro_circuit(paths, paths["top"])
    monkeypatch.setattr(stress.search, "macro_circuit", lambda *_: circuit.replace("Vtest test_source 0 0", "Vtest test_source 0 {vdd}"))
    with pytest.raises(stress.StressError, match="Vtest"):
        stress.deck(paths, ["vdd"], "waves.txt", 12)


def test_macro_deck(root, monkeypatch):
    paths = {"header": root / "header.spice", "netlist": root / "cells.spice", "top": root / "spice" / "nensign.spice"}
    text = macro.deck(paths, ["phase_gen", "core"], root / "split.spice", "macro.records", {"SIGNOFF_TCLK": "4e-09"})
    assert "Vdd_phase_gen vdd_phase_gen 0 {vdd}\nVdd_core vdd_core 0 {vdd}\n" in text
    assert "Vdd vdd 0" not in text
    assert "clk flag0 flag1 flag2 flag3 vdd_phase_gen vdd_core 0 nensign_split\n" in text
    assert ".param tclk=4e-09\n" in text and ".param tclk=5n" not in text
    assert 'echo "supply core $&drawn" >> macro.records' in text
    circuit = macro.search.macro_circuit(paths, root / "split.spice")
    monkeypatch.setattr(macro.search, "macro_circuit", lambda *_: circuit.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 1.2"))
    with pytest.raises(macro.MacroError, match="supply or instance"):
        macro.deck(paths, ["core"], root / "split.spice", "macro.records", {})
