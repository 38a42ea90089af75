* MASH 1-1 modulator with global resonance
.subckt mash11 vinp vinn vrefp vrefn clk rst y1p y1m y2p y2m vdda vss

* SHARED
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss clockgen
xbias ib1 ib2 vdda vss bias
xvcm vrefp vrefn vcm vss vcm

* STAGE 1
xint1 vinp vinn v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib1 rst vdda vss integrator1
xq1 v1p v1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y1p y1m vdda vss quantizer1

* STAGE 2
xint2 v1p v1m v2p v2m y1p y1m y2p y2m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib2 rst vdda vss integrator2
xq2 v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y2p y2m vdda vss quantizer2

* wire loads of the long runs
cw1 vcm vss 20f
cw2 p1 vss 30f
cw3 p1b vss 30f
cw4 p2 vss 30f
cw5 p2b vss 30f
cw6 p1e vss 20f
cw7 p1eb vss 20f
cw8 p2e vss 20f
cw9 p2eb vss 20f
cw10 y1p vss 10f
cw11 y1m vss 10f
cw12 y2p vss 10f
cw13 y2m vss 10f
.ends mash11
