# krinotch-mash

A microwatt sensor ADC front end for a sky130 microcontroller: a discrete-time, fully differential
switched-capacitor MASH 1-1 delta-sigma modulator. It is clocked at 256 kHz with an OSR of 16 for an 8 kHz band,
and both stages have 3-level quantizers. A fraction h of the second integrator's output is fed back into the
first, non-delaying integrator (global resonance): h = 0.0128 by the drawn Ch/Ci1 = 1/156 (0.0163 with the
extracted wiring), which moves the two zeros of the noise transfer function from DC to 5.2 kHz (4.6 kHz for the
drawn ratio), while the digital noise-cancellation filter stays free of h.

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

 Y = y1 + (y2 - y2[n-1]) / 2      (noise-cancellation filter, rtl/dcf.sv)
```

## Results

The table is signoff's own (`build/signoff/mash/spec/table.md`) from a clean-clone sign-off run of the tree of
commit d8e1cea, made before it was committed with the same benches, configuration, cells and measurement code (`bash
.ci/run` with an empty HOME on 8 cores, nothing else running: 38.5 minutes and 227 CPU minutes; doc/cpu_time.md).
That is over the 180 CPU minutes that CI may take alone on 8 cores (design notes, Integration tolerance of the
whole-circuit benches, CPU time); no run pinned to two cores has been made. Worst is the worst
corner or sample. integrator1 is drawn, and every bench that instantiates it simulates its extracted netlist; every other
block is simulated from its schematic with estimated wire loads (the DAC decoder, which integrator1 draws, has none
in its schematic). signoff's status column says "on the schematic" for every row of this configuration. The model
rows come from the real-number model (model/mash11.sv), whose command bench takes every parameter from block runs at
the same corner and mismatch sample (doc/design_notes.md, Real-number model and its parameters).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS tone in band (model) | at least 50 | 57.98 | dB | ff_hot | 57.98 | 58.386 | met on the schematic |
| SNDR, -6 dBFS tone, mismatch samples (model) | at least 50 | 57.596 | dB | tt sample 7 | 57.596 | 58.486 | met on the schematic |
| SNDR, -6 dBFS tone, stretch (model) | at least 54 | 57.98 | dB | ff_hot | 57.98 | 58.386 | met on the schematic (stretch) |
| SNDR gain over the same model with h = 0 (model) | at least 2.5 | 2.837 | dB | ff_hot | 2.837 | 3.497 | met on the schematic (stretch) |
| first-integrator output, model against transistors, 64 cycles of a fixed DAC pattern, RMS in % of full scale | at most 3 | 1.4442 | % | ss_cold | 0.7741 | 1.4442 | met on the schematic |
| combined output at +/- half scale DC, 32 settling cycles, 128-tap triangular average, untrimmed (transistors) | at most 0.5 | 0 | % | tt dcsign=-1 | 0 | 0 | met on the schematic |
| combined output at +/- half scale DC, mismatch samples (transistors) | at most 0.5 | 0.0841 | % | tt dcsign=-1 sample 1 | 0 | 0.0841 | met on the schematic |
| SNDR of the combined output, -6 dBFS tone, short record, no device noise (transistors) | at least 50 | 59.016 | dB | tt | 59.016 | 59.016 | met on the schematic |
| modulator analog and clock power, reference and logic excluded (transistors) | at most 50 | 37.339 | uW | tt | 37.339 | 37.339 | met on the schematic |
| OTA1 DC gain, least over the output swing (extracted) | at least 60 | 70.89 | dB | ss_cold | 70.89 | 74.554 | met on the schematic |
| OTA1 differential loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 70.049 | deg | ss_cold phase=1 | 70.049 | 77.908 | met on the schematic |
| OTA1 common-mode loop phase margin, switched-capacitor load of each phase (extracted) | at least 55 | 92.081 | deg | ss_cold phase=2 | 92.081 | 97.284 | met on the schematic |
| OTA2 differential loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 71.778 | deg | ss_cold phase=1 | 71.778 | 109.76 | met on the schematic |
| OTA2 common-mode loop phase margin, switched-capacitor load of each phase (schematic) | at least 55 | 77.937 | deg | ss_cold phase=2 | 77.937 | 83.582 | met on the schematic |
| in-band input-referred noise, estimate from .noise plus kT/C (schematic) | at most 150 | 47.243 | uVrms | ff_hot | 32.436 | 47.243 | met on the schematic |
| reference current settled within 5% after the supply ramp, from all nodes at 0 V | at most 100 | 10.15 | us | ss_cold | 8.0613 | 10.15 | met on the schematic |
| reference current at the end of the start-up transient | at least 0.2 | 0.68356 | uA | ss_cold | 0.68356 | 1.3009 | met on the schematic |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 1169.8 | ns | tt | 1169.8 | 1169.8 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1672 | ns | tt | 0.1672 | 0.1672 | met |
| routing and DRC violations of the routed filter | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes of the tone run that change between decisions or read both-high, after the first cycle (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SNDR of the combined output, -6 dBFS tone, short record, no device noise, every corner (transistors) | at least 50 | 49.453 | dB | ss_cold | 49.453 | 63.922 | missed on the schematic |
| codes of the -30 dBFS tone run that change between decisions or read both-high, after the first cycle (transistors) | at most 0 | 0 |  | ss_cold level_dbfs=-30 | 0 | 0 | met on the schematic |
| in-band noise and distortion of the combined output, -30 dBFS tone, 384-cycle record, no device noise (transistors) | at most -56 | -64.334 | dBFS | ss_cold level_dbfs=-30 | -64.334 | -64.334 | met on the schematic |
| largest differential v2 where quantizer 2 reads it, -30 dBFS tone, 384-cycle record (transistors) | at most 0.5 | 0.2498 | V | ss_cold level_dbfs=-30 | 0.2498 | 0.2498 | met on the schematic |
| change of the part of v1's step that follows y2 (fit of v1's steps), -30 dBFS tone, whole-circuit integration settings against reltol ten times tighter (transistors) | at most 0.1 | 0.0421 | mV | tt level_dbfs=-30 | 0.0147 | 0.0421 | met on the schematic |
| highest in-band noise and distortion of the combined output, tones of -50 to -6 dBFS in 1 dB steps, 16384-cycle records (model) | at most -56 | -61.157 | dBFS | ss_cold | -62.664 | -61.157 | met on the schematic |
| v1 one cycle on, where quantizer 2 reads it, model from the transistors' state against the transistors, RMS in % of full scale | at most 0.5 | 0.1206 | % | ff_hot | 0.1017 | 0.1206 | met on the schematic |
| v1 where quantizer 1 next reads it, model from the transistors' state against the transistors, RMS in % of full scale | at most 0.5 | 0.0794 | % | ss_cold | 0.0452 | 0.0794 | met on the schematic |
| v2 one cycle on, model from the transistors' state against the transistors, RMS in % of full scale | at most 0.5 | 0.0404 | % | ss_cold | 0.0053 | 0.0404 | met on the schematic |
| in-band part of the replay's v1 one-step errors over the SNDR record, referred to the input | at most 354 | 821.16 | uV | ss_cold | 65.618 | 821.16 | missed on the schematic |
| stage-1 decisions of the tone run that the model's quantizer takes otherwise on the transistors' v1 and last code | at most 1 | 0.5848 | % | ss_cold | 0.3899 | 0.5848 | met on the schematic |
| stage-2 decisions of the tone run that the model's quantizer takes otherwise on the transistors' q2 and last code | at most 1 | 0.5848 | % | ff_hot | 0 | 0.5848 | met on the schematic |
| first-integrator output, model against transistors, 64 full DAC steps up and down in turn at zero input, RMS in % of full scale | at most 1 | 0.6616 | % | ff_hot | 0.4223 | 0.6616 | met on the schematic |
| charge of the steps of 0.25, 0.5 and 0.75 V of v1 that OTA1 leaves behind, against small steps, worst (transistors) | at least -0.25, at most 0.25 | 0.0014802 | % | ss_cold | 0.00052412 | 0.0014802 | met on the schematic |
| stage-1 codes that change between decisions or read both-high, slow sweep over the full swing (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| stage-2 codes that change between decisions or read both-high, slow sweep over the full swing (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst error of a stage-1 threshold against +/-0.25 V of v1, either sweep direction, the offset sigma of the plan (schematic) | at least -5, at most 5 | 1.3 | mV | ss_cold | -0.9 | 1.3 | met on the schematic |
| worst error of a stage-2 threshold against +/-0.5 of q2, search at 0.004 of q2 at y1 = -1, 0 and +1 with v1 where each comparator decides, either direction, the threshold sigma of the plan (schematic) | at least -0.03, at most 0.03 | 0.003875 |  | ff_hot | -0.001875 | 0.003875 | met on the schematic |
| codes of the DC runs that change between decisions or read both-high, after the first cycle (transistors) | at most 0 | 0 |  | tt dcsign=-1 | 0 | 0 | met on the schematic |
| codes of the DC runs that change between decisions or read both-high, mismatch samples (transistors) | at most 0 | 0 |  | tt dcsign=-1 sample 1 | 0 | 0 | met on the schematic |
| OTA1 output common mode where its gain is measured, after clocked settling (schematic) | at least 0.85, at most 0.95 | 0.88919 | V | ss_cold | 0.88919 | 0.90693 | met on the schematic |
| OTA1 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.91976 | V | ff_hot phase=1 | 0.89009 | 0.91976 | met on the schematic |
| OTA2 output common mode at the operating point of its margins (schematic) | at least 0.85, at most 0.95 | 0.92543 | V | ss_cold phase=1 | 0.91322 | 0.92543 | met on the schematic |
| least gap between the two phase sets of the clock generator, 150 fF on each output | at least 10 | 12.641 | ns | ff_hot | 12.641 | 28.128 | met on the schematic |
| current out of the positive reference while a DAC decoder holds a code with both inputs high | at most 1 | 0.00011964 | uA | tt | 2.9734e-05 | 0.00011964 | met on the schematic |

Every binding row of the specification is met at -6 dBFS and at half-scale DC, the stretch rows too, and the
-30 dBFS tone at ss_cold reads -64.3 dBFS of noise and distortion (34.3 dB of SNDR) with v2 within 0.25 V. The
whole-circuit benches run Newton's iterations at reltol = 1e-4 (benches/integration.inc); at ngspice's default of
1e-3 each step of v1 took about a millivolt that followed the stage-2 code, and the small tone read 15 dB more
noise at ss_cold. Row tolerance_y2_step holds that setting against reltol ten times tighter at every corner (at most
0.042 mV of change against 0.1 mV; design notes, Integration tolerance of the whole-circuit benches). Every
whole-circuit record of the run holds no code that changes between decisions or reads both-high, at every corner
and mismatch sample. Two rows of the project's own miss at ss_cold alone and are listed in `signoff/pending`:

- tone_sndr_corners (49.45 dB against 50 dB; 59.0 dB at tt and 63.9 dB at ff_hot): most of the noise and
  distortion is the tone's third harmonic, -54 dBc, and a fit of the run's steps of v1 finds each sample keeping
  5.5 % of the input of the cycle before, at ss_cold only: input switches that barely conduct near mid-rail at
  ss_cold (design review L3, open);
- replay_v1_inband (821 uV against 354 uV; 69 uV at tt and 66 uV at ff_hot): the same memory, which the model does
  not carry.

The model leaves that memory out, so its SNDR rows (the headline sndr, 58.3 dB at ss_cold) read above the
transistors' 49.45 dB at ss_cold by more than the spread of the model's own records there (54.9 to 60.6 dB over 16
seeds); at ss_cold they do not stand for the circuit until the replay's in-band error is met.

The tone run is one 512-cycle record a corner; records of nearby circuits scatter by 2 dB or more (design notes,
Decoupling that the extracted integrator1 needs). Each planted fault (the bias start-up device left open, Ch drawn
as ten units, the filter taking y2 a cycle late) turns its row from passing to failing in the same run.

integrator1 on its own (signoff/integrator1.toml) passes DRC in KLayout and Magic, LVS (567 devices) and
extraction in the same run, with a core of 232.6 x 236.9 um, SIGNOFF PASS (doc/integrator1_layout.md).

The corners are those of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high R and C) and ff_hot
(ff, 1.9 V, 85 C, low R and C), with fixed-seed mismatch samples at tt where a row asks for them. The block benches
were also run at six crossings of those ranges outside CI (doc/crossings.md).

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
| layout/ | the Magic Tcl script that draws integrator1, and the script of its picture |
| benches/ | ngspice decks, one for each bench of the specification and each block bench, the threshold searches that the model bench runs, the integration settings of the clocked benches (steps.inc) and the tighter ones of the whole-circuit benches (integration.inc) |
| meas/ | measurement code: code records, noise-cancellation filter, SNDR, triangular average, quantizer thresholds, the replay of the model on the tone run's cycles, the fit of v1's steps, and the command benches of the tone run, the integration-tolerance run, the model, the agreement and the logic |
| model/ | the real-number SystemVerilog model of the modulator, its tone testbench, the agreement testbench and the replay testbench |
| rtl/ | the noise-cancellation filter in SystemVerilog, its self-checking testbench and its reset test |
| flow/ | the OpenROAD flow configuration of the filter on sky130_fd_sc_hd |
| signoff/ | the sign-off configurations (mash, integrator1), the locked limits and the list of open items |
| crossings/ | a configuration of the block benches at the crossings of the supply, temperature and process ranges, run outside CI |
| tests/ | unit tests of the measurement code, and planted faults |
| doc/ | datasheet and its plots (doc/plots.py makes them), design notes, design review, crossings, layout of integrator1, doc/cpu_table.py, which tabulates the CPU time of a sign-off run's benches, and its table of the run of the results (cpu_time.md) |

## Running

The project needs the tools of this machine: ngspice 45, Magic, Icarus Verilog 13 or later (Debian's version 12
cannot compile the model), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK
under `$PDK_ROOT`, python3 with numpy, and `signoff`, the sign-off command, which runs every bench at the corners
of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.
The datasheet's plots need matplotlib as well (doc/requirements.txt), which CI does not use.

The whole modulator at tt, printing its SNDR and its DC error (the benches simulate the extracted integrator1, so
the layout is drawn first):

    make layout tone dc

All tests (the unit tests, the layout, then `signoff run` on each configuration in signoff/, then the open items):

    make test

Other targets: `make model` runs the model and agreement benches at one corner (`CORNER=ss_cold`), `make levels`
runs the model from -80 to 0 dBFS on the parameters of the last sign-off run's model bench at each corner, `make
plots` then remakes the datasheet's plots from that run, `make spread` runs the model's own 512-cycle records of the
top_tone tone over 16 noise seeds on the parameters of the last sign-off run's tone runs, `make offsets` runs top_dc
at tt with 3-sigma offsets on OTA1 and the stage-2 comparators, and `make crossings` runs the block benches at the
crossings recorded in doc/crossings.md.

Each took this long on 8 cores. `make test` and `make tone` (the tt run of top_tone inside it, beside the other
jobs) are from the clean-clone run of the results (the tree of commit d8e1cea), and `make levels` ran on the folders
of that run (the sum of its three level_cpu_s, one corner after another, beside other jobs). `make model`
and `make spread` are from commit 74fc6ef, and the other rows from commit c3d5f69, where `make dc` and `make
crossings` ran beside other jobs; `make offsets` then ran top_dc alone, without the eight ota1_dc samples that it
now runs first.

| Command | Wall time | CPU time |
|---|---|---|
| `make layout` | 1.4 s | 1.3 s |
| `make tone` (tt, with the replay) | 16.7 minutes | 16.7 minutes |
| `make dc` | 3.6 minutes | 7.0 minutes |
| `make test` | 38.5 minutes | 227 minutes |
| `make model` | 3.2 minutes | 4.7 minutes |
| `make levels` | 4.1 minutes | 4.1 minutes |
| `make spread` | 3.6 s | 5.9 s |
| `make plots` | 2 s | 2 s |
| `make offsets` | 5.1 minutes | 7.7 minutes |
| `make crossings` | 15.0 minutes | 44 minutes |

The small tone at ss_cold runs with `signoff sim signoff/mash.toml top_tone_low --corner ss_cold --at
level_dbfs=-30` (636 CPU s in the run above), and the same tone twice, at the whole-circuit benches' settings and
with reltol ten times tighter, with `signoff sim signoff/mash.toml top_tone_tol --corner tt` (644 CPU s; 1903 CPU s
at its three corners in that run).
