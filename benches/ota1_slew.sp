OTA1 slewing in the first integrator, one full-scale output step after reset
.param period=3.90625u
.param nreset=12
.param vind=1.0

* Rising clock edges at period/4 + k*period. Reset is released in the phase 1 of cycle nreset, the input steps
* in that phase, and the phase 2 that follows moves v1 by vind/2.
.param trelease={period/4+nreset*period+period/8}
.param tstep={period/4+nreset*period+period/4}
.param tstop={period/4+(nreset+1.5)*period}

.include ../cells/integrator1.sp

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp refps 0 1.4
vrefn refns 0 0.4
rrefp refps vrefp 50
rrefn refns vrefn 50
xvcm vrefp vrefn vcm 0 vcm
xb ib1 ib2 vdd 0 bias
* stand-in for the OTA2 diode on the second bias output
xpd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLOCK, 2 NS EDGES THROUGH 1 KOHM
vclk clks 0 pwl(0 0 {period/4-1n} 0 {period/4+1n} {vdd} {3*period/4-1n} {vdd} {3*period/4+1n} 0 {period} 0) r=0
rclk clks clk 1k
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* RESET
vrst rsts 0 pwl(0 {vdd} {trelease} {vdd} {trelease+2n} 0)
rrst rsts rst 1k

* INPUTS, 1 KOHM SOURCES, DAC AT LEVEL 0
vinp vinps 0 pwl(0 0.9 {tstep} 0.9 {tstep+2n} {0.9+vind/2})
vinm vinms 0 pwl(0 0.9 {tstep} 0.9 {tstep+2n} {0.9-vind/2})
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

.save v(v1p) v(v1m)
.tran 5n {tstop} 0 5n
.csparam tread={tstop-10n}

.control
set num_threads=1
run
let vd = v(v1p)-v(v1m)
meas tran step_v find vd at=$&tread
set wr_singlescale
set wr_vecnames
wrdata slew.txt vd
echo "step_v = $&step_v"
.endc
.end
