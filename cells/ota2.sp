* current-mirror OTA with switched-capacitor common-mode feedback
.subckt ota2 inp inm outp outm vcm p1 p1b p2 p2b ib vdd vss

* BIAS
* The kit's PMOS needs about 1.1 V of VSG at these currents, so the input
* pair is NMOS and the mirrors are PMOS.
* 1 uA reference diode
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5 uA into the sink diode
xpn nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long, at the density of tail and sinks
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
* Each diode matches the density of its cascode and sits on 0.2 V of poly
* (0.5 uA in 400 kOhm), so mirror outputs and sinks keep about 0.2 V of VDS.
xpnc ncasc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndc ncasc ncasc nres vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn nres vss vss sky130_fd_pr__res_high_po w=0.35 l=400
xnpc pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppc pcasc pcasc pres vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp vdd pres vss sky130_fd_pr__res_high_po w=0.35 l=400

* INPUT PAIR
* 1 uA tail
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 um2 each for 3 mV offset
xin1 mir1 gatep tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 mir2 gatem tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* About 3 kOhm in each gate gives the benches a series element at which the
* loop can be broken by a pair of current injections.
xrgp inp gatep vss sky130_fd_pr__res_high_po w=0.35 l=2.1
xrgm inm gatem vss sky130_fd_pr__res_high_po w=0.35 l=2.1

* MIRRORS
* L of 1 keeps the mirror pole well above the hold-phase crossover
xpm1 mir1 mir1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2 mir2 mir2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1 src1 mir1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2 src2 mir2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT BRANCHES
* cascodes for 40 dB over the swing, L of 1 keeps the output pole high
xpc1 outp pcasc src1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2 outm pcasc src2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc1 outp ncasc sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 outm ncasc sink2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA sinks, set by the common-mode loop
xns1 sink1 cmfbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 sink2 cmfbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FEEDBACK
* The refresh caps hold vcm against the sink diode voltage, so the sinks
* sit at their nominal current when the outputs are at vcm.
* 53 fF sense and refresh caps, so the storage node settles within
* 10 to 20 cycles against the gate capacitance of the sinks
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsm outm cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrm rtopm rbotm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrc cmfb cmfbg vss sky130_fd_pr__res_high_po w=0.35 l=2.1
xs1 rtopp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 rbotp p1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 rtopm p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 rbotm p1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 rtopp outp p2 p2b vdd vss tgate
xs6 rbotp cmfb p2 p2b vdd vss tgate
xs7 rtopm outm p2 p2b vdd vss tgate
xs8 rbotm cmfb p2 p2b vdd vss tgate

* wire loads
cw1 tail vss 3f
cw2 mir1 vss 2f
cw3 mir2 vss 2f
cw4 src1 vss 1f
cw5 src2 vss 1f
cw6 sink1 vss 1f
cw7 sink2 vss 1f
cw8 cmfb vss 2f
cw9 cmfbg vss 1f
cw10 gatep vss 1f
cw11 gatem vss 1f
cw12 nbias vss 2f
cw13 ncasc vss 2f
cw14 pcasc vss 2f
cw15 nres vss 1f
cw16 pres vss 1f
cw17 rtopp vss 1f
cw18 rtopm vss 1f
cw19 rbotp vss 1f
cw20 rbotm vss 1f
.ends ota2
