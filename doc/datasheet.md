# MASH 1-1 sensor modulator: datasheet

A discrete-time, fully differential switched-capacitor MASH 1-1 delta-sigma modulator for a sky130
microcontroller. It samples at 256 kHz with an OSR of 16 for an 8 kHz band. Both stages have 3-level quantizers, and
a fraction h = 1/156 of the second integrator's output is fed back into the first integrator, which places the two
zeros of the noise transfer function at 4.6 kHz. The digital filter that combines the two codes is
Y = y1 + (y2[n] - y2[n-1]) / 2 and does not depend on h.

## Operating conditions

| Parameter | Value |
|---|---|
| supply vdda | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 256 kHz, high for phase 1 |
| reference | vrefp 1.4 V, vrefn 0.4 V (1.0 V differential) |
| full scale | 1.0 V peak differential at 0.9 V common mode |

## Performance

Rows met in the sign-off run of commit 0ecc1f3 on a clean clone, worst of tt, ss_cold and ff_hot where a row runs
at every corner, and of four fixed-seed mismatch samples at tt where it asks for them. integrator1 is simulated
from its extracted layout, every other block from its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| combined output at +/- half scale DC, 32 settling cycles, 128-tap triangular average, untrimmed (transistors) | at most 0.5 | 0.2524 | % | ss_cold dcsign=-1 | 0 | 0.2524 | met on the schematic |
| combined output at +/- half scale DC, mismatch samples (transistors) | at most 0.5 | 0.2524 | % | tt dcsign=1 sample 3 | 0.024 | 0.2524 | met on the schematic |
| SNDR of the combined output, -6 dBFS tone, short record, no device noise (transistors) | at least 50 | 56.822 | dB | tt | 56.822 | 56.822 | met on the schematic |
| modulator analog and clock power, reference and logic excluded (transistors) | at most 50 | 24.584 | uW | tt | 24.584 | 24.584 | met on the schematic |
| OTA1 DC gain, least over the output swing (extracted) | at least 60 | 86.53 | dB | ss_cold | 86.53 | 88.257 | met on the schematic |
| OTA1 differential loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 74.52 | deg | tt phase=1 | 74.52 | 83.485 | met on the schematic |
| OTA1 common-mode loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 91.883 | deg | ss_cold phase=2 | 91.883 | 96.641 | met on the schematic |
| OTA2 differential loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 71.771 | deg | ss_cold phase=1 | 71.771 | 111.81 | met on the schematic |
| OTA2 common-mode loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 78.074 | deg | ss_cold phase=2 | 78.074 | 83.652 | met on the schematic |
| in-band input-referred noise, estimate from .noise plus kT/C (schematic) | at most 150 | 82.308 | uVrms | ff_hot | 60.87 | 82.308 | met on the schematic |
| reference current settled within 5% after the supply ramp, from all nodes at 0 V | at most 100 | 10.15 | us | ss_cold | 8.0613 | 10.15 | met on the schematic |
| reference current at the end of the start-up transient | at least 0.2 | 0.68356 | uA | ss_cold | 0.68356 | 1.3009 | met on the schematic |
| stage-1 codes that change between decisions or read both-high, slow sweep over the full swing (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| stage-2 codes that change between decisions or read both-high, slow sweep over the full swing (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes of the DC runs that change between decisions or read both-high, after the first cycle (transistors) | at most 0 | 0 |  | tt dcsign=-1 | 0 | 0 | met on the schematic |
| codes of the DC runs that change between decisions or read both-high, mismatch samples (transistors) | at most 0 | 0 |  | tt dcsign=-1 sample 1 | 0 | 0 | met on the schematic |
| codes of the tone run that change between decisions or read both-high, after the first cycle (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| OTA1 output common mode where its gain is measured, after clocked settling (schematic) | at least 0.85, at most 0.95 | 0.87435 | V | tt | 0.87435 | 0.87536 | met on the schematic |
| OTA1 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.87435 | V | tt phase=2 | 0.87435 | 0.8801 | met on the schematic |
| OTA2 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.92494 | V | ff_hot phase=1 | 0.91388 | 0.92494 | met on the schematic |
| least gap between the two phase sets of the clock generator, 150 fF on each output | at least 10 | 12.641 | ns | ff_hot | 12.641 | 28.128 | met on the schematic |
| current out of the positive reference while a DAC decoder holds a code with both inputs high | at most 1 | 0.00011964 | uA | tt | 2.9734e-05 | 0.00011964 | met on the schematic |

The model rows (SNDR at every corner, the stretch rows, agreement) and the logic rows have no figure yet, because
the real-number model and the noise-cancellation filter are not built. The quantizer thresholds miss the project's
own budgets at tt and ss_cold (see the design notes).
