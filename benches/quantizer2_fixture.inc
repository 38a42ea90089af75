* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
xvcm vrefp vrefn vcm 0 vcm

* SETTING OF STAGE 1
* v1 is held at v1_held (differential) on OTA1's output common mode v1_cm, as ota1_dc measures it at tt. y1_code
* is the stage-1 code.
.param v1_cm=0.874 v1_held=0 y1_code=0

* FIRST INPUT, OTA1 OUTPUTS AT REST
* 20 kOhm and 1 pF stand for the closed-loop output of OTA1 with Ci1 and the stage-2 sampling capacitors on it
vholdp holdp 0 {v1_cm+v1_held/2}
vholdm holdm 0 {v1_cm-v1_held/2}
rhp holdp v1p 20k
rhm holdm v1m 20k
chp v1p 0 1p
chm v1m 0 1p

* STAGE-1 CODE, THROUGH THE OUTPUT BUFFERS OF QUANTIZER 1
vy1p y1p_src 0 {y1_code > 0 ? vdd : 0}
vy1m y1m_src 0 {y1_code < 0 ? vdd : 0}
ry1p y1p_src y1p 1k
ry1m y1m_src y1m 1k
cy1p y1p 0 15f
cy1m y1m 0 15f

* SECOND INPUT, OTA2 OUTPUTS
* 20 kOhm and 0.5 pF stand for the closed-loop output of OTA2 with Ci2 and the h-branch capacitor on it
* The deck that includes this drives srcp and srcm.
rip srcp v2p 20k
rim srcm v2m 20k
cip v2p 0 0.5p
cim v2m 0 0.5p

* CLOCK, 2 NS EDGES THROUGH 1 KOHM
vclk clk_src 0 pwl(0 0 {period/4-1n} 0 {period/4+1n} {vdd} {3*period/4-1n} {vdd} {3*period/4+1n} 0 {period} 0) r=0
rclk clk_src clk 1k
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* PHASE LOADS
* wire loads of mash11, and about 120 fF of switch gates in the integrators and the other quantizer
cp1 p1 0 150f
cp1b p1b 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f
cp1e p1e 0 140f
cp1eb p1eb 0 140f
cp2e p2e 0 140f
cp2eb p2eb 0 140f
cvcm vcm 0 20f

xdut v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y2p y2m vdd 0 quantizer2

* LOADS OF Y2
* wire of mash11, filter input, and the decoder of the stage-2 DAC
cwp y2p 0 10f
cwm y2m 0 10f
cfp y2p 0 5f
cfm y2m 0 5f
xdac p2 p2b y2p y2m ap apb am amb az azb vdd 0 dacdrv

* DAC SWITCH GATES
cap ap 0 3f
capb apb 0 3f
cam am 0 3f
camb amb 0 3f
caz az 0 4f
cazb azb 0 4f
