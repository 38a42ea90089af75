import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import codes, stepfit, tolerance  # noqa: E402

CS1, CH = 0.5, 1 / 156


def quantize(value, threshold):
    return 1 if value > threshold else -1 if value <= -threshold else 0


def loop(count=400, amplitude=0.1, error_per_code=0.0, gain=CS1, seed=3):
    """States and codes of a first integrator with an ideal OTA, v1 taking error_per_code * y2 at each step.

    y2 is drawn at random here, so that no state of the cycle explains it and the fit leaves the whole error in its
    residual; a modulator's y2 follows v1 and v2, and the fit then takes part of such an error into its coefficients.
    v2 is a leaky integrator of v1 and y2. A little noise on each step keeps stage 1 moving as a circuit's does.
    """
    draw = np.random.default_rng(seed)
    noise = draw.normal(0, 2e-4, count)
    y2 = draw.integers(-1, 2, count)
    u = amplitude * np.sin(2 * np.pi * 3 * np.arange(count) / 128)
    v1, v2 = np.zeros(count + 1), np.zeros(count + 1)
    y1 = np.zeros(count, dtype=int)
    for k in range(count):
        y1[k] = quantize(v1[k], 0.25)
        v1[k + 1] = v1[k] + gain * (u[k] - y1[k]) - CH * v2[k] + error_per_code * y2[k] + noise[k]
        v2[k + 1] = 0.9 * v2[k] + 0.2 * v1[k] - 0.1 * y2[k]
    return {"v1_read": v1.copy(), "v1": v1, "v2": v2, "vin": np.append(u, u[-1])}, y1, y2


def test_fit_recovers_the_law_and_an_error_that_follows_y2():
    states, y1, y2 = loop(error_per_code=1e-3)
    found = stepfit.fit(states, y1, y2, 8)
    assert found["coefficients"]["vin"] == pytest.approx(0.5, abs=0.01)
    assert found["coefficients"]["v2"] == pytest.approx(-CH, abs=0.002)
    assert found["coefficients"]["y1"] == pytest.approx(-0.5, abs=0.01)
    # one millivolt a code, with its sign
    assert found["y2_mv"] == pytest.approx(1.0, abs=0.05)
    assert stepfit.fit(*loop(error_per_code=-1e-3), 8)["y2_mv"] == pytest.approx(-1.0, abs=0.05)
    assert found["residual_rms_mv"] == pytest.approx(0.2, rel=0.15)
    assert sum(found["count"].values()) == found["steps"] == 400 - 8


def test_fit_without_the_error_leaves_no_y2_term():
    found = stepfit.fit(*loop(), 8)
    assert abs(found["y2_mv"]) < 0.05
    assert found["residual_rms_mv"] == pytest.approx(0.2, rel=0.15)


def test_shift_reads_the_change_in_either_order():
    loose = stepfit.fit(*loop(error_per_code=1e-3), 8)
    tight = stepfit.fit(*loop(error_per_code=0.0), 8)
    one = stepfit.shift(loose, tight)
    other = stepfit.shift(tight, loose)
    assert one["fit_y2_shift_mv"] == pytest.approx(1.0, abs=0.05)
    assert other["fit_y2_shift_mv"] == pytest.approx(one["fit_y2_shift_mv"])
    assert one["fit_input_shift_pct"] < 1
    assert stepfit.shift(tight, tight) == {"fit_y2_shift_mv": 0.0, "fit_input_shift_pct": 0.0}


def test_shift_reads_a_changed_input_coefficient():
    loose = stepfit.fit(*loop(gain=0.45), 8)
    tight = stepfit.fit(*loop(gain=0.5), 8)
    assert stepfit.shift(loose, tight)["fit_input_shift_pct"] == pytest.approx(10, abs=0.5)
    assert stepfit.shift(tight, loose)["fit_input_shift_pct"] == pytest.approx(11.1, abs=0.5)


def test_figures_carry_their_suffix():
    found = stepfit.figures(stepfit.fit(*loop(error_per_code=1e-3), 8), "_bench")
    assert found["fit_y2_mv_bench"] == pytest.approx(1.0, abs=0.05)
    assert set(found) == {"fit_input_coef_bench", "fit_v2_coef_bench", "fit_y2_mv_bench", "fit_residual_rms_mv_bench"}


def test_fit_of_a_record_that_holds_stage_1_at_one_code():
    states, y1, y2 = loop(amplitude=0.03, error_per_code=1e-3)
    assert np.all(y1[8:] == 0)
    found = stepfit.fit(states, y1, y2, 8)
    assert "y1" not in found["coefficients"]
    assert found["coefficients"]["vin"] == pytest.approx(0.5, abs=0.02)
    assert found["y2_mv"] == pytest.approx(1.0, abs=0.05)


def test_fit_refuses_short_missing_and_garbled_input():
    states, y1, y2 = loop()
    with pytest.raises(codes.RecordError):
        stepfit.fit(states, y1[:40], y2[:40], 8)
    with pytest.raises(codes.RecordError):
        stepfit.fit({key: value for key, value in states.items() if key != "v2"}, y1, y2, 8)
    with pytest.raises(codes.RecordError):
        stepfit.fit({key: value for key, value in states.items() if key != "v1_read"}, y1, y2, 8)
    with pytest.raises(codes.RecordError):
        stepfit.fit(states, y1, y2[:-1], 8)
    bad = dict(states, v1_read=states["v1_read"].copy())
    bad["v1_read"][50] = np.nan
    with pytest.raises(codes.RecordError):
        stepfit.fit(bad, y1, y2, 8)
    with pytest.raises(codes.RecordError):
        stepfit.fit(states, y1, np.where(y2 == 1, 9, y2), 8)


def test_fit_refuses_a_code_that_stage_2_seldom_takes():
    states, y1, y2 = loop()
    y2 = np.where(y2 == -1, 0, y2)
    y2[100:105] = -1
    with pytest.raises(codes.RecordError, match="code -1"):
        stepfit.fit(states, y1, y2, 8)


def test_deck_reltol_follows_includes_and_takes_the_last(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "steps.inc").write_text("* options\n.option xmu=0.4 trtol=20\n+ reltol=1e-4 bypass=1\n")
    deck = folder / "deck.sp"
    deck.write_text("title\n.include steps.inc\n.end\n")
    original = tolerance.blocks.ROOT
    tolerance.blocks.ROOT = str(tmp_path)
    try:
        assert tolerance.deck_reltol(str(deck)) == pytest.approx(1e-4)
        deck.write_text("title\n.include steps.inc\n.options reltol=2e-5\n.end\n")
        assert tolerance.deck_reltol(str(deck)) == pytest.approx(2e-5)
        (folder / "steps.inc").write_text(".option xmu=0.4\n")
        deck.write_text("title\n.include steps.inc\n.end\n")
        assert tolerance.deck_reltol(str(deck)) == pytest.approx(1e-3)
        deck.write_text("title\n.include missing.inc\n.end\n")
        with pytest.raises(codes.RecordError):
            tolerance.deck_reltol(str(deck))
        deck.write_text("title\n.option reltol=abc\n.end\n")
        with pytest.raises(codes.RecordError):
            tolerance.deck_reltol(str(deck))
    finally:
        tolerance.blocks.ROOT = original


def test_deck_reltol_of_the_whole_circuit_benches():
    # the tone deck takes its option line from benches/steps.inc
    reltol = tolerance.deck_reltol(os.path.join(ROOT, "benches", "top_tone.sp"))
    assert 0 < reltol <= 1e-3


def run_tolerance(*extra, env=None):
    import subprocess
    command = [sys.executable, "-m", "meas.tolerance", "--deck", "benches/top_tone.sp", "--first-edge", "0.9765625e-6",
               "--settle", "32", "--length", "128", "--bin", "1", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def test_tolerance_bench_needs_a_run_folder_and_a_factor_above_one(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_tolerance(env=env)
    assert result.returncode == 1 and "run folder" in result.stderr
    result = run_tolerance("--factor", "1", env=dict(env, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1 and "does not tighten" in result.stderr
    # no header or netlist from signoff: the deck cannot run, and nothing is printed as a figure
    result = run_tolerance(env=dict(env, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1 and "fit_" not in result.stdout
