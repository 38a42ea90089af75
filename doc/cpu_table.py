import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

TOOL_LOGS = ("run.log", "post.log", "command.log")
ANALYSIS = "Total analysis time (seconds)"
ELAPSED = "Total elapsed time (seconds)"
PER_CYCLE = "cpu_s_per_cycle"
CYCLE_BENCHES = ("top_dc", "top_tone")
HEADER = ("Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. "
          "Every tool runs on one core, so they stand for CPU seconds.")


class TableError(Exception):
    """A run folder that can't be timed. The table is not printed."""


@dataclasses.dataclass
class Run:
    group: str
    name: str
    wall: float
    analysis: float = None
    elapsed: float = None
    per_cycle: float = None


# READING
def tool_seconds(log):
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise TableError(f"{log} has no {command.name}, so its start is unknown")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TableError(f"{log} is older than its {command.name}")
    return seconds


def paired_logs(folder, names=None):
    """The logs of the given names in a folder, or all of them. A .cmd without its log is an error, as is a log without its .cmd."""
    if names is None:
        names = sorted({path.name for path in folder.glob("*.log")} | {path.name[:-4] for path in folder.glob("*.log.cmd")})
    for name in names:
        if (folder / f"{name}.cmd").is_file() and not (folder / name).is_file():
            raise TableError(f"{folder / name}.cmd has no log")
    return [folder / name for name in names if (folder / name).is_file()]


def figure(path, label):
    """The number on the one line 'label = number' of a log, or None where there is none."""
    found = re.findall(rf"(?m)^[ \t]*{re.escape(label)}[ \t]*=(.*)$", path.read_text(errors="replace"))
    if len(found) > 1:
        raise TableError(f"{path} holds {len(found)} lines of {label}, where one is expected")
    if not found:
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{path}: garbled line '{label} ={found[0]}'") from None
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{path}: {label} = {value} is no time")
    return value


def check_finished(out):
    """signoff writes report.json (run) or spec/values.csv (sim) once every tool has ended."""
    marker = next((path for path in (out / "report.json", out / "spec" / "values.csv") if path.is_file()), None)
    if marker is None:
        raise TableError(f"{out} has neither report.json nor spec/values.csv, so its run has not finished")
    for command in out.rglob("*.cmd"):
        log = command.with_suffix("")
        if log.is_file() and log.stat().st_mtime > marker.stat().st_mtime:
            raise TableError(f"{log} was written after {marker.name}, so it is not of this run")


def spec_run(folder, group):
    # A command bench that runs its own deck leaves that deck's run.log with no .cmd: its command's time holds it.
    if (folder / "command.log.cmd").is_file():
        logs = paired_logs(folder, ("command.log",))
    else:
        logs = paired_logs(folder, TOOL_LOGS)
    if not logs:
        raise TableError(f"{folder} holds no tool log")
    run = Run(group, folder.name, sum(tool_seconds(log) for log in logs))

    # ngspice figures
    deck = folder / "run.log"
    if deck.is_file():
        run.analysis, run.elapsed = figure(deck, ANALYSIS), figure(deck, ELAPSED)
    if folder.parent.name in CYCLE_BENCHES:
        found = [value for log in logs if (value := figure(log, PER_CYCLE)) is not None]
        if len(found) > 1:
            raise TableError(f"both logs of {folder} hold {PER_CYCLE}")
        run.per_cycle = found[0] if found else None
    return run


def spec_runs(out, prefix=""):
    spec = out / "spec"
    if not spec.is_dir():
        return []
    return [spec_run(folder, prefix + bench.name)
            for bench in sorted(spec.iterdir()) if bench.is_dir()
            for folder in sorted(bench.iterdir()) if folder.is_dir()]


def nested_seconds(out):
    """Every tool of a signoff run that a fault started in its copy of the project: its bench runs and the rest."""
    check_finished(out)
    runs = spec_runs(out)
    seconds = sum(run.wall for run in runs)
    for command in sorted(out.rglob("*.cmd")):
        log = command.with_suffix("")
        if log.name in TOOL_LOGS and log.parent.parent.parent == out / "spec":
            continue
        if not log.is_file():
            raise TableError(f"{command} has no log")
        seconds += tool_seconds(log)
    return seconds, runs


def fault_run(folder, group):
    """Patch, build and command of a fault, and the signoff run that judges its copy."""
    logs, run, inner = paired_logs(folder), Run(group, folder.name, 0.0), []
    if not logs:
        raise TableError(f"{folder} holds no tool log")
    for log in logs:
        # A nested signoff run has jobs side by side, so its own wall time is no CPU time. Its tools are counted instead.
        if re.search(r"\bsignoff run\b", log.with_name(log.name + ".cmd").read_text()):
            out = log.with_suffix("")
            if not out.is_dir():
                raise TableError(f"{log} ran signoff, but its folder {out} is missing")
            seconds, runs = nested_seconds(out)
            run.wall += seconds
            inner += runs
        else:
            run.wall += tool_seconds(log)

    # ngspice figures
    for key in ("analysis", "elapsed"):
        values = [getattr(one, key) for one in inner]
        if values and None not in values:
            setattr(run, key, sum(values))
    return run


def fault_runs(out, group):
    faults = out / "faults"
    if not faults.is_dir():
        return []
    runs = [fault_run(path, group) for path in sorted(faults.iterdir()) if path.is_dir()]
    return runs + [Run(group, log.stem, tool_seconds(log)) for log in paired_logs(faults)]


def read(outs):
    runs = []
    for out in outs:
        out = Path(out)
        if not out.is_dir():
            raise TableError(f"{out} is no folder")
        check_finished(out)
        prefix = f"{out.name}/" if len(outs) > 1 else ""
        found = spec_runs(out, prefix) + fault_runs(out, prefix + "faults")
        if not found:
            raise TableError(f"{out} holds no bench run and no fault")
        runs += found
    return runs


# TABLE
def total(values):
    return sum(values) if values and None not in values else None


def cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def row(group, name, wall, analysis, elapsed, per_cycle=None):
    return f"| {group} | {name} | {cell(wall)} | {cell(analysis)} | {cell(elapsed)} | {cell(per_cycle, 3)} |"


def table(runs):
    groups = {}
    for run in runs:
        groups.setdefault(run.group, []).append(run)
    order = sorted(groups, key=lambda group: (-sum(run.wall for run in groups[group]), group))

    lines = [HEADER, "",
             "| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |",
             "|---|---|---:|---:|---:|---:|"]
    for group in order:
        members = sorted(groups[group], key=lambda run: (-run.wall, run.name))
        lines += [row(group, run.name, run.wall, run.analysis, run.elapsed, run.per_cycle) for run in members]
        lines.append(row(group, "total", sum(run.wall for run in members),
                         total([run.analysis for run in members]), total([run.elapsed for run in members])))
    lines.append(row("all", "total", sum(run.wall for run in runs),
                     total([run.analysis for run in runs]), total([run.elapsed for run in runs])))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the bench runs and faults of finished signoff output folders, as Markdown.")
    parser.add_argument("outs", nargs="+", metavar="FOLDER", help="a signoff output folder, such as build/signoff/mash")
    given = parser.parse_args(argv)
    try:
        print(table(read(given.outs)))
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
