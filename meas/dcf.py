"""Noise-cancellation filter of the MASH 1-1: Y[n] = y1[n] + (y2[n] - y2[n-1]) / d."""

import numpy as np

D = 2.0


def combine(y1, y2, d=D):
    """Combined output in units of the reference. The first sample has no y2[n-1] and is dropped."""
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    if y1.shape != y2.shape or y1.ndim != 1 or len(y1) < 2:
        raise ValueError("y1 and y2 must be records of one equal length, two samples at least")
    return y1[1:] + np.diff(y2) / d
