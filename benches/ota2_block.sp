OTA2 block bench: clocked integrator, held phase, loop gains and DC gain
.param phase=2
.param tclk=3.90625u
.param ncyc=40
.param hold1={phase==1 ? 1 : 0}
.param hold2={phase==2 ? 1 : 0}
.param thold1={ncyc*tclk+20n}
.param thold2={(ncyc-1)*tclk+tclk/2+20n}
.param tstop={ncyc*tclk+10u}
.param kservo=0.5

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp refps 0 1.4
vrefn refns 0 0.4
rrefp refps vrefp 1k
rrefn refns vrefn 1k
xvcm vrefp vrefn vcm 0 vcm
iib ib 0 dc 1u
vphase phase 0 dc {phase}

* CLOCKS
* Each phase is a counted pulse train plus a step that holds it, and the dc
* values give the held state to the operating point of the ac analysis.
vp1a p1s1 0 dc {hold1*vdd} pulse(0 {vdd} 20n 2n 2n {tclk/2-40n} {tclk} {ncyc})
vp1h p1s p1s1 dc 0 pwl(0 0 {thold1} 0 {thold1+2n} {hold1*vdd})
vp1ba p1bs1 0 dc {(1-hold1)*vdd} pulse({vdd} 0 20n 2n 2n {tclk/2-40n} {tclk} {ncyc})
vp1bh p1bs p1bs1 dc 0 pwl(0 0 {thold1} 0 {thold1+2n} {-hold1*vdd})
vp2a p2s1 0 dc {hold2*vdd} pulse(0 {vdd} {tclk/2+20n} 2n 2n {tclk/2-40n} {tclk} {ncyc-hold2})
vp2h p2s p2s1 dc 0 pwl(0 0 {thold2} 0 {thold2+2n} {hold2*vdd})
vp2ba p2bs1 0 dc {(1-hold2)*vdd} pulse({vdd} 0 {tclk/2+20n} 2n 2n {tclk/2-40n} {tclk} {ncyc-hold2})
vp2bh p2bs p2bs1 dc 0 pwl(0 0 {thold2} 0 {thold2+2n} {-hold2*vdd})
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
cp1 p1 0 20f
cp1b p1b 0 20f
cp2 p2 0 20f
cp2b p2b 0 20f

* OTA
xota sump summ outp outm vcm p1 p1b p2 p2b ib vdd 0 ota2

* INTEGRATOR NETWORK
* 0.15 pF feedback and 0.52 pF of input capacitors switched onto the summing
* node in phase 2
xcip sump outm sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcim summ outp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcsp stopp sbotp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsm stopm sbotm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xs1 sbotp vcm p1 p1b vdd 0 tgate
xs2 sbotm vcm p1 p1b vdd 0 tgate
xs3 stopp vcm p1 p1b vdd 0 tgate
xs4 stopm vcm p1 p1b vdd 0 tgate
xs5 sbotp vcm p2 p2b vdd 0 tgate
xs6 sbotm vcm p2 p2b vdd 0 tgate
xs7 stopp sump p2 p2b vdd 0 tgate
xs8 stopm summ p2 p2b vdd 0 tgate

* LOADS
* 0.1 pF of the h branch and the quantizer network
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclm outm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cw1 sump 0 3f
cw2 summ 0 3f

* HELD-STATE SERVOS
* Floating nodes of the held phase reach their clocked voltages through
* 1 GOhm, from sources that track the outputs so the dc solution is stable.
* 1e15 Ohm would lose to the 1e12 Ohm of gmin across the switch junctions.
vrsp rsp 0 dc 0.9
vrsm rsm 0 dc 0.9
vrop rop 0 dc 0.9
vrom rom 0 dc 0.9
vdif dif 0 dc 0
esp1 hsp xsp outm rom {kservo}
esp2 xsp rsp dif 0 0.5
esm1 hsm xsm outp rop {kservo}
esm2 xsm rsm dif 0 -0.5
rhsp hsp sump 1e9
rhsm hsm summ 1e9
vrcm rcm 0 dc 0.6
vrocm rocm 0 dc 0.9
ecm hcm rcm poly(2) outp rocm outm rocm 0 0.5 0.5
rhcm hcm xota.cmfb 1e9

* LOOP INJECTIONS
* A current pair across the 2 kOhm gate resistor is a series voltage source
* of I*R, so each loop is measured by the two tests of Tian's method.
idva sump xota.gatep dc 0 ac 0
idvm xota.gatem summ dc 0 ac 0
idip 0 sump dc 0 ac 0
idim summ 0 dc 0 ac 0
icv xota.cmfb xota.cmfbg dc 0 ac 0
ici 0 xota.cmfb dc 0 ac 0
xrrep rrep 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.1
vrrep rrep 0 dc 0.1

.control
set num_threads=1
tran 10n 166.25u
let tc = 3.90625u
meas tran idd_avg avg i(vsup) from=120u to=156u
let idd_ua = -idd_avg*1e6
meas tran vsp find v(sump) at=166.2u
meas tran vsm find v(summ) at=166.2u
meas tran vop find v(outp) at=166.2u
meas tran vom find v(outm) at=166.2u
meas tran vcf find v(xota.cmfb) at=166.2u
let out_cm_clocked = (vop+vom)/2
alter vrsp dc=vsp
alter vrsm dc=vsm
alter vrop dc=vop
alter vrom dc=vom
alter vrocm dc=out_cm_clocked
alter vrcm dc=vcf

op
let out_cm = (v(outp)+v(outm))/2
let out_diff_op = v(outp)-v(outm)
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

* common-mode loop, the same two tests at the control node
alter icv acmag=1
ac dec 20 1k 1g
alter icv acmag=0
alter ici acmag=1
ac dec 20 1k 1g
alter ici acmag=0

setplot ac4
let rgate = op1.rgate
let vad1 = ac1.v(sump)-ac1.v(summ)
let vsd = 2*rgate
let tv = -vad1/(vad1+vsd)
let vad2 = ac2.v(sump)-ac2.v(summ)
let vgd2 = ac2.v(xota.gatep)-ac2.v(xota.gatem)
let ibd = (vad2-vgd2)/rgate
let ti = (2-ibd)/ibd
let tdiff = (tv*ti-1)/(tv+ti+2)
let tvc = -ac3.v(xota.cmfb)/(ac3.v(xota.cmfb)+rgate)
let ibc = (ac4.v(xota.cmfb)-ac4.v(xota.cmfbg))/rgate
let tic = (1-ibc)/ibc
let tcm = (tvc*tic-1)/(tvc+tic+2)
let magd = db(tdiff)
let phd = 180/pi*cph(tdiff)
let magc = db(tcm)
let phc = 180/pi*cph(tcm)
let fcd = -1
let fcc = -1
meas ac fcd when magd=0 fall=1
meas ac fcc when magc=0 fall=1
meas ac phd_x find phd when magd=0 fall=1
meas ac phc_x find phc when magc=0 fall=1
let dc_gain_diff = magd[0]
let dc_gain_cm = magc[0]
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

* open-loop DC gain about the held state
alter esp1 gain=0
alter esm1 gain=0
dc vdif -1m 1m 2u
let vind = v(sump)-v(summ)
let voutd = v(outp)-v(outm)
let gain = abs(deriv(voutd)/deriv(vind))
let inside = abs(voutd) le 0.8
let gsel = gain*inside+1e9*(1-inside)
let gain_db = db(vecmin(gsel))
if vecmax(voutd) < 0.8
  let gain_db = 0
end
if vecmin(voutd) > -0.8
  let gain_db = 0
end

echo "idd_ua = $&tran1.idd_ua"
echo "out_cm = $&op1.out_cm"
echo "out_cm_clocked = $&tran1.out_cm_clocked"
echo "out_diff_op = $&op1.out_diff_op"
echo "cmfb_v = $&tran1.vcf"
echo "rgate = $&op1.rgate"
echo "gain_db = $&gain_db"
echo "loop_dc_db = $&ac4.dc_gain_diff"
echo "fc_diff_hz = $&ac4.fcd"
echo "pm_diff_deg = $&ac4.pm_diff_deg"
echo "fc_cm_hz = $&ac4.fcc"
echo "pm_cm_deg = $&ac4.pm_cm_deg"
.endc
.end
