"""Command bench of the real-number model: block runs at this corner and sample, then tone runs of the model.

python3 -m meas.model runs in $SIGNOFF_DIR and prints sndr_db, sndr_gain_db, the worst of a sweep of the tone's level
and every parameter that the model used.
python3 -m meas.model --levels FOLDER runs the tone from -80 to 0 dBFS on the parameters of such a run, writes the
curve to FOLDER and prints peak_sndr_db and dynamic_range_db.
"""

import argparse
import os
import resource
import subprocess

import numpy as np

from . import blocks, codes, dcf, slew, spectrum
from .quantizer import CROSSINGS, STAGES, on_grid, search_thresholds, threshold_error

ROOT = blocks.ROOT
OSR = 16
PERIOD = 1 / 256e3
OTA1_POINTS = [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8]
OTA2_POINTS = [-0.5, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.5]
MODEL_PACKAGE = "model/mash11.sv"

# Capacitors as pairs of nets inside each integrator, one pair a side.
FIRST_STAGE = {
    "ci1": [("sp", "v1p"), ("sm", "v1m")],
    "cs1": [("tp", "bp"), ("tm", "bm")],
    "ch": [("tp", "hp"), ("tm", "hm")],
}
SECOND_STAGE = {
    "ci2": [("sp", "v2p"), ("sm", "v2m")],
    "cs2x": [("tp", "ap"), ("tm", "am")],
    "cd1": [("tp", "cp"), ("tm", "cm")],
    "cd2": [("tp", "ep"), ("tm", "em")],
}

# Tone of the sndr rows: -6 dBFS, 537 periods in 65536 cycles (2.10 kHz), band edge at 8 kHz. An odd bin shares no
# factor with the length, so every cycle of the record meets the tone at another phase.
AMPLITUDE = 0.5
TONE_BIN = 537
LENGTH = 65536
SETTLE = 64

# The same tone from -80 to 0 dBFS, on the parameters of a run of the bench
LEVELS_DBFS = tuple(range(-80, 1, 5))
LEVEL_TABLE = "sndr_vs_level.txt"
LEVEL_COLUMNS = ("level_dbfs", "sndr_db", "v1_peak_v", "v2_peak_v")

# The rows on level: -50 to -6 dBFS in 1 dB steps, records of 16384 cycles with the tone in bin 135 (2.11 kHz)
SWEEP_LEVELS_DBFS = tuple(range(-50, -5))
SWEEP_LENGTH = 16384
SWEEP_BIN = 135
SWEEP_TABLE = "level_sweep.txt"
SWEEP_COLUMNS = ("level_dbfs", "sndr_db", "nd_dbfs", "v1_peak_v", "v2_peak_v")

# The swing ends where the incremental gain of an OTA falls below this share of its gain at zero output.
SWING_FRACTION = 0.1


# CAPACITOR RATIOS
def side_ratios(values, devices, table, integrating):
    """Each capacitor over the integrating capacitor of its own side, averaged over the two sides."""
    totals = {}
    for name, pairs in table.items():
        totals[name] = [blocks.capacitance_between(values, devices, *pair)[0] for pair in pairs]
    ratios = {}
    for name in table:
        if name != integrating:
            ratios[name] = float(np.mean([totals[name][side] / totals[integrating][side] for side in (0, 1)]))
    return ratios, {name: float(np.mean(sides)) for name, sides in totals.items()}


def stage_run(deck, folder, cell, table, integrating, ota, points, curves, swing_curves, params=None):
    """One integrator deck: its OTA's DC curve and output swing, and every capacitor of the integrator as ngspice
    sampled it."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist_cells = set(blocks.subcircuits(handle.read()))
    with open(deck) as handle:
        text = blocks.assemble(deck, netlist_cells)
    cells = blocks.subcircuits(text + "\n" + open(os.environ["SIGNOFF_NETLIST"]).read())
    devices = blocks.capacitors(cells, cell, "xint")
    for name in swing_curves:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    found = blocks.run_deck(deck, folder, params, extra_control=blocks.capacitance_probes(devices), needs=("gain_db",))
    values = blocks.capacitance_values(devices, found)
    ratios, means = side_ratios(values, devices, table, integrating)
    output, differential_input = joined_curves([blocks.read_curve(os.path.join(folder, name)) for name in curves])
    gains, offset = blocks.gain_curve(output, differential_input, points)
    low, high = ota_swing((output, differential_input),
                          [blocks.read_curve(os.path.join(folder, name)) for name in swing_curves], points, ota)
    parameters = dict(ratios)
    parameters[f"{ota}_offset"] = offset
    for index, gain in enumerate(gains):
        parameters[f"{ota}_gain_{index}"] = gain
    parameters[f"{ota}_swing_low"] = low
    parameters[f"{ota}_swing_high"] = high
    report = {f"{name}_pf": value * 1e12 for name, value in means.items()}
    report[f"{ota}_gain_db_min"] = float(20 * np.log10(min(gains)))
    if "vout_cm" not in found or not 0.5 < found["vout_cm"] < 1.3:
        raise blocks.RunError(f"{os.path.basename(deck)} printed no output common mode within 0.5 to 1.3 V")
    report[f"{ota}_vout_cm"] = found["vout_cm"]
    return parameters, report


def joined_curves(curves):
    """One curve, in rising order of the output, from sweeps that run either way out from a common start.

    Samples within 1 uV of the output before them are dropped, so the common start counts once.
    """
    output = np.concatenate([curve["voutd"] for curve in curves])
    differential_input = np.concatenate([curve["vind"] for curve in curves])
    order = np.argsort(output, kind="stable")
    output, differential_input = output[order], differential_input[order]
    keep = np.concatenate([[True], np.diff(output) > 1e-6])
    return output[keep], differential_input[keep]


def output_swing(output, differential_input, fraction=SWING_FRACTION):
    """Lowest and highest output of an OTA's DC curve at which its incremental gain is still fraction of its gain
    at zero output.

    The incremental gain of two neighbouring samples is their slope, taken at their mean output. Going outwards from
    zero on each side, the swing ends where that gain first falls below the limit, interpolated between the two
    slopes around it. A step on which the input does not rise counts as no gain.
    """
    output = np.asarray(output, dtype=float)
    differential_input = np.asarray(differential_input, dtype=float)
    if len(output) != len(differential_input) or len(output) < 5:
        raise blocks.RunError("the swing curve needs equal columns of five samples at least")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(differential_input)):
        raise blocks.RunError("the swing curve holds a value that is not finite")
    if not np.all(np.diff(output) > 0):
        raise blocks.RunError("the output of the swing curve is not in rising order")
    if not 0 < fraction < 1:
        raise blocks.RunError(f"a swing fraction of {fraction:g} is not between 0 and 1")
    reference = blocks.gain_curve(output, differential_input, [0.0])[0][0]
    limit = fraction * reference
    steps = np.diff(differential_input)
    gain = np.where(steps > 0, np.diff(output) / np.where(steps > 0, steps, 1.0), 0.0)
    middle = (output[:-1] + output[1:]) / 2

    def edge(order):
        inside = None
        for index in order:
            if gain[index] >= limit:
                inside = index
                continue
            if inside is None:
                raise blocks.RunError("the incremental gain next to zero output is already below the swing limit")
            share = (gain[inside] - limit) / (gain[inside] - gain[index])
            return float(middle[inside] + share * (middle[index] - middle[inside]))
        raise blocks.RunError(f"the gain never falls to {fraction:g} of its value at zero output, so the curve "
                              f"does not reach the end of the swing")

    upward = [index for index in range(len(middle)) if middle[index] > 0]
    downward = [index for index in reversed(range(len(middle))) if middle[index] < 0]
    return edge(downward), edge(upward)


def extended_curve(inner, outer):
    """The inner curve, as output and input arrays, with the samples of the outer one that lie beyond its ends."""
    inner_output, inner_input = (np.asarray(values, dtype=float) for values in inner)
    outer_output, outer_input = (np.asarray(values, dtype=float) for values in outer)
    beyond = (outer_output < inner_output.min()) | (outer_output > inner_output.max())
    output = np.concatenate([inner_output, outer_output[beyond]])
    differential_input = np.concatenate([inner_input, outer_input[beyond]])
    order = np.argsort(output, kind="stable")
    return output[order], differential_input[order]


def ota_swing(gain_curve, swing_curves, points, ota):
    """Swing of an OTA from the curve of its gain points, extended by the curves that reach on to its rails; its
    gain points must lie inside the swing."""
    low, high = output_swing(*extended_curve(gain_curve, joined_curves(swing_curves)))
    if not (low < min(points) and max(points) < high):
        raise blocks.RunError(f"{ota.upper()} swings over {low:.3f} to {high:.3f} V only, so its gain points "
                              f"{min(points):g} and {max(points):g} V lie outside the swing")
    return low, high


def first_stage(folder):
    """Cs1 / Ci1, Ch / Ci1 and OTA1's gain curve, offset and swing, from the ota1_dc deck on integrator1."""
    return stage_run(os.path.join(ROOT, "benches/ota1_dc.sp"), folder, "integrator1", FIRST_STAGE, "ci1", "ota1", OTA1_POINTS,
                     ["dc_curve.txt"], ["swing_up.txt", "swing_down.txt"], {"swing": 1})


def second_stage(folder):
    """Cs2x, Cd1 and Cd2 over Ci2 and OTA2's gain curve, offset and swing, from the ota2_dc deck on integrator2."""
    return stage_run(os.path.join(ROOT, "benches/ota2_dc.sp"), folder, "integrator2", SECOND_STAGE, "ci2", "ota2", OTA2_POINTS,
                     ["dc_curve.txt"], ["swing_curve.txt"])


# SLEWING OF OTA1
def first_stage_slew(folder):
    """OTA1's slew rate and the share of each step size that it transfers, from eight steps of integrator1."""
    parameters, found = slew.measure(folder)
    return parameters, {"ota1_slew_v_per_us": found["slew_v_per_us"], "ota1_step_v": found["step_v"],
                        "ota1_step_loss_pct": found["step_loss_pct"]}


# QUANTIZERS AND NOISE
def quantizer(stage, folder, common_mode):
    """The thresholds of one quantizer from its search deck, each read as the block bench reads a slow ramp.

    v1 sits on OTA1's output common mode, common_mode. Stage 2 is searched at each y1 in one run and gives one set of
    four thresholds for each (q2_up_rise_minus and so on), and quantizer2_threshold_error, the worst of the twelve
    against +/-0.5 of q2.
    """
    if common_mode is None or not 0.5 < common_mode < 1.3:
        raise blocks.RunError("the threshold searches need OTA1's output common mode from the ota1 run")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise blocks.RunError("no logic level: SIGNOFF_VDD is not set")

    def search(params, suffixes):
        names = [f"cycle_{name}{suffix}" for suffix in suffixes for name, _, _ in CROSSINGS]
        record = os.path.join(folder, "search.txt")
        if os.path.exists(record):
            os.remove(record)
        found = blocks.run_deck(os.path.join(ROOT, f"benches/quantizer{stage}_search.sp"), folder, params=params,
                                needs=(*names, "ramp_step", "search_cycles"))
        try:
            table = on_grid(codes.read_table(record), PERIOD / codes.READS)
            sets = {}
            for suffix in suffixes:
                cycles = {name: found[f"cycle_{name}{suffix}"] for name, _, _ in CROSSINGS}
                sets[suffix] = search_thresholds(table, STAGES[stage], PERIOD, vdd, cycles, found["ramp_step"])
        except codes.RecordError as error:
            raise blocks.RunError(f"the stage-{stage} threshold search in {folder}: {error}") from error
        return sets, found

    if stage == 1:
        sets, found = search({"v1_cm": common_mode}, [""])
        return {f"q1_{name}": value for name, value in sets[""].items()}, {"q1_search_cycles": found["search_cycles"]}

    # One run searches at y1 = -1, 0 and +1 in turn, each comparator at the v1 where the modulator decides (the deck
    # gives the values and their source).
    suffixes = ["_minus", "_zero", "_plus"]
    sets, found = search({"v1_cm": common_mode}, suffixes)
    parameters, report, every = {}, {"q2_search_cycles": found["search_cycles"]}, {}
    for suffix in suffixes:
        for name, value in sets[suffix].items():
            parameters[f"q2_{name}{suffix}"] = value
            every[f"{name}{suffix}"] = value
    try:
        report["quantizer2_threshold_error"] = threshold_error(every, STAGES[2].nominal)
    except codes.RecordError as error:
        raise blocks.RunError(f"the stage-2 thresholds: {error}") from error
    return parameters, report


def noise(folder):
    """Per-sample input noise that puts the noise bench's in-band figure into the band: sigma = N sqrt(OSR)."""
    found = blocks.run_deck(os.path.join(ROOT, "benches/noise.sp"), folder, needs=("inband_uvrms",))
    inband = found["inband_uvrms"] * 1e-6
    if not inband > 0:
        raise blocks.RunError("the noise bench gave no positive in-band noise")
    return {"noise_rms": inband * np.sqrt(OSR)}, {"noise_inband_uvrms": found["inband_uvrms"]}


# MODEL RUNS
def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def compile_model(folder, testbench="model/mash11_tb.sv"):
    """The model's package with one of its testbenches, compiled into folder."""
    binary = os.path.join(folder, os.path.basename(testbench).replace(".sv", ".vvp"))
    sources = [os.path.join(ROOT, source) for source in (MODEL_PACKAGE, testbench)]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.RunError(f"iverilog failed on the model: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, parameters_path, name, amplitude=AMPLITUDE, extra=(), length=LENGTH, tone_bin=TONE_BIN):
    """Codes and integrator outputs of one tone run of the model, after its settling cycles, as arrays y1, y2, v1
    and v2."""
    record = os.path.join(folder, f"{name}.txt")
    arguments = ["vvp", "-n", binary, f"+model_params={parameters_path}", f"+record={record}",
                 f"+amplitude={amplitude}", f"+bin={tone_bin}", f"+length={length}", f"+settle={SETTLE}", *extra]
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "model_cycles" not in result.stdout or "ERROR" in output or "FATAL" in output:
        raise blocks.RunError(f"the model run {name} failed: {output.strip()[-300:]}")
    return read_record(record, SETTLE + length)


def read_record(path, cycles):
    """y1, y2, v1 and v2 of each cycle from a model record; the record must hold exactly cycles lines."""
    if not os.path.exists(path):
        raise blocks.RunError(f"the model record {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise blocks.RunError(f"the model record {path} is garbled: {error}") from error
    if data.shape != (cycles, 4) or not np.all(np.isfinite(data)):
        raise blocks.RunError(f"the model record {path} holds {data.shape[0]} lines of {data.shape[1]} values, not {cycles} of 4")
    codes = data[:, :2]
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise blocks.RunError(f"the model record {path} holds a code that is not -1, 0 or 1")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def stage2_input(y1, v1, v2, vref=1.0):
    """q2 of each cycle from the second line on: the integrator outputs of the line before and this line's y1.

    A record line holds the codes decided in its cycle and the outputs after its transfer, so quantizer 2 of line k
    read 4 v1 - 2 y1 + 2 v2 with v1 and v2 of line k - 1 (settled values; OTA1 slewing is left out).
    """
    y1, v1, v2 = (np.asarray(values, dtype=float) for values in (y1, v1, v2))
    return 4 * v1[:-1] / vref - 2 * y1[1:] + 2 * v2[:-1] / vref


def record_sndr(y1, y2, settle=SETTLE, length=LENGTH, tone_bin=TONE_BIN):
    """SNDR of the combined output over the last length cycles, band edge at length / (2 OSR) bins."""
    combined = dcf.combine(y1, y2)
    if len(combined) < settle - 1 + length:
        raise blocks.RunError("the record is shorter than its settling and tone cycles")
    return spectrum.sndr_db(combined[settle - 1:settle - 1 + length], tone_bin, length // (2 * OSR))


# SNDR AGAINST INPUT LEVEL
def level_curve(binary, folder, parameters_path, levels=LEVELS_DBFS):
    """One row for each level in dBFS: the level, the SNDR of the tone with h, and the peaks of v1 and v2."""
    rows = []
    for level in levels:
        y1, y2, v1, v2 = run_model(binary, folder, parameters_path, "level", amplitude=10 ** (level / 20))
        rows.append((float(level), record_sndr(y1, y2), float(np.max(np.abs(v1))), float(np.max(np.abs(v2)))))
    os.remove(os.path.join(folder, "level.txt"))
    return rows


def write_level_curve(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(LEVEL_COLUMNS) + "\n")
        for level, sndr, v1_peak, v2_peak in sorted(rows):
            handle.write(f"{level:.2f} {sndr:.3f} {v1_peak:.4f} {v2_peak:.4f}\n")


def read_level_curve(path):
    """The columns of a level table as {name: array}, in rising order of the level."""
    if not os.path.exists(path):
        raise blocks.RunError(f"the level table {path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != LEVEL_COLUMNS:
        raise blocks.RunError(f"the level table {path} does not begin with the columns {' '.join(LEVEL_COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise blocks.RunError(f"{path}:{number}: {error}") from error
        if len(values) != len(LEVEL_COLUMNS) or not np.all(np.isfinite(values)):
            raise blocks.RunError(f"{path}:{number}: expected {len(LEVEL_COLUMNS)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise blocks.RunError(f"the level table {path} holds fewer than two levels")
    data = np.array(sorted(rows))
    if not np.all(np.diff(data[:, 0]) > 0):
        raise blocks.RunError(f"the level table {path} gives a level twice")
    return {name: data[:, index] for index, name in enumerate(LEVEL_COLUMNS)}


def _curve(levels, sndr):
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or len(levels) < 2:
        raise blocks.RunError("an SNDR curve needs equal columns of two levels at least")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(sndr)):
        raise blocks.RunError("the SNDR curve holds a value that is not finite")
    order = np.argsort(levels)
    levels, sndr = levels[order], sndr[order]
    if not np.all(np.diff(levels) > 0):
        raise blocks.RunError("the SNDR curve gives a level twice")
    return levels, sndr


def peak_sndr(levels, sndr):
    """Highest SNDR of the curve and the level where it is read."""
    levels, sndr = _curve(levels, sndr)
    best = int(np.argmax(sndr))
    return float(sndr[best]), float(levels[best])


def dynamic_range(levels, sndr):
    """Level range in dB from full scale down to where the SNDR crosses 0 dB.

    The crossing is the first one below the peak, going down in level, interpolated on a straight line between the
    two levels around it, so an SNDR that scatters about 0 dB further down does not widen the range.
    """
    levels, sndr = _curve(levels, sndr)
    best = int(np.argmax(sndr))
    if not sndr[best] > 0:
        raise blocks.RunError(f"the SNDR never rises above 0 dB (peak {sndr[best]:.2f} dB)")
    for index in range(best - 1, -1, -1):
        if sndr[index] <= 0:
            low, high = index, index + 1
            crossing = levels[low] + (levels[high] - levels[low]) * (0 - sndr[low]) / (sndr[high] - sndr[low])
            return float(-crossing)
    raise blocks.RunError(f"the SNDR does not fall to 0 dB down to {levels[0]:g} dBFS, so the curve shows no "
                          f"dynamic range")


def level_sweep(binary, folder, parameters_path, levels=SWEEP_LEVELS_DBFS, length=SWEEP_LENGTH, tone_bin=SWEEP_BIN):
    """One row for each level in dBFS: the level, SNDR, in-band noise and distortion in dBFS, peaks of v1 and v2."""
    rows = []
    band = length // (2 * OSR)
    for level in levels:
        y1, y2, v1, v2 = run_model(binary, folder, parameters_path, "sweep", amplitude=10 ** (level / 20),
                                   length=length, tone_bin=tone_bin)
        record = dcf.combine(y1, y2)[SETTLE - 1:SETTLE - 1 + length]
        rows.append((float(level), spectrum.sndr_db(record, tone_bin, band), spectrum.noise_dbfs(record, tone_bin, band),
                     float(np.max(np.abs(v1))), float(np.max(np.abs(v2)))))
    os.remove(os.path.join(folder, "sweep.txt"))
    return rows


def write_sweep(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(SWEEP_COLUMNS) + "\n")
        for row in sorted(rows):
            handle.write(" ".join(f"{value:.4f}" for value in row) + "\n")


def worst_of_sweep(rows):
    """The highest noise and distortion of a sweep and its level, the least SNDR and its level, the highest v2."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(SWEEP_COLUMNS) or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise blocks.RunError(f"a level sweep needs two rows at least of {len(SWEEP_COLUMNS)} finite values")
    noisiest = int(np.argmax(rows[:, 2]))
    poorest = int(np.argmin(rows[:, 1]))
    return {"level_nd_worst_dbfs": rows[noisiest, 2], "level_nd_worst_at_dbfs": rows[noisiest, 0],
            "level_sndr_least_db": rows[poorest, 1], "level_sndr_least_at_dbfs": rows[poorest, 0],
            "level_v2_peak_v": float(rows[:, 4].max())}


def children_cpu():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Each block run gets its folder and the report of the runs before it.
BLOCK_RUNS = (("ota1", lambda folder, known: first_stage(folder)),
              ("ota1_slew", lambda folder, known: first_stage_slew(folder)),
              ("ota2", lambda folder, known: second_stage(folder)),
              ("quantizer1", lambda folder, known: quantizer(1, folder, known.get("ota1_vout_cm"))),
              ("quantizer2", lambda folder, known: quantizer(2, folder, known.get("ota1_vout_cm"))),
              ("noise", lambda folder, known: noise(folder)))


def block_parameters(folder, skip=()):
    """Every model parameter from the block runs at this corner and sample, each run in its own subfolder of folder.

    Returns the parameters and a report of the figures and CPU seconds of each run. Runs named in skip are left out.
    """
    parameters, report = {}, {}
    for name, step in BLOCK_RUNS:
        if name in skip:
            continue
        start = children_cpu()
        values, notes = step(os.path.join(folder, name), dict(report))
        parameters.update(values)
        report.update(notes)
        report[f"{name}_cpu_s"] = children_cpu() - start
    return parameters, report


def levels(folder):
    """SNDR against input level on the parameters of a model run folder: the curve to folder/sndr_vs_level.txt, then
    the peak SNDR and the dynamic range."""
    parameters_path = os.path.join(folder, "model_params.txt")
    if not os.path.exists(parameters_path):
        raise blocks.RunError(f"{parameters_path} is missing: give a run folder of the model bench")
    start = children_cpu()
    binary = compile_model(folder)
    path = os.path.join(folder, LEVEL_TABLE)
    if os.path.exists(path):
        os.remove(path)
    rows = level_curve(binary, folder, parameters_path, (*LEVELS_DBFS, 20 * np.log10(AMPLITUDE)))
    write_level_curve(path, rows)
    curve = read_level_curve(path)
    peak, peak_level = peak_sndr(curve["level_dbfs"], curve["sndr_db"])
    print(f"level_cpu_s = {children_cpu() - start:.6g}")
    print(f"peak_sndr_level_dbfs = {peak_level:.2f}")
    print(f"peak_sndr_db = {peak:.3f}")
    print(f"dynamic_range_db = {dynamic_range(curve['level_dbfs'], curve['sndr_db']):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--levels", metavar="FOLDER",
                        help="only the SNDR against level, on the parameters that a run of the bench left in FOLDER")
    given = parser.parse_args()
    if given.levels:
        levels(given.levels)
        return
    folder = given.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocks.RunError("no run folder: give --folder or set SIGNOFF_DIR")
    seed = (os.environ.get("SIGNOFF_SEED") or "").strip()

    parameters, report = block_parameters(folder)
    parameters["noise_seed"] = int(seed or 1)

    # TONE RUNS
    # The gain of h is a row at the corners only, so a mismatch sample runs the tone with h alone.
    start = children_cpu()
    parameters_path = os.path.join(folder, "model_params.txt")
    write_parameters(parameters_path, parameters)
    binary = compile_model(folder)
    y1, y2, v1, v2 = run_model(binary, folder, parameters_path, "tone")
    with_h = record_sndr(y1, y2)
    if not seed:
        y1_plain, y2_plain, _, _ = run_model(binary, folder, parameters_path, "tone_no_h", extra=("+no_h",))
        without_h = record_sndr(y1_plain, y2_plain)
    report["tone_cpu_s"] = children_cpu() - start

    # SNDR AGAINST LEVEL
    # Rows at the corners only, like the gain of h.
    if not seed:
        start = children_cpu()
        sweep = level_sweep(binary, folder, parameters_path)
        write_sweep(os.path.join(folder, SWEEP_TABLE), sweep)
        report.update(worst_of_sweep(sweep))
        report["sweep_cpu_s"] = children_cpu() - start

    for name, value in {**parameters, **report}.items():
        print(f"{name} = {value:.6g}")
    print(f"v1_peak_v = {np.max(np.abs(v1)):.4f}")
    print(f"q2_peak = {np.max(np.abs(stage2_input(y1, v1, v2, parameters.get('vref', 1.0)))):.4f}")
    print(f"v2_peak_v = {np.max(np.abs(v2)):.4f}")
    if not seed:
        print(f"sndr_no_h_db = {without_h:.3f}")
        print(f"sndr_gain_db = {with_h - without_h:.3f}")
    print(f"sndr_db = {with_h:.3f}")


if __name__ == "__main__":
    blocks.run_command(main)
