quantizer 1 thresholds for the model: a search on v1 with short ramps over each crossing
.include ../cells/quantizer1.sp
.include quantizer1_fixture.inc

* OTA1's output common mode, which the model bench sets at each corner. ngspice keeps the last definition of a
* parameter, so this overrides the fixture's.
.param v1_cm=0.874

* SEARCH
* The circuit is that of the block bench, and only the input differs: v1 is a dc source that the control block sets
* between decisions. A comparator's first crossing is found by halving an interval of v1 down to span, then by a
* ramp of step a cycle from its near end, so it is read as the block bench reads its slow parts. The ramp of its
* second crossing, the other way, starts back from the first, half a step off the first ramp's grid, so a hysteresis
* below one step still reads.
.param period=3.90625u
.param full=0.6
.param step=0.002
.param span=0.016
.param back=0.007
.param lead=2
.param cycles=60
.param tstop={(cycles+1)*period}

* INPUT
vip srcp 0 dc 0.9
vim srcm 0 dc 0.9

.include steps.inc
.csparam comb_probe=2

.save v(y1p) v(y1m) v(srcp) v(srcm) v(xdut.clk) v(p1e) v(p2e)
.tran {period/8} {tstop} 0 20n
.csparam half={vdd/2}
.csparam period={period}
.csparam full={full}
.csparam step={step}
.csparam span={span}
.csparam back={back}
.csparam lead={lead}
.csparam cycles={cycles}

.control
set num_threads=1
* The comb placement of steps.inc leaves its own run as the current plot. The search keeps its vectors in const,
* which every plot sees.
setplot const

* Stage 1 samples v1 at period/4 + k period and decides a few ns later. v1 changes a quarter period after each
* sample, in phase 1, while the bottom plates of the threshold networks, tied to their twins, hold.
let k = lead - 1
let tnext = period/2 + k*period
stop when time > $&tnext
run

* CROSSINGS
* target 0: upper threshold, v1 rising; 1: upper, falling; 2: lower, falling; 3: lower, rising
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
  alter vip dc = 0.9+x/2
  alter vim dc = 0.9-x/2
  let tnext = period/2 + k*period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let code = (v(y1p)[n-1] gt half) - (v(y1m)[n-1] gt half)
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
let tnext = period/4 + (k+1)*period + period/16
delete all
stop when time > $&tnext
resume

set wr_singlescale
set wr_vecnames
let v1 = v(srcp) - v(srcm)
wrdata search.txt v(y1p) v(y1m) v1
* echo takes no indexed vector
let cycle_up_rise = cycle[0]
let threshold_up_rise = crossing[0]
echo "cycle_up_rise = $&cycle_up_rise"
echo "threshold_up_rise_v = $&threshold_up_rise"
let cycle_up_fall = cycle[1]
let threshold_up_fall = crossing[1]
echo "cycle_up_fall = $&cycle_up_fall"
echo "threshold_up_fall_v = $&threshold_up_fall"
let cycle_down_fall = cycle[2]
let threshold_down_fall = crossing[2]
echo "cycle_down_fall = $&cycle_down_fall"
echo "threshold_down_fall_v = $&threshold_down_fall"
let cycle_down_rise = cycle[3]
let threshold_down_rise = crossing[3]
echo "cycle_down_rise = $&cycle_down_rise"
echo "threshold_down_rise_v = $&threshold_down_rise"
echo "ramp_step = $&step"
echo "search_cycles = $&k"
rusage time
.endc
.end
