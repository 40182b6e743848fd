"""Flag error rate of the model against margin, over seeded vectors near every flag's threshold."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
sys.path.insert(0, str(ROOT / "benches"))
import model_measure as measure  # noqa: E402
import weights  # noqa: E402

VCM = 0.6
FULL_SCALE = 0.4
MARGIN_LIMIT = 0.5
BIN_WIDTH = 0.01
VECTORS = 10000
SEED = 2027


def vectors(matrix, count, seed):
    """Band vectors whose four dot products are each uniform in +/- MARGIN_LIMIT units.

    A random part in the null space of the matrix spreads the bands, and the least-norm part sets
    the dot products. Vectors with a band past full scale are drawn again.
    """
    generator = np.random.default_rng(seed)
    inverse = matrix.T @ np.linalg.inv(matrix @ matrix.T)
    null = np.eye(matrix.shape[1]) - inverse @ matrix
    found = []
    while len(found) < count:
        dots = generator.uniform(-MARGIN_LIMIT, MARGIN_LIMIT, matrix.shape[0])
        spread = null @ generator.uniform(-FULL_SCALE, FULL_SCALE, matrix.shape[1])
        vector = inverse @ dots + spread
        if np.abs(vector).max() <= FULL_SCALE:
            found.append(vector)
    return np.array(found)


def read_flags(path, count, flags):
    """The bench's flag words, one a conversion, as an array of 0 and 1 (flag 0 first)."""
    words = {}
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        found = re.fullmatch(rf"(\d+) ([01]{{{flags}}})", line.strip())
        if not found:
            raise measure.MeasureError(f"{path}: unreadable flag line {line.strip()!r}")
        words[int(found.group(1))] = [int(bit) for bit in reversed(found.group(2))]
    if sorted(words) != list(range(count)):
        raise measure.MeasureError(f"{path}: {len(words)} conversions read, not {count}")
    return np.array([words[index] for index in range(count)])


def table(counts, wrong, rates, edges):
    lines = ["margin_low,margin_high,flags,errors,error_rate"]
    for index, (total, errors, rate) in enumerate(zip(counts, wrong, rates)):
        lines.append(f"{edges[index]:.2f},{edges[index + 1]:.2f},{total},{errors},{rate:.6f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--weights", default=str(ROOT / "weights" / "ref.toml"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    work = folder / f"check-{arguments.corner}"
    work.mkdir(parents=True, exist_ok=True)
    params = folder / f"params_{arguments.corner}.svh"
    try:
        for needed in (params, folder / "weights.svh"):
            if not needed.is_file():
                raise measure.MeasureError(f"{needed} is missing; run make model-params CORNER={arguments.corner}")
        matrix = np.array(weights.load(arguments.weights), dtype=float)
        bands = vectors(matrix, VECTORS, SEED)
        (work / "vectors.txt").write_text("".join(" ".join(f"{VCM + level:.9f}" for level in row) + "\n"
                                                  for row in bands))
        commands = [["iverilog", "-g2012", "-I", str(folder), f'-DNENSIGN_PARAMS="{params.name}"',
                     "-o", str(work / "check.vvp"), str(ROOT / "model" / "nensign_model.sv"),
                     str(ROOT / "model" / "check_bench.sv")],
                    ["vvp", "-n", str(work / "check.vvp"), f"+vectors={work / 'vectors.txt'}",
                     f"+flags={work / 'flags.txt'}"]]
        for command in commands:
            done = subprocess.run(command, capture_output=True, text=True)
            output = done.stdout + done.stderr
            if done.returncode != 0 or re.search(r"(?i)\b(error|fatal)\b", output):
                raise measure.MeasureError(f"{command[0]} failed:\n{output.strip()}")
        flags = read_flags(work / "flags.txt", VECTORS, weights.FLAGS)
    except (OSError, measure.MeasureError, weights.WeightError) as error:
        print(f"model-check: {error}", file=sys.stderr)
        return 1

    dots = bands @ matrix.T
    errors = (flags != (dots > 0)).astype(int)
    edges = np.round(np.arange(0, MARGIN_LIMIT + BIN_WIDTH / 2, BIN_WIDTH), 6)
    counts, wrong, rates = measure.error_rate(np.abs(dots).ravel(), errors.ravel(), edges)
    text = table(counts, wrong, rates, edges)
    output = folder / f"flag_error_rate_{arguments.corner}.csv"
    output.write_text(text)
    print(text, end="")
    print(f"flag errors: {int(errors.sum())} of {errors.size}, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
