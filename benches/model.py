"""Parameters of the real-number model from block simulations, and its thresholds against the transistors'.

With MODEL_STAGE=params the bench runs the block simulations and writes the parameter include. The
default stage reads that include from build/model, as make model-params left it, and compares the
thresholds, so the block simulations run once.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure as measure  # noqa: E402
import search  # noqa: E402
import trip  # noqa: E402

ROOT = search.ROOT
sys.path.insert(0, str(ROOT / "model"))
import write_weights  # noqa: E402

VCM = search.VCM
VRST = search.VRST
FLAGS = search.weights.FLAGS
BANDS = search.weights.BANDS
NODE_UNITS = search.weights.NODE_UNITS
MODEL = ROOT / "model" / "nensign_model.sv"

# attenuation: each band steps in turn
BAND_STEP = 0.1
STEP_EVERY = 1e-9

# offset and decision time on the decision bench's core; differences in volts between the nodes
CALIBRATION_STEP = 0.1
OFFSET_BRACKET = 3e-3
OFFSET_STEPS = 7
TIMING_DIFFERENCES = (0.5e-3, 1.5e-3, 4.5e-3)
CLEAR_DIFFERENCE = -8e-3
NODE_READ_BEFORE_RISE = 60e-12

# macro searches, in units of dot product, halving from the bracket with one conversion a step
# after one discarded; five steps reach the 0.01 units of the trip bench
DISCARD = 1
THRESHOLD_STEPS = 5
KICK_STEPS = 6

# first-stage noise
NOISE_START = 1e3
NOISE_STOP = 1e12


class BenchError(RuntimeError):
    pass


def jobs():
    try:
        count = int(os.environ.get("MODEL_JOBS", "4"))
    except ValueError:
        raise BenchError("MODEL_JOBS is not a whole number") from None
    if not 1 <= count <= 4:
        raise BenchError("MODEL_JOBS must be 1 to 4")
    return count


def includes(paths, top=False):
    lines = [f'.include "{paths["header"]}"', f'.include "{paths["netlist"]}"']
    return lines + ([f'.include "{paths["top"]}"'] if top else [])


def node_pairs():
    return [(f"p{flag}", f"n{flag}") for flag in range(FLAGS)]


# attenuation

def attenuation_deck(paths):
    lines = ["Nensign node attenuation, one band stepped at a time"] + includes(paths)
    lines += ["Vdd vdd 0 {vdd}",
              f"Vvcm vcm 0 {VCM}",
              f"Vvrst vrst 0 {VRST}",
              "* comparators in reset and the nodes floating, as while the bands settle",
              "Vcmp cmp 0 0",
              "Vcmpb cmpb 0 {vdd}",
              "Vrsth rsth 0 0",
              f"Vtvt t 0 {VCM}"]
    for band in range(BANDS):
        at = (band + 1) * STEP_EVERY
        lines.append(f"Vb{band} b{band} 0 PWL(0 {VCM} {at:.4g} {VCM} {at + 100e-12:.4g} {VCM + BAND_STEP})")
    nodes = " ".join(f"{p} {n}" for p, n in node_pairs())
    lines += [f"xmatrix {' '.join(f'b{band}' for band in range(BANDS))} t vcm {nodes} 0 matrix",
              f"xcore {nodes} vrst cmp cmpb rsth flag0 flag1 flag2 flag3 done vdd 0 core",
              ".ic " + " ".join(f"v({node})={VRST}" for pair in node_pairs() for node in pair),
              ".control",
              f"tran 10p {(BANDS + 1) * STEP_EVERY:.4g}"]
    names = [node for pair in node_pairs() for node in pair]
    for read in range(BANDS + 1):
        at = (read + 1) * STEP_EVERY - 20e-12
        lines += [f"meas tran level_{node} find v({node}) at={at:.6g}" for node in names]
        lines.append(search.record_line("attenuation", f"levels {read} " + " ".join(f"$&level_{node}" for node in names)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def attenuations(text, matrix):
    """Attenuation of every node from the step on the band with most units on it."""
    levels = search.records(text, "levels", 1 + 2 * FLAGS)
    if len(levels) != BANDS + 1:
        raise BenchError(f"the attenuation run read {len(levels)} levels, not {BANDS + 1}")
    rises = np.diff(levels[:, 1:], axis=0)
    result = {}
    for flag in range(FLAGS):
        for index, side in enumerate((1, -1)):
            counts = np.maximum(side * matrix[flag], 0)
            band = int(np.argmax(counts))
            name = ("p", "n")[index]
            result[f"{name}{flag}"] = measure.attenuation([BAND_STEP], [rises[band, 2 * flag + index]], [counts[band]],
                                                           NODE_UNITS)
    return result


# offset and decision time

DRIVE_SOURCES = ("vwodd", "vweven", "vgain", "voffset", "vskew")


def decision_circuit(paths):
    """The decision bench's core, phases and node loads, with band sources that the control moves."""
    text = (ROOT / "benches" / "decision.sp").read_text()
    head, found, _ = text.partition(".control")
    if not found:
        raise BenchError("the decision bench has no control block")
    kept, replaced = [], 0
    for line in head.split("\n")[1:]:
        word = line.split()[0].lower() if line.split() else ""
        # the bench's drive: its windows and the gain, offset and skew that its calibration alters
        if word == ".include" or word.startswith(("vexpect", "bwrong", "bnotdone")) or word in DRIVE_SOURCES:
            continue
        if re.fullmatch(r"[vb]b[pn][0-9]", word):
            replaced += 1
            continue
        kept.append(line)
    if replaced != 2 * FLAGS or not any(line.lower().startswith("xcore ") for line in kept):
        raise BenchError("the decision bench no longer has the core and one band source a node")
    lines = ["Nensign comparator offset and decision time on the decision bench's core"] + includes(paths) + kept
    for flag in range(FLAGS):
        for side, sign in (("p", 1), ("n", -1)):
            level = VCM + sign * CALIBRATION_STEP / 2
            lines.append(f"Vb{side}{flag} b{side}{flag}_source 0 PWL(0 {VCM} {{1.5*tper+1n}} {VCM} "
                         f"{{1.5*tper+1.1n}} {level})")
    return lines


def conversion_lines(trials, label):
    """Control lines of one conversion from a latched flag to the next: bands, node read, decisions.

    trials are expressions of the difference wanted between each node pair, in volts.
    """
    lines = [f"let move = stopat - {search.READ_AFTER_RISE} + period/2 + 1n", "let moved = move + 100p"]
    for flag, trial in enumerate(trials):
        lines += [f"let level_p{flag} = {VCM} + gain[{flag}]*({trial})/2",
                  f"let level_n{flag} = {VCM} - gain[{flag}]*({trial})/2"]
        for side in "pn":
            lines += [f"alter @vb{side}{flag}[pwl] = [ 0 $&applied_{side}{flag} $&start $&applied_{side}{flag} "
                      f"$&edge {VCM} $&move {VCM} $&moved $&level_{side}{flag} ]",
                      f"let applied_{side}{flag} = level_{side}{flag}"]
        lines.append(f"let trial{flag} = {trial}")
    lines += search.advance_lines(f"stopat + period - {search.READ_AFTER_RISE + NODE_READ_BEFORE_RISE}")
    lines += [f"let difference{flag} = v(p{flag})[now] - v(n{flag})[now]" for flag in range(FLAGS)]
    lines += search.advance_lines(f"stopat + {search.READ_AFTER_RISE + NODE_READ_BEFORE_RISE}")
    lines += [f"let decided{flag} = v(flag{flag})[now] gt supply/2" for flag in range(FLAGS)]
    fields = " ".join(f"$&{name}{flag}" for name in ("trial", "difference", "decided") for flag in range(FLAGS))
    lines.append(search.record_line("decision", f"{label} {fields}"))
    return lines


def decision_conversions():
    return 2 + OFFSET_STEPS + 2 + 2 * len(TIMING_DIFFERENCES)


def decision_deck(paths):
    saved = 1 + 3 * FLAGS
    lines = decision_circuit(paths)
    lines += [".control",
              "save v(clk) " + " ".join(f"v(flag{flag}) v(p{flag}) v(n{flag})" for flag in range(FLAGS))]
    lines += search.start_lines(saved, "1.5*period + 0.9n", f"{decision_conversions() + 2}*period")
    lines += ["* two conversions give each pair's gain from a step on its bands"]
    lines += [f"let before{flag} = v(p{flag})[now] - v(n{flag})[now]" for flag in range(FLAGS)]
    lines += search.advance_lines(f"2*period - {NODE_READ_BEFORE_RISE}")
    lines += ["let gain = vector(4)"]
    for flag in range(FLAGS):
        lines += [f"let after{flag} = v(p{flag})[now] - v(n{flag})[now]",
                  f"let gain[{flag}] = {CALIBRATION_STEP}/(after{flag} - before{flag})",
                  f"let applied_p{flag} = {VCM + CALIBRATION_STEP / 2}",
                  f"let applied_n{flag} = {VCM - CALIBRATION_STEP / 2}"]
    lines.append(search.record_line("decision", "gain " + " ".join(f"$&before{f} $&after{f}" for f in range(FLAGS))))
    lines += search.advance_lines(f"2*period + {search.READ_AFTER_RISE}")

    lines += ["", "* offsets, all four pairs bisected together",
              f"let low = 0*vector(4) - {OFFSET_BRACKET}",
              f"let high = 0*vector(4) + {OFFSET_BRACKET}",
              "let decided = vector(4)",
              "let step = 0",
              f"while step lt {OFFSET_STEPS + 2}"]
    lines += ["  " + line for line in search.trial_lines()]
    lines += ["  " + line for line in conversion_lines([f"trial[{flag}]" for flag in range(FLAGS)], "step")]
    lines += [f"  let decided[{flag}] = decided{flag}" for flag in range(FLAGS)]
    lines += ["  " + line for line in search.narrow_lines()]
    lines += ["end", "let threshold = (low + high)/2"]

    # a negative conversion ahead of each timed one, so the flag rises from a low decision as the model
    # moves it; a flag that stays high through the early clear regenerates from another state
    lines += ["", "* decision time against the difference past the threshold"]
    for difference in TIMING_DIFFERENCES:
        lines += conversion_lines([f"threshold[{flag}] + ({CLEAR_DIFFERENCE})" for flag in range(FLAGS)], "clear")
        lines += conversion_lines([f"threshold[{flag}] + {difference}" for flag in range(FLAGS)], "timed")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "wrdata decision.data v(clk) " + " ".join(f"v(flag{flag})" for flag in range(FLAGS)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """A wrdata table with a header line of vector names."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: can't read the waveform table ({error})") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 10:
        raise BenchError(f"{path}: the waveform table is not {columns} columns wide")
    return table


def decisions(text, folder, supply):
    """Offsets and decision-time fits of the four comparators."""
    gain = search.records(text, "gain", 2 * FLAGS)
    steps = search.records(text, "step", 3 * FLAGS)
    clears = search.records(text, "clear", 3 * FLAGS)
    timed = search.records(text, "timed", 3 * FLAGS)
    if len(gain) != 1 or len(clears) != len(TIMING_DIFFERENCES) or len(timed) != len(TIMING_DIFFERENCES):
        raise BenchError("the decision run did not record every conversion")
    trials, differences, decided = steps[:, :FLAGS], steps[:, FLAGS:2 * FLAGS], steps[:, 2 * FLAGS:]
    names = [f"comparator {flag}" for flag in range(FLAGS)]
    low, high = search.bisect(trials, decided, OFFSET_BRACKET, OFFSET_STEPS, names)

    # the threshold in node volts lies between the differences read at the last trials either side
    thresholds = []
    for flag in range(FLAGS):
        below = np.flatnonzero(np.isclose(trials[:, flag], low[flag], atol=1e-9) & (decided[:, flag] == 0))
        above = np.flatnonzero(np.isclose(trials[:, flag], high[flag], atol=1e-9) & (decided[:, flag] == 1))
        if not len(below) or not len(above):
            raise BenchError(f"comparator {flag}: the bisection has no decision at its final bounds")
        thresholds.append((differences[below[-1], flag] + differences[above[-1], flag]) / 2)
    thresholds = np.array(thresholds)

    table = read_table(Path(folder) / "decision.data", 1 + 1 + FLAGS)
    times, clock = table[:, 0], table[:, 1]
    clock_rises = measure.crossings(times, clock, supply / 2)
    # rise numbers: two of calibration, then the bisection, then clear and timed by turns
    first_clear = 2 + OFFSET_STEPS + 2 + 1
    period = np.median(np.diff(clock_rises))
    taus, at_2mv = [], []
    for flag in range(FLAGS):
        if (clears[:, 2 * FLAGS + flag] != 0).any() or (timed[:, 2 * FLAGS + flag] != 1).any():
            raise BenchError(f"comparator {flag}: a timed conversion decided the wrong way")
        flag_rises = measure.crossings(times, table[:, 2 + flag], supply / 2)
        delays = []
        for index in range(len(TIMING_DIFFERENCES)):
            rise = (first_clear + 2 * index + 1) * period
            near = clock_rises[np.abs(clock_rises - rise) < 0.1 * period]
            if len(near) != 1:
                raise BenchError(f"no single CLK rise near {rise * 1e9:.1f} ns")
            after = flag_rises[(flag_rises > near[0]) & (flag_rises < near[0] + period / 2)]
            if not len(after):
                raise BenchError(f"comparator {flag}: its flag did not rise within half a period of {rise * 1e9:.1f} ns")
            delays.append(after[-1] - near[0])
        past = timed[:, FLAGS + flag] - thresholds[flag]
        tau, time_2mv = measure.regeneration(past, np.array(delays))
        taus.append(tau)
        at_2mv.append(time_2mv)
    return -thresholds, np.array(taus), np.array(at_2mv), gain


# kick-back

def kickback_parts():
    """The kick-back bench's circuit, its flag and its searched band."""
    text = (ROOT / "benches" / "kickback.sp").read_text()
    head, found, control = text.partition(".control")
    flag = re.search(r"(?m)^save v\(flag(\d)\)", control)
    band = re.search(r"(?im)^Vvin(\d)\s+\S+\s+0\s+\{vcm\+vband\}", head)
    if not found or not flag or not band:
        raise BenchError("the kick-back bench no longer has its control block, its flag or its searched band")
    circuit = [line for line in head.split("\n")[1:] if not line.lower().startswith(".include")]
    return circuit, int(flag.group(1)), int(band.group(1))


def macro_search(label, flag, set_trial, steps):
    """Control lines of a bisection on the macro, one conversion a step, the flag read once latched.

    The trial's band or test line moves at the stop after a latched flag, while the line is on VCM,
    and is back on its source for the next conversion. The bracket's ends are not tried, and a
    threshold beyond them shows as a final interval that still touches one.
    """
    lines = [f"let low = -{trip.BRACKET}",
             f"let high = {trip.BRACKET}",
             "let step = 0",
             f"while step lt {steps}",
             "  let trial = (low + high)/2"]
    lines += ["  " + line for line in set_trial]
    lines += ["  " + line for line in search.advance_lines("stopat + period")]
    lines += [f"  let decided = v(flag{flag})[now] gt supply/2",
              "  " + search.record_line(label, f"{label}_step $&trial $&decided"),
              "  let high = decided*trial + (1 - decided)*high",
              "  let low = (1 - decided)*trial + decided*low",
              "  let step = step + 1"]
    return lines + ["end"]


def macro_control(label, flag, set_trial, steps, applied):
    lines = [".control", f"save v(flag{flag})"]
    lines += search.start_lines(1, f"{DISCARD}*period + {search.READ_AFTER_RISE}", f"{DISCARD + steps + 3}*period")
    lines.append(f"let applied = {applied:.9f}")
    return lines + macro_search(label, flag, set_trial, steps) + [".endc", ".end"]


def kickback_deck(paths, mode):
    """The kick-back bench's circuit, its flag searched on its band (mode 0) or on TVT (mode 1)."""
    circuit, flag, band = kickback_parts()
    replacements = {rf"(?i)^Vvin{band}\s+(\S+)\s+0\s+\{{vcm\+vband\}}$": rf"Vvin{band} \1 0 PWL(0 {VCM})",
                    r"(?i)^Vtvt\s+(\S+)\s+0\s+\{vcm\+vtest\}$": f"Vtvt \\1 0 PWL(0 {VCM})",
                    r"(?i)^Vtest\s+(\S+)\s+0\s+\{mode\*vdd\}$": "Vtest \\1 0 " + ("{vdd}" if mode else "0")}
    for pattern, replacement in replacements.items():
        found = [index for index, line in enumerate(circuit) if re.match(pattern, line)]
        if len(found) != 1:
            raise BenchError(f"the kick-back bench's circuit has no single line matching {pattern}")
        circuit[found[0]] = re.sub(pattern, replacement, circuit[found[0]])
    name = ("kick_normal", "kick_test")[mode]
    if mode == 0:
        weight = search.reference_weights()[flag, band]
        source, level = f"vvin{band}", f"{VCM} + trial/({weight:.0f})"
    else:
        source, level = "vtvt", f"{VCM} + trial"
    set_trial = [f"let level = {level}"] + search.alter_source(source, "applied", "level") + ["let applied = level"]
    lines = [f"Nensign kick-back threshold of flag {flag}, {('normal', 'test')[mode]} mode"]
    lines += includes(paths, top=True) + circuit + macro_control(name, flag, set_trial, KICK_STEPS, VCM)
    return "\n".join(lines) + "\n"


def search_threshold(text, label, steps):
    """Replay a macro bisection; the midpoint of its last interval, in units."""
    found = search.records(text, f"{label}_step", 2)
    if len(found) != steps:
        raise BenchError(f"{label}: the search recorded {len(found)} steps, not {steps}")
    low, high = measure.bisection(found[:, 0], found[:, 1], trip.BRACKET)
    return (low + high) / 2


# noise

def first_stage():
    """The comparator's first stage as a subcircuit of its own, from the schematic."""
    text = (ROOT / "spice" / "comparator.spice").read_text()
    body = re.search(r"(?ms)^\* first stage\n(.*?)^\* second stage", text)
    if not body:
        raise BenchError("spice/comparator.spice has no first stage block")
    devices = [line.split("$")[0].rstrip() for line in body.group(1).split("\n") if line[:1] in "Xx"]
    if not devices:
        raise BenchError("the first stage has no devices")
    return [".subckt first_stage INP INN CMP FP FN VDD VSS"] + devices + [".ends first_stage"]


def noise_deck(paths):
    """The whole comparator integrates from CMP rise with both inputs at VRST, for the window and the
    drain level; the first stage then sits with its drains held at that level for .noise.

    The drain currents become voltages through 1 kohm transresistances, so the input-referred density
    comes out of ngspice directly.
    """
    lines = ["Nensign comparator first-stage noise during integration"] + includes(paths)
    lines += [f'.include "{ROOT / "spice" / "comparator.spice"}"'] + first_stage()
    lines += ["Vdd vdd 0 {vdd}",
              "Vcmp cmp 0 PULSE(0 {vdd} 100p 30p 30p 5n 10n)",
              "Vcmpb cmpb 0 PULSE({vdd} 0 100p 30p 30p 5n 10n)",
              f"Vin inp 0 {VRST}",
              "xfull inp inp cmp cmpb outp outn vdd 0 comparator",
              "Coutp outp 0 2f",
              "Coutn outn 0 2f",
              "",
              f"Vgate gate_n 0 {VRST}",
              "Vsignal gate_p gate_n DC 0 AC 1",
              "Vdrainp drain_p 0 {vdd}",
              "Vdrainn drain_n 0 {vdd}",
              "xstage gate_p gate_n vdd drain_p drain_n vdd 0 first_stage",
              "Hp sense_p 0 Vdrainp 1k",
              "Hn sense_n 0 Vdrainn 1k",
              ".control",
              "let supply = @vdd[dc]",
              "tran 1p 3n",
              "meas tran start when v(cmp)=$&supply/2 rise=1",
              "meas tran finish when v(xfull.fp)=$&supply/2 fall=1",
              "meas tran drain avg v(xfull.fp) from=$&start to=$&finish",
              "let window = finish - start",
              search.record_line("noise", "window $&window $&drain"),
              "alter @vdrainp[dc] = $&drain",
              "alter @vdrainn[dc] = $&drain",
              f"noise v(sense_p, sense_n) vsignal dec 20 {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "wrdata noise.data inoise_spectrum",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def noise_estimate(text, folder):
    window, drain = search.records(text, "window", 2)[0]
    table = read_table(Path(folder) / "noise.data", 2)
    if window <= 0:
        raise BenchError("the first stage's integration window is not positive")
    return measure.integrated_noise(table[:, 0], table[:, 1], window), window, drain


# thresholds around the trip bench's base vectors

def base_vector(matrix, flag):
    band, base = search.trip_base(matrix, flag, trip.LIFT)
    weight = matrix[flag, band]
    lift = matrix[flag] @ base
    levels = search.VCM + base
    levels[band] = search.VCM - lift / weight
    return band, weight, lift, base, levels


def threshold_deck(paths, matrix, flag):
    """The trip bench's normal-mode search around its base vector, one conversion a step."""
    band, weight, lift, base, levels = base_vector(matrix, flag)
    deck = search.circuit(paths, f"Nensign threshold of flag {flag} around its base vector", band_levels=levels)
    set_trial = [f"let level = {search.VCM} + (trial - {lift:.9f})/({weight:.0f})"]
    set_trial += search.alter_source(f"vvin{band}", "applied", "level") + ["let applied = level"]
    control = macro_control(f"threshold{flag}", flag, set_trial, THRESHOLD_STEPS, levels[band])
    return "\n".join(deck + control) + "\n"


def transistor_threshold(text, matrix, flag):
    band, weight, lift, base, _ = base_vector(matrix, flag)
    trial = search_threshold(text, f"threshold{flag}", THRESHOLD_STEPS)
    voltages = base.copy()
    voltages[band] = (trial - lift) / weight
    return float(matrix[flag] @ voltages)


def model_bench(matrix):
    """An Icarus testbench that bisects each flag as the trip bench does, without noise."""
    lines = ["`timescale 1ns / 1fs",
             "",
             "module threshold_bench;",
             "  real vin [0:7];",
             f"  real vcm = {VCM}, vrst = {VRST}, tvt = {VCM}, vdd = 1.2, vss = 0.0;",
             "  logic test = 0, clk = 0;",
             "  wire [3:0] flag;",
             "  real low, high, trial;",
             "  integer step;",
             "",
             "  nensign_model #(.SEED(1), .NOISE(0.0)) dut (",
             "    .VIN0(vin[0]), .VIN1(vin[1]), .VIN2(vin[2]), .VIN3(vin[3]),",
             "    .VIN4(vin[4]), .VIN5(vin[5]), .VIN6(vin[6]), .VIN7(vin[7]),",
             "    .VCM(vcm), .VRST(vrst), .TVT(tvt), .TEST(test), .CLK(clk),",
             "    .FLAG0(flag[0]), .FLAG1(flag[1]), .FLAG2(flag[2]), .FLAG3(flag[3]), .VDD(vdd), .VSS(vss));",
             "",
             "  task automatic convert;",
             "    #2.5 clk = 1;",
             "    #2.5 clk = 0;",
             "  endtask",
             "",
             "  initial begin"]
    for flag in range(FLAGS):
        band, weight, lift, base, levels = base_vector(matrix, flag)
        lines += [f"    // flag {flag}, band {band}"]
        lines += [f"    vin[{j}] = {levels[j]:.9f};" for j in range(BANDS)]
        lines += [f"    low = -{trip.BRACKET};",
                  f"    high = {trip.BRACKET};",
                  f"    for (step = 0; step < {THRESHOLD_STEPS}; step++) begin",
                  "      trial = (low + high) / 2;",
                  f"      vin[{band}] = {VCM} + (trial - {lift:.9f}) / ({weight:.0f});",
                  "      convert();",
                  f"      if (flag[{flag}] !== 1'b0 && flag[{flag}] !== 1'b1)",
                  f"        $fatal(1, \"flag {flag} undecided at trial %f\", trial);",
                  f"      $display(\"model_step {flag} %.9f %0d\", trial, flag[{flag}]);",
                  f"      if (flag[{flag}]) high = trial; else low = trial;",
                  "    end"]
    lines += ["    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def model_thresholds(folder, matrix, params_name):
    bench = Path(folder) / "threshold_bench.sv"
    bench.write_text(model_bench(matrix))
    compiled = Path(folder) / "threshold_bench.vvp"
    commands = [["iverilog", "-g2012", "-I", str(folder), f'-DNENSIGN_PARAMS="{params_name}"', "-o", str(compiled),
                 str(MODEL), str(bench)],
                ["vvp", "-n", str(compiled)]]
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} failed to run ({error})") from None
        output = done.stdout + done.stderr
        (Path(folder) / f"{command[0]}.log").write_text(output)
        if done.returncode != 0 or re.search(r"(?i)\b(error|fatal)\b", output):
            raise BenchError(f"{command[0]} failed on the model's threshold bench; see {folder}/{command[0]}.log")
    steps = search.records(output, "model_step", 3)
    thresholds = []
    for flag in range(FLAGS):
        own = steps[steps[:, 0] == flag]
        if len(own) != THRESHOLD_STEPS:
            raise BenchError(f"the model's threshold bench recorded {len(own)} steps of flag {flag}")
        band, weight, lift, base, _ = base_vector(matrix, flag)
        voltages = base.copy()
        voltages[band] = (sum(measure.bisection(own[:, 1], own[:, 2], trip.BRACKET)) / 2 - lift) / weight
        thresholds.append(float(matrix[flag] @ voltages))
    return np.array(thresholds)


# parameters

def render_params(corner, parameters):
    def array(values, digits):
        return "'{" + ", ".join(f"{value:.{digits}g}" for value in values) + "}"

    return "\n".join([
        f"// Generated by benches/model.py at corner {corner} (make model-params CORNER={corner}). Do not edit.",
        f"real attenuation_p [0:3] = {array(parameters['attenuation_p'], 6)};",
        f"real attenuation_n [0:3] = {array(parameters['attenuation_n'], 6)};",
        "// volts on the node pair, added to the difference",
        f"real offset [0:3] = {array(parameters['offset'], 6)};",
        "// ns, from the CLK pin",
        f"real tau [0:3] = {array(parameters['tau'], 6)};",
        f"real time_2mv [0:3] = {array(parameters['time_2mv'], 6)};",
        "// units of dot product per unit of W+ - W-, added to the dot product",
        f"real k_normal = {parameters['k_normal']:.6g};",
        f"real k_test = {parameters['k_test']:.6g};",
        "// volts rms on the node pair, an estimate from .noise",
        f"real noise_rms = {parameters['noise_rms']:.6g};",
        ""])


def run_all(folder, decks):
    """Run named decks in parallel and return their logs and records; any failure stops the bench."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {pool.submit(search.run, folder, text, name): name for name, text in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                future.result()
                results[name] = search.record_text(folder, name)
            except search.SearchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(sorted(failures)))
    return results


def write_parameters(paths, corner, supply, matrix, params_name):
    """Block simulations of one corner, the parameter and weight includes, and the printed parameters."""
    folder = paths["folder"]
    _, kick_flag, kick_band = kickback_parts()
    if matrix[kick_flag, kick_band] == 0:
        raise BenchError(f"the kick-back bench searches band {kick_band}, which flag {kick_flag} does not weigh")

    # every run starts at once, each writing its records under its own name
    decks = {"kick_normal": kickback_deck(paths, 0), "kick_test": kickback_deck(paths, 1),
             "decision": decision_deck(paths), "attenuation": attenuation_deck(paths), "noise": noise_deck(paths)}
    texts = run_all(folder, decks)

    levels = attenuations(texts["attenuation"], matrix)
    attenuation_p = np.array([levels[f"p{flag}"] for flag in range(FLAGS)])
    attenuation_n = np.array([levels[f"n{flag}"] for flag in range(FLAGS)])
    offset, tau, time_2mv, _ = decisions(texts["decision"], folder, supply)
    noise_rms, window, drain = noise_estimate(texts["noise"], folder)

    # k from the kick-back bench's flag, less that comparator's own offset
    mean = (attenuation_p[kick_flag] + attenuation_n[kick_flag]) / 2
    imbalance = matrix[kick_flag][matrix[kick_flag] > 0].sum() + matrix[kick_flag][matrix[kick_flag] < 0].sum()
    own = offset[kick_flag] * NODE_UNITS / mean
    normal_units = search_threshold(texts["kick_normal"], "kick_normal", KICK_STEPS)
    test_units = search_threshold(texts["kick_test"], "kick_test", KICK_STEPS) * attenuation_p[kick_flag] / mean
    k_normal = -(normal_units + own) / imbalance
    k_test = -(test_units + own) / imbalance

    parameters = {"attenuation_p": attenuation_p, "attenuation_n": attenuation_n, "offset": offset,
                  "tau": tau * 1e9, "time_2mv": time_2mv * 1e9, "k_normal": k_normal, "k_test": k_test,
                  "noise_rms": noise_rms}
    (folder / params_name).write_text(render_params(corner, parameters))
    if write_weights.main([str(ROOT / "weights" / "ref.toml"), str(folder / "weights.svh")]) != 0:
        raise BenchError("the weight include could not be written")

    for flag in range(FLAGS):
        print(f"attenuation_p{flag} = {attenuation_p[flag]:.4f}")
        print(f"attenuation_n{flag} = {attenuation_n[flag]:.4f}")
    for flag in range(FLAGS):
        print(f"offset_mv_{flag} = {offset[flag] * 1e3:.4f}")
        print(f"tau_ps_{flag} = {tau[flag] * 1e12:.2f}")
        print(f"time_2mv_ns_{flag} = {time_2mv[flag] * 1e9:.4f}")
    print(f"k_normal = {k_normal:.5f}")
    print(f"k_test = {k_test:.5f}")
    print(f"integration_window_ps = {window * 1e12:.1f}")
    print(f"integration_drain_v = {drain:.4f}")
    print(f"noise_rms_mv = {noise_rms * 1e3:.4f}")
    print(f"noise_rms_units = {noise_rms * NODE_UNITS / attenuation_p.mean():.5f}")


def main():
    try:
        paths = search.environment()
        folder = paths["folder"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not corner or not np.isfinite(supply):
            raise BenchError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
        stage = os.environ.get("MODEL_STAGE", "all")
        if stage not in ("all", "params"):
            raise BenchError(f"MODEL_STAGE is {stage!r}, not params or all")
        matrix = search.reference_weights()
        params_name = f"params_{corner}.svh"
        if stage == "params":
            write_parameters(paths, corner, supply, matrix, params_name)
            return 0

        made = ROOT / "build" / "model" / params_name
        if not made.is_file():
            raise BenchError(f"{made} is missing; run make model-params CORNER={corner} first")
        params = made.read_text()
        if f"at corner {corner} " not in params.split("\n")[0]:
            raise BenchError(f"{made} was not made at corner {corner}")
        (folder / params_name).write_text(params)
        if write_weights.main([str(ROOT / "weights" / "ref.toml"), str(folder / "weights.svh")]) != 0:
            raise BenchError("the weight include could not be written")
        print(f"parameters from {made}")

        texts = run_all(folder, {f"threshold{flag}": threshold_deck(paths, matrix, flag) for flag in range(FLAGS)})
        model = model_thresholds(folder, matrix, params_name)
        transistor = np.array([transistor_threshold(texts[f"threshold{flag}"], matrix, flag) for flag in range(FLAGS)])
        for flag in range(FLAGS):
            print(f"threshold_model_{flag} = {model[flag]:.4f}")
            print(f"threshold_transistor_{flag} = {transistor[flag]:.4f}")
        print(f"threshold_gap_units = {measure.threshold_gap(model, transistor):.4f}")
    except (BenchError, search.SearchError, measure.MeasureError, search.weights.WeightError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
