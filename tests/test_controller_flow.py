import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def slack_text(corner, setup, hold):
    return f"report lines\nsetup_{corner}_ns = {setup}\n  hold_{corner}_ns = {hold}\n"


def test_worst_of_four_is_the_smallest():
    found = figures.slacks([slack_text("slow", 1.5, 0.2), slack_text("fast", 3.0, 0.35)])
    lines = figures.figure_lines(found, 0)
    assert "worst_slack_ns = 0.2000" in lines
    assert "route_violations = 0" in lines


def test_worst_keeps_a_negative_slack_in_either_place():
    first = figures.slacks([slack_text("slow", -0.12, 0.3), slack_text("fast", 2.0, 0.1)])
    second = figures.slacks([slack_text("slow", 0.3, 2.0), slack_text("fast", 0.1, -0.12)])
    assert figures.figure_lines(first, 0)[4] == "worst_slack_ns = -0.1200"
    assert figures.figure_lines(second, 0)[4] == "worst_slack_ns = -0.1200"


@pytest.mark.parametrize("texts", [
    [slack_text("slow", 1.0, 0.2)],
    [slack_text("slow", 1.0, 0.2), slack_text("slow", 1.0, 0.2)],
    [slack_text("slow", 1.0, 0.2), "setup_fast_ns = 2.0\nhold_fast_ns = n/a\n"],
    [slack_text("slow", 1.0, 0.2), slack_text("fast", "1e+30", 0.2)],
])
def test_missing_garbled_or_unconstrained_slack_fails(texts):
    with pytest.raises(figures.FigureError):
        figures.slacks(texts)


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": "0"}])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics)


def test_main_prints_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    slow = tmp_path / "slow.log"
    slow.write_text(slack_text("slow", 0.8, 0.25))
    fast = tmp_path / "fast.log"
    fast.write_text(slack_text("fast", 1.9, 0.15))
    assert figures.main([str(route), str(slow), str(fast)]) == 0
    output = capsys.readouterr().out
    assert "worst_slack_ns = 0.1500" in output
    assert "route_violations = 3" in output
    assert figures.main([str(route), str(slow), str(tmp_path / "none.log")]) == 1
