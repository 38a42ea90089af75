MASH 1-1 modulator, DC input of plus or minus half scale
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
.param displace=4
.param reset=2
.param settle=32
.param length=130
.param dcsign=1
.param offsets=0
.param ota1_offset=0
.param tswitch={period/4+displace*period}

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrp vrp_src 0 1.4
vrn vrn_src 0 0.4
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50

* INPUT, HALF SCALE DIFFERENTIAL, 1 KOHM SOURCES
* After power-up the integrators are pushed away from rest by 0.9 of full scale of the other sign, then reset while the
* input steps to half scale, so the settling cycles start from the reset and not from power-up.
vip srcp 0 pwl(0 {0.9-0.45*dcsign} {tswitch} {0.9-0.45*dcsign} {tswitch+10n} {0.9+0.25*dcsign})
vin srcn 0 pwl(0 {0.9+0.45*dcsign} {tswitch} {0.9+0.45*dcsign} {tswitch+10n} {0.9-0.25*dcsign})
rip srcp vinp 1k
rin srcn vinn 1k
cip vinp 0 0.5p
cin vinn 0 0.5p

* CLOCK, 2 NS EDGES THROUGH 1 KOHM
* A repeated PWL, because ngspice's PULSE source skipped the breakpoint at the end of some rising edges, and the
* step that followed carried the latches across their whole decision.
vclk clk_src 0 pwl(0 0 {period/4-1n} 0 {period/4+1n} {vdd} {3*period/4-1n} {vdd} {3*period/4+1n} 0 {period} 0) r=0
rclk clk_src clk 1k

* RESET, TWO CYCLES FROM THE INPUT STEP
vrst rst_src 0 pwl(0 0 {tswitch} 0 {tswitch+2n} {vdd} {tswitch+reset*period} {vdd} {tswitch+reset*period+2n} 0)
rrst rst_src rst 1k

xdut vinp vinn vrefp vrefn clk rst y1p y1m y2p y2m vdda 0 mash11

* LOGIC LOADS OF THE FILTER INPUTS
cy1p y1p 0 5f
cy1m y1m 0 5f
cy2p y2p 0 5f
cy2m y2m 0 5f

.save v(y1p) v(y1m) v(y2p) v(y2m) v(srcp) v(srcn) i(vdda) v(vdda) v(xdut.xq1.clk) v(xdut.xq2.clk) v(xdut.p1e) v(xdut.p2e)
.save i(vrp) i(vrn) v(vrefp) v(vrefn)
.tran {period/8} {period/4+(displace+reset+settle+length)*period} 0 20n
.csparam average_from={period/4+(displace+reset+settle)*period}
.csparam average_to={period/4+(displace+reset+settle+length)*period}
.csparam offsets={offsets}
.csparam ota1_offset={ota1_offset}

.control
set num_threads=1

* BENCH OFFSETS
* With offsets=1 the positive input device of OTA1 gets a threshold ota1_offset higher (in V, which reads as an OTA1
* offset of +ota1_offset where the model reads it), and each stage-2 comparator one 9 mV higher (3 sigma of its
* target), so both stage-2 thresholds move the same way. make offsets sets ota1_offset to 3 sigma of ota1_dc's
* mismatch samples. The devices are named as in the schematic, so such a run needs the schematic of integrator1.
if offsets > 0
  let shift = @m.xdut.xint1.xota.xin1.msky130_fd_pr__nfet_01v8[delvto] + ota1_offset
  alter @m.xdut.xint1.xota.xin1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
  let shift = @m.xdut.xq2.xcu.xm1.msky130_fd_pr__nfet_01v8[delvto] + 9e-3
  alter @m.xdut.xq2.xcu.xm1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
  let shift = @m.xdut.xq2.xcl.xm1.msky130_fd_pr__nfet_01v8[delvto] + 9e-3
  alter @m.xdut.xq2.xcl.xm1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
  let shift = @m.xdut.xint1.xota.xin1.msky130_fd_pr__nfet_01v8[delvto]
  echo "ota1_delvto_v = $&shift"
end

run

* POWER FROM THE PINS
* vdda, and the power that the reference pins deliver into the modulator. vrefn takes current out of it, so its term
* is negative.
let pin_power = -(v(vdda)*i(vdda)+v(vrefp)*i(vrp)+v(vrefn)*i(vrn))*1e6
let ref_current = -i(vrp)*1e6
let power_uw = -1e9
let ref_ua = -1e9
meas tran pin_power_mean avg pin_power from=$&average_from to=$&average_to
meas tran ref_current_mean avg ref_current from=$&average_from to=$&average_to
let power_uw = pin_power_mean
let ref_ua = ref_current_mean
if power_uw lt -1e8 or ref_ua lt -1e8
  echo "Error: the power or the reference current was not measured"
  quit 1
end
echo "power_uw = $&power_uw"
echo "ref_ua = $&ref_ua"

linearize v(y1p) v(y1m) v(y2p) v(y2m) v(srcp) v(srcn)
let vin = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(y1p) v(y1m) v(y2p) v(y2m) vin
rusage all
.endc
.end
