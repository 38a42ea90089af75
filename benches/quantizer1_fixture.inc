* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
xvcm vrefp vrefn vcm 0 vcm

* INPUT, OTA1 OUTPUTS
* 20 kOhm and 1 pF stand for the closed-loop output of OTA1 with Ci1 and the stage-2 sampling capacitors on it
* The deck that includes this drives srcp and srcm about 0.9 V. vshiftp and vshiftm move that common mode to
* v1_cm, OTA1's output common mode as ota1_dc measures it at tt.
.param v1_cm=0.874
vshiftp srcp shiftp {0.9-v1_cm}
vshiftm srcm shiftm {0.9-v1_cm}
rip shiftp v1p 20k
rim shiftm v1m 20k
cip v1p 0 1p
cim v1m 0 1p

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

xdut v1p v1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb y1p y1m vdd 0 quantizer1

* LOADS OF Y1
* wire of mash11, filter input, and the decoders of the stage-1 DAC and of the y1 branches of stage 2
cwp y1p 0 10f
cwm y1m 0 10f
cfp y1p 0 5f
cfm y1m 0 5f
xdac1 p2 p2b y1p y1m ap apb am amb az azb vdd 0 dacdrv
xdac2 p1 p1b y1p y1m bp bpb bm bmb bz bzb vdd 0 dacdrv
xdac3 p1 p1b y1p y1m cp cpb cm cmb cz czb vdd 0 dacdrv

* DAC SWITCH GATES
cap ap 0 3f
capb apb 0 3f
cam am 0 3f
camb amb 0 3f
caz az 0 4f
cazb azb 0 4f
cbp bp 0 3f
cbpb bpb 0 3f
cbm bm 0 3f
cbmb bmb 0 3f
cbz bz 0 4f
cbzb bzb 0 4f
ccp cp 0 3f
ccpb cpb 0 3f
ccm cm 0 3f
ccmb cmb 0 3f
ccz cz 0 4f
cczb czb 0 4f
