import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import codes, offsets  # noqa: E402

# tail of a sample's run.log, which prints offset_mv = 0.954942
CASE = os.path.join(ROOT, "tests/cases/ota1_dc_tail.log")


def sample_folder(base, values, corner="tt", text=None):
    """An --out folder of signoff with one ota1_dc run a sample, each log the case with its own offset."""
    case = open(CASE).read()
    for number, value in enumerate(values, start=1):
        run = base / "spec" / "ota1_dc" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        log = text if text is not None else case.replace("offset_mv = 0.954942", f"offset_mv = {value}")
        (run / "run.log").write_text(log)
    (base / "spec" / "ota1_dc" / corner).mkdir()
    return base


# ONE RUN
def test_offset_of_the_case_log():
    assert offsets.read_offset(CASE) == pytest.approx(0.954942)


@pytest.mark.parametrize("line", ["offset_mv = 1000", "offset_mv = nan", "offset_mv = 0.9.5", "offset_mv ="])
def test_start_value_or_garbled_offset_fails(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(open(CASE).read().replace("offset_mv = 0.954942", line))
    with pytest.raises(codes.RecordError):
        offsets.read_offset(str(path))


def test_log_without_offset_twice_or_with_an_error_fails(tmp_path):
    case = open(CASE).read()
    for text in (case.replace("offset_mv = 0.954942\n", ""),
                 case + "offset_mv = 0.5\n",
                 case.replace("gain_db", "Error: the ramp crosses no zero output\ngain_db")):
        path = tmp_path / "run.log"
        path.write_text(text)
        with pytest.raises(codes.RecordError):
            offsets.read_offset(str(path))
    with pytest.raises(codes.RecordError):
        offsets.read_offset(str(tmp_path / "missing.log"))


# SPREAD
def test_known_mean_and_sigma():
    # deviations of -1, +1, -2 and +2 about 0.5: sigma is sqrt(10 / 3)
    mean, sigma = offsets.spread([-0.5, 1.5, -1.5, 2.5])
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx((10 / 3) ** 0.5)
    mean, sigma = offsets.spread([-0.3, -0.1, -0.2])
    assert mean == pytest.approx(-0.2)
    assert sigma == pytest.approx(0.1)


def test_spread_in_either_order():
    values = [0.955, -1.005, 0.242, 0.838, 1.484]
    assert offsets.spread(values) == pytest.approx(offsets.spread(values[::-1]))
    assert offsets.spread([2.0, 0.0]) == pytest.approx((1.0, 2 ** 0.5))
    assert offsets.spread([0.0, 2.0]) == pytest.approx((1.0, 2 ** 0.5))


def test_spread_needs_two_finite_values():
    for values in ([], [1.0], [1.0, float("nan")]):
        with pytest.raises(codes.RecordError):
            offsets.spread(values)


# FOLDER OF SAMPLES
def test_offsets_of_a_folder_by_sample(tmp_path):
    values = [0.5, -1.0, 0.25, 0.75, 1.5, 0.0, -1.25, -0.5]
    folder = sample_folder(tmp_path, values)
    found = offsets.sample_offsets(str(folder))
    assert list(found) == list(range(1, 9))
    assert list(found.values()) == pytest.approx(values)


def test_folder_with_too_few_samples_a_gap_or_a_bad_log_fails(tmp_path):
    with pytest.raises(codes.RecordError):
        offsets.sample_offsets(str(tmp_path / "none"))
    with pytest.raises(codes.RecordError):
        offsets.sample_offsets(str(sample_folder(tmp_path / "few", [0.1] * 7)))
    gap = sample_folder(tmp_path / "gap", [0.1] * 9)
    shutil.rmtree(gap / "spec" / "ota1_dc" / "tt_sample_4")
    with pytest.raises(codes.RecordError):
        offsets.sample_offsets(str(gap))
    with pytest.raises(codes.RecordError):
        offsets.sample_offsets(str(sample_folder(tmp_path / "garbled", [0.1] * 8, text="offset_mv = x\n")))
    with pytest.raises(codes.RecordError):
        offsets.sample_offsets(str(sample_folder(tmp_path / "other", [0.1] * 8, corner="ss_cold")))


def test_shift_is_three_sigma_in_volts(tmp_path):
    # sigma of 1 mV: deviations of +/-1 mV about 0.2 mV in eight samples give sqrt(8 / 7) mV
    values = [1.2, -0.8] * 4
    folder = sample_folder(tmp_path, values)
    run = subprocess.run([sys.executable, "-m", "meas.offsets", str(folder), "--shift"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pytest.approx(3e-3 * (8 / 7) ** 0.5, rel=1e-3)
    broken = subprocess.run([sys.executable, "-m", "meas.offsets", str(tmp_path / "none"), "--shift"], cwd=ROOT,
                            capture_output=True, text=True)
    assert broken.returncode != 0 and broken.stdout == ""
