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


def record(inputs, upper, lower, stage=STAGE1, swap=False, levels=None):
    """Table of an ideal quantizer that decides on inputs[k] at decision k and holds the code up to the next one.

    levels, where given, are the codes of the decisions in place of those of the two thresholds.
    """
    if levels is None:
        levels = [int(value > upper) - int(value < lower) for value in inputs]
    step = PERIOD / codes.READS
    first = int(round(stage.decision / step))
    size = first + codes.READS * len(inputs) + 1
    time = np.arange(size) * step
    level = np.zeros(size, dtype=int)
    swept = np.full(size, inputs[0], dtype=float)
    for k, value in enumerate(inputs):
        start = first + codes.READS * k
        level[start + 1:start + codes.READS + 1] = levels[k]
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
    assert found["reversals"] == 0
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


def remembered(inputs, up_rise, up_fall, down_fall, down_rise):
    """Codes of comparators that step up at their rise thresholds and back at their fall thresholds."""
    high = low = False
    levels = []
    for value in inputs:
        high = value > (up_fall if high else up_rise)
        low = not value > (down_rise if low else down_fall)
        levels.append(int(high) - int(low))
    return levels


SLOW = ramp(-0.6, -0.27, -0.23, 0.23, 0.27, 0.6, 0.27, 0.23, -0.23, -0.27, -0.6, step=0.002)


def test_threshold_that_moves_against_the_last_decision_reads_at_the_first_step():
    # each threshold 5 mV beyond the other one of its comparator, so a 2 mV ramp steps back after each crossing
    levels = remembered(SLOW, 0.2511, 0.2561, -0.2489, -0.2539)
    found = figures(record(SLOW, 0, 0, levels=levels))
    assert found["reversals"] == 4
    assert found["threshold_up_rise_v"] == pytest.approx(0.2511, abs=0.0011)
    assert found["threshold_up_fall_v"] == pytest.approx(0.2561, abs=0.0011)
    assert found["threshold_down_fall_v"] == pytest.approx(-0.2489, abs=0.0011)
    assert found["threshold_down_rise_v"] == pytest.approx(-0.2539, abs=0.0011)
    assert found["threshold_error_mv"] == pytest.approx(6.1, abs=1.1)


def test_step_back_that_is_not_undone_soon_is_refused():
    levels = remembered(SLOW, 0.2511, 0.2511, -0.2489, -0.2489)
    first = levels.index(1)
    levels[first + 1:first + 1 + quantizer.REVERSAL_SPAN + 1] = [0] * (quantizer.REVERSAL_SPAN + 1)
    with pytest.raises(codes.RecordError, match="not undone"):
        figures(record(SLOW, 0, 0, levels=levels))


def test_step_back_long_after_a_crossing_is_refused():
    levels = remembered(SLOW, 0.2511, 0.2511, -0.2489, -0.2489)
    first = levels.index(1)
    later = first + quantizer.REVERSAL_SPAN + 2
    levels[later] = 0
    with pytest.raises(codes.RecordError, match="against its input"):
        figures(record(SLOW, 0, 0, levels=levels))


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


def search_inputs(upper, lower, step=0.002, near=0.29):
    """Inputs of a search like the decks': a ramp up and back over the upper threshold, then over the lower one.

    Each ramp back starts 3.5 steps beyond the first past input, as in the decks.
    """
    up = np.arange(near, upper + step, step)
    down = np.arange(up[-1] + 3.5 * step, upper - step, -step)
    low = np.arange(-near, lower - step, -step)
    back = np.arange(low[-1] - 3.5 * step, lower + step, step)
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


def test_search_reads_the_two_ways_half_a_step_apart():
    steps, cycles = search_inputs(0.3011, -0.2953)
    table, _ = searched(steps, 0.3011, -0.2953)
    found = quantizer.search_thresholds(table, STAGE1, PERIOD, VDD, cycles, 0.002)
    assert abs(found["up_fall"] - found["up_rise"]) == pytest.approx(0.001)
    assert abs(found["down_rise"] - found["down_fall"]) == pytest.approx(0.001)


# THRESHOLD ERROR
def test_threshold_error_is_the_worst_with_its_sign():
    thresholds = {"up_rise": 0.62, "up_fall": 0.58, "down_fall": -0.39, "down_rise": -0.45}
    assert quantizer.threshold_error(thresholds, 0.5) == pytest.approx(0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_error_picks_the_worst_in_either_order(order):
    thresholds = dict(list({"up_rise_zero": 0.55, "down_fall_plus": -0.33, "up_fall_minus": 0.36}.items())[::order])
    assert quantizer.threshold_error(thresholds, 0.5) == pytest.approx(0.17)


@pytest.mark.parametrize("thresholds", [{}, {"up_rise": float("nan")}, {"middle_rise": 0.5}])
def test_threshold_error_refuses_missing_or_garbled_thresholds(thresholds):
    with pytest.raises(codes.RecordError):
        quantizer.threshold_error(thresholds, 0.5)


# MODEL BENCH
# upper and lower threshold of the ideal quantizer 2 at each y1
SETS = {-1: (0.3731, -0.6553), 0: (0.5669, -0.5611), 1: (0.6713, -0.3649)}


def fake_search(calls):
    """A stand-in for the deck run: writes the record of an ideal quantizer 2 searched at y1 = -1, 0 and +1 in turn."""
    def run_deck(deck, folder, params=None, extra_control=(), needs=()):
        calls.append(dict(params))
        inputs, levels, found, offset = [0.0, 0.0], [0, 0], {}, 2
        for suffix, code in (("minus", -1), ("zero", 0), ("plus", 1)):
            upper, lower = SETS[code]
            steps, cycles = search_inputs(upper, lower, step=0.004, near=0.3)
            inputs.extend(steps)
            levels.extend(int(value > upper) - int(value < lower) for value in steps)
            # search_inputs counts its two lead decisions, which the record holds once
            found.update({f"cycle_{name}_{suffix}": float(cycle + offset - 2) for name, cycle in cycles.items()})
            offset += len(steps)
        table = record(np.array(inputs), 0, 0, STAGE2, levels=levels)
        os.makedirs(folder, exist_ok=True)
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        np.savetxt(os.path.join(folder, "search.txt"), rows, header=" ".join(names), comments="")
        return {**found, "ramp_step": 0.004, "search_cycles": float(offset)}
    return run_deck


def test_model_bench_reads_one_set_for_each_y1(tmp_path, monkeypatch):
    from meas import blocks, model

    calls = []
    monkeypatch.setattr(blocks, "run_deck", fake_search(calls))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    parameters, report = model.quantizer(2, str(tmp_path), 0.8741)
    assert calls == [{"v1_cm": 0.8741}]
    for suffix, code in (("minus", -1), ("zero", 0), ("plus", 1)):
        upper, lower = SETS[code]
        for edge in ("rise", "fall"):
            assert parameters[f"q2_up_{edge}_{suffix}"] == pytest.approx(upper, abs=0.002)
            assert parameters[f"q2_down_{edge}_{suffix}"] == pytest.approx(lower, abs=0.002)
    assert len(parameters) == 12
    assert report["quantizer2_threshold_error"] == pytest.approx(0.171, abs=0.002)


def test_model_bench_refuses_a_search_without_the_common_mode(tmp_path, monkeypatch):
    from meas import blocks, model

    calls = []
    monkeypatch.setattr(blocks, "run_deck", fake_search(calls))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for stage in (1, 2):
        with pytest.raises(blocks.RunError, match="common mode"):
            model.quantizer(stage, str(tmp_path), None)
    assert not calls


def test_model_bench_refuses_a_search_record_that_is_missing(tmp_path, monkeypatch):
    from meas import blocks, model

    def run_deck(deck, folder, params=None, extra_control=(), needs=()):
        found = {name: 10.0 for name in needs}
        return {**found, "ramp_step": 0.004, "search_cycles": 40.0}

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(blocks.RunError, match="search"):
        model.quantizer(2, str(tmp_path), 0.874)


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
    assert not [line for line in lines if line.startswith(".") and not line.lower().startswith(".param")]
    sources = [line.split()[1:3] for line in lines if line[0] in "vViI"]
    assert not [nodes for nodes in sources if set(nodes) & {"srcp", "srcm"} and "0" in nodes]


def parameters(lines):
    """Names of the .param lines among lines, in order."""
    names = []
    for line in lines:
        if line.lower().startswith(".param"):
            names += [word.split("=")[0] for word in line.split()[1:] if "=" in word]
    return names


@pytest.mark.parametrize("stage", [1, 2])
def test_search_deck_sets_every_parameter_of_the_fixture_after_including_it(stage):
    # ngspice keeps the last definition of a parameter, so the model bench's values must come after the fixture's
    lines = deck_lines(f"benches/quantizer{stage}_search.sp")
    after = lines[lines.index(f".include quantizer{stage}_fixture.inc") + 1:]
    fixture = parameters(deck_lines(f"benches/quantizer{stage}_fixture.inc"))
    assert fixture
    assert set(fixture) <= set(parameters(after))


@pytest.mark.parametrize("stage", [1, 2])
def test_search_ramps_back_half_a_step_off_the_first_ramp(stage):
    values = {}
    for line in deck_lines(f"benches/quantizer{stage}_search.sp"):
        if line.lower().startswith(".param"):
            name, _, value = line.split()[1].partition("=")
            values[name] = value
    turns = float(values["back"]) / float(values["step"])
    assert turns - np.floor(turns) == pytest.approx(0.5)


@pytest.mark.parametrize("stage", [1, 2])
def test_search_deck_integrates_as_the_block_deck(stage):
    def settings(path):
        with open(os.path.join(ROOT, path)) as handle:
            return [line.strip() for line in handle if line.startswith((".include steps.inc", ".csparam comb_probe", ".tran"))]

    assert settings(f"benches/quantizer{stage}_search.sp") == settings(f"benches/quantizer{stage}_block.sp")
