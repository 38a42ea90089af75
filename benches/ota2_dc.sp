OTA2 DC gain and offset in the second integrator, phase 2 held after clocked settling
.param tclk=3.90625u
* Ten cycles set the charges of the clocked nodes as forty do: gain, offset and output common mode of ota1_dc read
* within 0.005 dB and 0.1 mV of forty at tt and ss_cold (design notes, Ten clocked cycles in the OTA benches).
.param ncyc=10
.param hold1=0
.param tstop={ncyc*tclk+10u}
.csparam tstop={tstop}
.param kservo=0.5

.include ../cells/integrator2.sp

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp refps 0 1.4
vrefn refns 0 0.4
rrefp refps vrefp 1k
rrefn refns vrefn 1k
xvcm vrefp vrefn vcm 0 vcm
xb ib1 ib2 vdd 0 bias
* stand-in for the OTA1 diode on the first bias output
xpd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK
* The clock runs ncyc cycles and then stops in the held phase. Its dc value
* is the held level, which the operating point of the ac analysis takes.
vclka clks1 0 dc {hold1*vdd} pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk} {ncyc})
vclkh clks clks1 dc 0 pwl(0 0 {ncyc*tclk} 0 {ncyc*tclk+2n} {hold1*vdd})
rclk clks clk 1k
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* INPUTS
vv1p v1ps 0 0.9
vv1m v1ms 0 0.9
rv1p v1ps v1p 1k
rv1m v1ms v1m 1k
vy1p y1ps 0 0
vy1m y1ms 0 0
ry1p y1ps y1p 1k
ry1m y1ms y1m 1k
vy2p y2ps 0 0
vy2m y2ms 0 0
ry2p y2ps y2p 1k
ry2m y2ms y2m 1k

* INTEGRATOR
* RESET
* With its offset of a few mV OTA2 would integrate itself to a rail over the clocked cycles, so rst holds Ci2 shorted
* until the phase 1 of the last clocked cycle. Its dc level is low, which the held-state analyses take.
vrst rsts 0 dc 0 pwl(0 {vdd} {(ncyc-0.75)*tclk} {vdd} {(ncyc-0.75)*tclk+2n} 0)
rrst rsts rst 1k

xint v1p v1m v2p v2m y1p y1m y2p y2m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib2 rst vdd 0 integrator2

* LOADS
* 0.1 pF a side for the h branch and the stage-2 quantizer network
cloadp v2p 0 100f
cloadm v2m 0 100f

* HELD-STATE SERVOS
* Nodes left floating by the held phase reach their clocked voltages through
* 1 GOhm. 1e15 Ohm would lose to the 1e12 Ohm of gmin across the switch
* junctions. The summing nodes and the storage node follow the outputs, so
* the dc solution is the clocked one and not an open-loop extreme.
vrsp rsp 0 dc 0.9
vrsm rsm 0 dc 0.9
vrop rop 0 dc 0.9
vrom rom 0 dc 0.9
vdif dif 0 dc 0
esp1 hsp xsp v2m rom {kservo}
esp2 xsp rsp dif 0 0.5
esm1 hsm xsm v2p rop {kservo}
esm2 xsm rsm dif 0 -0.5
rhsp hsp xint.sm 1e9
rhsm hsm xint.sp 1e9
vrcm rcm 0 dc 0.7
vrocm rocm 0 dc 0.9
ecm hcm rcm poly(2) v2p rocm v2m rocm 0 0.5 0.5
rhcm hcm xint.xota.cmfb 1e9
vrap rap 0 dc 0.9
vrcp rcp 0 dc 0.9
vrep rep 0 dc 0.9
rhap rap xint.ap 1e9
rhcp rcp xint.cp 1e9
rhep rep xint.ep 1e9

.control
set num_threads=1
* The default step limit of 10 ns took twice the points for the same settled state.
let tread = tstop-50n
tran 10n $&tstop 0 50n
meas tran vsp find v(xint.sm) at=$&tread
meas tran vsm find v(xint.sp) at=$&tread
meas tran vop find v(v2p) at=$&tread
meas tran vom find v(v2m) at=$&tread
meas tran vcf find v(xint.xota.cmfb) at=$&tread
meas tran vap find v(xint.ap) at=$&tread
meas tran vcp find v(xint.cp) at=$&tread
meas tran vep find v(xint.ep) at=$&tread
let vocm = (vop+vom)/2
alter vrsp dc=vsp
alter vrsm dc=vsm
alter vrop dc=vop
alter vrom dc=vom
alter vrocm dc=vocm
alter vrcm dc=vcf
alter vrap dc=vap
alter vrcp dc=vcp
alter vrep dc=vep

* OPEN-LOOP SWEEP
* The servos hold the summing nodes at their clocked values through 1 GOhm and the
* swept source adds to their difference, so the output crosses the whole swing
* within a few mV of input. Closed-servo ramps failed to converge with the offsets
* of mismatch samples.
op
let vout_cm = (v(v2p)+v(v2m))/2
alter esp1 gain=0
alter esm1 gain=0
option reltol=1e-5 vntol=1e-9
dc vdif -15m 15m 100u
let coarse = v(v2p)-v(v2m)
let reach_hi = vecmax(coarse)
let reach_lo = vecmin(coarse)

* whole swing for the model, beyond the fine steps below
set wr_singlescale
set wr_vecnames
let voutd = coarse
let vind = v(xint.sm)-v(xint.sp)
wrdata swing_curve.txt voutd vind

* fine steps only where the coarse sweep has the output within 0.6 V of zero, on the same grid
let first = vecmax(v(dif)*(coarse lt -0.6)-15e-3*(coarse ge -0.6))
let last = vecmin(v(dif)*(coarse gt 0.6)+15e-3*(coarse le 0.6))
dc vdif $&first $&last 5u
let reach_hi = dc1.reach_hi
let reach_lo = dc1.reach_lo
let vind = v(xint.sm)-v(xint.sp)
let voutd = v(v2p)-v(v2m)
let gain = deriv(voutd)/deriv(vind)
let inside = abs(voutd) le 0.5
let gsel = gain*inside+1e9*(1-inside)
let gain_least = vecmin(gsel)
let gain_db = 0
if gain_least > 0
  let gain_db = db(gain_least)
end
if reach_hi < 0.5
  let gain_db = 0
end
if reach_lo > -0.5
  let gain_db = 0
end

* curve for the gain and offset of the model
wrdata dc_curve.txt voutd vind

echo "gain_db = $&gain_db"
echo "vout_cm = $&op1.vout_cm"
echo "vout_cm_clocked = $&tran1.vocm"
echo "reach_hi = $&reach_hi"
echo "reach_lo = $&reach_lo"
.endc
.end
