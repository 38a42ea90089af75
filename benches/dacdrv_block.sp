three-level DAC decoder and switches, each code including both inputs high

.param period=3.90625u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
vcm vcm_src 0 0.9

* PHASE, 2 NS EDGES THROUGH 1 KOHM
* ph is high in the second half of each period, and the code changes in the first half.
vph ph_src 0 pwl(0 0 {period/2-1n} 0 {period/2+1n} {vdd} {period-1n} {vdd} {period} 0) r=0
rph ph_src ph 1k
vphb phb_src 0 pwl(0 {vdd} {period/2-1n} {vdd} {period/2+1n} 0 {period-1n} 0 {period} {vdd}) r=0
rphb phb_src phb 1k

* CODES +1, 0, -1, BOTH HIGH, ONE PERIOD EACH
vyp yp_src 0 pwl(0 {vdd} {period+period/4} {vdd} {period+period/4+2n} 0 {3*period+period/4} 0 {3*period+period/4+2n} {vdd})
vym ym_src 0 pwl(0 0 {2*period+period/4} 0 {2*period+period/4+2n} {vdd})
ryp yp_src yp 1k
rym ym_src ym 1k

xdac ph phb yp ym dp dpb dm dmb dz dzb vdd 0 dacdrv

* DAC SWITCHES AND SAMPLING CAPACITORS OF THE FIRST STAGE
xd1p bp dpb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1m bm dp vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p bp dm vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2m bm dmb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 bp bm dz dzb vdd 0 tgate
cbp bp vcm_src 0.72p
cbm bm vcm_src 0.72p

.tran 1n {4*period}

.control
set num_threads=1
run

* LEVELS AT THE END OF EACH PHASE
* the period is 3.90625 us
let plus = v(bp)-v(bm)
meas tran level_plus_v find plus at=3.89625u
meas tran level_zero_v find plus at=7.8025u
meas tran level_minus_v find plus at=11.70875u
meas tran level_both_v find plus at=15.615u

* REFERENCE CURRENT WITH BOTH INPUTS HIGH
* Any path from vrefp to vrefn through the switches shows as current out of vrefp while the phase is on.
let iref = -i(vrp)*1e6
meas tran ref_current_ua max iref from=13.691875u to=15.62u
.endc
.end
