* stage-1 three-level quantizer, thresholds at +/-0.25 V of v1
.subckt quantizer1 v1p v1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y1p y1m vdd vss

* COMPARATOR CLOCK
* The bottom plates are sampled: the summing nodes are held at vcm while the plates track in the early phase 2,
* and let go at the fall of p2e. The plates of the two sides of each group are then tied together, so that every
* plate of both sides hangs on a shared node and the common-mode charge that the input pairs draw at the strobe
* stays common-mode. Tied to each other rather than to vcm, they also keep the summing nodes clear of the kicks on
* vcm while the latches evaluate, from the rise of p1e to its fall.
xgp clk p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgn clk p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw0 clk vss 2f

* COMPARATORS
* inputs crossed, because the summing nodes move against the plates they sampled
xcu su_m su_p clk y1p nu vdd vss comparator
xcl sl_m sl_p clk nl y1m vdd vss comparator

* UPPER THRESHOLD NETWORK
xcvup1 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup2 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup3 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup4 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctup1 su_p btu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum1 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum2 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum3 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum4 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctum1 su_m btu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* UPPER SWITCHES
xsrup su_p p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtu bvu_p p2eb bvu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xttu btu_p p2eb btu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvsup bvu_p v1p p2e p2eb vdd vss tgate
xtsup btu_p p2e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrum su_m p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvsum bvu_m v1m p2e p2eb vdd vss tgate
xtsum btu_m p2eb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOWER THRESHOLD NETWORK
xcvlp1 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp2 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp3 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp4 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctlp1 sl_p btl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm1 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm2 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm3 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm4 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctlm1 sl_m btl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOWER SWITCHES
xsrlp sl_p p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtl bvl_p p2eb bvl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xttl btl_p p2eb btl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvslp bvl_p v1p p2e p2eb vdd vss tgate
xtslp btl_p p2eb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrlm sl_m p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvslm bvl_m v1m p2e p2eb vdd vss tgate
xtslm btl_m p2e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 su_p vss 3f
cw2 bvu_p vss 2f
cw3 btu_p vss 2f
cw4 su_m vss 3f
cw5 bvu_m vss 2f
cw6 btu_m vss 2f
cw7 sl_p vss 3f
cw8 bvl_p vss 2f
cw9 btl_p vss 2f
cw10 sl_m vss 3f
cw11 bvl_m vss 2f
cw12 btl_m vss 2f
cw13 nu vss 1f
cw14 nl vss 1f
.ends quantizer1
