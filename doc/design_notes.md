# Design notes

Failures met while building the modulator, each with its cause and fix. Figures name the run that made them: the
bench, the corner and the configuration (`signoff sim signoff/mash.toml BENCH --corner C`), on the schematic.

## Input pairs are NMOS

The plan named PMOS input pairs for both OTAs. The kit's pfet_01v8 needs about 1.07 V of VSG at tt and 1.19 V at
ss_cold (W/L of 6 at 1 uA), so with the inputs at 0.9 V the tail of a PMOS pair would have to sit above a 1.7 V
supply. Both OTAs use NMOS pairs. OTA1's pair keeps 150 um2 a device, and its flicker noise is now the largest noise
term (noise bench, tt).

## Referring OTA1 noise to the input

The noise bench holds phase 2, so .noise sees OTA1 in a continuous-time loop with Cs1 and Ch on the summing node
and Ci1 in feedback. The output noise is divided by that loop's noise gain (1.52 at tt) to give the OTA's own input
noise, which reaches the modulator input 1:1, because a slow error on the summing node shifts the charge that Cs1
delivers each cycle exactly as an input offset does. Dividing by the signal gain Cs1/Ci1 (0.49) instead would treat
the held phase as a continuous-time integrator; the bench prints that figure too, as ota_ct_uvrms, and it is not
the row's figure. ngspice has no periodic noise analysis, so this is an estimate.

## Quantizer reset switches had no phase

The first quantizer netlists reset their summing nodes on p1e (stage 1) and p2e (stage 2), but those phases were not
ports of the cells, so the reset switches hung on floating nets. The thresholds came out wrong and stage 2 gave
random codes. Both quantizers now take p1e, p1eb, p2e and p2eb.

## A 512-cycle rectangular record reads up to 20 dB low

A run of the difference equations (ideal circuits, -6 dBFS, 2.5 kHz coherent tone) gave SNDR figures between 36 and
60 dB for successive 512-cycle records. The spectrum of the bad records showed a flat floor, the leakage of a slow
drift of the modulator's mean that is not periodic in the record. The SNDR code now weights the record with a
periodic Hann window and reads noise from the band bins beside the tone and DC. The same equations then give 52 to
62 dB for single 512-cycle records with a mean of 57 dB, which is the spread to expect of a short record.

## Latches power up with both outputs high

The set-reset latches of the comparators start with both outputs high until their first decision. The record reader
accepts such samples only before the cycles that reach the output.

## Comparator decisions inside one long time step

In a 20-cycle top_dc run at tt, one stage-1 decision with 154 mV of differential input resolved the wrong way, and
the modulator took several cycles to recover. ngspice had taken a single 4 ns step across the clock edge and the
whole regeneration of the latch, and Newton converged to the wrong state of the bistable pair.

A check of every decision against the sampled v1 and q2 (64 cycles, tt) found two to four such errors in each run,
for inputs as large as 0.9 V of v1. Two causes were found and fixed:

- ngspice's PULSE source skipped the breakpoint at the end of the rising edge on 4 of 44 rising edges. The step that
  followed the start of the edge then ran to 4 to 8 ns and carried the latches through their decision. A repeated
  PWL source honours every corner (0 of 88 edges missed, largest step within 10 ns of an edge 2.2 ns against 8.4 ns),
  so the benches that clock the quantizers use one. Tightening reltol to 3e-4 also removed the errors, at twice the
  CPU time.
- The StrongARM latches held their decision while the next phase reset their summing nodes, and in ngspice they
  flipped now and then at that reset. Each quantizer now gates its comparator clock with a NOR of the early phase and
  the complement of the main phase, so the latches evaluate only in the 5 to 10 ns early lead and are precharged,
  with the set-reset latch holding the code, before the reset. A precharge while the summing nodes float leaves a
  kick of tens of mV on them, which the reset then clears.

With both fixes a 44-cycle run at tt showed no stage-1 error and one stage-2 decision 0.07 of q2 inside its
threshold, which is within the spread that the threshold budget allows.

## Set-reset latches flipped between decisions

The first 578-cycle top_tone run at tt read 21.3 dB of SNDR, although a 100-cycle run of the same bench, checked
cycle by cycle, followed the difference equations within 1 mV for both integrators. Its spectrum was flat at about
-40 dB a bin, the level of stage-1 quantization noise that is not cancelled. The codes showed why: in 578 cycles a
stage-1 or stage-2 code changed four times between its decision and the next one. The DAC then applied another code
than the one that reached the output, which the cancellation cannot correct. A run of the difference equations with
one such change in 512 cycles falls from 58.5 to 31 dB, and with three to 25 dB.

A run that saved the latch nodes caught one change: the set-reset latch of a stage-1 comparator went to mid-rail and
then to the other state within one 3.8 ns step across the rising edge of p2, with both of its inputs low. Its output
drove about 40 fF of decoder gates that switch on p2, and its other output 1 fF. Tighter tolerances (reltol 5e-4)
and a 20 ns step limit did not help (5 and 6 changes in 264 cycles against 1). The latch nodes now drive only a
pair of inverters each, and the buffered outputs drive the decoders.

Buffering did not stop it either (4 changes in 364 cycles), so the cause is in the integration, not in the loads.
The trapezoidal rule maps a stiff, stable mode to an amplification near -1 for steps much longer than its time
constant, so a latch that is kicked during a long step rings, and a large enough kick carries it across its
metastable point. ngspice's xmu option below 0.5 adds backward-Euler damping to the trapezoidal rule. With xmu = 0.4
the same 264-cycle tone run showed no change of any code between decisions after the first cycle, against 2
changes with the plain rule, at 1000 s of CPU against 690 s. The benches that clock the quantizers set it. The
buffers stay, because a latch that drives 40 fF on one side and 1 fF on the other is poor practice anyway.

## CPU time a clock cycle

The first top-level runs (top_dc, tt, 80 cycles, with 4 to 7 ngspice jobs sharing 8 cores) took 4.1 s of CPU a
cycle, against 1.5 s in the plan. The matrix has 2767 equations, since every sky130 MOS model adds body-resistor
nodes, and 66% of the time went to loading the devices. Replacing 86 transmission gates on fixed voltages (vcm,
vrefp, vrefn, the CMFB bias) by single devices cut the equations to 2401 and the time to 2.8 s a cycle. The damped
integration then raised it to 3.8 s a cycle (264 cycles, tt). top_tone keeps the 64 + 512 cycles that the
specification asks for, so it needs about 37 minutes of CPU, above the 25 minutes that the plan set for it; each
bench prints its own figure as cpu_s_per_cycle.

## Codes still change between decisions at the corners

The sign-off run of commit d9ec48e (schematic, damped integration, buffered latches) checked every code of top_dc
against the next sample half a period later. At tt the codes held, apart from the first cycle after power-up. At
ss_cold and ff_hot a stage-1 or stage-2 code changed between decisions 4 to 17 times in 204 cycles, and in five of
the fourteen top_dc runs both outputs of one quantizer were high at once in the averaged cycles, which no decision
can produce. The clock gating is clean: at every corner p1e and p2e rise 0.5 to 0.9 ns before p1b and p2b fall, so
the comparators see no clock pulse outside their window (clock generator alone, 4 cycles, tt, ss_cold, ff_hot).
The cause is not found yet. A 264-cycle tone run at tt with reltol = 1e-4 on top of the damping did not finish
within the 30 minutes that a bench may take, so tighter tolerances on the whole circuit are out of reach. The next
checks are a long run of one quantizer with its real phases at ss_cold, which is short enough to try reltol = 1e-4
and a 1 ns step limit, and a latch whose state does not rest on a bistable pair between decisions. The cause was
found later to be numerical, and its fix is under Integration settings of the whole-circuit benches.

## Attempts at the whole-circuit rows

| Attempt | Change | tone_sndr (tt) | dc_error |
|---|---|---|---|
| 1 | first whole circuit, plain trapezoidal steps, PULSE clock | 21.3 dB (578 cycles) | 0.08 % at +0.5, 1.01 % at -0.5 (tt) |
| 2 | repeated PWL clock, comparators evaluate in the early lead only, buffered latches | not run | 0.000 % at both signs (tt) |
| 3 | damped integration (xmu = 0.4), sign-off run of commit d9ec48e | no figure: both outputs of quantizer 1 high at cycles 121 and 380 | 0.024 % at tt +0.5, no figure in the other five corner runs |
| 4 | breakpoints over the phase edges, 20 ns step limit, KLU, codes read eight times a cycle | 57.189 dB, no code fault (578 cycles) | 0.000 % at tt, 0.072 % at ss_cold, 0.000 % at ff_hot, both signs, no code fault |

Each attempt was run as `signoff sim signoff/mash.toml BENCH --corner C` on the schematic, except attempt 3, which
is the whole sign-off run. Attempt 4 is described under Integration settings of the whole-circuit benches.

In attempt 3 the tone record holds no code that changes between decisions after the first cycle, and only the two
codes with both outputs of quantizer 1 high. Both switches of each DAC close for such a code, so the references are
shorted through the bottom plates and the DAC applies about level 0. Read as 0 in a copy of the measurement, the
record gives 53.5 dB (cycles 64 to 575, and 53.5 to 53.9 dB for every 512-cycle window). That is a diagnostic figure
and not the row's: the code is illegal, and the DAC that shorts the references for it is a fault of its own. The
next step is a decoder that maps both-high to level 0 on purpose, in the DAC drivers and in the filter alike, and a
look at why one comparator of a pair decides more than half a step wrong.

The top_tone run took 1835 s of CPU for 578 cycles (3.2 s a cycle), and the whole sign-off run 49 minutes on 8
cores, of which the spec check took 2920 s.

## DC error with 3-sigma offsets

top_dc has a parameter offsets. With offsets=1 the threshold of the positive input device of OTA1 is raised by
1.2 mV and that of each stage-2 comparator by 9 mV (3 sigma of the offset targets), so both stage-2 thresholds
move the same way. The devices are reached by their schematic names, so `make offsets` runs the schematic of
integrator1. A first run, on the netlist of the reset input before the latch buffers and the damped integration,
read 0.048 % at +0.5 and 1.29 % at -0.5 of full scale, but its -0.5 record held the same code errors as the failing
top_dc runs, so it did not separate the offsets from that fault.

Repeated with the integration settings of the whole-circuit benches (`make offsets`, tt, schematic, records with no code fault):

| dcsign | offsets | code_faults | error_pct | dc_mean_v |
|---|---|---|---|---|
| +1 | 0 | 0 | 0.0000 | 0.50000 |
| +1 | 1 | 0 | 0.0240 | 0.49976 |
| -1 | 0 | 0 | 0.0000 | -0.50000 |
| -1 | 1 | 0 | 0.1322 | -0.50132 |

The offsets cost at most 0.13 % of full scale against the 0.5 % of the DC rows. With the placed comb of Integration
settings placed on the clock generator's own edges (`make offsets` on commit db838e2 with the 20 ns step limit) they
read 0.2284 % at +0.5 and 0.1202 % at -0.5, with no code fault.

## Where the both-high code of the last tone run comes from

A replay of the tone run to cycle 124 (same deck and step history, latch nodes saved) shows the code with both
outputs of quantizer 1 high at cycle 121. The lower comparator decided right (v1 at +0.43 V, its latch node la low,
its set-reset latch set with y1m low). When its clock fell at the end of the early lead, la rose back to vdd over
about 1 ns, and within that step and the next (steps of about 0.8 ns) its set-reset latch went to the other state,
with both of its inputs low by then. No circuit path sets it that way, and the latch nodes have time constants of
tens of ps against steps of about 1 ns, so this is the same numerical fault as the earlier changes between decisions,
now at the release of the latch's set input. The next attempt should give the latch nodes enough capacitance for the
integration to follow them (a time constant near the step), or hold the code in a stage that does not release its
set input while the clocks move.

A trial in a copy of the project, not in the product, put 30 fF on each set-reset latch node. top_dc still showed
7 changes of a code between decisions at ss_cold (+0.5, reading 1.25 %) and 6 at ff_hot (-0.5, reading 0.000 %) in
204 cycles, so capacitance alone does not cure it. The same copy's top_tone at tt gave a valid record and
53.4 dB (2.6 s of CPU a cycle), which is a trial figure and not the product's.

## Integration settings of the whole-circuit benches

The code faults of the earlier runs are numerical, of two kinds. At the phase edges ngspice took steps of about
1 ns across the release of a comparator strobe, and a set-reset latch that had decided right flipped within one
step. Inside a phase at ss_cold one step of about 1.3 ns after steps of about 90 ns landed in another state of the
whole circuit. The settings below were counted on 204-cycle top_dc runs at tt (+0.5), ff_hot (-0.5) and ss_cold
(both signs), made on copies of the decks of commit ba5e714 during the review of that commit and not repeated
here, as cycles with a code fault after the first:

| Setting (with xmu = 0.4) | tt +0.5 | ff_hot -0.5 | ss_cold +0.5 | ss_cold -0.5 | CPU against the plain run |
|---|---|---|---|---|---|
| plain | 3 | 16 | 20 | 13 | 1 |
| method=gear, bypass=0, chgtol, rshunt or itl4 | faults in every run | | | | |
| trtol=1 | 0 | 2 | 2 | 0 | about 4 |
| breakpoints every 1 ns over 41 ns from each clock edge | 0 | 0 | 10 | 14 | about 2.5 |
| 50 ns step limit | | | 1 | | about 1 |
| breakpoints over the strobe releases only, 20 ns step limit, KLU | 0 | 1 | 2 | 1 | about 1.7 |
| breakpoints over 41 ns, 20 ns step limit, KLU | 0 | 0 | 0 | 0 | about 2.5 |

The last setting went into benches/steps.inc, which every deck that clocks the quantizers includes (it was later
replaced, under Integration settings placed on the clock generator's own edges): a PWL source
on its own 1 kOhm resistor whose corners every 1 ns over the 41 ns after each clock edge are breakpoints, a 20 ns
step limit on .tran, damped trapezoidal integration (xmu = 0.4) and KLU. ngspice starts the step after each
breakpoint at a tenth of the gap to the next one, so the steps stay short over the phase edges only.

The record is now written on a grid of eighths of a period, and each code is read eight times between its
decisions (meas/codes.py). code_faults counts the cycles after the first in which a code changes between
decisions or reads both-high, and a record with a code fault gives no other figure.

First runs with these settings (`signoff sim signoff/mash.toml top_dc --corner ss_cold,ff_hot --samples 0 --at
dcsign=1,-1`, schematic, 180 cycles, four runs beside one top_tone run and the block runs of other work on 8
cores):

| Corner | dcsign | code_faults | error_pct | power_uw | CPU s a cycle |
|---|---|---|---|---|---|
| ss_cold | +1 | 0 | 0.0721 | 16.853 | 5.61 |
| ss_cold | -1 | 0 | 0.0721 | 16.857 | 5.33 |
| ff_hot | +1 | 0 | 0.0000 | 36.680 | 5.40 |
| ff_hot | -1 | 0 | 0.0000 | 36.796 | 5.41 |

At tt the same bench read 0.000 % at both signs with no code fault, at 6.2 and 6.7 s a cycle beside three other
top_dc runs (the offsets runs of the previous section). top_tone at tt (`signoff sim signoff/mash.toml top_tone
--corner tt`, schematic, 578 cycles) read 57.189 dB with no code fault, at 5.73 s of CPU a cycle, 55 minutes in
all, beside four top_dc runs. Against the 3.2 s a cycle of the plain runs in the sign-off run of commit d9ec48e
the settings cost about 1.8 times, against about 2.5 times in the copies; the two were measured under different
loads, so we take the larger figure when sizing CI.

top_dc then pushed the integrators away for 16 cycles instead of 40 before its reset, which is enough to leave
them far from rest, so a run was 180 cycles. It now pushes them for 4 cycles (under Sign-off CPU time).

## Quantizer thresholds lie outside their budgets

benches/quantizer1_block.sp and benches/quantizer2_block.sp run one quantizer with the clock generator, the wire and
logic loads of mash11, the DAC decoders that its code drives, and 20 kOhm sources with 1 pF (OTA1) or 0.5 pF (OTA2)
standing for the integrator outputs. They use the integration settings of the whole-circuit benches (steps.inc and a
20 ns step limit). The input rises from the bottom of its swing to the top and falls back, by 25 mV of v1 (stage 1)
or 50 mV of v2 (stage 2) a cycle, and by 2 mV a cycle within 20 mV of each nominal threshold. Stage 2 holds v1 and
y1 at 0 and sweeps v2, so q2 = 2 v2 and only the y1 = 0 branch of its network is used. meas.quantizer checks each code
at the eight reads of its cycle and takes a threshold as the middle of the inputs at the two decisions around a step
of the code, in each sweep direction. The error figure is the crossing furthest from nominal.

| Corner | Stage | Code faults | Upper threshold | Lower threshold | Worst error | Kick at release | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | +0.300 V | -0.305 V | -56 mV | +766 mV | 244 s |
| ss_cold | 1 | 0 | +0.350 V | -0.355 V | -106 mV | +737 mV | 234 s |
| ff_hot | 1 | 0 | +0.261 V | -0.260 V | +12.3 mV | +774 mV | 251 s |
| tt | 2 | 0 | +0.601 | -0.574 | +0.115 | +490 mV | 223 s |
| ss_cold | 2 | 0 | +0.70 | -0.66 | +0.215 | +418 mV | 238 s |
| ff_hot | 2 | 0 | +0.516 | -0.517 | +0.018 | +534 mV | 229 s |

Each run was `signoff sim signoff/mash.toml quantizerN_block --corner C` (176 cycles for stage 1, 155 for stage 2).
No code changed between decisions or read both-high. Both thresholds of each quantizer move away from zero by about
the same amount, and more at ss_cold, so only stage 2 at ff_hot meets its budget (5 mV of v1 and 0.03 of q2). A
threshold outside the slow part of the sweep is read to half a fast step (12.5 mV of v1, 0.05 of q2), which does not
change the verdict. The kick at the strobe release (the largest jump of a summing node within 8 ns of it) is as large
as the first review found, but the next reset clears it, and the two sweep directions agree.

The error comes from the start of the strobe. A replay at tt with v1 fixed at 0.27 V has the summing nodes of the
upper comparator 12 mV apart, the right way, before the strobe. When it rises, the tail falls from 0.57 V to 0, the
input pair draws its channel charge from the floating summing nodes, and both drop by about 0.15 V within 1 ns.
Within that nanosecond the difference turns to -26 mV and the comparator decides the wrong way. A common-mode kick
becomes a difference because the two sides of a network are not alike at a threshold: the bottom plates of the v1
units sit 0.25 V apart, behind transmission gates whose resistance depends on that level. Trials in a copy of the
cells, with 5 to 10 mV steps of v1, moved the upper threshold of stage 1 as follows.

| Change | tt | ss_cold |
|---|---|---|
| none | 0.30 V | 0.36 V |
| input pair w=2 l=2.5 (same area, same offset) | 0.27 V | 0.33 V |
| input pair w=1.5 l=1 | 0.27 V | 0.30 V |
| transmission gates w=4 | 0.27 V | |
| input pair w=2 l=2.5 and transmission gates w=4 | 0.26 V | 0.30 V |
| unit capacitors of 2.9 x 2.9 um (about twice the network) | 0.32 V | |
| bottom plates switched on p2e, so they float at the strobe | 0.33 V | 0.34 V |
| reference switches as transmission gates | 0.30 V | |
| comparator inputs and outputs swapped | 0.30 V | |

None of these meets the budget, so the cells are unchanged.

The input pair (w=5 l=1) cannot simply shrink, because
its offset referred to v1 is already about 4.4 mV by the kit's matching figure. The comparator needs an input stage
that takes no common-mode charge from the summing nodes at the strobe, such as a small preamplifier, or a way to
make the two sides of each network alike at the threshold. The thresholds have no mismatch rows yet: at about 4
minutes of CPU a run, 16 samples cost about an hour for each stage.

Three more trials on copies of the cells point at the switches that drive the bottom plates of the network at the
strobe (`signoff sim signoff/mash.toml quantizer1_block --corner C --schematic` in each copy, quantizer 1 only):

| Change | tt | ss_cold |
|---|---|---|
| v1 transmission gates and reference switches replaced by 10 Ohm (a diagnostic that also removes the threshold step) | +0.010/-0.015 V | |
| v1 transmission gates and reference switches w = 8 | +0.258/-0.258 V | +0.300/-0.305 V |
| v1 transmission gates and reference switches w = 20 | +0.254/-0.255 V | +0.278/-0.281 V |

With w = 20 the thresholds at tt meet the 5 mV budget (-4.9 mV), so the error does come from the impedance through
which the bottom plates answer the common-mode kick. At ss_cold even w = 20 leaves 32 mV, most likely because both devices
of a transmission gate conduct poorly near mid-rail at 1.7 V and -40 C. The next attempt is a switch that conducts
well there (a low-threshold NMOS beside the PMOS, sized for the kick), checked at every corner before the whole
circuit is run again.

## Whole circuit with integrator1 extracted

integrator1 is drawn (doc/integrator1_layout.md), and every bench that instantiates it simulates its extraction.
Its outputs carry about 380 fF of wiring each, against the 10 fF of the old estimate. The whole-circuit rows were
run on it before the sign-off run (`signoff sim signoff/mash.toml top_dc --corner ss_cold,ff_hot --samples 0 --at
dcsign=1,-1` and `signoff sim signoff/mash.toml top_dc --corner tt --samples 4 --at dcsign=1,-1`, five to ten
ngspice runs on 8 cores):

| Run | code_faults | error_pct | power_uw | CPU s a cycle |
|---|---|---|---|---|
| tt, +0.5 | 0 | 0.0120 | 24.584 | 8.79 |
| tt, -0.5 | 0 | 0.0000 | 24.590 | 8.86 |
| ss_cold, +0.5 | 0 | 0.0721 | 17.101 | 8.86 |
| ss_cold, -0.5 | 0 | 0.2524 | 17.100 | 8.63 |
| ff_hot, +0.5 | 0 | 0.0361 | 36.998 | 8.17 |
| ff_hot, -0.5 | 0 | 0.0000 | 37.106 | 8.29 |
| tt, four mismatch samples, +0.5 | 0 | 0.0601 to 0.2524 | 21.46 to 25.00 | 5.49 to 8.75 |
| tt, four mismatch samples, -0.5 | 0 | 0.0240 to 0.2284 | 21.47 to 25.00 | 5.17 to 5.94 |

The worst DC error rose from 0.072 % on the schematic to 0.25 % at ss_cold, -0.5, still half the limit. The CPU
figures are higher than those of the schematic runs because ten runs shared the 8 cores at the time.

## The reset leaves charge on Ci1 at ss_cold

The review of the architecture changes found that with rst held through a start-up ramp and released in phase 2,
v1 is not empty at ss_cold. Its start-up deck (supply, references and input ramped from 0 V over 10 us, +0.5 V
input, rst released at 7.06 periods) was rerun on copies of the project at ss_cold on the schematic of integrator1
(`signoff sim signoff/mash.toml rv_start --corner ss_cold --schematic` in each copy), reading v1 late in phase 2
with rst held and just before the release:

| Reset switches | v1 at 6.89 periods | v1 just before the release |
|---|---|---|
| transmission gates, w = 1 l = 0.15 (the cells) | 67.6 mV | 84.6 mV |
| low-threshold NMOS w = 1 l = 0.35 beside the PMOS | -27.8 mV | 5.6 mV |
| low-threshold NMOS w = 4 l = 0.35 beside the PMOS | -38.0 mV | 4.6 mV |

Near mid-rail at 1.7 V and -40 C neither device of the transmission gate conducts much, so the charge that Cs1
brings in phase 2 stays on Ci1. A low-threshold NMOS empties Ci1 to about 5 mV by the end of the phase, and a wider
one does not do better, so the rest is the settling of OTA1 itself. The cells keep the transmission gates for now,
because the change redraws integrator1 and every whole-circuit run would have to be repeated on it. top_dc releases
rst at a rising clock edge, and its DC rows are met at ss_cold.

## CPU time and CI wall time after the repairs

The sign-off run of commit 0ecc1f3 on a clean clone (`bash .ci/run`, 8 cores, integrator1 extracted) took
4182 s, 70 minutes, against the 120 minutes that CI allows and the 30 minutes that we aim at. signoff ran the
fifteen top_dc runs first, eight at a time, so top_tone started about 17 minutes in and set the end of the run.

| Bench | Cycles | CPU s a cycle in that run | CPU minutes |
|---|---|---|---|
| top_tone, tt | 578 | 5.35 | 52 |
| top_dc, corners, both signs, and the power run | 180 | 5.33 to 5.89 | 16 to 18 |
| top_dc, tt mismatch samples | 180 | 4.80 to 6.12 | 14 to 18 |
| quantizer1_block, quantizer2_block | 155 to 176 | 1.40 to 1.55 | 3.6 to 4.5 |

The figures of each run include the load of the others, which shared the 8 cores. With the integration settings the
whole circuit costs about 5.5 s a cycle against the plan's 1.5 s, so top_tone alone is near twice the 25 minutes
that the plan set for it. It keeps the 64 + 512 cycles of the specification, and its time limit in signoff is
100 minutes.

## Real-number model and its parameters

model/mash11.sv is the modulator cycle by cycle: one charge transfer a phase 2 for each integrator, with the finite
gain of its OTA at the present output, the OTA's input offset, the capacitor ratios of each integrator, the four
thresholds of each quantizer (a comparator steps up at its rise threshold and back at its fall threshold), h, the
slewing of OTA1 and an input-referred noise source. The command bench model (meas/model.py) takes every parameter
from block runs at its corner and mismatch sample, through signoff's header and netlist:

| Parameter | Block run |
|---|---|
| OTA1 gain at nine outputs from -0.8 to +0.8 V, offset | ota1_dc on integrator1 (extracted), the ramp it writes |
| Cs1/Ci1, Ch/Ci1, each side, averaged | the same run, every MIM unit and every extracted capacitor between the plates' nets, as ngspice evaluated them |
| OTA1 slew rate | ota1_slew, a full-scale step of integrator1 with the bias block and clock generator |
| OTA2 gain at nine outputs from -0.5 to +0.5 V, offset; Cs2x, Cd1 and Cd2 over Ci2 | ota2_dc on integrator2 |
| thresholds of both quantizers | quantizer1_search and quantizer2_search, the circuits of quantizer1_block and quantizer2_block under a threshold search |
| input noise | noise; per-sample sigma = in-band figure x sqrt(OSR) |

The model leaves out the slewing of OTA2, the mismatch between the two sides of a capacitor pair beyond their mean
ratio, the weights of the stage-2 adder (nominal 4, -2 and 2) and the charge that a comparator's strobe kicks into
the integrators. Each run prints every parameter it used, and the CPU seconds of each block run (NAME_cpu_s).

With nominal parameters and no noise the model gives 58.5 dB at -6 dBFS over 8192 cycles, 54.8 dB with h = 0,
against 59.5 and 54.8 dB from the project's own Python run of the difference equations over the same tone
(tests/ideal_mash.py). A unit test holds the model's codes equal to those equations' for a DC input.

Two traps of Icarus 13 were met on the way. A package variable connected to a module port kept its value from
before its initialiser ran, so every threshold read 0; the model now reads package variables only inside
procedural code. A `case` on a string variable stopped with "%cmp/u operand width mismatch" yet let the run go on,
so the parameter reader uses if-else chains, and the model bench fails on any "ERROR" or "FATAL" in the run's
output.

## OTA2's DC curve for the model

ota2_dc first ramped the output difference from -0.6 to +0.6 V with the summing-node servos closed, as ota1_dc
does for OTA1. The first points of that sweep failed every operating-point method and fell back to a transient
operating point far from the ramp (-0.14 V at a sweep value of -0.6 V), and one signoff run stopped on the
logarithm of a negative gain while a rerun of the same deck passed. Two ramps outwards from the held state
converged at the corners, but not in the mismatch samples: with OTA2's offset of a few mV the delaying integrator
integrated itself to a rail during the 40 clocked cycles (1.78 V at the hold in sample 1), and the ramps then stuck.
The deck now holds rst through the clocked cycles, releases it in the last phase 1, and sweeps the summing nodes
open loop about the held state over +/-15 mV, which crosses the whole output swing. At tt it gives the same gain
as the ramps (77.4 dB at zero output), and in sample 1 an offset of -5.2 mV.

ota1_dc met the same trap in mismatch sample 8 of the model bench. OTA1's offset of -2.0 mV, integrated over the
clocked cycles, shifted its ramp by 54 mV, so the output reached only -0.796 V and the bench printed a gain of 0.
ota1_dc now holds rst through its clocked cycles too, and sample 8 reads 89.1 dB over +/-0.8 V. The ota1_gain row
runs at the corners without mismatch, where the clocked outputs differed by 1.6 mV at tt before the change. In the
sign-off run of commit fb241ac it read 86.49 to 88.19 dB against 86.53 to 88.26 dB in that of commit 2cc98f5.

## The agreement bench found OTA1 slewing at ss_cold

The first agreement runs compared v1 at the end of each phase 2 with a model that settled fully in every transfer
(`signoff sim` of the agreement bench, extracted integrator1): error_pct 0.23 % at tt and 0.44 % at ff_hot, and
5.99 % at ss_cold, with the worst cycle 222 mV short. At ss_cold OTA1 slews through every full DAC step. With the
bias block's current at ss_cold (0.68 uA against 1 uA at tt) a full-scale step of integrator1 moves at about
0.2 V/us and is not finished at the end of phase 2. Its rest arrives in phase 1, so the charge is kept, but
quantizer 1 reads v1 before it has settled. integrator1's own step bench did not show it, because it feeds OTA1 an
ideal 1 uA.

The model now slews OTA1: quantizer 1 reads v1 half a period after the transfer starts and Cs2x a whole period
after, each no further than the slew rate allows. The rate comes from its own block run (ota1_slew: 0.205 V/us at
ss_cold, read between 25 % and 60 % of the step, clear of the kick at the start of the transfer), never from the
agreement bench. The agreement at ss_cold then read 2.29 % (worst cycle -62 mV), `signoff sim signoff/mash.toml
agreement --corner ss_cold --samples 0`. The circuit is unchanged; a larger OTA1 current at ss_cold would remove
the slewing and redraw integrator1.

## Extracted wiring raises h by a quarter

The extraction of integrator1 adds capacitance between the nets of each capacitor's plates: 112 fF across Ci1 of
each side (7.8 %), 56 fF across Cs1 (7.7 %) and 3.6 fF across Ch (39 % of its one unit), where the straps to Ch's
plates run side by side. Cs1/Ci1 keeps its value, but Ch/Ci1 reads 0.00817 at tt against 1/156 = 0.00641, so h is
0.0163 and the zeros of the noise transfer function sit at 5.2 kHz instead of 4.6 kHz. The model reads the ratio
from the extraction. At tt the model gave 56.6 dB with the extracted ratio and 56.1 dB with the drawn one (the same
parameter file with ch set to 1/156), so the shift costs nothing within the scatter of one record. The transistor
runs carry the same wiring.

The agreement bench holds v2 at 0.2 V differential, so Ch's charge enters every cycle. With the extracted ratios
the model integrates about 0.35 mV a cycle less than the transistors at tt and drifts 12 mV from them over the 64
cycles (error_pct 1.39 % at tt and 1.18 % at ff_hot, `signoff sim signoff/mash.toml agreement --corner tt,ff_hot
--samples 0` on commit 6378077). With the MIM units alone it read 0.23 % and 0.44 %. The transistors thus
integrate a little more than either set of ratios gives, by an amount that does not depend on the code, and we
have not found its source. The model keeps the ratios of the netlist that the transistors simulate, because
choosing them by the agreement figure would fit the model to its own check.

## CI wall time with the model and the logic

The sign-off run of commit fb241ac on a clean clone (`bash .ci/run`, 8 cores) took 7037 s, 117 minutes, with 540
CPU minutes. signoff ran the model bench (three corners and eight mismatch samples, about 8 minutes each), the
agreement bench and the fifteen top_dc runs first, so top_tone started about 45 minutes in and ran alone at the
end (5.13 s a cycle). The three planted faults then took 22 minutes, most of it the model bench at three corners
on the layout with ten units of Ch. Listing top_tone first in signoff/mash.toml did not change signoff's order.

This is close to the 120 minutes that CI allows. The next step is to start top_tone earlier or to shorten the model
bench's block runs (the two quantizer benches took about two thirds of its 8 minutes in the first run at tt). The
model bench's block runs were shortened and the whole-circuit runs made cheaper, under Threshold searches for the
model and Sign-off CPU time.

## Integration settings placed on the clock generator's own edges

The settings of the section before cost about 2.5 times the CPU of plain steps. A copy of the top_dc deck at tt, cut
to 20 cycles and run alone with `rusage all`, took 640 accepted and 28 rejected points a cycle at 3.3 Newton
iterations a point, 4.4 s a cycle, with 71 % of the time in loading the devices and 12 % in factoring. The circuit
has 2918 equations with integrator1 extracted and 2908 with its schematic, so the cost lies in the points. The comb
placed 82 breakpoints a cycle, and ngspice spends about five points on the gap after each one, because it starts
that gap at a tenth of the step before it.

The settings below were tried on copies of top_dc (`signoff sim` with --at on displace, settle and length): 20 or 28
cycles at tt for the points, and the four 204-cycle runs of the section before (tt +0.5, ff_hot -0.5, ss_cold
+0.5 and -0.5) for the code faults. Iterations a cycle include those of rejected points. Eight to sixteen ngspice
jobs shared the 8 cores, so CPU seconds compare only within one batch, and the table gives points and iterations.

| Setting | Points a cycle | Rejected a cycle | Iterations a cycle | Code faults in the four 204-cycle runs |
|---|---|---|---|---|
| comb every 1 ns over 41 ns from each edge, 20 ns limit (the section before) | 640 | 28 | 2130 | 0, 0, 0, 0 (earlier record) |
| no comb, 20 ns limit | 285 | 42 | 1260 | not run |
| no comb, 100 ns limit | 137 | 42 | 930 | not run, 1 in 20 cycles at tt with bypass |
| no comb, no limit (488 ns) | 116 | 41 | 880 | not run, 1 in 20 cycles at tt |
| comb every 2 ns over 42 ns, 20 ns limit | 476 | 40 | 1800 | not run |
| no comb, 100 ns limit, chgtol = 1e-17 | 447 | 147 | 2080 | not run |
| comb every 1 ns over 16 ns, 100 ns limit, bypass | 265 | 29 | 1170 | not run |
| the same with itl4 = 30 | 265 | 29 | 1170 | not run |
| comb every 1 ns over 41 ns, 100 ns limit, bypass | 505 | 32 | 1820 | 0, 0, 0, 0 |
| placed comb at the strobe start and release, 100 ns limit, bypass | 213 | 29 | 1050 | 5, 1, 4, 2 |
| the same, 50 ns limit | 248 | 27 | 1140 | 4, 2, 2, 2 |
| placed comb over the whole strobe and the next phase start, 100 ns limit, bypass | 329 | 33 | 1430 | 0, 0, 0, 0 |
| the same with trtol = 20 | 285 | 5 | 1150 | not run |
| the same with xmu = 0.5 | 332 | 32 | 1420 | not run |
| the same with method = gear | 403 | 65 | 1790 | not run |
| 13 placed breakpoints an edge, trtol = 20, 100 ns limit, bypass | 215 | 4 | 900 | 0, 0, 0, 0, and at 150 ns 0, 0, 0, 0 |
| 18 placed breakpoints an edge, trtol = 20, 100 ns limit, bypass | 276 | 7 | 1140 | 0, 0, 0, 0, and at 150 ns 0, 0, 0, 0 |
| 18 placed breakpoints an edge, trtol = 20, 20 ns limit, bypass (kept) | 423 | 7 | 1470 | 0, 0, 0, 0, and at 30 ns 0, 0, 0, 0 |

The faults of the comb at the strobe start and release were of two kinds. At tt and ff_hot a code changed half a
period after its decision, at the start of the other phase. There the early clock of the new phase must rise before
its main clock, because both drive the strobe gate of the quantizer that holds the code, and one long step over the
two edges makes a short strobe. At ss_cold both outputs of a quantizer were high from the decision on, since the
strobe lasts about 10 ns there and the latch can decide after a comb of 3 ns has ended.

benches/steps.inc now places its breakpoints on the edges of the circuit itself. Its control block runs three
cycles first, measures when each quantizer's strobe starts and ends and when the early clock of the next phase rises,
moves the comb's corners onto those times with alterparam, and resets, so that the recorded run starts from its own
operating point with the same mismatch sample. Each edge gets 18 breakpoints: six from 1 ns before the strobe start
to 3.2 ns after it, five from 1.2 ns before its end to 1.8 ns after it, and seven from 2 ns before the next phase's
early clock to 2.7 ns after it. The step limit is 20 ns, trtol is 20 and device bypass is on. Device bypass hardly
changes the points (265.2 against 265.4 a cycle in two 28-cycle runs side by side, 100 ns limit), and it took 0.80
against 1.01 ms an iteration.

The windows are wider than the events because the edges of the clock generator move with the steps. Its non-overlap
delay is a slow RC ramp, and with the 100 ns limit its edge fell 0.8 ns earlier with trtol = 20 than with the dense
comb (24.8 against 25.5 ns after the clock edge at tt), and the placing run saw it 1 ns earlier still, because its
comb sat elsewhere. With 13 breakpoints an edge, which missed part of that shift, the upper threshold of quantizer 2
read 0.551 of q2 falling at tt, against 0.615 with the old comb and with a 2 ns step limit at trtol = 1. With 18 it
reads 0.615 again, and every threshold of both quantizer benches at the three corners reads the same at trtol = 20
and 7. The DC error at ss_cold moves with the steps, within 0.06 to 0.29 % over the settings tried, because the
averaged output is a limit cycle that the last digits of the integration pick.

The 100 ns limit passed the four runs, its margin runs and every whole-circuit run of a clean-clone sign-off
(commit db838e2, about 3100 cycles), but `make offsets` (top_dc at tt with 3-sigma offsets, schematic of
integrator1) then read a code fault at -0.5. A replay of that run with the inner nodes of quantizer 2 saved shows it
inside phase 2, 620 ns after the decision: after steps of 100 ns one step was retried at 4.5 ns, and in that step
v2 jumped by 50 mV and the set-reset latch of the lower comparator went from one state to the other, with its set
and reset inputs low and its strobe off. This is the second kind of fault of the section before, which its 20 ns
limit had removed, so the decks keep 20 ns. The breakpoints stay placed, which leaves most of the saving.

top_dc pushes the integrators away for 4 cycles instead of 16 before its reset, so a run is 168 cycles, with its 2
reset, 32 settling and 130 recorded cycles unchanged.

## Threshold searches for the model

The model bench ran both quantizer block benches in full for its eight thresholds, two thirds of its time. It now runs
quantizer1_search.sp and quantizer2_search.sp. Each holds the same circuit as its block bench, through one fixture
file of each stage that both decks include, with the input as a dc source that the control block sets a quarter
period after each decision. For the first crossing of each comparator the search halves an interval from 0 to the
full swing down to 16 mV of the swept input, then ramps by 2 mV a cycle from its near end, and the crossing is the
middle of the two inputs around the step of the code. The crossing the other way starts its ramp 6 mV back from the
first. The deck stops the transient at each quarter period (`stop when`, `alter`, `resume`), and meas.quantizer takes
the thresholds from the record after it has checked every code at its eight reads and that the two inputs of each
crossing are one ramp step apart. A search takes 27 to 40 cycles, against 155 and 176.

The block benches sweep slowly only within 20 mV of the nominal thresholds, and at tt and ss_cold the thresholds lie
outside that window, where the sweep moves 25 mV of v1 and 0.1 of q2 a cycle. The searches read every threshold at
2 mV of v1 and 0.004 of q2. They agree with the block benches within the step at which those read them, except the
lower rise threshold of stage 1 at ff_hot (3.2 mV). At tt, in the sign-off run of commit c3d5f69, they read:

| Stage | Block bench: upper rise, fall; lower rise, fall | Search: upper rise, fall; lower fall, rise |
|---|---|---|
| 1 | +0.2988, +0.3013; -0.3063, -0.3038 V | +0.2976, +0.2976; -0.2976, -0.2976 V |
| 2 | +0.5874, +0.6150; -0.5822, -0.5666 | +0.5725, +0.5725; -0.5725, -0.5725 |

At the corners the circuit is alike on both sides, so the search finds mirrored thresholds; the mismatch samples do
not (sample 1 at tt: +0.3104 and -0.2996 V for stage 1).

The finer thresholds move the model's figures. With the same block parameters and the old thresholds the model read
57.12 dB and an h gain of 3.84 dB at tt, against 56.88 and 2.36 dB with the new ones (both with the integration
settings of Integration settings of the whole-circuit benches). Noise seeds 1 to 8 spread one record's sndr_db by a
standard deviation of 0.3 to 0.7 dB and sndr_gain_db by 0.6 to 1.0 dB, and over the eight seeds the means with old
and new thresholds agree within that (tt 56.35 and 56.31 dB, h gain 3.29 and 2.76 dB). The h gain is the figure of
the stretch row sndr_gain_stretch, which gates nothing.

ota1_dc, ota2_dc, ota1_ac and noise kept their 40 clocked cycles, with a step limit of 50 ns instead of the 10 ns of
their print step: the points of ota1_dc fell from 25155 to 12370, its gain moved by 1e-4 dB and its common mode by 4
uV, the noise figure stayed at 72.036 uVrms, and the phase margins of ota1_ac stayed to the printed digit. The same
limit moved the common mode of ota2_ac by 0.18 mV and the gains of ota1_block and ota2_block by up to 0.02 dB, so
those decks keep theirs. ota2_dc, which only the model runs, sweeps its input in 100 uV steps and in 5 uV steps only
where the output is within +/-0.6 V (41 points at tt instead of 6001); its gains moved by at most 0.06 %. Run on its
own, the old sweep of ota2_dc fell back to gmin stepping at more than 1800 points and had not finished after 26
minutes, while the same deck inside the model took 72 s. Why the order of the cells decides its convergence is not
known.

The planted fault ch_ten_units is still caught by the cheaper bench: on a copy with the patch and its layout, the
model at tt read Ch/Ci1 = 0.066 and sndr_db = 36.1 dB, against the 50 dB of row sndr.

## Sign-off CPU time

The clean-clone run of commit c3d5f69 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, 8 cores) passed in
26.8 minutes, with 8226 s of user and 67 s of system time, 138.2 CPU minutes in all. The run of commit fb241ac took
117 minutes and about 540 CPU minutes. signoff started top_tone 9.3 minutes into the run, it ended at 21.9 minutes,
and the planted faults took the last 4.9 minutes. Every top_dc and top_tone run of it holds no code fault. The run
of commit db838e2, with a step limit of 100 ns in the clocked decks, had taken 23.0 minutes and 118.5 CPU minutes,
and its rows held too, but that limit was dropped (Integration settings placed on the clock generator's own edges).
A second clean-clone run, on commit 7682c1c, whose benches and configuration are those of c3d5f69, gave the same
table to the last digit in 28.2 minutes and 142.3 CPU minutes, so the runs repeat exactly and their load does not
move them.

The table sums the runs of each bench (doc/cpu_table.py on build/signoff/mash and build/signoff/integrator1 of that
run, whose output for every run and fault is doc/cpu_time.md). A run's seconds go from the start of its tool to the
end of its log. Each tool runs on one core, so they stand for CPU seconds with the load of the other jobs in them,
and they add up to 8480 s, against 8293 s of CPU that `time` measured for the whole run with the extraction, DRC
and LVS, so the wall time of a run overstates its CPU by a few percent.

| Bench | Runs | Seconds in all | Seconds a run | In the run of commit fb241ac |
|---|---|---|---|---|
| top_dc | 15 | 3856 | 229 to 299 | 16 to 18 CPU minutes a run (180 cycles) |
| model | 11 | 1629 | 141 to 155 | about 8 wall minutes a run |
| top_tone | 1 | 756 | 756 | 49 CPU minutes |
| faults (ch_ten_units 448 s, bias_no_startup 1 s, dcf_y2_late 0.6 s) | 3 | 449 | | 22 wall minutes |
| ota2_ac | 6 | 320 | 51 to 57 | |
| agreement | 3 | 267 | 88 to 90 | |
| ota1_ac | 6 | 262 | 41 to 46 | |
| quantizer1_block | 3 | 244 | 80 to 83 | 3.6 to 4.5 CPU minutes a run |
| ota1_dc | 3 | 233 | 67 to 96 | |
| quantizer2_block | 3 | 216 | 70 to 75 | |
| noise | 3 | 118 | 38 to 41 | |
| logic_flow | 1 | 68 | 68 | |
| integrator1_step | 3 | 28 | 9 to 10 | |
| clockgen_block | 3 | 22 | 7 | |
| dacdrv_block, bias_start, logic_bench, ci1_unit_missing | 10 | 11 | 0.3 to 2.6 | |

The whole-circuit runs took 1.33 to 1.75 s of CPU a cycle (cpu_s_per_cycle, which counts the three placing cycles
too) and top_tone 1.30 s, against 5.1 to 5.9 s. top_dc at tt, +0.5, in that run: 409 accepted and 0.8 rejected
points a cycle, 3.4 Newton iterations a point, 2918 equations (2908 with the schematic of integrator1), and of its
224 s of transient analysis 63 % in loading the devices, 19 % in factoring, 5 % in solving and 6 % in the truncation
error. The same deck cut to 28 cycles took 1.14 s a cycle alone on the machine, so the eight parallel jobs of the
run cost 15 to 50 %.

The rows of the run hold as in the run of commit fb241ac, with these differences:

| Row | fb241ac | c3d5f69 | Why |
|---|---|---|---|
| dc_error, worst | 0.2524 % (ss_cold, -0.5) | 0.2163 % (ss_cold, -0.5) | the limit cycle of the averaged output follows the steps, 0.06 to 0.29 % at ss_cold over the settings tried |
| dc_error_mismatch, worst | 0.2524 % (sample 3, +0.5) | 0.2524 % (sample 3, +0.5) | |
| tone_sndr | 56.822 dB | 53.831 dB | one 512-cycle record with 16 bins in the band; 53.4 to 59.8 dB over the settings tried |
| sndr (model), worst | 53.646 dB (ss_cold) | 52.374 dB (ss_cold) | thresholds read at 2 mV (Threshold searches for the model) and the scatter of one record |
| sndr_mismatch (model), worst | 52.699 dB | 52.662 dB | the same |
| sndr_gain_stretch (stretch) | 3.811 to 4.067 dB, met | 2.056 (ss_cold), 2.428 (ff_hot) and 2.894 dB (tt) | the same; it gates nothing |
| quantizer2_threshold_error, worst | +0.215 (ss_cold) | -0.245 (ss_cold) | one read step of the block bench (0.1 of q2 there) |
| power | 24.584 uW | 24.598 uW | steps |

The per-run time limits in signoff/mash.toml keep at least three times the longest run of each bench in that run:
60 minutes for top_tone (12.6), 20 for top_dc (5.0), 15 for the model (2.6), 10 for the agreement (1.5) and 30 for
the logic flow (1.1).
