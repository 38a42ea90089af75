import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import codes, noise  # noqa: E402

CASE = os.path.join(ROOT, "tests/cases/noise_breakdown.txt")


# BREAKDOWN OF THE NOISE BENCH
def test_largest_device_of_a_known_breakdown():
    # powers 9, 18 (head and body of one resistor), 16 and 1 of 44 pV^2
    total, parts = noise.read_breakdown(CASE)
    powers = noise.device_powers(total, parts)
    assert set(powers) == {"xint.x5", "xint.x9.x0", "xb.xn1", "r1"}
    assert powers["xint.x9.x0"] == pytest.approx(18e-12)
    device, share = noise.largest(total, powers)
    assert device == "xint.x9.x0"
    assert share == pytest.approx(100 * 18 / 44, abs=0.01)


def test_largest_device_in_either_order():
    for first, second in ((2e-6, 1e-6), (1e-6, 2e-6)):
        parts = {"m.xa.m1": first, "m.xb.m1": second}
        total = (first ** 2 + second ** 2) ** 0.5
        device, share = noise.largest(total, noise.device_powers(total, parts))
        assert device == ("xa" if first > second else "xb")
        assert share == pytest.approx(80.0)


def test_sources_of_an_element_count_once():
    parts = {"m.xa.msky130_fd_pr__nfet_01v8": 3e-6, "m.xa.msky130_fd_pr__nfet_01v8.1overf": 2.8e-6,
             "m.xa.msky130_fd_pr__nfet_01v8.id": 1.08e-6, "r.xb.x0.rbody": 4e-6, "r.xb.x0.rbody_thermal": 4e-6}
    powers = noise.device_powers(5e-6, parts)
    assert powers == pytest.approx({"xa": 9e-12, "xb.x0": 16e-12})


def test_devices_that_miss_the_total_fail():
    parts = {"m.xa.m1": 3e-6, "m.xb.m1": 4e-6}
    with pytest.raises(codes.RecordError):
        noise.device_powers(10e-6, parts)
    with pytest.raises(codes.RecordError):
        noise.device_powers(2.5e-6, parts)


def test_missing_or_garbled_breakdown_fails(tmp_path):
    with pytest.raises(codes.RecordError):
        noise.read_breakdown(str(tmp_path / "absent.txt"))
    cases = {
        "garbled": "onoise_total = 1e-6\nonoise_total.m.xa.m1 = abc\n",
        "negative": "onoise_total = 1e-6\nonoise_total.m.xa.m1 = -1e-6\n",
        "no total": "onoise_total.m.xa.m1 = 1e-6\n",
        "no element": "onoise_total = 1e-6\ninoise_total.m.xa.m1 = 1e-6\n",
        "no value": "onoise_total = 1e-6\nonoise_total.m.xa.m1 =\n",
    }
    for name, text in cases.items():
        path = tmp_path / "breakdown.txt"
        path.write_text(text)
        with pytest.raises(codes.RecordError):
            noise.read_breakdown(str(path))


def test_command_prints_the_share_and_writes_the_table(tmp_path):
    shutil.copy(CASE, tmp_path / "noise_breakdown.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "meas.noise"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert "largest_noise_share_pct = 40.91" in result.stdout
    assert "largest noise device: xint.x9.x0" in result.stdout
    lines = (tmp_path / "noise_devices.txt").read_text().splitlines()
    assert lines[1].split()[0] == "xint.x9.x0" and len(lines) == 5

    (tmp_path / "noise_breakdown.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "meas.noise"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "largest_noise_share_pct" not in result.stdout
