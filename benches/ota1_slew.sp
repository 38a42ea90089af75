OTA1 slewing in the first integrator, eight steps after reset, each size up and back down
.param period=3.90625u
.param nreset=12
* differential input and DAC code of each step cycle, set by meas.slew
.param step1=0.1
.param code1=0
.param step2=-0.1
.param code2=0
.param step3=0.5
.param code3=1
.param step4=-0.5
.param code4=-1
.param step5=0
.param code5=-1
.param step6=0
.param code6=1
.param step7=-0.5
.param code7=1
.param step8=0.5
.param code8=-1

* Rising clock edges at period/4 + k*period. Reset is released in the phase 1 of cycle nreset. Step j (from 0)
* is transferred in the phase 2 of cycle nreset+j and moves v1 by about (step - code)/2. Its input changes in the
* middle of the phase 2 before, so Cs1 samples it over a whole phase 1, and its code 20 ns after the cycle's rising
* edge, as the quantizer's would.
.param trelease={period/4+nreset*period+period/8}
.param tfirst={nreset*period}
.param tcode={period/4+nreset*period+20n}
.param tstop={period/4+(nreset+8.5)*period}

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

* INPUTS AND DAC CODES, 1 KOHM SOURCES
vinp vinps 0 pwl(0 0.9 {tfirst} 0.9
+ {tfirst+2n} {0.9+step1/2} {tfirst+period} {0.9+step1/2} {tfirst+period+2n} {0.9+step2/2}
+ {tfirst+2*period} {0.9+step2/2} {tfirst+2*period+2n} {0.9+step3/2}
+ {tfirst+3*period} {0.9+step3/2} {tfirst+3*period+2n} {0.9+step4/2}
+ {tfirst+4*period} {0.9+step4/2} {tfirst+4*period+2n} {0.9+step5/2}
+ {tfirst+5*period} {0.9+step5/2} {tfirst+5*period+2n} {0.9+step6/2}
+ {tfirst+6*period} {0.9+step6/2} {tfirst+6*period+2n} {0.9+step7/2}
+ {tfirst+7*period} {0.9+step7/2} {tfirst+7*period+2n} {0.9+step8/2})
vinm vinms 0 pwl(0 0.9 {tfirst} 0.9
+ {tfirst+2n} {0.9-step1/2} {tfirst+period} {0.9-step1/2} {tfirst+period+2n} {0.9-step2/2}
+ {tfirst+2*period} {0.9-step2/2} {tfirst+2*period+2n} {0.9-step3/2}
+ {tfirst+3*period} {0.9-step3/2} {tfirst+3*period+2n} {0.9-step4/2}
+ {tfirst+4*period} {0.9-step4/2} {tfirst+4*period+2n} {0.9-step5/2}
+ {tfirst+5*period} {0.9-step5/2} {tfirst+5*period+2n} {0.9-step6/2}
+ {tfirst+6*period} {0.9-step6/2} {tfirst+6*period+2n} {0.9-step7/2}
+ {tfirst+7*period} {0.9-step7/2} {tfirst+7*period+2n} {0.9-step8/2})
rinp vinps vinp 1k
rinm vinms vinm 1k
vv2p v2ps 0 0.9
vv2m v2ms 0 0.9
rv2p v2ps v2p 1k
rv2m v2ms v2m 1k
vy1p y1ps 0 pwl(0 0 {tcode} 0
+ {tcode+2n} {code1 == 1 ? vdd : 0}
+ {tcode+1*period} {code1 == 1 ? vdd : 0} {tcode+1*period+2n} {code2 == 1 ? vdd : 0}
+ {tcode+2*period} {code2 == 1 ? vdd : 0} {tcode+2*period+2n} {code3 == 1 ? vdd : 0}
+ {tcode+3*period} {code3 == 1 ? vdd : 0} {tcode+3*period+2n} {code4 == 1 ? vdd : 0}
+ {tcode+4*period} {code4 == 1 ? vdd : 0} {tcode+4*period+2n} {code5 == 1 ? vdd : 0}
+ {tcode+5*period} {code5 == 1 ? vdd : 0} {tcode+5*period+2n} {code6 == 1 ? vdd : 0}
+ {tcode+6*period} {code6 == 1 ? vdd : 0} {tcode+6*period+2n} {code7 == 1 ? vdd : 0}
+ {tcode+7*period} {code7 == 1 ? vdd : 0} {tcode+7*period+2n} {code8 == 1 ? vdd : 0})
vy1m y1ms 0 pwl(0 0 {tcode} 0
+ {tcode+2n} {code1 == -1 ? vdd : 0}
+ {tcode+1*period} {code1 == -1 ? vdd : 0} {tcode+1*period+2n} {code2 == -1 ? vdd : 0}
+ {tcode+2*period} {code2 == -1 ? vdd : 0} {tcode+2*period+2n} {code3 == -1 ? vdd : 0}
+ {tcode+3*period} {code3 == -1 ? vdd : 0} {tcode+3*period+2n} {code4 == -1 ? vdd : 0}
+ {tcode+4*period} {code4 == -1 ? vdd : 0} {tcode+4*period+2n} {code5 == -1 ? vdd : 0}
+ {tcode+5*period} {code5 == -1 ? vdd : 0} {tcode+5*period+2n} {code6 == -1 ? vdd : 0}
+ {tcode+6*period} {code6 == -1 ? vdd : 0} {tcode+6*period+2n} {code7 == -1 ? vdd : 0}
+ {tcode+7*period} {code7 == -1 ? vdd : 0} {tcode+7*period+2n} {code8 == -1 ? vdd : 0})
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

* RECORD
* meas.slew reads both plates of Cs1 where p2e opens, v1 and the summing nodes at the end of each phase 1, and
* the slope of the full upward step.
.save v(v1p) v(v1m) v(xint.sp) v(xint.sm) v(xint.bp) v(xint.bm) v(vrefp) v(vrefn) v(p2e)
.tran 5n {tstop} 0 10n

.control
set num_threads=1
run
let vd = v(v1p)-v(v1m)
let vx = v(xint.sm)-v(xint.sp)
let vb = v(xint.bp)-v(xint.bm)
let vr = v(vrefp)-v(vrefn)
set wr_singlescale
set wr_vecnames
wrdata slew.txt vd vx vb vr v(p2e)
.endc
.end
