bias start-up from a dead supply

* SUPPLY RAMP
vsup vramp 0 pwl(0 0 10u {vdd})
rsup vramp vdd 10

* DUT
xbias ib1 ib2 vdd 0 bias

* OTA INPUT DIODES
vmeas nload1 ib1 0
xload1 nload1 nload1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 20n 200u 0 100n uic

.control
set num_threads=1
run

* SETTLING
* start_us is the last time the current was outside 5% of its final value. A reference that never started
* gets the whole run, so it fails its row instead of printing nothing.
let iref = i(vmeas)
let final = iref[length(iref) - 1]
let tstop = time[length(time) - 1]
let outside = abs(iref - final) gt 0.05 * abs(final)
let tlast = vecmax(outside * time)
if final < 50n
  let tlast = tstop
end
let start_us = tlast * 1e6
let iref_ua = final * 1e6
let idd_ua = -i(vsup)[length(time) - 1] * 1e6
echo "start_us = $&start_us"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
