* INTEGRATION OF THE WHOLE-CIRCUIT BENCHES
* Included after steps.inc, whose option line this one overrides. At ngspice's default reltol of 1e-3 a Newton
* solution may stand about 0.9 mV off on a 0.9 V node, and the floating nodes of the switched capacitors keep such
* an error as charge: each step of v1 took about a millivolt that followed the stage-2 code (design notes,
* Integration tolerance of the whole-circuit benches). reltol is ten times tighter here and trtol ten times looser,
* so the truncation-error tolerance of the steps (trtol x reltol) stays that of steps.inc and the steps stay as long.
* Row tolerance_y2_step holds this line against reltol ten times tighter again.
.option reltol=1e-4 trtol=200
