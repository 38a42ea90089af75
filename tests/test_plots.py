import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

H = 0.0128


# SPECTRUM
@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.02), (0.25, -12.04)])
def test_coherent_sine_reads_its_level_in_dbfs(amplitude, expected):
    count, tone_bin = 1024, 37
    record = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.3)
    levels = plots.spectrum_dbfs(record)
    assert levels[tone_bin] == pytest.approx(expected, abs=0.01)
    assert np.argmax(levels) == tone_bin
    assert levels[tone_bin + 5] < -200


def test_spectrum_rejects_a_short_or_broken_record():
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs(np.zeros(10))
    record = np.zeros(256)
    record[3] = np.nan
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs(record)


# NTF
def test_ntf_at_dc_and_half_the_clock():
    assert abs(plots.ntf(0.0, H)) == pytest.approx(H / 2)
    assert abs(plots.ntf(128e3, H)) == pytest.approx((4 + H) / 2)
    assert abs(plots.ntf(0.0, 0.0)) == pytest.approx(0.0, abs=1e-15)


def test_zeros_sit_at_four_point_six_kilohertz():
    assert plots.zero_frequency(H) == pytest.approx(4590, abs=2)
    assert plots.zero_frequency(0.0) == 0.0
    # The zeros lie just outside the unit circle, so the notch on it sits a few hertz below their angle.
    grid = np.linspace(1e3, 8e3, 7001)
    assert grid[np.argmin(np.abs(plots.ntf(grid, H)))] == pytest.approx(plots.zero_frequency(H), abs=10)
    with pytest.raises(plots.PlotError):
        plots.zero_frequency(-H)


def test_inband_gain_without_h_matches_the_second_order_formula():
    expected = 10 * np.log10((2 * np.pi / 32) ** 4 / (5 * 4))
    assert plots.inband_gain_db(0.0) == pytest.approx(expected, abs=0.05)
    assert plots.inband_gain_db(0.0) - plots.inband_gain_db(H) == pytest.approx(3.4, abs=0.1)


def test_h_from_the_capacitor_ratios():
    assert plots.resonance(plots.NOMINAL) == pytest.approx(2 / 156)
    assert plots.resonance({"ch": 0.01, "cd1": 1.0, "cs1": 0.5}) == pytest.approx(0.02)
    assert plots.resonance({"ch": 0.01, "cd1": 0.5, "cs1": 1.0}) == pytest.approx(0.005)


# PARAMETERS
def test_parameters_are_read(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("cs1 5.01e-01\nch 6.5e-03\ncd1 9.9e-01\nnoise_seed 1\n")
    assert plots.read_parameters(str(path))["ch"] == pytest.approx(6.5e-3)
    run = tmp_path / "run"
    (run / "model" / "tt").mkdir(parents=True)
    (run / "model" / "tt" / "model_params.txt").write_text(path.read_text())
    ratios, source = plots.ratios(str(run), "tt")
    assert ratios == {"cs1": 0.501, "ch": 6.5e-3, "cd1": 0.99}
    assert source.endswith("model_params.txt")


@pytest.mark.parametrize("text", ["", "ch\n", "ch abc\n", "ch 1e-2 3\n", "ch 1e-2\nch 2e-2\n", "ch nan\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_parameters(str(path))


def test_missing_parameters_give_nominal_ratios_but_an_incomplete_file_fails(tmp_path):
    ratios, source = plots.ratios(str(tmp_path), "tt")
    assert ratios == plots.NOMINAL and source.startswith("nominal")
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "model_params.txt").write_text("ch 6.4e-03\ncd1 1.0\n")
    with pytest.raises(plots.PlotError):
        plots.ratios(str(tmp_path), "tt")


# INPUTS OF THE PLOTS
def test_missing_records_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.spectrum_model(str(tmp_path), str(tmp_path), "tt")
    with pytest.raises(plots.PlotError):
        plots.spectrum_transistors(str(tmp_path), str(tmp_path), "tt")
    with pytest.raises(plots.PlotError):
        plots.sndr_vs_level(str(tmp_path), str(tmp_path))


def test_short_or_garbled_records_fail(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "tone.txt").write_text("1 0 0.1 0.2\n" * 100)
    with pytest.raises(plots.PlotError):
        plots.spectrum_model(str(tmp_path), str(tmp_path), "tt")
    (folder / "tone.txt").write_text("1 0 0.1 x\n" * (plots.model.SETTLE + plots.model.LENGTH))
    with pytest.raises(plots.PlotError):
        plots.spectrum_model(str(tmp_path), str(tmp_path), "tt")
    folder = tmp_path / "top_tone" / "tt"
    folder.mkdir(parents=True)
    (folder / "codes.txt").write_text("time y1p y1m y2p y2m\n0 0 0 0\n")
    with pytest.raises(plots.PlotError):
        plots.spectrum_transistors(str(tmp_path), str(tmp_path), "tt")
    assert not list(tmp_path.glob("*.png"))


def test_tone_settings_follow_the_signoff_configuration():
    settings, levels = plots.tone_settings()
    assert settings.first_edge == pytest.approx(0.9765625e-6)
    assert (settings.settle, settings.bin, settings.length) == (64, 5, 512)
    assert levels["tt"] == pytest.approx(1.8)


# SNDR AGAINST LEVEL
def write_level_tables(run, corners=plots.LEVEL_CORNERS):
    for shift, corner in enumerate(corners):
        folder = run / "model" / corner
        folder.mkdir(parents=True)
        rows = [(level, level + 70.0 - 5 * shift, 0.5, 0.6) for level in range(-80, 1, 10)]
        plots.model.write_level_curve(str(folder / plots.model.LEVEL_TABLE), rows)


def test_level_curves_are_read_at_each_corner(tmp_path):
    write_level_tables(tmp_path)
    curves = plots.level_curves(str(tmp_path))
    assert list(curves) == ["tt", "ss_cold", "ff_hot"]
    path, curve = curves["ss_cold"]
    assert path.endswith("ss_cold/sndr_vs_level.txt")
    assert curve["sndr_db"][0] == pytest.approx(-15.0)
    assert plots.model.dynamic_range(curve["level_dbfs"], curve["sndr_db"]) == pytest.approx(65.0)


def test_a_missing_broken_or_uncrossed_level_table_fails(tmp_path):
    write_level_tables(tmp_path, ("tt", "ss_cold"))
    with pytest.raises(plots.PlotError):
        plots.level_curves(str(tmp_path))
    folder = tmp_path / "model" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / plots.model.LEVEL_TABLE).write_text("level_dbfs sndr_db v1_peak_v v2_peak_v\n-80 1 x 0.1\n0 60 1 1\n")
    with pytest.raises(plots.PlotError):
        plots.level_curves(str(tmp_path))
    plots.model.write_level_curve(str(folder / plots.model.LEVEL_TABLE), [(-80.0, 5.0, 0.1, 0.1), (0.0, 60.0, 1.0, 1.0)])
    assert len(plots.level_curves(str(tmp_path))) == 3
    with pytest.raises(plots.PlotError):
        plots.sndr_vs_level(str(tmp_path), str(tmp_path))
    assert not list(tmp_path.glob("*.png"))
