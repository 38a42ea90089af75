* The deck that includes this defines period and vdd, has its rising clock edges at period/4 and its falling edges
* at 3*period/4, limits the .tran step to 20 ns, saves the nodes that the comb placement reads, and sets
* comb_probe with .csparam: 1 for the whole modulator (xdut), 2 for a bench of quantizer 1 and 3 for a bench of
* quantizer 2 (xdut the quantizer, the phases at the top level).

* SIMULATOR WORKAROUND, NOT PART OF THE CIRCUIT
* With long steps ngspice carried set-reset latches across their metastable point: codes changed between decisions
* or read both-high, although the same decisions hold with short steps. Each clock edge has two events that need
* short steps. Its early clock falls, which releases the quantizer that decided in the phase that ends. Then the
* next phase's early clock rises and strobes the other quantizer, which decides within a few ns. That rise ends
* the slow non-overlap delay of the clock generator, which long steps integrate loosely: with steps of 8 ns it
* came 5.6 ns before its place at ss_cold, ahead of its corners, and latches flipped. The sparse corners of the 10
* ns before it keep that delay accurate. The corners go on for 20 ns after the strobe: a latch whose input lay
* within 0.1 mV of its threshold was still undecided after 6 ns at tt, and steps longer than about twice its
* regeneration time constant hold it at its metastable point for the rest of the phase, which the circuit with its
* noise never does. This source drives only its own resistor. Its corners are breakpoints, and ngspice starts each
* step after a breakpoint at a tenth of the gap, so the steps stay short just before and after each event. The
* control block below runs the first 2.75 cycles, measures when the early clocks move in this corner and sample,
* and moves the corners onto them.
.param e1={period/4} e2={3*period/4}
.param release_rise=0.8n phase_rise=25.5n release_fall=0.8n phase_fall=25.4n
vcomb comb 0 pwl(0 0
+ {e1+release_rise-1n} 1 {e1+release_rise-0.3n} 0 {e1+release_rise+0.4n} 1 {e1+release_rise+1.2n} 0
+ {e1+release_rise+2.2n} 1 {e1+release_rise+3.2n} 0 {e1+phase_rise-10n} 1 {e1+phase_rise-8n} 0
+ {e1+phase_rise-6n} 1 {e1+phase_rise-4n} 0 {e1+phase_rise-2n} 1 {e1+phase_rise-1.3n} 0 {e1+phase_rise-0.6n} 1
+ {e1+phase_rise+0.1n} 0 {e1+phase_rise+0.8n} 1 {e1+phase_rise+1.5n} 0 {e1+phase_rise+2.3n} 1
+ {e1+phase_rise+3.2n} 0 {e1+phase_rise+4.2n} 1 {e1+phase_rise+5.5n} 0 {e1+phase_rise+7n} 1
+ {e1+phase_rise+8.5n} 0 {e1+phase_rise+10n} 1 {e1+phase_rise+11.5n} 0 {e1+phase_rise+13n} 1
+ {e1+phase_rise+14.5n} 0 {e1+phase_rise+16n} 1 {e1+phase_rise+18n} 0 {e1+phase_rise+20n} 1
+ {e2+release_fall-1n} 1 {e2+release_fall-0.3n} 0 {e2+release_fall+0.4n} 1 {e2+release_fall+1.2n} 0
+ {e2+release_fall+2.2n} 1 {e2+release_fall+3.2n} 0 {e2+phase_fall-10n} 1 {e2+phase_fall-8n} 0
+ {e2+phase_fall-6n} 1 {e2+phase_fall-4n} 0 {e2+phase_fall-2n} 1 {e2+phase_fall-1.3n} 0 {e2+phase_fall-0.6n} 1
+ {e2+phase_fall+0.1n} 0 {e2+phase_fall+0.8n} 1 {e2+phase_fall+1.5n} 0 {e2+phase_fall+2.3n} 1
+ {e2+phase_fall+3.2n} 0 {e2+phase_fall+4.2n} 1 {e2+phase_fall+5.5n} 0 {e2+phase_fall+7n} 1
+ {e2+phase_fall+8.5n} 0 {e2+phase_fall+10n} 1 {e2+phase_fall+11.5n} 0 {e2+phase_fall+13n} 1
+ {e2+phase_fall+14.5n} 0 {e2+phase_fall+16n} 1 {e2+phase_fall+18n} 0 {e2+phase_fall+20n} 1 {period} 0) r=0
rcomb comb 0 1k

* INTEGRATION
* xmu below 0.5 adds backward-Euler damping to the trapezoidal rule, so a kicked latch does not ring through its
* metastable point. trtol=20 lets the steps between the events grow, which the breakpoints above keep short
* where it matters. Device bypass skips devices whose bias has not moved. Keep the step limit of the decks at
* 20 ns: with 100 ns a step retried inside a phase landed in another state of the whole circuit and flipped a
* quantizer's latch.
* The whole-circuit benches tighten reltol in integration.inc, which they include after this file.
.option xmu=0.4 trtol=20 bypass=1
.option klu

* COMB PLACEMENT
.csparam comb_period={period}
.csparam comb_mid={vdd/2}
.control
let rise_edge = comb_period/4 + 2*comb_period
let fall_edge = rise_edge + comb_period/2
let rise_from = rise_edge - 5n
let fall_from = fall_edge - 5n
let placement_step = comb_period/8
let placement_stop = fall_edge + 100n
tran $&placement_step $&placement_stop 0 20n

* A measure that finds nothing prints an error, leaves its vector as it was and lets the run go on. Every time
* starts at -1, which no edge can take, and is checked below before the comb moves.
let release_rise_at = -1
let phase_rise_at = -1
let strobe_rise_at = -1
let release_fall_at = -1
let phase_fall_at = -1
let strobe_fall_at = -1
if comb_probe = 1
  meas tran release_rise_at when v(xdut.p2e)=$&comb_mid fall=1 td=$&rise_from > /dev/null
  meas tran phase_rise_at when v(xdut.p1e)=$&comb_mid rise=1 td=$&rise_from > /dev/null
  meas tran strobe_rise_at when v(xdut.xq1.clk)=$&comb_mid rise=1 td=$&rise_from > /dev/null
  meas tran release_fall_at when v(xdut.p1e)=$&comb_mid fall=1 td=$&fall_from > /dev/null
  meas tran phase_fall_at when v(xdut.p2e)=$&comb_mid rise=1 td=$&fall_from > /dev/null
  meas tran strobe_fall_at when v(xdut.xq2.clk)=$&comb_mid rise=1 td=$&fall_from > /dev/null
else
  meas tran release_rise_at when v(p2e)=$&comb_mid fall=1 td=$&rise_from > /dev/null
  meas tran phase_rise_at when v(p1e)=$&comb_mid rise=1 td=$&rise_from > /dev/null
  meas tran release_fall_at when v(p1e)=$&comb_mid fall=1 td=$&fall_from > /dev/null
  meas tran phase_fall_at when v(p2e)=$&comb_mid rise=1 td=$&fall_from > /dev/null
end
if comb_probe = 2
  meas tran strobe_rise_at when v(xdut.clk)=$&comb_mid rise=1 td=$&rise_from > /dev/null
end
if comb_probe = 3
  meas tran strobe_fall_at when v(xdut.clk)=$&comb_mid rise=1 td=$&fall_from > /dev/null
end

* CHECKS
* Each quantizer's strobe must come within 3 ns of the rise of the early clock that drives it, and the corners
* of that edge then follow the strobe itself; at an edge where the bench has no quantizer they follow the early
* clock. Each early clock must fall between 5 ns before and 100 ns after its clock edge, and the strobe or rise
* that follows must come later by the width of their groups of corners, so the corners of the comb stay in rising
* order. ngspice takes a PWL source whose times fall without a word. A missing or misplaced event ends the run
* with an error.
let placement_faults = 0
if comb_probe <> 3
  if strobe_rise_at < phase_rise_at - 3n or strobe_rise_at > phase_rise_at + 3n
    echo "Error: comb placement: stage-1 strobe missing or not with the rise of p1e"
    let placement_faults = placement_faults + 1
  end
  let phase_rise_at = strobe_rise_at
end
if comb_probe <> 2
  if strobe_fall_at < phase_fall_at - 3n or strobe_fall_at > phase_fall_at + 3n
    echo "Error: comb placement: stage-2 strobe missing or not with the rise of p2e"
    let placement_faults = placement_faults + 1
  end
  let phase_fall_at = strobe_fall_at
end
if release_rise_at < rise_from or phase_rise_at < release_rise_at + 13.5n or phase_rise_at > rise_edge + 100n
  echo "Error: comb placement: the early clocks did not fall and rise in order within 100 ns of the rising edge"
  let placement_faults = placement_faults + 1
end
if release_fall_at < fall_from or phase_fall_at < release_fall_at + 13.5n or phase_fall_at > fall_edge + 100n
  echo "Error: comb placement: the early clocks did not fall and rise in order within 100 ns of the falling edge"
  let placement_faults = placement_faults + 1
end
if placement_faults > 0
  quit 1
end

let shift = release_rise_at - rise_edge
alterparam release_rise = $&shift
echo "comb release_rise $&shift"
let shift = phase_rise_at - rise_edge
alterparam phase_rise = $&shift
echo "comb phase_rise $&shift"
let shift = release_fall_at - fall_edge
alterparam release_fall = $&shift
echo "comb release_fall $&shift"
let shift = phase_fall_at - fall_edge
alterparam phase_fall = $&shift
echo "comb phase_fall $&shift"
reset
.endc
