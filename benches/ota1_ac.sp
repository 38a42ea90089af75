OTA1 loop gains in the first integrator, phase held after clocked settling
.param phase=2
.param tclk=3.90625u
* Ten cycles set the charges of the clocked nodes as forty do: gain, offset and output common mode of ota1_dc read
* within 0.005 dB and 0.1 mV of forty at tt and ss_cold (design notes, Ten clocked cycles in the OTA benches).
.param ncyc=10
.param hold1={phase==1 ? 1 : 0}
.param tstop={ncyc*tclk+10u}
.csparam tstop={tstop}
.param kservo=0.5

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

* INTEGRATOR
xint vinp vinm v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib1 0 vdd 0 integrator1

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

* LOOP INJECTIONS
* A current pair across the gate resistor of the OTA acts as a series
* voltage source of I*R, so each loop gets the two tests of Tian's method.
idva xint.sm xint.xota.gatep dc 0 ac 0
idvm xint.xota.gatem xint.sp dc 0 ac 0
idip 0 xint.sm dc 0 ac 0
idim xint.sp 0 dc 0 ac 0
icv xint.xota.cmfb xint.xota.cmfbg dc 0 ac 0
ici 0 xint.xota.cmfb dc 0 ac 0
xrrep rrep 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.1
vrrep rrep 0 dc 0.1

.control
set num_threads=1
* A 50 ns step limit reaches the same held state as the 10 ns default with little more than half the points.
let tread = tstop-50n
tran 10n $&tstop 0 50n
meas tran vsp find v(xint.sm) at=$&tread
meas tran vsm find v(xint.sp) at=$&tread
meas tran vop find v(v1p) at=$&tread
meas tran vom find v(v1m) at=$&tread
meas tran vcf find v(xint.xota.cmfb) at=$&tread
meas tran vbp find v(xint.bp) at=$&tread
meas tran vhp find v(xint.hp) at=$&tread
alter vrsp dc=vsp
alter vrsm dc=vsm
alter vrop dc=vop
alter vrom dc=vom
let vocm = (vop+vom)/2
alter vrocm dc=vocm
alter vrcm dc=vcf
alter vrbp dc=vbp
alter vrhp dc=vhp

op
let vout_cm = (v(v1p)+v(v1m))/2
let rgate = 0.1/(-i(vrrep))

* differential loop, voltage test then current test
alter idva acmag=1
alter idvm acmag=1
ac dec 20 1k 1g
alter idva acmag=0
alter idvm acmag=0
alter idip acmag=1
alter idim acmag=1
ac dec 20 1k 1g
alter idip acmag=0
alter idim acmag=0

* common-mode loop, the same two tests at the storage node
alter icv acmag=1
ac dec 20 1k 1g
alter icv acmag=0
alter ici acmag=1
ac dec 20 1k 1g
alter ici acmag=0

* RETURN RATIOS
setplot ac4
let rgate = op1.rgate
let vad1 = ac1.v(xint.sm)-ac1.v(xint.sp)
let tv = -vad1/(vad1+2*rgate)
let vad2 = ac2.v(xint.sm)-ac2.v(xint.sp)
let vgd2 = ac2.v(xint.xota.gatep)-ac2.v(xint.xota.gatem)
let ibd = (vad2-vgd2)/rgate
let ti = (2-ibd)/ibd
let tdiff = (tv*ti-1)/(tv+ti+2)
let tvc = -ac3.v(xint.xota.cmfb)/(ac3.v(xint.xota.cmfb)+rgate)
let ibc = (ac4.v(xint.xota.cmfb)-ac4.v(xint.xota.cmfbg))/rgate
let tic = (1-ibc)/ibc
let tcm = (tvc*tic-1)/(tvc+tic+2)
let magd = db(tdiff)
let phd = 180/pi*cph(tdiff)
let magc = db(tcm)
let phc = 180/pi*cph(tcm)
let fcd = -1
let fcc = -1
let phd_x = -999
let phc_x = -999
meas ac fcd when magd=0 fall=1
meas ac fcc when magc=0 fall=1
meas ac phd_x find phd when magd=0 fall=1
meas ac phc_x find phc when magc=0 fall=1
let pm_diff_deg = 180+phd_x
let pm_diff_deg = pm_diff_deg-360*floor((pm_diff_deg+180)/360)
let pm_cm_deg = 180+phc_x
let pm_cm_deg = pm_cm_deg-360*floor((pm_cm_deg+180)/360)
if fcd < 0
  let pm_diff_deg = -999
end
if fcc < 0
  let pm_cm_deg = -999
end

echo "vout_cm = $&op1.vout_cm"
echo "vout_cm_clocked = $&tran1.vocm"
echo "fc_diff_hz = $&fcd"
echo "pm_diff_deg = $&pm_diff_deg"
echo "fc_cm_hz = $&fcc"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
