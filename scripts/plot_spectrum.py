"""Spectrum of the combined output of a top_tone run, for the datasheet.

Usage: python3 scripts/plot_spectrum.py RUN_FOLDER OUTPUT.png "caption"
RUN_FOLDER holds the codes.txt that benches/top_tone.sp writes.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from meas import codes, dcf, spectrum  # noqa: E402

PERIOD = 1 / 256e3
FIRST_EDGE = PERIOD / 4
SETTLE, LENGTH, TONE_BIN, BAND_BINS = 64, 512, 5, 16


def main(folder, output, caption):
    y1, y2 = codes.stage_codes(codes.read_table(f"{folder}/codes.txt"), PERIOD, 1.8, FIRST_EDGE)
    record = dcf.combine(y1, y2)[SETTLE:SETTLE + LENGTH]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(LENGTH) / LENGTH)
    # full scale is a sine of amplitude 1 (1.0 V peak differential in units of the 1.0 V reference)
    scale = (np.sum(window) / 2) ** 2
    power = np.abs(np.fft.rfft(record * window)) ** 2 / scale
    frequency = np.arange(len(power)) / (LENGTH * PERIOD)
    sndr = spectrum.sndr_db(record, TONE_BIN, BAND_BINS)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(power[1:] + 1e-30), lw=0.8)
    axes.axvline(8, color="gray", ls="--", lw=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS, Hann)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"{caption}: SNDR {sndr:.1f} dB in 8 kHz", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
