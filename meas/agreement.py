"""Command bench of the model agreement: v1 of the drawn first integrator against the model's, cycle by cycle.

python3 -m meas.agreement runs in $SIGNOFF_DIR and prints error_pct, the RMS difference of v1 over the first pattern
in % of the 1.0 V full scale, full_step_error_pct, the same over the pattern of full DAC steps, and a few supporting
figures. python3 -m meas.agreement --write-pattern rewrites both pattern files.
"""

import argparse
import os
import re
import subprocess
import sys
from fractions import Fraction

import numpy as np

from . import blocks, model

ROOT = blocks.ROOT
PERIOD = 1 / 256e3
FULL_SCALE = 1.0
DECK = os.path.join(ROOT, "benches/agreement.sp")
PATTERN = os.path.join(ROOT, "tests/cases/agreement_pattern.txt")
FULL_STEP_PATTERN = os.path.join(ROOT, "tests/cases/agreement_full_steps.txt")
CYCLES = 64

# Bench inputs, differential volts, handed to both the deck and the model.
VIN = 0.1
V2 = 0.2

# Each pattern with its input and the name of its figure. In the second every transfer is a full DAC step, up and
# down in turn at an input of zero, so v1 swings by 0.5 V every cycle and stays inside OTA1's swing.
PATTERNS = (("pattern", PATTERN, VIN, "error_pct"),
            ("full_steps", FULL_STEP_PATTERN, 0.0, "full_step_error_pct"))

# Codes forced against the ideal loop, so v1 also visits about -0.6 V and +0.7 V.
EXCURSIONS = {9: -1, 26: 1, 42: -1, 52: 1}


# PATTERN
def ideal_pattern(u=Fraction(1, 10), excursions=None, cycles=CYCLES):
    """y1 of an ideal first-order loop (a1 = 1/2, thresholds at +/-1/4 V of v1, ties read 0), with forced codes.

    The loop starts at v1 = a1 u, where one run-in cycle at level 0 leaves it after reset. Exact fractions keep the
    ties at the thresholds the same on every machine.
    """
    excursions = EXCURSIONS if excursions is None else excursions
    a1, threshold = Fraction(1, 2), Fraction(1, 4)
    v1 = a1 * u
    codes, trace = [], []
    for cycle in range(cycles):
        code = 1 if v1 > threshold else -1 if v1 < -threshold else 0
        code = excursions.get(cycle, code)
        v1 += a1 * (u - code)
        codes.append(code)
        trace.append(float(v1))
    return codes, trace


def full_step_pattern(cycles=CYCLES):
    """+1 and -1 in turn for the first half, then -1 and +1, so v1 swings below and then above its start."""
    half = cycles // 2
    return [1 if cycle % 2 == 0 else -1 for cycle in range(half)] + \
           [-1 if cycle % 2 == 0 else 1 for cycle in range(cycles - half)]


def write_pattern(path):
    codes, _ = ideal_pattern()
    forced = ", ".join(f"{cycle} ({code:+d})" for cycle, code in sorted(EXCURSIONS.items()))
    with open(path, "w") as handle:
        handle.write(f"# y1 of an ideal first-order loop at an input of 0.1 from v1 = 0.05 V, a1 = 0.5, thresholds "
                     f"+/-0.25 V, with codes forced at cycles {forced}; written by python3 -m meas.agreement "
                     f"--write-pattern\n")
        for code in codes:
            handle.write(f"{code:d}\n")


def write_full_step_pattern(path):
    with open(path, "w") as handle:
        handle.write("# full DAC steps: +1 and -1 in turn for 32 cycles, then -1 and +1 for 32, at an input of zero; "
                     "written by python3 -m meas.agreement --write-pattern\n")
        for code in full_step_pattern():
            handle.write(f"{code:d}\n")


def dac_sources(codes, edge=2e-9):
    """Lines of vy1p and vy1m that apply code j from tc + j*period, with the deck's parameters in the times."""
    lines = []
    for name, level in (("vy1p", 1), ("vy1m", -1)):
        points = ["0 0"]
        high = False
        for cycle, code in enumerate(codes):
            wanted = code == level
            if wanted != high:
                at = f"tc+{cycle}*period"
                old, new = ("0", "{vdd}") if wanted else ("{vdd}", "0")
                points.append(f"{{{at}}} {old} {{{at}+{edge:.0e}}} {new}")
                high = wanted
        lines.append(f"{name} {name[1:]}s 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines[-1] += ")"
    return lines


def read_pattern(path, cycles=CYCLES):
    """The codes of the pattern file: a first comment line, then one code (-1, 0 or 1) a line."""
    if not os.path.exists(path):
        raise blocks.RunError(f"the pattern {path} is missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    if not lines or not lines[0].startswith("#"):
        raise blocks.RunError(f"the pattern {path} does not begin with its comment line")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if line not in ("-1", "0", "1", "+1"):
            raise blocks.RunError(f"line {number} of the pattern {path} is not a code: {line!r}")
        codes.append(int(line))
    if len(codes) != cycles:
        raise blocks.RunError(f"the pattern {path} holds {len(codes)} codes, not {cycles}")
    return codes


# RECORDS
def read_transistor_record(path, cycles=CYCLES, period=PERIOD):
    """v1 at the start and after each pattern cycle, and the code read at both ends of each cycle's phase 2.

    The deck writes time, v1 and code every half period from the end of the run-in cycle's phase 2, so even lines
    end a phase 2 and odd lines end a phase 1. Returns (v1 of cycles + 1 values, codes held at the end of each
    phase 1, codes held at the end of each phase 2).
    """
    if not os.path.exists(path):
        raise blocks.RunError(f"the transistor record {path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.array([[float(word) for word in line.split()] for line in handle if line.strip()], ndmin=2)
        except ValueError as error:
            raise blocks.RunError(f"the transistor record {path} holds a line that is not numbers: {error}") from error
    rows = 2 * cycles + 1
    if names[:1] != ["time"] or len(names) != 3 or data.shape != (rows, 3) or not np.all(np.isfinite(data)):
        raise blocks.RunError(f"the transistor record {path} is not {rows} lines of time, v1 and code")
    steps = np.diff(data[:, 0])
    if not np.allclose(steps, period / 2, rtol=0, atol=1e-12):
        raise blocks.RunError(f"the lines of the transistor record {path} are not half a period apart")
    codes = data[:, 2]
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise blocks.RunError(f"the transistor record {path} holds a code that is not -1, 0 or 1")
    return data[0::2, 1], codes[1::2].astype(int), codes[2::2].astype(int)


def read_model_record(path, cycles=CYCLES):
    """v1 after each transfer of the model, one value a line."""
    if not os.path.exists(path):
        raise blocks.RunError(f"the model record {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise blocks.RunError(f"the model record {path} is garbled: {error}") from error
    if data.shape != (cycles,) or not np.all(np.isfinite(data)):
        raise blocks.RunError(f"the model record {path} holds {data.size} values, not {cycles}")
    return data


# COMPARISON
def check_codes(pattern, phase1_codes, phase2_codes):
    """The transistors must have seen each pattern code over the whole of its own phase 2."""
    pattern = np.asarray(pattern)
    for name, seen in (("the end of phase 1", phase1_codes), ("the end of phase 2", phase2_codes)):
        wrong = np.flatnonzero(np.asarray(seen) != pattern)
        if wrong.size:
            raise blocks.RunError(f"the deck applied another code than the pattern at {name} of cycle {wrong[0]}")


def align(transistor, simulated):
    """Pairs of v1 after the same pattern cycle. The transistor record leads by its start value."""
    transistor = np.asarray(transistor, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if len(transistor) != len(simulated) + 1:
        raise blocks.RunError(f"{len(transistor)} transistor values cannot pair with {len(simulated)} model values")
    return transistor[1:], simulated


def error_pct(transistor, simulated, full_scale=FULL_SCALE):
    """RMS of the difference in % of full scale."""
    difference = np.asarray(transistor, dtype=float) - np.asarray(simulated, dtype=float)
    if difference.size == 0:
        raise blocks.RunError("no cycles to compare")
    return float(100 * np.sqrt(np.mean(difference ** 2)) / full_scale)


# RUNS
def remove_stale(path):
    """A record left by an earlier run in the same folder must never stand in for this run's."""
    if os.path.exists(path):
        os.remove(path)


def model_run(folder, parameters_path, pattern_path, start, vin=VIN):
    binary = model.compile_model(folder, "model/agreement_tb.sv")
    record = os.path.join(folder, "model_v1.txt")
    remove_stale(record)
    arguments = ["vvp", "-n", binary, f"+model_params={parameters_path}", f"+pattern={pattern_path}",
                 f"+vin={vin:.9e}", f"+v2={V2:.9e}", f"+start={start:.9e}", f"+record={record}"]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    finished = result.returncode == 0 and f"model_cycles = {CYCLES}" in result.stdout
    if not finished or re.search(r"fatal|error", log, re.IGNORECASE):
        raise blocks.RunError(f"the model run failed: {log.strip()[-300:]}")
    return read_model_record(record)


def compare(folder, parameters_path, pattern_path, vin):
    """v1 of the transistors and of the model under one pattern: the RMS error and supporting figures."""
    pattern = read_pattern(pattern_path)
    transistor_folder = os.path.join(folder, "transistors")
    remove_stale(os.path.join(transistor_folder, "v1_record.txt"))
    found = blocks.run_deck(DECK, transistor_folder, params={"vind": vin, "v2d": V2}, needs=("vout_cm",),
                            elements=dac_sources(pattern))
    transistor, phase1_codes, phase2_codes = read_transistor_record(os.path.join(transistor_folder, "v1_record.txt"))
    check_codes(pattern, phase1_codes, phase2_codes)

    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    simulated = model_run(model_folder, parameters_path, pattern_path, transistor[0], vin)

    measured, predicted = align(transistor, simulated)
    difference = measured - predicted
    figures = {
        "vout_cm": found["vout_cm"],
        "v1_start_v": transistor[0],
        "v1_min_v": float(np.min(measured)),
        "v1_max_v": float(np.max(measured)),
        "mean_error_mv": float(1e3 * np.mean(difference)),
        "last_error_mv": float(1e3 * difference[-1]),
        "worst_error_mv": float(1e3 * difference[np.argmax(np.abs(difference))]),
        "worst_cycle": int(np.argmax(np.abs(difference))),
    }
    return error_pct(measured, predicted), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write-pattern", action="store_true", help="rewrite the pattern files and stop")
    given = parser.parse_args()
    if given.write_pattern:
        write_pattern(PATTERN)
        write_full_step_pattern(FULL_STEP_PATTERN)
        return
    folder = given.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocks.RunError("no run folder: give --folder or set SIGNOFF_DIR")

    # MODEL PARAMETERS AT THIS CORNER
    parameters, report = model.first_stage(os.path.join(folder, "ota1"))
    slewing, slew_report = model.first_stage_slew(os.path.join(folder, "ota1_slew"))
    parameters.update(slewing)
    report.update(slew_report)
    parameters_path = os.path.join(folder, "model_params.txt")
    model.write_parameters(parameters_path, parameters)
    print(f"cs1 = {parameters['cs1']:.6g}")
    print(f"ch = {parameters['ch']:.6g}")
    print(f"ota1_gain_db_min = {report['ota1_gain_db_min']:.6g}")
    print(f"ota1_step_loss_pct = {report['ota1_step_loss_pct']:.6g}")

    # EACH PATTERN, TRANSISTORS AND THE MODEL FROM THE SAME START
    results = []
    for name, pattern_path, vin, figure in PATTERNS:
        result, figures = compare(os.path.join(folder, name), parameters_path, pattern_path, vin)
        prefix = "" if name == PATTERNS[0][0] else f"{name}_"
        for key, value in figures.items():
            print(f"{prefix}{key} = {value:.6g}")
        results.append((figure, result))
    for figure, result in results:
        print(f"{figure} = {result:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.RunError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
