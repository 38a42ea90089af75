"""The model replayed on the cycles of a transistor tone record, one cycle at a time.

meas.tone --replay calls run() after its own figures. python3 -m meas.replay --spread FOLDER runs the model's own
records of the top_tone tone from FOLDER/model_params.txt over sixteen noise seeds and prints their SNDR spread.
"""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

from . import blocks, codes, model, spectrum

FULL_SCALE = 1.0  # V, differential
READ_LEAD = 5e-9  # s, the deck reads the states this long before each clock edge
TESTBENCH = "model/replay_tb.sv"
STATE_COLUMNS = ("v1", "v2", "vin")

# Nearness to a threshold that the model's threshold searches cannot resolve
STAGE1_RESOLUTION = 2e-3  # V of v1
STAGE2_RESOLUTION = 0.004  # of q2

# The top_tone tone: 5 periods in 512 cycles, 0.5 V differential peak (-6 dBFS), after 64 settling cycles
TONE_BIN = 5
TONE_LENGTH = 512
TONE_SETTLE = model.SETTLE
TONE_AMPLITUDE = 0.5
SPREAD_NOISE = 10e-6  # V, input-referred, per sample
SPREAD_SEEDS = range(1, 17)


# TRANSISTOR STATES
def read_states(path, period, first_edge, lead=READ_LEAD):
    """v1 where quantizer 1 decides, and v1, v2 and the input where quantizer 2 decides, one value a cycle each.

    The record holds a read lead before every clock edge from the first rising edge on, alternately before a rising
    and before a falling edge, so row 2k belongs to rising edge k and row 2k + 1 to the falling edge that follows it.
    """
    table = codes.read_table(path)
    for name in ("time", *STATE_COLUMNS):
        if name not in table:
            raise codes.RecordError(f"the states {path} have no column {name} (they have {', '.join(table)})")
    time = table["time"]
    if len(time) < 4 or len(time) % 2:
        raise codes.RecordError(f"the states {path} hold {len(time)} reads, not two a cycle over two cycles at least")
    expected = first_edge - lead + np.arange(len(time)) * period / 2
    # wrdata prints nine digits, so late reads are rounded to tens of ps
    if not np.allclose(time, expected, rtol=1e-8, atol=1e-12):
        raise codes.RecordError(f"the reads of {path} are not {lead * 1e9:g} ns before each clock edge from {first_edge:g} s")
    return {
        "v1_read": table["v1"][0::2],
        "v1": table["v1"][1::2],
        "v2": table["v2"][1::2],
        "vin": table["vin"][1::2],
    }


def replay_rows(states, y1, y2, first):
    """Lines of the testbench's input for cycles first to the last one whose next states are in the record."""
    y1 = np.asarray(y1, dtype=int)
    y2 = np.asarray(y2, dtype=int)
    if len(y1) != len(y2):
        raise codes.RecordError(f"{len(y1)} stage-1 codes cannot pair with {len(y2)} stage-2 codes")
    last = min(len(y1), len(states["v1"]) - 1) - 1
    if first < 1 or last < first:
        raise codes.RecordError(f"no cycle to replay from cycle {first} in a record of {len(y1)} codes")
    rows = []
    for cycle in range(first, last + 1):
        rows.append(f"{states['vin'][cycle]:.9e} {states['v1_read'][cycle]:.9e} {states['v1'][cycle]:.9e} "
                    f"{states['v2'][cycle]:.9e} {y1[cycle]:d} {y2[cycle]:d} {y1[cycle - 1]:d} {y2[cycle - 1]:d}\n")
    return rows


# REPLAY
def run_testbench(folder, parameters_path, rows):
    """The model's answers to each row: codes, q2, margins and the next states, as a dict of arrays."""
    os.makedirs(folder, exist_ok=True)
    states_path = os.path.join(folder, "replay_states.txt")
    record = os.path.join(folder, "replay_model.txt")
    for stale in (states_path, record):
        if os.path.exists(stale):
            os.remove(stale)
    with open(states_path, "w") as handle:
        handle.writelines(rows)
    binary = model.compile_model(folder, TESTBENCH)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={parameters_path}", f"+states={states_path}",
                             f"+record={record}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "replay.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or f"replay_cycles = {len(rows)}" not in result.stdout or "ERROR" in log or "FATAL" in log:
        raise blocks.RunError(f"the replay failed: {log.strip()[-300:]}")
    return read_answers(record, len(rows))


ANSWER_COLUMNS = ("y1", "y2", "q2", "margin1", "margin2", "v1_read_next", "v1_next", "v2_next")


def read_answers(path, cycles):
    if not os.path.exists(path):
        raise blocks.RunError(f"the replay record {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise blocks.RunError(f"the replay record {path} is garbled: {error}") from error
    if data.shape != (cycles, len(ANSWER_COLUMNS)) or not np.all(np.isfinite(data)):
        raise blocks.RunError(f"the replay record {path} is not {cycles} lines of {len(ANSWER_COLUMNS)} values")
    if not np.all(np.isin(data[:, :2], (-1, 0, 1))):
        raise blocks.RunError(f"the replay record {path} holds a code that is not -1, 0 or 1")
    return {name: data[:, index] for index, name in enumerate(ANSWER_COLUMNS)}


# FIGURES
def step_error(measured, predicted, first, name):
    """RMS and worst of transistors minus model in % of full scale, and the cycle of the worst."""
    error = 100 * (np.asarray(measured, dtype=float) - np.asarray(predicted, dtype=float)) / FULL_SCALE
    if error.size == 0 or error.shape != np.shape(predicted):
        raise codes.RecordError(f"no pairs of {name} to compare")
    worst = int(np.argmax(np.abs(error)))
    return {f"replay_{name}_rms_pct": float(np.sqrt(np.mean(error ** 2))),
            f"replay_{name}_worst_pct": float(error[worst]),
            f"replay_{name}_worst_cycle": first + worst}


def disagreement(transistor, simulated, margins, resolution, name, scale):
    """Count and share in % of decisions where the model's code differs, and the largest margin among them."""
    transistor = np.asarray(transistor, dtype=int)
    simulated = np.asarray(simulated, dtype=int)
    margins = np.asarray(margins, dtype=float)
    if transistor.size == 0 or transistor.shape != simulated.shape or margins.shape != simulated.shape:
        raise codes.RecordError(f"no {name} decisions to compare")
    differ = transistor != simulated
    figures = {f"replay_{name}_disagree_count": int(np.count_nonzero(differ)),
               f"replay_{name}_disagree_pct": float(100 * np.mean(differ)),
               f"replay_{name}_near_count": int(np.count_nonzero(margins < resolution))}
    if differ.any():
        figures[f"replay_{name}_disagree_margin_{scale[0]}"] = float(np.max(margins[differ]) * scale[1])
    return figures


def inband_error_uv(errors, gain, tone_bin, length, osr):
    """In-band RMS in uV of a one-step error of v1 referred to the input, that is divided by Cs1 / Ci1 (gain).

    The first length errors are weighted by the periodic Hann window of the SNDR. As in the SNDR's noise, DC and the
    tone's bins are left out and the mean of the other bins of the band stands in for them.
    """
    errors = np.asarray(errors, dtype=float)
    band = length // (2 * osr)
    low, high = tone_bin - spectrum.TONE_HALF_WIDTH, tone_bin + spectrum.TONE_HALF_WIDTH
    bins = [k for k in range(spectrum.DC_BINS, band + 1) if not low <= k <= high]
    if len(errors) < length or gain is None or not gain > 0 or len(bins) < 4:
        raise codes.RecordError(f"{len(errors)} errors do not fill a spectrum of {length} with its band")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft(errors[:length] / gain * window)) ** 2
    return float(1e6 * np.sqrt(2 * power[bins].mean() * band / (length * np.sum(window ** 2))))


def compare(states, y1, y2, answers, first, gain=None, tone=None):
    """Every replay figure, for cycles first on, with the transistors' reads one cycle later.

    With gain (Cs1 / Ci1) and tone (its bin, the record length and the OSR of the SNDR), the in-band part of the v1
    error is given as well.
    """
    count = len(answers["y1"])
    cycles = np.arange(first, first + count)
    if cycles[-1] + 1 >= len(states["v1"]) or cycles[-1] >= len(y1):
        raise codes.RecordError("the replay holds more cycles than the record")
    y1 = np.asarray(y1)[cycles]
    y2 = np.asarray(y2)[cycles]
    figures = {"replay_cycles": count, "replay_first_cycle": first}
    figures.update(step_error(states["v1"][cycles + 1], answers["v1_next"], first, "v1"))
    figures.update(step_error(states["v1_read"][cycles + 1], answers["v1_read_next"], first, "v1_read"))
    figures.update(step_error(states["v2"][cycles + 1], answers["v2_next"], first, "v2"))
    figures.update(disagreement(y1, answers["y1"], answers["margin1"], STAGE1_RESOLUTION, "stage1", ("mv", 1e3)))
    figures.update(disagreement(y2, answers["y2"], answers["margin2"], STAGE2_RESOLUTION, "stage2", ("q2", 1.0)))
    if tone is not None:
        errors = states["v1"][cycles + 1] - answers["v1_next"]
        figures["replay_v1_inband_uv"] = inband_error_uv(errors, gain, *tone)
    return figures


def replay(folder, parameters, states, y1, y2, first, tone=None):
    """model_params.txt in folder from parameters, then the replay in folder/replay; returns its figures."""
    os.makedirs(folder, exist_ok=True)
    parameters_path = os.path.join(folder, "model_params.txt")
    model.write_parameters(parameters_path, parameters)
    answers = run_testbench(os.path.join(folder, "replay"), parameters_path, replay_rows(states, y1, y2, first))
    return compare(states, y1, y2, answers, first, parameters.get("cs1"), tone)


def run(folder, y1, y2, period, first_edge, first, tone):
    """The post script's part: block runs at this corner, model_params.txt, the replay, and its figures printed.

    The cycles before first (the tone's settling cycles, from power-up on) are left out. tone is the bin, length and
    OSR of the SNDR. replay_cpu_s counts the block runs and the replay.
    """
    states = read_states(os.path.join(folder, "states.txt"), period, first_edge)
    start = model.children_cpu()
    parameters, _ = model.block_parameters(os.path.join(folder, "blocks"), skip=("noise",))
    figures = replay(folder, parameters, states, y1, y2, first, tone)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"replay_cpu_s = {model.children_cpu() - start:.1f}")
    return figures


# MODEL'S OWN RECORDS OF THE SAME TONE
def read_parameters(path):
    """{name: value} of a model parameter file."""
    if not os.path.exists(path):
        raise blocks.RunError(f"the model parameters {path} are missing")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError(line.strip())
                parameters[words[0]] = float(words[1])
            except ValueError as error:
                raise blocks.RunError(f"line {number} of {path} is not a name and a value: {error}") from error
    if not parameters:
        raise blocks.RunError(f"the model parameters {path} are empty")
    return parameters


def tone_spread(folder, seeds=SPREAD_SEEDS, noise_rms=SPREAD_NOISE):
    """SNDR of the model's records of the top_tone tone, one a noise seed, from folder/model_params.txt."""
    parameters = read_parameters(os.path.join(folder, "model_params.txt"))
    parameters["noise_rms"] = noise_rms
    results = []
    with tempfile.TemporaryDirectory() as work:
        binary = model.compile_model(work)
        for seed in seeds:
            parameters["noise_seed"] = seed
            path = os.path.join(work, f"seed_{seed}.txt")
            model.write_parameters(path, parameters)
            y1, y2, _, _ = model.run_model(binary, work, path, f"tone_{seed}", amplitude=TONE_AMPLITUDE,
                                           length=TONE_LENGTH, tone_bin=TONE_BIN)
            results.append(model.record_sndr(y1, y2, TONE_SETTLE, TONE_LENGTH, TONE_BIN))
    return np.array(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spread", metavar="FOLDER", required=True,
                        help="a top_tone run folder that holds model_params.txt")
    given = parser.parse_args()
    sndr = tone_spread(given.spread)
    print(f"model_records = {len(sndr)}")
    print(f"model_sndr_mean_db = {np.mean(sndr):.3f}")
    print(f"model_sndr_std_db = {np.std(sndr, ddof=1):.3f}")
    print(f"model_sndr_min_db = {np.min(sndr):.3f}")
    print(f"model_sndr_max_db = {np.max(sndr):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.RunError, codes.RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
