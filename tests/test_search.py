import numpy as np
import pytest

import search
import mismatch
import trip
from conftest import requires_ngspice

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


PLAN = search.Bracket(expected=0.0, half_width=0.32, resolution=0.01, widenings=2, lowest=-1.0, highest=1.0)


def ideal_search(plan, threshold):
    """One threshold's trials and decisions under the bracket rule, with an ideal comparator."""
    low, high = max(plan.expected - plan.half_width, plan.lowest), min(plan.expected + plan.half_width, plan.highest)
    seen_low = seen_high = False
    path = []
    for widening in range(plan.widenings + 1):
        while high - low > plan.resolution * 1.001:
            trial = (low + high) / 2
            decided = float(trial > threshold)
            path.append((trial, decided))
            if decided:
                high, seen_high = trial, True
            else:
                low, seen_low = trial, True
        if (seen_low and seen_high) or widening == plan.widenings:
            break
        if not seen_low and high - plan.lowest > plan.resolution * 1.001:
            low = max(high - 2 * plan.half_width, plan.lowest)
        elif not seen_high and plan.highest - low > plan.resolution * 1.001:
            high = min(low + 2 * plan.half_width, plan.highest)
        else:
            break
    return path, (low, high)


def ideal_records(plan, thresholds):
    """Steps of several thresholds searched together: each flag keeps its final midpoint once it is done."""
    paths = [ideal_search(plan, threshold) for threshold in thresholds]
    length = max(len(path) for path, _ in paths)
    trials = np.zeros((length, len(thresholds)))
    decisions = np.zeros((length, len(thresholds)))
    for index, (path, (low, high)) in enumerate(paths):
        padded = path + [((low + high) / 2, float((low + high) / 2 > thresholds[index]))] * (length - len(path))
        trials[:, index], decisions[:, index] = zip(*padded)
    return trials, decisions


def test_bracket_plan():
    assert PLAN.halvings() == 6
    assert PLAN.most_steps() == 18
    assert mismatch.PLAN.halvings() == 8
    assert mismatch.PLAN.resolution == pytest.approx(2.4 / 256)
    with pytest.raises(search.SearchError):
        search.Bracket(expected=2.0, half_width=0.32, resolution=0.01, widenings=1, lowest=-1.0, highest=1.0)
    with pytest.raises(search.SearchError):
        search.Bracket(expected=0.0, half_width=0.004, resolution=0.01, widenings=1, lowest=-1.0, highest=1.0)


@pytest.mark.parametrize("thresholds", [[0.137, -0.211, 0.004, -0.3], [-0.211, 0.137, -0.3, 0.004]])
def test_replay_inside_bracket(thresholds):
    trials, decisions = ideal_records(PLAN, thresholds)
    assert len(trials) == 6
    assert trials[0] == pytest.approx([0.0] * 4)
    low, high = search.replay(trials, decisions, PLAN)
    assert high - low == pytest.approx([0.01] * 4)
    assert ((low <= thresholds) & (np.array(thresholds) <= high)).all()


@pytest.mark.parametrize("thresholds", [[-0.5, 0.1, 0.0, 0.0], [0.1, 0.0, 0.0, -0.5]])
def test_replay_below_bracket(thresholds):
    trials, decisions = ideal_records(PLAN, thresholds)
    assert len(trials) == 12
    low, high = search.replay(trials, decisions, PLAN)
    assert (high - low <= 0.01 + 1e-9).all()
    assert ((low <= thresholds) & (np.array(thresholds) <= high)).all()
    flag = int(np.argmin(thresholds))
    assert high[flag] < -0.32


def test_replay_above_bracket():
    thresholds = [0.05, 0.43, -0.12, 0.31]
    trials, decisions = ideal_records(PLAN, thresholds)
    assert len(trials) == 12
    low, high = search.replay(trials, decisions, PLAN)
    assert high[1] - low[1] <= 0.01 + 1e-9
    assert low[1] <= 0.43 <= high[1]
    assert abs((low[3] + high[3]) / 2 - 0.31) <= 0.005


def test_replay_out_of_widenings():
    # two widenings from +/-0.32 reach about -1.0, the limit of this plan
    trials, decisions = ideal_records(PLAN, [0.0, -1.2, 0.0, 0.0])
    with pytest.raises(search.SearchError, match="flag 1: threshold below -1.0000 units after 2 of 2 widenings"):
        search.replay(trials, decisions, PLAN)
    short = search.Bracket(expected=0.0, half_width=0.32, resolution=0.01, widenings=1, lowest=-3.0, highest=3.0)
    trials, decisions = ideal_records(short, [0.0, 0.0, 1.0, 0.0])
    with pytest.raises(search.SearchError, match="flag 2: threshold above 0.95.. units after 1 of 1 widenings"):
        search.replay(trials, decisions, short)


def test_replay_inverted_comparator():
    trials, decisions = ideal_records(PLAN, [0.1, 0.0, 0.0, 0.0])
    with pytest.raises(search.SearchError):
        search.replay(trials, 1 - decisions, PLAN)


def test_replay_garbled_records():
    trials, decisions = ideal_records(PLAN, [0.1, -0.5, 0.0, 0.2])
    with pytest.raises(search.SearchError, match="still searching"):
        search.replay(trials[:-1], decisions[:-1], PLAN)
    with pytest.raises(search.SearchError, match="after every search had ended"):
        search.replay(np.vstack([trials, trials[-1:]]), np.vstack([decisions, decisions[-1:]]), PLAN)
    with pytest.raises(search.SearchError, match="decisions"):
        search.replay(trials, decisions[:-1], PLAN)
    garbled = decisions.copy()
    garbled[3, 0] = 2
    with pytest.raises(search.SearchError, match="neither"):
        search.replay(trials, garbled, PLAN)
    wrong = trials.copy()
    wrong[7, 1] += 0.005
    with pytest.raises(search.SearchError, match="step 7"):
        search.replay(wrong, decisions, PLAN)
    flipped = decisions.copy()
    flipped[2, 2] = 1 - flipped[2, 2]
    with pytest.raises(search.SearchError, match="step 3"):
        search.replay(trials, flipped, PLAN)
    missing = trials.copy()
    missing[4, 3] = np.nan
    with pytest.raises(search.SearchError, match="finite"):
        search.replay(missing, decisions, PLAN)
    with pytest.raises(search.SearchError, match="steps"):
        search.replay(trials[:0], decisions[:0], PLAN)


@requires_ngspice
@pytest.mark.parametrize("thresholds, failure", [
    ([0.137, -0.211, 0.004, -0.3], None),
    ([-0.5, 0.433, 0.0, -0.05], None),
    ([0.0, -1.2, 0.1, 0.0], "flag 1: threshold below -1.0000"),
])
def test_bracket_lines_in_ngspice(tmp_path, thresholds, failure):
    """The control lines run in ngspice against ideal comparators, and their records replay."""
    lines = ["bracketed search", "V1 a 0 1", "R1 a 0 1k", ".control", "op"]
    lines += search.vector_lines("threshold", thresholds)
    lines += search.bracket_start_lines(PLAN, 4)
    lines += ["while searching gt 0", "  let trial = (low + high)/2", "  let decided = trial gt threshold",
              "  " + search.record_line("bracket", "step $&trial $&decided")]
    lines += ["  " + line for line in search.bracket_update_lines(PLAN)]
    lines += ["end", ".endc", ".end"]
    search.run(tmp_path, "\n".join(lines) + "\n", "bracket")
    steps = search.records(search.record_text(tmp_path, "bracket"), "step", 8)
    trials, decisions = ideal_records(PLAN, thresholds)
    assert steps[:, :4] == pytest.approx(trials, abs=1e-6)
    assert (steps[:, 4:] == decisions).all()
    if failure:
        with pytest.raises(search.SearchError, match=failure):
            search.replay(steps[:, :4], steps[:, 4:], PLAN)
    else:
        low, high = search.replay(steps[:, :4], steps[:, 4:], PLAN)
        assert ((low <= thresholds) & (np.array(thresholds) <= high)).all()


def trip_records(thresholds, slopes, plan_weight=3.0):
    """A trip record file of ideal searches in both modes, with node pairs of the given slopes."""
    lines = []
    for mode, threshold, rate in zip(("normal", "test"), thresholds, slopes):
        plan = trip.plans(plan_weight)[mode]
        lines.append(f'"{mode}_gain {trip.GAIN_POINT:.6g} {rate * (trip.GAIN_POINT - threshold):.6g}"')
        for trial, decided in ideal_search(plan, threshold)[0]:
            lines.append(f'"{mode}_step {trial:.6g} {int(decided)} {rate * (trial - threshold):.6g} 0 0 0 {int(decided)}"')
        lines.append(f'"{mode}_gain {trip.GAIN_HIGH:.6g} {rate * (trip.GAIN_HIGH - threshold):.6g}"')
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("thresholds", [(-0.005, -0.02), (0.07, -0.17), (-0.18, 0.0)])
def test_trip_mode_results(thresholds):
    results = trip.mode_results(trip_records(thresholds, (0.0329, 0.0164)), 1, 3.0)
    assert results["normal"][0] == pytest.approx(thresholds[0], abs=0.005)
    assert results["test"][0] == pytest.approx(thresholds[1], abs=0.005)
    assert results["test"][1] / results["normal"][1] == pytest.approx(0.0164 / 0.0329, rel=1e-3)


def test_trip_beyond_band_range():
    # the searched band reaches VCM - 0.4 V at -0.2 units
    with pytest.raises(search.SearchError, match="flag 1 in normal mode: threshold below -0.2000"):
        trip.mode_results(trip_records((-0.23, 0.0), (0.0329, 0.0329)), 1, 3.0)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace('"test_gain', '"test_again'), "reads at the gain points"),
    (lambda text: text.replace('"normal_gain -0.175', '"normal_gain -0.17'), "reads at the gain points"),
    (lambda text: text.replace('"normal_gain 0.145', '"normal_gain 0.16'), "reads at the gain points"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith('"test_gain 0.145')),
     "1 reads at the gain points"),
    (lambda text: "\n".join(line for line in text.split("\n") if "normal_step" not in line), "no search steps"),
    (lambda text: text.replace(" 0 0 0 1\"", " 0 0 1\"", 1), "not 7"),
    (lambda text: text.replace('"test_step -0.015 1', '"test_step -0.015 x', 1), "garbled"),
])
def test_trip_garbled_records(damage, message):
    text = damage(trip_records((-0.005, -0.02), (0.0329, 0.0329)))
    with pytest.raises(search.SearchError, match=message):
        trip.mode_results(text, 1, 3.0)


def test_mismatch_trials_in_range():
    base, _, _ = search.mismatch_base(WEIGHTS, mismatch.BRACKET, 1)
    inverse = search.right_inverse(WEIGHTS)
    mismatch.check_range(base, inverse, [[1.2, -1.2, 1.2, -1.2], [0.0, 0.0, 0.0, 0.0]])
    with pytest.raises(search.SearchError, match="step 1 put band"):
        mismatch.check_range(base, inverse, [[0.0, 0.0, 0.0, 0.0], [-3.0, 0.0, 0.0, 0.0]])
