import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FLAGS = 4
CONVERSIONS = re.compile(r"#\s*conversions\s*=.*")
CONVERSIONS_EXACT = re.compile(r"# conversions = ([0-9]+)")


class ScanError(Exception):
    pass


@dataclass
class Scan:
    path: str
    conversions: int
    tvt: np.ndarray
    counts: np.ndarray
    line_numbers: list


def read_scan(path):
    name = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScanError(f"{name}: cannot be read ({error.strerror})") from None

    conversions, conversions_line, rows, numbers = None, None, [], []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            if CONVERSIONS.fullmatch(stripped):
                match = CONVERSIONS_EXACT.fullmatch(stripped)
                if not match or int(match[1]) < 1:
                    raise ScanError(f"{name}:{number}: expected '# conversions = N' with N a positive integer, found {stripped!r}")
                if conversions is not None:
                    raise ScanError(f"{name}:{number}: a second '# conversions' line (the first is line {conversions_line})")
                conversions, conversions_line = int(match[1]), number
            continue

        fields = stripped.split()
        if 1 < len(fields) < 1 + FLAGS:
            raise ScanError(f"{name}:{number}: the count of flag {len(fields) - 1} is missing ({len(fields)} fields of {1 + FLAGS})")
        if len(fields) != 1 + FLAGS:
            raise ScanError(f"{name}:{number}: expected {1 + FLAGS} fields (TVT - VCM and the counts of flags 0 to {FLAGS - 1}), found {len(fields)}")
        try:
            tvt = float(fields[0])
        except ValueError:
            raise ScanError(f"{name}:{number}: TVT - VCM {fields[0]!r} is not a number") from None
        if not np.isfinite(tvt):
            raise ScanError(f"{name}:{number}: TVT - VCM {fields[0]!r} is not finite")
        counts = []
        for flag, field in enumerate(fields[1:]):
            if not re.fullmatch(r"[+-]?[0-9]+", field):
                raise ScanError(f"{name}:{number}: count of flag {flag} {field!r} is not an integer")
            counts.append(int(field))
        rows.append((tvt, counts))
        numbers.append(number)

    end = len(text.splitlines())
    if conversions is None:
        raise ScanError(f"{name}:{end}: end of file without a '# conversions = N' line")
    if not rows:
        raise ScanError(f"{name}:{end}: end of file without a data line")
    for (tvt, counts), number in zip(rows, numbers):
        for flag, count in enumerate(counts):
            if not 0 <= count <= conversions:
                raise ScanError(f"{name}:{number}: count of flag {flag} is {count}, outside 0 to {conversions}")

    tvt = np.array([row[0] for row in rows])
    counts = np.array([row[1] for row in rows], dtype=int)
    return Scan(name, conversions, tvt, counts, numbers)
