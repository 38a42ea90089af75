* second integrator, delaying, unity STF, with the E1-extraction DAC and the stage-2 DAC
.subckt integrator2 v1p v1m v2p v2m y1p y1m y2p y2m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib rst vdd vss

* OTA, summing nodes sp (inverting side of v2p) and sm
xota sm sp v2p v2m vcm p1 p1b p2 p2b ib vdd vss ota2

* CI2, 16 UNITS A SIDE
xcip1 sp v2p capu8
xcip2 sp v2p capu8
xcim1 sm v2m capu8
xcim2 sm v2m capu8

* CS2X, 32 UNITS A SIDE, SAMPLES V1
xcsp1 tp ap capu8
xcsp2 tp ap capu8
xcsp3 tp ap capu8
xcsp4 tp ap capu8
xcsm1 tm am capu8
xcsm2 tm am capu8
xcsm3 tm am capu8
xcsm4 tm am capu8

* CD1, 16 UNITS A SIDE, APPLIES Y1 IN PHASE 1
xcdp1 tp cp capu8
xcdp2 tp cp capu8
xcdm1 tm cm capu8
xcdm2 tm cm capu8

* CD2, 8 UNITS A SIDE, APPLIES Y2 IN PHASE 2
xcep1 tp ep capu8
xcem1 tm em capu8

* PHASE 1, SAMPLE
xs1p v1p ap p1 p1b vdd vss tgate
xs1m v1m am p1 p1b vdd vss tgate
xs2p tp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2m tm p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p ep p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3m em p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 2, INTEGRATE
xs4p tp p2e sp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4m tm p2e sm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 ap am p2 p2b vdd vss tgate
xs6 cp cm p2 p2b vdd vss tgate

* Y1 DAC IN PHASE 1, CROSSED FOR THE MINUS SIGN
xdac1 p1 p1b y1p y1m fp fpb fm fmb fz fzb vdd vss dacdrv
xd1p cp fp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1m cm fpb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p cp fmb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2m cm fm vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 cp cm fz fzb vdd vss tgate

* Y2 DAC IN PHASE 2
xdac2 p2 p2b y2p y2m gp gpb gm gmb gz gzb vdd vss dacdrv
xe1p ep gpb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1m em gp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p ep gm vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2m em gmb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe3 ep em gz gzb vdd vss tgate

* RESET
* rst shorts each integrating capacitor, so a conversion can start from empty integrators
xri rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp sp v2p rst rstb vdd vss tgate
xrsm sm v2m rst rstb vdd vss tgate

* wire loads
cw1 sp vss 4f
cw2 sm vss 4f
cw3 tp vss 6f
cw4 tm vss 6f
cw5 ap vss 4f
cw6 am vss 4f
cw7 cp vss 3f
cw8 cm vss 3f
cw9 ep vss 3f
cw10 em vss 3f
cw11 v2p vss 8f
cw12 v2m vss 8f
.ends integrator2

* eight unit capacitors, each its own mismatch draw
.subckt capu8 a b
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu2 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu3 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu4 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu5 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu6 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu7 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu8 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends capu8
