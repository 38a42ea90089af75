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

Figures met in the sign-off run of commit d9ec48e, on the schematic (worst of tt, ss_cold and ff_hot where a row
runs at every corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| modulator analog and clock power, reference and logic excluded (transistors) | at most 50 | 24.275 | uW | tt | 24.275 | 24.275 | met on the schematic |
| OTA1 DC gain, least over the output swing (extracted) | at least 60 | 86.453 | dB | ss_cold | 86.453 | 88.236 | met on the schematic |
| OTA1 differential loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 70.99 | deg | ss_cold phase=1 | 70.99 | 78.502 | met on the schematic |
| OTA1 common-mode loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 87.046 | deg | ss_cold phase=2 | 87.046 | 101.94 | met on the schematic |
| OTA2 differential loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 71.772 | deg | ss_cold phase=1 | 71.772 | 111.7 | met on the schematic |
| OTA2 common-mode loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 78.064 | deg | ss_cold phase=2 | 78.064 | 83.643 | met on the schematic |
| in-band input-referred noise, estimate from .noise plus kT/C (schematic) | at most 150 | 96.504 | uVrms | ff_hot | 67.359 | 96.504 | met on the schematic |
| reference current settled within 5% after the supply ramp, from all nodes at 0 V | at most 100 | 10.15 | us | ss_cold | 8.0613 | 10.15 | met on the schematic |
| reference current at the end of the start-up transient | at least 0.2 | 0.68356 | uA | ss_cold | 0.68356 | 1.3009 | met on the schematic |
| OTA1 output common mode where its gain is measured, after clocked settling (schematic) | at least 0.85, at most 0.95 | 0.87888 | V | tt | 0.87888 | 0.87988 | met on the schematic |
| OTA1 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.879 | V | tt phase=2 | 0.879 | 0.89114 | met on the schematic |
| OTA2 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.92467 | V | ff_hot phase=1 | 0.91347 | 0.92467 | met on the schematic |
| least gap between the two phase sets of the clock generator, 150 fF on each output | at least 10 | 12.641 | ns | ff_hot | 12.641 | 28.128 | met on the schematic |

SNDR and DC error have no signed-off figure yet (see the design notes).

