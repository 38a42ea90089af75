"""OTA1's input offset over the mismatch samples of an ota1_dc run: python3 -m meas.offsets FOLDER [--shift]."""

import argparse
import math
import os
import re

import numpy as np

from . import bench, codes

BENCH = "ota1_dc"
FIGURE = "offset_mv"
LEAST_SAMPLES = 8
# no offset reaches this, and the deck starts its measure at 1 V
LARGEST_MV = 100.0


def read_offset(path):
    """The offset in mV that one run's log prints."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise codes.RecordError(f"cannot read {path}: {error.strerror}") from error
    if re.search(r"(?mi)^\s*error", text):
        raise codes.RecordError(f"{path} holds an error of ngspice")
    lines = re.findall(rf"(?m)^{FIGURE}\s*=\s*(.*?)\s*$", text)
    if len(lines) != 1:
        raise codes.RecordError(f"{path} holds {len(lines)} lines of {FIGURE}, where one is expected")
    try:
        value = float(lines[0])
    except ValueError as error:
        raise codes.RecordError(f"{path} prints {FIGURE} as '{lines[0]}', which is not a number") from error
    if not math.isfinite(value) or abs(value) >= LARGEST_MV:
        raise codes.RecordError(f"{path} prints {FIGURE} = {lines[0]}, which no offset can take")
    return value


def sample_offsets(folder, corner="tt", least=LEAST_SAMPLES):
    """Offset of every mismatch sample of the bench at the corner, by sample number.

    signoff runs sample k in spec/ota1_dc/CORNER_sample_k with seed k. The samples must run from 1 with no gap.
    """
    runs = os.path.join(folder, "spec", BENCH)
    if not os.path.isdir(runs):
        raise codes.RecordError(f"{runs} is missing")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(runs)) if match)
    if len(numbers) < least:
        raise codes.RecordError(f"{runs} holds {len(numbers)} samples at {corner}, {least} at least are needed")
    if numbers != list(range(1, len(numbers) + 1)):
        raise codes.RecordError(f"the samples at {corner} in {runs} are not numbered 1 to {len(numbers)}")
    return {number: read_offset(os.path.join(runs, f"{corner}_sample_{number}", "run.log")) for number in numbers}


def spread(values):
    """Mean and sigma of the samples, the sigma taken about their mean with n - 1 degrees of freedom."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise codes.RecordError("a sigma needs two samples at least")
    if not np.all(np.isfinite(values)):
        raise codes.RecordError("a sample's offset is not finite")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="--out folder of signoff sim ... ota1_dc --samples N")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--least", type=int, default=LEAST_SAMPLES, help="fewest samples accepted")
    parser.add_argument("--shift", action="store_true", help="print only three sigma in V, for top_dc's ota1_offset")
    given = parser.parse_args()
    offsets = sample_offsets(given.folder, given.corner, given.least)
    mean, sigma = spread(list(offsets.values()))
    shift = 3 * sigma * 1e-3
    if given.shift:
        print(f"{shift:.4e}")
        return
    print("| sample | offset_mv |")
    print("|---|---|")
    for number, value in offsets.items():
        print(f"| {number} | {value:.4f} |")
    print(f"samples = {len(offsets)}")
    print(f"mean_mv = {mean:.4f}")
    print(f"sigma_mv = {sigma:.4f}")
    print(f"three_sigma_v = {shift:.4e}")


if __name__ == "__main__":
    bench.run(main)
