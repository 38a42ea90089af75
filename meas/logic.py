import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COMPARED = 4096  # outputs that the self-checking bench must compare
CHECKED = 32  # clocks that the reset test must look at
CORNERS = ("slow", "fast")
NO_PATH = 1e20  # OpenSTA's slack where nothing is constrained is about 1e30

PLATFORM_RUN = os.path.join("sky130hd", "dcf", "base")

# each metric is a count of violations, all summed into one figure
VIOLATION_METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"],
}


class LogicError(Exception):
    pass


# LOG AND REPORT READING
def single_count(text, name, source):
    found = re.findall(rf"(?m)^{re.escape(name)} = (-?\d+)\s*$", text)
    if len(found) != 1:
        raise LogicError(f"{source} holds {len(found)} lines '{name} = N', where one is expected")
    return int(found[0])


def require_end(text, end, source):
    if not re.search(rf"(?m)^{re.escape(end)}\s*$", text):
        raise LogicError(f"{source} has no line '{end}', so the bench did not reach its end")


def bench_failures(text, source="dcf_tb log"):
    """Mismatches of the self-checking bench, plus one if it compared too few outputs."""
    require_end(text, "dcf_tb done", source)
    compared = single_count(text, "compared", source)
    mismatches = single_count(text, "mismatches", source)
    if compared < 0 or mismatches < 0:
        raise LogicError(f"{source} gives a negative count")
    return mismatches + (1 if compared < COMPARED else 0)


def unknown_outputs(text, source="dcf_reset_tb log"):
    require_end(text, "dcf_reset_tb done", source)
    checked = single_count(text, "checked", source)
    unknown = single_count(text, "unknown_outputs", source)
    if checked < CHECKED:
        raise LogicError(f"{source} looked at {checked} clocks, fewer than {CHECKED}")
    if unknown < 0:
        raise LogicError(f"{source} gives a negative count")
    return unknown


def corner_slacks(text, source="corner report"):
    """Slack in ns of each (corner, check) from lines 'CORNER setup|hold SLACK'."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise LogicError(f"{source}, line {number}: cannot read '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise LogicError(f"{source}, line {number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise LogicError(f"{source}, line {number}: {fields[1]} slack {fields[2]} means no constrained path")
        key = (fields[0], fields[1])
        if key in slacks:
            raise LogicError(f"{source} gives {fields[1]} slack at {fields[0]} twice")
        slacks[key] = value
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise LogicError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


def violations(metrics):
    """Sum of the violation counts, from {file name: metrics dictionary}."""
    total = 0
    for name, keys in VIOLATION_METRICS.items():
        if name not in metrics:
            raise LogicError(f"no metrics from {name}")
        for key in keys:
            value = metrics[name].get(key)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise LogicError(f"{name} gives {key} as {value!r}, where a count is expected")
            total += value
    return total


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(folder):
    metrics = {}
    for name in VIOLATION_METRICS:
        path = os.path.join(folder, name)
        try:
            metrics[name] = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise LogicError(f"{path} is not JSON: {error}") from error
        if not isinstance(metrics[name], dict):
            raise LogicError(f"{path} holds no table of metrics")
    return metrics


# RUNS
def work_folder(kind):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", kind)
    os.makedirs(folder, exist_ok=True)
    return os.path.abspath(folder)


def run(command, log_path, cwd, env=None):
    try:
        with open(log_path, "w") as log:
            code = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is not installed") from error
    if code != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise LogicError(f"{command[0]} exited with {code}; {log_path} ends with:\n" + "\n".join(tail))
    return read_text(log_path)


def simulate(folder, top, sources):
    missing = [path for path in sources if not os.path.isfile(os.path.join(ROOT, path))]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image, *[os.path.join(ROOT, path) for path in sources]],
        os.path.join(folder, f"{top}_compile.log"), folder)
    return run(["vvp", "-n", image], os.path.join(folder, f"{top}.log"), folder)


def bench():
    folder = work_folder("bench")

    text = simulate(folder, "dcf_reset_tb", ["rtl/dcf_reset_tb.sv", "rtl/dcf.sv"])
    unknown = unknown_outputs(text)

    # The model runs with its nominal parameters, so no plusarg is given.
    text = simulate(folder, "dcf_tb", ["rtl/dcf_tb.sv", "rtl/dcf.sv", "model/mash11.sv"])
    failures = bench_failures(text)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def flow():
    folder = work_folder("flow")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise LogicError(f"{name} is not set")

    # ORFS skips steps whose results exist, so every run starts from an empty folder.
    work_home = os.path.join(folder, "orfs")
    shutil.rmtree(work_home, ignore_errors=True)
    os.makedirs(work_home)

    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'dcf', 'config.mk')}",
               f"WORK_HOME={work_home}", "NUM_CORES=2"]
    start = time.monotonic()
    run(command, os.path.join(folder, "flow.log"), folder)
    print(f"flow wall time {time.monotonic() - start:.0f} s", file=sys.stderr)

    reports = os.path.join(work_home, "reports", PLATFORM_RUN)
    slacks = corner_slacks(read_text(os.path.join(reports, "6_finish_corners.rpt")))
    count = violations(read_metrics(os.path.join(work_home, "logs", PLATFORM_RUN)))

    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"violations = {count}")


def main():
    parser = argparse.ArgumentParser(description="Benches of the noise-cancellation filter")
    parser.add_argument("bench", choices=["bench", "flow"])
    options = parser.parse_args()
    try:
        if options.bench == "bench":
            bench()
        else:
            flow()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
