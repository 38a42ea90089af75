# MASH 1-1 sensor modulator: datasheet

The IP is a discrete-time, fully differential switched-capacitor MASH 1-1 delta-sigma modulator for a sky130
microcontroller, with its digital noise-cancellation filter. It samples at 256 kHz with an OSR of 16 for an 8 kHz
band, and both stages have 3-level quantizers. A capacitor Ch feeds a fraction h of the second integrator's output
back into the first integrator (global resonance): h = 0.0128 by the drawn Ch/Ci1 = 1/156 (0.0163 with the
extracted wiring). This places the two zeros of the noise transfer function at 5.2 kHz (4.6 kHz for the drawn
ratio) instead of DC. The filter combines the two stage codes as Y = y1 + (y2[n] - y2[n-1]) / 2
and does not depend on h.

The modulator (mash11) is a transistor-level SPICE cell. The filter (dcf) is SystemVerilog for sky130_fd_sc_hd and
has its own supply.

## Pins

The modulator:

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | 1.0 V peak differential full scale, 0.9 V common mode |
| vrefp, vrefn | input | reference, 1.4 V and 0.4 V |
| clk | input | 256 kHz, 1.8 V CMOS, high for phase 1 |
| rst | input | 1.8 V CMOS, high shorts Ci1 and Ci2, held for at least two cycles at power-up and before a DC conversion |
| y1p, y1m | output | stage-1 code, y1p high for +1, y1m high for -1, both low for 0 |
| y2p, y2m | output | stage-2 code, coded the same way |
| vdda | supply | 1.7 to 1.9 V, every analog block and the clock generator |
| vss | ground | |

The filter:

| Pin | Direction | Description |
|---|---|---|
| clk | input | the modulator's clock |
| rst_n | input | synchronous reset, active low |
| y1p, y1m, y2p, y2m | input | the modulator's codes (a code with both lines high reads as 0) |
| y_twice[3:0] | output | 2Y in two's complement, -4 to +4, registered on the rising edge of clk |
| valid | output | high once y_twice is formed only from codes taken after reset |

## Operating conditions

| Parameter | Value |
|---|---|
| supply vdda | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 256 kHz, high for phase 1 |
| reference | vrefp 1.4 V, vrefn 0.4 V (1.0 V differential) |
| full scale | 1.0 V peak differential at 0.9 V common mode |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high R and C) and ff_hot (ff, 1.9 V, 85 C,
low R and C).

## Performance

The table is signoff's own from a clean-clone sign-off run (`bash .ci/run`) of the tree of commit d8e1cea, made before
it was committed with the same benches, configuration, cells and measurement code. Worst is the
worst of tt, ss_cold and ff_hot where a row runs at every corner, and of the fixed-seed mismatch samples at tt where
it asks for them (eight for the model, four for the DC rows). Each row's text says whether its figure comes from
the model, the transistors, the schematic or the extracted layout. integrator1 is simulated from its extracted
layout in every bench that holds it, every other block from its schematic, so signoff's status column reads "on
the schematic" throughout. The filter's rows come from Icarus and from the OpenROAD flow on sky130_fd_sc_hd.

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

Every row of the specification is met at -6 dBFS and at half-scale DC, the stretch rows too. A -30 dBFS tone at
ss_cold reads 34.3 dB of SNDR (-64.3 dBFS of noise and distortion) on transistors, with v2 within 0.25 V, against
-61.2 dBFS at worst in the model's level sweep. The whole-circuit benches integrate at reltol = 1e-4, ten times
tighter than ngspice's default, which lost about a millivolt of v1 a step (design notes, Integration tolerance of
the whole-circuit benches); a row holds that setting against reltol ten times tighter again at every corner. The
transistors' tone reads 59.0 dB at tt, 49.5 dB at ss_cold and 63.9 dB at ff_hot. Two rows of the project's own miss
at ss_cold alone: the tone's SNDR, whose noise and distortion is mostly its third harmonic (-54 dBc), and the
in-band part of the one-step errors of v1 that the model does not carry (821 uV against 354 uV; 69 and 66 uV at tt
and ff_hot). At ss_cold each input sample keeps 5.5 % of the one before, which the input switches, barely
conducting near mid-rail, leave behind (design review L3); the model carries no such memory, so its SNDR rows
(58.3 dB at ss_cold) read above the transistors' 49.45 dB there and do not stand for the circuit at ss_cold until
that error is met. Both quantizers meet
their threshold budgets at every corner (1.3 mV and 0.0039 of q2 at worst), and the model's stage-2 quantizer
decides otherwise than the transistors' in at most 0.58 % of the decisions.

The transistors' 512-cycle tone records lie above the mean of the model's own 512-cycle records of the same tone at
tt and ff_hot, and below their range at ss_cold, where the input switches' memory, which the model does not carry,
sets them. Over 16 noise seeds of 10 uV, on the parameters that the replay of each tone run used (`make spread` on
the clean-clone run of the tree of commit d8e1cea):

| Corner | Transistors | Model, mean | Model, standard deviation | Model, range |
|---|---|---|---|---|
| tt | 59.02 dB | 56.81 dB | 1.24 dB | 55.00 to 59.44 dB |
| ss_cold | 49.45 dB | 57.73 dB | 1.84 dB | 54.94 to 60.60 dB |
| ff_hot | 63.92 dB | 57.02 dB | 2.38 dB | 53.76 to 61.23 dB |

The transistors' records carry no device noise, and the model's 10 uV a sample.

## Plots

The plots are made by doc/plots.py from the run folders of the clean-clone sign-off run of the tree of commit d8e1cea
(its build/signoff/mash/spec in the clean clone, named so in the plot titles), after `make levels` on those folders.
integrator1 is extracted in that run and every other block is a schematic.

The model's output spectrum holds the -6 dBFS tone (amplitude 0.5 of full scale) at 2.10 kHz in 65536 cycles after
64 settling cycles, with the block parameters of tt. We read the tone at -6.02 dBFS and an SNDR of 58.386 dB, the
figure of row sndr at tt. The notch of the shaped noise lies near 5.2 kHz.

![Output spectrum of the model at tt](spectrum_model.png)

The transistor spectrum is the combined output of top_tone at tt, 512 cycles after 64 settling cycles, with no
device noise in the transient. We read the 2.5 kHz tone at -6.02 dBFS, an SNDR of 59.016 dB and no code fault. The
short record leaves only 16 bins in the band.

![Output spectrum of the transistors at tt](spectrum_transistors.png)

The SNDR against input level is the model's, with h, at tt, ss_cold and ff_hot, from -80 to 0 dBFS in steps of 5 dB
and at the -6.02 dBFS of the sndr rows, each a record of 65536 cycles, on the parameters of that run's model bench at
each corner (`make levels`). The model clips each integrator at the output swing of its OTA at the corner. The
dynamic range is the level range from full scale down to where the SNDR first crosses 0 dB below its peak. The
least SNDR from -50 to -6 dBFS is the model bench's own sweep of the same run (1 dB steps, 16384 cycles), so that
a dip inside the range is read beside it.

| Corner | Peak SNDR | At | Dynamic range | Least SNDR, -50 to -6 dBFS | At |
|---|---|---|---|---|---|
| tt | 63.8 dB | 0 dBFS | 74.3 dB | 16.8 dB | -46 dBFS |
| ss_cold | 64.0 dB | 0 dBFS | 73.9 dB | 14.1 dB | -47 dBFS |
| ff_hot | 63.8 dB | 0 dBFS | 74.0 dB | 16.9 dB | -50 dBFS |

Below about -50 dBFS v1 stays under the stage-1 thresholds, so stage 1 holds code 0 and the SNDR falls faster than
the level. The thresholds, and not the input noise, set the dynamic range. Stage 2 stays within its swing at every
level of the curve. The model bench's own sweep from -50 to -6 dBFS in 1 dB steps (records of 16384 cycles, the
same run, row level_noise) reads:

| Corner | Highest noise and distortion | At | Least SNDR | At | Highest v2 |
|---|---|---|---|---|---|
| tt | -62.7 dBFS | -45 dBFS | 16.8 dB | -46 dBFS | 0.25 V |
| ss_cold | -61.2 dBFS | -47 dBFS | 14.1 dB | -47 dBFS | 0.25 V |
| ff_hot | -62.4 dBFS | -40 dBFS | 16.9 dB | -50 dBFS | 0.25 V |

On transistors the -30 dBFS tone at ss_cold reads 34.3 dB of SNDR (top_tone_low, one 384-cycle record of a 2 kHz
tone) against 34.7 dB in the sweep above, a 16384-cycle record of another tone.

![SNDR against input level, model at three corners](sndr_vs_level.png)

The NTF of the combined output is drawn from its equation, (1 - 2 z^-1 + (1 + h) z^-2) / 2, with h taken from the
capacitor ratios of that run, h = (Ch/Ci1) (Cd1/Ci2) / (Cs1/Ci1). The Ch/Ci1 that the model bench reads from the
extracted integrator1 is 0.00817 at tt, above the drawn 1/156, because the wiring adds 3.6 fF across Ch's plates.
So h = 0.01634 and the zeros sit at 5.18 kHz instead of 4.6 kHz. The mean in-band NTF power is -44.30 dB with h
and -41.31 dB without, 2.99 dB apart.

![NTF with and without h](ntf.png)

To remake the plots after a sign-off run:

    python3 -m pip install -r doc/requirements.txt
    python3 doc/plots.py build/signoff/mash/spec doc

`--tone-run FOLDER` takes top_tone from another spec folder, and `--only` limits the plots. Every plot fails with a
message when its record is missing or garbled, and the script prints every figure that it plots.

## Layout

The first integrator (OTA1, its common-mode feedback, Cs1, Ci1, Ch, the switches and the DAC decoder) is drawn in
Magic from the kit's device generators. Its core is 232.6 x 236.9 um, DRC is clean and LVS matches 567 devices
(First integrator layout, Results). Every other block is a schematic.

![Layout of integrator1](integrator1_layout.png)
