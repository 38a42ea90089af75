First integrator after reset, 64 cycles of a fixed DAC pattern, v1 against the model
.param period=3.90625u
.param nreset=12
.param vind=0.1
.param v2d=0.2

* Cycle k starts at the rising clock edge period/4 + k*period. Reset holds cycles 0 to nreset-1, cycle nreset
* is the run-in at level 0, and pattern cycle j is cycle nreset+1+j. Its code changes 20 ns after that cycle's
* rising edge, is applied in its phase 2, and v1 is read 10 ns before the next rising edge. So the record's line
* 2j+2 is v1 after pattern code j, the model's value j, and line 0 is the start value after the run-in.
.param trelease={period/4+nreset*period+period/8}
.param tc={period/4+(nreset+1)*period+20n}
.param tread={period/4+(nreset+1)*period-10n}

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
* Released in the middle of phase 1, while OTA1 holds and no charge is moving.
vrst rsts 0 pwl(0 {vdd} {trelease} {vdd} {trelease+2n} 0)
rrst rsts rst 1k

* INPUTS, 1 KOHM SOURCES
vinp vinps 0 {0.9+vind/2}
vinm vinms 0 {0.9-vind/2}
rinp vinps vinp 1k
rinm vinms vinm 1k
vv2p v2ps 0 {0.9+v2d/2}
vv2m v2ms 0 {0.9-v2d/2}
rv2p v2ps v2p 1k
rv2m v2ms v2m 1k

* DAC PATTERN
* vy1p and vy1m come from meas.agreement, which writes the codes of a pattern file as two PWL sources that change
* at tc + j*period for pattern cycle j.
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
* The output grid starts at the first read and steps half a period, so linearize gives the reads directly.
.save v(v1p) v(v1m) v(y1p) v(y1m)
.tran {period/2} {tread+64*period+1n} {tread} 20n
.csparam half={vdd/2}

.control
set num_threads=1
run
linearize v(v1p) v(v1m) v(y1p) v(y1m)
let v1 = v(v1p)-v(v1m)
let code = (v(y1p) gt half) - (v(y1m) gt half)
let cm = mean((v(v1p)+v(v1m))/2)
set wr_singlescale
set wr_vecnames
wrdata v1_record.txt v1 code
echo "vout_cm = $&cm"
.endc
.end
