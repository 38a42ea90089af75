import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import agreement, blocks  # noqa: E402

PERIOD = 1 / 256e3
FIRST_READ = 51.7478125e-6


def write_pattern(path, codes, comment="# test codes"):
    with open(path, "w") as handle:
        handle.write(comment + "\n")
        handle.write("".join(f"{code}\n" for code in codes))


def write_transistor_record(path, v1, phase1_codes, phase2_codes, step=PERIOD / 2):
    """A record as the deck writes it: start line, then end of phase 1 and end of phase 2 of each cycle."""
    rows = [(v1[0], 0)]
    for cycle in range(len(phase1_codes)):
        rows.append((v1[cycle], phase1_codes[cycle]))
        rows.append((v1[cycle + 1], phase2_codes[cycle]))
    with open(path, "w") as handle:
        handle.write(" time              v1                code             \n")
        for index, (value, code) in enumerate(rows):
            handle.write(f" {FIRST_READ + index * step:.10e}  {value:.10e}  {float(code):.10e} \n")


# PATTERN
def test_pattern_file_is_the_ideal_loop():
    codes, _ = agreement.ideal_pattern()
    assert agreement.read_pattern(agreement.PATTERN) == codes


def test_pattern_keeps_v1_inside_the_gain_window():
    codes, trace = agreement.ideal_pattern()
    assert len(codes) == 64
    assert max(abs(value) for value in trace) <= 0.7
    assert min(trace) < -0.5 and max(trace) > 0.5
    assert set(codes) == {-1, 0, 1}


def test_ideal_loop_without_excursions_averages_to_the_input():
    codes, trace = agreement.ideal_pattern(excursions={})
    assert codes[:6] == [0, 0, 0, 0, 0, 1]
    assert sum(codes) / len(codes) == pytest.approx(0.1, abs=0.02)
    assert max(trace) <= 0.3 and min(trace) >= -0.15


def test_pattern_reading(tmp_path):
    path = tmp_path / "pattern.txt"
    write_pattern(path, [1, 0, -1] * 21 + [0])
    assert agreement.read_pattern(str(path)) == [1, 0, -1] * 21 + [0]


@pytest.mark.parametrize("codes, comment", [
    ([0] * 63, "# short"),
    ([0] * 65, "# long"),
    ([0] * 63 + [2], "# not a code"),
    ([0] * 63 + ["x"], "# garbled"),
    ([0] * 64, "0"),
])
def test_bad_pattern_raises(tmp_path, codes, comment):
    path = tmp_path / "pattern.txt"
    write_pattern(path, codes, comment)
    with pytest.raises(blocks.RunError):
        agreement.read_pattern(str(path))


def test_missing_pattern_raises(tmp_path):
    with pytest.raises(blocks.RunError):
        agreement.read_pattern(str(tmp_path / "none.txt"))


def applied_codes(lines, cycles=64):
    """Code of each cycle from the PWL lines of vy1p and vy1m."""
    text = "\n".join(lines)
    levels = {}
    for name in ("vy1p", "vy1m"):
        match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)\s*$", text, re.MULTILINE | re.DOTALL)
        assert match, f"no PWL source {name}"
        points = " ".join(re.sub(r"\n\+", " ", match.group(1)).split())
        steps = re.findall(r"\{tc\+(\d+)\*period\+2e-09\} (\{vdd\}|0)", points)
        level, per_cycle, start = 0, [], 0
        for cycle, value in ((int(cycle), 1 if value == "{vdd}" else 0) for cycle, value in steps):
            per_cycle += [level] * (cycle - start)
            level, start = value, cycle
        per_cycle += [level] * (cycles - start)
        levels[name] = np.array(per_cycle)
    return list(levels["vy1p"] - levels["vy1m"])


@pytest.mark.parametrize("path", [agreement.PATTERN, agreement.FULL_STEP_PATTERN])
def test_sources_apply_each_pattern(path):
    codes = agreement.read_pattern(path)
    assert applied_codes(agreement.dac_sources(codes)) == codes


def test_deck_takes_its_dac_sources_from_the_bench():
    with open(agreement.DECK) as handle:
        text = handle.read()
    assert not re.search(r"^vy1[pm] ", text, re.MULTILINE)


def test_full_step_pattern_swings_v1_by_a_full_step_every_cycle():
    codes = agreement.read_pattern(agreement.FULL_STEP_PATTERN)
    assert codes == agreement.full_step_pattern()
    assert set(codes) == {-1, 1}
    trace = np.cumsum(-0.5 * np.array(codes))
    assert min(trace) == pytest.approx(-0.5) and max(trace) == pytest.approx(0.5)
    assert codes[:4] == [1, -1, 1, -1] and codes[32:36] == [-1, 1, -1, 1]


# RECORDS
def test_transistor_record_reading(tmp_path):
    path = tmp_path / "v1_record.txt"
    v1 = np.linspace(-0.5, 0.5, 65)
    codes = [1, 0, -1, 0] * 16
    write_transistor_record(path, v1, codes, codes)
    values, phase1, phase2 = agreement.read_transistor_record(str(path))
    assert np.allclose(values, v1)
    assert list(phase1) == codes and list(phase2) == codes


def test_transistor_record_with_wrong_spacing_raises(tmp_path):
    path = tmp_path / "v1_record.txt"
    write_transistor_record(path, np.zeros(65), [0] * 64, [0] * 64, step=PERIOD)
    with pytest.raises(blocks.RunError):
        agreement.read_transistor_record(str(path))


def test_short_transistor_record_raises(tmp_path):
    path = tmp_path / "v1_record.txt"
    write_transistor_record(path, np.zeros(64), [0] * 63, [0] * 63)
    with pytest.raises(blocks.RunError):
        agreement.read_transistor_record(str(path))


def test_garbled_transistor_record_raises(tmp_path):
    path = tmp_path / "v1_record.txt"
    write_transistor_record(path, np.zeros(65), [0] * 64, [0] * 64)
    text = path.read_text().splitlines()
    text[40] = " 1.0e-05  nan?  0.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(blocks.RunError):
        agreement.read_transistor_record(str(path))


def test_transistor_record_with_a_half_code_raises(tmp_path):
    path = tmp_path / "v1_record.txt"
    codes = [0] * 64
    write_transistor_record(path, np.zeros(65), codes, codes[:10] + [0.5] + codes[11:])
    with pytest.raises(blocks.RunError):
        agreement.read_transistor_record(str(path))


def test_missing_records_raise(tmp_path):
    with pytest.raises(blocks.RunError):
        agreement.read_transistor_record(str(tmp_path / "none.txt"))
    with pytest.raises(blocks.RunError):
        agreement.read_model_record(str(tmp_path / "none.txt"))


def test_model_record_reading(tmp_path):
    path = tmp_path / "model_v1.txt"
    path.write_text("".join(f"{value:.9e}\n" for value in np.arange(64) / 100))
    assert np.allclose(agreement.read_model_record(str(path)), np.arange(64) / 100)


@pytest.mark.parametrize("text", ["0.1\n" * 63, "0.1\n" * 62 + "0.1 0.2\n0.1\n", "0.1\n" * 63 + "garbled\n"])
def test_bad_model_record_raises(tmp_path, text):
    path = tmp_path / "model_v1.txt"
    path.write_text(text)
    with pytest.raises(blocks.RunError):
        agreement.read_model_record(str(path))


# COMPARISON
def test_constant_ten_millivolts_is_one_percent():
    trace = np.linspace(-0.6, 0.6, 64)
    transistor = np.concatenate(([0.05], trace + 0.010))
    measured, predicted = agreement.align(transistor, trace)
    assert agreement.error_pct(measured, predicted) == pytest.approx(1.0, abs=1e-9)


def test_error_is_rms_over_the_cycles():
    predicted = np.zeros(64)
    measured = np.where(np.arange(64) % 2 == 0, 0.03, -0.03)
    assert agreement.error_pct(measured, predicted) == pytest.approx(3.0, abs=1e-9)
    measured = np.zeros(64)
    measured[0] = 0.08
    assert agreement.error_pct(measured, predicted) == pytest.approx(1.0, abs=1e-9)


def test_alignment_drops_the_start_value_only():
    _, trace = agreement.ideal_pattern()
    transistor = np.concatenate(([0.05], trace))
    measured, predicted = agreement.align(transistor, trace)
    assert agreement.error_pct(measured, predicted) == 0.0
    shifted = agreement.error_pct(transistor[:-1], trace)
    assert shifted > 10


def test_alignment_of_unequal_records_raises():
    with pytest.raises(blocks.RunError):
        agreement.align(np.zeros(64), np.zeros(64))
    with pytest.raises(blocks.RunError):
        agreement.error_pct([], [])


def test_codes_must_match_the_pattern():
    pattern = agreement.read_pattern(agreement.PATTERN)
    agreement.check_codes(pattern, pattern, pattern)
    late = [0] + pattern[:-1]
    with pytest.raises(blocks.RunError):
        agreement.check_codes(pattern, late, late)
    with pytest.raises(blocks.RunError):
        agreement.check_codes(pattern, pattern, late)


# MODEL
def test_model_with_ideal_parameters_integrates_the_pattern(tmp_path):
    """Nominal ratios and a near-infinite gain make each transfer add a1 (vin - y1) - (Ch/Ci1) v2."""
    parameters = tmp_path / "model_params.txt"
    parameters.write_text("cs1 5.0e-01\nch 6.410256410e-03\nota1_offset 0.0\n")
    simulated = agreement.model_run(str(tmp_path), str(parameters), agreement.PATTERN, 0.05)
    codes = np.array(agreement.read_pattern(agreement.PATTERN))
    expected = 0.05 + np.cumsum(0.5 * (agreement.VIN - codes) - agreement.V2 / 156)
    assert np.allclose(simulated, expected, atol=1e-6)


def test_model_keeps_the_share_of_each_step_that_settles(tmp_path):
    """With 0.9 of every step of 0.25 V and more transferred, full steps from the same start lose a tenth."""
    parameters = tmp_path / "model_params.txt"
    parameters.write_text("cs1 0.5\nch 0.0\nota1_step_0 0.05\nota1_step_1 0.25\nota1_step_2 0.5\nota1_step_3 0.75\n"
                          "ota1_settled_0 1.0\nota1_settled_1 0.9\nota1_settled_2 0.9\nota1_settled_3 0.9\n")
    simulated = agreement.model_run(str(tmp_path), str(parameters), agreement.FULL_STEP_PATTERN, 0.0, vin=0.0)
    assert simulated[:3] == pytest.approx([-0.45, 0.0, -0.45], abs=1e-6)
    assert simulated[32:35] == pytest.approx([0.45, 0.0, 0.45], abs=1e-6)


def test_model_rejects_a_garbled_pattern(tmp_path):
    parameters = tmp_path / "model_params.txt"
    parameters.write_text("cs1 0.5\n")
    pattern = tmp_path / "pattern.txt"
    write_pattern(pattern, [0] * 63 + ["x"])
    with pytest.raises(blocks.RunError):
        agreement.model_run(str(tmp_path), str(parameters), str(pattern), 0.0)


def test_bench_without_signoff_fails_and_prints_no_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "meas.agreement", "--folder", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
