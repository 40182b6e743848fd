import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import vectors  # noqa: E402

HEADER = "vector,kind," + ",".join(f"band{j}" for j in range(8)) + ",dot0\n"


def write_cases(path, rows):
    path.write_text("# test vectors\n" + HEADER + "".join(rows))
    return path


def test_near_vectors_give_each_flag_its_dot_product():
    matrix = np.zeros((4, 8))
    matrix[:, :4] = np.diag([1.0, 2.0, -1.0, 3.0])
    result = vectors.near_vectors(matrix, [[0.1, -0.2, 0.05, 0.3]])
    assert result[0] == pytest.approx([0.1, -0.1, -0.05, 0.1, 0, 0, 0, 0], abs=1e-12)


def test_near_vectors_on_the_reference_weights_keep_their_signs():
    matrix = np.array(vectors.weights.load(ROOT / "weights" / "ref.toml"), dtype=float)
    result = vectors.near_vectors(matrix, vectors.NEAR_DOTS)
    assert matrix @ result.T == pytest.approx(np.array(vectors.NEAR_DOTS).T, abs=1e-9)


def test_near_vectors_out_of_range_fail():
    matrix = np.zeros((4, 8))
    matrix[:, :4] = np.eye(4)
    with pytest.raises(vectors.VectorError):
        vectors.near_vectors(matrix, [[0.5, 0, 0, 0]])


def test_reference_vectors_skip_warmup(tmp_path):
    cases = write_cases(tmp_path / "v.csv", [
        "0,warmup," + ",".join(["0.3"] * 8) + ",0\n",
        "1,random,0.1,-0.2,0,0,0,0,0,0.4,0\n",
    ])
    result = vectors.reference_vectors(cases)
    assert result.shape == (1, 8)
    assert result[0] == pytest.approx([0.1, -0.2, 0, 0, 0, 0, 0, 0.4])


@pytest.mark.parametrize("row", [
    "1,random,0.1,-0.2,0,0,0,0,0\n",
    "1,random,0.1,x,0,0,0,0,0,0,0\n",
    "1,random,0.1,0.5,0,0,0,0,0,0,0\n",
])
def test_garbled_reference_vectors_fail(tmp_path, row):
    with pytest.raises(vectors.VectorError):
        vectors.reference_vectors(write_cases(tmp_path / "v.csv", [row]))


def test_bench_without_model_parameters_fails(tmp_path):
    environment = dict(os.environ, MODEL_BUILD=str(tmp_path / "model"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["sh", str(ROOT / "tb" / "run.sh")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "params_typical.svh is missing" in result.stderr
    assert "failures =" not in result.stdout
