OTA1 in-band noise in the first integrator, phase 2 held after clocked settling
.param tclk=3.90625u
* Ten cycles settle the common-mode loop. Forty give the same ota_uvrms within 0.01 % and vout_cm within 0.3 mV.
.param ncyc=10
.param hold1=0
.param kservo=0.5
.csparam tstop={ncyc*tclk+10u}
.csparam tread={ncyc*tclk+9.95u}

.include ../cells/integrator1.sp

* SUPPLY, REFERENCES AND BIAS
* Every resistor of the bench is noiseless (noisy=0), so .noise sees the circuit's own devices only.
vsup vdd 0 {vdd}
vrefp refps 0 dc 1.4 ac 0.5
vrefn refns 0 dc 0.4 ac -0.5
rrefp refps vrefp 1k noisy=0
rrefn refns vrefn 1k noisy=0
xvcm vrefp vrefn vcm 0 vcm
xb ib1 ib2 vdd 0 bias
* stand-in for the OTA2 diode on the second bias output
xpd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK
* The clock runs ncyc cycles and then stops in the held phase. Its dc value
* is the held level, which the operating point of the ac analysis takes.
vclka clks1 0 dc {hold1*vdd} pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk} {ncyc})
vclkh clks clks1 dc 0 pwl(0 0 {ncyc*tclk} 0 {ncyc*tclk+2n} {hold1*vdd})
rclk clks clk 1k noisy=0
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* INPUTS
* The input is taken from the reference nets, so it equals the +1 DAC level and no cycle moves charge. Sources of
* their own would miss that level by the divider's drop across rrefp and rrefn, which ramps v1 every cycle and makes
* the held state depend on the number of cycles.
rinp vrefp vinp 1k noisy=0
rinm vrefn vinm 1k noisy=0
vv2p v2ps 0 0.9
vv2m v2ms 0 0.9
rv2p v2ps v2p 1k noisy=0
rv2m v2ms v2m 1k noisy=0
vy1p y1ps 0 {vdd}
vy1m y1ms 0 0
ry1p y1ps y1p 1k noisy=0
ry1m y1ms y1m 1k noisy=0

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
rhsp hsp xint.sm 1e9 noisy=0
rhsm hsm xint.sp 1e9 noisy=0
vrcm rcm 0 dc 0.7
vrocm rocm 0 dc 0.9
ecm hcm rcm poly(2) v1p rocm v1m rocm 0 0.5 0.5
rhcm hcm xint.xota.cmfb 1e9 noisy=0
vrbp rbp 0 dc 0.9
vrhp rhp 0 dc 0.9
rhbp rbp xint.bp 1e9 noisy=0
rhhp rhp xint.hp 1e9 noisy=0

* NOISE-GAIN INJECTION
* A current pair across the gate resistor of the OTA acts as a series
* voltage source of I*R at the OTA input. The replica sits across vrrep,
* so its noise reaches no node.
idva xint.sm xint.xota.gatep dc 0 ac 0
idvm xint.xota.gatem xint.sp dc 0 ac 0
xrrep rrep 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.1
vrrep rrep 0 dc 0.1

* KIT CAPACITOR UNIT AT THE CORNER
xunit 0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* temperature of the corner, for kT
btemp tempc 0 v=temper
rtemp tempc 0 1meg noisy=0

.control
set num_threads=1
* The default step limit of 10 ns took twice the points for the same settled state.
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

op
let vout_cm = (v(v1p)+v(v1m))/2
let tkelvin = v(tempc)+273.15
let rgate = 0.1/(-i(vrrep))

* CLOSED-LOOP GAINS
* Signal gain from the DAC level through Cs1, then the noise gain from a
* differential source in series with the OTA input.
ac lin 8 1k 8k
let gain_cl = mean(abs(v(v1p)-v(v1m)))
alter vrefp acmag=0
alter vrefn acmag=0
alter idva acmag=1
alter idvm acmag=1
ac lin 8 1k 8k
let rgate = op1.rgate
let gain_noise = mean(abs(v(v1p)-v(v1m)))/(2*rgate)

* CS1 OF EACH SIDE
* The summing nodes move and the bottom plates hold at the references, so the charge into each reference pin over
* the voltage across the plates is Cs1. On the extracted integrator1 that includes every coupling between the plates'
* nets, 4 to 6 % over 78 kit units at tt.
let cs1p = 0
let cs1m = 0
let cs1p = mean(imag(i(vrefp)/(v(xint.tp)-v(xint.bp)))/(2*pi*frequency))
let cs1m = mean(imag(i(vrefn)/(v(xint.tm)-v(xint.bm)))/(2*pi*frequency))
alter idva acmag=0
alter idvm acmag=0

* OTA AND HELD-NETWORK NOISE
* The OTA noise is referred to its own input through the noise gain. In the
* switched integrator a slow error at the summing node reaches the input 1:1
* through Cs1, so that is the input-referred figure. Referring the output
* through the signal gain instead treats the held phase as continuous time
* and is printed beside it for comparison.
* each device's output noise into noise_breakdown.txt
noise v(v1p,v1m) vrefp dec 20 1 8k 1
print all > noise_breakdown.txt
let onoise_v = onoise_total
let ota_uvrms = 1e6*onoise_v/ac2.gain_noise
let ota_ct_uvrms = 1e6*onoise_v/ac1.gain_cl

* KT/C OF CS1 AND CH
* Ch is one kit unit at the corner, without the couplings of the h branch.
let kt = 1.380649e-23*op1.tkelvin
let unit_cap = 0
let unit_cap = @c.xunit.c1[capacitance]
if unit_cap le 0
  echo "Error: no capacitance was read for the kit unit"
  quit 1
end
* a reading outside 70 to 90 units is not Cs1
let cs1p_units = ac2.cs1p/unit_cap
let cs1m_units = ac2.cs1m/unit_cap
if cs1p_units lt 70 or cs1p_units gt 90 or cs1m_units lt 70 or cs1m_units gt 90
  echo "Error: Cs1 reads $&cs1p_units and $&cs1m_units kit units"
  quit 1
end
let cs1 = (ac2.cs1p+ac2.cs1m)/2
let ch = unit_cap
let ktc_v2 = 4*kt/cs1/16+4*kt*ch/(cs1*cs1)/16
let ktc_uvrms = 1e6*sqrt(ktc_v2)
let inband_uvrms = sqrt(ota_uvrms*ota_uvrms+ktc_uvrms*ktc_uvrms)
if onoise_v le 0
  let inband_uvrms = 1e6
end
let cs1p_ff = 1e15*ac2.cs1p
let cs1m_ff = 1e15*ac2.cs1m
let ch_ff = 1e15*ch

echo "inband_uvrms = $&inband_uvrms"
echo "ota_uvrms = $&ota_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "ota_ct_uvrms = $&ota_ct_uvrms"
echo "gain_cl = $&ac1.gain_cl"
echo "gain_noise = $&ac2.gain_noise"
echo "vout_cm = $&op1.vout_cm"
echo "cs1p_ff = $&cs1p_ff"
echo "cs1m_ff = $&cs1m_ff"
echo "ch_ff = $&ch_ff"
.endc
.end
