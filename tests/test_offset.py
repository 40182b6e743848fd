import pytest

import offset
import search
from test_search import ideal_search


def write_records(path, threshold, a=0.7, step=offset.STEP_VOLTS):
    """A record file of a search on a comparator whose threshold is known, with attenuation a."""
    moved = a * offset.BAND_UNITS * step / offset.NODE_UNITS
    lines = [f"attenuation {step} 0.81 0.81 {0.81 + moved / 2} {0.81 - moved / 2}"]
    path_steps, _ = ideal_search(offset.PLAN, threshold)
    lines += [f"step {trial:.6g} {int(decided)}" for trial, decided in path_steps]
    path.write_text("\n".join(lines) + "\n")
    return len(path_steps)


@pytest.mark.parametrize("threshold, steps", [(0.137, 8), (-0.291, 8), (0.52, 16), (-1.3, 24)])
def test_known_offset(tmp_path, threshold, steps):
    records = tmp_path / "records.txt"
    assert write_records(records, threshold, a=0.7) == steps
    units, millivolts, a = offset.offset(records)
    resolution = 1.6 / 512
    assert offset.PLAN.resolution == pytest.approx(resolution)
    assert a == pytest.approx(0.7, rel=1e-6)
    assert units == pytest.approx(threshold, abs=resolution / 2)
    assert millivolts == pytest.approx(40 * 0.7 * threshold, abs=40 * 0.7 * resolution / 2)


@pytest.mark.parametrize("threshold, side", [(1.7, "above"), (-2.0, "below")])
def test_offset_beyond_reach(tmp_path, threshold, side):
    records = tmp_path / "records.txt"
    write_records(records, threshold)
    with pytest.raises(search.SearchError, match=f"threshold {side}"):
        offset.offset(records)


def test_band_levels_carry_the_dot_product():
    high, low = offset.band_levels(0.32)
    assert offset.BAND_UNITS * (high - offset.VCM) - offset.BAND_UNITS * (low - offset.VCM) == pytest.approx(0.32)


def test_missing_record_file(tmp_path):
    with pytest.raises(search.SearchError):
        offset.offset(tmp_path / "records.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("step 0 ", "step 0condition met: stop ", 1),
    lambda text: "\n".join(text.split("\n")[:-3]) + "\n",
    lambda text: text.replace("attenuation", "atten", 1),
    lambda text: text.replace("step 0.2 1", "step 0.2 nan", 1),
    lambda text: text.replace("step 0.2 1", "step 0.2 0", 1),
])
def test_garbled_record_file(tmp_path, damage):
    records = tmp_path / "records.txt"
    write_records(records, 0.05)
    records.write_text(damage(records.read_text()))
    with pytest.raises(search.SearchError):
        offset.offset(records)
