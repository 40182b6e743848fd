import numpy as np
import pytest

import energy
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
    text, groups = energy.split_supplies(TOP)
    assert groups == ["phase_gen", "boosters", "reset_line", "band_switches", "core"]
    header = text.split("\n")[0].split()
    assert header[1] == "nensign_split"
    assert header[2:] == ["VIN0", "CLK", "FLAG0", "VDD_phase_gen", "VDD_boosters", "VDD_reset_line",
                          "VDD_band_switches", "VDD_core", "VSS"]
    assert "xboostr RST RSTH VDD_reset_line VSS gate_boost kick=24u" in text
    assert "sized" not in text
    assert "XCWB0 B0 VSS cparasitic c=5f" in text
    with pytest.raises(energy.EnergyError):
        energy.split_supplies(TOP.replace(" VDD", " VDDA"))


def test_energies(tmp_path):
    records = tmp_path / "records"
    records.write_text("conversions 64 1.2 5e-09\nsupply core -6.4e-11\nsupply phase_gen -3.2e-11\n")
    energy_pj, period = energy.energies(records, ["core", "phase_gen"])
    assert energy_pj["core"] == pytest.approx(1.2)
    assert energy_pj["phase_gen"] == pytest.approx(0.6)
    assert period == pytest.approx(5e-9)
    with pytest.raises(energy.EnergyError, match="no charge"):
        energy.energies(records, ["core", "reset_line"])
    records.write_text("conversions 64 1.2 5e-09\nsupply core x\n")
    with pytest.raises(energy.EnergyError, match="garbled"):
        energy.energies(records, ["core"])
    with pytest.raises(energy.EnergyError, match="no record file"):
        energy.energies(tmp_path / "missing", ["core"])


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
