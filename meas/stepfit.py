"""Least-squares fit of the transistors' own steps of v1, with a term that follows the stage-2 code.

The first integrator takes v1[k + 1] = v1[k] + (Cs1 / Ci1) (u[k] - y1[k] Vref) - h v2[k] in each cycle, so the step
of v1 from one stage-1 read to the next is fitted against the input, y1 and v2 of the cycle where quantizer 2 reads
them, y2 of the cycle and a constant. Nothing in that law follows y2, so a y2 term is an error that the law leaves out:
the circuit's, or the simulator's when it moves with the integration tolerance. The y2 term and the input coefficient
each average over every step of the record.
"""

import numpy as np

from . import codes

CODES = (-1, 0, 1)
LEAST_CYCLES = 64  # steps in a fit
LEAST_AT_CODE = 8  # steps at each stage-2 code, so that the y2 term stands on all three codes


def fit(states, y1, y2, first):
    """Coefficients, the y2 term and the residual RMS in mV, and the steps at each stage-2 code.

    Steps run from cycle first to the last cycle whose next stage-1 read is in the states and whose codes are given.
    """
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    for name in ("v1_read", "v2", "vin"):
        if name not in states:
            raise codes.RecordError(f"the states have no {name}")
    if len(y1) != len(y2):
        raise codes.RecordError(f"{len(y1)} stage-1 codes cannot pair with {len(y2)} stage-2 codes")
    last = min(len(y1), len(states["v1_read"]) - 1, len(states["v2"]), len(states["vin"])) - 1
    if first < 0 or last - first + 1 < LEAST_CYCLES:
        raise codes.RecordError(f"a fit needs {LEAST_CYCLES} steps at least; cycles {first} to {last} are given")
    cycles = np.arange(first, last + 1)
    if not np.all(np.isin(y2[cycles], CODES)) or not np.all(np.isin(y1[cycles], CODES)):
        raise codes.RecordError("a code of the fit's cycles is not -1, 0 or 1")
    count = {code: int(np.count_nonzero(y2[cycles] == code)) for code in CODES}
    for code in CODES:
        if count[code] < LEAST_AT_CODE:
            raise codes.RecordError(f"stage 2 holds code {code} in {count[code]} of the fit's steps, "
                                    f"{LEAST_AT_CODE} are needed")
    columns = {"vin": np.asarray(states["vin"], dtype=float)[cycles], "y1": y1[cycles],
               "v2": np.asarray(states["v2"], dtype=float)[cycles], "y2": y2[cycles], "constant": np.ones(len(cycles))}
    # A small tone may hold stage 1 at one code over a whole record; the constant then takes that code's step.
    if np.all(y1[cycles] == y1[cycles[0]]):
        del columns["y1"]
    matrix = np.column_stack(list(columns.values()))
    v1 = np.asarray(states["v1_read"], dtype=float)
    target = v1[cycles + 1] - v1[cycles]
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise codes.RecordError("the states hold a value that is not finite")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(columns):
        raise codes.RecordError("the fit's regressors are not independent over these cycles")
    residual = target - matrix @ coefficients
    coefficients = dict(zip(columns, coefficients))
    return {"coefficients": coefficients, "steps": len(cycles), "count": count,
            "y2_mv": float(1e3 * coefficients["y2"]),
            "residual_rms_mv": float(1e3 * np.sqrt(np.mean(residual ** 2)))}


def figures(result, suffix=""):
    """The fit as printed figures, each name ending in suffix."""
    return {f"fit_input_coef{suffix}": result["coefficients"]["vin"],
            f"fit_v2_coef{suffix}": result["coefficients"]["v2"],
            f"fit_y2_mv{suffix}": result["y2_mv"],
            f"fit_residual_rms_mv{suffix}": result["residual_rms_mv"]}


def shift(one, other):
    """How far the fit moves from one run to the other: the change of its y2 term in mV, and of its input
    coefficient in % of the other run's."""
    reference = other["coefficients"]["vin"]
    if not reference > 0:
        raise codes.RecordError(f"the fit's input coefficient is {reference:g}, not positive")
    return {"fit_y2_shift_mv": abs(one["y2_mv"] - other["y2_mv"]),
            "fit_input_shift_pct": float(100 * abs(one["coefficients"]["vin"] - reference) / reference)}
