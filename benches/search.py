"""Shared parts of the threshold searches: base vectors, decks and ngspice runs."""

import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
import weights  # noqa: E402

VCM = 0.6
VRST = 0.85
FULL_SCALE = 0.4
EDGE = 100e-12
# flags are read here, when they are latched and the inputs may move again
READ_AFTER_RISE = 1.2e-9
# node voltages are read here, after the bands have settled and before the clock edge starts
SAMPLE_BEFORE_RISE = 60e-12

PORTS = "vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vcm vrst tvt test clk flag0 flag1 flag2 flag3 vdd 0"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such (command|vector)|unable to open|undefined parameter|can't evaluate|cannot open", re.I | re.M)


class SearchError(RuntimeError):
    pass


def reference_weights():
    return np.array(weights.load(ROOT / "weights" / "ref.toml"), dtype=float)


def right_inverse(matrix):
    """The least-norm inverse, so that W @ (inverse @ d) = d."""
    return matrix.T @ np.linalg.inv(matrix @ matrix.T)


def linear_program(objective, equal_matrix, equal_vector, upper_matrix, upper_vector, tolerance=1e-9):
    """Maximize objective @ y under equalities and upper bounds, by visiting every vertex.

    Small problems only: the count of vertices tried is the binomial of the bounds over the free dimensions.
    """
    objective = np.asarray(objective, float)
    size, equalities = len(objective), len(equal_vector)
    best, best_value = None, -np.inf
    for active in itertools.combinations(range(len(upper_vector)), size - equalities):
        system = np.vstack([equal_matrix, upper_matrix[list(active)]])
        if abs(np.linalg.det(system)) < 1e-12:
            continue
        point = np.linalg.solve(system, np.concatenate([equal_vector, upper_vector[list(active)]]))
        if (upper_matrix @ point <= upper_vector + tolerance).all():
            value = objective @ point
            if value > best_value + tolerance:
                best, best_value = point, value
    if best is None:
        raise SearchError("the linear program has no feasible vertex")
    return best, best_value


def band_limits(matrix, bracket):
    """How far each band may sit from VCM so that every trial of +/- bracket units stays within 0.4 V."""
    limits = FULL_SCALE - bracket * np.abs(right_inverse(matrix)).sum(axis=1)
    if (limits <= 0).any():
        raise SearchError(f"a bracket of {bracket} units pushes a band past {FULL_SCALE} V")
    return limits


def mismatch_base(matrix, bracket, side=1):
    """A band vector with every dot product at zero and the flags' common mode as high (side 1) or low (-1) as they jointly reach.

    A flag's common mode moves with |w| @ x. Each flag's own reach is found first, then the least
    fraction of that reach over the four flags is maximized.
    """
    flags, bands = matrix.shape
    limits = band_limits(matrix, bracket)
    spread = side * np.abs(matrix)
    box = np.vstack([np.eye(bands), -np.eye(bands)])
    box_limits = np.concatenate([limits, limits])
    zero = np.zeros(flags)

    reach = np.array([linear_program(spread[flag], matrix, zero, box, box_limits)[1] for flag in range(flags)])
    if (reach <= 0).any():
        raise SearchError("a flag can't move its common mode with its dot product at zero")

    # variables are the bands and the least fraction z; each flag needs z - spread @ x / reach <= 0
    objective = np.concatenate([np.zeros(bands), [1.0]])
    equal = np.hstack([matrix, np.zeros((flags, 1))])
    upper = np.vstack([np.hstack([box, np.zeros((2 * bands, 1))]),
                       np.hstack([-spread / reach[:, None], np.ones((flags, 1))])])
    upper_limits = np.concatenate([box_limits, np.zeros(flags)])
    point, fraction = linear_program(objective, equal, zero, upper, upper_limits)
    return point[:bands], fraction, reach


def trip_base(matrix, flag, lift=1.0):
    """The band searched for a flag (its first of weight 3) and the other bands, least-norm, putting lift units on the flag."""
    row = matrix[flag]
    candidates = [band for band in range(len(row)) if abs(row[band]) == weights.WEIGHT_LIMIT]
    if not candidates:
        raise SearchError(f"flag {flag} has no band of weight {weights.WEIGHT_LIMIT}")
    band = candidates[0]
    others = row.copy()
    others[band] = 0
    base = lift * others / (others @ others)
    return band, base


def node_common_mode(matrix, vector, attenuation=0.77):
    """Rise of each flag's node pair from VRST, in volts, for an assumed attenuation."""
    return attenuation / (2 * weights.NODE_UNITS) * (np.abs(matrix) @ vector)


def matrix_ports(top):
    """The net on each port of the matrix inside the top cell, read from its instance line."""
    text = Path(top).read_text().replace("\n+", " ")
    ports = "B0 B1 B2 B3 B4 B5 B6 B7 T VCM P0 N0 P1 N1 P2 N2 P3 N3 VSS".split()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "matrix" and len(words) == len(ports) + 2:
            return {name: net.lower() for name, net in zip(ports, words[1:-1])}
    raise SearchError(f"{top}: no instance of matrix with {len(ports)} ports")


def matrix_nodes(top):
    """The nets on the matrix's P and N ports inside the top cell."""
    return {name: net for name, net in matrix_ports(top).items() if name[0] in "PN"}


def add_top_option(parser):
    parser.add_argument("--top", default=None, help="top cell netlist in place of spice/nensign.spice")


def bench_paths(top=None):
    """The signoff paths, with the top cell replaced where --top gave one."""
    paths = environment()
    if top:
        paths["top"] = Path(top).resolve()
    return paths


def environment():
    """Paths given by signoff, with the top cell from the project."""
    try:
        return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "top": ROOT / "spice" / "nensign.spice"}
    except KeyError as error:
        raise SearchError(f"{error.args[0]} is not set; run this through signoff") from None


def circuit(paths, title, test=0.0, band_levels=None, tvt=VCM):
    """The deck's circuit part: the macro with its sources, every signal source a PWL for alter.

    The top plates float until the first reset, so the operating point starts them at VRST.
    """
    band_levels = [VCM] * weights.BANDS if band_levels is None else band_levels
    nodes = matrix_nodes(paths["top"])
    lines = [title,
             f'.include "{paths["header"]}"',
             f'.include "{paths["netlist"]}"',
             f'.include "{paths["top"]}"',
             ".param tclk=5n",
             "Vdd vdd 0 {vdd}",
             f"Vvcm vcm_source 0 {VCM}",
             "Rvcm vcm_source vcm 20",
             f"Vvrst vrst_source 0 {VRST}",
             "Rvrst vrst_source vrst 20"]
    for band, level in enumerate(band_levels):
        lines += [f"Vvin{band} vin{band}_source 0 PWL(0 {level:.6f})", f"Rvin{band} vin{band}_source vin{band} 500"]
    lines += [f"Vtvt tvt_source 0 PWL(0 {tvt:.6f})", "Rtvt tvt_source tvt 500",
              f"Vtest test_source 0 PWL(0 {test})", "Rtest test_source test 500",
              "Vclk clk_source 0 PULSE(0 {vdd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})",
              "Rclk clk_source clk 500",
              "Vperiod period 0 {tclk}",
              f"xdut {PORTS} nensign"]
    lines += [f"Cflag{flag} flag{flag} 0 20f" for flag in range(weights.FLAGS)]
    lines.append(".ic " + " ".join(f"v(xdut.{nodes[name]})={VRST}" for name in sorted(nodes)))
    return lines


def macro_circuit(paths, top):
    """The circuit part of the macro bench, on the top cell given, for decks of its own.

    The deck's own supply level goes, because the header sets the corner's.
    """
    text = (ROOT / "benches" / "macro.sp").read_text()
    head = re.split(r"(?im)^\.(?:control|end)\s*$", text)
    if len(head) < 2:
        raise SearchError("the macro bench's circuit has no .end line")
    _, _, circuit = head[0].partition("\n")
    circuit = re.sub(r"(?m)^\.param vdd\s*=.*$", "", circuit)
    for old, new in ((".include ../spice/nensign.spice", f'.include "{top}"'),
                     (".include macro_stimulus.inc", f'.include "{ROOT / "benches" / "macro_stimulus.inc"}"')):
        if old not in circuit:
            raise SearchError(f"the macro bench no longer has the line {old}")
        circuit = circuit.replace(old, new)
    return circuit


def vector_lines(name, values):
    """Control lines that build a vector element by element.

    compose takes "0.1 -0.2" for one difference, so negative values can't be listed there.
    """
    return [f"let {name} = vector({len(values)})"] + [f"let {name}[{index}] = {value:.9f}" for index, value in enumerate(values)]


def alter_source(name, old, new):
    """Control lines that move a PWL source from old to new with a 100 ps edge from the present time."""
    return [f"let level_old = {old}",
            f"let level_new = {new}",
            f"alter @{name}[pwl] = [ 0 $&level_old $&start $&level_old $&edge $&level_new ]"]


def start_lines(saved, first_stop, tstop):
    """Control lines that run the transient to its first stop.

    A stop on time = X is missed when the time point misses X by an ulp, so every stop is on
    time > X. Such a stop fires again on every later point, so each is deleted before the next is set,
    by its debug number, which counts on from the saved vectors.
    """
    return ["let period = @vperiod[dc]",
            "let supply = @vdd[dc]",
            f"let stopid = {saved + 1}",
            f"let stopat = {first_stop}",
            f"let tstop = {tstop}",
            "stop when time > $&stopat",
            "tran 20p $&tstop 0 50p",
            "let now = length(time) - 1",
            "let start = time[now]",
            f"let edge = start + {EDGE}"]


def advance_lines(next_stop):
    """Control lines that resume up to the next stop, set as an expression of the last one."""
    return ["delete $&stopid",
            "let stopid = stopid + 1",
            f"let stopat = {next_stop}",
            "stop when time > $&stopat",
            "resume",
            "let now = length(time) - 1",
            "let start = time[now]",
            f"let edge = start + {EDGE}"]


def trial_lines():
    """Control lines that pick a step's trial: the low end, the high end, then midpoints."""
    return ["if step eq 0",
            "  let trial = low",
            "else",
            "  if step eq 1",
            "    let trial = high",
            "  else",
            "    let trial = (low + high)/2",
            "  end",
            "end"]


def narrow_lines():
    """Control lines that halve the bracket on a step's decision, from the third step on."""
    return ["if step gt 1",
            "  let high = decided*trial + (1 - decided)*high",
            "  let low = (1 - decided)*trial + decided*low",
            "end",
            "let step = step + 1"]


def record_line(name, text):
    """A control line that appends one record to the run's own record file.

    ngspice prints its stop messages into the same stream as echo, at slow_cold inside a
    record, so the searches never read their records from the log.
    """
    return f'echo "{text}" >> {name}.records'


def record_text(folder, name):
    """The record file written by run name; a run that wrote none has failed."""
    path = Path(folder) / f"{name}.records"
    if not path.is_file():
        raise SearchError(f"the run wrote no record file {path}")
    return path.read_text(errors="replace")


def run(folder, deck_text, name):
    """Run one deck in batch mode and return its log; any ngspice error stops the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    (folder / f"{name}.records").unlink(missing_ok=True)
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SearchError(f"ngspice failed on {deck} ({reason}); see {log}")
    return text


def records(text, word, width):
    """Numbers of the log lines that start with word, each line exactly width numbers."""
    found = []
    for line in text.split("\n"):
        words = line.strip().strip('"').split()
        if words and words[0] == word:
            try:
                numbers = [float(value) for value in words[1:]]
            except ValueError:
                raise SearchError(f"garbled record: {line.strip()}") from None
            if len(numbers) != width:
                raise SearchError(f"record of {len(numbers)} numbers, not {width}: {line.strip()}")
            found.append(numbers)
    return np.array(found).reshape(-1, width)


def bisect(trials, flags, bracket, steps, names=None):
    """Replay a bisection from its recorded trials and decisions, and return each flag's final interval.

    The first trial is the low end of the bracket and the second the high end; every flag must read 0
    and then 1 there, or its threshold lies outside the bracket. Each later trial is the midpoint.
    """
    trials, flags = np.atleast_2d(np.asarray(trials, float)), np.atleast_2d(np.asarray(flags, float))
    count = trials.shape[1]
    names = names or [f"flag {index}" for index in range(count)]
    if len(trials) != steps + 2 or flags.shape != trials.shape:
        raise SearchError(f"the search recorded {len(trials)} steps, not {steps + 2}")
    if not set(np.unique(flags)) <= {0.0, 1.0}:
        raise SearchError("a decision is neither 0 nor 1")
    low, high = np.full(count, -bracket), np.full(count, bracket)
    for index in range(count):
        if flags[0, index] != 0 or flags[1, index] != 1:
            raise SearchError(f"{names[index]}: threshold outside the bracket of +/-{bracket} units "
                              f"(read {int(flags[0, index])} at {-bracket} and {int(flags[1, index])} at {bracket})")
    for step, (trial, decided) in enumerate(zip(trials, flags)):
        expected = low if step == 0 else high if step == 1 else (low + high) / 2
        if not np.allclose(trial, expected, atol=1e-6):
            raise SearchError(f"step {step} tried {trial}, but the bisection asks for {expected}")
        if step >= 2:
            high = np.where(decided == 1, trial, high)
            low = np.where(decided == 1, low, trial)
    return low, high


@dataclass(frozen=True)
class Bracket:
    """A search that halves a bracket around an expected threshold and widens it on a miss.

    No end of a bracket is tried. A bracket halved down to the resolution whose final interval still
    touches an end that no trial has verified is a miss, and the neighbouring bracket of the same
    width, clipped to the reach, is searched next from the last trial, which is verified. A miss
    after the last widening, or at the end of the reach, ends the search without a threshold.
    """
    expected: float
    half_width: float
    resolution: float
    widenings: int
    lowest: float
    highest: float

    def __post_init__(self):
        if not (self.resolution > 0 and self.half_width > self.resolution / 2 and self.widenings >= 0):
            raise SearchError(f"a bracket of +/-{self.half_width} can't be halved to {self.resolution}")
        if not self.lowest < self.expected < self.highest:
            raise SearchError(f"the expected figure {self.expected} lies outside the reach {self.lowest} to {self.highest}")

    @property
    def tolerance(self):
        """Slack in comparing a recorded trial: ngspice prints six digits."""
        return 1e-2 * self.resolution

    @property
    def finish(self):
        """The widest interval that ends a bracket, with room for rounding only."""
        return self.resolution * (1 + 1e-6)

    def first(self):
        return max(self.expected - self.half_width, self.lowest), min(self.expected + self.half_width, self.highest)

    def halvings(self):
        return math.ceil(math.log2(2 * self.half_width / self.resolution) - 1e-9)

    def most_steps(self):
        return self.halvings() * (1 + self.widenings)


def bracket_start_lines(plan, count):
    """Control lines that set up the search state of count thresholds."""
    low, high = plan.first()
    return [f"let low = 0*vector({count}) + ({low:.9f})",
            f"let high = 0*vector({count}) + ({high:.9f})",
            f"let below = vector({count})*0",
            f"let above = vector({count})*0",
            f"let widened = vector({count})*0",
            f"let ended = vector({count})*0",
            "let step = 0",
            "let searching = 1"]


def bracket_update_lines(plan):
    """Control lines that take a step's decisions: halve each live bracket, then widen it or end it.

    A decision of 1 puts the threshold below the trial. below and above say whether some trial has
    verified the bracket's low or high end. Every operation is by element, with 0/1 masks in place of
    branches.
    """
    finish = plan.finish
    width = 2 * plan.half_width
    return ["let live = 1 - ended",
            "let up = live*decided",
            "let down = live*(1 - decided)",
            "let high = up*trial + (1 - up)*high",
            "let low = down*trial + (1 - down)*low",
            "let above = above + up - above*up",
            "let below = below + down - below*down",
            f"let finished = live*((high - low) le {finish:.9g})",
            "let short = finished*(1 - above*below)",
            f"let spare = widened lt {plan.widenings}",
            f"let widen_low = short*(1 - below)*spare*((high - ({plan.lowest:.9f})) gt {finish:.9g})",
            f"let widen_high = short*(1 - above)*spare*((({plan.highest:.9f}) - low) gt {finish:.9g})",
            f"let reach = high - {width:.9f}",
            f"let reach = reach + (({plan.lowest:.9f}) - reach)*(reach lt ({plan.lowest:.9f}))",
            "let low = widen_low*reach + (1 - widen_low)*low",
            f"let reach = low + {width:.9f}",
            f"let reach = reach + (({plan.highest:.9f}) - reach)*(reach gt ({plan.highest:.9f}))",
            "let high = widen_high*reach + (1 - widen_high)*high",
            "let widened = widened + widen_low + widen_high",
            "let ended = ended + finished - widen_low - widen_high",
            "let step = step + 1",
            f"let searching = (vecmin(ended) lt 1)*(step lt {plan.most_steps()})"]


def replay(trials, decisions, plan, names=None):
    """Replay a bracketed search from its recorded trials and decisions; each flag's final interval.

    Every trial is checked against the rule, and a record after the last flag finished, a search cut
    short and a threshold that no bracket held all fail.
    """
    trials = np.atleast_2d(np.asarray(trials, float))
    decisions = np.atleast_2d(np.asarray(decisions, float))
    count = trials.shape[1]
    names = names or [f"flag {index}" for index in range(count)]
    if decisions.shape != trials.shape:
        raise SearchError(f"{len(trials)} trials against {len(decisions)} decisions")
    if not np.isfinite(trials).all():
        raise SearchError("a trial is not a finite number")
    if not set(np.unique(decisions)) <= {0.0, 1.0}:
        raise SearchError("a decision is neither 0 nor 1")
    if not 0 < len(trials) <= plan.most_steps():
        raise SearchError(f"the search recorded {len(trials)} steps, not 1 to {plan.most_steps()}")

    first = plan.first()
    low, high = np.full(count, first[0]), np.full(count, first[1])
    below, above = np.zeros(count, bool), np.zeros(count, bool)
    widened, done = np.zeros(count, int), np.zeros(count, bool)
    limit = plan.finish
    width = 2 * plan.half_width
    for step, (trial, decided) in enumerate(zip(trials, decisions)):
        if done.all():
            raise SearchError(f"step {step} was recorded after every search had ended")
        expected = (low + high) / 2
        if not np.allclose(trial, expected, rtol=0, atol=plan.tolerance):
            raise SearchError(f"step {step} tried {trial}, but the search asks for {expected}")
        for index in np.flatnonzero(~done):
            if decided[index]:
                high[index], above[index] = expected[index], True
            else:
                low[index], below[index] = expected[index], True
            if high[index] - low[index] > limit:
                continue
            spare = widened[index] < plan.widenings
            if not below[index] and spare and high[index] - plan.lowest > limit:
                low[index] = max(high[index] - width, plan.lowest)
                widened[index] += 1
            elif not above[index] and spare and plan.highest - low[index] > limit:
                high[index] = min(low[index] + width, plan.highest)
                widened[index] += 1
            else:
                done[index] = True
    if not done.all():
        raise SearchError(f"the search stopped after {len(trials)} steps with "
                          + ", ".join(names[index] for index in np.flatnonzero(~done)) + " still searching")
    for index in range(count):
        if not below[index]:
            raise SearchError(f"{names[index]}: threshold below {low[index]:.4f} units "
                              f"after {widened[index]} of {plan.widenings} widenings")
        if not above[index]:
            raise SearchError(f"{names[index]}: threshold above {high[index]:.4f} units "
                              f"after {widened[index]} of {plan.widenings} widenings")
    return low, high
