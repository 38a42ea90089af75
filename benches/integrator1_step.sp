First integrator alone, output step for a differential input at the zero DAC level
.param tclk=3.90625u
.param nreset=12
.param vind=0.2

.include ../cells/integrator1.sp

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp vrefp_src 0 1.4
vrefn vrefn_src 0 0.4
vvcm vcm_src 0 0.9
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rvcm vcm_src vcm 50
* 1 uA out of the OTA's reference diode, as the bias block sinks it
iib ib 0 1u

* INPUTS, 1 KOHM SOURCES
vinp vinp_src 0 {0.9+vind/2}
vinm vinm_src 0 {0.9-vind/2}
rinp vinp_src vinp 1k
rinm vinm_src vinm 1k
vv2p v2p_src 0 0.9
vv2m v2m_src 0 0.9
vy1p y1p_src 0 0
vy1m y1m_src 0 0
rv2p v2p_src v2p 1k
rv2m v2m_src v2m 1k
ry1p y1p_src y1p 1k
ry1m y1m_src y1m 1k

* CLOCKS
* Non-overlapping phases with gaps of 0.1 tclk, 2 ns edges through 1 kOhm. The early phases open 20 ns ahead of
* the main ones.
vp1 p1_src 0 pulse(0 {vdd} {0.05*tclk} 2n 2n {0.4*tclk} {tclk})
vp1b p1b_src 0 pulse({vdd} 0 {0.05*tclk} 2n 2n {0.4*tclk} {tclk})
vp1e p1e_src 0 pulse(0 {vdd} {0.05*tclk} 2n 2n {0.4*tclk-20n} {tclk})
vp1eb p1eb_src 0 pulse({vdd} 0 {0.05*tclk} 2n 2n {0.4*tclk-20n} {tclk})
vp2 p2_src 0 pulse(0 {vdd} {0.55*tclk} 2n 2n {0.4*tclk} {tclk})
vp2b p2b_src 0 pulse({vdd} 0 {0.55*tclk} 2n 2n {0.4*tclk} {tclk})
vp2e p2e_src 0 pulse(0 {vdd} {0.55*tclk} 2n 2n {0.4*tclk-20n} {tclk})
vp2eb p2eb_src 0 pulse({vdd} 0 {0.55*tclk} 2n 2n {0.4*tclk-20n} {tclk})
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp1e p1e_src p1e 1k
rp1eb p1eb_src p1eb 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k
rp2e p2e_src p2e 1k
rp2eb p2eb_src p2eb 1k
* reset long enough for the common-mode loop to settle
vrst rst_src 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rst_src rst 1k

xint vinp vinm v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib rst vdd 0 integrator1

* LOADS
cloadp v1p 0 80f
cloadm v1m 0 80f

* MEASURES
* Each step is read at the end of the phase 1 that follows it, where the output holds and has settled.
.tran 5n {(nreset+2.5)*tclk}
.csparam t0={(nreset+0.45)*tclk}
.csparam t1={(nreset+1.45)*tclk}
.csparam t2={(nreset+2.45)*tclk}

.control
set num_threads=1
run
let vd = v(v1p)-v(v1m)
let vc = (v(v1p)+v(v1m))/2
let vi = v(vinp)-v(vinm)
meas tran d0 find vd at=$&t0
meas tran d1 find vd at=$&t1
meas tran d2 find vd at=$&t2
meas tran vin find vi at=$&t1
meas tran vout_cm find vc at=$&t2
let first_gain = abs(d1-d0)/vin
let step_gain = abs(d2-d1)/vin
echo "first_gain = $&first_gain"
echo "step_gain = $&step_gain"
.endc
.end
