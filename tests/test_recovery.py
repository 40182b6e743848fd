import numpy as np
import pytest

import make_recovery_vectors
import make_vectors
import recovery
import search

TOP = """.subckt nensign VIN0 CLK FLAG0 VDD VSS
xphase CLK DONE CMP CMPB RST EVAL VCMP VDD VSS phase_gen
xmatrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS matrix
xcore P0 N0 P1 N1 P2 N2 P3 N3 VRST CMP CMPB RSTH FLAG0 FLAG1 FLAG2 FLAG3 DONE VDD VSS core
.ends nensign
"""


def test_timeout_top():
    text = recovery.timeout_top(TOP)
    assert "xphase CLK VSS CMP CMPB RST EVAL VCMP VDD VSS phase_gen" in text
    # the core still drives DONE, which now goes nowhere
    assert "FLAG3 DONE VDD VSS core" in text
    with pytest.raises(recovery.RecoveryError, match="0 phase_gen"):
        recovery.timeout_top(TOP.replace("xphase", "xclock"))
    with pytest.raises(recovery.RecoveryError, match="2 phase_gen"):
        recovery.timeout_top(TOP + "xphase CLK DONE CMP CMPB RST EVAL VCMP VDD VSS phase_gen\n")


def test_control_weights(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    ports = search.matrix_ports(top)
    assert ports["B3"] == "b3" and ports["N2"] == "n2" and ports["VCM"] == "vcm"
    lines = recovery.control(26, ports, [[1, -2, 0, 0, 0, 0, 0, 3], [0] * 8], "r.records")
    text = "\n".join(lines)
    assert "let plate = (1)*(band0 - common) + (-2)*(band1 - common)" in text
    assert "(3)*(band7 - common)" in text
    assert "meas tran band7 find v(xdut.b7) at=$&float_at" in text
    assert f"v(xdut.rsth)={recovery.FLOAT_LEVEL}" in text
    assert "let last = 25" in text


RECORDS = """hold 1.6947
residue 0.4416
conversions 24
correct 94
"missed 17 0 1 1 1 0 1 1 1 0 1 1 0"
"missed 21 0 1 1 0 0 1 1 0 0 0 1 0"
"""


def test_figures():
    found, misses = recovery.figures(RECORDS, 26)
    assert found["correct"] == 94
    assert found["hold"] == pytest.approx(1.6947)
    assert found["residue"] == pytest.approx(0.4416)
    assert misses == [(17, [0, 1, 1, 1], [0, 1, 1, 1], [0, 1, 1, 0]), (21, [0, 1, 1, 0], [0, 1, 1, 0], [0, 0, 1, 0])]
    with pytest.raises(recovery.RecoveryError, match="wrong flags"):
        recovery.figures(RECORDS.replace("correct 94", "correct 95"), 26)
    with pytest.raises(recovery.RecoveryError, match="conversions recorded"):
        recovery.figures(RECORDS, 27)
    with pytest.raises(recovery.RecoveryError, match="no residue"):
        recovery.figures(RECORDS.replace("residue 0.4416\n", ""), 26)
    with pytest.raises(recovery.RecoveryError, match="garbled"):
        recovery.figures(RECORDS.replace("hold 1.6947", "hold x"), 26)
    with pytest.raises(recovery.RecoveryError, match="garbled"):
        recovery.figures(RECORDS.replace('0 0 1 0"\n', '0 0 1"\n'), 26)
    with pytest.raises(recovery.RecoveryError, match="repeated"):
        recovery.figures(RECORDS + "correct 94\n", 26)
    with pytest.raises(recovery.RecoveryError, match="no conversions, correct, hold, residue"):
        recovery.figures("", 26)


def test_vectors(root):
    matrix = search.reference_weights()
    rows = make_vectors.read(root / "tests" / "cases" / "recovery_vectors.csv")
    kinds = [row["kind"] for row in rows]
    pairs = make_recovery_vectors.PAIRS
    assert kinds == ["warmup"] * make_vectors.WARMUP + ["full_scale", "near_zero"] * pairs
    for index, row in enumerate(rows):
        bands = np.array([row[f"band{j}"] for j in range(8)])
        dots = matrix @ bands
        assert np.allclose(dots, [row[f"dot{t}"] for t in range(4)], atol=1e-4)
        assert [int(d > 0) for d in dots] == [int(row[f"flag{t}"]) for t in range(4)]
        assert np.abs(bands).max() <= make_vectors.FULL_SCALE + 1e-9
        if row["kind"] == "near_zero":
            assert np.all(np.abs(dots) >= make_recovery_vectors.NEAR_LOW)
            assert np.all(np.abs(dots) <= make_recovery_vectors.NEAR_HIGH)
            before = matrix @ np.array([rows[index - 1][f"band{j}"] for j in range(8)])
            assert np.all(np.sign(dots) == -np.sign(before))
        else:
            assert set(np.round(np.abs(bands), 3)) <= {0.2, 0.4}
            assert np.abs(dots).min() >= make_recovery_vectors.FULL_MARGIN - 1e-9
    # the full-scale vectors take twelve different flag patterns
    patterns = {tuple(int(row[f"flag{t}"]) for t in range(4)) for row in rows if row["kind"] == "full_scale"}
    assert len(patterns) == pairs


def test_vectors_regenerate(root, tmp_path):
    output = tmp_path / "recovery_vectors.csv"
    import subprocess
    import sys
    subprocess.run([sys.executable, str(root / "tests" / "cases" / "make_recovery_vectors.py"), "--output", str(output)],
                   cwd=root, check=True)
    assert output.read_text() == (root / "tests" / "cases" / "recovery_vectors.csv").read_text()
