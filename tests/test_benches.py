"""The benches' own measurements, run on a behavioural macro whose answers are known."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_vectors
import search
from conftest import requires_ngspice

WEIGHTS = search.reference_weights()
GAIN = 0.0306
# two loads on VDD, 10 kohm together, drawing four fifths and one fifth of the power
LOADS = {"load_a": 12.5e3, "load_b": 50e3}
LOAD_OHM = 10e3
PIN_CAPACITANCE = 100e-15

pytestmark = requires_ngspice


def behavioural_top(offsets=(0, 0, 0, 0), signs=(1, 1, 1, 1), test_gain=1.0):
    """A macro stand-in: ideal node pairs, an ideal comparator with offsets (volts), a master-slave hold."""
    lines = [".subckt nensign VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VCM VRST TVT TEST CLK FLAG0 FLAG1 FLAG2 FLAG3 VDD VSS",
             ".model hold sw vt=0.6 vh=0.05 ron=100 roff=1e12",
             "xload_a VDD VSS load_a",
             "xload_b VDD VSS load_b",
             "xflags slave0 slave1 slave2 slave3 FLAG0 FLAG1 FLAG2 FLAG3 VDD VSS flag_out",
             "Rdelay CLK clkd 1k",
             "Cdelay clkd VSS 0.5p",
             "Bclockbar clockbar VSS V = 1.2 - v(CLK)",
             "Bslaveclock slaveclock VSS V = v(CLK)*v(clkd)/1.2",
             "Btestmode testmode VSS V = 0.5 + 0.5*tanh(50*(v(TEST) - 0.6))",
             "xmatrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS matrix"]
    for band in range(8):
        lines.append(f"Cpin{band} VIN{band} VCM {PIN_CAPACITANCE}")
    for flag in range(4):
        for side, name in ((1, "P"), (-1, "N")):
            terms = [f"{side * w:g}*(v(VIN{j})-v(VCM))" for j, w in enumerate(WEIGHTS[flag]) if side * w > 0] or ["0"]
            test = f"{test_gain}*(v(TVT)-v(VCM))" if side > 0 else "0"
            lines.append(f"B{name}{flag} {name}{flag} VSS V = v(VRST) + {GAIN}*(v(testmode)*{test} + (1 - v(testmode))*({' + '.join(terms)}))")
        sense = f"v(P{flag}) - v(N{flag})" if signs[flag] > 0 else f"v(N{flag}) - v(P{flag})"
        lines += [f"Bdecide{flag} decide{flag} VSS V = 0.6 + 0.6*tanh(1e4*({sense} - {offsets[flag]}))",
                  f"Smaster{flag} decide{flag} master{flag} clockbar VSS hold",
                  f"Cmaster{flag} master{flag} VSS 10f",
                  f"Bbuffer{flag} buffer{flag} VSS V = v(master{flag})",
                  f"Sslave{flag} buffer{flag} slave{flag} slaveclock VSS hold",
                  f"Cslave{flag} slave{flag} VSS 10f"]
    lines += [".ends nensign", ".subckt flag_out S0 S1 S2 S3 FLAG0 FLAG1 FLAG2 FLAG3 VDD VSS"]
    lines += [f"Bflag{flag} FLAG{flag} VSS V = v(VDD)*(0.5 + 0.5*tanh(50*(v(S{flag}) - 0.6)))" for flag in range(4)]
    lines.append(".ends flag_out")
    for name, ohm in LOADS.items():
        lines += [f".subckt {name} VDD VSS", f"R1 VDD VSS {ohm}", f".ends {name}"]
    lines.append(".subckt matrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS")
    lines += [f"R{port} {port} VSS 1e9" for port in "B0 B1 B2 B3 B4 B5 B6 B7 T".split()]
    lines.append(".ends matrix")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def vectors(root):
    return make_vectors.read(root / "tests" / "cases" / "vectors.csv")


def expected_input_charge(vectors):
    bands = np.array([[row[f"band{j}"] for j in range(8)] for row in vectors])
    steps = np.abs(np.diff(bands[2:], axis=0)).sum()
    return PIN_CAPACITANCE * steps / 64 * 1e12


def test_macro_known_answers(tmp_path, root, vectors):
    code, figures, error = command(tmp_path, root, "macro.py", behavioural_top())
    assert code == 0, error
    assert figures["flags_correct"] == 256
    assert figures["vdd_power_mw"] == pytest.approx(1.2 ** 2 / LOAD_OHM * 1e3, rel=1e-3)
    assert figures["input_charge_pc"] == pytest.approx(expected_input_charge(vectors), rel=0.02)
    assert figures["energy_load_a_pj"] == pytest.approx(1.2 ** 2 / LOADS["load_a"] * 5e-9 * 1e12, rel=1e-3)
    assert figures["energy_load_b_pj"] == pytest.approx(1.2 ** 2 / LOADS["load_b"] * 5e-9 * 1e12, rel=1e-3)
    assert figures["energy_flag_out_pj"] == pytest.approx(0, abs=1e-3)
    assert figures["energy_total_pj"] == pytest.approx(figures["vdd_power_mw"] * 5, rel=1e-3)


def test_macro_counts_misses(tmp_path, root, vectors):
    # flag 2 inverted misses every vector, and flag 1 with an offset of 0.6 units misses the ones below it
    offset = 0.6
    top = behavioural_top(offsets=(0, offset * GAIN, 0, 0), signs=(1, 1, -1, 1))
    code, figures, error = command(tmp_path, root, "macro.py", top)
    assert code == 0, error
    dots = np.array([row["dot1"] for row in vectors[2:]])
    assert figures["flags_correct"] == 256 - 64 - int(((dots > 0) & (dots < offset)).sum())


def test_macro_at_250(tmp_path, root, vectors):
    code, figures, error = command(tmp_path, root, "macro.py", behavioural_top(), at={"tclk": "4e-9"})
    assert code == 0, error
    assert figures["flags_correct"] == 256
    assert figures["vdd_power_mw"] == pytest.approx(1.2 ** 2 / LOAD_OHM * 1e3, rel=1e-3)
    assert figures["energy_load_a_pj"] == pytest.approx(1.2 ** 2 / LOADS["load_a"] * 4e-9 * 1e12, rel=1e-3)
    assert "tclk=4e-9" in (tmp_path / "macro.sp").read_text()


def test_macro_supply_off_an_instance(tmp_path, root):
    top = behavioural_top().replace("xload_b VDD VSS load_b", "Rload_b VDD VSS 50e3")
    code, figures, error = command(tmp_path, root, "macro.py", top)
    assert code != 0 and not figures
    assert "Rload_b" in error


def command(tmp_path, root, script, top, *arguments, flag=None, at=None):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "header.spice").write_text(".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    if flag is not None:
        environment["SIGNOFF_FLAG"] = str(flag)
    environment.update({f"SIGNOFF_{name.upper()}": value for name, value in (at or {}).items()})
    done = subprocess.run([sys.executable, str(root / "benches" / script), "--top", str(tmp_path / "top.spice"), *arguments],
                          cwd=root, capture_output=True, text=True, env=environment)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


@pytest.mark.parametrize("units", [(0.1, -0.2, 0.0, 0.25), (-0.2, 0.1, 0.25, 0.0)])
def test_mismatch_known_thresholds(tmp_path, root, units):
    code, figures, error = command(tmp_path, root, "mismatch.py", behavioural_top(offsets=[GAIN * u for u in units]))
    assert code == 0, error
    for flag, expected in enumerate(units):
        assert figures[f"error_flag{flag}"] == pytest.approx(expected, abs=0.006)


def test_mismatch_low_base(tmp_path, root):
    code, figures, error = command(tmp_path, root, "mismatch.py", behavioural_top(offsets=[GAIN * 0.05] * 4), "--base", "low")
    assert code == 0, error
    assert all(figures[f"error_flag{flag}"] == pytest.approx(0.05, abs=0.006) for flag in range(4))


@pytest.mark.parametrize("units", [(0.0, 0.0, 1.3, -0.1), (0.2, -1.35, 0.0, 0.0)])
def test_mismatch_widened(tmp_path, root, units):
    code, figures, error = command(tmp_path, root, "mismatch.py", behavioural_top(offsets=[GAIN * u for u in units]))
    assert code == 0, error
    for flag, expected in enumerate(units):
        assert figures[f"error_flag{flag}"] == pytest.approx(expected, abs=0.006)


def test_mismatch_beyond_reach(tmp_path, root):
    code, figures, error = command(tmp_path, root, "mismatch.py", behavioural_top(offsets=(0, 0, GAIN * 2.6, 0)))
    assert code != 0
    assert not figures
    assert "flag 2: threshold above" in error


def test_mismatch_needs_signoff(root):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/mismatch.py"], cwd=root, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_trip_known_answer(tmp_path, root):
    code, figures, error = command(tmp_path, root, "trip.py", behavioural_top(offsets=(GAIN * 0.07, 0, 0, 0)), flag=0)
    assert code == 0, error
    assert figures["threshold_normal_units"] == pytest.approx(0.07, abs=0.006)
    assert figures["trip_test_units"] == pytest.approx(0.07, abs=0.006)
    assert figures["gap_units"] <= 0.011
    assert figures["gain"] == pytest.approx(1.0, abs=0.002)


def test_trip_half_gain(tmp_path, root):
    # a test unit of half size doubles the trip point and halves the gain
    code, figures, error = command(tmp_path, root, "trip.py", behavioural_top(offsets=(0, 0, 0, GAIN * -0.05), test_gain=0.5), flag=3)
    assert code == 0, error
    assert figures["threshold_normal_units"] == pytest.approx(-0.05, abs=0.006)
    assert figures["trip_test_units"] == pytest.approx(-0.10, abs=0.006)
    assert figures["gap_units"] == pytest.approx(0.05, abs=0.011)
    assert figures["gain"] == pytest.approx(0.5, abs=0.002)


def test_trip_widened(tmp_path, root):
    code, figures, error = command(tmp_path, root, "trip.py", behavioural_top(offsets=(0, GAIN * -0.17, 0, 0)), flag=1)
    assert code == 0, error
    assert figures["threshold_normal_units"] == pytest.approx(-0.17, abs=0.006)
    assert figures["trip_test_units"] == pytest.approx(-0.17, abs=0.006)


def test_trip_beyond_reach(tmp_path, root):
    # the searched band reaches VCM - 0.4 V at -0.2 units
    code, figures, error = command(tmp_path, root, "trip.py", behavioural_top(offsets=(0, GAIN * -0.25, 0, 0)), flag=1)
    assert code != 0
    assert not figures
    assert "flag 1 in normal mode: threshold below -0.2000 units" in error


def test_trip_needs_flag(tmp_path, root):
    code, figures, error = command(tmp_path, root, "trip.py", behavioural_top())
    assert code != 0 and not figures
