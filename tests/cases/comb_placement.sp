comb placement of steps.inc on clocks of known edges
.param period=3.90625u
.param vdd=1.8

* CLOCKS
* The early clocks rise 30 ns after each clock edge and fall 2 ns after the next one. The strobe of quantizer 2
* follows the rise of p2e by 0.5 ns. Each edge takes 1 ns, so it crosses mid-supply 0.5 ns after it starts.
vp1e p1e 0 pulse(0 {vdd} {period/4+30n} 1n 1n {period/2-29n} {period})
vp2e p2e 0 pulse(0 {vdd} {3*period/4+30n} 1n 1n {period/2-29n} {period})
rp1e p1e 0 1k
rp2e p2e 0 1k
xdut strobe
.subckt strobe
vclk clk 0 pulse(0 {vdd} {3*period/4+30.5n} 1n 1n {period/2-29n} {period})
rclk clk 0 1k
.ends strobe

.include ../../benches/steps.inc
.csparam comb_probe=3

.control
echo "placement_done = 1"
.endc
.end
