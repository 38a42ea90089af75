"""Reading the quantizer codes that a bench writes with ngspice's wrdata."""

import numpy as np

COLUMNS = ("y1p", "y1m", "y2p", "y2m")


class RecordError(Exception):
    """A record that is missing, empty or garbled. No figure may come from it."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number ({error})") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def _column(table, name):
    for key, values in table.items():
        if key == name or key == f"v({name})" or key.endswith(f".{name}") or key.endswith(f".{name})"):
            return values
    raise RecordError(f"the record has no column {name} (it has {', '.join(table)})")


INVALID = 9


def level(positive, negative, vdd):
    """Three-level code from a pair of logic outputs: +1, 0 or -1, and INVALID where both are high."""
    high_p = positive > vdd / 2
    high_n = negative > vdd / 2
    return np.where(high_p & high_n, INVALID, high_p.astype(int) - high_n.astype(int))


READS = 8  # reads of each code between two decisions, on a grid of eighths of a clock period


def cycle_reads(table, positive, negative, period, vdd, decision):
    """Levels of one quantizer's output pair at every read between its decisions, as an array (cycles, READS).

    Row k holds the reads at decision + k period + j period / READS for j = 1 .. READS, from an eighth of a period after
    the k-th decision edge up to the next one. The table must hold samples on a grid of eighths of a period, with
    decision on the grid.
    """
    time = _column(table, "time")
    step = period / READS
    if len(time) < 2 * READS or not np.allclose(np.diff(time), step, rtol=1e-3, atol=step * 1e-3):
        raise RecordError(f"the record is not on a grid of 1/{READS} of a clock period")
    first = int(np.argmin(np.abs(time - decision)))
    if abs(time[first] - decision) > step * 1e-2:
        raise RecordError(f"the decision edge at {decision:g} s is not on the record's grid")
    cycles = (len(time) - 1 - first) // READS
    if cycles < 1:
        raise RecordError("the record holds no whole cycle after the first decision")
    levels = level(_column(table, positive), _column(table, negative), vdd)
    return levels[first + 1:first + 1 + cycles * READS].reshape(cycles, READS)


def count_faults(reads, first=1):
    """Cycles from first on whose reads do not all hold one valid code."""
    reads = np.asarray(reads)[first:]
    changed = np.any(reads != reads[:, :1], axis=1)
    both_high = np.any(reads == INVALID, axis=1)
    return int(np.count_nonzero(changed | both_high))


def stage_codes(table, period, vdd, first_edge):
    """Codes y1[k] and y2[k] of each cycle, and the count of code faults after the first cycle.

    Rising clock edges are at first_edge + k T. Stage 1 samples at each rising edge and stage 2 at the following falling
    edge, and each decides within the first tens of ns after its edge, so y2[k] is the stage-2 decision that used y1[k].
    Each code is taken a quarter period after its edge, and every other read up to its next edge must agree with it.
    """
    reads1 = cycle_reads(table, "y1p", "y1m", period, vdd, first_edge)
    reads2 = cycle_reads(table, "y2p", "y2m", period, vdd, first_edge + period / 2)
    count = min(len(reads1), len(reads2))
    reads1, reads2 = reads1[:count], reads2[:count]
    quarter = READS // 4 - 1
    faults = count_faults(reads1) + count_faults(reads2)
    return as_filter_reads(reads1[:, quarter]), as_filter_reads(reads2[:, quarter]), faults


def as_filter_reads(codes):
    """A code with both outputs high is level 0 to the filter, as it is to the DAC decoders."""
    codes = np.asarray(codes)
    return np.where(codes == INVALID, 0, codes)
