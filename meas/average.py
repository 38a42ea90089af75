"""The 128-tap triangular average of the DC rows."""

import numpy as np

TAPS = 128


def triangular_weights(taps=TAPS):
    ramp = np.arange(1, taps // 2 + 1, dtype=float)
    weights = np.concatenate([ramp, ramp[::-1]]) if taps % 2 == 0 else np.concatenate([ramp, [taps // 2 + 1], ramp[::-1]])
    return weights / weights.sum()


def triangular_average(record, taps=TAPS):
    """Weighted mean of the last taps samples of the record."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < taps:
        raise ValueError(f"a record of {taps} samples at least is needed, got {len(record)}")
    return float(np.dot(triangular_weights(taps), record[-taps:]))
