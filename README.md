# krinotch-mash

A microwatt sensor ADC front end for a sky130 microcontroller: a discrete-time, fully differential
switched-capacitor MASH 1-1 delta-sigma modulator. It is clocked at 256 kHz with an OSR of 16 for an 8 kHz band,
and both stages have 3-level quantizers. A fraction h = 1/156 of the second integrator's output is fed back into
the first, non-delaying integrator (global resonance), which moves the two zeros of the noise transfer function from
DC to 4.6 kHz while the digital noise-cancellation filter stays free of h.

```
            +--------------------- h (Ch = 1 unit) -------------------+
            |                                                         |
 vin --> [integrator1: Cs1/Ci1, OTA1] --v1--> [quantizer1] --y1--+    |
            ^                       |                            |    |
            +------ DAC (Cs1) <-----+----------------------------+    |
                                    |                            |    |
                                    +--> [integrator2: Cs2x, Cd1, Cd2, OTA2] --v2--+
                                    |          ^                      |
                                    +--> [quantizer2: 4 v1 - 2 y1 + 2 v2] --y2--+
 clk --> [clockgen: p1, p2, p1e, p2e]     [bias]  [vcm]

 Y = y1 + (y2 - y2[n-1]) / 2      (noise-cancellation filter, measurement code in meas/ for now)
```

## Results

RESULTS_TABLE

Only `signoff run` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. Rows that are
not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Ports of mash11

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | 1.0 V peak differential full scale, 0.9 V common mode |
| vrefp, vrefn | input | reference, 1.4 V and 0.4 V |
| clk | input | 256 kHz, 1.8 V CMOS, high for phase 1 |
| rst | input | 1.8 V CMOS, high shorts Ci1 and Ci2; held for two cycles before a DC conversion |
| y1p, y1m | output | stage-1 code: y1p high for +1, y1m high for -1, both low for 0 |
| y2p, y2m | output | stage-2 code, the same way |
| vdda | supply | 1.7 to 1.9 V |
| vss | ground | |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota1, ota2, integrator1, integrator2, comparator, quantizer1, quantizer2, dacdrv, tgate, bias, clockgen, vcm, mash11 |
| benches/ | ngspice decks, one for each bench of the specification and each block bench |
| meas/ | measurement code: code records, noise-cancellation filter, SNDR, triangular average |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurement code, and planted faults |
| doc/ | design notes and the design review |

## Running

The project needs the tools of this machine: ngspice 45, the sky130A PDK under `$PDK_ROOT`, python3 with numpy,
and `signoff`, the sign-off command, which runs every bench at the corners of the locked limits and judges each
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The whole modulator at tt, printing its SNDR and its DC error:

    make tone dc

All tests (the unit tests, then `signoff run` on each configuration in signoff/, then the open items):

    make test
