Design review
=============

The plan was reviewed before circuit design by reading it against the specification and by numeric runs of its
difference equations. No transistor circuit was simulated in that review. Each finding below is held against a test or
a run of the project. A finding whose cover is a part that is not built yet says so, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DC-error budget did not close. OTA1 at 60 dB with 3 mV offset, 1 mV charge injection and stage-2
       thresholds at +0.245 and -0.755 gave 0.61% at -0.5 of full scale, because the overall NTF is h/d at DC and
       any DC in stage 2 reaches Y.
     - serious
     - OTA1 offset sigma of 0.4 mV (input devices of 150 um2), stage-2 comparator and OTA2 offset sigma of 3 mV,
       a budget line for (h/d) mean(x2).
     - Rows dc_error and dc_error_mismatch, and ``make offsets``: top_dc with three times the OTA1 offset sigma of
       eight ota1_dc mismatch samples (1.42 mV) and 9 mV on the stage-2 comparators, tt, schematic: 0.180 % at +0.5
       and 0.204 % at -0.5 of full scale, with no code fault. The measured sigma is 0.47 mV, not 0.4 mV; the folded
       sources and sinks take a share of it beside the input devices (L6).
   * - R2
     - The planted h fault (h branch crossed the wrong way) gives about 50.9 dB in the model and passes every
       binding row.
     - serious
     - The model-visible fault draws Ch as ten unit cells (h = 0.128, about 39 dB).
     - The planted fault ch_ten_units (tests/faults/ch_ten_units.patch, Ch drawn and netlisted as ten units, the
       layout rebuilt) against row sndr. The model bench reads Ch/Ci1 = 0.066 from the patched extraction and gives
       36.2, 31.8 and 38.3 dB at tt, ss_cold and ff_hot, against 57.1, 53.6 and 57.5 dB on the clean design, in the
       sign-off run of commit fb241ac. The patched layout passes DRC and LVS against the patched schematic
       (``signoff run signoff/integrator1.toml`` in a patched copy).
   * - R3
     - Phase margins measured in phase 2 only. OTA2 holds with a feedback factor of about 0.85 and crosses over 5 to
       8 times higher than in phase 2.
     - serious
     - Margins at phase = 1 and phase = 2 for both loops of both OTAs; OTA2 mirror poles at least 3 times the
       hold-phase crossover.
     - Rows ota1_pm_diff, ota1_pm_cm, ota2_pm_diff and ota2_pm_cm, each run at phase 1 and 2.
   * - R4
     - Benches that hold a phase had no defined operating point. The SC CMFB storage node has no DC path, and a
       2 nA mismatch into 200 MOhm moves the common mode by 0.4 V.
     - serious
     - Every phase-holding bench clocks at least 40 cycles first and takes its operating point from that clocked
       state, and prints its output common mode.
     - Rows ota1_dc_cm, ota1_ac_cm and ota2_ac_cm of the project's own, within 50 mV of 0.9 V.
   * - R5
     - The gain sweep stopped at 0.6 V differential while v1 reaches 0.78 V at 0 dBFS with 3-sigma stage-1
       comparator offsets.
     - serious
     - Gain is measured over +/-0.8 V differential, OTA1 designed for 66 dB over it.
     - Row ota1_gain (bench ota1_dc).
   * - R6
     - The longest runs had no time margin. 1088 cycles of top_tone at 1.5 s a cycle exceed the run limit.
     - serious
     - top_dc runs each polarity as its own job; top_tone length is set from the measured CPU time.
     - The top-level benches print cpu_s_per_cycle, and the design notes record it. With the placed breakpoints of
       C1, top_tone at tt took 1.30 s a cycle (12.6 minutes) and top_dc 1.33 to 1.75 s a cycle beside the other
       runs, and the whole sign-off 26.8 minutes and 138 CPU minutes on 8 cores (sign-off run of commit c3d5f69,
       design notes, Sign-off CPU time). top_tone keeps the 64 + 512 cycles of the specification.
   * - R7
     - Stage-2 comparator offsets of 10 mV cut the ideal SQNR from 58.4 to 55.2 dB.
     - minor
     - Fixed by the 3 mV target of R1.
     - Row sndr_mismatch: the model bench at eight fixed-seed mismatch samples at tt, each with the thresholds,
       offsets, gains and capacitors of its own block runs, gave 52.7 to 57.1 dB against 57.1 dB without mismatch
       (sign-off run of commit fb241ac).
   * - R8
     - Stage 2 sits on its overload edge. Stage-1 thresholds at +/-0.56 take q2 to 1.6 at -6 dBFS.
     - minor
     - Stage-1 comparator sigma of 5 mV and an OTA2 swing of +/-0.5 V differential.
     - Rows sndr and sndr_mismatch. The model prints q2_peak: 1.76 at tt, 2.08 at ss_cold and 1.56 at ff_hot, and
       1.85 to 2.44 over the mismatch samples, because the stage-1 thresholds sit at +/-0.30 to +/-0.35 V (C5).
       Stage 2 overloads on those cycles and SNDR still holds at least 52.7 dB (sign-off run of commit fb241ac).
       v2 then reaches up to 0.73 V differential, beyond the +/-0.5 V over which OTA2's gain is measured, and the
       model holds the gain of the last point there, so it would not show OTA2 clipping.
   * - R9
     - Small budget errors. The h branch adds 5 uVrms, and four comparators at 0.5 uA each exceed their power line.
     - minor
     - Both corrected in the budgets.
     - Row noise (bench noise) and row power.
   * - R10
     - Ch of 6.4 fF is below the smallest MIM capacitor that the kit's generator draws.
     - serious
     - Every first-stage capacitor is made of the 2 x 2 um unit, with Ch = 1 and Ci1 = 156 units.
     - The netlist of integrator1 (unit instances), and LVS of the drawn core in ``signoff/integrator1.toml``, whose
       planted fault leaves one unit of Ci1 out and is caught by LVS.
   * - S1
     - A tone followed by a step to +0.5 V DC leaves x1 and x2 anywhere in their ranges, and mash11 had no reset.
       The averaging residue (h/d) mean(x2) then depends on the state, and the bench that started from one power-up
       state could pass while the requirement is missed. A real part wakes with undefined integrator charge too.
     - serious
     - mash11 has a reset input rst that shorts Ci1 and Ci2. top_dc first lets the modulator power up and pushes the
       integrators away from rest with 0.9 of full scale of the other sign for 40 cycles, then resets them for two
       cycles while the input steps, and only then counts the 32 settling cycles. A run of the difference equations
       from 20000 random states (x1 within +/-1, x2 within +/-0.5) gave a residue of at most 0.6 mV, and 0 from the
       reset state.
     - Rows dc_error and dc_error_mismatch (bench top_dc).
   * - C1
     - Whole-circuit runs held codes that changed between decisions or read both-high (14 of 15 top_dc runs and
       top_tone in the sign-off run of commit ba5e714). At tt, +0.5, cycle 46 both stage-1 comparators decided
       right, and in one 0.86 ns step across the fall of the strobe the lower comparator's set-reset latch flipped.
       At ss_cold one step of about 1.3 ns after steps of about 90 ns inside a phase landed in another state of the
       whole circuit. Both kinds are numerical: the decisions hold with short steps, and the comparator alone shows
       no glitch at any corner.
     - serious
     - Every bench that clocks the quantizers includes the same integration settings (benches/steps.inc): a short
       first run that places breakpoints on each quantizer's strobe and on the start of the next phase, a 20 ns step
       limit, damped trapezoidal integration (xmu = 0.4), trtol = 20, device bypass and KLU. The first settings,
       breakpoints every 1 ns over the 41 ns after each clock edge, took 2.5 times the CPU.
     - Rows top_dc_code_faults, top_dc_code_faults_mismatch and top_tone_code_faults of the project's own, at 0
       at every corner and sample where the bench runs.
   * - C2
     - The record reader looked at each code once, half a period after its decision. Under method=gear, top_dc at
       ff_hot, -0.5, read 0.37 % although y1 read both-high at its other sample of cycle 89, inside the averaged
       cycles, while the DAC acted on it.
     - serious
     - The benches record the codes on a grid of eighths of a period, and every code is read eight times between
       its decisions. code_faults counts the cycles after the first whose reads differ or read both-high, and a
       record with a code fault gives no other figure.
     - The unit tests of the record reader (a code that changes away from the filter's read, a fault in the first
       cycle, a decision edge off by half a period), and the code-fault rows of C1.
   * - C3
     - A code with both outputs high closed both reference switches of a DAC and tied vrefp to vrefn through the
       bottom plates (129 uA out of vrefp at tt in the DAC bench, with the old decoder).
     - serious
     - The decoders drive a reference switch only for a code whose other input is low, and close the level-0
       switch for both-low and both-high alike. The filter reads both-high as 0.
     - Row dac_ref_short of the project's own (bench dacdrv_block, at most 1 uA at every corner).
   * - C4
     - comparator_block strobed for half a period and read 200 ns after the edge, so it never saw the early-lead
       strobe or its release.
     - serious
     - Replaced by quantizer1_block and quantizer2_block: the clock generator and one quantizer with their real
       loads and the whole-circuit integration settings, the input swept slowly over both thresholds, printing
       code_faults and the two thresholds.
     - Rows quantizer1_code_faults and quantizer2_code_faults of the project's own, and the threshold rows.
   * - C5
     - The strobe start pulls the floating summing nodes of the threshold networks down by about 0.15 V in common
       mode within 1 ns, and the two sides of a network do not follow alike, so the comparator decides on a
       difference that is not its input. Both thresholds of each quantizer move away from zero: stage 1 at
       +0.300/-0.305 V of v1 at tt and +0.350/-0.355 V at ss_cold against +/-0.25 V, stage 2 at +0.60/-0.57 of q2
       at tt and +0.70/-0.66 at ss_cold against +/-0.5 (quantizer1_block and quantizer2_block). The review of the
       architecture changes found the same from its own deck (thresholds between +/-0.29 and +/-0.31 V at tt and
       beyond +/-0.35 V at ss_cold). The kick at the strobe release that the first review named is cleared by the
       next reset and does not move the thresholds.
     - serious
     - The quantizers sample their bottom plates: the summing nodes are held at vcm while the plates track, and
       the plates of both sides are tied before the latches decide, so the charge of each summing node is fixed at
       the sample. The comparators' input pairs are low-threshold devices, which still decide when the strobe
       pulls the floating summing nodes down (design notes, Stage 2 runs away at ss_cold for small tones).
     - Rows quantizer1_threshold_error and quantizer2_threshold_error of the project's own, met at every corner
       (at worst 1.3 mV and 0.0039 of q2) in the sign-off run of commit 307a661.
   * - C6
     - The reset does not empty Ci1 at ss_cold. With rst held and released in phase 2 after a start-up ramp, v1
       is 63 mV at 6.88 periods and 92 mV at the release, because the reset transmission gates (w = 1, l = 0.15)
       hardly conduct near mid-rail at 1.7 V, -40 C on the slow corner. At tt and ff_hot v1 is 0.000 V.
     - minor
     - Still open: low-threshold NMOS in the reset switches, which left 5.6 mV at the release in a trial on a copy
       (design notes, The reset leaves charge on Ci1 at ss_cold), or a release of rst in phase 1. top_dc releases
       rst at a rising clock edge, and the DC rows are met at ss_cold.
     - The start-up deck of the review of the architecture changes, rerun in the trial; no row of the project yet.

   * - C7
     - The agreement bench read 5.99 % at ss_cold against its 3 % limit, with the worst cycle 222 mV short: with
       the bias block's current at ss_cold, OTA1 slews through every full DAC step at about 0.2 V/us and is still
       moving at the end of phase 2, where quantizer 1 reads v1. integrator1's own step bench, fed an ideal 1 uA,
       did not show it.
     - minor
     - The model slews OTA1, at a rate read from its own block run (ota1_slew, integrator1 with the bias block and
       clock generator), so quantizer 1 sees the slewed v1 and Cs2x the value a period after the transfer. The
       agreement then read 2.29 % at ss_cold, and 1.39 % and 1.18 % at tt and ff_hot (sign-off run of commit
       fb241ac). The circuit is unchanged; the charge is kept, and the whole circuit
       meets its DC rows at ss_cold.
     - Row model_agreement at every corner, and row sndr at ss_cold, whose model now carries the slewing.
   * - C8
     - The extraction adds 3.6 fF across Ch's plates where its straps run side by side, 39 % of its one unit, so
       Ch/Ci1 is 0.00817 at tt instead of 1/156 and the zeros move from 4.6 to 5.2 kHz.
     - minor
     - None in the layout yet. The model reads the ratio from the extraction. At tt it gave 56.6 dB with the
       extracted ratio and 56.1 dB with the drawn one, in a run with an earlier slew measurement (design notes,
       Extracted wiring raises h by a quarter).
     - Rows sndr and sndr_mismatch, whose model reads Ch/Ci1 from the extracted integrator1.
   * - P5
     - Integration settings accepted on a few runs can fail CI later. A setting that flips once in 2,000 cycles
       passes four 204-cycle runs two times in three, and CI runs about 3,100 whole-circuit cycles with no code
       fault allowed.
     - serious
     - A setting is accepted only on the whole CI set and on the four 204-cycle runs at 1.5 times its step limit.
     - The placed breakpoints with the 20 ns limit held no code fault in the four runs, in the same runs at 30 ns
       and in every whole-circuit run of the sign-off run of commit c3d5f69. The same breakpoints with a 100 ns
       limit passed its four runs, their margin runs and a whole sign-off, and then failed ``make offsets`` once
       (design notes, Integration settings placed on the clock generator's own edges).
   * - M1
     - The stage-2 thresholds were read on one slice of q2. The search held v1 = 0 and y1 = 0 and the model applied
       its four thresholds at every y1 and v1, while a copy of its fixture at tt put the upper threshold above 0.625
       of q2 at y1 = +1 and below 0.475 at y1 = -1. A replay of a 128-cycle copy of top_tone through the model's
       equations differed from the transistors in 9 of 113 stage-2 decisions at tt.
     - serious
     - quantizer2_search searches at y1 = -1, 0 and +1 in one run, each comparator at the v1 where the modulator
       decides, and the model decides stage 2 with the set of the present y1. The falling ramp of each search lies half a step off
       the rising one, and the fixtures hold v1 on OTA1's measured output common mode.
     - Row quantizer2_threshold_error, now the worst of the twelve thresholds of the three searches
       (model.quantizer2_threshold_error), and row replay_stage2_disagreement. With the quantizers of C5 both are
       met, at 0.0039 of q2 and 0.39 % at worst (sign-off run of commit 307a661).
   * - M2
     - The comb placement failed silently. A measure that found nothing left the previous event's time in place,
       alterparam applied it and the deck exited with 0, so a renamed probe or a moved strobe misplaced the combs
       without a word.
     - serious
     - Every measured time starts at -1 and is checked before use: each event within 100 ns of its clock edge, the
       strobe, its release and the next phase in order. A fault prints an error and ends the run with exit code 1
       after the 2.75 placing cycles.
     - tests/test_steps.py runs a deck of known edges through benches/steps.inc in plain ngspice: the comb lands
       within 0.1 ns, and a missing probe, a strobe that never rises, a release too close to its strobe and a late
       phase each fail the run. signoff reports such a run as not measured, and meas.blocks.run_deck stops the
       model bench on it.
   * - M3
     - The transistor tone figure was one draw of a wide spread. top_tone was one 512-cycle record at tt, and the
       model's own 512-cycle records at tt spread by 1.0 dB sigma, so nothing on transistors checked the model at
       ss_cold.
     - serious
     - top_tone runs at tt, ss_cold and ff_hot and saves v1, v2 and the input before every clock edge. The model is
       stepped one cycle at a time from the transistors' own states and codes (model/replay_tb.sv, on the model's
       own functions).
     - Rows tone_sndr_corners, top_tone_code_faults at every corner, replay_v1_error, replay_v1_read_error,
       replay_v2_error, replay_v1_inband, replay_stage1_disagreement and replay_stage2_disagreement. tone_sndr_corners
       and replay_v1_inband miss at ss_cold alone, where the input switches leave a memory that the model does not
       know (L3; design notes, The model replayed on the transistors' own cycles, and Integration tolerance of the
       whole-circuit benches).
   * - M4
     - The model's figures scattered more than their margins. One 8192-cycle record spread sndr_db by 0.3 to 0.7 dB
       and sndr_gain_db by 0.6 to 1.0 dB over noise seeds.
     - minor
     - The model's tone records hold 65536 cycles (537 periods, 2.10 kHz).
     - Rows sndr, sndr_mismatch and the stretch rows. Over eight noise seeds the 65536-cycle records spread sndr_db
       by 0.07 to 0.22 dB and sndr_gain_db by 0.12 to 0.32 dB (design notes, Model records of 65536 cycles).
   * - M5
     - The quantizer thresholds cost most at small inputs, and the datasheet drew SNDR against level at tt only.
     - minor
     - ``make levels`` runs the model from -80 to 0 dBFS on the parameters of a sign-off run's model bench at each
       corner and prints the peak SNDR and the dynamic range. The threshold rows are the cover of the cause.
     - The datasheet's curve and table (``make levels`` on the sign-off run of commit 307a661). The thresholds
       themselves are met under M1 and C5.
   * - M6
     - The model's integrators had no output limit. At ss_cold and -20 dBFS its v2 reached 2.2 V differential.
     - minor
     - The model clips v1 and v2 at the swing that the ota1_dc and ota2_dc sweeps measure at the corner, where the
       incremental gain falls to a tenth of its value at zero output (about +/-1.0 to 1.2 V).
     - The model bench, which fails when a swing cannot be read or does not hold the gain points. At ss_cold and
       -20 dBFS v2 now touches its swing of 1.12 V in 8 of 65600 cycles.
   * - L1
     - OTA1 lost charge while it slewed at ss_cold. With a 2 uA tail and 1.5 uA folded sources it slewed at about
       0.2 V/us, v1 was still at 0.36 V of a 0.5 V step when p2e opened, and 7.3 % of a full step stayed on Cs1.
       The model settled to the whole charge, and the agreement pattern could not see it.
     - serious
     - OTA1 at a 4 uA tail, 5 uA folded sources (more than the tail, so no cascode turns off while it slews),
       2.25 uA sinks, and shorter cascodes for the phase margin; integrator1 redrawn. ota1_slew became a bench of
       eight steps that reads the charge left on Cs1 where p2e opens, and the model applies the share of each step
       size that reaches Ci1. The agreement bench adds a pattern of full DAC steps.
     - Rows ota1_settled_step (every corner), model_agreement_full_steps, sndr and sndr_stretch with the model's
       transfer table, in the sign-off run of commit 6dc2ca9; ota1_slew leaves at most 0.0015 % of a step behind at any corner.
   * - L2
     - The noise row measured the bench's servo resistors: the two 1 GOhm resistors on the summing nodes gave 94 %
       of the output noise, and kT/C used a fixed 9.2 fF unit.
     - minor
     - Every bench resistor noiseless (noisy=0), Cs1 of each side and the kit's unit read from the simulated netlist
       at each corner, ten clocked cycles instead of forty, the input taken from the reference nets, and the
       device breakdown written by the deck and summed by meas.noise.
     - Row noise_inband (inband_uvrms) and the printed largest_noise_share_pct, in the sign-off run of commit 6dc2ca9 (design notes, Noise that is the circuit's).
   * - L3
     - Transmission gates barely conduct at mid-rail at ss_cold (426 kOhm at 0.9 V for w = 1, l = 0.15).
     - serious
     - Switches that conduct over their whole range at every corner (the next work).
     - Open; the next work is its cover. At ss_cold each input sample keeps 5.5 % of the one before, and the tone
       run's third harmonic reads -54 dBc, against -69 dBc at tt (design notes, Integration tolerance of the
       whole-circuit benches). tone_sndr_corners and replay_v1_inband miss at ss_cold only and stay in
       ``signoff/pending``.
   * - L4
     - The h branch is not drawn as a matched capacitor, and the model's h is neither the drawn nor the realized
       value.
     - serious
     - Ch shielded and short, dummies on the ring, h from a charge-transfer bench.
     - Open; the work after the switches is its cover.
   * - L5
     - The power row left out the IP's own common-mode divider: 8.98 uA from vrefp at tt, 12.6 uW from the
       reference pins.
     - minor
     - Divider of 2 x 550 um of poly (0.91 uA at tt); power_uw counts vdda and the power delivered through vrefp
       and vrefn, and top_dc prints ref_ua. With two 16 x 16 um decoupling capacitors the kicks on vcm reached the
       differential path through the extracted integrator1 (tone_sndr 50.2 dB at tt), so the divider has sixteen.
     - Rows power, dc_error and tone_sndr, in the sign-off run of commit 6dc2ca9 (design notes, Power from the pins,
       and Decoupling that the extracted integrator1 needs).
   * - L6
     - OTA1's offset spread was twice its budget (mismatch samples 0.95, 0.73, 0.74, -0.58, 0.94 and -2.0 mV), while
       the offsets run injected a fixed 1.2 mV.
     - minor
     - ota1_dc prints OTA1's offset, and ``make offsets`` injects three times the sigma of eight ota1_dc mismatch
       samples. At 0.98 mV sigma the DC error read 0.47 % at +0.5, over half its limit, and the folded sources gave
       two thirds of the variance, so the sources (92/8), the sinks (9/16) and the input devices (60/5) were resized.
     - ``make offsets`` on the committed cell (schematic, tt): sigma 0.47 mV over eight samples, 0.180 % and 0.204 %
       at +0.5 and -0.5 of full scale with 1.42 mV on OTA1, no code fault (design notes, DC error with 3-sigma
       offsets). The sigma is still above the plan's 0.4 mV.
   * - N2
     - At ss_cold stage 2 ran away near -30 dBFS: stage-1 thresholds of +/-0.37 V.
     - serious
     - Quantizers of C5; v2 stays within 0.25 V.
     - low_tone_v2_swing, low_tone_noise and level_noise met.
   * - N3
     - At ngspice's default reltol, v1 lost about 1 mV a step following y2.
     - serious
     - reltol 1e-4, trtol 200 (integration.inc).
     - Row tolerance_y2_step, every corner.

The architecture changes since the plan (reset input, NMOS input pairs, gated strobes, the decoders of C3 and the
integration settings of C1) were reviewed by working concrete cases on copies of the decks at tt, ss_cold and
ff_hot. C5 and C6 came from it. These cases showed no fault:

- Start-up from all nodes at 0 V with a 10 us supply ramp and rst held, then released: bias, CMFB gates and vcm reach
  their operating points at every corner, and no code changes away from a decision edge after the ramp.
- A reset asserted during a conversion, in either phase, and released in either phase, at tt: v1 and v2 reach
  0.000 V within half a cycle and the codes after the release are valid. Reference currents peak for about 10 ns
  after each clock edge only.
- The strobe at every corner: 6.8 to 7.1 ns wide at tt, 9.5 to 9.8 ns at ss_cold and 5.1 to 5.3 ns at ff_hot, one
  strobe a cycle for each stage, and the comparator regenerates within 1.7 to 2.5 ns. These were the early-lead
  strobes of that time; since C5 each quantizer is strobed by the early clock of the phase after its sample.
- The CPU time of the longest run: 5.2 to 5.6 s a cycle with the integration settings, so top_tone needs about 50
  minutes and fits the run limit that signoff allows it.
