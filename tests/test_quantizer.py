import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import codes, quantizer  # noqa: E402

PERIOD = quantizer.PERIOD
VDD = 1.8
STAGE1 = quantizer.STAGES[1]
STAGE2 = quantizer.STAGES[2]


def ramp(*corners, step):
    """Input at each decision, moving by step between the corners."""
    values = [corners[0]]
    for start, end in zip(corners[:-1], corners[1:]):
        count = int(round(abs(end - start) / step))
        values.extend(np.linspace(start, end, count + 1)[1:])
    return np.array(values)


def record(inputs, upper, lower, stage=STAGE1, swap=False):
    """Table of an ideal quantizer that decides on inputs[k] at decision k and holds the code up to the next one."""
    step = PERIOD / codes.READS
    first = int(round(stage.decision / step))
    size = first + codes.READS * len(inputs) + 1
    time = np.arange(size) * step
    level = np.zeros(size, dtype=int)
    swept = np.full(size, inputs[0], dtype=float)
    for k, value in enumerate(inputs):
        start = first + codes.READS * k
        level[start + 1:start + codes.READS + 1] = int(value > upper) - int(value < lower)
        swept[start:start + codes.READS + 1] = value
    positive = np.where(level > 0, VDD, 0.0)
    negative = np.where(level < 0, VDD, 0.0)
    if swap:
        positive, negative = negative, positive
    names = stage.outputs
    return {"time": time, f"v({names[0]})": positive, f"v({names[1]})": negative, stage.column: swept}


def figures(table, stage=STAGE1):
    return dict(quantizer.measure(table, stage, PERIOD, VDD))


UP_AND_DOWN = ramp(-0.6, -0.27, -0.23, 0.23, 0.27, 0.6, 0.27, 0.23, -0.23, -0.27, -0.6, step=0.001)


# THRESHOLDS
def test_known_thresholds_read_back():
    found = figures(record(UP_AND_DOWN, 0.2537, -0.2461))
    assert found["code_faults"] == 0
    assert abs(found["threshold_up_v"] - 0.2537) < 0.0006
    assert abs(found["threshold_down_v"] + 0.2461) < 0.0006
    assert abs(found["threshold_error_mv"] - 3.9) < 0.6


@pytest.mark.parametrize("upper, lower", [(0.253, -0.254), (0.246, -0.247)])
def test_worst_error_is_picked_in_either_order(upper, lower):
    assert abs(figures(record(UP_AND_DOWN, upper, lower))["threshold_error_mv"] + 4.0) < 0.6


def test_stage_two_reads_in_steps_of_q2():
    sweep = ramp(-1.8, -0.54, -0.46, 0.46, 0.54, 1.8, 0.54, 0.46, -0.46, -0.54, -1.8, step=0.004)
    found = figures(record(sweep, 0.521, -0.489, stage=STAGE2), STAGE2)
    assert abs(found["threshold_up"] - 0.521) < 0.0025
    assert abs(found["threshold_down"] + 0.489) < 0.0025
    assert abs(found["threshold_error"] - 0.021) < 0.0025


def test_swapped_outputs_are_refused():
    with pytest.raises(codes.RecordError):
        figures(record(UP_AND_DOWN, 0.2537, -0.2461, swap=True))


def test_threshold_crossed_twice_one_way_is_refused():
    sweep = ramp(-0.6, 0.6, -0.6, 0.6, step=0.01)
    with pytest.raises(codes.RecordError, match="crossed"):
        figures(record(sweep, 0.25, -0.25))


def test_threshold_never_crossed_is_refused():
    sweep = ramp(-0.2, 0.2, -0.2, step=0.01)
    with pytest.raises(codes.RecordError, match="never crossed"):
        figures(record(sweep, 0.25, -0.25))


def test_code_that_does_not_step_back_is_refused():
    table = record(UP_AND_DOWN, 0.25, -0.25)
    stuck = record(UP_AND_DOWN, -1.0, -1.0)
    turn = int(round(STAGE1.decision / (PERIOD / codes.READS))) + codes.READS * int(np.argmax(UP_AND_DOWN)) + 1
    for name in ("v(y1p)", "v(y1m)"):
        table[name][turn:] = stuck[name][turn:]
    with pytest.raises(codes.RecordError, match="does not step"):
        figures(table)


# CODE FAULTS
def read_index(cycle, read):
    return int(round(STAGE1.decision / (PERIOD / codes.READS))) + codes.READS * cycle + read


def test_both_high_read_is_a_fault_and_gives_no_threshold():
    table = record(UP_AND_DOWN, 0.25, -0.25)
    table["v(y1p)"][read_index(40, 5)] = VDD
    table["v(y1m)"][read_index(40, 5)] = VDD
    found = quantizer.measure(table, STAGE1, PERIOD, VDD)
    assert next(found) == ("code_faults", 1)
    with pytest.raises(codes.RecordError):
        next(found)


def test_code_changing_between_decisions_is_a_fault():
    table = record(UP_AND_DOWN, 0.25, -0.25)
    table["v(y1m)"][read_index(3, 7)] = 0.0
    table["v(y1m)"][read_index(len(UP_AND_DOWN) - 2, 2)] = 0.0
    found = quantizer.measure(table, STAGE1, PERIOD, VDD)
    assert next(found) == ("code_faults", 2)


# KICK
def strobed(jumps, lead=50e-9):
    """Strobe pulses of 10 ns, and a node that jumps by each value 2 ns after each release and settles back."""
    time = np.arange(0, (len(jumps) + 1) * PERIOD, 0.25e-9)
    strobe = np.zeros_like(time)
    node = np.full_like(time, 0.9)
    for k, jump in enumerate(jumps):
        release = lead + k * PERIOD
        strobe[(time > release - 10e-9) & (time <= release)] = VDD
        node[(time > release + 2e-9) & (time < release + 20e-9)] += jump
    return {"time": time, "v(xdut.clk)": strobe, "v(xdut.sl_p)": node}


@pytest.mark.parametrize("jumps", [[0.7, 0.3], [0.3, 0.7]])
def test_largest_kick_is_found_in_either_order(jumps):
    assert quantizer.kick(strobed(jumps), "clk", ["sl_p"], VDD) == pytest.approx(0.7)


def test_kick_keeps_its_sign():
    assert quantizer.kick(strobed([0.2, -0.5]), "clk", ["sl_p"], VDD) == pytest.approx(-0.5)


def test_record_without_strobe_release_is_refused():
    table = strobed([0.7])
    table["v(xdut.clk)"][:] = 0.0
    with pytest.raises(codes.RecordError):
        quantizer.kick(table, "clk", ["sl_p"], VDD)


# COMMAND LINE
def run(folder):
    return subprocess.run([sys.executable, "-m", "meas.quantizer", "--stage", "1", "--folder", str(folder), "--vdd", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_record_fails_with_no_figure(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "codes.txt" in result.stderr


def test_garbled_record_fails_with_no_figure(tmp_path):
    (tmp_path / "codes.txt").write_text("time v(y1p) v(y1m) v1\n0 0 0\n")
    (tmp_path / "nodes.txt").write_text("time v(xdut.clk)\n0 x\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# SEARCH RECORDS
def searched(steps, upper, lower, stage=STAGE1):
    """Record of an ideal quantizer under a search: after two lead decisions at 0, the inputs of steps, in order."""
    inputs = np.concatenate([[0.0, 0.0], steps])
    return record(inputs, upper, lower, stage), inputs


def search_inputs(upper, lower, step=0.002):
    """Inputs of a search like the decks': a ramp up and back over the upper threshold, then over the lower one."""
    up = np.arange(0.29, upper + step, step)
    down = np.arange(up[-1] + 3 * step, upper - step, -step)
    low = np.arange(-0.29, lower - step, -step)
    back = np.arange(low[-1] - 3 * step, lower + step, step)
    parts = [np.array([0.3, 0.15]), up, down, np.array([-0.3, -0.15]), low, back]
    cycles, count = {}, 2
    for name, part in zip(("up_rise", "up_fall", "down_fall", "down_rise"), (up, down, low, back)):
        count += len(part) + 2 if name in ("up_rise", "down_fall") else len(part)
        cycles[name] = count - 1
    return np.concatenate(parts), cycles


def test_search_reads_each_crossing_at_its_ramp_step():
    steps, cycles = search_inputs(0.3011, -0.2953)
    table, _ = searched(steps, 0.3011, -0.2953)
    found = quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, cycles, 0.002)
    assert found["up_rise"] == pytest.approx(0.3011, abs=0.001)
    assert found["up_fall"] == pytest.approx(0.3011, abs=0.001)
    assert found["down_fall"] == pytest.approx(-0.2953, abs=0.001)
    assert found["down_rise"] == pytest.approx(-0.2953, abs=0.001)


def test_search_refuses_a_crossing_that_the_record_does_not_show():
    steps, cycles = search_inputs(0.3011, -0.2953)
    table, _ = searched(steps, 0.3011, -0.2953)
    for moved in (-1, 1):
        wrong = dict(cycles, up_fall=cycles["up_fall"] + moved)
        with pytest.raises(codes.RecordError, match="up_fall"):
            quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, wrong, 0.002)
    with pytest.raises(codes.RecordError, match="outside"):
        quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, dict(cycles, down_rise=-1), 0.002)


def test_search_refuses_a_crossing_after_a_jump():
    steps, cycles = search_inputs(0.3011, -0.2953)
    table, _ = searched(steps, 0.3011, -0.2953)
    with pytest.raises(codes.RecordError, match="ramp step"):
        quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, cycles, 0.004)


def test_search_with_a_code_fault_gives_no_threshold():
    steps, cycles = search_inputs(0.3011, -0.2953)
    table, _ = searched(steps, 0.3011, -0.2953)
    table["v(y1p)"][read_index(5, 3)] = VDD
    table["v(y1m)"][read_index(5, 3)] = VDD
    with pytest.raises(codes.RecordError, match="both-high"):
        quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, cycles, 0.002)


def test_on_grid_resamples_like_linearize():
    time = np.array([0.0, 0.3e-6, 1.0e-6, 1.1e-6])
    table = {"time": time, "v(y1p)": np.array([0.0, 0.6, 2.0, 2.0])}
    grid = quantizer.on_grid(table, 0.5e-6)
    assert list(grid["time"]) == pytest.approx([0.0, 0.5e-6, 1.0e-6])
    assert list(grid["v(y1p)"]) == pytest.approx([0.0, 1.0, 2.0])
    with pytest.raises(codes.RecordError):
        quantizer.on_grid({"time": np.array([0.0, 1e-6, 1e-6]), "v(y1p)": np.zeros(3)}, 0.5e-6)


# SEARCH DECKS
def deck_lines(path):
    """Lines of a deck or an include file outside its control block, without title, comments and continuations."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    if path.endswith(".sp"):
        lines = lines[1:]
    kept, control = [], False
    for line in lines:
        word = line.split()[0].lower() if line.strip() else ""
        control = word == ".control" or control and word != ".endc"
        if word and not control and word != ".endc" and not word.startswith(("*", "+")):
            kept.append(line)
    return kept


@pytest.mark.parametrize("kind", ["block", "search"])
@pytest.mark.parametrize("stage", [1, 2])
def test_deck_takes_its_circuit_from_the_fixture(stage, kind):
    lines = deck_lines(f"benches/quantizer{stage}_{kind}.sp")
    assert lines.count(f".include quantizer{stage}_fixture.inc") == 1
    assert sorted(line.split()[0] for line in lines if not line.startswith(".")) == ["vim", "vip"]


@pytest.mark.parametrize("stage", [1, 2])
def test_fixture_is_the_circuit_without_the_input(stage):
    lines = deck_lines(f"benches/quantizer{stage}_fixture.inc")
    assert not [line for line in lines if line.startswith(".")]
    assert not [line for line in lines if line[0] in "vViI" and set(line.split()[1:3]) & {"srcp", "srcm"}]


@pytest.mark.parametrize("stage", [1, 2])
def test_search_deck_integrates_as_the_block_deck(stage):
    def settings(path):
        with open(os.path.join(ROOT, path)) as handle:
            return [line.strip() for line in handle if line.startswith((".include steps.inc", ".csparam comb_probe", ".tran"))]

    assert settings(f"benches/quantizer{stage}_search.sp") == settings(f"benches/quantizer{stage}_block.sp")
