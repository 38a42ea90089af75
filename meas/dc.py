"""DC error of the combined output: python3 -m meas.dc --first-edge T0 --settle 32."""

import numpy as np

from . import average, bench, codes

FULL_SCALE = 1.0  # V, peak differential
REFERENCE = 1.0  # V, differential, one step of the DAC


def options(parser):
    parser.add_argument("--taps", type=int, default=average.TAPS)


def main():
    given = bench.arguments(__doc__, options)
    output, table = bench.combined(given)
    if "vin" not in table:
        raise codes.RecordError("the record has no column vin, the differential input")
    if len(output) < given.taps:
        raise codes.RecordError(f"the record has {len(output)} cycles after settling, {given.taps} are needed")
    mean = average.triangular_average(output[:given.taps], given.taps) * REFERENCE
    # The bench may step its input before the record starts; the applied level is the one of the averaged cycles.
    applied = float(np.mean(table["vin"][-2 * given.taps:]))
    print(f"dc_mean_v = {mean:.6f}")
    print(f"error_pct = {100 * abs(mean - applied) / FULL_SCALE:.4f}")
    print(f"cpu_s_per_cycle = {bench.cpu_per_cycle(given, given.cycles):.3f}")


if __name__ == "__main__":
    bench.run(main)
