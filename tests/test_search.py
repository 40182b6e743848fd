import numpy as np
import pytest

import search
import mismatch
import trip

WEIGHTS = search.reference_weights()


def test_right_inverse():
    inverse = search.right_inverse(WEIGHTS)
    assert np.allclose(WEIGHTS @ inverse, np.eye(4))


def test_linear_program_known_answer():
    # maximize x + 2y with x, y >= 0, x + y <= 3, y <= 2: the corner (1, 2) gives 5
    upper = np.array([[1.0, 1.0], [0.0, 1.0], [-1.0, 0.0], [0.0, -1.0]])
    point, value = search.linear_program([1.0, 2.0], np.zeros((0, 2)), np.zeros(0), upper, np.array([3.0, 2.0, 0.0, 0.0]))
    assert value == pytest.approx(5.0)
    assert point == pytest.approx([1.0, 2.0])

    # the same with the objective's order swapped picks the other corner
    point, value = search.linear_program([2.0, 1.0], np.zeros((0, 2)), np.zeros(0), upper, np.array([3.0, 2.0, 0.0, 0.0]))
    assert value == pytest.approx(6.0)
    assert point == pytest.approx([3.0, 0.0])


def test_linear_program_infeasible():
    upper = np.array([[1.0], [-1.0]])
    with pytest.raises(search.SearchError):
        search.linear_program([1.0], np.zeros((0, 1)), np.zeros(0), upper, np.array([-1.0, -1.0]))


@pytest.mark.parametrize("side", [1, -1])
def test_mismatch_base(side):
    bracket = mismatch.BRACKET
    base, fraction, reach = search.mismatch_base(WEIGHTS, bracket, side)
    assert np.allclose(WEIGHTS @ base, 0, atol=1e-9)
    assert 0 < fraction <= 1
    rise = search.node_common_mode(WEIGHTS, base)
    assert (side * rise > 0).all()
    assert (side * np.abs(WEIGHTS) @ base >= fraction * reach - 1e-9).all()

    # every corner of the bracket keeps the bands within VCM +/- 0.4 V
    inverse = search.right_inverse(WEIGHTS)
    for corner in np.array(np.meshgrid(*[[-bracket, bracket]] * 4)).reshape(4, -1).T:
        assert np.abs(base + inverse @ corner).max() <= 0.4 + 1e-9


def test_mismatch_base_is_highest():
    """No random zero-dot vector within the limits lifts every flag's common mode further than the base."""
    bracket = mismatch.BRACKET
    base, fraction, reach = search.mismatch_base(WEIGHTS, bracket, 1)
    limits = search.band_limits(WEIGHTS, bracket)
    generator = np.random.default_rng(1)
    projector = np.eye(8) - search.right_inverse(WEIGHTS) @ WEIGHTS
    for _ in range(2000):
        vector = projector @ generator.uniform(-0.4, 0.4, 8)
        if (np.abs(vector) <= limits).all():
            assert ((np.abs(WEIGHTS) @ vector) / reach).min() <= fraction + 1e-9


def test_trip_base():
    for flag in range(4):
        band, base = search.trip_base(WEIGHTS, flag, 1.0)
        assert abs(WEIGHTS[flag, band]) == 3
        assert base[band] == 0
        assert WEIGHTS[flag] @ base == pytest.approx(1.0)
        assert np.abs(base).max() <= 0.4
        for trial in (-trip.BRACKET, trip.BRACKET):
            assert abs((trial - 1.0) / WEIGHTS[flag, band]) <= 0.4


def comparator(thresholds, trials):
    return (np.asarray(trials) > np.asarray(thresholds)).astype(float)


def run_bisection(thresholds, bracket=0.32, steps=6):
    """Decisions of an ideal comparator fed the trials that a bisection asks for."""
    count = len(thresholds)
    low, high = np.full(count, -bracket), np.full(count, bracket)
    trials, flags = [], []
    for step in range(steps + 2):
        trial = low if step == 0 else high if step == 1 else (low + high) / 2
        decided = comparator(thresholds, trial)
        trials.append(trial.copy())
        flags.append(decided)
        if step >= 2:
            high = np.where(decided == 1, trial, high)
            low = np.where(decided == 1, low, trial)
    return np.array(trials), np.array(flags)


@pytest.mark.parametrize("thresholds", [[0.137, -0.211, 0.004, -0.3], [-0.211, 0.137, -0.3, 0.004]])
def test_bisect_known_thresholds(thresholds):
    trials, flags = run_bisection(thresholds)
    low, high = search.bisect(trials, flags, 0.32, 6)
    assert np.allclose(high - low, 0.01)
    assert ((low <= thresholds) & (np.array(thresholds) <= high)).all()
    assert np.abs((low + high) / 2 - thresholds).max() <= 0.005


def test_bisect_outside_bracket():
    trials, flags = run_bisection([0.1, 0.5, 0.0, 0.0])
    with pytest.raises(search.SearchError, match="flag 1: threshold outside"):
        search.bisect(trials, flags, 0.32, 6)
    trials, flags = run_bisection([0.1, 0.0, 0.0, -0.4])
    with pytest.raises(search.SearchError, match="flag 3: threshold outside"):
        search.bisect(trials, flags, 0.32, 6)


def test_bisect_inverted_comparator():
    trials, flags = run_bisection([0.1, 0.0, 0.0, 0.0])
    with pytest.raises(search.SearchError, match="outside"):
        search.bisect(trials, 1 - flags, 0.32, 6)


def test_bisect_bad_records():
    trials, flags = run_bisection([0.1, 0.0, 0.0, 0.0])
    with pytest.raises(search.SearchError, match="steps"):
        search.bisect(trials[:-1], flags[:-1], 0.32, 6)
    garbled = flags.copy()
    garbled[3, 0] = 2
    with pytest.raises(search.SearchError, match="neither"):
        search.bisect(trials, garbled, 0.32, 6)
    wrong = trials.copy()
    wrong[4, 2] += 0.01
    with pytest.raises(search.SearchError, match="step 4"):
        search.bisect(wrong, flags, 0.32, 6)


def test_records():
    text = 'noise\n"search_step -0.32 0.32 0 1"\nsearch_step 0.16 0.5 1 0\nsearch_steps 1 2 3 4\n'
    assert search.records(text, "search_step", 4).tolist() == [[-0.32, 0.32, 0, 1], [0.16, 0.5, 1, 0]]
    assert search.records("nothing here", "search_step", 4).shape == (0, 4)
    with pytest.raises(search.SearchError, match="garbled"):
        search.records("search_step 0.1 x 1 0\n", "search_step", 4)
    with pytest.raises(search.SearchError, match="not 4"):
        search.records("search_step 0.1 1 0\n", "search_step", 4)


def test_slope_and_gain():
    trials = [-0.16, 0.16, 0.0, 0.08, 0.12, 0.1, 0.09]
    normal = [0.0306 * t + 1e-4 for t in trials]
    test = [0.0153 * t - 2e-4 for t in trials]
    assert trip.slope(trials, normal) == pytest.approx(0.0306)
    assert trip.slope(trials, [-v for v in normal]) == pytest.approx(-0.0306)
    assert trip.slope(trials, test) / trip.slope(trials, normal) == pytest.approx(0.5)
    with pytest.raises(search.SearchError):
        trip.slope([0.1, 0.1], [0.0, 1.0])


def test_matrix_nodes(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt nensign A\nxmatrix B0 B1 B2 B3 B4 B5 B6 B7 T VCM p0 n0 P1 N1 x2 y2 P3 N3 VSS matrix\n.ends\n")
    nodes = search.matrix_nodes(top)
    assert nodes["P0"] == "p0" and nodes["N2"] == "y2" and nodes["P2"] == "x2"
    top.write_text(".subckt nensign A\nxcore P0 N0 core\n.ends\n")
    with pytest.raises(search.SearchError):
        search.matrix_nodes(top)


def test_vector_lines_negative_values():
    lines = search.vector_lines("base", [0.1, -0.2])
    assert lines == ["let base = vector(2)", "let base[0] = 0.100000000", "let base[1] = -0.200000000"]


def test_record_file(tmp_path):
    with pytest.raises(search.SearchError, match="no record file"):
        search.record_text(tmp_path, "trip")
    (tmp_path / "trip.records").write_text("normal_step 0.1 1\n")
    assert search.record_text(tmp_path, "trip") == "normal_step 0.1 1\n"
    assert search.record_line("trip", "normal_step $&trial") == 'echo "normal_step $&trial" >> trip.records'
