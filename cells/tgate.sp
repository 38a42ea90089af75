* transmission gate
.subckt tgate a b en enb vdd vss
* 1/0.15 both ways: about 3 kOhm at mid rail, so 0.72 pF settles in well under 50 ns
xn a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tgate
