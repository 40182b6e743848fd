import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester import FitError, ScanError, fit_flag, plan_steps, read_scan  # noqa: E402

CONVERSIONS = 256


def counts_of(tvt, centre, sigma, gain=1.0):
    fraction = np.array([0.5 * math.erfc(-(gain * level - centre) / (sigma * math.sqrt(2))) for level in tvt])
    return np.round(CONVERSIONS * fraction).astype(int)


def write_scan(path, tvt, columns):
    lines = ["# scan of TVT - VCM against flag counts", f"# conversions = {CONVERSIONS}"]
    lines += [f"{level:.6f} " + " ".join(str(column[index]) for column in columns) for index, level in enumerate(tvt)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_tester(*words, root):
    return subprocess.run([sys.executable, "-m", "tester", *map(str, words)], cwd=root, capture_output=True, text=True)


# known curves
@pytest.mark.parametrize("centre, sigma", [(0.030, 0.050), (-0.070, 0.012), (0.0, 0.200)])
def test_known_curve(centre, sigma):
    tvt = np.array(plan_steps(0.0, 0.6, 0.005))
    trip = fit_flag(tvt, counts_of(tvt, centre, sigma), CONVERSIONS)
    assert trip.centre == pytest.approx(centre, abs=0.002 * sigma + 1e-6)
    assert trip.sigma == pytest.approx(sigma, rel=0.01)


def test_known_offset():
    tvt = np.array(plan_steps(0.0, 0.4, 0.004))
    base = fit_flag(tvt, counts_of(tvt, 0.0, 0.04), CONVERSIONS)
    shifted = fit_flag(tvt, counts_of(tvt, 0.1, 0.04), CONVERSIONS)
    assert shifted.centre - base.centre == pytest.approx(0.1, abs=1e-4)
    assert shifted.sigma == pytest.approx(base.sigma, rel=0.01)


def test_known_gain():
    tvt = np.array(plan_steps(0.0, 0.4, 0.002))
    trip = fit_flag(tvt, counts_of(tvt, 0.06, 0.04, gain=2.0), CONVERSIONS)
    assert trip.centre == pytest.approx(0.03, abs=1e-4)
    assert trip.sigma == pytest.approx(0.02, rel=0.01)


def test_noisy_counts_within_error():
    generator = np.random.default_rng(7)
    tvt = np.array(plan_steps(0.02, 0.3, 0.005))
    fraction = np.array([0.5 * math.erfc(-(level - 0.02) / (0.05 * math.sqrt(2))) for level in tvt])
    trip = fit_flag(tvt, generator.binomial(CONVERSIONS, fraction), CONVERSIONS)
    assert trip.centre == pytest.approx(0.02, abs=0.005)
    assert trip.sigma == pytest.approx(0.05, rel=0.1)


def test_rising_and_falling_agree(tmp_path, root):
    rising = plan_steps(0.01, 0.2, 0.004)
    falling = plan_steps(0.01, 0.2, 0.004, rising=False)
    assert falling == rising[::-1]
    assert rising[0] < rising[-1]

    columns = [(0.01, 0.03), (-0.02, 0.02), (0.04, 0.05), (0.0, 0.01)]
    outputs = []
    for name, levels in (("rising", rising), ("falling", falling)):
        path = write_scan(tmp_path / f"scan_{name}.txt", levels, [counts_of(levels, *column) for column in columns])
        done = run_tester(path, root=root)
        assert done.returncode == 0, done.stderr
        outputs.append(dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)))
    assert outputs[0] == outputs[1]
    for flag, (centre, sigma) in enumerate(columns):
        assert float(outputs[0][f"trip_flag{flag}_units"]) == pytest.approx(centre, abs=0.001)
        assert float(outputs[0][f"sigma_flag{flag}_units"]) == pytest.approx(sigma, rel=0.02)


def test_plan_steps_bounds():
    assert plan_steps(0.1, 0.02, 0.01) == [0.08, 0.09, 0.1, 0.11, 0.12]
    with pytest.raises(ValueError):
        plan_steps(0.0, 0.1, 0.0)
    with pytest.raises(ValueError):
        plan_steps(0.0, 1.0, 1e-6)


# flags that cannot be fitted
def test_falling_count_fails():
    tvt = np.array(plan_steps(0.0, 0.3, 0.01))
    with pytest.raises(FitError, match="falls as TVT rises"):
        fit_flag(tvt, CONVERSIONS - counts_of(tvt, 0.0, 0.05), CONVERSIONS)


def test_step_too_coarse_fails():
    tvt = np.array(plan_steps(0.0, 0.3, 0.05))
    with pytest.raises(FitError, match="sigma is not resolved"):
        fit_flag(tvt, counts_of(tvt, 0.01, 0.001), CONVERSIONS)


# garbled scan files
@pytest.mark.parametrize("case, line, words", [
    ("scan_missing_count.txt", 5, "count of flag 2 is missing"),
    ("scan_not_a_number.txt", 4, "'x' is not an integer"),
    ("scan_wrong_length.txt", 3, "expected 5 fields"),
    ("scan_count_range.txt", 6, "257, outside 0 to 256"),
    ("scan_no_data.txt", 2, "without a data line"),
])
def test_garbled_scan_fails(root, case, line, words):
    path = root / "tests/cases" / case
    with pytest.raises(ScanError, match=re.escape(f"{path}:{line}: ")) as caught:
        read_scan(path)
    assert words in str(caught.value)

    done = run_tester(path, root=root)
    assert done.returncode != 0
    assert f"{path}:{line}: " in done.stderr
    assert "trip_flag" not in done.stdout


def test_conversions_line_required(tmp_path):
    path = tmp_path / "scan.txt"
    path.write_text("# conversions: 256\n0.0 1 2 3 4\n")
    with pytest.raises(ScanError, match=":2: end of file without a '# conversions = N' line"):
        read_scan(path)
    path.write_text("# conversions = 256\n# conversions = 128\n0.0 1 2 3 4\n")
    with pytest.raises(ScanError, match=":2: a second"):
        read_scan(path)


def test_missing_file_fails(tmp_path, root):
    done = run_tester(tmp_path / "absent.txt", root=root)
    assert done.returncode != 0
    assert "absent.txt: cannot be read" in done.stderr


def test_no_crossing_fails(root):
    path = root / "tests/cases/scan_no_crossing.txt"
    done = run_tester(path, root=root)
    assert done.returncode != 0
    assert f"{path}: flag 1: counts never cross half" in done.stderr
    assert "trip_flag1_units" not in done.stdout
    assert "trip_flag0_units" in done.stdout


# summary lines of the macro sweeps
def test_sweep_reads_summary():
    from macro_sweep import figures

    text = "macro typical tclk=4n: flags_correct=231, vdd_power_mw=1.2478, input_charge_pc=0.50012\nNot a sign-off.\n"
    assert figures(text) == (231, pytest.approx(1.2478))


@pytest.mark.parametrize("text, words", [
    ("macro slow rsource_vcm=3000: ngspice: timestep too small; see build/x/run.log\n", "timestep too small"),
    ("macro typical tclk=4n: flags_correct=none, vdd_power_mw=1.2\n", "flags_correct=none"),
    ("macro typical tclk=4n: flags_correct=300, vdd_power_mw=1.2\n", "out of range"),
    ("macro typical tclk=4n: flags_correct=256, vdd_power_mw=-0.5\n", "out of range"),
    ("macro typical tclk=4n: flags_correct=25x, vdd_power_mw=0.9\n", "flags_correct=25x"),
    ("signoff: there is no bench macr\n", "there is no bench"),
    ("", "nothing printed"),
])
def test_sweep_garbled_summary_fails(text, words):
    from macro_sweep import figures

    with pytest.raises(ValueError, match=words):
        figures(text)


def test_sweep_refines_between_pass_and_miss():
    from macro_sweep import next_ohm

    class Outcome:
        def __init__(self, passed):
            self.passed = passed

    assert next_ohm({20: Outcome(True), 1000: Outcome(True)}) == 5000
    assert next_ohm({20: Outcome(True), 1000: Outcome(True), 5000: Outcome(False)}) == 2000
    assert next_ohm({20: Outcome(True), 1000: Outcome(False)}) == 100
    assert next_ohm({20: Outcome(True), 100: Outcome(True), 1000: Outcome(False)}) == 300
    assert next_ohm({20: Outcome(True), 1000: Outcome(True), 2000: Outcome(False)}) is None
    assert next_ohm({20: Outcome(False), 1000: Outcome(False)}) is None
    assert next_ohm({20: Outcome(True), 100000: Outcome(True)}) is None


def test_sweep_counts_missed_flags(tmp_path):
    from macro_sweep import Run, missed_flags

    log = tmp_path / "ss_bcs_hot-250/spec/macro/ss_bcs_hot_tclk_4n/run.log"
    log.parent.mkdir(parents=True)
    log.write_text('"vector 2 missed, flags read 1 1 0 1 and 1 1 0 1, expected 0 0 0 0"\n'
                   '"vector 7 missed, flags read 0 1 0 0 and 1 1 0 0, expected 1 1 0 0"\n')
    assert missed_flags(Run("ss_bcs_hot", (), tmp_path / "ss_bcs_hot-250")) == (3, 1)
