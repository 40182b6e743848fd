import re
import subprocess
import sys
from collections import Counter

import numpy as np
import pytest

import generate
import weights
import write_matrix

SMALL = [[3, -3, 2, -2, 1, -1, 0, 0],
         [0, 0, 0, 0, 0, 0, 0, 0],
         [-3, -3, -3, -3, 3, 3, 3, 3],
         [1, 2, 3, -1, -2, -3, 0, 0]]


def toml(rows):
    return "weights = [\n" + "".join(f"  {row},\n" for row in rows) + "]\n"


def write(tmp_path, text):
    source = tmp_path / "weights.toml"
    source.write_text(text)
    output = tmp_path / "out" / "matrix.spice"
    code = write_matrix.main([str(source), str(output)])
    return code, output


def units(text):
    """(node, line) of every unit capacitor."""
    found = re.findall(r"(?m)^(X\S+) (\S+) (\S+) cap_cmim w=3\.5u l=3\.5u$", text)
    return [(node, line) for _, node, line in found]


def test_small_matrix_counts(tmp_path):
    code, output = write(tmp_path, toml(SMALL))
    assert code == 0
    text = output.read_text()
    found = units(text)
    assert len(found) == 200
    assert len(re.findall(r"(?m)^X\S+ .*cap_cmim", text)) == 200
    per_node = Counter(node for node, _ in found)
    assert all(per_node[f"{side}{flag}"] == 25 for flag in range(4) for side in "PN")
    pairs = Counter(found)

    # flag 0, hand counted
    assert pairs[("P0", "B0")] == 3 and pairs[("N0", "B1")] == 3
    assert pairs[("P0", "B2")] == 2 and pairs[("N0", "B3")] == 2
    assert pairs[("P0", "B4")] == 1 and pairs[("N0", "B5")] == 1
    assert pairs[("P0", "B1")] == 0 and pairs[("N0", "B0")] == 0
    assert pairs[("P0", "T")] == 1 and pairs[("N0", "T")] == 0
    assert pairs[("P0", "VCM")] == 25 - 6 - 1 and pairs[("N0", "VCM")] == 25 - 6

    # flag 1 has no weights: one test unit and dummies
    assert pairs[("P1", "T")] == 1 and pairs[("P1", "VCM")] == 24 and pairs[("N1", "VCM")] == 25

    # flag 2 carries 12 units on each node
    assert sum(pairs[("P2", f"B{band}")] for band in range(8)) == 12
    assert sum(pairs[("N2", f"B{band}")] for band in range(8)) == 12
    assert pairs[("N2", "B0")] == 3 and pairs[("P2", "B7")] == 3

    per_band = Counter(line for _, line in found)
    assert [per_band[f"B{band}"] for band in range(8)] == [7, 8, 8, 6, 6, 7, 3, 3]
    assert per_band["T"] == 4


def test_ports_and_form(tmp_path):
    code, output = write(tmp_path, toml(SMALL))
    text = output.read_text()
    lines = text.split("\n")
    assert "generated" in lines[0].lower() and "weights.toml" in lines[0]
    assert lines[1] == ".subckt matrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS"
    assert text.rstrip().endswith(".ends matrix")
    assert not re.search(r"(?i)\bm\s*=", text)
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert len(names) == len(set(names))


def test_parasitics(tmp_path):
    code, output = write(tmp_path, toml(SMALL))
    loads = dict(re.findall(r"(?m)^X\S+ (\S+) VSS cparasitic c=([\d.]+)f$", output.read_text()))
    assert set(loads) >= {f"{side}{flag}" for flag in range(4) for side in "PN"} | {f"B{band}" for band in range(8)} | {"T"}
    assert all(float(value) > 0 for value in loads.values())

    # a band with more units carries more line
    assert float(loads["B1"]) > float(loads["B6"])


def test_command_line(tmp_path, root):
    output = tmp_path / "build" / "netlist" / "matrix.spice"
    done = subprocess.run([sys.executable, "netlist/write_matrix.py", "weights/ref.toml", str(output)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "weights/ref.toml" in output.read_text().split("\n")[0]


BAD = [
    ("weight out of range", toml([[4, 0, 0, 0, 0, 0, 0, 0]] + SMALL[1:]), ["flag 0", "band 0", "4"]),
    ("negative out of range", toml(SMALL[:3] + [[0, 0, 0, 0, 0, 0, 0, -5]]), ["flag 3", "band 7"]),
    ("too many units on P", toml(SMALL[:2] + [[3, 3, 3, 3, 1, 0, 0, 0]] + SMALL[3:]), ["flag 2", "13", "P2"]),
    ("too many units on N", toml([[-3, -3, -3, -3, -1, 0, 0, 0]] + SMALL[1:]), ["flag 0", "13", "N0"]),
    ("three rows", toml(SMALL[:3]), ["4 rows", "3"]),
    ("short row", toml(SMALL[:1] + [[0, 0, 0, 0, 0, 0, 0]] + SMALL[2:]), ["flag 1", "8 weights", "7"]),
    ("float weight", toml(SMALL[:1] + [[0, 1.5, 0, 0, 0, 0, 0, 0]] + SMALL[2:]), ["flag 1", "band 1", "not an integer"]),
    ("string weight", toml(SMALL[:1] + [[0, 0, "2", 0, 0, 0, 0, 0]] + SMALL[2:]), ["flag 1", "band 2", "not an integer"]),
    ("boolean weight", toml(SMALL[:1] + [[0, 0, 0, True, 0, 0, 0, 0]] + SMALL[2:]).replace("True", "true"),
     ["flag 1", "band 3", "not an integer"]),
    ("garbled file", "weights = [[1, 2,\n", ["not valid TOML"]),
    ("no weights", "seed = 3\n", ["no 'weights'"]),
]


@pytest.mark.parametrize("case, text, words", BAD, ids=[case for case, _, _ in BAD])
def test_bad_matrix(tmp_path, capsys, case, text, words):
    code, output = write(tmp_path, text)
    message = capsys.readouterr().err
    assert code != 0
    assert not output.parent.exists()
    for word in words:
        assert word in message, message


def test_missing_file(tmp_path, capsys):
    output = tmp_path / "matrix.spice"
    assert write_matrix.main([str(tmp_path / "absent.toml"), str(output)]) != 0
    assert "can't read" in capsys.readouterr().err
    assert not output.exists()


def test_bad_matrix_leaves_old_netlist(tmp_path):
    output = tmp_path / "matrix.spice"
    output.write_text("old\n")
    source = tmp_path / "bad.toml"
    source.write_text(toml([[9] * 8] * 4))
    assert write_matrix.main([str(source), str(output)]) != 0
    assert output.read_text() == "old\n"


def test_reference_matrix(root):
    matrix = np.array(weights.load(root / "weights" / "ref.toml"))
    assert matrix.shape == (4, 8)
    assert np.linalg.matrix_rank(matrix) == 4
    sides = [weights.node_units(row) for row in matrix.tolist()]
    assert max(max(pair) for pair in sides) == 12
    assert all(max(pair) <= 12 for pair in sides)
    assert (np.abs(matrix).max(axis=1) == 3).all()

    # 0.4 V on every band can keep every flag at least 0.5 units from zero
    assert generate.full_scale_count(matrix) > 0


def test_reference_matrix_regenerates(root):
    assert generate.render(generate.draw(generate.SEED), generate.SEED) == (root / "weights" / "ref.toml").read_text()
