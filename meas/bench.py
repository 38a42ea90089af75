"""Shared reading of a modulator bench's record for the post scripts."""

import argparse
import os
import re
import sys

from . import codes, dcf

PERIOD = 1 / 256e3


def arguments(description, extra):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--record", help="wrdata file (default: codes.txt in $SIGNOFF_DIR)")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period in s")
    parser.add_argument("--first-edge", type=float, required=True, help="time of the first rising clock edge in s")
    parser.add_argument("--settle", type=int, required=True, help="cycles dropped before the record")
    parser.add_argument("--vdd", type=float, help="logic high level (default: $SIGNOFF_VDD)")
    extra(parser)
    return parser.parse_args()


def combined(options):
    """Y of every cycle after the settling cycles, and the record's table.

    The count of code faults is printed first. A record that holds one gives no other figure.
    """
    path = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    vdd = options.vdd or float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise codes.RecordError("no logic level: give --vdd or set SIGNOFF_VDD")
    table = codes.read_table(path)
    y1, y2, faults = codes.stage_codes(table, options.period, vdd, options.first_edge)
    print(f"code_faults = {faults}")
    if faults:
        raise codes.RecordError(f"{faults} codes change between decisions or read both-high, so the record gives no figure")
    output = dcf.combine(y1, y2)
    options.cycles = len(y1)
    if len(output) <= options.settle:
        raise codes.RecordError(f"the record has {len(output)} cycles, no more than the {options.settle} settling cycles")
    return output[options.settle:], table


def cpu_seconds(log_path):
    """CPU seconds of the analysis, from the line that ngspice's 'rusage time' prints."""
    try:
        text = open(log_path).read()
    except OSError as error:
        raise codes.RecordError(f"cannot read {log_path}: {error.strerror}") from error
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise codes.RecordError(f"{log_path} holds {len(found)} lines of analysis time, where one is expected")
    return float(found[0])


def cpu_per_cycle(options, cycles):
    folder = os.path.dirname(options.record) if options.record else os.environ.get("SIGNOFF_DIR", ".")
    return cpu_seconds(os.path.join(folder, "run.log")) / cycles


def run(main):
    try:
        main()
    except (codes.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
