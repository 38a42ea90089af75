import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from meas import blocks, codes, replay  # noqa: E402
import ideal_mash  # noqa: E402

PERIOD = 1 / 256e3
FIRST_EDGE = PERIOD / 4
VDD = 1.8
CASES = os.path.join(ROOT, "tests", "cases")
NOMINAL = os.path.join(CASES, "replay_nominal_params.txt")

CS1, CH, CS2X, CD1, CD2 = 0.5, 1 / 156, 2.0, 1.0, 0.5


def quantize(value, threshold):
    return 1 if value > threshold else -1 if value <= -threshold else 0


def ideal_loop(u):
    """States and codes of the model's loop with ideal OTAs: v1 read by quantizer 1 equals v1 at quantizer 2."""
    v1 = np.zeros(len(u) + 1)
    v2 = np.zeros(len(u) + 1)
    y1 = np.zeros(len(u), dtype=int)
    y2 = np.zeros(len(u), dtype=int)
    for k, sample in enumerate(u):
        y1[k] = quantize(v1[k], 0.25)
        y2[k] = quantize(4 * v1[k] - 2 * y1[k] + 2 * v2[k], 0.5)
        v1[k + 1] = v1[k] + CS1 * (sample - y1[k]) - CH * v2[k]
        v2[k + 1] = v2[k] + CS2X * v1[k] - CD1 * y1[k] - CD2 * y2[k]
    states = {"v1_read": v1.copy(), "v1": v1, "v2": v2, "vin": np.append(u, u[-1])}
    return states, y1, y2


def write_states(path, states, lead=replay.READ_LEAD, garble=None):
    count = len(states["v1"])
    with open(path, "w") as handle:
        handle.write(" time v1 v2 vin\n")
        for row in range(2 * count):
            cycle, falling = divmod(row, 2)
            time = FIRST_EDGE - lead + row * PERIOD / 2
            v1 = states["v1"][cycle] if falling else states["v1_read"][cycle]
            text = f"{time:.8e} {v1:.8e} {states['v2'][cycle]:.8e} {states['vin'][cycle]:.8e}"
            if garble == row:
                text = text.replace("e", "x", 1)
            handle.write(text + "\n")


def tone(count=200, amplitude=0.5, bin_=3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count)


def single_row(tmp_path, row, parameters="cs1 0.5\n"):
    path = tmp_path / "params.txt"
    path.write_text(parameters)
    return replay.run_testbench(str(tmp_path / "run"), str(path), [row])


# STATE RECORD
def test_states_split_into_the_reads_of_each_edge(tmp_path):
    states, _, _ = ideal_loop(tone(40))
    states["v1_read"] = states["v1"] + 0.01
    path = tmp_path / "states.txt"
    write_states(path, states)
    read = replay.read_states(str(path), PERIOD, FIRST_EDGE)
    assert np.allclose(read["v1"], states["v1"]) and np.allclose(read["v1_read"], states["v1"] + 0.01)
    assert np.allclose(read["v2"], states["v2"]) and np.allclose(read["vin"], states["vin"])


def test_states_of_a_whole_tone_record_as_wrdata_rounds_them(tmp_path):
    states, _, _ = ideal_loop(tone(600))
    path = tmp_path / "states.txt"
    write_states(path, states)
    assert len(replay.read_states(str(path), PERIOD, FIRST_EDGE)["v1"]) == 601


def test_states_read_at_another_instant_fail(tmp_path):
    states, _, _ = ideal_loop(tone(40))
    path = tmp_path / "states.txt"
    write_states(path, states, lead=0.0)
    with pytest.raises(codes.RecordError):
        replay.read_states(str(path), PERIOD, FIRST_EDGE)
    write_states(path, states)
    with pytest.raises(codes.RecordError):
        replay.read_states(str(path), PERIOD, FIRST_EDGE + PERIOD / 2)


def test_missing_garbled_short_or_incomplete_states_fail(tmp_path):
    states, _, _ = ideal_loop(tone(40))
    path = tmp_path / "states.txt"
    with pytest.raises(codes.RecordError):
        replay.read_states(str(path), PERIOD, FIRST_EDGE)
    write_states(path, states, garble=7)
    with pytest.raises(codes.RecordError):
        replay.read_states(str(path), PERIOD, FIRST_EDGE)
    write_states(path, states)
    lines = path.read_text().splitlines()
    (tmp_path / "odd.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(codes.RecordError):
        replay.read_states(str(tmp_path / "odd.txt"), PERIOD, FIRST_EDGE)
    (tmp_path / "no_vin.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(codes.RecordError):
        replay.read_states(str(tmp_path / "no_vin.txt"), PERIOD, FIRST_EDGE)


def test_rows_cover_the_cycles_whose_next_states_exist():
    states, y1, y2 = ideal_loop(tone(40))
    rows = replay.replay_rows(states, y1, y2, 10)
    assert len(rows) == 30
    words = rows[0].split()
    assert float(words[2]) == pytest.approx(states["v1"][10], abs=1e-9)
    assert [int(word) for word in words[4:]] == [y1[10], y2[10], y1[9], y2[9]]
    with pytest.raises(codes.RecordError):
        replay.replay_rows(states, y1, y2, 0)
    with pytest.raises(codes.RecordError):
        replay.replay_rows(states, y1, y2[:-1], 10)
    with pytest.raises(codes.RecordError):
        replay.replay_rows(states, y1, y2, 40)


# ONE CYCLE OF THE TESTBENCH
def test_one_cycle_gives_the_known_transfer_codes_and_margins(tmp_path):
    # v1' = 0.2 + 0.5 (0.1 - 1) - 0.3 / 156 and v2' = 0.3 + 2 0.2 - 1; q2 = 0.8 - 2 + 0.6
    answers = single_row(tmp_path, "0.1 0.2 0.2 0.3 1 0 0 0\n", open(NOMINAL).read())
    assert answers["v1_next"][0] == pytest.approx(0.2 - 0.45 - 0.3 / 156, abs=1e-7)
    assert answers["v1_read_next"][0] == pytest.approx(0.2 - 0.45 - 0.3 / 156, abs=1e-7)
    assert answers["v2_next"][0] == pytest.approx(-0.3, abs=1e-7)
    assert answers["q2"][0] == pytest.approx(-0.6, abs=1e-9)
    assert (answers["y1"][0], answers["y2"][0]) == (0, -1)
    assert answers["margin1"][0] == pytest.approx(0.05, abs=1e-9)
    assert answers["margin2"][0] == pytest.approx(0.1, abs=1e-9)


def test_ota1_slews_from_the_transistors_v1(tmp_path):
    # 0.1 V/us: 0.1953125 V by quantizer 1's read, 0.390625 V by the next decision of quantizer 2
    answers = single_row(tmp_path, "0.1 0.2 0.2 0.0 1 0 0 0\n", open(NOMINAL).read() + "ota1_slew 1e5\n")
    assert answers["v1_read_next"][0] == pytest.approx(0.2 - 0.1953125, abs=1e-7)
    assert answers["v1_next"][0] == pytest.approx(0.2 - 0.390625, abs=1e-7)


def test_last_code_sets_the_threshold_of_each_comparator(tmp_path):
    parameters = open(NOMINAL).read() + "q1_up_fall 0.2\n"
    assert single_row(tmp_path, "0 0.22 0.05 0.1 1 0 1 0\n", parameters)["y1"][0] == 1
    assert single_row(tmp_path, "0 0.22 0.05 0.1 1 0 0 0\n", parameters)["y1"][0] == 0


def test_stage2_uses_the_threshold_set_of_the_transistors_y1(tmp_path):
    parameters = open(NOMINAL).read() + "q2_up_rise_plus 0.3\n"
    # q2 = 0.4 with y1 = +1 (v1 0.5, v2 0.2) and with y1 = 0 (v1 0.05, v2 0.1)
    assert single_row(tmp_path, "0 0.5 0.5 0.2 1 0 1 0\n", parameters)["y2"][0] == 1
    assert single_row(tmp_path, "0 0.05 0.05 0.1 0 0 0 0\n", parameters)["y2"][0] == 0


@pytest.mark.parametrize("row", ["0.1 0.2 0.2 x 1 0 0 0\n", "0.1 0.2 0.2 0.3 1 0 0\n", "0.1 0.2 0.2 0.3 2 0 0 0\n"])
def test_garbled_rows_stop_the_testbench(tmp_path, row):
    with pytest.raises(blocks.RunError):
        single_row(tmp_path, row)


def test_missing_parameters_stop_the_testbench(tmp_path):
    with pytest.raises(blocks.RunError):
        replay.run_testbench(str(tmp_path / "run"), str(tmp_path / "none.txt"), ["0.1 0.2 0.2 0.3 1 0 0 0\n"])


def test_short_or_garbled_answers_fail(tmp_path):
    path = tmp_path / "answers.txt"
    path.write_text("1 0 0.1 0.01 0.02 0.3 0.3 0.1\n")
    assert replay.read_answers(str(path), 1)["v2_next"][0] == pytest.approx(0.1)
    with pytest.raises(blocks.RunError):
        replay.read_answers(str(path), 2)
    path.write_text("1 0 0.1 0.01 0.02 0.3 nan 0.1\n")
    with pytest.raises(blocks.RunError):
        replay.read_answers(str(path), 1)
    path.write_text("3 0 0.1 0.01 0.02 0.3 0.3 0.1\n")
    with pytest.raises(blocks.RunError):
        replay.read_answers(str(path), 1)
    with pytest.raises(blocks.RunError):
        replay.read_answers(str(tmp_path / "none.txt"), 1)


# FIGURES
def test_ideal_loop_replays_without_error_or_disagreement(tmp_path):
    states, y1, y2 = ideal_loop(tone())
    figures = replay.replay(str(tmp_path), replay.read_parameters(NOMINAL), states, y1, y2, 20, (3, 128, 4))
    assert figures["replay_cycles"] == 180
    assert figures["replay_v1_inband_uv"] < 0.1
    for name in ("v1", "v1_read", "v2"):
        assert figures[f"replay_{name}_rms_pct"] < 1e-4
    assert figures["replay_stage1_disagree_count"] == 0 and figures["replay_stage2_disagree_count"] == 0
    assert (tmp_path / "model_params.txt").exists()


def test_one_displaced_state_gives_the_known_errors(tmp_path):
    states, y1, y2 = ideal_loop(tone())
    # 5 mV more v1 at the falling edge of cycle 101: cycle 100 ends 0.5 % high, cycle 101 starts high and ends
    # 0.5 % low in v1, and Cs2x carries twice the step into v2.
    states["v1"] = states["v1"].copy()
    states["v1"][101] += 0.005
    figures = replay.replay(str(tmp_path), replay.read_parameters(NOMINAL), states, y1, y2, 20)
    assert figures["replay_v1_rms_pct"] == pytest.approx(np.sqrt(2 * 0.5 ** 2 / 180), rel=1e-3)
    assert figures["replay_v2_rms_pct"] == pytest.approx(np.sqrt(1.0 ** 2 / 180), rel=1e-3)
    assert figures["replay_v2_worst_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["replay_v2_worst_cycle"] == 101
    assert figures["replay_v1_read_rms_pct"] == pytest.approx(np.sqrt(0.5 ** 2 / 180), rel=1e-3)
    assert figures["replay_v1_read_worst_pct"] == pytest.approx(-0.5, rel=1e-3)


def test_a_flipped_code_counts_as_a_disagreement(tmp_path):
    states, y1, y2 = ideal_loop(tone())
    y1 = y1.copy()
    y1[150] = 0 if y1[150] else 1
    figures = replay.replay(str(tmp_path), replay.read_parameters(NOMINAL), states, y1, y2, 20)
    assert figures["replay_stage1_disagree_count"] >= 1
    assert figures["replay_stage1_disagree_pct"] == pytest.approx(100 * figures["replay_stage1_disagree_count"] / 180)


@pytest.mark.parametrize("errors, worst, cycle", [([0.002, -0.005, 0.0], -0.5, 11), ([-0.005, 0.002, 0.0], -0.5, 10)])
def test_worst_step_error_in_either_order(errors, worst, cycle):
    figures = replay.step_error(np.array(errors), np.zeros(3), 10, "v1")
    assert figures["replay_v1_worst_pct"] == pytest.approx(worst)
    assert figures["replay_v1_worst_cycle"] == cycle
    assert figures["replay_v1_rms_pct"] == pytest.approx(100 * np.sqrt((0.002 ** 2 + 0.005 ** 2) / 3))


def test_disagreements_count_share_and_margin():
    figures = replay.disagreement([1, 0, -1, 0, 1, 1, 0, 0], [1, 1, -1, 0, 1, 0, 0, 0],
                                  [0.01, 0.003, 0.2, 0.001, 0.3, 0.0005, 0.1, 0.1], 0.002, "stage1", ("mv", 1e3))
    assert figures["replay_stage1_disagree_count"] == 2
    assert figures["replay_stage1_disagree_pct"] == pytest.approx(25.0)
    assert figures["replay_stage1_near_count"] == 2
    assert figures["replay_stage1_disagree_margin_mv"] == pytest.approx(3.0)
    with pytest.raises(codes.RecordError):
        replay.disagreement([], [], [], 0.002, "stage1", ("mv", 1e3))


def test_inband_error_of_a_known_sine():
    # 1 mV at bin 10, over Cs1 / Ci1 = 0.5: 2 mV peak in band, whose 12 noise bins stand for all 16
    errors = 1e-3 * np.sin(2 * np.pi * 10 * np.arange(520) / 512)
    expected = 2e-3 / np.sqrt(2) * np.sqrt(16 / 12) * 1e6
    assert replay.inband_error_uv(errors, 0.5, 5, 512, 16) == pytest.approx(expected, rel=1e-6)
    # out of band, or in the tone's own bins, it counts nothing
    assert replay.inband_error_uv(1e-3 * np.sin(2 * np.pi * 100 * np.arange(512) / 512), 0.5, 5, 512, 16) < 1e-3
    assert replay.inband_error_uv(1e-3 * np.sin(2 * np.pi * 5 * np.arange(512) / 512), 0.5, 5, 512, 16) < 1e-3


def test_inband_error_of_white_noise_is_its_share_of_the_band():
    errors = np.random.default_rng(3).normal(0, 1e-3, 512 * 64)
    reads = [replay.inband_error_uv(errors[start:], 0.5, 5, 512, 16) for start in range(0, 512 * 63, 512)]
    assert np.sqrt(np.mean(np.square(reads))) == pytest.approx(2e-3 / 4 * 1e6, rel=0.05)


def test_inband_error_needs_a_whole_record():
    with pytest.raises(codes.RecordError):
        replay.inband_error_uv(np.zeros(500), 0.5, 5, 512, 16)
    with pytest.raises(codes.RecordError):
        replay.inband_error_uv(np.zeros(512), 0.0, 5, 512, 16)
    with pytest.raises(codes.RecordError):
        replay.inband_error_uv(np.zeros(512), None, 5, 512, 16)


# POST SCRIPT
def test_tone_script_with_replay_fails_without_states(tmp_path):
    u = 0.5 * np.sin(2 * np.pi * 5 * np.arange(64 + 513) / 512)
    y1, y2, _ = ideal_mash.simulate(u)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 577\n")
    command = [sys.executable, "-m", "meas.tone", "--record", str(path), "--first-edge", str(FIRST_EDGE), "--vdd", str(VDD),
               "--settle", "63", "--bin", "5", "--replay"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" in result.stdout and "replay_" not in result.stdout
    assert "states" in result.stderr


def test_tone_script_fails_when_its_deck_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = nothing_here + 1\n.endc\n.end\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8")
    (tmp_path / "codes.txt").write_text("left from an earlier run\n")
    command = [sys.executable, "-m", "meas.tone", "--deck", str(deck), "--first-edge", str(FIRST_EDGE), "--settle", "63",
               "--bin", "5"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert not (tmp_path / "codes.txt").exists()


# MODEL'S OWN RECORDS
def test_spread_of_the_model_records(tmp_path):
    (tmp_path / "model_params.txt").write_text(open(NOMINAL).read())
    sndr = replay.tone_spread(str(tmp_path), seeds=range(1, 5))
    assert len(sndr) == 4 and len(set(np.round(sndr, 6))) == 4
    # The difference equations give 58.1 dB for this tone and 51.6 dB at half its amplitude.
    assert 55 < np.mean(sndr) < 61


def test_spread_fails_on_missing_or_garbled_parameters(tmp_path):
    with pytest.raises(blocks.RunError):
        replay.tone_spread(str(tmp_path), seeds=[1])
    (tmp_path / "model_params.txt").write_text("cs1 0.5\nch\n")
    with pytest.raises(blocks.RunError):
        replay.tone_spread(str(tmp_path), seeds=[1])
    (tmp_path / "model_params.txt").write_text("cs_one 0.5\n")
    with pytest.raises(blocks.RunError):
        replay.tone_spread(str(tmp_path), seeds=[1])
