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

top_dc has two parameters for this. With offsets=1 the threshold of OTA1's positive input device (xin1) is raised by
ota1_offset volts, which reads as an OTA1 offset of +ota1_offset where the model reads it, and that of each stage-2
comparator by 9 mV (3 sigma of its target), so both stage-2 thresholds move the same way. The devices are reached by
their schematic names, so the run needs the schematic of integrator1. `make offsets` first runs ota1_dc over eight
mismatch samples at tt (ota1_dc prints offset_mv, the input at zero output of its ramp, the value the model reads),
then sets ota1_offset to three times their sigma (meas.offsets) and runs top_dc at +0.5 and -0.5 of full scale.
Earlier runs injected a fixed 1.2 mV, 3 sigma of the plan's 0.4 mV, while the model bench's mismatch samples read
OTA1 offsets near 0.8 mV sigma (design review L6).

On the OTA1 with 40/4 sources, 4.5/8 sinks and 30/5 input devices (schematic, `make offsets`):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset (mV) | 0.954 | -1.013 | 0.242 | 0.842 | 1.475 | 0.178 | -1.323 | -0.440 |

The sigma is 0.982 mV (mean 0.114 mV), 2.5 times the 0.4 mV target. We reran the same eight samples with the draws
of all but one device group set to zero (`alter ...[delvto] = 0` in a copy of ota1_dc); the groups add up to the
whole offset within 0.003 mV in every sample:

| Group | Size | Offset per unit of its draw | Sigma at the input (kit) | Share of the variance |
|---|---|---|---|---|
| folded sources xps1/xps2 | 40/4 | 1.25 (gm 58.1 uS against the input device's 46.9 uS) | 0.819 mV | 67 % |
| sinks xns1/xns2 | 4.5/8 | 0.52 | 0.420 mV | 18 % |
| input pair xin1/xin2 | 30/5 | 1.005 | 0.381 mV | 15 % |
| cascodes | 24/1, 12/1 | 0.036, 0.007 | 0.062 mV | 0.4 % |

The folded sources set the spread: each carries 4.4 uA at a gm/Id of 13.3 /V against the input device's 2.2 uA at
21 /V, and the PMOS mismatch coefficient of the kit is 1.7 times the NMOS one. With the 2.95 mV of 3 sigma, top_dc
read 0.4688 % at +0.5 and 0.2764 % at -0.5 of full scale, both over half the 0.5 % limit, so the offset had to come
down. Trials on copies of the cell (schematic, tt unless named):

| Trial | Change | Sigma, 8 samples | top_dc at 3 sigma, +0.5 / -0.5 | vout_cm | Least differential margin |
|---|---|---|---|---|---|
| A | sources 80/8 | 0.634 mV | | 0.845 V, misses 0.85 | |
| B | sources 80/8, sinks 12/16 | 0.488 mV | 0.1923 / 0.1322 % | 0.842 V, misses | 67.7 deg |
| D | sources 92/8, sinks 9/16 | 0.531 mV | 0.2524 / 0.1683 % | 0.891 V | 51.4 deg at ss_cold, misses 55 |
| G | input 60/5, sources 64/6, sinks 9/16 | 0.557 mV | | 0.882 V | 67.3 deg |
| H | input 60/5, sources 92/8, sinks 9/16 | 0.474 mV | 0.1803 / 0.2043 % | 0.891 V | 60.0 deg at ss_cold |

A and B were made on the cell with 6/8 sinks. At L = 8 a source needs W/L = 11.5 to carry what 40/4 carries from the
same gate; at 80/8 it carried 12 % less and the outputs sank below 0.85 V. Large sources alone cost 16 deg of margin
at ss_cold; the wider input devices lower the crossover from 3.8 to 6.1 MHz down to 2.9 to 3.5 MHz and give it back.
We took H, which is the committed cell: 3 sigma is 1.42 mV, and top_dc reads 0.180 % and 0.204 % (no code fault),
under half the limit. On the extraction its least differential margin is 70.0 deg (ss_cold, phase 1). The sigma is
still above the plan's 0.4 mV: the 300 um2 input devices alone give 0.27 mV, and the sources would need about
1500 um2 each to fall to 0.2 mV, which the margin at ss_cold does not allow with these cascodes.

DC budget at +/-0.5 of full scale (limit 5 mV); the terms other than OTA1's are those of the plan:

| Term | 40/4 sources | Trial H, the cell |
|---|---|---|
| OTA1 offset, 3 sigma of the ota1_dc samples | 2.95 mV | 1.42 mV |
| differential charge injection | 0.5 mV | 0.5 mV |
| finite OTA1 gain (budgeted at 60 dB; 70.9 to 74.6 dB extracted) | 0.5 mV | 0.5 mV |
| averaging residue, (h/d) mean(x2) | 0.5 mV | 0.5 mV |
| stage-2 threshold shift of 0.09 through h | 0.6 mV | 0.6 mV |
| OTA2 offset of 9 mV through h | 0.4 mV | 0.4 mV |
| total | 5.45 mV | 3.92 mV |
| top_dc with both 3-sigma shifts, worse sign | 4.69 mV | 2.04 mV |

The whole-circuit error at +0.5 is up to 1.6 times the OTA1 offset, so "referred 1:1" understates it, and the
error takes a discrete set of values (0.2524 % and 0.1322 % each appeared for two different offsets), so a margin to
0.25 % counts in those steps. A run of `make offsets` takes about 830 CPU s (eight ota1_dc runs of 45 to 55 s and two
top_dc runs of about 200 s).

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

The quantizers now sample their bottom plates, and both budgets are met at every corner (Stage 2 runs away at
ss_cold for small tones).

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
| OTA1 slew rate; share of a step of 0.05, 0.25, 0.5 and 0.75 V of v1 that reaches Ci1 | ota1_slew, eight steps of integrator1 with the bias block and clock generator, up and down, the larger three made by the DAC at +1 or -1 (section OTA1 that completes its transfer) |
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
0.2 V/us and is not finished at the end of phase 2. We took its rest to arrive in phase 1, with quantizer 1
reading v1 before it has settled. The replay of top_tone at ss_cold later showed that steps over about 0.42 V of v1
also lose part of their charge (The model replayed on the transistors' own cycles). integrator1's own step bench did not show it, because it feeds OTA1 an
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

benches/steps.inc now places its breakpoints on the edges of the circuit itself. Its control block runs the first
2.75 cycles, measures when each quantizer's strobe starts and ends and when the early clock of the next phase rises,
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
middle of the two inputs around the step of the code. The crossing the other way starts its ramp 3.5 ramp steps
back from the first, so its inputs lie half a step off the first ramp's and a hysteresis of half a step is read. The deck stops the transient at each quarter period (`stop when`, `alter`, `resume`), and meas.quantizer takes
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
known. signoff's own ngspice settings may be the cause: with the `set ngbehavior=hsa` of its spinit the DC sweeps of
these decks took about 25 times longer a point than with `set num_threads=1` alone (ota1_dc at tt 113 s against
38 s, ota2_dc 196 s against 29 s, on the tree of commit 7535611), and the model bench runs its decks with the latter
only.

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

## Stage-2 thresholds where the modulator decides

The runs named in this section and the four after it were made on the tree that became commit 7535611, in run
folders under build/ named in each place. The sign-off run of the same work is in the last section.

Quantizer 2 forms q2 = 4 v1 - 2 y1 + 2 v2 on the bottom plates of its threshold networks, and its thresholds move
with y1 and with v1. quantizer2_search.sp held v1 and y1 at 0, so the model applied the thresholds of that one
setting at every y1. The search now runs at each y1 in turn, in one ngspice run of the model bench, and the model decides
with the set of the present y1 (q2_up_rise_minus, _zero, _plus and so on). y1 reaches the quantizer on its code lines
y1p and y1m, which the fixture drives at the logic levels of the code through the 1 kOhm and 15 fF of quantizer 1's
output buffers. v1 is held through the same 20 kOhm and 1 pF as before, now on OTA1's output common mode.

### Where v1 is held

Within one y1 code the thresholds still move with v1, by more than the budget. The search deck run alone at tt
(meas.blocks.run_deck on the header and netlist of the tt model run, v1 on 0.874 V) read at y1 = 0:

| v1 | Upper threshold | Lower threshold |
|---|---|---|
| -0.13 V | +0.451 | -0.626 |
| 0 | +0.565 | -0.565 |
| +0.13 V | +0.626 | -0.451 |

and at y1 = +1 the upper threshold read +0.656, +0.672 and +0.678 at v1 = +0.30, +0.40 and +0.50 V, the lower one
-0.310, -0.368 and -0.445. A comparator's threshold matters only in the cycles where q2 comes near it, and there v1
is not the mean of its code. In the model's own 8192-cycle record at -6 dBFS and tt (`signoff sim
signoff/mash.toml model --corner tt --samples 0`, tone.txt, q2 of each cycle from y1 and the v1 and v2 of the cycle
before), the v1 that quantizer 2 read was:

| y1 | Cycles | Mean v1 | Mean v1 within 0.1 of the upper threshold | Mean v1 within 0.1 of the lower threshold |
|---|---|---|---|---|
| -1 | 1292 | -0.397 V | -0.384 V (228 cycles) | -0.516 V (21 cycles) |
| 0 | 5690 | +0.007 V | +0.124 V (469 cycles) | -0.112 V (428 cycles) |
| +1 | 1273 | +0.396 V | +0.518 V (15 cycles) | +0.377 V (236 cycles) |

The means hardly move with the window (0.05 to 0.2 of q2). We search each comparator at the v1 where it decides,
rounded and made symmetric: -0.38 and -0.52 V at y1 = -1, +0.12 and -0.12 V at y1 = 0, +0.52 and +0.38 V at y1 = +1
(upper, lower). The deck holds v1 at the first value for the upper comparator's two crossings and moves it to the
second for the lower one's, and writes q2 from all three sources. The values come from tt. At ss_cold the same
means read +/-0.135 V at y1 = 0 and +0.518 and +0.416 V at y1 = +1, so the lower set of y1 = +1 is searched 36 mV of
v1 away from where it decides there.

The record of top_tone at tt (`signoff sim signoff/mash.toml top_tone --corner tt`, 513 cycles after settling)
replayed through the model one cycle at a time (meas.replay, each variant with the same block parameters) shows what
each choice is worth:

| Stage-2 thresholds in the model | Stage-2 decisions unlike the transistors' | Largest distance of such a decision from its threshold |
|---|---|---|
| three sets, each comparator at the v1 where it decides | 10 (1.9 %) | 0.068 |
| three sets, v1 at the mean of each code (-0.4, 0, +0.4 V) | 18 (3.5 %) | 0.048 |
| the y1 = 0 set of the first line for every y1 | 33 (6.4 %) | 0.264 |
| one set from the search at v1 = y1 = 0 and 0.9 V common mode (+/-0.5725) | 29 (5.7 %) | 0.212 |
| nominal, +/-0.5 | 45 (8.8 %) | 0.139 |

The remaining disagreements lie within 0.07 of q2 of a threshold, where the v1 of a cycle differs from the v1 of its
set. A threshold that moves with v1 inside the model, from a search at two values of v1 for each comparator, would
remove most of them. In the transistor record the v1 near each threshold agrees with the values above (+0.130 and
-0.126 V at y1 = 0, +0.357 V for the lower comparator at y1 = +1, -0.366 V for the upper one at y1 = -1).

At ss_cold (`signoff sim signoff/mash.toml top_tone --corner ss_cold`, whose post script ran the replay with the
model bench's block runs) the model disagrees more:

| Stage-2 thresholds in the model | Decisions unlike the transistors' | Largest distance from the threshold |
|---|---|---|
| three sets, each comparator at the v1 where it decides | 25 (4.9 %) | 0.097 |
| the y1 = 0 set for every y1 | 36 (7.0 %) | 0.441 |
| nominal, +/-0.5 | 68 (13.3 %) | 0.281 |

16 of the 25 are at y1 = 0. There the whole circuit steps up at q2 of +0.65 to +0.70 and stays at 0 down to -0.78,
while the search reads +0.749 and -0.745, so the whole circuit's window sits about 0.07 lower, which the fixture
does not reproduce. It is not the common mode of v2: the same search with v2 on 0.915 V (OTA2's common mode) instead
of 0.9 V read +0.725 and -0.725. The row replay_stage2_disagreement (at most 1 %) misses at tt (1.9 %) and ss_cold
(4.9 %).

### Results

Each run was `signoff sim signoff/mash.toml model --corner C --samples 0 --out build/thresholds/model_C`. The
stage-2 thresholds are in units of q2, read at 0.004 of q2.

| Corner | y1 | Upper, rise | Upper, fall | Lower, fall | Lower, rise |
|---|---|---|---|---|---|
| tt | -1 | +0.3475 | +0.3495 | -0.6770 | -0.6750 |
| tt | 0 | +0.6288 | +0.6268 | -0.6248 | -0.6268 |
| tt | +1 | +0.6770 | +0.6750 | -0.3475 | -0.3495 |
| ss_cold | -1 | +0.2711 | +0.2731 | -0.7333 | -0.7353 |
| ss_cold | 0 | +0.7493 | +0.7473 | -0.7453 | -0.7473 |
| ss_cold | +1 | +0.7333 | +0.7353 | -0.2711 | -0.2731 |
| ff_hot | -1 | +0.4520 | +0.4540 | -0.5845 | -0.5865 |
| ff_hot | 0 | +0.5243 | +0.5263 | -0.5243 | -0.5263 |
| ff_hot | +1 | +0.5845 | +0.5865 | -0.4560 | -0.4540 |

At ss_cold the upper threshold of y1 = 0 (+0.749, searched at v1 = +0.12 V) lies above that of y1 = +1 (+0.733, at
v1 = +0.52 V).

The model bench prints quantizer2_threshold_error, the worst of the twelve against +/-0.5, and the row
quantizer2_threshold_error reads it (model.quantizer2_threshold_error).

| Corner | quantizer2_threshold_error | Where | Before, on the block bench (commit c3d5f69) |
|---|---|---|---|
| tt | -0.177 | lower fall of y1 = -1 (+0.177 at the upper rise of y1 = +1) | +0.115 |
| ss_cold | +0.249 | upper rise of y1 = 0 | -0.245 |
| ff_hot | -0.0865 | lower rise of y1 = -1 (+0.0865 at the upper fall of y1 = +1) | +0.018 |

The corners are alike on both sides, so the sets of y1 = -1 and +1 mirror each other, and where their errors tie
the figure takes the sign of the first found. The row misses at all three corners against its +/-0.03.

The stage-1 search now holds v1 on OTA1's common mode (0.8740, 0.8743 and 0.8756 V at tt, ss_cold and ff_hot,
from the model bench's own ota1 run) instead of 0.9 V:

| Corner | Upper, rise | Upper, fall | Lower, fall | Lower, rise |
|---|---|---|---|---|
| tt | +0.2936 V | +0.2926 V | -0.2936 V | -0.2926 V |
| ss_cold | +0.3686 V | +0.3676 V | -0.3686 V | -0.3676 V |
| ff_hot | +0.2581 V | +0.2611 V | -0.2581 V | -0.2611 V |

At tt the search before these changes (0.9 V, both ramps on one grid) read +/-0.2976 V for all four.

### Hysteresis

The ramp of each second crossing now starts 3.5 steps back from the first, so it runs half a step off the first
ramp's grid, and the two reads of a comparator differ by an odd multiple of half a step instead of by 0 or a whole
step. We take the hysteresis as the threshold approached from the comparator's low side less the threshold
approached from its high side (positive for an ordinary hysteresis). Each difference is known to one step either way.

| Corner | Stage 1, upper and lower | Stage 2, every set |
|---|---|---|
| tt | +1 mV, +1 mV | +/-0.002 |
| ss_cold | +1 mV, +1 mV | +/-0.002 |
| ff_hot | -3 mV, -3 mV | +/-0.002 |

Stage 2 shows no hysteresis beyond the half step. Stage 1 at ff_hot has a threshold that moves against its last
decision by 1 to 5 mV. The block bench sees the same thing: with v1 on 0.874 V its 2 mV ramp rises through the
lower threshold at ff_hot, steps to code 0, steps back to -1 on the next, higher input and crosses again one cycle
later. meas.quantizer now counts such a step back (reversals) where it follows a crossing within two decisions and is
undone within two, reads the threshold at the first step, and refuses every other step against the input. Before
that, the post script refused the record, and both rows of the bench had no figure at ff_hot. The same bench with v1
on 0.8756 or 0.9 V (`--at v1_cm=...`) had no reversal, so whether the ramp shows it depends on where its grid falls.

### Block benches on OTA1's common mode

The fixtures hold v1 on 0.874 V (the common mode that ota1_dc measures at tt) unless a deck sets v1_cm, as the
search decks do from the model bench's ota1 run. `signoff sim signoff/mash.toml quantizerN_block --corner C`:

| Corner | Stage | Code faults | Reversals | Upper threshold | Lower threshold | Worst error | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 0 | +0.300 V | -0.293 V | -53.75 mV | 69.7 s |
| ss_cold | 1 | 0 | 0 | +0.375 V | -0.368 V | -128.75 mV | 73.4 s |
| ff_hot | 1 | 0 | 1 | +0.259 V | -0.261 V | -10.9 mV | 72.8 s |
| tt | 2 | 0 | 0 | +0.569 | -0.574 | +0.0874 | 68.3 s |
| ss_cold | 2 | 0 | 0 | +0.70 | -0.66 | +0.215 | 68.2 s |
| ff_hot | 2 | 0 | 0 | +0.516 | -0.517 | +0.0178 | 62.9 s |

quantizer1_threshold_error misses at every corner, as before (tt -56, ss_cold -106.25, ff_hot +12.3 mV at 0.9 V),
and at ss_cold by more. A threshold outside the slow part of the sweep is still read to half a fast step (12.5 mV).

### SNDR with three sets and with one

The model's sndr_db with the three sets, and with the y1 = 0 set for all three in the same parameter file, over
noise seeds 1 to 8 (mean and standard deviation), from each corner's model_params.txt. Records of 8192 cycles use
tone bin 67 as the bench does; records of 65536 cycles use bin 537 (2.10 kHz), both at -6 dBFS after 64 settling
cycles.

| Corner | Length | Three sets | One set | Difference |
|---|---|---|---|---|
| tt | 8192 | 56.77 dB (0.41) | 55.62 dB (0.52) | +1.15 dB |
| tt | 65536 | 56.82 dB (0.15) | 55.76 dB (0.14) | +1.06 dB |
| ss_cold | 8192 | 54.29 dB (0.60) | 52.58 dB (0.39) | +1.71 dB |
| ss_cold | 65536 | 54.32 dB (0.07) | 52.48 dB (0.15) | +1.84 dB |
| ff_hot | 8192 | 57.35 dB (0.32) | 57.75 dB (0.39) | -0.40 dB |
| ff_hot | 65536 | 57.43 dB (0.22) | 57.56 dB (0.22) | -0.13 dB |

One 8192-cycle record scatters by 0.3 to 0.7 dB over the seeds, so only the 65536-cycle figures separate the two at
tt and ss_cold; at ff_hot, where the three sets lie within 0.07 of each other, they do not. The bench's own figures
(seed 1, 8192 cycles) were sndr_db 57.251, 54.142 and 57.092 dB, sndr_gain_db 5.004, 5.372 and 3.499 dB at tt,
ss_cold and ff_hot. At tt, with the thresholds of the search at v1 = 0 and 0.9 V for every y1, the same parameter
file gave 56.27 dB (8192) and 56.62 dB (65536). The model bench now runs 65536 cycles at bin 537, as the longer
records above do; on that tree the model bench at tt (`--out build/thresholds/model_tt_final`) read the same twelve
thresholds and quantizer2_threshold_error -0.177, with sndr_db 56.583 dB and sndr_gain_db 3.094 dB, in 233 s of CPU.

### CPU time

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage-1 search (ngspice analysis) | 11.6 s | 11.6 s | 10.8 s |
| stage-2 search, y1 = -1, 0, +1 (ngspice analysis) | 13.1, 13.2, 11.9 s | 12.5, 14.4, 12.5 s | 12.9, 13.7, 13.7 s |
| quantizer1_cpu_s, with deck assembly | 14.8 s | 14.7 s | 13.5 s |
| quantizer2_cpu_s, three searches | 47.6 s | 48.3 s | 49.3 s |
| search cycles, stage 1; stage 2 for y1 = -1, 0, +1 | 29; 30, 31, 30 | 29; 30, 35, 30 | 27; 32, 35, 34 |
| whole model bench (user time) | 174 s | 174 s | 171 s |

The stage-2 search took 15.4 s and the model bench 134 s at tt before, so the three searches add about 35 s a run
of the model bench.

## The model replayed on the transistors' own cycles

A chaotic loop cannot be compared with its model code for code over a record, but it can be compared one cycle at a
time. top_tone now runs at tt, ss_cold and ff_hot, and besides the codes on the grid of eighths it writes
states.txt: v1, v2 and the input (vinp - vinn behind the 1 kOhm sources) 5 ns before every clock edge, interpolated
between ngspice's own points. The read before a rising edge is v1 as quantizer 1 decides on it. The read before a
falling edge is v1, v2 and the input as quantizer 2 and Cs1 take them. At 5 ns the clock source has not started to
move (it starts 1 ns before its edge), and the switches that hold these values open 6 to 11 ns after the edge (the
strobe releases that the comb placement measures: 7.8 ns at tt, 11.1 ns at ss_cold, 5.9 ns at ff_hot). Over those
16 ns at most v1 moves by under 4 mV even while OTA1 slews at ss_cold. A read on the grid of eighths would fall on
the edge itself.

The bench (`python3 -m meas.tone --deck benches/top_tone.sp ... --replay`) keeps printing code_faults, sndr_db and
cpu_s_per_cycle. It then runs the model's block runs at the same corner (block_parameters without the noise run, each in
blocks/NAME), writes model_params.txt into the run folder and steps model/replay_tb.sv once for every cycle from
cycle 64 on. Those 64 cycles, from power-up on, are the settling cycles that the SNDR also leaves out, so 513 cycles
are replayed. Each cycle starts from the transistors' v1, v2 and input at the falling edge, with the transistors'
y1 and y2. integrate1, with OTA1 slewing from the transistors' v1 as the model has it, gives v1 at quantizer 1's next
read and at the next falling edge, and integrate2 gives v2 at the next falling edge. The model's quantizers decide on
the transistors' own v1 (rising edge) and q2 (v1, v2 and y1 at the falling edge), each comparator pair in the state
of the transistors' previous code of its stage. A record with a code fault gives no figure, and a missing or garbled
states file, block run or replay record stops the bench with an error.

top_tone is a command bench. meas.tone runs benches/top_tone.sp itself, through meas/blocks.run_deck on the header
and netlist that signoff writes for the corner, and then the replay's block runs on the same files. signoff writes
that header for command benches only, and the block runs need it. The same deck run by signoff as a deck bench and
run through meas/blocks.run_deck gives different records at tt (53.831 and 55.241 dB, both without a code fault).
The two texts that ngspice reads are laid out differently (signoff's deck against the one that meas/blocks.assemble
writes), and in a chaotic loop a difference in the last digits parts the records; we have not traced where they
part.

| Figure | Meaning |
|---|---|
| replay_v1_rms_pct, _worst_pct, _worst_cycle | v1 at the next falling edge, transistors minus model, in % of 1.0 V |
| replay_v1_read_rms_pct, _worst_pct, _worst_cycle | v1 at quantizer 1's next read, half a period into the transfer |
| replay_v2_rms_pct, _worst_pct, _worst_cycle | v2 at the next falling edge |
| replay_stage1_disagree_count, _pct | stage-1 decisions on which the model's quantizer gives another code |
| replay_stage2_disagree_count, _pct | the same for stage 2 |
| replay_stage1_disagree_margin_mv, replay_stage2_disagree_margin_q2 | largest distance from the threshold in use among those decisions |
| replay_stage1_near_count, replay_stage2_near_count | decisions within 2 mV of v1 or 0.004 of q2 of a threshold in use |
| replay_v1_inband_uv | in-band RMS of the v1 error over the first 512 replayed cycles, divided by Cs1/Ci1 (input-referred), with the window and bins of the SNDR |

A worst cycle is counted from the first rising edge and names the cycle whose transfer is compared. The rows of the
project's own, at every corner: top_tone_code_faults (0), tone_sndr_corners (top_tone.sndr_db, at least 50 dB),
replay_v1_error, replay_v1_read_error and replay_v2_error (at most 0.5 %), replay_v1_inband (at most 354 uV),
replay_stage1_disagreement and replay_stage2_disagreement (at most 1 %). The locked row tone_sndr stays at tt.

### What makes one step differ

- Gain of the step. For steps under 0.4 V the transistors move v1 0.33 % (tt), 0.49 % (ss_cold) and 0.42 %
  (ff_hot) further than the model, and by +0.18, +0.08 and -0.09 mV a cycle besides (a straight line through the
  v1 error against the model's step, over the 513 cycles of each record). The agreement bench sees the same excess
  at tt, and its source is not known. Charge injection of the switches is small beside it: sampling is bottom-plate,
  so the channel charge of the p1e and p2e switches (about 0.7 fC a side by estimate) is common mode, and only its
  mismatch, under 0.1 mV on Ci1, reaches v1.
- OTA gain. The model carries each OTA's gain over the swing. The whole correction is (1 + load)/A of the step,
  about 26 uV for a full step of OTA1 (A near 2.9e4 at ss_cold) and 0.6 mV for a 1 V step of OTA2 (A near 8e3), so
  what the curve leaves out is a small part of that.
- Slewing. The model slews OTA1 at one rate from ota1_slew (0.44, 0.21 and 0.88 V/us at tt, ss_cold and ff_hot),
  and assumes that every charge arrives in the end. At ss_cold a step above 0.40 V has not finished at quantizer
  1's read. Steps over 0.42 V also lose charge: the 10 such steps of the ss_cold record end 11.4 mV short on
  average at the next falling edge (worst 18.5 mV short on a 0.481 V step, cycle 100), and the cycle after does not
  make it up but ends another 2 to 6 mV short. At tt and ff_hot the 5 steps over 0.42 V end 2 mV long, like the rest.
- Read resolution of the thresholds. The searches read each threshold to 2 mV of v1 and 0.004 of q2. A decision
  that close to a threshold can go either way.

Decisions within a distance of a threshold in use, of 513 (build/replay/final):

| Corner | Stage 1: 2 / 5 / 10 mV | Stage 2: 0.004 / 0.03 / 0.1 of q2 |
|---|---|---|
| tt | 2 / 9 / 17 | 1 / 26 / 86 |
| ss_cold | 4 / 8 / 21 | 7 / 21 / 74 |
| ff_hot | 4 / 9 / 16 | 1 / 24 / 98 |

The limit of 0.5 % (5 mV) on a one-step error is the stage-1 threshold budget (5 mV of v1, the offset sigma of the
plan). A model whose step is off by that much moves the stage-1 decisions as far as a threshold at the edge of its
budget would, and moves q2 (4 v1) by 0.02, inside the stage-2 budget of 0.03. For v2, 0.5 % is 0.01 of q2. With
thresholds right to their read resolution and one-step errors of a few tenths of a mV, a decision goes the other way
only if its input lies within about the resolution of a threshold. The records hold 2 to 4 stage-1 and 1 to 7 stage-2
decisions of 513 that close, about half of which would go either way, so resolution alone gives 0.2 to 0.7 %, under
the 1 % (5 decisions) of the rows. A higher share means that the thresholds the loop meets differ from the searched
ones by more than their read resolution.

The RMS limit does not see what costs SNDR. At ss_cold the v1 error is 0.24 % RMS and meets its row, but it sits
in few cycles, follows the signal, and its in-band part costs about 7 dB (below). The row replay_v1_inband
holds the in-band part at most 354 uV, 10 dB below the 1.12 mV of in-band noise and distortion that 50 dB leaves at
-6 dBFS, so an error that the model does not know moves its SNDR by at most 0.4 dB at the limit.

### Figures of the first runs

These runs used top_tone as a deck bench with the replay in its post script, on the tree that became commit
7535611, before top_tone became a command bench. The deck ran in `signoff sim signoff/mash.toml top_tone --corner tt,ss_cold,ff_hot -j 3 --out build/replay/full`.
The block runs of the model bench were being changed during that run, and the post script at tt stopped in one of
them, so we reran all three post scripts on copies of each run's records (codes.txt, states.txt, run.log, run.sp,
cells.spice) in build/replay/final/CORNER: `python3 -m meas.tone --first-edge 0.9765625e-6 --settle 64 --bin 5
--replay`, with the SIGNOFF_ variables of the corner. Their block runs read the stage-2 thresholds for each y1
(q2_*_minus, _zero and _plus). At ss_cold and ff_hot every figure that the signoff run printed is the same to the
last digit.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| code_faults | 0 | 0 | 0 | at most 0 |
| sndr_db | 53.831 | 43.345 | 52.474 | at least 50 |
| replay_v1_rms_pct (worst %, cycle) | 0.0910 (+0.258, 122) | 0.2394 (-1.850, 100) | 0.1093 (-0.277, 455) | at most 0.5 |
| replay_v1_read_rms_pct (worst %, cycle) | 0.0544 (+0.179, 98) | 0.4333 (+2.157, 250) | 0.0639 (+0.168, 316) | at most 0.5 |
| replay_v2_rms_pct (worst %, cycle) | 0.0592 (-0.190, 79) | 0.1002 (-0.523, 203) | 0.0745 (-0.255, 502) | at most 0.5 |
| replay_stage1_disagree_pct (count, largest margin) | 0.780 (4, 3.2 mV) | 0.780 (4, 2.3 mV) | 1.560 (8, 3.6 mV) | at most 1 |
| replay_stage2_disagree_pct (count, largest margin) | 1.949 (10, 0.068) | 4.873 (25, 0.097) | 1.365 (7, 0.030) | at most 1 |
| replay_v1_inband_uv | 243 | 1696 | 440 | |

The same records with the block runs of commit a36cfc3, whose searches give one stage-2 threshold set for every y1
(build/replay/head/CORNER, the same command), give the same one-step errors and these decisions:

| Corner | Stage 1 (count, largest margin) | Stage 2 (count, largest margin) |
|---|---|---|
| tt | 1.170 % (6, 7.2 mV) | 5.653 % (29, 0.212) |
| ss_cold | 3.119 % (16, 13.7 mV) | 5.458 % (28, 0.389) |
| ff_hot | 0.975 % (5, 8.6 mV) | 3.509 % (18, 0.070) |

The thresholds for each y1 take the stage-2 disagreements from 29, 28 and 18 to 10, 25 and 7, but not under 1 %.
The decisions that still differ are not near a threshold by the read resolution. At ss_cold with y1 = 0 the
transistors step up at q2 down to 0.652, where the model's set steps up at 0.749, and stay at 0 down to -0.781
against -0.745. With y1 = +1 they stay at 0 down to -0.365 against -0.271, and step up at 0.643 against 0.733. In
the loop, then, the thresholds of these sets lie 0.03 to 0.1 of q2 lower than the search reads them. At tt they lie
up to 0.07 away, in either direction. In stage 1 every disagreement at tt is the lower comparator deciding -1 at
v1 = -0.290 to -0.293 V, against a searched threshold of -0.2936 V, so in the loop it sits about 3 mV nearer zero. At
ss_cold the lower threshold sits up to 2.3 mV further out. At ff_hot the upper one scatters by about 3 mV either way
(the transistors decide +1 at 0.255 V and 0 at 0.261 V).

### SNDR of the transistors against the model's own records

The model's records are 512 cycles of the top_tone tone: 5 periods, 0.5 V differential peak (the deck's 0.25 V on
each side, -6 dBFS), 64 settling cycles, model/mash11_tb.sv with the model_params.txt that the replay wrote at that
corner, noise_rms = 10e-6 and noise seeds 1 to 16. The command is an option of meas/replay.py and runs on any
top_tone run folder that holds model_params.txt, for example build/signoff/mash/spec/top_tone/ss_cold:

    python3 -m meas.replay --spread FOLDER

| Corner | Transistors (dB) | Model mean (dB) | Standard deviation | Range | Block runs of a36cfc3: mean, sd, range |
|---|---|---|---|---|---|
| tt | 53.83 | 58.56 | 1.45 | 57.16 to 62.12 | 57.03, 1.06, 53.52 to 58.35 |
| ss_cold | 43.35 | 50.43 | 0.63 | 49.53 to 51.52 | 51.94, 1.57, 49.50 to 55.14 |
| ff_hot | 52.47 | 59.34 | 1.66 | 56.86 to 61.75 | 58.99, 2.06, 54.19 to 62.64 |

The transistors lie below every model record at ss_cold (by 6.2 dB) and at ff_hot (by 4.4 dB), and 3.3 dB below
the lowest at tt. The model's own ss_cold records sit at 49.5 to 51.5 dB, on the limit of 50 dB.

The difference is distortion. In the transistors' 512-cycle spectra (Hann window) the third harmonic (bin 15, just
inside the band) reads -57.2, -44.8 and -54.9 dBc at tt, ss_cold and ff_hot, and the second (bin 10) -66.1, -62.2
and -64.1 dBc. The input as Cs1 takes it is clean (both harmonics below -118 dBc at the same reads), so they arise
in the modulator. The replay's v1 error, referred to the input, carries the same components. At bin 10 it holds
239, 391 and 265 uV against 247, 386 and 311 uV in the output. At bin 15 it holds 2.03 of the output's 2.86 mV at
ss_cold, 0.44 of 0.90 mV at ff_hot and 0.06 of 0.69 mV at tt. At ss_cold the charge lost on steps over 0.42 V
therefore sets the SNDR: the in-band part of the v1 error (1.70 mV RMS, input-referred) stands against the
transistors' 2.41 mV of in-band noise and distortion and the model's own 1.07 mV. At tt the replay accounts for
243 uV of the transistors' 0.72 mV, and the rest, most of it at bin 15, is not seen as a one-step difference of v1.
An error of v2 reaches the output only through the first difference of y2, so the 0.06 % of v2 at tt counts for
less still.

### CPU time

The three decks ran side by side, with a load average of 5 to 7 on the 8 cores. The deck's time is ngspice's total
analysis time and the post script's time is its user time (`/usr/bin/time -v`).

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| top_tone deck, 578 cycles | 664 s (1.150 s a cycle) | 704 s (1.221 s) | 670 s (1.161 s) |
| post script: block runs and replay | 137 s | 144 s | 139 s |
| post script with the block runs of a36cfc3 | 106 s | 109 s | 108 s |
| model records, 16 seeds (--spread) | 1.3 s | 1.3 s | 1.2 s |
| top_tone deck, 128 cycles (`--at length=64`) | 154 s | 159 s | 152 s |

A whole run took 14.3 minutes (ss_cold: 11.8 minutes of deck, 2.5 of post script). The tt run of the signoff run
took 17.3 minutes, with 6 minutes of post script before it stopped. The limit of 60 minutes for top_tone keeps more
than three times the longest run.

## Model records of 65536 cycles

The model's tone runs now hold 65536 cycles after their 64 settling cycles. The tone keeps its -6.02 dBFS
(amplitude 0.5) and moves from 67 periods in 8192 cycles to 537 periods in 65536 cycles, 2.098 kHz against
2.094 kHz. The bin is odd, so it shares no factor with the length. The band edge is bin 2048.

We ran the same parameter files with both lengths. Each corner's file is the one that the model bench wrote in
`signoff sim signoff/mash.toml model --corner tt,ss_cold,ff_hot --samples 0 --out build/records/model_b -j 1`. The
records were made with `model.run_model` and `model.record_sndr` on those files, once with the bench's noise seed 1
and then with seeds 1 to 8. The 65536-cycle figures of seed 1 are the bench's own.

| Corner | 8192 cycles, seed 1: sndr_db, sndr_gain_db | 65536 cycles, seed 1: sndr_db, sndr_gain_db | 8192 cycles, seeds 1 to 8: sndr_db mean and sd, sndr_gain_db mean and sd | 65536 cycles, seeds 1 to 8: sndr_db mean and sd, sndr_gain_db mean and sd |
|---|---|---|---|---|
| tt | 57.251, 5.004 dB | 56.583, 3.094 dB | 56.77, 0.41; 3.42, 0.73 dB | 56.82, 0.15; 3.21, 0.32 dB |
| ss_cold | 54.142, 5.372 dB | 54.445, 5.349 dB | 54.29, 0.60; 5.16, 0.54 dB | 54.32, 0.07; 5.20, 0.12 dB |
| ff_hot | 57.092, 3.499 dB | 57.815, 2.871 dB | 57.35, 0.32; 2.95, 0.74 dB | 57.43, 0.22; 2.61, 0.22 dB |

The longer record cuts the spread of sndr_db to 0.07 to 0.22 dB and that of the h gain to 0.12 to 0.32 dB. The gain
still scatters more than the SNDR, because it is the difference of two records. At ff_hot the eight seeds give an h
gain of 2.28 to 2.89 dB, and two of them (2.419 and 2.278 dB) lie below the 2.5 dB of the stretch row
sndr_gain_stretch, which seed 1 meets with 2.871 dB. At ss_cold every seed lies between 54.24 and 54.45 dB, above
the 54 dB of sndr_stretch.

The two tone runs of 65536 cycles take 6.2 to 6.9 s of CPU a corner (tone_cpu_s), against 0.8 to 1.1 s for two runs
of 8192 cycles.

## Output swing of the OTAs in the model

The model clips v1 and v2 at the output swing of OTA1 and OTA2 at the corner. The swing ends where the incremental
gain of the OTA's DC curve falls to a tenth of its gain at zero output. The incremental gain of two neighbouring
samples is their slope, taken at their mean output. Going outwards from zero on each side, the edge is the first
place where that gain falls below the limit, interpolated between the two slopes around it
(`meas.model.output_swing`, fraction `SWING_FRACTION`). The model bench fails if the gain never falls that far
within the sweep, or if the gain points (OTA1 at +/-0.8 V, OTA2 at +/-0.5 V) do not lie inside the swing.

ota1_dc keeps its gain ramp of -0.85 to +0.85 V in 20 mV steps, from which ota1_gain is read, and then ramps the
servos on from +/-0.86 V to +/-1.5 V in 20 mV steps. The ota1_gain figure did not move: 88.192, 86.491 and 87.316
dB at tt, ss_cold and ff_hot before and after (`signoff sim signoff/mash.toml ota1_dc --corner tt,ss_cold,ff_hot
--samples 0`, build/records/base_dc and build/records/ota1_dc_c). ota2_dc's open-loop sweep of +/-15 mV in 100 uV
steps already crosses the whole swing, and the deck now writes it. Its samples beyond the fine curve extend that
curve for the rule.

| Corner | OTA1 swing (V) | OTA2 swing (V) |
|---|---|---|
| tt | -1.1462, +1.1463 | -1.1756, +1.1756 |
| ss_cold | -1.1812, +1.1812 | -1.1158, +1.1158 |
| ff_hot | -1.0340, +1.0339 | -1.1020, +1.1020 |

The figures are the parameters ota1_swing_low/high and ota2_swing_low/high of build/records/model_b, which the
model bench prints. The gain points lie inside the swing at every corner.

The edge moves little with the fraction, because the gain falls steeply there. On the ota1_dc ramps in 10 mV steps
(build/records/ota1_dc_b) OTA1's edge lies at 0.983, 1.146 and 1.320 V for a half, a tenth and a hundredth of the
gain at zero at tt, at 0.981, 1.183 and 1.298 V at ss_cold, and at 0.885, 1.032 and 1.226 V at ff_hot. Steps of 20
mV move the tenth by 0.3 mV at most.

The coarse sweep of OTA2 moves the output by 0.4 V a step near the edge, so we checked it against a closed-servo
ramp of OTA2 in 10 mV steps at tt, run once by hand: the edge read 1.170 V there against 1.176 V from the coarse
sweep. The closed ramp is not used, because at 72 of its points every DC method failed and ngspice fell back to a
transient operating point, and it had not finished after several minutes.

ota1_dc and ota2_dc run slower under signoff's ngspice settings than in the model bench. The ota1_dc deck at tt
(a copy of its run.sp, ramps in 10 mV steps) took 113 s with the spinit that signoff writes and 38 s with the same
spinit less `set ngbehavior=hsa`. Its gain ramp of 86 points took 22.7 s against 0.9 s, and each new ramp about 23
s against 1 s (`rusage time` between the analyses). The model bench runs its decks through meas/blocks.run_deck,
whose spinit sets only num_threads, so the new ramps cost it little. ota2_dc shows the same: 196 s at tt under
signoff (build/records/base_dc) and 29 s for its run.sp with `set num_threads=1` alone. This may also be why
ota2_dc on its own once took more than 26 minutes and 72 s inside the model (Threshold searches for the model),
rather than the order of the cells.

| Run | CPU before | CPU after |
|---|---|---|
| ota1_dc bench, tt, ss_cold, ff_hot (seconds a run, signoff's settings) | 58, 77, 56 s | 91, 128, 75 s, of which the new ramps 22, 39, 16 s |
| ota1 block run of the model bench (ota1_cpu_s) | 30.3 s at tt | 32.2, 36.9, 34.7 s |
| ota2 block run of the model bench (ota2_cpu_s) | 29.2 s at tt | 29.8, 35.9, 28.8 s |

The "before" figures of the bench are from build/records/base_dc, run beside other jobs, and those of the block
runs from one model run at tt on the previous commit, so they compare only roughly.

### Stage-2 overload at ss_cold

With the swing in place the model limits v2 at ss_cold at 1.116 V. On the ss_cold parameter file of
build/records/model_b, with and without the four swing parameters (65536 cycles, seed 1):

| Level | v1 peak | v2 peak, clipped | Cycles with v2 at its swing, of 65600 | SNDR, clipped | v2 peak without the limit | SNDR without the limit |
|---|---|---|---|---|---|---|
| -30 dBFS | 0.375 V | 1.116 V | 14887 | 10.22 dB | 3.612 V | 5.31 dB |
| -20 dBFS | 0.417 V | 1.116 V | 8 | 38.04 dB | 2.067 V | 37.77 dB |
| -12.04 dBFS | 0.494 V | 0.722 V | 0 | 48.19 dB | 0.722 V | 48.19 dB |
| -6.02 dBFS | 0.618 V | 0.712 V | 0 | 54.48 dB | 0.712 V | 54.48 dB |
| 0 dBFS | 0.867 V | 1.116 V | 214 | 56.48 dB | 1.780 V | 55.21 dB |

At -20 dBFS v2 now stays within its swing and touches it in 8 cycles; at -12.04 dBFS it stays 0.39 V inside it.
v1 stays well inside OTA1's swing at every level and corner (0.867 V at 0 dBFS, ss_cold).

Between -33 and -27 dBFS at ss_cold stage 2 runs away for long stretches of the record: v2 sits at its swing in
9386 cycles at -31 dBFS and 14887 at -30 dBFS, and the SNDR falls to 16.2 and 10.2 dB there (27.8 dB at -32 dBFS,
28.2 dB at -28 dBFS). Without the limit the same levels read lower still (5.3 dB at -30 dBFS with v2 at 3.6 V), so
the runaway is the model's stage 2 with the measured thresholds of ss_cold, and the limit only bounds it. v1 peaks
at 0.37 to 0.39 V at those levels, near the stage-1 thresholds of ss_cold. tt and ff_hot show no such dip.

## SNDR against input level

`python3 -m meas.model --levels FOLDER` runs the tone from -80 to 0 dBFS in steps of 5 dB, with h, in records of
65536 cycles, on the model_params.txt of a run folder of the model bench, and writes the curve to sndr_vs_level.txt
there, with the -6.02 dBFS tone of the sndr rows as one more row. `make levels` does it for the three corners of
the last sign-off run. It prints peak_sndr_db, the highest SNDR of the curve, and dynamic_range_db, the level range
from full scale down to the first crossing of 0 dB below the peak, interpolated between the two levels around it,
and fails if the curve never crosses 0 dB. The curve first ran inside the model bench at each corner, where it cost
about a minute a run (the table below), and it was moved out of the sign-off to keep that within its CPU budget
(Sign-off run with the tone runs at every corner). The figures below are of that first form, on the same
parameters.

| Level (dBFS) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| -80 | -28.06 | -32.84 | -6.86 |
| -75 | -25.39 | -27.40 | -6.48 |
| -70 | -19.39 | -21.91 | -3.47 |
| -65 | -5.34 | -17.11 | 0.29 |
| -60 | 2.72 | -10.78 | 3.23 |
| -55 | 5.09 | 1.71 | 5.63 |
| -50 | 8.39 | 7.76 | 8.05 |
| -45 | 16.42 | 15.76 | 16.48 |
| -40 | 23.32 | 21.55 | 24.24 |
| -35 | 28.88 | 27.20 | 29.19 |
| -30 | 29.83 | 10.22 | 32.86 |
| -25 | 35.86 | 32.25 | 37.88 |
| -20 | 42.18 | 38.04 | 43.39 |
| -15 | 46.83 | 44.67 | 48.60 |
| -10 | 51.95 | 49.94 | 53.29 |
| -6.02 | 56.58 | 54.45 | 57.82 |
| -5 | 57.40 | 55.83 | 58.53 |
| 0 | 62.04 | 56.48 | 63.48 |
| peak_sndr_db | 62.035 at 0 dBFS | 56.482 at 0 dBFS | 63.475 at 0 dBFS |
| dynamic_range_db | 61.69 | 55.68 | 65.38 |
| level_cpu_s | 53.6 s | 54.3 s | 57.9 s |

The figures are those of build/records/model_b (and identical in build/records/model_a, an earlier run of the same
code at 0.01 V steps of the OTA1 ramps). At -55 dBFS and below v1 peaks at 0.02 to 0.06 V, well under the stage-1
thresholds that the searches read (0.294, 0.369 and 0.258 V at tt, ss_cold and ff_hot), so stage 1 holds code 0
and the SNDR falls faster than the level. That sets the dynamic range, not the input noise (61 to 82 uVrms in
band). The SNDR still rises at 0 dBFS at every corner.

doc/plots.py draws the three curves from build/signoff/mash/spec/model/CORNER/sndr_vs_level.txt and no longer runs
the model. Its title names the folder.

## Comb placement that fails loudly

benches/steps.inc now sets each of the six measured times to -1 before its measure and checks it before the comb
moves. Each event must fall within 100 ns after its clock edge, and the strobe, its release and the next phase's
early clock must come in that order, at least 4.4 ns and 3.8 ns apart, which keeps the corners of the comb in rising
order. ngspice takes a PWL source whose times do not rise without a word, so the order is checked too. A missing
or misplaced event prints "Error: comb placement: ..." and ends the run with `quit 1`, after the 2.75 placing cycles.

tests/test_steps.py runs tests/cases/comb_placement.sp, a deck of pulse sources with known edges that includes
benches/steps.inc, with plain `ngspice -b`. The comb lands on the known edges within 0.1 ns, and a renamed early
clock, a strobe that never rises, a strobe released 3 ns after it rises and an early clock 200 ns late each end the
run with exit code 1.

How signoff and the model bench treat it, on a copy of the last commit in /tmp with the new steps.inc
(`signoff sim signoff/mash.toml quantizer1_block --corner tt`, and model for the last row):

| Fault in the copy | Old steps.inc | New steps.inc |
|---|---|---|
| net p2e renamed in quantizer1_fixture.inc | full run (75 s), exit 0; signoff reports the run as not measured on ngspice's "Error: measure phase_fall_at ... no such vector"; the comb of phase 2 sat on the shift of phase 1 | stops after 2.75 cycles (2.5 s), exit 1; signoff reports "not measured" with "Error: comb placement: the early clock of phase 2 did not rise within 100 ns of the clock edge" |
| nets p1e and p2e swapped | full run (56 s); signoff reports "the measure phase_fall_at found nothing"; the comb of phase 1 had moved by 1.979 us | stops after 2.75 cycles (2.9 s), exit 1, with both phase errors |
| net p2e renamed, model bench | | the bench stops at its quantizer1 run, "ngspice failed on quantizer1_search.sp" (meas/blocks.run_deck sees the exit code and the "Error" line), and every model row is not measured |

signoff already refused a run with a measure that found nothing, from ngspice's own error line, but only after the
whole run. A measure that finds the wrong edge prints no error, and only the new window and order checks catch it.

The placed events at the corners keep clear of the limits. In short top_dc runs (`signoff sim signoff/mash.toml
top_dc --corner tt,ss_cold,ff_hot --samples 0 --at dcsign=1 --at length=2 --at settle=1 --at displace=1`) the
stage-1 strobe lasts 7.2, 10.0 and 5.2 ns at tt, ss_cold and ff_hot, and the next phase follows its release by 17.5,
25.2 and 12.6 ns. The 5.2 ns at ff_hot leaves 0.8 ns over the 4.4 ns that the comb's corners need, so a faster
corner or crossing may stop on the check, which then means the comb did not fit.

### CPU of the model bench

`signoff sim signoff/mash.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1` took 725 s of user time for
the three corners (build/records/model_b). The block runs and model runs of each corner:

| Corner | ota1 | ota1_slew | ota2 | quantizer1 | quantizer2 | noise | tone runs | level curve | Sum |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.2 | 15.0 | 29.8 | 15.4 | 45.8 | 28.2 | 6.3 | 53.6 | 226 s |
| ss_cold | 36.9 | 16.7 | 35.9 | 18.2 | 51.3 | 30.4 | 6.2 | 54.3 | 250 s |
| ff_hot | 34.7 | 16.4 | 28.8 | 16.0 | 58.0 | 31.9 | 6.9 | 57.9 | 251 s |

A corner run grew by about 65 s (level curve and longer tone records) and a mismatch sample by about 5 s. The
quantizer2 column includes the three stage-2 searches, one for each y1, which changed at the same time, each then a
run of its own. The sign-off run of the last section measures what the whole change costs.

## Sign-off run with the tone runs at every corner

The first clean-clone run of this work, on commit 7535611 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh
clone, 8 cores), passed with SIGNOFF OPEN in 44.9 minutes, but with 12371 s of user and 109 s of system time,
208 CPU minutes, over the budget of 200. doc/cpu_table.py gave, against the run of commit c3d5f69:

| Bench | Seconds, c3d5f69 | Seconds, 7535611 | What grew |
|---|---|---|---|
| top_dc, 15 runs | 3856 | 3951 | the load of the other jobs |
| top_tone | 756 (tt) | 2952 (three corners, 164 s of replay each) | two corners and the replay |
| model, 11 runs | 1629 | 2708 | three stage-2 searches, 65536-cycle records, the level curve at the corners (64 s each) |
| faults | 449 | 814 | ch_ten_units runs the model at three corners, two at a time |
| ota1_dc, 3 runs | 233 | 319 | the swing ramps, slow under signoff's settings |
| every other bench | 1558 | 1708 | |

signoff queued the tone runs of ss_cold and ff_hot only after every block bench, 19 minutes into the run, and they
ended at 35.5 minutes, after which the fault took 9 more. We cut the CPU as follows, without changing what any row
measures:

- The SNDR against level left the model bench for `make levels`, which runs it on the parameters that a sign-off
  run's model bench wrote. The specification keeps longer sweeps in make targets whose results are recorded.
- The three stage-2 searches run in one ngspice run, one setting of y1 after the other, which saves a load of the
  deck and a comb placement for two of them. A `continue` inside a nested `while` of ngspice 45 goes on with the
  outer loop (a deck of twenty lines shows it), so the deck runs the three settings in one loop.
- ota1_dc ramps on to the swing only when the model bench asks for it (swing=1), so the bench of row ota1_gain no
  longer runs those ramps under signoff's slower DC settings.
- A mismatch sample of the model runs the tone with h only, because the gain of h is a row at the corners only.
- The rows of the tone runs stand first among the project's own rows, so signoff queues their runs earlier.

The clean-clone run of commit 74fc6ef then passed with SIGNOFF OPEN in 40.0 minutes, with 11797 s of user and 96 s
of system time, 198 CPU minutes on 8 cores. The model bench took 198 to 207 s at a corner (302 s before), the
planted fault 574 s (812 s), and the tone runs started 16.8 minutes in and ended by 34 minutes. The budget is
nearly spent: the three tone runs take 2966 s of it, of which the replay's own block runs take 447 s, and any
bench added later needs a saving of its own. doc/cpu_time.md is doc/cpu_table.py's table of this run. A second
clean-clone run, of commit 95c42b4, whose benches and configuration are those of 74fc6ef, gave the same table to the
last digit in 37.4 minutes and 181 CPU minutes (10766 s of user and 91 s of system time), so the loaded CPU of one
run moves by about 10 % with the load of the machine.

Every row of the specification is met in it, and the figures of the project's own rows are these:

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| tone_sndr (tt, locked) and tone_sndr_corners | 55.241 dB | 44.233 dB | 54.236 dB | at least 50 dB |
| top_tone_code_faults | 0 | 0 | 0 | 0 |
| replay_v1_error (worst cycle) | 0.0922 % (+0.278 %) | 0.2484 % (-2.028 %) | 0.1111 % (+0.258 %) | at most 0.5 % |
| replay_v1_read_error | 0.0550 % | 0.4043 % | 0.0658 % | at most 0.5 % |
| replay_v2_error (worst cycle) | 0.0600 % (-0.174 %) | 0.1016 % (-0.605 %) | 0.0765 % (-0.271 %) | at most 0.5 % |
| replay_v1_inband | 206 uV | 1702 uV | 504 uV | at most 354 uV |
| replay_stage1_disagreement (count, largest margin) | 0.585 % (3, 5.3 mV) | 0.780 % (4, 3.4 mV) | 1.560 % (8, 3.3 mV) | at most 1 % |
| replay_stage2_disagreement (count, largest margin) | 2.534 % (13, 0.085) | 5.458 % (28, 0.081) | 1.560 % (8, 0.021) | at most 1 % |
| quantizer2_threshold_error | -0.177 | -0.249 | -0.087 | +/-0.03 |
| quantizer1_threshold_error | -53.75 mV | -128.75 mV | -10.9 mV | +/-5 mV |

The tone run at tt gives 55.241 dB, against 53.831 dB for the same deck as a deck bench of signoff (The model
replayed on the transistors' own cycles). Run as the command, it repeats: an earlier run at tt on the tree that became commit
7535611 (`signoff sim signoff/mash.toml top_tone --corner tt` in a folder of its own, its replay run again on the
same records after a fix of the check of the read times) read the same SNDR and every replay figure of the table
below to the last digit. With the three
stage-2 searches in one run the model's thresholds moved by at most one read step at ss_cold and ff_hot, and sndr
reads 56.583, 54.662 and 57.539 dB at tt, ss_cold and ff_hot against 56.583, 54.445 and 57.815 dB in the run of
commit 7535611, within the 0.07 to 0.22 dB by which one such record spreads over noise seeds.

The model's own 512-cycle records of the top_tone tone, from the model_params.txt that the replay wrote at each
corner of this run (`make spread`, 16 noise seeds of 10 uV):

| Corner | Transistors | Model, mean | Model, standard deviation | Model, range |
|---|---|---|---|---|
| tt | 55.24 dB | 58.56 dB | 1.45 dB | 57.16 to 62.12 dB |
| ss_cold | 44.23 dB | 50.35 dB | 1.04 dB | 49.08 to 52.96 dB |
| ff_hot | 54.24 dB | 60.06 dB | 1.73 dB | 57.35 to 62.64 dB |

At tt the transistors lie 2.3 standard deviations below the model's mean and below its lowest record; at ss_cold
5.9 and at ff_hot 3.4 standard deviations below. The replay puts the ss_cold loss on the charge that OTA1 does not
transfer on large steps. At tt and ff_hot the replay's in-band error explains only part of it, and the stage-2
decisions that differ from the model's are the other candidate, which the switch repair of the quantizer networks
will show.

`make levels` on that run (about 56 s of CPU a corner):

| Corner | Peak SNDR | At | Dynamic range |
|---|---|---|---|
| tt | 62.128 dB | 0 dBFS | 61.69 dB |
| ss_cold | 56.361 dB | -5 dBFS | 55.76 dB |
| ff_hot | 63.667 dB | 0 dBFS | 66.19 dB |

## OTA1 that completes its transfer

At ss_cold the old OTA1 (2 uA tail, 1.5 uA folded sources, 0.5 uA sinks) slewed at about 0.2 V/us and was still
moving when p2e opened, so part of each large step stayed on Cs1 and was lost in phase 1 (design review L1). Its
sources carried less than the tail, so the cascode of the side that the pair steered turned off and only the sink
of that side pulled its output: the slewing current was about three quarters of the tail's.

We sized OTA1 on its schematic with ota1_slew at ss_cold, with 350 fF on each output in place of the 80 fF of the
deck to stand in for the extracted wiring (`signoff sim signoff/mash.toml ota1_slew --corner ss_cold --schematic`
on copies of the cell):

| Variant | Tail, sources, sinks (nominal) | OTA1 current | v1 at p2e opening, of its settled value | Settled step |
|---|---|---|---|---|
| before | 2, 1.5, 0.5 uA | 6 uA | 0.71 (extracted, 80 fF) | 0.4668 V (extracted) |
| B | 2, 3, 2 uA | 9 uA | 0.9995 | 0.49957 V |
| A | 4, 5, 3 uA | 13 uA | 1.0000 | 0.49992 V |

B still settled linearly through the end of phase 2 (time constant about 0.22 us) and A had a margin of about four
time constants, so we took A. Its cascodes at L = 2 (W = 48 and 24 um) loaded the folding nodes: the differential
phase margin read 57.6 deg at ss_cold in phase 1 on the schematic (`signoff sim signoff/mash.toml ota1_dc ota1_ac
--schematic`), 2.6 deg above the row. With the cascodes and their bias diodes at L = 1 and the same W/L it read
70.7 deg and the least gain fell from 79.2 to 73.7 dB, against 60 dB. The sinks first copied the sink diode at three
times its current, but the sources carry about 4.5 uA at their 0.2 V of VDS and the tail about 4.4 uA, so the
common-mode loop pulled the outputs to 0.852 V at ss_cold on the extraction, 2 mV inside row ota1_dc_cm. Sinks of
W = 4.5 um (2.25 uA at the diode's density) put them at 0.881 to 0.907 V (ota1_dc) and 0.882 to 0.921 V (ota1_ac)
on the extraction. The offsets run then asked for larger sources, sinks and input devices (DC error with 3-sigma
offsets); the cell as committed has 60/5 input devices, 92/8 sources and 9/16 sinks.

On the extraction of the committed drawing (`signoff sim signoff/mash.toml ota1_slew ota1_dc ota1_ac`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slew rate of the full DAC step | 2.43 V/us | 1.32 V/us | 3.16 V/us |
| charge left behind, worst step (row ota1_settled_step) | 0.0008 % | 0.0015 % | 0.0005 % |
| full DAC step of v1 | 0.5022 V | 0.4984 V | 0.5026 V |
| least gain over +/-0.8 V | 74.6 dB | 70.9 dB | 74.3 dB |
| least differential margin, both phases | 76.9 deg | 70.0 deg | 77.9 deg |
| output common mode (ota1_dc) | 0.895 V | 0.889 V | 0.905 V |

OTA1 now draws about 13 uA where it drew 6 uA; power_uw reads 36.6 uW at tt with the reference pins counted
(Power from the pins).

### What ota1_slew measures

ota1_slew is a command bench (meas.slew) that runs benches/ota1_slew.sp: after reset, eight transfers of integrator1
with the bias block and clock generator, each size up and back down, 0.05 V of v1 at DAC level 0, then 0.25, 0.5 and
0.75 V with the DAC at +1 or -1, as the modulator makes its large steps. The input of each step changes in the middle
of the phase 2 before, so Cs1 samples it over a whole phase 1. A step's own size mixes OTA1's transfer with the
sampling and the capacitor ratio, so the bench reads the charge that stays on Cs1 when p2e opens: Cs1/Ci1 times the
offset of the summing nodes from where they settle in the next phase 1, plus the offset of Cs1's bottom plates from
their DAC level (code times the measured reference difference). It reads 5 ns before p2e has fallen by a tenth of
its swing: the edge kicks the bottom plates by about 1 mV from a nanosecond before that point, which first read as a
constant 0.2 % loss of every DAC-driven step at tt. Row ota1_settled_step holds the worst step within +/-0.25 % at
every corner, so the steps of any two corners lie within 0.5 % of each other in what OTA1 transfers.

On the old extraction at ss_cold, with all steps at DAC level 0, the bench read 6.7 % of the 0.5 V step and 14.3 % of
the 0.75 V step left behind, of which 4.8 % and 11.3 % on the summing nodes and the rest on the bottom plates, which
the mid-rail transmission gate of level 0 shorts slowly at ss_cold. With those shares the model's 512-cycle records of
the old top_tone tone at ss_cold read 39.2 +/- 0.8 dB (16 seeds, `make spread` on the run of 74fc6ef with the table
added) against the transistors' 44.2 dB and the 50.3 dB of the model without it: level-0 steps overstate the loss of
the modulator's own large steps, which the DAC makes, so the bench now makes them with the DAC.

The full step itself reads 0.76 % lower at ss_cold than at tt. That is not OTA1: in copies of the extraction without
wiring capacitance the steps read as on the schematic, and at ss_cold the input switches, which barely conduct near
mid-rail, leave part of the previous DAC level on Cs1 (design review L3, below).

### The model's transfer

model/mash11.sv applies to every transfer of the first integrator the share of its step that reaches Ci1, a straight
line between the four step sizes of ota1_slew (the size each pair would have made with all its charge, and the mean
share of the up and down step), held flat beyond them. quantizer 1 and Cs2x still read v1 no further than the slew
rate allows. With the committed OTA1 every share lies within 2e-5 of 1, so the model's figures move only through the
other parameters.

### Agreement with full DAC steps

The agreement bench runs a second pattern, tests/cases/agreement_full_steps.txt: +1 and -1 in turn for 32 cycles,
then -1 and +1, at an input of zero, so every transfer is a full DAC step and v1 swings between about 0 and -0.5 V,
then 0 and +0.5 V. The DAC sources of both patterns are written from the pattern files by meas.agreement. Up and down
steps lose alike, so a loss of L reads about 0.35 L RMS, and row model_agreement_full_steps holds it at 1 %. On the
committed design it reads 0.28 to 0.66 % (the sign-off run below), error_pct of the first pattern 0.78 to 1.33 %.

### The tone run at ss_cold

top_tone at ss_cold reads 46.3 dB with OTA1 complete, against 44.2 dB before. In the replay the v1 one-step errors
follow the DAC level of the transfer before (a run of the same tone at ss_cold with 40/4 sources):

| y1 of this transfer | y1 of the one before | Cycles | Mean error of v1 | Sigma |
|---|---|---|---|---|
| 0 | -1 | 80 | -1.55 mV | 0.93 mV |
| 0 | 0 | 193 | +0.21 mV | 1.46 mV |
| 0 | +1 | 80 | +1.57 mV | 0.42 mV |
| -1 | 0 | 79 | +0.44 mV | 0.50 mV |
| +1 | 0 | 80 | -0.69 mV | 0.50 mV |

A least-squares fit gives 0.71 mV per unit of the previous code and 2.2 mV per volt of input. Cs1's bottom plates sit
at the DAC level in phase 2 and must return to the input through the input transmission gates in phase 1; near
mid-rail at ss_cold those gates are hundreds of kOhm (L3). This, not OTA1, is what tone_sndr_corners and
replay_v1_inband still miss on; the switch work is the next step.

The figures of these sections name the drawing of integrator1 they ran on: A is the drawing of commit 9d641a1, B the
first redraw (40/4 sources, 6/8 sinks), C the one with 4.5/8 sinks. The committed drawing (60/5 input devices, 92/8
sources, 9/16 sinks) reads 39.6, 32.4 and 47.2 uVrms of in-band noise at tt, ss_cold and ff_hot
(`signoff sim signoff/mash.toml noise`), with ten cycles against forty agreeing within 0.01 % at ss_cold.

## Noise that is the circuit's

The noise bench holds integrator1 in phase 2 after a few clocked cycles and runs .noise on the held network. We now
make every resistor of the bench noiseless (noisy=0 on the R elements): the 1 GOhm servos that hold the floating
nodes, the reference, input and clock source resistors and the temperature sensor. With them noisy, the two servos
on the summing nodes gave most of the output noise (ota_uvrms 61.05 uVrms at tt against 17.32 without, layout A).
The replica of the OTA's gate resistor stays a kit resistor; it sits across its own voltage source, so its noise
reaches no node (zero in the breakdown). The kit's resistors inside the cells stay noisy.

The input is now taken from the reference nets through its 1 kOhm resistors. From separate 1.4 V and 0.4 V sources
it missed the +1 DAC level by the common-mode divider's drop across the 1 kOhm reference resistors (9 mV with the
old divider), which ramped v1 by 8.7 mV a cycle. After 40 cycles the held state had 0.35 V across v1, and it would
never have settled. With the input on the reference nets v1 stays within 3 mV of zero, only the common-mode loop
has to settle, and ten cycles do it.

| Corner | ota_uvrms, 10 cycles | ota_uvrms, 40 cycles | vout_cm, 10 cycles | vout_cm, 40 cycles |
|---|---|---|---|---|
| tt | 18.153 | 18.152 | 0.89264 V | 0.89277 V |
| ss_cold | 16.693 | 16.692 | 0.88155 V | 0.88182 V |
| ff_hot | 19.494 | 19.494 | 0.90848 V | 0.90861 V |

(`signoff sim signoff/mash.toml noise --corner C`, with `--at ncyc=40` for the second column, layout C. Layout A
gave the same agreement: 0.01 % and 0.01 mV.)

kT/C now comes from the capacitors of the simulated netlist. In the noise-gain run the summing nodes move while the
bottom plates of Cs1 are held at the references through the DAC switches, so the charge into each reference pin
over the voltage across the plates is Cs1 of that side. On the extracted integrator1 this counts every coupling
between the plates' nets as well. Ch is one MIM unit of the kit (2 x 2 um) read from a bench instance at the
corner, without the couplings of the h branch. A reading of Cs1 outside 70 to 90 units stops the run with an
error.

| Corner | Cs1, p side | Cs1, m side | in units of the corner | Ch (one unit) |
|---|---|---|---|---|
| tt | 752.0 fF | 763.7 fF | 81.3, 82.6 | 9.245 fF |
| ss_cold | 907.7 fF | 919.5 fF | 80.8, 81.8 | 11.239 fF |
| ff_hot | 617.0 fF | 628.6 fF | 82.1, 83.6 | 7.517 fF |

(layout C; the schematic reads 719.8 fF a side at tt, 77.9 units, `--schematic`, run noise_sch_tt.)

The noise line keeps each device's contribution, and the deck writes the integrated breakdown to
noise_breakdown.txt in its run folder. The post script meas/noise.py adds the noise power of each device (every
kit device is a subcircuit, so a poly resistor's head and body count together), checks that the devices add up to
the total within 1 %, prints largest_noise_share_pct, writes the device name on a line of its own ("largest noise
device: ...") and writes every device in falling order to noise_devices.txt. signoff reads a "name = text" line as
a figure of value none, so the name is not printed in that form.

| Corner | inband_uvrms | ota_uvrms | ktc_uvrms | Largest device | Its share |
|---|---|---|---|---|---|
| tt | 41.39 | 18.15 | 37.20 | xint.x149 | 20.7 % |
| ss_cold | 34.21 | 16.69 | 29.86 | xint.x149 | 21.4 % |
| ff_hot | 48.88 | 19.49 | 44.82 | xint.x149 | 19.5 % |

(`signoff sim signoff/mash.toml noise --corner C`, layout C, new divider.) xint.x149 is
one of OTA1's common-mode sinks (w=4.5 l=8); its twin x165 takes 20.2 % at tt. The input pair is drawn as two
fingers a side, each 10.4 %, so a side of the pair also takes about 21 %. On the schematic the largest is
xint.xota.xin1 with 21.4 % (noise_sch_tt).

The in-band figure is now kT/C-limited: 37.2 of 41.4 uVrms at tt. The same runs before the change read:

| Corner | inband_uvrms before | after | ota_uvrms before | after | ktc_uvrms before | after | s a run before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 72.04 | 41.39 | 61.05 | 18.15 | 38.24 | 37.20 | 51.1 | 15.2 |
| ss_cold | 60.87 | 34.21 | 50.69 | 16.69 | 33.70 | 29.86 | 46.5 | 13.4 |
| ff_hot | 82.31 | 48.88 | 70.92 | 19.49 | 41.77 | 44.82 | 55.5 | 15.0 |

(before: layout A, the deck of commit 9d641a1; after: layout C. The ota figures of layouts A and C differ by their
OTA1: 17.32, 15.78, 18.78 uVrms on layout A with the new deck.) The seconds are the wall
time of `signoff sim` for one corner with two simulations on the machine, netlisting and the post script included.
The model runs the same deck at three corners and eight samples through meas/model.py, so a sign-off saves about
14 x 35 s of CPU. One run through the model's own path (blocks.run_deck, layout A) took 10.8 s.

## Common-mode divider of a tenth of the current

vcm is the midpoint of two res_high_po resistors across the reference pins. At 2 x 55 um it drew 8.98 uA from
vrefp, 12.6 uW from the reference pins that no row counted. Each arm is now 550 um of 0.35 um poly (551 kOhm at tt),
drawn as a serpentine of ten 55 um legs, about 800 um2 an arm, so the divider draws 0.91 uA at tt, 0.85 uA at
ss_cold and 1.00 uA at ff_hot (548, 587 and 500 kOhm an arm, an operating point of the divider alone at each
corner). The decoupling stays at two 16 x 16 um MIM capacitors to vss.

The switches that sample onto vcm (the top plates of Cs1 and Cs2, the refresh capacitors of both OTAs, the threshold
networks of both quantizers and integrator2's phase-1 switches) pump 17 to 24 nA into the node on average. We
measured vcm against the midpoint of the two pin voltages over eight cycles of a shortened top_dc record (dcsign=+1,
cycles 15 to 22), on copies of top_dc's run deck with v(xdut.vcm) saved, layout B.

| Corner | Divider | Mean | Where phase 1 ends (p1e falls) | Where phase 2 ends (p2e falls) | Kicks |
|---|---|---|---|---|---|
| tt | 2 x 55 um | +0.63 mV | +0.03 mV | +0.003 mV | +49 / -32 mV |
| tt | 2 x 550 um | +6.15 mV | +3.03 mV | +0.28 mV | +48 / -33 mV |
| ss_cold | 2 x 55 um | +0.49 mV | +0.08 mV | 0.000 mV | +29 / -56 mV |
| ss_cold | 2 x 550 um | +4.94 mV | +3.11 mV | +0.43 mV | +34 / -59 mV |
| ff_hot | 2 x 55 um | +0.65 mV | +0.04 mV | +0.003 mV | +60 / -38 mV |
| ff_hot | 2 x 550 um | +5.96 mV | +2.48 mV | +0.13 mV | +51 / -37 mV |

 The values where the phases end are the means over
the eight edges, 2 ns before the clock falls. The mean is the divider's Thevenin resistance times the pumped
current, so the decoupling cannot change it. The decoupling sets the kicks and how fully they settle before the
switches open:

| Decoupling, new divider, tt | Mean | Where phase 1 ends | Where phase 2 ends | Kicks |
|---|---|---|---|---|
| none (20 fF of wiring) | +6.44 mV | +3.26 mV | +0.04 mV | +213 / -158 mV |
| one 16 x 16 um | +6.23 mV | +3.31 mV | +0.06 mV | +78 / -44 mV |
| two 16 x 16 um | +6.17 mV | +3.39 mV | +0.29 mV | +47 / -33 mV |

(layout A.) At the end of phase 1 the node still holds about 3 mV whatever the
decoupling, mostly because Cs1's top plates (1.5 pF) hang on it through that phase and slow its recovery. We keep
the two capacitors,
which hold the kicks under 60 mV at every corner for 0.25 mV more at the end of phase 2.

A shift of 2.5 to 3.1 mV where phase 1 ends, and 5 to 6 mV on average, is enough. It moves the common modes that
sample vcm by the same amount, and the three common-mode rows (ota1_dc_cm, ota1_ac_cm, ota2_ac_cm) keep 19 mV or more
to their limits of 0.85 and 0.95 V after it (24 and 25 mV in the last sign-off run). The block benches of those
rows carry the new divider too, with less switching on it. ota2_ac at ff_hot reads 0.9248 V with it, against
0.92494 V in the last sign-off run (ota2ac_ff_hot, 102 s for both phases), and ota1_dc at tt reads 0.8916 V
(ota1dc_tt, layout C, 104 s).

### Decoupling that the extracted integrator1 needs

The sign-off run of commit 4c2bc11 read tone_sndr 50.216 dB at tt, against 55.241 dB for commit 74fc6ef, and
replay_v1_inband 717 uV at tt, against 206 uV. That commit changed OTA1 and the divider together, so we ran
top_tone at tt (`signoff sim signoff/mash.toml top_tone --corner tt`, with --schematic where the table says so) on
copies of commit e6e0153 with one of them changed back or the decoupling grown:

| Run | integrator1 | OTA1 | Divider | Decoupling | tone SNDR | replay_v1_inband |
|---|---|---|---|---|---|---|
| t_tone | extracted | committed | 2 x 550 um | 2 units | 50.216 dB | 717 uV |
| tone_D | extracted | committed | 2 x 55 um | 2 units | 55.350 dB | 409 uV |
| tone_E | extracted | committed | 2 x 550 um | 8 units | 52.371 dB | 317 uV |
| tone_F | extracted | committed | 2 x 550 um | 16 units | 54.477 dB | 519 uV |
| tone_A | schematic | committed | 2 x 550 um | 2 units | 52.173 dB | 450 uV |
| tone_B | schematic | committed | 2 x 55 um | 2 units | 52.943 dB | 405 uV |
| tone_C | schematic | of 74fc6ef | 2 x 550 um | 2 units | 54.948 dB | 254 uV |

A unit is one 16 x 16 um MIM capacitor to vss. vcm's kicks are common mode, and both sides take them alike on the
schematic (tone_A against tone_B). On the extraction the two sides are not alike (design review L4), so the larger
kicks that ten times the divider's resistance lets through reach the differential path: with the old divider the
extracted tone reads 55.4 dB. A larger decoupling holds them down. The cell now has sixteen units (about 4100 um2
outside the drawn core), which read 54.5 dB at tt. Each figure is one 512-cycle record, and the records of nearby
circuits scatter by 2 dB or more (replay_v1_inband reads 317 uV with eight units and 519 uV with sixteen), so the
table gives the direction and not a fit. At ss_cold eight units read 46.394 dB and 979 uV (tone_E_ss_cold), against
46.251 dB and 1085 uV with two: the switches near mid-rail still set that corner (design review L3).

The schematic runs also show that the committed OTA1 raises the in-band one-step error at tt (254 uV with the OTA1
of commit 74fc6ef, 450 uV with the committed one, tone_C against tone_A). Its cause is not found: the replay of
t_tone gives errors of v1 that follow the code of the transfer before when this one is level 0 (-1.27 mV after -1,
+1.62 mV after +1, 80 cycles each), the sampling memory that the switch repair takes up.

## Power from the pins

top_dc's power_uw now counts all the power that mash11 takes from its pins: vdda, and what the reference pins
deliver, V times the current into the IP at each pin. vrefn takes current out of the IP, so its term is negative.
The deck also prints ref_ua, the mean current out of vrefp into mash11, over the same 130 cycles. Both start at
-1e9, and a value left there stops the run with an error.

| Run | Divider | power_uw | ref_ua | error_pct | code_faults | CPU s |
|---|---|---|---|---|---|---|
| tt, dcsign=+1 | 2 x 55 um | 44.68 | 9.040 | 0.0120 | 0 | 265 |
| tt, dcsign=+1 | 2 x 550 um | 36.63 | 0.981 | 0.0240 | 0 | 278 |
| tt, no dcsign (the power row) | 2 x 550 um | 36.63 | 0.981 | 0.0240 | 0 | 246 |
| tt, dcsign=-1 | 2 x 550 um | 36.64 | 0.984 | 0 | 0 | 246 |
| ss_cold, dcsign=-1 | 2 x 55 um | 32.64 | 8.465 | 0.1082 | 0 | 276 |
| ss_cold, dcsign=-1 | 2 x 550 um | 25.12 | 0.934 | 0.1442 | 0 | 310 |
| ss_cold, dcsign=+1 | 2 x 55 um | 32.63 | 8.463 | 0.0481 | 0 | 283 |
| ss_cold, dcsign=+1 | 2 x 550 um | 25.11 | 0.933 | 0.0481 | 0 | 266 |

(`signoff sim signoff/mash.toml top_dc --corner C --samples 0 --at dcsign=S`, runs dc0_ss_cold_m, dc0_ss_cold_p,
dc1_tt, dc1_ss_cold_m, dc1_ss_cold_p, and `-j 1` without --at for dc1_power_tt, all layout B. The old divider at tt
on layout B is dc0b_tt, the run deck of dc1_tt with the old divider in its netlist, run by ngspice and meas.dc by
hand. dc0_tt, layout A with the old divider, read 33.62 uW, 9.041 uA and 0.0361 %.) The new divider saves 8.0 uW
at tt and 7.5 uW at ss_cold. ref_ua beyond the divider's own current is the DAC's charge, 0.07 uA at tt and 0.08 uA
at ss_cold.

Most of the rise from the last sign-off's 24.6 uW is not the reference. With the old divider, layout A reads 33.62
uW with the reference pins counted (about 24.6 uW from vdda and 9 uW from the references), and layout B 44.68 uW. The
11 uW between them come from the resized OTA1.

## Sign-off run of commit 4c2bc11

A clean-clone run of commit 4c2bc11 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, 8 cores) passed with
exit 0 in 40.8 minutes: 270 unit tests, SIGNOFF PASS integrator1, SIGNOFF OPEN mash with only the five rows of
signoff/pending open, planted faults 3 of 3 and 1 of 1 caught. It took 12496 s of user and 104 s of system time,
210 CPU minutes, over the budget of 200 that the issue on CPU time reached (198 for commit 74fc6ef). The noise bench
now runs ten cycles (about 24 s less a run over 17 runs), but OTA1's larger devices, the eight steps of ota1_slew in
the model, agreement and its own bench, and the second agreement pattern took more (Ten clocked cycles in the OTA
benches, and Sign-off run of commit 6dc2ca9).

| Row | Worst | Where | Limit |
|---|---|---|---|
| sndr (model) | 54.726 dB | ss_cold | at least 50 |
| sndr_mismatch (model) | 53.551 dB | tt sample 1 | at least 50 |
| sndr_stretch (model) | 54.726 dB | ss_cold | at least 54, met |
| sndr_gain_stretch (model) | 2.378 dB | ff_hot | at least 2.5, missed (stretch, gates nothing) |
| tone_sndr (transistors, tt) | 50.216 dB | tt | at least 50 |
| tone_sndr_corners | 46.251 dB | ss_cold (52.289 best) | at least 50, pending |
| power, with the reference pins | 37.437 uW | tt | at most 50 |
| noise | 47.243 uVrms | ff_hot (32.436 least) | at most 150 |
| ota1_settled_step | 0.0015 % | ss_cold | +/-0.25 % |
| replay_v1_inband | 1084.6 uV | ss_cold (717.3 least) | at most 354, pending |
| ota1_dc_cm | 0.889 V | ss_cold | 0.85 to 0.95 |

tone_sndr at tt reads 50.216 dB, 0.2 dB above its limit, against 55.2 dB for the drawing of commit 74fc6ef and
59.6 dB for the drawing with 40/4 sources (design notes, Whole-modulator tone run is not this run; that figure is
the run on layout B above). Its replay reads replay_v1_inband 717 uV at tt, so the one-step errors of v1 grew with
the larger input devices and sources; the runs of Decoupling that the extracted integrator1 needs trace most of it to the
divider's decoupling, and the sign-off run of commit 6dc2ca9 reads 54.477 dB.

## Ten clocked cycles in the OTA benches

ota1_dc, ota2_dc, ota1_ac and ota2_ac ran forty clock cycles before holding their phase, and their control blocks
stopped the transient at a hand-typed 166.25 us. The model's ota1 and ota2 block runs, the agreement's ota1 run and
`make offsets` use the same decks. The held state does not need forty: with the transient stopped 10 us after the
last cycle, as tstop always said, ten cycles read the same as forty (run folders build/n_ota, build/n_model,
build/n_agr of `signoff sim signoff/mash.toml ota1_dc ota2_dc ota1_ac ota2_ac --samples 0`, then `model --corner
tt,ss_cold` and `agreement --corner tt`, against the same benches of commit c3f8ea2):

| Figure | forty cycles | ten cycles |
|---|---|---|
| ota1_dc gain, tt / ss_cold / ff_hot | 74.556 / 70.897 / 74.251 dB | 74.556 / 70.897 / 74.251 dB |
| ota1_dc output common mode, tt / ss_cold / ff_hot | 0.8951 / 0.8886 / 0.9054 V | 0.8951 / 0.8887 / 0.9054 V |
| ota1_ac differential margin, least of the six runs | 69.995 deg (ss_cold, phase 1) | 70.113 deg (ss_cold, phase 1) |
| ota1_ac margin that moved most | 75.125 deg (ss_cold, phase 2) | 75.621 deg |
| ota2_ac margins at tt, phase 1 / 2 | 72.307 / 88.211 deg | 72.313 / 88.166 deg |
| model parameters at tt and ss_cold | | within 1e-4 of each other, relative |
| model_agreement and model_agreement_full_steps at tt | 0.7756 / 0.5404 % | 0.7756 / 0.5404 % |

A run that holds its phase longer does drift: with the clocks stopped after ten cycles and the transient still
ending at 166.25 us, the output common mode of ota1_dc read 0.9008 V at tt and 0.8994 V at ss_cold, 6 and 10 mV off,
so the stop now follows tstop in every one of the four decks, with the reads 50 ns before it. The model's ota1 and
ota2 block runs fell from 52 and 41 s to 23 and 17 s at tt, and ota1_ac from about 140 to 40 s a run with five
other runs beside it.

The model's SNDR moved with those 1e-4 parameter changes: 57.089 to 56.988 dB at tt, 54.726 to 54.978 dB at ss_cold,
and its gain over h from 3.054 to 3.168 dB at tt. That is the spread of one record against a small change of its
parameters, not a change of the circuit.

### The kit's simulator settings in the project's own runs

signoff runs each deck bench with the kit's .spiceinit (ngbehavior=hsa among others). meas.blocks.run_deck, through
which the model's block runs, the agreement, ota1_slew and the tone runs of top_tone simulate, writes its own
.spiceinit into the run folder, and ngspice reads that one instead, so those runs simulate without HSPICE
compatibility. The same ota1_dc deck reads 74.5556 dB with the kit's settings and 74.5229 dB without them at tt,
70.897 and 71.186 dB at ss_cold. Under `ngbehavior=hs` every point of the DC ramps falls back to gmin stepping
(88 of 88 points in ota1_dc), which costs about 0.5 s a point and would more than undo the saving above if the
model's block runs took the kit's settings as they stand. It is left as found: the runs of one kind agree with each
other (the model's parameters and the agreement's transistor runs come from the same settings), and the tone rows
are read from a run without the kit's settings.

## Sign-off run of commit 6dc2ca9

A clean-clone run of commit 6dc2ca9 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, 8 cores) passed with
exit 0 in 75.8 minutes: 270 unit tests, SIGNOFF PASS integrator1, SIGNOFF OPEN mash with only the five rows of
signoff/pending open, planted faults 3 of 3 and 1 of 1 caught. It took 23284 s of user and 130 s of system time,
390 CPU minutes, against the budget of 200 that the issue on CPU time reached. The run is over that budget as
measured, and what it measured is mostly the machine:

- benches that did not change since commit 74fc6ef took 1.3 to 1.9 times as long as in its run (quantizer1_block 485
  against 263 s, quantizer2_block 399 against 252 s, clockgen_block 34 against 24 s, logic_flow 121 against 77 s,
  dacdrv_block 12.2 against 9.2 s; doc/cpu_time.md against the table of commit 74fc6ef);
- top_dc at tt, dcsign=1, run four times side by side after CI (`signoff sim signoff/mash.toml top_dc --corner tt
  --samples 0 --at dcsign=1` in run folders dcspeed), read 3.519 CPU s a cycle for commit 74fc6ef, 3.542 for commit
  c3f8ea2 (the circuit of 4c2bc11), 3.496 for commit e6e0153 with the old divider and 3.505 with the sixteen
  decoupling units: the circuit changes cost nothing per cycle. In the CI run of commit 74fc6ef top_dc took 1.4 to
  1.7 s a cycle, in this one 3.9 to 4.4 s, and top_tone 2.9 to 3.1 s against 1.4 to 1.5 s.

Scaling the whole-circuit benches by the 2.6 of top_dc (2.0 for top_tone) and the rest by 1.6 puts this commit at
about 187 CPU minutes on the machine of the run of commit 74fc6ef. That is an estimate from the ratios above, not a
measurement; a run on a machine as fast as that one is the check. The cuts of this commit are measured on one
machine: the four OTA benches at ten cycles took 23 and 17 s in place of 52 and 41 s in the model's block runs, and
ota1_ac about 40 s in place of 140 s a run (Ten clocked cycles in the OTA benches). The second agreement pattern
(735 s for three runs), the eight steps of ota1_slew (94 s for its own three runs) and the model's larger block runs
(2942 s for eleven runs) are the growth.

| Row | Worst | Where | Limit |
|---|---|---|---|
| sndr (model) | 54.912 dB | ss_cold | at least 50 |
| sndr_mismatch (model) | 55.851 dB | tt sample 8 | at least 50 |
| sndr_stretch (model) | 54.912 dB | ss_cold | at least 54, met |
| sndr_gain_stretch (model) | 3.109 dB | tt | at least 2.5, met |
| tone_sndr (transistors, tt) | 54.477 dB | tt | at least 50 |
| tone_sndr_corners | 48.686 dB | ss_cold (54.477 best) | at least 50, pending |
| dc_error | 0.1202 % | ss_cold, dcsign=+1 | at most 0.5 |
| power, with the reference pins | 37.437 uW | tt | at most 50 |
| noise | 47.243 uVrms | ff_hot (32.436 least) | at most 150 |
| ota1_gain | 70.89 dB | ss_cold | at least 60 |
| ota1_settled_step | 0.0015 % | ss_cold | +/-0.25 % |
| model_agreement / full steps | 1.4442 / 0.6616 % | ss_cold / ff_hot | at most 3 / 1 |
| replay_v1_inband | 1016.6 uV | ss_cold (445.3 least) | at most 354, pending |

With the sixteen decoupling units the tone reads 54.477 dB at tt, 48.686 dB at ss_cold and 54.309 dB at ff_hot
(50.216, 46.251 and 52.289 dB in the run of commit 4c2bc11). The model's own 512-cycle records of the same tone read
57.25 +/- 1.83, 53.47 +/- 1.05 and 56.95 +/- 1.97 dB over 16 seeds (`make spread` on this run).

## Stage 2 runs away at ss_cold for small tones

With the quantizers of commit eb543ae, the stage-1 thresholds at ss_cold sat near +/-0.37 V of v1 against the
drawn +/-0.25 V (Quantizer thresholds lie outside their budgets). Stage 2 receives s = 2 (x1 - y1), and its 3-level DAC removes at most one step a cycle, so
it stays bounded only while |x1 - y1| <= 0.5, which a stage-1 threshold t (in units of x1) keeps to t. With t near
0.74, a small input leaves v1 between 0.25 V and the real threshold for many cycles, v2 integrates to OTA2's swing,
and h feeds it back into v1, which holds stage 1 at code 0 and the overload in place. The -6 dBFS rows did not see
it, because v1 crosses the thresholds often at that level.

### Rows that show it

- top_tone_low runs benches/top_tone.sp with the tone level from the header (level_dbfs, so that `signoff sim
  --at level_dbfs=-30` reaches it), 32 settling cycles and a 384-cycle record of a 2 kHz tone, no replay. Its rows
  at ss_cold, at -30 dBFS, hold the in-band noise and distortion at -56 dBFS, what 50 dB of SNDR allows at
  -6 dBFS, and v2 within the +/-0.5 V over which OTA2's gain is specified.
- The model bench sweeps the tone from -50 to -6 dBFS in 1 dB steps at each corner, in records of 16384 cycles
  (bin 135), and row level_noise holds the highest in-band noise and distortion of the sweep at -56 dBFS. The
  sweep costs about 36 CPU s a corner; it runs at the corners only, like the gain of h.
- meas.spectrum gives the tone's level in dBFS from its three Hann bins (3 (N A)^2 / 32) and the noise and
  distortion as that level less the SNDR; the tests check -30.0 dBFS for an amplitude of 0.0316 and -69.0 and
  -63.0 dBFS for 1 and 2 mV of white noise.

The record length was chosen on the circuit of commit eb543ae at ss_cold, -30 dBFS, beside seven other jobs on 8
cores (run folders old_a, old_b and the first low run):

| Record | SNDR | Noise and distortion | v2 peak | CPU a cycle |
|---|---|---|---|---|
| 32 + 256 cycles, 3 kHz | 26.5 dB | -56.3 dBFS | 0.68 V | 1.24 s |
| 32 + 384 cycles, 2 kHz | 19.6 dB | -49.7 dBFS | 1.31 V | 1.16 s |
| 32 + 512 cycles, 2.5 kHz | 9.7 dB | -38.8 dBFS | 1.56 V | 1.18 s |

The 256-cycle record recovers before it ends and passes the noise row, so the 384-cycle record (416 cycles, about
8 CPU minutes) is the shortest of the three that shows the runaway. The sweep on the model parameters of the same
commit at ss_cold reads its worst noise and distortion, -40.9 dBFS, at -30 dBFS (10.3 dB of SNDR), with v2 at its
swing of 1.11 V from -34 to -26 dBFS.

### Quantizers that sample their bottom plates

The cure is at the thresholds. Their error comes from the strobe: the input pairs draw common-mode charge from the
floating summing nodes, and the bottom plates answer it through transmission gates whose resistance differs
between the two sides near mid-rail. The attempts below move both quantizers to bottom-plate sampling: the
summing nodes are held while the plates track in the early phase, let go at the fall of the early clock, and the
plates are then moved off the signal before the latches decide in the next phase. The charge on each summing node
is then fixed at the sample, the difference at the upper stage-1 comparator is -(4 v1 - Vref) Cu / (5 Cu + Cp),
and each comparator's inputs are crossed. Attempt 7 is the committed design. The runs were `signoff sim signoff/mash.toml BENCH --corner C` on copies of the
tree, beside up to seven other jobs on 8 cores.

1. Quantizer 1 alone, summing nodes held at vcm on p2e, plates to vcm on p2b, latches strobed by p1e and
   evaluating to its fall. The stage-1 thresholds read +/-0.250 V within 1.1 mV at every corner, and the whole
   circuit at ss_cold, -30 dBFS, 256-cycle record read 26.6 dB, -56.4 dBFS and v2 0.38 V. The model sweep at
   ss_cold with the stage-2 thresholds of that corner (about +/-0.71 of q2) read its worst, -56.3 dBFS, at
   -31 dBFS, 0.3 dB inside the row; with the stage-2 thresholds set to +/-0.5 on the same parameters it read
   -61.2 dBFS. Each level is one 16384-cycle record; 8192-cycle records spread by 0.3 to 0.7 dB (Model records of
   65536 cycles), so the 0.3 dB margin lies inside the spread of a record and the 5 dB gap does not. So quantizer 2 got the same front end.
2. Quantizer 2 the same way. quantizer2_block read 0.5004 at tt but 14 code faults at ss_cold and 4 at ff_hot. A
   copy of its deck with the latch nodes saved showed steps of 8 ns across the rise of p2e: the long steps put the
   end of the clock generator's non-overlap delay 5.6 ns before the 39.4 ns where steps of 1 ns put it, ahead of
   the corners of the comb, and the latches decided inside one long step. Corners over the 10 ns before each
   early rise removed the faults: both block benches read no code fault, the thresholds lay within 1.7 mV and
   0.0026 of q2 at every corner, and the model read 57.8, 58.2 and 57.9 dB and level_noise -62.6, -63.3 and
   -62.8 dBFS at tt, ss_cold and ff_hot. top_tone read 51.8 dB at ss_cold and 53.0 dB at ff_hot with the
   stage-2 disagreement at 0.39 and 0 %. top_dc at tt then did not finish within its 20 minutes: a copy of its
   deck took 36 Newton iterations a time point and 16 s a cycle at tt (3 and 1.3 s at ss_cold). With device
   bypass off it took 1.5 s a cycle, and with a short strobe window on the same network 1.3 s.
3. The strobe from the fall of the main clock to the rise of the next early clock (a NOR of p2 and p1e), to keep
   the evaluation short. That NOR is also high in the other non-overlap gap, so each latch evaluated twice a
   cycle, and the block benches read 1 to 94 code faults.
4. The plates of the two sides tied to each other instead of to vcm, latches strobed by the early clock. top_dc
   at tt took 1.19 s a cycle with no code fault, and the tones read 54.9, 50.4 and 54.2 dB, the -30 dBFS record
   at ss_cold 30.7 dB, -60.4 dBFS and v2 0.25 V. quantizer1_block at tt read one code fault: v1 lay 0.07 mV from
   the threshold, the latch was still undecided 6 ns after the strobe, and the steps that followed (1.3 to 10 ns,
   longer than twice its 1.2 ns regeneration time constant) held it at its metastable point until the release;
   corners for 20 ns after each strobe removed it. A clean-clone sign-off of that tree then read one code fault
   in top_dc at ss_cold, dcsign = -1: with the plates' common mode floating, the strobe pulled the summing nodes
   of the lower comparator from 0.91 V to 0.74 V and on to 0.63 V, near the input pair's threshold at ss_cold,
   and the latch did not decide on 1.6 mV before the steps grew.
5. The plates on vcm and tied to their twins. top_dc at tt ran at 1.3 to 1.6 s a cycle with 0.096 % of DC error,
   and the block benches read no code fault and thresholds within 1.5 mV and 0.0018 of q2. top_dc at ss_cold,
   dcsign = -1, read one code fault in the second cycle after power-up: vcm was still at 0.72 V, the summing nodes
   sat 0.25 V below it after the plates moved from OTA1's output common mode to vcm, and the upper latch took
   about 700 ns to decide on 46 mV.

Holding the summing nodes at vrefp through PMOS switches instead, to keep the input pairs on, made both block
benches read codes that stepped against their input at tt and ss_cold, and was not taken further. Attempts 4 and 5
failed on the input common mode of the latches, so the next two gave the comparator an input pair of low-threshold
devices of the same size (w = 5, l = 1). On the comparator alone at ss_cold, with 1.6 mV between its inputs, the
standard pair decides 28 ns after the strobe at 0.63 V of common mode and the low-threshold pair 4 ns after it; at
0.47 V and 46 mV the standard pair had not decided after 1 us and the low-threshold pair decided after 40 ns.

6. Attempt 5 with the low-threshold pair. Both block benches read no code fault at every corner, thresholds within
   1.5 mV and 0.0022 of q2; the model's search read 0.028 of q2 at tt; top_dc at ss_cold, dcsign = -1, read no
   code fault at 1.36 s a cycle. The tone runs read 50.6 dB at tt and 49.3 dB at ff_hot, and one code fault at
   ss_cold in cycle 102: the upper stage-2 latch flipped with both inputs of its set-reset latch low, in one 3 ns
   step 10 ns after a release. A replay of the same 105 cycles with corners every 0.5 ns over that window kept its
   state, so the fault is the simulator's, in the gap of the comb between the groups of the release and of the next
   phase. The -30 dBFS record, with the replay, read -49.8 dBFS and v2 0.30 V at ss_cold, and -48.2 dBFS at tt.
7. Attempt 4 with the low-threshold pair, the plates of the two sides tied to each other only. The tone runs read
   51.5, 48.9 and 53.3 dB at tt, ss_cold and ff_hot with no code fault; the -30 dBFS records read -48.8 dBFS at
   ss_cold with v2 at 0.25 V and -48.8 dBFS at tt.

Each tone figure of attempts 6 and 7 is one 512-cycle record, and each -30 dBFS figure one 384-cycle record.
Records of nearby circuits scatter by 2 dB or more at -6 dBFS (design review M3), and the ideal difference
equations spread the noise of one 384-cycle record of the -30 dBFS tone over 7 dB across 16 phases (-69.5 to
-62.3 dBFS), so the attempts' tone figures differ by draws within that spread and choose nothing between them;
the choice rests on code faults and on the block benches.

Ten corners spread evenly over the gap of the comb removed the fault of attempt 6 in a sign-off run of attempt 7
(every row met but low_tone_noise and replay_v1_inband, tone 53.2, 51.4 and 51.1 dB), but they cost a fifth more
CPU time in every clocked bench: top_dc at tt took 1.81 s a cycle with them and 1.48 s without, and
quantizer1_block 94.7 s against 80.8 s, side by side. CI is already near its CPU budget (Sign-off run of commit
307a661), so the comb stays as it was, and attempt 7, which ran without a code fault on it, is the committed
design.

The low-threshold pair has a larger mismatch: by the kit's 5.46 mV um for these devices the pair's offset sigma is
about 3.5 mV, against 2.1 mV for standard devices and the plan's 3 mV for stage 2 (5 mV for stage 1). The
mismatch rows hold it: the model at eight mismatch samples, each with its own threshold searches, reads 57.6 dB
at worst, and top_dc reads no code fault and at most 0.17 % in its four samples. `make offsets` still puts the
plan's 9 mV (3 sigma of 3 mV) on each stage-2 comparator, not the 10.5 mV of this pair, and was not rerun.

### Noise of small tones

With stage 2 held within its swing, the -30 dBFS tone on transistors still reads about -49 dBFS of noise and
distortion, 9 dB above the -6 dBFS tone of the same corner and 14 dB above the ideal difference equations, whose
median over 16 phases of the same 384-cycle record is -63.5 dBFS (-69.5 to -62.3). The model's level sweep reads
-61.2 dBFS at worst, so the transistors carry an error that the model leaves out. A copy of top_tone_low with the
replay (`--replay`), at -30 dBFS, compares the quantizers of commit eb543ae with those of attempt 7 at tt. A
least-squares fit of the transistors' own steps, v1 at the next stage-1 read against the input, y1 and v2 of the
cycle, shows where the two differ:

| At tt, -30 dBFS | Quantizers of eb543ae | Attempt 7 |
|---|---|---|
| Noise and distortion | -53.8 dBFS | -48.8 dBFS |
| v2 peak | 0.65 V | 0.25 V |
| replay_v1_inband | 1056 uV | 2518 uV |
| RMS of the fit's residual, a step of v1 | 0.70 mV | 1.30 mV |
| Mean residual at y2 = -1, 0, +1 | -0.21, -0.18, +0.23 mV | +0.81, +0.06, -1.49 mV |

The two noise figures are one 384-cycle record each, and one such record of the ideal equations spreads over 7 dB,
so they alone do not tell the two apart. The fit averages over the 350 steps of each record and found an error of
each step of v1 that follows the stage-2 code, about 1 mV a code. Both columns ran at ngspice's default reltol of
1e-3, and the error is the simulator's: with reltol at 1e-4 it falls to under 0.1 mV a code and the -30 dBFS tone
meets its row (Integration tolerance of the whole-circuit benches).

## Sign-off run of commit aa400b4

A clean-clone run of commit aa400b4 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, empty HOME, nothing
else running, 8 cores) passed with exit 0 in 28.9 minutes and 145 CPU minutes (8612 s user, 74 s system): 278 unit
tests, SIGNOFF PASS integrator1, SIGNOFF OPEN mash with only the eight rows of signoff/pending open, planted faults
3 of 3 and 1 of 1 caught. top_tone_low took 476 s and the model's level sweep about 37 s a corner
(doc/cpu_time.md). The whole-circuit benches ran at 1.06 to 1.13 CPU s a cycle for top_tone, against 2.9 to 3.1 s
in the loaded run of commit 6dc2ca9.

The transistors' tone reads 53.7, 46.0 and 56.5 dB at tt, ss_cold and ff_hot, against 54.5, 48.7 and 54.3 dB in
the run of commit 6dc2ca9 on the same cells. top_tone.sp now takes its record length and tone bin from meas.tone and
its amplitude from level_dbfs, which puts 0.249997 V in place of 0.25 V on each side. One 512-cycle record of a
circuit moved that little scatters by 2 dB or more (design review M3), so the two runs' tone figures differ by draws
of that spread, not by the circuit.

## Sign-off run of commit 307a661

A clean-clone run of commit 307a661 (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, empty HOME, 8
cores; `make levels` on another folder ran beside it for its first 3.3 minutes) passed with exit 0 in 38.8 minutes
and 191 CPU minutes (11378 s user, 94 s system): 279 unit tests, SIGNOFF PASS integrator1, SIGNOFF OPEN mash with
only the three rows of signoff/pending open, planted faults 3 of 3 and 1 of 1 caught. Its table is the one of a
sign-off run of the same tree in a copy before the commit, row for row.

The 191 CPU minutes are over the 180 that CI may take alone on 8 cores. The benches that the commit did not touch
took 1.2 to 1.3 times their CPU time of the run of commit aa400b4 (ota1_dc 148 s against 115 s, ota2_ac 111 s
against 88 s, ota1_slew 58 s against 46 s, noise 45 s against 34 s), and the whole-circuit benches 1.32 (top_dc,
3985 s) to 1.38 (top_tone, 3054 s) times, so most of the rise is the machine's; the new quantizers add about a
tenth to a clocked bench. No run of this commit on a quiet machine, or pinned to two cores, has been made. The
comb's 16 corners after each strobe, which the slow standard input pair needed, are the first place to cut: with
the low-threshold pair a latch regenerates faster at the common mode it sees, and ten corners a clock edge cost a
fifth of a clocked bench.


## Integration tolerance of the whole-circuit benches

The whole-circuit benches took their option line from benches/steps.inc (xmu = 0.4, trtol = 20, device bypass),
so reltol stood at ngspice's default of 1e-3. Newton's iterations stop when a node moves by less than reltol
times its voltage, about 0.9 mV on a 0.9 V node, and the floating nodes of the switched capacitors keep such an
error as charge. The error followed the stage-2 code, and the design notes read it as a coupling in the circuit
(Noise of small tones); the settings had been chosen by counting code faults (Integration settings of the
whole-circuit benches, Integration settings placed on the clock generator's own edges), and no run had checked that
a figure stays put when the tolerance tightens.

meas.stepfit fits the step of v1 from one stage-1 read to the next against the input, y1 and v2 of the cycle, y2
of the cycle and a constant. The first integrator's law has no y2 term, so the fit's y2 term, in mV a code, is an
error the law leaves out; it and the input coefficient average over every step of the record. The runs below are
top_tone_low at -30 dBFS (`signoff sim signoff/mash.toml top_tone_low --corner C --at level_dbfs=-30`, 32 settling
cycles and a 384-cycle record) on copies of the tree of commit eed904c, with only the option line of steps.inc
changed, beside up to seven other jobs on 8 cores. The fit takes the 385 steps after the settling cycles. CPU is
ngspice's analysis time.

| Option line (xmu = 0.4, bypass = 1 in each) | Corner | Noise and distortion | SNDR | Tone | y2 term | Input coefficient | Fit residual RMS | CPU |
|---|---|---|---|---|---|---|---|---|
| trtol = 20 (as committed) | tt | -48.77 dBFS | 17.9 dB | -30.89 dBFS | -1.42 mV | 0.458 | 1.06 mV | 563 s |
| trtol = 20, reltol = 3e-4 | tt | -60.58 dBFS | 30.5 dB | -30.10 dBFS | -0.15 mV | 0.495 | 0.32 mV | 717 s |
| trtol = 20, reltol = 2e-4 | tt | -64.55 dBFS | 34.5 dB | -30.04 dBFS | -0.08 mV | 0.498 | 0.24 mV | 752 s |
| trtol = 20, reltol = 1e-4 | tt | -60.71 dBFS | 30.7 dB | -30.04 dBFS | -0.04 mV | 0.501 | 0.17 mV | 889 s |
| trtol = 100, reltol = 1e-4 | tt | -62.66 dBFS | 32.7 dB | -30.00 dBFS | -0.08 mV | 0.500 | 0.18 mV | 667 s |
| trtol = 200, reltol = 1e-4 | tt | -64.89 dBFS | 34.8 dB | -30.07 dBFS | -0.07 mV | 0.501 | 0.18 mV | 588 s |
| trtol = 100, reltol = 1e-5 | tt | -57.57 dBFS | 27.6 dB | -29.99 dBFS | +0.00 mV | 0.501 | 0.15 mV | 1087 s |
| trtol = 100, reltol = 1e-4 | ss_cold | -66.48 dBFS | 36.4 dB | -30.06 dBFS | -0.12 mV | 0.495 | 0.30 mV | 641 s |
| trtol = 100, reltol = 1e-5 | ss_cold | -61.88 dBFS | 31.7 dB | -30.19 dBFS | -0.20 mV | 0.493 | 0.39 mV | 1104 s |
| trtol = 100, reltol = 1e-4 | ff_hot | -68.48 dBFS | 38.5 dB | -29.99 dBFS | +0.03 mV | 0.499 | 0.21 mV | 646 s |
| trtol = 100, reltol = 1e-5 | ff_hot | -61.55 dBFS | 31.6 dB | -29.94 dBFS | +0.03 mV | 0.501 | 0.18 mV | 1035 s |

So reltol sets the error. At 1e-3 the input enters v1 with 0.458 in place of Cs1/Ci1 = 0.5 and the tone comes out
0.9 dB low, while the half-scale DC rows read 0.1 %: the loss is the simulator's, and it scales with the tolerance.
From 1e-4 on the y2 term stays within 0.2 mV and the input coefficient within 1 % of 0.5 at every corner.

trtol does not set the error, but it sets the cost. ngspice bounds a step's truncation error by trtol times
reltol of the value, so reltol = 1e-4 with trtol = 20 bounds it five times tighter than the committed line and
takes more and shorter steps (889 s). With trtol = 200 the product stays that of the committed line, the steps
stay as long, and only Newton's tolerance tightens: 588 s against 563 s. benches/integration.inc carries that line,
and top_tone and top_dc include it after steps.inc. The block benches of the quantizers and the model's threshold
searches keep the line of steps.inc.

The records at reltol = 1e-5 read 4 to 7 dB more noise and distortion than those at 1e-4, although the fits of both
stages are as clean or cleaner there (the v2 step fit's residual is 0.05 mV against 0.09 mV at tt). Their codes part
from those of the 1e-4 runs within the first cycles (287 of 417 cycles differ at tt), so each record is another draw
of a chaotic loop; one 384-cycle record of the ideal equations spreads over 7 dB across 16 phases (Stage 2 runs
away at ss_cold for small tones). Each figure of one such record is a draw, and no row reads a convergence from it.

### The row that holds it

top_tone_tol runs the same -30 dBFS tone (bin 1 of a 128-cycle record, 2 kHz, 32 settling cycles) twice through
meas.tolerance: once as the deck stands (folder bench) and once with `.option reltol` ten times tighter added after
its includes (folder tight), and prints the fit of each and how far it moves. Row tolerance_y2_step holds the change
of the y2 term at 0.1 mV at every corner. The y2 term of 1.42 mV at reltol = 1e-3 raised the noise and distortion
of the -30 dBFS tone from about -63.5 dBFS, the ideal equations' median, to -48.8 dBFS; the noise of such a term
goes with its square, so 0.1 mV would stand about 23 dB lower, well under the -56 dBFS of low_tone_noise. The y2
term of the first 128 steps of each run of the table above lies within 0.08 mV of that of all 385 steps (0.08 mV
at ss_cold with reltol = 1e-5, 0.05 mV or less elsewhere), so the row's record resolves a change of a tenth of a
millivolt only just, while the 1.4 mV of the default reltol stands far outside that spread.

First runs on the tree of commit d8e1cea (`signoff sim signoff/mash.toml top_tone_tol --corner C`, beside up to four
other jobs):

| Corner | y2 term, bench | y2 term, tight | Change | Input coefficient, bench and tight | CPU, bench and tight |
|---|---|---|---|---|---|
| tt | -0.041 mV | +0.001 mV | 0.042 mV | 0.5007, 0.5013 | 251 s, 348 s |
| ss_cold | -0.170 mV | -0.206 mV | 0.036 mV | 0.4954, 0.4958 | 231 s, 337 s |
| ff_hot | +0.002 mV | +0.017 mV | 0.015 mV | 0.4991, 0.5013 | 223 s, 327 s |

The input coefficient moves by 0.43 % at ff_hot, 0.11 % at tt and 0.09 % at ss_cold. meas.tolerance prints its
change (fit_input_shift_pct) and no row holds it: at -30 dBFS a gain change of 0.5 % moves the tone by 0.04 dB and
the noise not at all, and the half-scale DC rows hold the gain where it counts.

On the option line of steps.inc alone (a copy of the tree of commit d8e1cea whose top_tone.sp leaves out
integration.inc, `signoff sim signoff/mash.toml top_tone_tol --corner tt`, beside a sign-off run) the row reads
1.413 mV at tt and fails: the y2 term moves from -1.472 mV at reltol = 1e-3 to -0.060 mV at 1e-4, and the input
coefficient from 0.4614 to 0.5011 (7.9 %). Its runs took 285 and 487 CPU s.

### A 40 ns step limit

The new line keeps CI's CPU time above its budget (CPU time, below), and the steps between the events are the step
limit's,
so the tree with the limit of top_tone.sp and top_dc.sp at 40 ns instead of 20 ns went through a clean-clone sign-off
run (`bash .ci/run`, empty HOME, nothing else running; that tree was not kept). On a 34-cycle copy of the tone deck
the limit of 40 ns had taken 12 % of the Newton iterations off, 60 and 100 ns 15 and 18 %. The run took 35.7 minutes
and 215 CPU minutes (12820 s user, 98 s system), 11 CPU minutes less than the sign-off run of commit d8e1cea (below). Every whole-circuit record of
it held no code fault, and the tones read 58.8, 53.7 and 59.6 dB at tt, ss_cold and ff_hot, but row tolerance_y2_step read
0.122 mV at tt: the y2 term of the bench run was -0.101 mV against -0.041 mV with 20 ns, and the tight run's
+0.021 mV against +0.001 mV. That is a change of the kind the row exists to catch, if near the spread of its record,
so the limit stays at 20 ns.

### What ss_cold still misses

tone_sndr_corners reads 49.45 dB at ss_cold, and most of its noise and distortion is the tone's third harmonic: bin
15 of the record and its two side bins read -54, -60 and -55 dBc, where tt reads -69, -67 and -65 dBc. The fit of
meas.stepfit on the run's own tone records (cycles 64 on) leaves a residual of 0.38, 0.77 and 0.45 mV a step at tt,
ss_cold and ff_hot. A term for y1 of the cycle before takes it to 0.10 mV at tt and ff_hot (-1.2 and -1.5 mV a
code, the DAC's memory, whose in-band part stays small because y1 is shaped), but only to 0.75 mV at ss_cold. A term
for the input of the cycle before then takes 0.028 V a volt at ss_cold (0.004 and 0.003 at tt and ff_hot), the input
coefficient falls from 0.500 to 0.473, and the residual to 0.48 mV. So at ss_cold each sample keeps 5.5 % of the
one before, and what the linear terms leave is the distortion: the input switches barely conduct near mid-rail at
ss_cold (design review L3). The replay's model carries no such memory, and replay_v1_inband misses at ss_cold
alone (821 uV). Both rows stay in signoff/pending; the switches are the next work, and no circuit was changed here.

### CPU time

The run took 13563 s by doc/cpu_table.py (doc/cpu_time.md), against 11505 s in the run of commit 307a661:
top_tone_tol 1903 s (ngspice's analysis time of the bench runs 241 to 247 s a corner, of the tight runs 346 to
380 s), top_dc 4403 s against 3985 s
(1.10 times), top_tone 3033 s against 3054 s, and the model 1611 s against 1803 s, whose benches did not change, so
the machine's speed moved by about a tenth between the two runs. The 227 CPU minutes are over the 180 that CI may
take alone on 8 cores, and they come to about 113 minutes on each core of a run pinned to two cores, over the 90
that it may take there; no pinned run was made. The 40 ns step limit above took 680 s off and failed its row.
What is left to cut is coverage: the runs of top_tone_tol at ss_cold and ff_hot (about 1260 s), the tone runs at
those corners (about 2030 s) or top_tone_low (636 s); each holds a row.

## Sign-off run of commit d8e1cea

A clean-clone run of the tree of commit d8e1cea, made before it was committed with the same benches, configuration,
cells and measurement code (`CI=true /usr/bin/time -v bash .ci/run` in a fresh clone, empty HOME, nothing else
running, 8 cores) ended in 38.5 minutes and 227 CPU minutes (13499 s user, 100 s system): 290 unit tests, SIGNOFF PASS
integrator1, planted faults 3 of 3 and 1 of 1 caught, and SIGNOFF FAIL mash only because signoff/pending still
listed low_tone_noise, which the run met. Its table is in the README and the datasheet, with signoff/pending as it
now stands.

| Row | Before (commit 307a661) | This run |
|---|---|---|
| tone_sndr (tt) | 51.5 dB | 59.0 dB |
| tone_sndr_corners (ss_cold, ff_hot) | 48.9, 53.3 dB | 49.5, 63.9 dB |
| low_tone_noise (ss_cold, -30 dBFS) | -48.8 dBFS | -64.3 dBFS |
| low_tone_v2_swing | 0.250 V | 0.250 V |
| replay_v1_inband (tt, ss_cold, ff_hot) | 727 to 1000 uV | 69, 821, 66 uV |
| replay_v1_error, worst | 0.21 % | 0.12 % |
| replay_v2_error, worst | 0.19 % | 0.04 % |
| dc_error, worst | 0.108 % | 0.000 % |
| dc_error_mismatch, worst | 0.168 % | 0.084 % |
| power (tt) | 37.32 uW | 37.34 uW |
| tolerance_y2_step (tt, ss_cold, ff_hot) | | 0.042, 0.036, 0.015 mV |

The model's rows and the block benches are those of the run of commit 307a661, figure for figure: neither includes
integration.inc. The tone figures of the two runs are one 512-cycle record each, and such records of nearby circuits
scatter by 2 dB or more (design review M3); the 7.5 dB at tt and 10.6 dB at ff_hot lie well outside that spread, the
0.5 dB at ss_cold does not.

The CI runs of commits 35a67be and 6ca4636, which change only the documents (`bash .ci/run` in a fresh clone, empty
HOME, 8 cores; the first beside the single-core top_tone_tol run of the row's check above, the second alone), passed
with exit 0 in 44.7 and 44.3 minutes and 257 and 256 CPU minutes (15331 and 15230 s user, 110 and 108 s system),
SIGNOFF OPEN mash with the two rows of signoff/pending, and the same table row for row. In the second, alone, the
whole-circuit benches took 1.12 (top_dc, 4925 s) to 1.23 (top_tone_tol, 2347 s) times their CPU time of the run of
the tree above and the model 0.99 times, so the same tree reads 227 to 256 CPU minutes alone on this machine, over
the 180 of the budget either way.
