* folded-cascode OTA with switched-capacitor common-mode feedback
.subckt ota1 inp inm outp outm vcm p1 p1b p2 p2b ib vdd vss

* BIAS
* The kit's PMOS needs about 1.1 V of VSG at these currents, so the input
* pair is NMOS and every PMOS runs wide, near weak inversion.
* 1 uA reference diode
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA into the sink diode, 0.5 uA into each cascode bias
xpn nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long, at the density of tail and sinks
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
* Each diode matches the density of its cascode and sits on 0.2 V of poly
* (0.5 uA in 400 kOhm), so sinks and sources keep about 0.2 V of VDS.
xpnc ncasc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndc ncasc ncasc nres vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn nres vss vss sky130_fd_pr__res_high_po w=0.35 l=400
xnpc pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppc pcasc pcasc pres vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp vdd pres vss sky130_fd_pr__res_high_po w=0.35 l=400

* INPUT PAIR
* 4 uA tail: a full DAC step slews at about 1.5 V/us at ss_cold
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 300 um2 each for offset and flicker noise; their gate capacitance on the
* summing nodes lowers the crossover and pays for the long sources' margin
xin1 fold1 gatep tail vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xin2 fold2 gatem tail vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* About 3 kOhm in each gate gives the benches a series element at which the
* loop can be broken by a pair of current injections.
xrgp inp gatep vss sky130_fd_pr__res_high_po w=0.35 l=2.1
xrgm inm gatem vss sky130_fd_pr__res_high_po w=0.35 l=2.1

* FOLDED BRANCHES
* 5 uA sources (about 4.5 uA at their 0.2 V of VDS), more than the whole tail,
* so no cascode turns off while OTA1 slews. Their threshold error reaches the
* input 1.25 times over and set the offset at 40/4, hence 736 um2 at that W/L.
xps1 fold1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=8 ad=26.68 as=26.68 pd=184.58 ps=184.58
xps2 fold2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=8 ad=26.68 as=26.68 pd=184.58 ps=184.58
* cascodes near weak inversion, VDSAT about 0.1 V
xpc1 outm pcasc fold1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc2 outp pcasc fold2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc1 outm ncasc sink1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2 outp ncasc sink2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* long-channel sinks at the W/L of the sink diode: 2.25 uA, what the sources
* leave beside the pair at their own VDS, so the common-mode loop holds the
* outputs near vcm; 144 um2 each for offset
xns1 sink1 cmfbg vss vss sky130_fd_pr__nfet_01v8 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns2 sink2 cmfbg vss vss sky130_fd_pr__nfet_01v8 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58

* COMMON-MODE FEEDBACK
* The refresh caps hold vcm against the sink diode voltage, so the sinks
* sit at their nominal current when the outputs are at vcm.
* 53 fF sense and refresh caps, against about 2 pF of sink gates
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
.ends ota1
