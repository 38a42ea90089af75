* first integrator, non-delaying, with the first DAC and the h branch
.subckt integrator1 vinp vinm v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib rst vdd vss

* OTA, summing nodes sp (inverting side of v1p) and sm
xota sm sp v1p v1m vcm p1 p1b p2 p2b ib vdd vss ota1

* CI1, 156 UNITS A SIDE
xcip1 sp v1p capu13
xcip2 sp v1p capu13
xcip3 sp v1p capu13
xcip4 sp v1p capu13
xcip5 sp v1p capu13
xcip6 sp v1p capu13
xcip7 sp v1p capu13
xcip8 sp v1p capu13
xcip9 sp v1p capu13
xcip10 sp v1p capu13
xcip11 sp v1p capu13
xcip12 sp v1p capu13
xcim1 sm v1m capu13
xcim2 sm v1m capu13
xcim3 sm v1m capu13
xcim4 sm v1m capu13
xcim5 sm v1m capu13
xcim6 sm v1m capu13
xcim7 sm v1m capu13
xcim8 sm v1m capu13
xcim9 sm v1m capu13
xcim10 sm v1m capu13
xcim11 sm v1m capu13
xcim12 sm v1m capu13

* CS1, 78 UNITS A SIDE, ALSO THE FIRST DAC
xcsp1 tp bp capu13
xcsp2 tp bp capu13
xcsp3 tp bp capu13
xcsp4 tp bp capu13
xcsp5 tp bp capu13
xcsp6 tp bp capu13
xcsm1 tm bm capu13
xcsm2 tm bm capu13
xcsm3 tm bm capu13
xcsm4 tm bm capu13
xcsm5 tm bm capu13
xcsm6 tm bm capu13

* CH, ONE UNIT A SIDE, CROSSED
* Its top plate shares the switched node of Cs1, and its bottom plate samples the opposite side of v2.
xchp tp hp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xchm tm hm sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* PHASE 1, SAMPLE
xs1p vinp bp p1 p1b vdd vss tgate
xs1m vinm bm p1 p1b vdd vss tgate
xs2p tp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2m tm p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p v2m hp p1 p1b vdd vss tgate
xs3m v2p hm p1 p1b vdd vss tgate

* PHASE 2, INTEGRATE
xs4p tp p2e sp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4m tm p2e sm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 hp hm p2 p2b vdd vss tgate

* THREE-LEVEL DAC ON THE BOTTOM PLATES OF CS1
xdac p2 p2b y1p y1m dp dpb dm dmb dz dzb vdd vss dacdrv
xd1p bp dpb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1m bm dp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p bp dm vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2m bm dmb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 bp bm dz dzb vdd vss tgate

* RESET
* rst shorts each integrating capacitor, so a conversion can start from empty integrators
xri rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp sp v1p rst rstb vdd vss tgate
xrsm sm v1m rst rstb vdd vss tgate
.ends integrator1

* thirteen unit capacitors, each its own mismatch draw
.subckt capu13 a b
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu2 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu3 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu4 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu5 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu6 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu7 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu8 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu9 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu10 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu11 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu12 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu13 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends capu13
