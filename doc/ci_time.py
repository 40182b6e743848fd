"""Core-seconds of each bench and fault of a signoff run, from the times of its run folders' files."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TimeError(RuntimeError):
    pass


def span(start, end):
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{end} is older than {start}")
    return seconds


def run_seconds(folder):
    """Core-seconds of one run folder, or None where it holds no run.

    A run's log is written until it ends and its command file when it starts. A command bench
    that starts ngspice decks of its own, some at once, is counted by its decks (each deck's
    .sp to its .log), so parallel decks add up.
    """
    command = next((folder / name for name in ("command.log.cmd", "run.log.cmd") if (folder / name).is_file()), None)
    if command is None:
        return None
    log = command.with_suffix("")
    if not log.is_file():
        raise TimeError(f"{folder}: the run started but left no log")
    wall = span(command, log)
    decks = [(deck, deck.with_suffix(".log")) for deck in folder.glob("*.sp")
             if deck.name != "run.sp" and deck.with_suffix(".log").is_file()]
    inner = sum(span(deck, deck_log) for deck, deck_log in decks)
    return max(wall, inner)


def table(out):
    """Runs and core-seconds by bench (spec/NAME) and by fault (faults/NAME).

    A fault's own folder holds its build command, whose log runs on past the runs nested under it,
    so it counts only up to the first nested run's start.
    """
    out = Path(out)
    if not out.is_dir():
        raise TimeError(f"no signoff output folder {out}")
    folders = sorted({command.parent for command in out.rglob("*.log.cmd")
                      if command.name in ("command.log.cmd", "run.log.cmd")})
    runs, seconds = defaultdict(int), defaultdict(float)
    for folder in folders:
        parts = folder.relative_to(out).parts
        if len(parts) < 2 or parts[0] not in ("spec", "faults"):
            continue
        key = f"{parts[0]}/{parts[1]}"
        nested = [inner for inner in folders if inner != folder and folder in inner.parents]
        if nested:
            command = next(folder / name for name in ("command.log.cmd", "run.log.cmd") if (folder / name).is_file())
            first = min(min(path.stat().st_mtime for path in inner.glob("*.log.cmd")) for inner in nested)
            seconds[key] += max(0.0, first - command.stat().st_mtime)
            continue
        runs[key] += 1
        seconds[key] += run_seconds(folder)
    if not runs:
        raise TimeError(f"{out} holds no bench or fault run")
    return [(key, runs[key], seconds[key]) for key in sorted(runs)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/nensign")
    arguments = parser.parse_args(argv)
    total = 0.0
    try:
        rows = [(Path(folder).name, row) for folder in arguments.folders for row in table(folder)]
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print("| Configuration | Bench or fault | Runs | Core-seconds |")
    print("|---|---|---|---|")
    for name, (key, count, seconds) in rows:
        print(f"| {name} | {key} | {count} | {seconds:.0f} |")
        total += seconds
    print(f"| all | | {sum(row[1][1] for row in rows)} | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
