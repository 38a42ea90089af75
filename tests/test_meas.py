import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from meas import average, codes, dcf, spectrum  # noqa: E402
import ideal_mash  # noqa: E402

PERIOD = 1 / 256e3
FIRST_EDGE = PERIOD / 4
VDD = 1.8


def tone(amplitude, bin_, length, phase=0.3, offset=0.0):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_ * n / length + phase) + offset


def noisy_tone(amplitude, sigma, seed=1):
    length, bin_ = 65536, 1001
    noise = np.random.default_rng(seed).normal(0, sigma, length)
    return tone(amplitude, bin_, length) + noise, bin_, length // 32


# SPECTRUM
def test_known_sndr_of_tone_in_white_noise():
    record, bin_, band = noisy_tone(0.5, 0.01)
    known = 10 * np.log10((0.5 ** 2 / 2) / (0.01 ** 2 / 16))
    assert abs(spectrum.sndr_db(record, bin_, band) - known) < 0.5


def test_halved_amplitude_reads_six_db_less():
    full, bin_, band = noisy_tone(0.5, 0.01)
    half, _, _ = noisy_tone(0.25, 0.01)
    drop = spectrum.sndr_db(full, bin_, band) - spectrum.sndr_db(half, bin_, band)
    assert abs(drop - 6.02) < 0.1


def test_tone_outside_band_is_refused():
    record = tone(0.5, 40, 512)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 40, 16)


@pytest.mark.parametrize("record", [[], [1.0] * 10, [float("nan")] * 512])
def test_short_or_broken_record_is_refused(record):
    for measure in (spectrum.sndr_db, spectrum.tone_dbfs, spectrum.noise_dbfs):
        with pytest.raises(ValueError):
            measure(record, 5, 16)


@pytest.mark.parametrize("amplitude, known", [(0.0316, -30.005), (0.5, -6.021), (1.0, 0.0)])
def test_tone_level_in_dbfs(amplitude, known):
    assert spectrum.tone_dbfs(tone(amplitude, 3, 256), 3, 8) == pytest.approx(known, abs=0.01)


def test_noise_in_dbfs_of_a_small_tone():
    # white noise of 1 mV sigma puts 1/16 of its power in the band, -69.03 dB of a full-scale sine's 0.5
    record, bin_, band = noisy_tone(0.0316, 0.001)
    assert spectrum.noise_dbfs(record, bin_, band) == pytest.approx(-69.03, abs=0.3)
    doubled, _, _ = noisy_tone(0.0316, 0.002)
    assert spectrum.noise_dbfs(doubled, bin_, band) == pytest.approx(-63.01, abs=0.3)


# NOISE CANCELLATION
def ideal_record(length=4096, amplitude=0.5, bin_=5, cycle=512):
    u = tone(amplitude, bin_ * length // cycle, length, offset=0.001)
    y1, y2, e2 = ideal_mash.simulate(u)
    return u, y1, y2, e2


def test_combined_output_equals_input_plus_shaped_stage2_error():
    u, y1, y2, e2 = ideal_record()
    assert np.max(np.abs(dcf.combine(y1, y2) - ideal_mash.expected_output(u, e2))) < 1e-12


def test_swapped_sign_of_y2_difference_misses_known_answer():
    u, y1, y2, e2 = ideal_record()
    known = spectrum.sndr_db(ideal_mash.expected_output(u, e2)[63:575], 5, 16)
    wrong = spectrum.sndr_db(dcf.combine(y1, -y2)[63:575], 5, 16)
    assert abs(spectrum.sndr_db(dcf.combine(y1, y2)[63:575], 5, 16) - known) < 0.5
    assert abs(wrong - known) > 6


def test_one_cycle_misalignment_of_y2_misses_known_answer():
    u, y1, y2, e2 = ideal_record()
    known = spectrum.sndr_db(ideal_mash.expected_output(u, e2)[63:575], 5, 16)
    late = spectrum.sndr_db(dcf.combine(y1[1:], y2[:-1])[63:575], 5, 16)
    early = spectrum.sndr_db(dcf.combine(y1[:-1], y2[1:])[63:575], 5, 16)
    assert abs(late - known) > 6
    assert abs(early - known) > 6


def test_unequal_lengths_are_refused():
    with pytest.raises(ValueError):
        dcf.combine([0, 1, 0], [0, 1])


# TRIANGULAR AVERAGE
def test_weights_are_a_triangle_of_unit_sum():
    weights = average.triangular_weights()
    assert len(weights) == 128
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(1 / 4160)
    assert weights[63] == pytest.approx(64 / 4160)
    assert weights[64] == pytest.approx(64 / 4160)
    assert weights[127] == pytest.approx(1 / 4160)


def test_average_of_known_records():
    assert average.triangular_average(np.full(128, 0.37)) == pytest.approx(0.37)
    assert average.triangular_average(np.arange(128.0)) == pytest.approx(63.5)
    impulse = np.zeros(128)
    impulse[10] = 4160.0
    assert average.triangular_average(impulse) == pytest.approx(11.0)


def test_average_takes_the_last_taps():
    record = np.concatenate([np.full(50, 9.0), np.full(128, 0.5)])
    assert average.triangular_average(record) == pytest.approx(0.5)


def test_ideal_dc_error_is_small_and_factor_of_two_is_seen():
    u = np.full(32 + 129, 0.5)
    y1, y2, _ = ideal_mash.simulate(u)
    mean = average.triangular_average(dcf.combine(y1, y2)[32:32 + 128])
    assert abs(mean - 0.5) < 0.0005
    assert abs(2 * mean - 0.5) > 0.4


def test_short_record_is_refused():
    with pytest.raises(ValueError):
        average.triangular_average(np.zeros(127))


# CODE RECORDS
def test_record_round_trip(tmp_path):
    _, y1, y2, _ = ideal_record(length=600)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD)
    read1, read2, faults = codes.stage_codes(codes.read_table(path), PERIOD, VDD, FIRST_EDGE)
    assert np.array_equal(read1, y1) and np.array_equal(read2, y2)
    assert faults == 0


def test_edge_half_a_period_off_is_seen_as_code_faults(tmp_path):
    _, y1, y2, _ = ideal_record(length=600)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD)
    _, _, faults = codes.stage_codes(codes.read_table(path), PERIOD, VDD, FIRST_EDGE + PERIOD / 2)
    assert faults > 100


def test_code_that_changes_away_from_the_filter_read_is_a_fault(tmp_path):
    _, y1, y2, _ = ideal_record(length=200)
    path = tmp_path / "codes.txt"
    # the last read of y1 in cycle 50, just before decision 51, and a y2 read in cycle 120
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, both_high=[(1, 2 + 8 * 51), (2, 6 + 8 * 120 + 3)])
    read1, read2, faults = codes.stage_codes(codes.read_table(path), PERIOD, VDD, FIRST_EDGE)
    assert faults == 2
    assert np.array_equal(read1, y1) and np.array_equal(read2, y2)


def test_fault_in_the_first_cycle_is_not_counted(tmp_path):
    _, y1, y2, _ = ideal_record(length=64)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, both_high=[(1, 2 + 4), (1, 2 + 8 + 4)])
    _, _, faults = codes.stage_codes(codes.read_table(path), PERIOD, VDD, FIRST_EDGE)
    assert faults == 1


def test_filter_reads_both_high_as_zero():
    levels = codes.level(np.array([1.8, 0.0, 1.8]), np.array([1.8, 1.8, 0.0]), VDD)
    assert list(levels) == [codes.INVALID, -1, 1]
    assert list(codes.as_filter_reads(levels)) == [0, -1, 1]


def test_missing_empty_and_garbled_records_fail(tmp_path):
    with pytest.raises(codes.RecordError):
        codes.read_table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(codes.RecordError):
        codes.read_table(empty)
    _, y1, y2, _ = ideal_record(length=64)
    garbled = tmp_path / "garbled.txt"
    ideal_mash.write_record(garbled, y1, y2, PERIOD, FIRST_EDGE, VDD, garble=5)
    with pytest.raises(codes.RecordError):
        codes.read_table(garbled)


def test_record_off_the_eighths_grid_fails(tmp_path):
    table = {"time": np.arange(10) * PERIOD / 3, **{name: np.zeros(10) for name in codes.COLUMNS}}
    with pytest.raises(codes.RecordError):
        codes.stage_codes(table, PERIOD, VDD, FIRST_EDGE)
    table = {"time": np.arange(100) * PERIOD / 8, **{name: np.zeros(100) for name in codes.COLUMNS}}
    with pytest.raises(codes.RecordError):
        codes.stage_codes(table, PERIOD, VDD, FIRST_EDGE + PERIOD / 16)


# POST SCRIPTS
def write_log(folder, seconds=100.0):
    (folder / "run.log").write_text(f"No. of Data Rows : 10\nTotal analysis time (seconds) = {seconds}\n")


def post(module, record, *extra):
    command = [sys.executable, "-m", module, "--record", str(record), "--first-edge", str(FIRST_EDGE), "--vdd", str(VDD), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_tone_script_prints_the_known_sndr(tmp_path):
    u, y1, y2, e2 = ideal_record(length=64 + 513)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD)
    write_log(tmp_path, 577.0)
    result = post("meas.tone", path, "--settle", "63", "--bin", "5")
    assert result.returncode == 0, result.stderr
    known = spectrum.sndr_db(ideal_mash.expected_output(u, e2)[63:575], 5, 16)
    printed = float(result.stdout.split("sndr_db =")[1].split()[0])
    assert abs(printed - known) < 0.01
    assert float(result.stdout.split("cpu_s_per_cycle =")[1]) == pytest.approx(1.0, abs=1e-3)


def test_dc_script_prints_the_known_error(tmp_path):
    u = np.full(32 + 130, -0.5)
    y1, y2, _ = ideal_mash.simulate(u)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, vin=-0.5)
    write_log(tmp_path)
    result = post("meas.dc", path, "--settle", "32")
    assert result.returncode == 0, result.stderr
    mean = average.triangular_average(dcf.combine(y1, y2)[32:32 + 128])
    assert float(result.stdout.split("error_pct =")[1].split()[0]) == pytest.approx(100 * abs(mean + 0.5), abs=1e-4)


def test_dc_script_takes_the_input_of_the_averaged_cycles(tmp_path):
    u = np.concatenate([np.full(20, 0.45), np.full(32 + 130, -0.5)])
    y1, y2, _ = ideal_mash.simulate(u)
    path = tmp_path / "codes.txt"
    step = FIRST_EDGE + 20 * PERIOD
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, vin=lambda time: 0.45 if time < step else -0.5)
    write_log(tmp_path)
    result = post("meas.dc", path, "--settle", "52")
    assert result.returncode == 0, result.stderr
    mean = average.triangular_average(dcf.combine(y1, y2)[52:52 + 128])
    error = float(result.stdout.split("error_pct =")[1].split()[0])
    assert error == pytest.approx(100 * abs(mean + 0.5), abs=1e-4)
    assert error < 1


@pytest.mark.parametrize("module", ["meas.tone", "meas.dc"])
def test_scripts_give_no_figure_from_a_record_with_a_code_fault(tmp_path, module):
    _, y1, y2, _ = ideal_record(length=64 + 513)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, vin=0.5, both_high=[(2, 6 + 8 * 300 + 7)])
    write_log(tmp_path)
    result = post(module, path, "--settle", "32", *(["--bin", "5"] if module == "meas.tone" else []))
    assert result.returncode != 0
    assert result.stdout.split() == ["code_faults", "=", "1"]


@pytest.mark.parametrize("module", ["meas.tone", "meas.dc"])
def test_scripts_fail_on_garbled_or_missing_records(tmp_path, module):
    _, y1, y2, _ = ideal_record(length=64 + 513)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD, vin=0.5, garble=100)
    for record in (path, tmp_path / "absent.txt"):
        result = post(module, record, "--settle", "32", *(["--bin", "5"] if module == "meas.tone" else []))
        assert result.returncode != 0
        assert "=" not in result.stdout.replace("code_faults = 0", "")


@pytest.mark.parametrize("log", [None, "Total analysis time (seconds) = \n", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_missing_or_doubled_cpu_time_fails(tmp_path, log):
    _, y1, y2, _ = ideal_record(length=64 + 513)
    path = tmp_path / "codes.txt"
    ideal_mash.write_record(path, y1, y2, PERIOD, FIRST_EDGE, VDD)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = post("meas.tone", path, "--settle", "63", "--bin", "5")
    assert result.returncode != 0
    assert "cpu_s_per_cycle" not in result.stdout
