import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))

import ideal_mash
from meas import blocks, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """
.subckt unit2 a b
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu2 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends unit2
.subckt stage sp sm v1p v1m
xci1 sp v1p unit2
xci2 sm v1m unit2
xcs tp bp sky130_fd_pr__cap_mim_m3_1
+ w=2 l=2
* comment line
xsw tp sp p1 p1b vdd vss tgate
c9 tp bp 0.5f
.ends stage
"""


# NETLIST READING
def test_capacitors_follow_the_hierarchy():
    cells = blocks.subcircuits(NETLIST)
    devices = blocks.capacitors(cells, "stage", "xint")
    assert ("c.xint.xci1.xu1.c1", "sp", "v1p") in devices
    assert ("c.xint.xci2.xu2.c1", "sm", "v1m") in devices
    assert ("c.xint.xcs.c1", "tp", "bp") in devices
    assert ("c.xint.c9", "tp", "bp") in devices
    assert len(devices) == 6


def test_capacitance_between_sums_either_way_round():
    devices = [("a", "sp", "v1p"), ("b", "v1p", "sp"), ("c", "tp", "bp")]
    values = {"a": 1e-15, "b": 2e-15, "c": 5e-15}
    total, count = blocks.capacitance_between(values, devices, "sp", "v1p")
    assert total == pytest.approx(3e-15) and count == 2
    with pytest.raises(blocks.RunError):
        blocks.capacitance_between(values, devices, "sp", "bp")
    with pytest.raises(blocks.RunError):
        blocks.capacitance_between({"a": 1e-15}, devices, "sp", "v1p")


def test_side_ratios_average_each_side_over_its_own_integrating_capacitor():
    devices = [("c1", "sp", "v1p"), ("c2", "sm", "v1m"), ("c3", "tp", "bp"), ("c4", "tm", "bm")]
    values = {"c1": 2.0, "c2": 4.0, "c3": 1.0, "c4": 3.0}
    table = {"ci1": [("sp", "v1p"), ("sm", "v1m")], "cs1": [("tp", "bp"), ("tm", "bm")]}
    ratios, means = model.side_ratios(values, devices, table, "ci1")
    assert ratios["cs1"] == pytest.approx((0.5 + 0.75) / 2)
    assert means["ci1"] == pytest.approx(3.0)


def test_missing_subcircuit_and_unclosed_subcircuit_fail():
    with pytest.raises(blocks.RunError):
        blocks.capacitors(blocks.subcircuits(NETLIST), "nothing", "xint")
    with pytest.raises(blocks.RunError):
        blocks.subcircuits(".subckt open a b\nr1 a b 1k\n")


# FIGURES AND DECKS
def test_figures_take_the_last_value_of_each_name():
    text = "gain_db = 80.5\nnoise\nvalue = 1e-3\ngain_db = 81\nname = abc\n"
    assert blocks.figures(text) == {"gain_db": 81.0, "value": 1e-3}


def test_assemble_inlines_cells_and_drops_netlist_subcircuits(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt integrator1 a b\n.ends integrator1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = blocks.assemble(os.path.join(ROOT, "benches/ota1_dc.sp"), {"integrator1"}, params={"ncyc": 12},
                           extra_control=["echo probe"])
    assert text.splitlines()[1] == f".include {header}"
    assert ".param ncyc=12" in text
    assert ".subckt integrator1" not in text.lower().replace(f".include {netlist}".lower(), "")
    assert text.index("echo probe") < text.lower().index(".endc")
    with pytest.raises(blocks.RunError):
        blocks.assemble(os.path.join(ROOT, "benches/ota1_dc.sp"), set(), params={"nothing": 1})


def test_assemble_needs_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.RunError):
        blocks.assemble(os.path.join(ROOT, "benches/ota1_dc.sp"), set())


# GAIN CURVES
def test_gain_curve_reads_slope_and_offset():
    # output = 1000 (input - 2 mV) + small cubic, so the gain is 1000 at zero output and lower at the ends
    differential_input = np.linspace(-1e-3, 5e-3, 601)
    output = 1000 * (differential_input - 2e-3) - 2e7 * (differential_input - 2e-3) ** 3
    gains, offset = blocks.gain_curve(output, differential_input, [-0.8, 0.0, 0.8])
    assert offset == pytest.approx(2e-3, abs=1e-7)
    assert gains[1] == pytest.approx(1000, rel=1e-3)
    expected_end = 1000 - 6e7 * (np.interp(0.8, output, differential_input) - 2e-3) ** 2
    assert gains[2] == pytest.approx(expected_end, rel=5e-3)
    assert gains[0] < gains[1] and gains[2] < gains[1]


def test_gain_curve_fails_outside_the_sweep_or_on_a_falling_output():
    x = np.linspace(-1e-3, 1e-3, 11)
    with pytest.raises(blocks.RunError):
        blocks.gain_curve(1000 * x, x, [1.5])
    with pytest.raises(blocks.RunError):
        blocks.gain_curve(-1000 * x, x, [0.0])


def test_read_curve_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(blocks.RunError):
        blocks.read_curve(str(tmp_path / "none.txt"))
    path = tmp_path / "curve.txt"
    path.write_text("v-sweep voutd vind\n" + "".join(f"{k} {k} {k}\n" for k in range(4)) + "1 x 2\n")
    with pytest.raises(blocks.RunError):
        blocks.read_curve(str(path))


# MODEL RECORDS
def write_model_record(path, y1, y2):
    with open(path, "w") as handle:
        for a, b in zip(y1, y2):
            handle.write(f"{a} {b} 0.1 -0.1\n")


def test_record_sndr_of_the_ideal_equations():
    # The ideal MASH 1-1 reads about 58.3 dB at -6 dBFS over 65536 cycles, and a 4 times larger tone 12 dB higher
    # than one at -18 dBFS.
    count = model.SETTLE + model.LENGTH
    phase = np.arange(count) - model.SETTLE
    loud = 0.5 * np.sin(2 * np.pi * model.TONE_BIN * phase / model.LENGTH)
    y1, y2, _ = ideal_mash.simulate(loud)
    assert model.record_sndr(y1, y2) == pytest.approx(58.3, abs=0.5)
    y1, y2, _ = ideal_mash.simulate(loud / 4)
    assert model.record_sndr(y1, y2) == pytest.approx(58.3 - 12.0, abs=1.0)


def test_read_record_checks_length_and_codes(tmp_path):
    path = tmp_path / "record.txt"
    write_model_record(path, [1, 0, -1], [0, 1, 1])
    y1, y2, v1, v2 = model.read_record(str(path), 3)
    assert list(y1) == [1, 0, -1] and list(v2) == [-0.1] * 3
    with pytest.raises(blocks.RunError):
        model.read_record(str(path), 4)
    write_model_record(path, [1, 2, -1], [0, 1, 1])
    with pytest.raises(blocks.RunError):
        model.read_record(str(path), 3)
    path.write_text("1 0 0.1\n0 1 x\n")
    with pytest.raises(blocks.RunError):
        model.read_record(str(path), 2)
    with pytest.raises(blocks.RunError):
        model.read_record(str(tmp_path / "none.txt"), 2)


# MODEL AGAINST THE EQUATIONS
def test_model_with_nominal_parameters_follows_the_equations(tmp_path):
    binary = model.compile_model(str(tmp_path))
    parameters = tmp_path / "nominal.txt"
    parameters.write_text("cs1 0.5\n")
    record = tmp_path / "dc.txt"
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={parameters}", f"+record={record}", "+amplitude=0",
                             "+dc=0.3", "+length=200", "+settle=0"], capture_output=True, text=True)
    assert result.returncode == 0
    y1, y2, v1, v2 = model.read_record(str(record), 200)
    # The record's first line holds the decision on the empty integrator, one cycle ahead of the equations.
    ideal_y1, ideal_y2, _ = ideal_mash.simulate(np.full(200, 0.3))
    assert np.array_equal(y1[1:], ideal_y1[:-1])
    assert np.array_equal(y2[1:], ideal_y2[:-1])


def test_model_stops_on_an_unknown_parameter(tmp_path):
    binary = model.compile_model(str(tmp_path))
    parameters = tmp_path / "wrong.txt"
    parameters.write_text("cs_one 0.5\n")
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={parameters}", f"+record={tmp_path / 'r.txt'}",
                             "+length=64"], capture_output=True, text=True)
    assert result.returncode != 0 and "model_cycles" not in result.stdout


def test_probes_into_an_extracted_cell_take_flat_names():
    lines = ["xint a b integrator1", "rh hcm xint.xota.cmfb 1e9", "meas tran v find v(xint.xota.cmfb) at=1",
             "r2 a xint.sm 1", "xq c d quantizer1", "r3 c xq.xa.n 1"]
    renamed = blocks.flat_names(lines, {"integrator1"})
    assert renamed[1] == "rh hcm xint.xota_cmfb 1e9"
    assert renamed[2] == "meas tran v find v(xint.xota_cmfb) at=1"
    assert renamed[3] == "r2 a xint.sm 1"
    assert renamed[5] == "r3 c xq.xa.n 1"
    assert blocks.extracted_cells("* The cells\n* integrator1, extracted by Magic\n.subckt integrator1 a\n") == {"integrator1"}


def test_gain_curve_ignores_clipping_beyond_the_points():
    differential_input = np.linspace(-2e-3, 2e-3, 401)
    output = np.clip(500 * differential_input, -0.6, 0.6)
    output[-3:] = [0.6, 0.5999, 0.6]
    gains, offset = blocks.gain_curve(output, differential_input, [-0.5, 0.0, 0.5])
    assert gains == pytest.approx([500, 500, 500], rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_joined_curves_put_two_outward_sweeps_in_rising_order():
    down = {"voutd": np.array([0.0, -0.1, -0.2]), "vind": np.array([0.0, -1e-4, -2e-4])}
    up = {"voutd": np.array([0.0, 0.1, 0.2]), "vind": np.array([0.0, 1e-4, 2.5e-4])}
    output, differential_input = model.joined_curves([down, up])
    assert list(output) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert list(differential_input) == [-2e-4, -1e-4, 0.0, 1e-4, 2.5e-4]


def test_stage2_input_pairs_each_code_with_the_outputs_before_it():
    y1 = np.array([0, 1, -1])
    v1 = np.array([0.1, 0.2, 0.3])
    v2 = np.array([0.05, -0.1, 0.0])
    assert list(model.stage2_input(y1, v1, v2)) == pytest.approx([0.4 - 2 + 0.1, 0.8 + 2 - 0.2])


# OUTPUT SWING
def tanh_curve(low_swing, high_swing, gain=2e4, count=801):
    """A DC curve whose output saturates towards -low_swing and +high_swing; its incremental gain is
    gain (1 - (output / swing)^2) on each side."""
    output = np.linspace(-0.999 * low_swing, 0.999 * high_swing, count)
    swing = np.where(output < 0, low_swing, high_swing)
    differential_input = swing / gain * np.arctanh(output / swing)
    return output, differential_input


def test_swing_ends_where_the_gain_falls_to_its_share():
    # gain (1 - (v / s)^2) falls to a share f at v = s sqrt(1 - f)
    output, differential_input = tanh_curve(1.0, 1.4)
    low, high = model.output_swing(output, differential_input)
    assert low == pytest.approx(-np.sqrt(0.9), abs=2e-3)
    assert high == pytest.approx(1.4 * np.sqrt(0.9), abs=2e-3)
    low, high = model.output_swing(-output[::-1], -differential_input[::-1])
    assert low == pytest.approx(-1.4 * np.sqrt(0.9), abs=2e-3)
    assert high == pytest.approx(np.sqrt(0.9), abs=2e-3)
    low, high = model.output_swing(output, differential_input, fraction=0.5)
    assert high == pytest.approx(1.4 * np.sqrt(0.5), abs=2e-3)


def test_swing_fails_on_a_curve_that_never_bends_or_is_garbled():
    differential_input = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(blocks.RunError):
        model.output_swing(1e4 * differential_input, differential_input)
    output, differential_input = tanh_curve(1.0, 1.0)
    broken = output.copy()
    broken[300] = np.nan
    with pytest.raises(blocks.RunError):
        model.output_swing(broken, differential_input)
    with pytest.raises(blocks.RunError):
        model.output_swing(output[::-1], differential_input[::-1])
    with pytest.raises(blocks.RunError):
        model.output_swing(output[:4], differential_input[:4])
    with pytest.raises(blocks.RunError):
        model.output_swing(output, differential_input[:-1])


def test_swing_ends_at_the_first_fall_going_outwards():
    output, differential_input = tanh_curve(1.0, 1.0)
    # one step at +0.3 V with a twentieth of the gain, then the full gain again
    index = int(np.searchsorted(output, 0.3))
    differential_input = differential_input.copy()
    differential_input[index + 1:] += 19 * (differential_input[index + 1] - differential_input[index])
    low, high = model.output_swing(output, differential_input)
    assert low == pytest.approx(-np.sqrt(0.9), abs=2e-3)
    assert output[index] < high < output[index + 1]


def test_ota_swing_extends_the_gain_curve_and_holds_the_gain_points_inside():
    output, differential_input = tanh_curve(1.2, 1.2)
    inside = np.abs(output) < 0.85
    up = {"voutd": output[output >= 0.85], "vind": differential_input[output >= 0.85]}
    down = {"voutd": output[output <= -0.85][::-1], "vind": differential_input[output <= -0.85][::-1]}
    inner = (output[inside], differential_input[inside])
    low, high = model.ota_swing(inner, [up, down], [-0.8, 0.8], "ota1")
    assert (low, high) == pytest.approx((-1.2 * np.sqrt(0.9), 1.2 * np.sqrt(0.9)), abs=2e-3)
    with pytest.raises(blocks.RunError):
        model.ota_swing(inner, [up, down], [-0.8, 1.2], "ota1")
    with pytest.raises(blocks.RunError):
        model.ota_swing(inner, [up, down], [-1.2, 0.8], "ota1")
    # a coarse sweep over the whole swing adds only its samples beyond the gain curve
    coarse = {"voutd": output[::40] + 1e-5, "vind": differential_input[::40]}
    extended, _ = model.extended_curve(inner, model.joined_curves([coarse]))
    assert np.all(np.diff(extended) > 0)
    assert len(extended) == inside.sum() + np.sum(np.abs(output[::40] + 1e-5) >= 0.85)


def test_joined_curves_count_the_common_start_once():
    up = {"voutd": np.array([1e-9, 0.1, 0.2]), "vind": np.array([0.0, 1e-5, 2e-5])}
    down = {"voutd": np.array([0.0, -0.1]), "vind": np.array([0.0, -1e-5])}
    output, _ = model.joined_curves([up, down])
    assert len(output) == 4 and np.all(np.diff(output) > 0)


# SNDR AGAINST LEVEL
LEVELS = np.arange(-80.0, 1.0, 10.0)
# a curve that rises 1 dB a dB from -70 dBFS, peaks at -10 dBFS and falls at full scale
SNDR = np.array([-10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 45.0])


def test_peak_and_dynamic_range_of_a_known_curve_in_either_order():
    assert model.peak_sndr(LEVELS, SNDR) == (60.0, -10.0)
    assert model.peak_sndr(LEVELS[::-1], SNDR[::-1]) == (60.0, -10.0)
    assert model.dynamic_range(LEVELS, SNDR) == pytest.approx(70.0)
    assert model.dynamic_range(LEVELS[::-1], SNDR[::-1]) == pytest.approx(70.0)
    # crossing between two levels: -5 dB at -75 and +5 dB at -65 read -70
    assert model.dynamic_range([-75.0, -65.0, -5.0], [-5.0, 5.0, 60.0]) == pytest.approx(70.0)
    assert model.dynamic_range([-75.0, -65.0, -5.0], [-15.0, 5.0, 60.0]) == pytest.approx(65 + 10 * 5 / 20)


def test_dynamic_range_takes_the_first_crossing_below_the_peak():
    # above 0 dB again at -80 dBFS, which the range does not reach
    sndr = SNDR.copy()
    sndr[0] = 3.0
    sndr[1] = -2.0
    assert model.dynamic_range(LEVELS, sndr) == pytest.approx(70 - 10 * 2 / 12)
    assert model.dynamic_range(LEVELS[::-1], sndr[::-1]) == pytest.approx(70 - 10 * 2 / 12)
    # a second peak lower down does not move the peak
    sndr[2] = 59.0
    assert model.peak_sndr(LEVELS, sndr) == (60.0, -10.0)
    assert model.peak_sndr(LEVELS[::-1], sndr[::-1]) == (60.0, -10.0)


def test_dynamic_range_fails_without_a_crossing_or_on_a_broken_curve():
    with pytest.raises(blocks.RunError):
        model.dynamic_range(LEVELS, SNDR + 20)
    with pytest.raises(blocks.RunError):
        model.dynamic_range(LEVELS, SNDR - 70)
    broken = SNDR.copy()
    broken[4] = np.nan
    for levels, sndr in ((LEVELS, broken), (LEVELS[:-1], SNDR), ([-10.0, -10.0, 0.0], [-1.0, 5.0, 10.0]), ([0.0], [5.0])):
        with pytest.raises(blocks.RunError):
            model.dynamic_range(levels, sndr)
        with pytest.raises(blocks.RunError):
            model.peak_sndr(levels, sndr)


def test_level_table_round_trip_and_broken_tables(tmp_path):
    path = tmp_path / model.LEVEL_TABLE
    rows = [(0.0, 45.0, 1.2, 1.5), (-6.02, 57.2, 0.7, 0.9), (-80.0, -10.0, 0.3, 0.4)]
    model.write_level_curve(str(path), rows)
    curve = model.read_level_curve(str(path))
    assert list(curve["level_dbfs"]) == [-80.0, -6.02, 0.0]
    assert list(curve["sndr_db"]) == [-10.0, 57.2, 45.0]
    assert list(curve["v2_peak_v"]) == [0.4, 0.9, 1.5]
    with pytest.raises(blocks.RunError):
        model.read_level_curve(str(tmp_path / "none.txt"))
    header = " ".join(model.LEVEL_COLUMNS) + "\n"
    for text in ("", "level sndr\n-80 1\n0 5\n", header + "-80 -10 0.3 0.4\n", header + "-80 -10 0.3 0.4\n0 x 1 1\n",
                 header + "-80 -10 0.3\n0 45 1 1\n", header + "-80 -10 0.3 0.4\n-80 45 1 1\n",
                 header + "-80 -10 0.3 0.4\n0 nan 1 1\n"):
        path.write_text(text)
        with pytest.raises(blocks.RunError):
            model.read_level_curve(str(path))


def test_levels_of_a_run_folder(tmp_path, monkeypatch, capsys):
    # Nominal parameters, three levels: the ideal loop is far above 0 dB at full scale and below it at -80 dBFS.
    (tmp_path / "model_params.txt").write_text("cs1 0.5\n")
    monkeypatch.setattr(model, "LEVELS_DBFS", (-80, 0))
    model.levels(str(tmp_path))
    printed = blocks.figures(capsys.readouterr().out)
    curve = model.read_level_curve(str(tmp_path / model.LEVEL_TABLE))
    assert list(curve["level_dbfs"]) == [-80.0, -6.02, 0.0]
    assert printed["peak_sndr_db"] == pytest.approx(max(curve["sndr_db"]))
    assert 60 < printed["dynamic_range_db"] < 80


def test_levels_without_model_parameters_fail(tmp_path):
    with pytest.raises(blocks.RunError):
        model.levels(str(tmp_path))


# ROWS ON LEVEL
def sweep_row(level, sndr, v2_peak=0.3):
    return (level, sndr, level - sndr, 0.2, v2_peak)


def test_worst_of_a_sweep_in_either_order():
    # -30 dBFS at 10 dB is the dip: -40 dBFS of noise and distortion, the least SNDR and the highest v2
    rows = [sweep_row(-50.0, 8.0), sweep_row(-30.0, 10.0, 1.1), sweep_row(-6.0, 56.0)]
    for order in (rows, rows[::-1]):
        worst = model.worst_of_sweep(order)
        assert worst["level_nd_worst_dbfs"] == pytest.approx(-40.0)
        assert worst["level_nd_worst_at_dbfs"] == -30.0
        assert worst["level_sndr_least_db"] == pytest.approx(8.0)
        assert worst["level_sndr_least_at_dbfs"] == -50.0
        assert worst["level_v2_peak_v"] == pytest.approx(1.1)


def test_worst_of_a_broken_sweep_fails():
    good = [sweep_row(-50.0, 8.0), sweep_row(-6.0, 56.0)]
    for rows in ([], good[:1], [row[:4] for row in good], [sweep_row(-50.0, np.nan), good[1]]):
        with pytest.raises(blocks.RunError):
            model.worst_of_sweep(rows)


def test_sweep_of_the_nominal_model(tmp_path):
    # The ideal loop at -50 and -6 dBFS: -64 to -68 dBFS of noise at either level, so the SNDR rises with the level.
    parameters = tmp_path / "model_params.txt"
    parameters.write_text("cs1 0.5\n")
    binary = model.compile_model(str(tmp_path))
    rows = model.level_sweep(binary, str(tmp_path), str(parameters), levels=(-50, -6))
    model.write_sweep(str(tmp_path / model.SWEEP_TABLE), rows)
    lines = (tmp_path / model.SWEEP_TABLE).read_text().split("\n")
    assert lines[0].split() == list(model.SWEEP_COLUMNS) and len(lines[1].split()) == len(model.SWEEP_COLUMNS)
    (low, low_sndr, low_noise, _, _), (high, high_sndr, high_noise, _, _) = sorted(rows)
    assert (low, high) == (-50.0, -6.0)
    assert high_sndr - low_sndr == pytest.approx(40, abs=4)
    assert low_noise == pytest.approx(low - low_sndr, abs=0.1)
    assert -70 < high_noise < -60 and -70 < low_noise < -60


def test_header_params_take_the_values_that_the_deck_defines(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.temp -40\n.param vdd=1.7\n.param level_dbfs=-30.0\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param settle=64\n.param level_dbfs=-6.0206\n.param amplitude={0.5*pow(10, level_dbfs/20)}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert blocks.header_params(str(deck)) == {"level_dbfs": "-30.0"}
    header.write_text(".param vdd=1.7\n")
    assert blocks.header_params(str(deck)) == {}
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(blocks.RunError):
        blocks.header_params(str(deck))
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(blocks.RunError):
        blocks.header_params(str(deck))
