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

The input pair is a crossed quad: xin1 and xin2 (w = 60 um) are each drawn as two halves on two rows, each half two fingers of 15 um about its drain. The sources (w = 92 um, l = 8 um) take four fingers of 23 um in a row of their own, and the PMOS cascodes (w = 24 um) two fingers of 12 um. Every other transistor is one finger of the schematic's width. The fingers stay in the kit's widest model bin (7 um and up), where the schematic's devices are, so every extracted device falls in the same model bin as its schematic device. With two fingers of half width on narrower devices, the extraction once read the output common mode 38 mV below the schematic in integrator1_step, even without its wiring capacitance. The 400 kOhm bias resistors are serpentines of 32 segments, and the gate resistors are single bars.

## Results

Extracted figures of the present drawing (4 uA tail, 60/5 input devices, 92/8 sources, 9/16 sinks) are from
`signoff sim signoff/mash.toml ota1_slew ota1_dc ota1_ac noise` and `signoff run signoff/integrator1.toml` on it:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 dc gain (ota1_dc) | 74.6 dB | 70.9 dB | 74.3 dB |
| OTA1 output common mode (ota1_dc) | 0.895 V | 0.889 V | 0.905 V |
| Differential crossover and margin (ota1_ac, phase 2) | 1.79 MHz, 76.9 deg | 1.90 MHz, 75.1 deg | 2.03 MHz, 77.9 deg |
| Common-mode crossover and margin (ota1_ac, phase 2) | 0.44 MHz, 93.9 deg | 0.40 MHz, 92.0 deg | 0.46 MHz, 95.0 deg |
| Full DAC step of v1 (ota1_slew) | 0.5022 V | 0.4984 V | 0.5026 V |
| Slew rate of the full step (ota1_slew) | 2.43 V/us | 1.32 V/us | 3.16 V/us |
| Core | 232.6 x 236.9 um, 55,095 um2 | | |

The least differential margin over both phases is 70.0 deg, at ss_cold in phase 1. The steps of ss_cold read 0.76 %
below those of tt: the extracted wiring of the array, switches and buses raises every step by about 0.5 %, and at
ss_cold the input switches, which barely conduct near mid-rail (design review L3), leave part of the previous DAC
level on Cs1. In a copy of the extraction of the drawing with 40/4 sources without any wiring capacitance the full
step read 0.4998 V at tt and 0.4985 V at ss_cold, as on the schematic; that drawing carried about 386 fF of wiring on
each output, 112 fF of it across Ci1's own plates and 97 to 110 fF to vss. OTA1 itself leaves at most 0.0015 % of a
step's charge behind at any corner (row ota1_settled_step).

DRC is clean in both decks, and LVS matches 567 devices and 23 ports (`signoff run signoff/integrator1.toml`). A run of signoff/integrator1.toml takes about 30 s.
