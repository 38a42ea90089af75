"""Code faults, thresholds and summing-node kick of a quantizer bench: python3 -m meas.quantizer --stage 1."""

import argparse
import os

import numpy as np

from . import bench, codes

PERIOD = 1 / 256e3


class Stage:
    def __init__(self, outputs, decision, column, nominal, suffix, error_name, error_scale):
        self.outputs = outputs
        self.decision = decision  # first decision edge, s
        self.column = column  # swept input in the record
        self.nominal = nominal
        self.suffix = suffix
        self.error_name = error_name
        self.error_scale = error_scale


# Stage 1 samples v1 in volts at the rising clock edges (T/4 + kT), stage 2 q2 in steps at the falling edges.
STAGES = {
    1: Stage(("y1p", "y1m"), PERIOD / 4, "v1", 0.25, "_v", "threshold_error_mv", 1e3),
    2: Stage(("y2p", "y2m"), 3 * PERIOD / 4, "q2", 0.5, "", "threshold_error", 1.0),
}

KICK_LEAD = 2e-9  # s, before the strobe's mid-level crossing
KICK_WINDOW = 8e-9  # s, after it, inside the gap before the reset phase


def column(table, name):
    for key, values in table.items():
        if key == name or key.endswith(f"({name})") or key.endswith(f".{name})"):
            return values
    raise codes.RecordError(f"the record has no column {name} (it has {', '.join(table)})")


def decision_inputs(table, name, period, decision, cycles):
    """Swept input at each decision edge, decision + k period for k = 0 .. cycles - 1."""
    time = column(table, "time")
    values = column(table, name)
    first = int(np.argmin(np.abs(time - decision)))
    picks = first + codes.READS * np.arange(cycles)
    if picks[-1] >= len(values):
        raise codes.RecordError(f"the record ends before decision {cycles - 1}")
    return values[picks]


REVERSAL_SPAN = 2  # decisions


def crossings(levels, inputs, boundary):
    """Input estimates of each crossing of boundary, split by direction, and the count of reversals.

    A code is above the boundary when it is at least boundary (1 for the upper threshold, 0 for the lower). Each
    estimate is the middle of the inputs at the two decisions around the first step of the crossing.

    A comparator whose threshold moves against its last decision can step back against a slow input right after a
    crossing, and cross again with it. Such a reversal must follow a crossing within REVERSAL_SPAN decisions and be
    undone within as many; it is counted, and the crossing keeps its first step. Any other step against the input is
    refused.
    """
    above = np.asarray(levels) >= boundary
    rising, falling = [], []
    reversals = 0
    last = None  # decision and direction of the last step with the input
    reversed_at = None
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        change = inputs[k] - inputs[k - 1]
        up = bool(above[k])
        if change != 0 and (change > 0) == up:
            if reversed_at is not None:
                if up != last[1] or k - reversed_at > REVERSAL_SPAN:
                    raise codes.RecordError(f"the reversal at cycle {reversed_at} is not undone by cycle {k}")
                reversed_at = None
            else:
                (rising if up else falling).append(0.5 * (inputs[k] + inputs[k - 1]))
            last = (k, up)
            continue
        if last is None or reversed_at is not None or up == last[1] or k - last[0] > REVERSAL_SPAN:
            raise codes.RecordError(f"at cycle {k} the code steps {'up' if up else 'down'} against its input")
        reversals += 1
        reversed_at = k
    if reversed_at is not None:
        raise codes.RecordError(f"the reversal at cycle {reversed_at} is never undone")
    return rising, falling, reversals


def threshold(levels, inputs, boundary, name):
    """Mean of the crossings of one threshold, and the crossings, from a sweep with one crossing each way."""
    rising, falling, _ = crossings(levels, inputs, boundary)
    if len(rising) > 1 or len(falling) > 1:
        raise codes.RecordError(f"the {name} threshold is crossed {len(rising)} times rising and {len(falling)} falling")
    if not rising and not falling:
        raise codes.RecordError(f"the {name} threshold is never crossed")
    found = rising + falling
    middle = float(np.mean(found))
    passes_up = np.any((inputs[:-1] < middle) & (inputs[1:] >= middle))
    passes_down = np.any((inputs[:-1] > middle) & (inputs[1:] <= middle))
    if (passes_up and not rising) or (passes_down and not falling):
        raise codes.RecordError(f"the input passes the {name} threshold at {middle:g} where the code does not step")
    return middle, found


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def kick(table, strobe, nodes, vdd):
    """Largest jump, with its sign, of the summing nodes over the first KICK_WINDOW after each strobe release."""
    time = column(table, "time")
    clock = column(table, strobe)
    high = clock > vdd / 2
    releases = np.flatnonzero(high[:-1] & ~high[1:])
    if len(releases) == 0:
        raise codes.RecordError("the strobe never falls in the record")
    jumps = []
    for name in nodes:
        values = column(table, name)
        for index in releases:
            edge = time[index] + (time[index + 1] - time[index]) * (clock[index] - vdd / 2) / (clock[index] - clock[index + 1])
            if edge - KICK_LEAD < time[0] or edge + KICK_WINDOW > time[-1]:
                continue
            before = np.interp(edge - KICK_LEAD, time, values)
            inside = (time > edge) & (time <= edge + KICK_WINDOW)
            if not np.any(inside):
                raise codes.RecordError(f"no sample of {name} within {KICK_WINDOW * 1e9:g} ns of the strobe release at {edge:g} s")
            jumps.append(worst(values[inside] - before))
    if not jumps:
        raise codes.RecordError("no strobe release lies wholly inside the record")
    return worst(jumps)


def measure(table, stage, period, vdd):
    """Figures of one record as (name, value) pairs. Code faults come first, and a record with any gives no other."""
    reads = codes.cycle_reads(table, *stage.outputs, period, vdd, stage.decision)
    faults = codes.count_faults(reads)
    yield "code_faults", faults
    if faults:
        raise codes.RecordError(f"{faults} codes change between decisions or read both-high, so no threshold is read")

    # Row 0 holds the power-up decision and is left out.
    levels = reads[1:, 0]
    inputs = decision_inputs(table, stage.column, period, stage.decision, len(reads))[1:]
    yield "reversals", sum(crossings(levels, inputs, boundary)[2] for boundary in (1, 0))
    upper, upper_found = threshold(levels, inputs, 1, "upper")
    lower, lower_found = threshold(levels, inputs, 0, "lower")
    errors = [value - stage.nominal for value in upper_found] + [value + stage.nominal for value in lower_found]
    yield f"threshold_up{stage.suffix}", upper
    yield f"threshold_down{stage.suffix}", lower

    # each step on its own, for the model's comparators
    for name, boundary in (("up", 1), ("down", 0)):
        rising, falling, _ = crossings(levels, inputs, boundary)
        for edge, found in (("rise", rising), ("fall", falling)):
            if found:
                yield f"threshold_{name}_{edge}{stage.suffix}", found[0]
    yield stage.error_name, worst(errors) * stage.error_scale


# SEARCH RECORDS OF THE MODEL
# name, boundary and direction of each crossing that the search decks look for
CROSSINGS = (("up_rise", 1, 1), ("up_fall", 1, -1), ("down_fall", 0, -1), ("down_rise", 0, 1))


def on_grid(table, step):
    """The table resampled at multiples of step from 0, as ngspice's linearize would give it."""
    time = column(table, "time")
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise codes.RecordError("the record's time does not rise")
    grid = np.arange(int(time[-1] / step + 1e-6) + 1) * step
    return {name: grid if name == "time" else np.interp(grid, time, values) for name, values in table.items()}


def search_thresholds(table, stage, period, vdd, cycles, step):
    """The four thresholds of a search record, as {crossing name: input}. A record with a code fault gives none.

    cycles names the decision at which the deck saw each crossing. The code must be past the boundary there and short
    of it one decision earlier, where the input was one ramp step (step, in the input's units) back, so each threshold
    is the middle of two neighbouring inputs of a slow ramp. The table must be on the grid of codes.cycle_reads.
    """
    reads = codes.cycle_reads(table, *stage.outputs, period, vdd, stage.decision)
    faults = codes.count_faults(reads)
    if faults:
        raise codes.RecordError(f"{faults} codes change between decisions or read both-high, so no threshold is read")
    levels = reads[:, 0]
    inputs = decision_inputs(table, stage.column, period, stage.decision, len(reads))
    found = {}
    for name, boundary, direction in CROSSINGS:
        k = int(cycles[name])
        if not 2 <= k < len(reads):
            raise codes.RecordError(f"the {name} crossing at decision {k} lies outside the record")
        past = (levels[k - 1:k + 1] >= boundary) if direction > 0 else (levels[k - 1:k + 1] < boundary)
        if past[0] or not past[1]:
            raise codes.RecordError(f"the code does not cross the {name} threshold at decision {k}")
        if abs(inputs[k] - inputs[k - 1] - direction * step) > 1e-3 * step:
            raise codes.RecordError(f"the input before the {name} crossing is not one ramp step back")
        found[name] = 0.5 * (inputs[k] + inputs[k - 1])
    return found


def threshold_error(thresholds, nominal):
    """Worst error, with its sign, of thresholds {name: value} against +nominal (names up_...) or -nominal (down_...)."""
    errors = []
    for name, value in thresholds.items():
        if not np.isfinite(value):
            raise codes.RecordError(f"the {name} threshold is not a number")
        if name.startswith("up_"):
            errors.append(value - nominal)
        elif name.startswith("down_"):
            errors.append(value + nominal)
        else:
            raise codes.RecordError(f"{name} names neither an upper nor a lower threshold")
    if not errors:
        raise codes.RecordError("no threshold to judge")
    return worst(errors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", type=int, choices=sorted(STAGES), required=True)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period in s")
    parser.add_argument("--vdd", type=float, help="logic high level (default: $SIGNOFF_VDD)")
    given = parser.parse_args()
    folder = given.folder or os.environ.get("SIGNOFF_DIR", ".")
    vdd = given.vdd or float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise codes.RecordError("no logic level: give --vdd or set SIGNOFF_VDD")
    stage = STAGES[given.stage]

    table = codes.read_table(os.path.join(folder, "codes.txt"))
    nodes = codes.read_table(os.path.join(folder, "nodes.txt"))
    print(f"kick_mv = {kick(nodes, 'clk', ('su_p', 'su_m', 'sl_p', 'sl_m'), vdd) * 1e3:.1f}")
    print(f"cpu_s = {bench.cpu_seconds(os.path.join(folder, 'run.log')):.1f}")
    for name, value in measure(table, stage, given.period, vdd):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run(main)
