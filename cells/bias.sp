* beta-multiplier current reference
.subckt bias ib1 ib2 vdd vss
* CORE
* W/L = 4 keeps both NMOS in moderate inversion, L = 2 for the mirror error from unequal drain voltages
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4, so about 2 thermal voltages across the resistor
xn2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide PMOS keeps pg high enough for xn2 at ss_cold
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sets 1 uA at tt
xr1 nr vss vss sky130_fd_pr__res_high_po w=0.35 l=52

* gate filters, also hold both mirrors off during the supply ramp
xc1 pg vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xc2 ng vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* START-UP
* sx sits high while ng is low, so xn5 pulls current out of pg into ng. Once the core runs xn4 holds sx near
* ground and xn5 is cut off with a negative gate-source voltage.
* two 15 um devices in series keep this branch near 100 nA (at L = 20 the ss model has a negative pclm)
xp3 sx ng sy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 sy ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 sx ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 pg sx ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT MIRRORS
* unity copies of xn1, each sinks 1 uA from an OTA diode
xn6 ib1 ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn7 ib2 ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
cw1 ng vss 3f
cw2 pg vss 3f
cw3 nr vss 2f
cw4 sx vss 2f
cw7 sy vss 1f
cw5 ib1 vss 5f
cw6 ib2 vss 5f
.ends bias
