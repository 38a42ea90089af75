MASH 1-1 modulator, coherent tone in band, -6 dBFS unless the header sets level_dbfs
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/quantizer1.sp
.include ../cells/quantizer2.sp
.include ../cells/mash11.sp
.include steps.inc
.include integration.inc
.csparam comb_probe=1

* CLOCK AND RECORD
* Rising clock edges sit at T/4 + kT on the output grid of eighths of a period, so each code is read eight times
* between its decisions.
.param period=3.90625u
.param settle=64
.param record=512
.param length={record+2}
.param tone_bin=5
.param fin={tone_bin/(record*period)}
.param level_dbfs=-6.0206
.param amplitude={0.5*pow(10, level_dbfs/20)}

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50

* INPUT, DIFFERENTIAL, 1 KOHM SOURCES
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
+ v(xdut.v1p) v(xdut.v1m) v(xdut.v2p) v(xdut.v2m) v(vinp) v(vinn)
.tran {period/8} {period/4+(settle+length)*period} 0 20n

* STATE READS
* The integrator outputs and the input are read 5 ns before each clock edge, twice a cycle from the first rising
* edge. The clock source starts to move 1 ns before its edge, so nothing has switched yet, and each quantizer, Cs1 and
* Cs2x still track what they sample. Their switches open 6 to 11 ns after the edge, and over those 16 ns at most v1
* moves by under 4 mV even while OTA1 slews at ss_cold (0.2 V/us). A read on the grid of eighths would fall on the
* edge itself.
.csparam first_read={period/4-5n}
.csparam read_step={period/2}
.csparam reads={2*(settle+length)}

.control
set num_threads=1
run
set transient = "$curplot"
let v1 = v(xdut.v1p) - v(xdut.v1m)
let v2 = v(xdut.v2p) - v(xdut.v2m)
let vin = v(vinp) - v(vinn)
linearize v(y1p) v(y1m) v(y2p) v(y2m)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(y1p) v(y1m) v(y2p) v(y2m)

* states at the reads, interpolated on the simulator's own points
setplot new
let time = first_read + vector(reads) * read_step
setscale time
set polydegree=1
let v1 = interpolate({$transient}.v1)
let v2 = interpolate({$transient}.v2)
let vin = interpolate({$transient}.vin)
wrdata states.txt v1 v2 vin
rusage all
.endc
.end
