MASH 1-1 modulator, coherent -6 dBFS tone in band
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/quantizer1.sp
.include ../cells/quantizer2.sp
.include ../cells/mash11.sp
.include steps.inc
.csparam comb_probe=1

* CLOCK AND RECORD
* Rising clock edges sit at T/4 + kT on the output grid of eighths of a period, so each code is read eight times
* between its decisions.
.param period=3.90625u
.param settle=64
.param length=514
.param fin={5/(512*period)}
.param amplitude=0.25

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50

* INPUT, -6 DBFS DIFFERENTIAL, 1 KOHM SOURCES
vip srcp 0 sin(0.9 {amplitude} {fin})
vin srcn 0 sin(0.9 {-amplitude} {fin})
rip srcp vinp 1k
rin srcn vinn 1k
cip vinp 0 0.5p
cin vinn 0 0.5p

* CLOCK, 2 NS EDGES THROUGH 1 KOHM
* A repeated PWL, because ngspice's PULSE source skipped the breakpoint at the end of some rising edges, and the
* step that followed carried the latches across their whole decision.
vclk clk_src 0 pwl(0 0 {period/4-1n} 0 {period/4+1n} {vdd} {3*period/4-1n} {vdd} {3*period/4+1n} 0 {period} 0) r=0
rclk clk_src clk 1k

* RESET HELD LOW
vrst rst_src 0 0
rrst rst_src rst 1k

xdut vinp vinn vrefp vrefn clk rst y1p y1m y2p y2m vdda 0 mash11

* LOGIC LOADS OF THE FILTER INPUTS
cy1p y1p 0 5f
cy1m y1m 0 5f
cy2p y2p 0 5f
cy2m y2m 0 5f

.save v(y1p) v(y1m) v(y2p) v(y2m) v(xdut.xq1.clk) v(xdut.xq2.clk) v(xdut.p1e) v(xdut.p2e)
.tran {period/8} {period/4+(settle+length)*period} 0 20n

.control
set num_threads=1
run
linearize v(y1p) v(y1m) v(y2p) v(y2m)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(y1p) v(y1m) v(y2p) v(y2m)
rusage all
.endc
.end
