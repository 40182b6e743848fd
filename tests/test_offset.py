import pytest

import offset
import search


def write_records(path, threshold, a=0.7, step=offset.STEP_VOLTS):
    """A record file of a search on a comparator whose threshold is known, with attenuation a."""
    moved = a * offset.BAND_UNITS * step / offset.NODE_UNITS
    lines = [f"attenuation {step} 0.81 0.81 {0.81 + moved / 2} {0.81 - moved / 2}"]
    low, high = -offset.BRACKET, offset.BRACKET
    for index in range(offset.STEPS + 2):
        trial = low if index == 0 else high if index == 1 else (low + high) / 2
        decided = int(trial > threshold)
        lines.append(f"step {trial:.9g} {decided}")
        if index > 1:
            high, low = (trial, low) if decided else (high, trial)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("threshold", [0.137, -0.291])
def test_known_offset(tmp_path, threshold):
    records = tmp_path / "records.txt"
    write_records(records, threshold, a=0.7)
    units, millivolts, a = offset.offset(records)
    resolution = 2 * offset.BRACKET / 2 ** offset.STEPS
    assert a == pytest.approx(0.7, rel=1e-6)
    assert units == pytest.approx(threshold, abs=resolution)
    assert millivolts == pytest.approx(40 * 0.7 * threshold, abs=40 * 0.7 * resolution)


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
    lambda text: text.replace("step 0.8 1", "step 0.8 nan", 1),
])
def test_garbled_record_file(tmp_path, damage):
    records = tmp_path / "records.txt"
    write_records(records, 0.05)
    records.write_text(damage(records.read_text()))
    with pytest.raises(search.SearchError):
        offset.offset(records)
