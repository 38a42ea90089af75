import argparse
import os

import numpy as np

from . import blocks

ROOT = blocks.ROOT
DECK = os.path.join(ROOT, "benches/ota1_slew.sp")
PERIOD = 1 / 256e3

# STEPS OF THE DECK
# Differential input and DAC code of each step cycle. v1 moves by about half of input - code, up and back down, for
# four sizes: 0.05 V at level 0, then 0.25, 0.5 and 0.75 V with the DAC at +1 or -1, as the modulator makes them.
STEPS = ((0.1, 0), (-0.1, 0), (0.5, 1), (-0.5, -1), (0.0, -1), (0.0, 1), (-0.5, 1), (0.5, -1))
LEVELS = tuple(level for level, _ in STEPS)
CODES = tuple(code for _, code in STEPS)
RESET_CYCLES = 12
READ_EARLY = 10e-9  # s, before the end of each phase 1
OPEN_LEAD = 5e-9  # s, before p2e starts to open
# the up and down step of 0.5 V of v1, a full DAC step
FULL_STEPS = (4, 5)
# Cs1 / Ci1 of the plan: the charge left on Cs1 when p2e opens, in volts of v1, is this times the summing nodes' offset
# from where they settle.
CS1 = 0.5

# The slope of a step is read between these shares of its height.
SLEW_LOW, SLEW_HIGH = 0.25, 0.6


def read_times(period=PERIOD, cycles=RESET_CYCLES, count=len(LEVELS)):
    """End of each phase 1 from the one before the first step: v1 before step 0, then after each step."""
    return np.array([(cycles + j + 0.75) * period - READ_EARLY for j in range(count + 1)])


def open_times(time, p2e, period=PERIOD, cycles=RESET_CYCLES, count=len(LEVELS)):
    """Just before p2e opens at the end of the phase 2 of each step: OPEN_LEAD before it has fallen by a tenth of its
    swing. The edge that opens it kicks the bottom plates by about 1 mV from a nanosecond before that point."""
    time = np.asarray(time, dtype=float)
    p2e = np.asarray(p2e, dtype=float)
    level = 0.9 * np.max(p2e) + 0.1 * np.min(p2e)
    if np.max(p2e) - np.min(p2e) < 0.5:
        raise blocks.RunError("p2e never switches in the step record")
    found = []
    for step in range(count):
        start = phase2_start(step, period, cycles) + period / 4
        stop = phase2_start(step + 1, period, cycles) - period / 4
        window = np.flatnonzero((time >= start) & (time <= stop))
        falls = [k for k in window[1:] if p2e[k - 1] >= level > p2e[k]]
        if len(falls) != 1:
            raise blocks.RunError(f"p2e falls {len(falls)} times at the end of the phase 2 of step {step}")
        k = falls[0]
        found.append(time[k - 1] + (time[k] - time[k - 1]) * (p2e[k - 1] - level) / (p2e[k - 1] - p2e[k]) - OPEN_LEAD)
    return np.array(found)


def phase2_start(step, period=PERIOD, cycles=RESET_CYCLES):
    return (cycles + step + 0.75) * period


def slew_rate(time, output, start, settled):
    """Mean slope of the output between 25 % and 60 % of its step, which begins at start and has settled at settled.

    The levels stay clear of the kick at the start of the transfer and of the slower tail, so a step that slews
    shows its slew rate.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(time) != len(output) or len(time) < 10 or not time[0] <= start < settled <= time[-1]:
        raise blocks.RunError("the step record does not span the step")
    first = float(np.interp(start, time, output))
    step = float(np.interp(settled, time, output)) - first
    if abs(step) < 0.1:
        raise blocks.RunError(f"the output stepped by {step:.3f} V only, too little to read a slew rate")
    inside = (time >= start) & (time <= settled)
    moved = (output[inside] - first) / step
    times = time[inside]

    def crossing(level):
        index = np.flatnonzero(moved >= level)
        if len(index) == 0 or index[0] == 0:
            raise blocks.RunError(f"the step never crosses {level:.0%} of its height after its start")
        k = index[0]
        return times[k - 1] + (times[k] - times[k - 1]) * (level - moved[k - 1]) / (moved[k] - moved[k - 1])

    return (SLEW_HIGH - SLEW_LOW) * abs(step) / (crossing(SLEW_HIGH) - crossing(SLEW_LOW))


def check_record(time, columns, period=PERIOD, count=len(LEVELS)):
    time = np.asarray(time, dtype=float)
    if any(len(column) != len(time) for column in columns) or len(time) < 10:
        raise blocks.RunError("the step record's columns differ in length or are too short")
    if time[0] > read_times(period, count=count)[0] or time[-1] < read_times(period, count=count)[-1]:
        raise blocks.RunError("the step record does not span the reads of every step")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(column)) for column in columns):
        raise blocks.RunError("the step record holds a value that is not finite")


def settled_steps(time, output, period=PERIOD, count=len(LEVELS)):
    """v1 moved by each step, read at the end of the phase 1 after it."""
    check_record(time, [output], period, count)
    return np.diff(np.interp(read_times(period, count=count), time, output))


def left_charge(time, summing, bottom, reference, p2e, codes=CODES, period=PERIOD, cs1=CS1):
    """Charge that each step leaves on Cs1 when p2e opens, in volts of v1.

    summing is the difference of the summing nodes (the OTA's input, positive where it still drives v1 up), bottom
    that of Cs1's bottom plates, which the DAC drives to code times the reference difference in phase 2. The charge
    left is Cs1 / Ci1 times the summing nodes' offset from where they settle in the next phase 1, plus the bottom
    plates' offset from their DAC level.
    """
    count = len(codes)
    check_record(time, [summing, bottom, reference, p2e], period, count)
    opening = open_times(time, p2e, period, count=count)
    level = np.asarray(codes) * np.interp(opening, time, reference)
    at_open = np.interp(opening, time, summing) + np.interp(opening, time, bottom) - level
    settled = np.interp(read_times(period, count=count)[1:], time, summing)
    return cs1 * (at_open - settled)


def settled_shares(steps, left):
    """Share of each step's charge that reaches Ci1: the step that v1 made over the step it would have made."""
    steps = np.asarray(steps, dtype=float)
    left = np.asarray(left, dtype=float)
    if steps.shape != left.shape or steps.size == 0:
        raise blocks.RunError(f"{steps.size} steps cannot pair with {left.size} charges left behind")
    if np.any(np.abs(steps) < 0.01):
        raise blocks.RunError("a step moved v1 by less than 10 mV, too little to read its share")
    return steps / (steps + left)


def worst_loss_pct(shares, skip=(0, 1)):
    """Charge left behind in %, of the step that loses most (by magnitude, with its sign); the small steps, which
    only anchor the model's table, are left out."""
    losses = [100 * (1 - share) for index, share in enumerate(shares) if index not in skip]
    if not losses:
        raise blocks.RunError("no step beyond the small ones")
    return float(max(losses, key=abs))


def transfer_table(steps, shares):
    """Model points: the mean size that each pair of up and down steps would have made with all its charge, which
    the model's transfer starts from, and the mean share that settles."""
    steps = np.asarray(steps, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if steps.size % 2 or steps.size != shares.size:
        raise blocks.RunError("the steps do not come in pairs of up and down")
    points = []
    for pair in range(steps.size // 2):
        up, down = 2 * pair, 2 * pair + 1
        size = (abs(steps[up] / shares[up]) + abs(steps[down] / shares[down])) / 2
        share = (shares[up] + shares[down]) / 2
        points.append((float(size), float(share)))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise blocks.RunError("the step sizes do not grow")
    return points


def measure(folder):
    """Runs the deck in folder at signoff's corner and returns the model parameters and the figures."""
    record_path = os.path.join(folder, "slew.txt")
    if os.path.exists(record_path):
        os.remove(record_path)
    params = {}
    for index, (level, code) in enumerate(STEPS):
        params[f"step{index + 1}"] = level
        params[f"code{index + 1}"] = code
    blocks.run_deck(DECK, folder, params=params)
    record = blocks.read_curve(record_path)
    time = next((values for name, values in record.items() if name.lower() == "time"), None)
    p2e = next((values for name, values in record.items() if name.lower() == "v(p2e)"), None)
    if time is None or p2e is None or any(name not in record for name in ("vd", "vx", "vb", "vr")):
        raise blocks.RunError(f"{record_path} has no columns time, vd, vx, vb, vr and v(p2e)")
    steps = settled_steps(time, record["vd"])
    left = left_charge(time, record["vx"], record["vb"], record["vr"], p2e)
    shares = settled_shares(steps, left)
    up = FULL_STEPS[0]
    rate = slew_rate(time, record["vd"], phase2_start(up), phase2_start(up + 1) - READ_EARLY)
    parameters = {"ota1_slew": rate}
    for index, (size, share) in enumerate(transfer_table(steps, shares)):
        parameters[f"ota1_step_{index}"] = size
        parameters[f"ota1_settled_{index}"] = share
    figures = {"slew_v_per_us": rate * 1e-6, "step_v": float(steps[up])}
    for index, (step, share) in enumerate(zip(steps, shares)):
        figures[f"step_{index}_v"] = float(step)
        figures[f"loss_{index}_pct"] = 100 * (1 - float(share))
    figures["small_step_gain"] = float(np.mean(steps[:2] / np.array(LEVELS[:2])))
    figures["full_step_gain"] = float(np.mean([steps[k] / (LEVELS[k] - CODES[k]) for k in FULL_STEPS]))
    figures["step_loss_pct"] = worst_loss_pct(shares)
    return parameters, figures


def main():
    parser = argparse.ArgumentParser(description="Command bench of OTA1's slewing: eight steps of the first "
                                     "integrator, the charge that each one transfers, and the slew rate.")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    given = parser.parse_args()
    folder = given.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocks.RunError("no run folder: give --folder or set SIGNOFF_DIR")
    _, figures = measure(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    blocks.run_command(main)
