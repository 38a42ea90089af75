import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "cpu_table.py")
SPEC = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)

NGSPICE = "cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n"
NESTED = "cd /tmp/copy && /opt/signoff/bin/signoff run signoff/mash.toml --only =spec --out {folder}/run -j 2\n"


# FOLDERS
def tool(folder, name, start, end, text="", command=NGSPICE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text(command.format(folder=folder))
    (folder / name).write_text(text)
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (end, end))


def finish(out, at=10000.0):
    (out / "report.json").write_text("{}\n")
    os.utime(out / "report.json", (at, at))


def deck_log(analysis=None, elapsed=None):
    lines = ["power_uw            =  2.457136e+01 from=  3.222660e-05 to=  7.910156e-05"]
    if elapsed is not None:
        lines.append(f"Total elapsed time (seconds) = {elapsed} ")
    if analysis is not None:
        lines.append(f"Total analysis time (seconds) = {analysis}")
    return "\n".join(lines) + "\n"


def two_benches(out, first, second):
    """Bench ota1_ac with runs of first and 2 s, bench top_dc with runs of second and 1 s."""
    tool(out / "spec/ota1_ac/tt_phase_1", "run.log", 100.0, 100.0 + first, deck_log(analysis=first - 0.5))
    tool(out / "spec/ota1_ac/tt_phase_2", "run.log", 200.0, 202.0, deck_log(analysis=1.5))
    tool(out / "spec/top_dc/tt", "run.log", 300.0, 300.0 + second, deck_log(analysis=second - 0.25, elapsed=second - 0.1))
    tool(out / "spec/top_dc/tt", "post.log", 400.0, 401.0, "code_faults = 0\ncpu_s_per_cycle = 0.125\n")
    tool(out / "spec/top_dc/ff_hot", "run.log", 500.0, 501.0, deck_log(analysis=0.75, elapsed=0.9))
    finish(out)


def lines_of(out):
    return cpu_table.table(cpu_table.read([str(out)])).split("\n")


# SECONDS AND ORDER
def test_runs_read_their_exact_seconds(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    runs = {(run.group, run.name): run for run in cpu_table.read([str(tmp_path)])}
    assert runs["ota1_ac", "tt_phase_1"].wall == 30.0
    assert runs["ota1_ac", "tt_phase_1"].analysis == 29.5
    assert runs["top_dc", "tt"].wall == 11.0  # 10 s of ngspice and 1 s of post
    assert (runs["top_dc", "tt"].analysis, runs["top_dc", "tt"].elapsed, runs["top_dc", "tt"].per_cycle) == (9.75, 9.9, 0.125)
    assert runs["top_dc", "ff_hot"].per_cycle is None
    assert runs["ota1_ac", "tt_phase_2"].elapsed is None


def test_larger_bench_comes_first(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    assert lines_of(tmp_path)[4:] == [
        "| ota1_ac | tt_phase_1 | 30.0 | 29.5 |  |  |",
        "| ota1_ac | tt_phase_2 | 2.0 | 1.5 |  |  |",
        "| ota1_ac | total | 32.0 | 31.0 |  |  |",
        "| top_dc | tt | 11.0 | 9.8 | 9.9 | 0.125 |",
        "| top_dc | ff_hot | 1.0 | 0.8 | 0.9 |  |",
        "| top_dc | total | 12.0 | 10.5 | 10.8 |  |",
        "| all | total | 44.0 | 41.5 |  |  |",
    ]


def test_order_follows_the_seconds_and_not_the_names(tmp_path):
    two_benches(tmp_path, 1.5, 40.0)
    assert lines_of(tmp_path)[4:] == [
        "| top_dc | tt | 41.0 | 39.8 | 39.9 | 0.125 |",
        "| top_dc | ff_hot | 1.0 | 0.8 | 0.9 |  |",
        "| top_dc | total | 42.0 | 40.5 | 40.8 |  |",
        "| ota1_ac | tt_phase_2 | 2.0 | 1.5 |  |  |",
        "| ota1_ac | tt_phase_1 | 1.5 | 1.0 |  |  |",
        "| ota1_ac | total | 3.5 | 2.5 |  |  |",
        "| all | total | 45.5 | 43.0 |  |  |",
    ]


def test_command_line_prints_the_table(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[-2] == "| all | total | 44.0 | 41.5 |  |  |"


# FAULTS
def test_fault_counts_its_tools_and_not_the_nested_run(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    fault = tmp_path / "faults/ci1_unit_missing"
    tool(fault, "patch.log", 1000.0, 1001.0, command="cd /tmp/copy && patch -p1 --batch --forward -i x.patch\n")
    tool(fault, "build.log", 1001.0, 1011.0, command="cd /tmp/copy && bash -eo pipefail -c 'make layout'\n")
    tool(fault, "run.log", 1011.0, 2011.0, command=NESTED)
    tool(fault / "run/spec/top_dc/tt", "run.log", 1100.0, 1140.0, deck_log(analysis=38.0, elapsed=39.5))
    tool(fault / "run/cells/integrator1", "extract.log", 1012.0, 1017.0, command="cd . && magic -dnull -noconsole x.tcl\n")
    finish(fault / "run", 2010.0)
    tool(tmp_path / "faults", "clean-1a2b3c4d.log", 900.0, 903.0, command="cd /tmp/copy && bash -eo pipefail -c 'make check-model'\n")

    lines = lines_of(tmp_path)
    assert lines[4:7] == [
        "| faults | ci1_unit_missing | 56.0 | 38.0 | 39.5 |  |",
        "| faults | clean-1a2b3c4d | 3.0 |  |  |  |",
        "| faults | total | 59.0 |  |  |  |",
    ]
    assert lines[-1] == "| all | total | 103.0 |  |  |  |"


def test_nested_run_without_its_folder_fails(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    tool(tmp_path / "faults/dropped_arc", "run.log", 1011.0, 2011.0, command=NESTED)
    with pytest.raises(cpu_table.TableError, match="folder"):
        cpu_table.read([str(tmp_path)])


def test_command_bench_with_its_own_deck_counts_the_command(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    folder = tmp_path / "spec/top_tone/tt"
    tool(folder, "command.log", 600.0, 700.0, "code_faults = 0\ncpu_s_per_cycle = 0.25\n", command="python3 -m meas.tone\n")
    (folder / "run.log").write_text(deck_log(analysis=80.0, elapsed=81.0))
    finish(tmp_path)
    runs = {(run.group, run.name): run for run in cpu_table.read([str(tmp_path)])}
    assert (runs["top_tone", "tt"].wall, runs["top_tone", "tt"].analysis, runs["top_tone", "tt"].per_cycle) == (100.0, 80.0, 0.25)


# FAILURES
def test_log_without_its_command_file_fails(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    (tmp_path / "spec/ota1_ac/tt_phase_2/run.log.cmd").unlink()
    with pytest.raises(cpu_table.TableError, match="no run.log.cmd"):
        cpu_table.read([str(tmp_path)])
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run.log.cmd" in result.stderr


def test_command_file_without_its_log_fails(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    (tmp_path / "spec/top_dc/tt/post.log").unlink()
    assert cpu_table.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("log, line", [
    ("run.log", "Total analysis time (seconds) = 6.0.3"),
    ("run.log", "Total elapsed time (seconds) = "),
    ("run.log", "Total analysis time (seconds) = nan"),
    ("post.log", "cpu_s_per_cycle = fast"),
])
def test_garbled_time_line_fails(tmp_path, log, line):
    two_benches(tmp_path, 30.0, 10.0)
    path = tmp_path / "spec/top_dc/ff_hot" / log
    if log == "post.log":
        tool(path.parent, log, 501.0, 502.0)
    stamp = path.stat().st_mtime
    path.write_text(line + "\n")
    os.utime(path, (stamp, stamp))
    with pytest.raises(cpu_table.TableError):
        cpu_table.read([str(tmp_path)])


def test_two_time_lines_of_one_kind_fail(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    path = tmp_path / "spec/ota1_ac/tt_phase_2/run.log"
    path.write_text(deck_log(analysis=1.5) + deck_log(analysis=2.5))
    os.utime(path, (202.0, 202.0))
    with pytest.raises(cpu_table.TableError, match="2 lines"):
        cpu_table.read([str(tmp_path)])


def test_unfinished_or_later_run_fails(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    os.utime(tmp_path / "spec/top_dc/ff_hot/run.log", (20000.0, 20000.0))
    with pytest.raises(cpu_table.TableError, match="after report.json"):
        cpu_table.read([str(tmp_path)])
    (tmp_path / "report.json").unlink()
    with pytest.raises(cpu_table.TableError, match="not finished"):
        cpu_table.read([str(tmp_path)])


def test_log_older_than_its_command_file_fails(tmp_path):
    two_benches(tmp_path, 30.0, 10.0)
    os.utime(tmp_path / "spec/ota1_ac/tt_phase_2/run.log", (150.0, 150.0))
    with pytest.raises(cpu_table.TableError, match="older"):
        cpu_table.read([str(tmp_path)])
