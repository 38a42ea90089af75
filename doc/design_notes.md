# Design notes

Failures met while building the modulator, each with its cause and fix. Figures name the run that made them: the
bench, the corner and the configuration (`signoff sim signoff/mash.toml BENCH --corner C`), on the schematic.

## Input pairs are NMOS

The plan named PMOS input pairs for both OTAs. The kit's pfet_01v8 needs about 1.07 V of VSG at tt and 1.19 V at
ss_cold (W/L of 6 at 1 uA), so with the inputs at 0.9 V the tail of a PMOS pair would have to sit above a 1.7 V
supply. Both OTAs use NMOS pairs. OTA1's pair keeps 150 um2 a device, and its flicker noise is now the largest noise
term (noise bench, tt).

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
whole regeneration of the latch, and Newton converged to the wrong state of the bistable pair. Runs with other
histories of the step size did not repeat it.
