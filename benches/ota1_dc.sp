OTA1 DC gain in the first integrator, phase 2 held after clocked settling
.param tclk=3.90625u
* Ten cycles set the charges of the clocked nodes as forty do: gain, offset and output common mode of ota1_dc read
* within 0.005 dB and 0.1 mV of forty at tt and ss_cold (design notes, Ten clocked cycles in the OTA benches).
.param ncyc=10
.param hold1=0
.param tstop={ncyc*tclk+10u}
.csparam tstop={tstop}
.param kservo=0.5
.param swing=0
.csparam swing={swing}

.include ../cells/integrator1.sp

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp refps 0 1.4
vrefn refns 0 0.4
rrefp refps vrefp 1k
rrefn refns vrefn 1k
xvcm vrefp vrefn vcm 0 vcm
xb ib1 ib2 vdd 0 bias
* stand-in for the OTA2 diode on the second bias output
xpd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK
* The clock runs ncyc cycles and then stops in the held phase. Its dc value
* is the held level, which the operating point of the ac analysis takes.
vclka clks1 0 dc {hold1*vdd} pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk} {ncyc})
vclkh clks clks1 dc 0 pwl(0 0 {ncyc*tclk} 0 {ncyc*tclk+2n} {hold1*vdd})
rclk clks clk 1k
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* INPUTS
vinp vinps 0 0.9
vinm vinms 0 0.9
rinp vinps vinp 1k
rinm vinms vinm 1k
vv2p v2ps 0 0.9
vv2m v2ms 0 0.9
rv2p v2ps v2p 1k
rv2m v2ms v2m 1k
vy1p y1ps 0 0
vy1m y1ms 0 0
ry1p y1ps y1p 1k
ry1m y1ms y1m 1k

* RESET
* OTA1 would integrate its own offset over the clocked cycles and shift the ramp below, so rst holds Ci1 shorted
* until the phase 1 of the last clocked cycle. Its dc level is low, which the held-state analyses take.
vrst rsts 0 dc 0 pwl(0 {vdd} {(ncyc-0.75)*tclk} {vdd} {(ncyc-0.75)*tclk+2n} 0)
rrst rsts rst 1k

* INTEGRATOR
xint vinp vinm v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib1 rst vdd 0 integrator1

* LOADS
* 80 fF of wiring and comparators, and 0.47 pF of the stage-2 sampling in phase 1
cloadp v1p 0 80f
cloadm v1m 0 80f
xcqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcqm qm 0 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xsqp qp v1p p1 p1b vdd 0 tgate
xsqm qm v1m p1 p1b vdd 0 tgate
xsqz qp qm p2 p2b vdd 0 tgate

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
esp1 hsp xsp v1m rom {kservo}
esp2 xsp rsp dif 0 0.5
esm1 hsm xsm v1p rop {kservo}
esm2 xsm rsm dif 0 -0.5
rhsp hsp xint.sm 1e9
rhsm hsm xint.sp 1e9
vrcm rcm 0 dc 0.7
vrocm rocm 0 dc 0.9
ecm hcm rcm poly(2) v1p rocm v1m rocm 0 0.5 0.5
rhcm hcm xint.xota.cmfb 1e9
vrbp rbp 0 dc 0.9
vrhp rhp 0 dc 0.9
rhbp rbp xint.bp 1e9
rhhp rhp xint.hp 1e9

.control
set num_threads=1
* The default step limit of 10 ns took twice the points for the same settled state.
let tread = tstop-50n
tran 10n $&tstop 0 50n
meas tran vsp find v(xint.sm) at=$&tread
meas tran vsm find v(xint.sp) at=$&tread
meas tran vop find v(v1p) at=$&tread
meas tran vom find v(v1m) at=$&tread
meas tran vcf find v(xint.xota.cmfb) at=$&tread
meas tran vbp find v(xint.bp) at=$&tread
meas tran vhp find v(xint.hp) at=$&tread
let vocm = (vop+vom)/2
alter vrsp dc=vsp
alter vrsm dc=vsm
alter vrop dc=vop
alter vrom dc=vom
alter vrocm dc=vocm
alter vrcm dc=vcf
alter vrbp dc=vbp
alter vrhp dc=vhp

* QUASI-STATIC RAMP
* The summing-node servos are closed hard, so the swept source sets the
* output difference and the OTA input follows. The output is ramped from
* -0.85 V to +0.85 V slowly enough to be taken as dc.
op
let vout_cm = (v(v1p)+v(v1m))/2
alter esp1 gain=1
alter esm1 gain=1
option reltol=1e-5 vntol=1e-9
dc vdif -0.85 0.85 0.02
let vind = v(xint.sm)-v(xint.sp)
let voutd = v(v1p)-v(v1m)
let gain = deriv(voutd)/deriv(vind)
let inside = abs(voutd) le 0.8
let gsel = gain*inside+1e9*(1-inside)
let gain_db = db(vecmin(gsel))
let reach_hi = vecmax(voutd)
let reach_lo = vecmin(voutd)
if reach_hi < 0.8
  let gain_db = 0
end
if reach_lo > -0.8
  let gain_db = 0
end

* INPUT OFFSET
* The input at zero output, as the model reads it from the curve. A measure that finds nothing keeps the start
* value of 1 V, which no offset can take, so the run ends with an error.
let offset_v = 1
meas dc offset_v find vind when voutd=0 > /dev/null
if abs(offset_v) ge 0.1
  echo "Error: the ramp crosses no zero output, so OTA1's offset is unknown"
  quit 1
end
let offset_mv = offset_v*1e3

* curve for the gain and offset of the model
set wr_singlescale
set wr_vecnames
wrdata dc_curve.txt voutd vind

echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "vout_cm = $&op1.vout_cm"
echo "vout_cm_clocked = $&tran1.vocm"
echo "reach_hi = $&reach_hi"
echo "reach_lo = $&reach_lo"

* OUTPUT SWING
* With swing=1, two ramps on from the ends of the gain ramp towards the rails, for the swing of the model. The gain
* ramp stays as it was, so its figure does not depend on them. A point of these sweeps costs about 0.3 s under
* signoff's settings, so the ramps take steps of 20 mV and stop at 1.5 V, past where the gain falls.
if swing > 0
  dc vdif 0.86 1.5 0.02
  let vind = v(xint.sm)-v(xint.sp)
  let voutd = v(v1p)-v(v1m)
  wrdata swing_up.txt voutd vind
  dc vdif -0.86 -1.5 -0.02
  let vind = v(xint.sm)-v(xint.sp)
  let voutd = v(v1p)-v(v1m)
  wrdata swing_down.txt voutd vind
end
.endc
.end
