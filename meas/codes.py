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


def check_valid(codes, name, first=0):
    """Refuse a record in which both outputs of a quantizer are high at a sample that is used."""
    bad = np.flatnonzero(np.asarray(codes)[first:] == INVALID)
    if len(bad):
        raise RecordError(f"both outputs of quantizer {name} are high at cycle {first + bad[0]}")


def stage_codes(table, period, vdd, first_edge):
    """Codes y1[k] and y2[k] of each cycle.

    The table holds samples on a grid of half clock periods. Rising clock edges are at first_edge + k T. y1 is taken a
    quarter period after each rising edge and y2 a quarter period after the following falling edge, so both are read
    half a period away from the moment they change, and y2[k] is the stage-2 decision that used y1[k].
    """
    time = _column(table, "time")
    step = period / 2
    if len(time) < 4 or not np.allclose(np.diff(time), step, rtol=1e-3, atol=step * 1e-3):
        raise RecordError("the record is not on a grid of half clock periods")
    phase = ((time - first_edge - period / 4) / period) % 1.0
    on_y1 = np.isclose(phase, 0.0, atol=1e-3) | np.isclose(phase, 1.0, atol=1e-3)
    on_y2 = np.isclose(phase, 0.5, atol=1e-3)
    if not np.all(on_y1 | on_y2):
        raise RecordError("the sampling grid does not sit a quarter period after the clock edges")
    # Samples before the first y1 slot fall ahead of any decision, where a latch may still hold its power-up state.
    start = int(np.argmax(on_y1))
    y1 = level(_column(table, "y1p")[start::2], _column(table, "y1m")[start::2], vdd)
    y2 = level(_column(table, "y2p")[start + 1::2], _column(table, "y2m")[start + 1::2], vdd)
    count = min(len(y1), len(y2))
    if count == 0:
        raise RecordError("the record holds no whole cycle")
    return y1[:count], y2[:count]
