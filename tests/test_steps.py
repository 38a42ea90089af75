import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "comb_placement.sp")
PERIOD = 3.90625e-6


def run_case(folder, *changes):
    """Runs the comb placement deck with each (old, new) text change; returns the exit code and the log."""
    with open(CASE) as handle:
        text = handle.read()
    text = text.replace("../../benches/steps.inc", os.path.join(ROOT, "benches", "steps.inc"))
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def shifts(log):
    return {name: float(value) for name, value in re.findall(r"^comb (\w+) (\S+)$", log, re.MULTILINE)}


def test_comb_moves_onto_the_edges_of_the_deck(tmp_path):
    code, log = run_case(tmp_path)
    assert code == 0, log
    assert not re.search(r"^\s*Error", log, re.MULTILINE)
    assert "placement_done = 1" in log
    # each edge crosses mid-supply 0.5 ns after it starts; the stage-2 corners follow its strobe, 0.5 ns after p2e
    expected = {"release_rise": 2.5e-9, "phase_rise": 30.5e-9, "release_fall": 2.5e-9, "phase_fall": 31.0e-9}
    assert shifts(log) == pytest.approx(expected, abs=0.1e-9)


@pytest.mark.parametrize("changes", [
    # the early clock of phase 2 renamed, so its probe finds no vector
    [("vp2e p2e 0", "vp2e p2x 0"), ("rp2e p2e 0", "rp2e p2x 0")],
    # the strobe never rises
    [("vclk clk 0 pulse(0 {vdd}", "vclk clk 0 pulse(0 0")],
    # the strobe 5 ns after the rise of p2e
    [("{3*period/4+30.5n}", "{3*period/4+35.5n}")],
    # p2e falls 26 ns after the rising edge, too near the rise of p1e for the corners between
    [("vp2e p2e 0 pulse(0 {vdd} {3*period/4+30n} 1n 1n {period/2-29n}", "vp2e p2e 0 pulse(0 {vdd} {3*period/4+30n} 1n 1n {period/2-5n}")],
    # the early clock of phase 1 late by 200 ns
    [("{period/4+30n}", "{period/4+230n}")],
])
def test_a_missing_or_misplaced_edge_ends_the_run(tmp_path, changes):
    code, log = run_case(tmp_path, *changes)
    assert code != 0
    assert re.search(r"^Error: comb placement", log, re.MULTILINE)
    assert "placement_done" not in log
    assert not shifts(log)
