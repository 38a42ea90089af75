quantizer 2 thresholds for the model: a search on q2 with short ramps over each crossing
.include ../cells/quantizer2.sp
.include quantizer2_fixture.inc

* SETTINGS OF STAGE 1
* The thresholds move with y1 and with v1, so the run searches once for each y1 code (-1, 0, +1, in that order) and
* holds each comparator at the v1 where the modulator decides: the mean v1 of the cycles with that y1 and q2 within
* 0.1 of that threshold, in the model's own 8192-cycle record at -6 dBFS and tt (-0.384 and -0.516 V at y1 = -1,
* +0.124 and -0.112 V at 0, +0.518 and +0.377 V at +1), rounded and made symmetric. ngspice keeps the last definition
* of a parameter, so these override the fixture's defaults, and the model bench sets v1_cm.
.param y1_code=0
.param v1_held=0
.param v1_cm=0.874
.param v1_upper_minus=-0.38 v1_lower_minus=-0.52
.param v1_upper_zero=0.12 v1_lower_zero=-0.12
.param v1_upper_plus=0.52 v1_lower_plus=0.38

* SEARCH
* The circuit is that of the block bench, and only the inputs differ: y1, v1 and v2 are dc sources that the control
* block sets between decisions, so that q2 = 4 v1 - 2 y1 + 2 v2 takes each value of the search. A comparator's first
* crossing is found by halving an interval of q2 down to span, then by a ramp of step a cycle from its near end, so it
* is read as the block bench reads its slow parts. The ramp of its second crossing, the other way, starts back from
* the first, half a step off the first ramp's grid, so a hysteresis below one step still reads.
.param period=3.90625u
.param full=1.8
.param step=0.004
.param span=0.032
.param back=0.014
.param lead=2
.param cycles=180
.param tstop={(cycles+1)*period}

* SECOND INPUT
vip srcp 0 dc 0.9
vim srcm 0 dc 0.9

.include steps.inc
.csparam comb_probe=3

.save v(y2p) v(y2m) v(srcp) v(srcm) v(holdp) v(holdm) v(y1p_src) v(y1m_src) v(xdut.clk) v(p1e) v(p2e)
.tran {period/8} {tstop} 0 20n
.csparam half={vdd/2}
.csparam period={period}
.csparam full={full}
.csparam step={step}
.csparam span={span}
.csparam back={back}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam v1_cm={v1_cm}
.csparam v1_upper_minus={v1_upper_minus}
.csparam v1_lower_minus={v1_lower_minus}
.csparam v1_upper_zero={v1_upper_zero}
.csparam v1_lower_zero={v1_lower_zero}
.csparam v1_upper_plus={v1_upper_plus}
.csparam v1_lower_plus={v1_lower_plus}

.control
set num_threads=1
* The comb placement of steps.inc leaves its own run as the current plot. The search keeps its vectors in const,
* which every plot sees.
setplot const

* Stage 2 samples q2 at 3 period/4 + k period and decides a few ns later. v1 and v2 change a quarter period after
* each sample, in phase 2, while the bottom plates of the threshold networks, tied to their twins, hold.
let k = lead - 1
let tnext = period + k*period
stop when time > $&tnext
run

* CROSSINGS
* For each y1 code, crossing 4 s + target with s = 0, 1, 2 for y1 = -1, 0, +1. target 0: upper threshold, q2
* rising; 1: upper, falling; 2: lower, falling; 3: lower, rising
let v1_uppers = vector(3)
let v1_uppers[0] = v1_upper_minus
let v1_uppers[1] = v1_upper_zero
let v1_uppers[2] = v1_upper_plus
let v1_lowers = vector(3)
let v1_lowers[0] = v1_lower_minus
let v1_lowers[1] = v1_lower_zero
let v1_lowers[2] = v1_lower_plus
let crossing = vector(12)*0
let cycle = vector(12)*0 - 1
let setting_cycles = vector(3)*0
let setting = 0
let y1_code = -1
let v1_upper = v1_uppers[0]
let v1_lower = v1_lowers[0]
alter vy1p dc = 0
alter vy1m dc = 2*half
let first_cycle = k + 0
let target = 0
let boundary = 1
let direction = 1
let near = 0
let far = full
let mode = 0
let restarts = 0
let ramped = 0
let previous = 0
let x = (near+far)/2

* One loop for the three settings: a continue inside a nested while of ngspice 45 goes on with the outer loop.
while setting lt 3
  let k = k + 1
  if k gt cycles
    echo "search_overrun = $&k"
    break
  end
  let v1 = v1_upper
  if target ge 2
    let v1 = v1_lower
  end
  let v2 = (x - 4*v1 + 2*y1_code)/2
  alter vholdp dc = v1_cm+v1/2
  alter vholdm dc = v1_cm-v1/2
  alter vip dc = 0.9+v2/2
  alter vim dc = 0.9-v2/2
  let tnext = period + k*period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let code = (v(y2p)[n-1] gt half) - (v(y2m)[n-1] gt half)
  let past = (direction gt 0)*(code ge boundary) + (direction lt 0)*(code lt boundary)

  * halving
  if mode eq 0
    if past
      let far = x
    else
      let near = x
    end
    if abs(far-near) le span
      if past
        let mode = 1
        let x = near
      else
        let mode = 2
        let ramped = 0
        let previous = x
        let x = x + direction*step
      end
    else
      let x = (near+far)/2
    end
    continue
  end

  * first point of the ramp, which must lie short of the crossing
  if mode eq 1
    if past
      let restarts = restarts + 1
      let near = near - direction*span
      let x = near
      if restarts gt 3
        echo "search_restarts = $&restarts"
        break
      end
    else
      let mode = 2
      let ramped = 0
      let previous = x
      let x = x + direction*step
    end
    continue
  end

  * ramp
  if past
    let crossing[4*setting+target] = (previous+x)/2
    let cycle[4*setting+target] = k
    let target = target + 1
    let mode = 1
    let restarts = 0
    if target eq 1
      let direction = -1
      let near = x + back
      let far = x - span
      let x = near
    end
    if target eq 2
      let boundary = 0
      let near = 0
      let far = -full
      let mode = 0
      let x = (near+far)/2
    end
    if target eq 3
      let direction = 1
      let near = x - back
      let far = x + span
      let x = near
    end

    * next setting of y1, whose sources change with the inputs, a quarter period after the decision
    if target eq 4
      let setting_cycles[setting] = k - first_cycle
      let setting = setting + 1
      if setting lt 3
        let y1_code = setting - 1
        let v1_upper = v1_uppers[setting]
        let v1_lower = v1_lowers[setting]
        alter vy1p dc = 2*half*(y1_code gt 0)
        alter vy1m dc = 2*half*(y1_code lt 0)
        let first_cycle = k + 0
        let target = 0
        let boundary = 1
        let direction = 1
        let near = 0
        let far = full
        let mode = 0
        let x = (near+far)/2
      end
    end
  else
    let ramped = ramped + 1
    let previous = x
    let x = x + direction*step
    if ramped gt 4*span/step
      echo "search_ramp_overrun = $&target"
      break
    end
  end
end

* one more cycle, so the last code is read over its whole cycle
let tnext = 3*period/4 + (k+1)*period + period/16
delete all
stop when time > $&tnext
resume

set wr_singlescale
set wr_vecnames
let y1 = (v(y1p_src) gt half) - (v(y1m_src) gt half)
let q2 = 4*(v(holdp) - v(holdm)) - 2*y1 + 2*(v(srcp) - v(srcm))
wrdata search.txt v(y2p) v(y2m) q2
* echo takes no indexed vector
let cycle_up_rise_minus = cycle[0]
let threshold_up_rise_minus = crossing[0]
echo "cycle_up_rise_minus = $&cycle_up_rise_minus"
echo "threshold_up_rise_minus = $&threshold_up_rise_minus"
let cycle_up_fall_minus = cycle[1]
let threshold_up_fall_minus = crossing[1]
echo "cycle_up_fall_minus = $&cycle_up_fall_minus"
echo "threshold_up_fall_minus = $&threshold_up_fall_minus"
let cycle_down_fall_minus = cycle[2]
let threshold_down_fall_minus = crossing[2]
echo "cycle_down_fall_minus = $&cycle_down_fall_minus"
echo "threshold_down_fall_minus = $&threshold_down_fall_minus"
let cycle_down_rise_minus = cycle[3]
let threshold_down_rise_minus = crossing[3]
echo "cycle_down_rise_minus = $&cycle_down_rise_minus"
echo "threshold_down_rise_minus = $&threshold_down_rise_minus"
let search_cycles_minus = setting_cycles[0]
echo "search_cycles_minus = $&search_cycles_minus"
let cycle_up_rise_zero = cycle[4]
let threshold_up_rise_zero = crossing[4]
echo "cycle_up_rise_zero = $&cycle_up_rise_zero"
echo "threshold_up_rise_zero = $&threshold_up_rise_zero"
let cycle_up_fall_zero = cycle[5]
let threshold_up_fall_zero = crossing[5]
echo "cycle_up_fall_zero = $&cycle_up_fall_zero"
echo "threshold_up_fall_zero = $&threshold_up_fall_zero"
let cycle_down_fall_zero = cycle[6]
let threshold_down_fall_zero = crossing[6]
echo "cycle_down_fall_zero = $&cycle_down_fall_zero"
echo "threshold_down_fall_zero = $&threshold_down_fall_zero"
let cycle_down_rise_zero = cycle[7]
let threshold_down_rise_zero = crossing[7]
echo "cycle_down_rise_zero = $&cycle_down_rise_zero"
echo "threshold_down_rise_zero = $&threshold_down_rise_zero"
let search_cycles_zero = setting_cycles[1]
echo "search_cycles_zero = $&search_cycles_zero"
let cycle_up_rise_plus = cycle[8]
let threshold_up_rise_plus = crossing[8]
echo "cycle_up_rise_plus = $&cycle_up_rise_plus"
echo "threshold_up_rise_plus = $&threshold_up_rise_plus"
let cycle_up_fall_plus = cycle[9]
let threshold_up_fall_plus = crossing[9]
echo "cycle_up_fall_plus = $&cycle_up_fall_plus"
echo "threshold_up_fall_plus = $&threshold_up_fall_plus"
let cycle_down_fall_plus = cycle[10]
let threshold_down_fall_plus = crossing[10]
echo "cycle_down_fall_plus = $&cycle_down_fall_plus"
echo "threshold_down_fall_plus = $&threshold_down_fall_plus"
let cycle_down_rise_plus = cycle[11]
let threshold_down_rise_plus = crossing[11]
echo "cycle_down_rise_plus = $&cycle_down_rise_plus"
echo "threshold_down_rise_plus = $&threshold_down_rise_plus"
let search_cycles_plus = setting_cycles[2]
echo "search_cycles_plus = $&search_cycles_plus"
echo "ramp_step = $&step"
echo "search_cycles = $&k"
rusage time
.endc
.end
