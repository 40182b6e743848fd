import sys
from pathlib import Path

import numpy as np
import pytest

import model_measure as measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import check  # noqa: E402
import write_weights  # noqa: E402


# attenuation

def test_attenuation_known_answer():
    # 3 units stepped by 0.1 V on a node of 25 units with a = 0.77
    assert measure.attenuation([0.1], [0.77 * 3 * 0.1 / 25], [3]) == pytest.approx(0.77, rel=1e-9)


def test_attenuation_counts_units():
    # a rise read against the wrong unit count is off by its ratio, so a doubled count halves a
    assert measure.attenuation([0.1], [0.77 * 3 * 0.1 / 25], [6]) == pytest.approx(0.385, rel=1e-9)
    assert measure.attenuation([-0.1], [0.77 * 3 * 0.1 / 25], [3]) == pytest.approx(-0.77, rel=1e-9)


def test_attenuation_garbled():
    with pytest.raises(measure.MeasureError):
        measure.attenuation([0.1], [float("nan")], [3])
    with pytest.raises(measure.MeasureError):
        measure.attenuation([0.1], [0.01], [0])


# crossings

def test_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(times, values, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(times, values, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_garbled():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


# decision time

def test_regeneration_known_answer():
    tau, at_2mv = 20e-12, 0.6e-9
    differences = np.array([0.5e-3, 1e-3, 2e-3, 4e-3])
    delays = at_2mv + tau * np.log(2e-3 / differences)
    assert measure.regeneration(differences, delays) == pytest.approx((tau, at_2mv), rel=1e-9)


def test_regeneration_sign_and_scale():
    differences = np.array([0.5e-3, 1e-3, 2e-3, 4e-3])
    # a negative difference times the same as a positive one
    delays = 0.6e-9 + 20e-12 * np.log(2e-3 / differences)
    assert measure.regeneration(-differences, delays)[0] == pytest.approx(20e-12)
    # log base 2 in place of e would read tau off by ln 2
    doubled = 0.6e-9 + 20e-12 * np.log2(2e-3 / differences)
    assert measure.regeneration(differences, doubled)[0] == pytest.approx(20e-12 / np.log(2))
    # a delay that grows with the input is not regeneration
    with pytest.raises(measure.MeasureError):
        measure.regeneration(differences, 0.6e-9 - 20e-12 * np.log(2e-3 / differences))


def test_regeneration_garbled():
    with pytest.raises(measure.MeasureError):
        measure.regeneration([1e-3, 2e-3, 0.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.regeneration([1e-3, 1.1e-3, 1.2e-3], [1e-9, 0.9e-9, 0.8e-9])


# noise

def test_integrated_noise_white():
    # white 4 nV/sqrt(Hz) for 250 ps is 4e-9 / sqrt(2 x 250e-12)
    frequencies = np.linspace(0, 2e12, 400001)
    density = np.full_like(frequencies, 4e-9)
    expected = 4e-9 / np.sqrt(2 * 250e-12)
    assert measure.integrated_noise(frequencies, density, 250e-12) == pytest.approx(expected, rel=0.01)


def test_integrated_noise_window_and_density():
    frequencies = np.linspace(0, 2e12, 400001)
    density = np.full_like(frequencies, 4e-9)
    single = measure.integrated_noise(frequencies, density, 250e-12)
    assert measure.integrated_noise(frequencies, 2 * density, 250e-12) == pytest.approx(2 * single, rel=1e-6)
    assert measure.integrated_noise(frequencies, density, 500e-12) == pytest.approx(single / np.sqrt(2), rel=0.01)


def test_integrated_noise_garbled():
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise([1e3, 1e4], [1e-9, float("nan")], 250e-12)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise([1e4, 1e3], [1e-9, 1e-9], 250e-12)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise([1e3, 1e4], [1e-9, -1e-9], 250e-12)


# thresholds

def test_threshold_gap():
    assert measure.threshold_gap([0.01, -0.02, 0.0, 0.03], [0.0, 0.02, 0.01, 0.03]) == pytest.approx(0.04)


def test_threshold_gap_garbled():
    with pytest.raises(measure.MeasureError):
        measure.threshold_gap([0.0, 0.1], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.threshold_gap([0.0, float("nan")], [0.0, 0.0])


# error rate

def test_error_rate_bins():
    edges = np.array([0.0, 0.1, 0.2])
    counts, wrong, rates = measure.error_rate([0.05, 0.05, 0.1, 0.15, 0.2], [1, 0, 1, 0, 0], edges)
    assert counts.tolist() == [2, 3]
    assert wrong.tolist() == [1, 1]
    assert rates == pytest.approx([0.5, 1 / 3])


def test_error_rate_garbled():
    edges = np.array([0.0, 0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.error_rate([0.05], [2], edges)
    with pytest.raises(measure.MeasureError):
        measure.error_rate([-0.05], [1], edges)
    with pytest.raises(measure.MeasureError):
        measure.error_rate([0.05, 0.1], [1], edges)


def test_check_vectors_margins():
    matrix = np.array([[2, 3, -2, 3, 1, -1, -2, -2],
                       [1, -2, -1, 1, -3, 2, -3, -3],
                       [3, 1, -1, -3, -2, 2, 2, -2],
                       [-2, 3, 3, -3, 2, -1, -3, -3]], dtype=float)
    bands = check.vectors(matrix, 200, 1)
    dots = bands @ matrix.T
    assert np.abs(bands).max() <= check.FULL_SCALE
    assert np.abs(dots).max() <= check.MARGIN_LIMIT + 1e-9
    assert (dots > 0).mean() == pytest.approx(0.5, abs=0.1)


def test_check_read_flags(tmp_path):
    path = tmp_path / "flags.txt"
    path.write_text("0 0001\n1 1000\n")
    assert check.read_flags(path, 2, 4).tolist() == [[1, 0, 0, 0], [0, 0, 0, 1]]
    path.write_text("0 0001\n1 10x0\n")
    with pytest.raises(measure.MeasureError):
        check.read_flags(path, 2, 4)
    path.write_text("0 0001\n")
    with pytest.raises(measure.MeasureError):
        check.read_flags(path, 2, 4)


def test_weight_include(tmp_path):
    source = tmp_path / "weights.toml"
    source.write_text("weights = [\n  [2, 3, -2, 3, 1, -1, -2, -2],\n  [1, -2, -1, 1, -3, 2, -3, -3],\n"
                      "  [3, 1, -1, -3, -2, 2, 2, -2],\n  [-2, 3, 3, -3, 2, -1, -3, -3],\n]\n")
    output = tmp_path / "weights.svh"
    assert write_weights.main([str(source), str(output)]) == 0
    text = output.read_text()
    assert "'{ 1, -2, -1,  1, -3,  2, -3, -3}," in text
    assert text.rstrip().endswith("'{-2,  3,  3, -3,  2, -1, -3, -3}};")
    source.write_text("weights = [[4, 0, 0, 0, 0, 0, 0, 0]]\n")
    assert write_weights.main([str(source), str(tmp_path / "bad.svh")]) == 1
    assert not (tmp_path / "bad.svh").exists()


# bisection replay

def test_bisection_known_answer():
    # threshold at -0.025 from +/-0.16 in five midpoint steps
    trials, decisions, low, high = [], [], -0.16, 0.16
    for _ in range(5):
        trial = (low + high) / 2
        decided = int(trial > -0.025)
        trials.append(trial)
        decisions.append(decided)
        low, high = (low, trial) if decided else (trial, high)
    assert measure.bisection(trials, decisions, 0.16) == pytest.approx((-0.03, -0.02))


def test_bisection_inverted_decisions():
    # a flag read inverted asks for other trials, which the replay refuses
    with pytest.raises(measure.MeasureError):
        measure.bisection([0.0, -0.08], [0, 0], 0.16)


def test_bisection_beyond_bracket():
    with pytest.raises(measure.MeasureError):
        measure.bisection([0.0, 0.08, 0.12, 0.14, 0.15], [0, 0, 0, 0, 0], 0.16)


def test_bisection_garbled():
    with pytest.raises(measure.MeasureError):
        measure.bisection([0.0, -0.08], [1, 0.5], 0.16)
    with pytest.raises(measure.MeasureError):
        measure.bisection([0.0, float("nan")], [1, 0], 0.16)


def model_stage(monkeypatch, tmp_path, params=None):
    import model
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("MODEL_STAGE", raising=False)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    if params is not None:
        (tmp_path / "build" / "model").mkdir(parents=True)
        (tmp_path / "build" / "model" / "params_typical.svh").write_text(params)
    return model.main()


def test_model_stage_needs_the_parameters(monkeypatch, tmp_path, capsys):
    assert model_stage(monkeypatch, tmp_path) == 1
    assert "make model-params CORNER=typical" in capsys.readouterr().err


def test_model_stage_refuses_another_corner(monkeypatch, tmp_path, capsys):
    header = "// Generated by benches/model.py at corner slow (make model-params CORNER=slow). Do not edit.\n"
    assert model_stage(monkeypatch, tmp_path, header) == 1
    assert "not made at corner typical" in capsys.readouterr().err
