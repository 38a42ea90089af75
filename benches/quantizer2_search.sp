quantizer 2 thresholds for the model: a search on q2 with short ramps over each crossing
.include ../cells/quantizer2.sp
.include quantizer2_fixture.inc

* SETTING OF STAGE 1
* The model bench sets these for each y1 code in turn. v1 is held at v1_upper while the upper comparator's crossings
* are searched, and at v1_lower for the lower one's. ngspice keeps the last definition of a parameter, so these
* override the fixture's defaults.
.param y1_code=0
.param v1_upper=0
.param v1_lower=0
.param v1_cm=0.874
.param v1_held={v1_upper}

* SEARCH
* The circuit is that of the block bench, and only the inputs differ: v1 and v2 are dc sources that the control block
* sets between decisions, so that q2 = 4 v1 - 2 y1 + 2 v2 takes each value of the search. A comparator's first
* crossing is found by halving an interval of q2 down to span, then by a ramp of step a cycle from its near end, so it
* is read as the block bench reads its slow parts. The ramp of its second crossing, the other way, starts back from
* the first, half a step off the first ramp's grid, so a hysteresis below one step still reads.
.param period=3.90625u
.param full=1.8
.param step=0.004
.param span=0.032
.param back=0.014
.param lead=2
.param cycles=60
.param tstop={(cycles+1)*period}

* SECOND INPUT
vip srcp 0 dc 0.9
vim srcm 0 dc 0.9

.include steps.inc
.csparam comb_probe=3

.save v(y2p) v(y2m) v(srcp) v(srcm) v(holdp) v(holdm) v(xdut.clk) v(p1e) v(p2e)
.tran {period/8} {tstop} 0 20n
.csparam half={vdd/2}
.csparam period={period}
.csparam full={full}
.csparam step={step}
.csparam span={span}
.csparam back={back}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam y1_code={y1_code}
.csparam v1_upper={v1_upper}
.csparam v1_lower={v1_lower}
.csparam v1_cm={v1_cm}

.control
set num_threads=1
* The comb placement of steps.inc leaves its own run as the current plot. The search keeps its vectors in const,
* which every plot sees.
setplot const

* Stage 2 decides at 3 period/4 + k period. v1 and v2 change a quarter period after each decision, in phase 2, while
* the threshold networks hold their bottom plates at vcm.
let k = lead - 1
let tnext = period + k*period
stop when time > $&tnext
run

* CROSSINGS
* target 0: upper threshold, q2 rising; 1: upper, falling; 2: lower, falling; 3: lower, rising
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
let crossing = vector(4)*0
let cycle = vector(4)*0 - 1

while target lt 4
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
    let crossing[target] = (previous+x)/2
    let cycle[target] = k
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
let q2 = 4*(v(holdp) - v(holdm)) - 2*y1_code + 2*(v(srcp) - v(srcm))
wrdata search.txt v(y2p) v(y2m) q2
* echo takes no indexed vector
let cycle_up_rise = cycle[0]
let threshold_up_rise = crossing[0]
echo "cycle_up_rise = $&cycle_up_rise"
echo "threshold_up_rise = $&threshold_up_rise"
let cycle_up_fall = cycle[1]
let threshold_up_fall = crossing[1]
echo "cycle_up_fall = $&cycle_up_fall"
echo "threshold_up_fall = $&threshold_up_fall"
let cycle_down_fall = cycle[2]
let threshold_down_fall = crossing[2]
echo "cycle_down_fall = $&cycle_down_fall"
echo "threshold_down_fall = $&threshold_down_fall"
let cycle_down_rise = cycle[3]
let threshold_down_rise = crossing[3]
echo "cycle_down_rise = $&cycle_down_rise"
echo "threshold_down_rise = $&threshold_down_rise"
echo "ramp_step = $&step"
echo "search_cycles = $&k"
rusage time
.endc
.end
