# First integrator layout

The first integrator, with OTA1, its common-mode feedback, the switches, the DAC decoder and the reset switches, is drawn by one Magic script, layout/integrator1.tcl. The script places the kit's device generators and joins them with straight metal runs and vias at computed coordinates. `make layout` writes build/layout/integrator1.gds. signoff/integrator1.toml checks it (DRC in the kit's KLayout deck and in Magic, LVS, extraction), and signoff/mash.toml simulates its extraction wherever a bench instantiates integrator1.

![Layout of integrator1](integrator1_layout.png)

The picture is generated from the built GDS with the kit's KLayout colours, by `$PYTHON_EXE layout/snapshot.py build/layout/integrator1.gds doc/integrator1_layout.png 900`.

## Floorplan

- The capacitor array sits on the left: 21 columns by 28 rows of 2 x 2 um MIM units on a 5.06 x 3.6 um pitch, with a ring of dummies.
- Third-metal spines run between the array and the device rows, one for each net that leaves its row and one for each port. Every port is labelled on its spine at the top edge.
- The device rows sit on the right. From the bottom they hold the OTA1 input quad with its sinks and bias devices (two rows), the PMOS sources and cascodes, the bias resistors, the common-mode capacitors, the NMOS and the PMOS switches, and the DAC decoder (one PMOS and one NMOS row).
- Source, drain, bulk and capacitor terminals drop in first metal to a channel of second-metal tracks below their row, and gates rise to a channel above it.
- Spines and tracks keep one order in which supplies, vcm and bias nets stand between the summing nodes, the common-mode feedback and the switched nets. With the spines in alphabetical order the cmfb spine ran beside bp, and that coupling alone lowered the output common mode by 15 mV in integrator1_step.

## Capacitor array

| Capacitor | Top, bottom plate | Units | Columns, offset from the middle |
|---|---|---|---|
| Ci1, plus side | sp, v1p | 156 | -7 -4 -2 2 4 7 |
| Ci1, minus side | sm, v1m | 156 | -8 -5 -1 1 5 8 |
| Cs1, plus side | tp, bp | 78 | -6 -3 9 |
| Cs1, minus side | tm, bm | 78 | -9 3 6 |
| Ch, plus side | tp, hp | 1 | 0, first inner row |
| Ch, minus side | tm, hm | 1 | 0, last inner row |

Every capacitor owns whole columns whose offsets sum to zero, so all centroids fall on the middle of the array. The top plates of a column are joined by a fourth-metal bar and leave downwards on a fifth-metal jumper to a bus below the array. The bottom plates leave upwards to a bus above it. Ground buses stand between the buses of the summing nodes, the top plates and the outputs.

The 116 dummies have their plates tied together and grounded through the ring. The two ring dummies next to Ch carry hp and tm instead, because those plates reach their nearest bus through them without a jumper.

## OTA1

The input pair is a crossed quad: xin1 and xin2 are each drawn as two halves of w = 15 um on two rows. Every other transistor is one finger of the schematic's width, so that the extracted devices fall in the same model bins as the schematic. With two fingers of half width, the extraction read the output common mode 38 mV below the schematic in integrator1_step, even without its wiring capacitance. The 400 kOhm bias resistors are serpentines of 32 segments, and the gate resistors are single bars.

## Results

All figures are from `signoff sim signoff/mash.toml BENCH --corner C` and `signoff run signoff/integrator1.toml` on the
layout of commit 4a45f60, at tt unless a corner is named. The sign-off run of commit 0ecc1f3 gave the same
extracted figures for ota1_dc and ota1_ac.

| Figure | Schematic | Extracted |
|---|---|---|
| OTA1 dc gain (ota1_dc) | 88.2 dB | 88.3 dB |
| OTA1 output common mode (ota1_dc) | 0.879 V | 0.874 V |
| Differential crossover and margin (ota1_ac, phase 2) | 1.93 MHz, 75.9 deg | 1.06 MHz, 78.3 deg |
| Common-mode crossover and margin (ota1_ac, phase 2) | 1.22 MHz, 88.1 deg | 0.43 MHz, 93.1 deg |
| Settled step over input (integrator1_step) | 0.4999 | 0.5037, 0.5004 at ss_cold, 0.5046 at ff_hot |
| Core | | 222.6 x 207.1 um, 46,112 um2 |
| Wiring capacitance | | 2.86 pF |

The crossovers fall because the outputs carry about 380 fF of wiring each, against the 10 fF that the schematic estimated. The step reads up to 0.9 % above Cs1/Ci1 after extraction, against 0.02 % below it on the schematic. The step
figures are from integrator1_step with its source resistors (1 kOhm on signals and clocks, 50 Ohm on the references
and vcm), run after commit 0ecc1f3.

DRC is clean in both decks, and LVS matches 567 devices and 23 ports. A run of signoff/integrator1.toml takes about 30 s.
