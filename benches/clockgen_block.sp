clock generator with switch loads

.param period=3.90625u

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 1k

* DUT
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* SWITCH LOADS
cl1 p1 0 150f
cl2 p1b 0 150f
cl3 p2 0 150f
cl4 p2b 0 150f
cl5 p1e 0 150f
cl6 p1eb 0 150f
cl7 p2e 0 150f
cl8 p2eb 0 150f

.tran 0.2n 16.2u 0 0.5n

.control
set num_threads=1
run

let supply = v(vdd)[0]
let mid = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let t1 = 0.5u + 3.90625u
let t12 = 0.5u + 1.25 * 3.90625u
let t21 = 0.5u + 1.75 * 3.90625u
let t4 = 0.5u + 4 * 3.90625u

* PHASE 1 TO PHASE 2
meas tran p1_fall when v(p1)=$&mid fall=1 td=$&t12 > /dev/null
meas tran p1e_fall when v(p1e)=$&mid fall=1 td=$&t12 > /dev/null
meas tran p2_rise when v(p2)=$&mid rise=1 td=$&t12 > /dev/null
meas tran p2e_rise when v(p2e)=$&mid rise=1 td=$&t12 > /dev/null

* PHASE 2 TO PHASE 1
meas tran p2_fall when v(p2)=$&mid fall=1 td=$&t21 > /dev/null
meas tran p2e_fall when v(p2e)=$&mid fall=1 td=$&t21 > /dev/null
meas tran p1_rise when v(p1)=$&mid rise=1 td=$&t21 > /dev/null
meas tran p1e_rise when v(p1e)=$&mid rise=1 td=$&t21 > /dev/null

* GAPS
* every pairing of a falling phase with a rising phase of the other set
let gaps = vector(8)
let gaps[0] = p2_rise - p1_fall
let gaps[1] = p2e_rise - p1_fall
let gaps[2] = p2_rise - p1e_fall
let gaps[3] = p2e_rise - p1e_fall
let gaps[4] = p1_rise - p2_fall
let gaps[5] = p1e_rise - p2_fall
let gaps[6] = p1_rise - p2e_fall
let gaps[7] = p1e_rise - p2e_fall
let nonoverlap_ns = vecmin(gaps) * 1e9
let lead1 = p1_fall - p1e_fall
let lead2 = p2_fall - p2e_fall
let early_ns = ((lead1 lt lead2) * lead1 + (lead1 ge lead2) * lead2) * 1e9

* EDGES
let rise_ns = 0
foreach node p1 p1b p2 p2b p1e p1eb p2e p2eb
  meas tran edge_rise trig v($node) val=$&low rise=1 td=$&t1 targ v($node) val=$&high rise=1 td=$&t1 > /dev/null
  meas tran edge_fall trig v($node) val=$&high fall=1 td=$&t1 targ v($node) val=$&low fall=1 td=$&t1 > /dev/null
  let edge = ((edge_rise gt edge_fall) * edge_rise + (edge_rise le edge_fall) * edge_fall) * 1e9
  let rise_ns = (edge gt rise_ns) * edge + (edge le rise_ns) * rise_ns
  unlet edge_rise edge_fall
end

* COMPLEMENT SKEW
let skew_ns = 0
meas tran true_rise when v(p1)=$&mid rise=1 td=$&t1 > /dev/null
meas tran comp_fall when v(p1b)=$&mid fall=1 td=$&t1 > /dev/null
meas tran true_fall when v(p1)=$&mid fall=1 td=$&t1 > /dev/null
meas tran comp_rise when v(p1b)=$&mid rise=1 td=$&t1 > /dev/null
let skew = abs(comp_fall - true_rise) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
let skew = abs(comp_rise - true_fall) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
unlet true_rise comp_fall true_fall comp_rise

meas tran true_rise when v(p2)=$&mid rise=1 td=$&t1 > /dev/null
meas tran comp_fall when v(p2b)=$&mid fall=1 td=$&t1 > /dev/null
meas tran true_fall when v(p2)=$&mid fall=1 td=$&t1 > /dev/null
meas tran comp_rise when v(p2b)=$&mid rise=1 td=$&t1 > /dev/null
let skew = abs(comp_fall - true_rise) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
let skew = abs(comp_rise - true_fall) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
unlet true_rise comp_fall true_fall comp_rise

meas tran true_rise when v(p1e)=$&mid rise=1 td=$&t1 > /dev/null
meas tran comp_fall when v(p1eb)=$&mid fall=1 td=$&t1 > /dev/null
meas tran true_fall when v(p1e)=$&mid fall=1 td=$&t1 > /dev/null
meas tran comp_rise when v(p1eb)=$&mid rise=1 td=$&t1 > /dev/null
let skew = abs(comp_fall - true_rise) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
let skew = abs(comp_rise - true_fall) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
unlet true_rise comp_fall true_fall comp_rise

meas tran true_rise when v(p2e)=$&mid rise=1 td=$&t1 > /dev/null
meas tran comp_fall when v(p2eb)=$&mid fall=1 td=$&t1 > /dev/null
meas tran true_fall when v(p2e)=$&mid fall=1 td=$&t1 > /dev/null
meas tran comp_rise when v(p2eb)=$&mid rise=1 td=$&t1 > /dev/null
let skew = abs(comp_fall - true_rise) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
let skew = abs(comp_rise - true_fall) * 1e9
let skew_ns = (skew gt skew_ns) * skew + (skew le skew_ns) * skew_ns
unlet true_rise comp_fall true_fall comp_rise

* SUPPLY CURRENT
meas tran idd_avg avg i(vsup) from=$&t1 to=$&t4 > /dev/null
let idd_ua = -idd_avg * 1e6

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "rise_ns = $&rise_ns"
echo "idd_ua = $&idd_ua"
echo "skew_ns = $&skew_ns"
.endc

.end
