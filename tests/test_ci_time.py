import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import ci_time  # noqa: E402


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (1000 + seconds, 1000 + seconds))


def deck_run(folder, start, end):
    touch(folder / "run.sp", start)
    touch(folder / "run.log.cmd", start)
    touch(folder / "run.log", end)


def command_run(folder, start, end, decks=()):
    touch(folder / "command.log.cmd", start)
    for name, deck_start, deck_end in decks:
        touch(folder / f"{name}.sp", deck_start)
        touch(folder / f"{name}.log", deck_end)
    touch(folder / "command.log", end)


def test_decks_and_commands(tmp_path):
    deck_run(tmp_path / "spec" / "macro" / "typical", 0, 10)
    deck_run(tmp_path / "spec" / "macro" / "slow", 5, 25)
    command_run(tmp_path / "spec" / "model" / "typical", 0, 31, [("threshold0", 0, 30), ("threshold1", 0, 20)])
    command_run(tmp_path / "spec" / "controller" / "typical", 0, 7)
    deck_run(tmp_path / "faults" / "swap_pn" / "spec" / "decision" / "slow", 0, 3)
    touch(tmp_path / "cells" / "core" / "extract.log.cmd", 0)
    rows = ci_time.table(tmp_path)
    assert rows == [("faults/swap_pn", 1, 3.0), ("spec/controller", 1, 7.0),
                    ("spec/macro", 2, 30.0), ("spec/model", 1, 50.0)]


def test_fault_build_counts_up_to_its_runs(tmp_path):
    command_run(tmp_path / "faults" / "swap_pn", 0, 200)
    deck_run(tmp_path / "faults" / "swap_pn" / "run" / "spec" / "timeout" / "fast", 12, 80)
    deck_run(tmp_path / "faults" / "swap_pn" / "run" / "spec" / "timeout" / "slow", 15, 90)
    assert ci_time.table(tmp_path) == [("faults/swap_pn", 2, 12.0 + 68.0 + 75.0)]


def test_wall_time_where_decks_are_shorter(tmp_path):
    command_run(tmp_path / "spec" / "mismatch" / "s1", 0, 40, [("mismatch", 2, 38)])
    assert ci_time.table(tmp_path) == [("spec/mismatch", 1, 40.0)]


def test_run_without_log_fails(tmp_path):
    touch(tmp_path / "spec" / "macro" / "typical" / "run.log.cmd", 0)
    with pytest.raises(ci_time.TimeError, match="no log"):
        ci_time.table(tmp_path)


def test_log_older_than_start_fails(tmp_path):
    deck_run(tmp_path / "spec" / "macro" / "typical", 10, 5)
    with pytest.raises(ci_time.TimeError, match="older"):
        ci_time.table(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ci_time.TimeError, match="no bench or fault run"):
        ci_time.table(tmp_path)
    with pytest.raises(ci_time.TimeError, match="no signoff output folder"):
        ci_time.table(tmp_path / "missing")
    assert ci_time.main([str(tmp_path / "missing")]) == 1
