* stage-2 three-level quantizer, thresholds at q2 = 4 v1 - 2 y1 + 2 v2 = +/-0.5
.subckt quantizer2 v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y2p y2m vdd vss

* COMPARATOR CLOCK
* The bottom plates are sampled: the summing nodes are held at vcm while the plates track in the early phase 1,
* and let go at the fall of p1e. The plates of the two sides of each group are then tied together, so that every
* plate of both sides hangs on a shared node and the common-mode charge that the input pairs draw at the strobe
* stays common-mode. Tied to each other rather than to vcm, they also keep the summing nodes clear of the kicks on
* vcm while the latches evaluate, from the rise of p2e to its fall.
xgp clk p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgn clk p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw0 clk vss 2f

* COMPARATORS
* inputs crossed, because the summing nodes move against the plates they sampled
xcu su_m su_p clk y2p nu vdd vss comparator
xcl sl_m sl_p clk nl y2m vdd vss comparator

* STAGE-1 CODE DECODER
* gated by p1e, so the Cy plates take the level of y1 only while they track
xdac p1e p1eb y1p y1m sp spb sm smb sz szb vdd vss dacdrv

* UPPER THRESHOLD NETWORK
xcvup1 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup2 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup3 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup4 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup5 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup6 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup7 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvup8 su_p bvu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwup1 su_p bwu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwup2 su_p bwu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwup3 su_p bwu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwup4 su_p bwu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyup1 su_p byu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyup2 su_p byu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyup3 su_p byu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyup4 su_p byu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctup1 su_p btu_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum1 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum2 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum3 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum4 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum5 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum6 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum7 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvum8 su_m bvu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwum1 su_m bwu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwum2 su_m bwu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwum3 su_m bwu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwum4 su_m bwu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyum1 su_m byu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyum2 su_m byu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyum3 su_m byu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcyum4 su_m byu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctum1 su_m btu_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* UPPER SWITCHES
xsrup su_p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtu bvu_p p1eb bvu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwtu bwu_p p1eb bwu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xytu byu_p p1eb byu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xttu btu_p p1eb btu_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvsup bvu_p v1p p1e p1eb vdd vss tgate
xwsup bwu_p v2p p1e p1eb vdd vss tgate
xypup byu_p sp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xymup byu_p smb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyzup byu_p sz vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsup btu_p p1e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrum su_m p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvsum bvu_m v1m p1e p1eb vdd vss tgate
xwsum bwu_m v2m p1e p1eb vdd vss tgate
xypum byu_m spb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xymum byu_m sm vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyzum byu_m sz vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsum btu_m p1eb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOWER THRESHOLD NETWORK
xcvlp1 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp2 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp3 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp4 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp5 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp6 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp7 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlp8 sl_p bvl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlp1 sl_p bwl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlp2 sl_p bwl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlp3 sl_p bwl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlp4 sl_p bwl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylp1 sl_p byl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylp2 sl_p byl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylp3 sl_p byl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylp4 sl_p byl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctlp1 sl_p btl_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm1 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm2 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm3 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm4 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm5 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm6 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm7 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcvlm8 sl_m bvl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlm1 sl_m bwl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlm2 sl_m bwl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlm3 sl_m bwl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcwlm4 sl_m bwl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylm1 sl_m byl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylm2 sl_m byl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylm3 sl_m byl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcylm4 sl_m byl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xctlm1 sl_m btl_m sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOWER SWITCHES
xsrlp sl_p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtl bvl_p p1eb bvl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwtl bwl_p p1eb bwl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xytl byl_p p1eb byl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xttl btl_p p1eb btl_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvslp bvl_p v1p p1e p1eb vdd vss tgate
xwslp bwl_p v2p p1e p1eb vdd vss tgate
xyplp byl_p sp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xymlp byl_p smb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyzlp byl_p sz vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtslp btl_p p1eb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrlm sl_m p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvslm bvl_m v1m p1e p1eb vdd vss tgate
xwslm bwl_m v2m p1e p1eb vdd vss tgate
xyplm byl_m spb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xymlm byl_m sm vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyzlm byl_m sz vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtslm btl_m p1e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cl1 su_p vss 4f
cl2 bvu_p vss 3f
cl3 bwu_p vss 2f
cl4 byu_p vss 2f
cl5 btu_p vss 2f
cl6 su_m vss 4f
cl7 bvu_m vss 3f
cl8 bwu_m vss 2f
cl9 byu_m vss 2f
cl10 btu_m vss 2f
cl11 sl_p vss 4f
cl12 bvl_p vss 3f
cl13 bwl_p vss 2f
cl14 byl_p vss 2f
cl15 btl_p vss 2f
cl16 sl_m vss 4f
cl17 bvl_m vss 3f
cl18 bwl_m vss 2f
cl19 byl_m vss 2f
cl20 btl_m vss 2f
cl21 nu vss 1f
cl22 nl vss 1f
.ends quantizer2
