"""Reading and checking a weight matrix."""

import tomllib
from pathlib import Path

FLAGS = 4
BANDS = 8
WEIGHT_LIMIT = 3
NODE_UNITS = 25
NODE_WEIGHT_LIMIT = 12


class WeightError(ValueError):
    pass


def check(rows):
    """Return the matrix as a list of lists of int, or raise WeightError naming the flag and band."""
    if not isinstance(rows, list) or len(rows) != FLAGS:
        count = len(rows) if isinstance(rows, list) else "no"
        raise WeightError(f"the matrix needs {FLAGS} rows, one a flag, and has {count}")
    for flag, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != BANDS:
            count = len(row) if isinstance(row, list) else "no"
            raise WeightError(f"flag {flag}: the row needs {BANDS} weights, one a band, and has {count}")
        for band, weight in enumerate(row):
            if isinstance(weight, bool) or not isinstance(weight, int):
                raise WeightError(f"flag {flag}, band {band}: weight {weight!r} is not an integer")
            if abs(weight) > WEIGHT_LIMIT:
                raise WeightError(f"flag {flag}, band {band}: weight {weight} is outside -{WEIGHT_LIMIT}..+{WEIGHT_LIMIT}")
        for side, name in ((1, "positive"), (-1, "negative")):
            units = sum(side * weight for weight in row if side * weight > 0)
            if units > NODE_WEIGHT_LIMIT:
                node = "P" if side > 0 else "N"
                raise WeightError(f"flag {flag}: the {name} weights put {units} units on node {node}{flag}, "
                                  f"more than {NODE_WEIGHT_LIMIT}")
    return [list(row) for row in rows]


def load(path):
    """Read weights = [[...], ...] from a TOML file and check it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WeightError(f"{path}: can't read the weights ({error.strerror or error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WeightError(f"{path}: not valid TOML ({error})") from None
    if "weights" not in table:
        raise WeightError(f"{path}: no 'weights' table")
    try:
        return check(table["weights"])
    except WeightError as error:
        raise WeightError(f"{path}: {error}") from None


def node_units(row):
    """Weight units on the P and N node of one flag."""
    return sum(w for w in row if w > 0), sum(-w for w in row if w < 0)
