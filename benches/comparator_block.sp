comparator block: decision time, sign and supply current at +/-1 mV

.param period=3.90625u
.param vin=1m

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK, HIGH TO EVALUATE
vclk clks 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk clks clk 1k

* INPUTS
* The sign alternates -, +, -, +, - from one decision to the next. Each change
* lands in the precharge half, 0.5 us before the rising clock edge.
vinp inps 0 pwl(0 {0.9-vin/2} {0.5u+period} {0.9-vin/2} {0.5u+period+2n} {0.9+vin/2}
+ {0.5u+2*period} {0.9+vin/2} {0.5u+2*period+2n} {0.9-vin/2}
+ {0.5u+3*period} {0.9-vin/2} {0.5u+3*period+2n} {0.9+vin/2}
+ {0.5u+4*period} {0.9+vin/2} {0.5u+4*period+2n} {0.9-vin/2})
vinm inms 0 pwl(0 {0.9+vin/2} {0.5u+period} {0.9+vin/2} {0.5u+period+2n} {0.9-vin/2}
+ {0.5u+2*period} {0.9-vin/2} {0.5u+2*period+2n} {0.9+vin/2}
+ {0.5u+3*period} {0.9+vin/2} {0.5u+3*period+2n} {0.9-vin/2}
+ {0.5u+4*period} {0.9-vin/2} {0.5u+4*period+2n} {0.9+vin/2})
rinp inps inp 1k
rinm inms inm 1k
* capacitor network of the quantizer
cinp inp 0 150f
cinm inm 0 150f

xdut inp inm clk outp outm vdd 0 comparator

* SR LATCH LOAD, DAC DECODER AND FILTER INPUT
cloadp outp 0 5f
cloadm outm 0 5f

* The default reltol let a 3 mV input resolve the wrong way, so it is tightened
.option reltol=1e-4

.control
set num_threads=1
tran 0.02n 20.5u 0 1n

let half = v(vdd)[0]/2
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tc4 = -1
let tp1 = -1
let tm2 = -1
let tp3 = -1
let tm4 = -1
meas tran tc1 when v(clk)=$&half rise=2
meas tran tc2 when v(clk)=$&half rise=3
meas tran tc3 when v(clk)=$&half rise=4
meas tran tc4 when v(clk)=$&half rise=5
meas tran tp1 when v(outp)=$&half rise=1 from=$&tc1
meas tran tm2 when v(outm)=$&half rise=1 from=$&tc2
meas tran tp3 when v(outp)=$&half rise=1 from=$&tc3
meas tran tm4 when v(outm)=$&half rise=1 from=$&tc4

* sign of every decision, read 200 ns after the edge
let ok = 1
let k = 1
while k <= 4
  let tread = tc1 + (k - 1) * 3.90625e-6 + 200e-9
  meas tran vop find v(outp) at=$&tread
  meas tran vom find v(outm) at=$&tread
  let want = (k % 2)
  if want = 1
    if vop < half or vom > half
      let ok = 0
    end
  else
    if vop > half or vom < half
      let ok = 0
    end
  end
  let k = k + 1
end
if tc1 < 0 or tc4 < 0 or tp1 < 0 or tm2 < 0 or tp3 < 0 or tm4 < 0
  let ok = 0
end

let t_dec_ns = 1e9 * max(max(tp1 - tc1, tm2 - tc2), max(tp3 - tc3, tm4 - tc4))
if ok = 0
  let t_dec_ns = 1e9
end

* four whole cycles from the first measured edge
meas tran iavg avg i(vdd) from=$&tc1 to=$&tc1+15.625u
let idd_ua = -1e6 * iavg

echo "t_dec_ns = $&t_dec_ns"
echo "ok = $&ok"
echo "idd_ua = $&idd_ua"
.endc

.end
