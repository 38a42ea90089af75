quantizer block: the four thresholds of quantizer1 and quantizer2 from slow ramps

.param period=3.90625u
.param gap=20n
.param edge=2n
.param early=8n
.param width={period/2-2*gap-edge}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefps vrefps 0 1.4
vrefns vrefns 0 0.4
* 10 Ohm stands in for the reference buffer, because 1 kOhm would drop 10 mV under the vcm divider
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
xvcm vrefp vrefn vcm 0 vcm

* PHASES
* Phase 1 is the first half of each period. The early phases fall 8 ns before their main phase.
vp1 p1s 0 pulse(0 {vdd} {gap} {edge} {edge} {width} {period})
vp1b p1bs 0 pulse({vdd} 0 {gap} {edge} {edge} {width} {period})
vp1e p1es 0 pulse(0 {vdd} {gap} {edge} {edge} {width-early} {period})
vp1eb p1ebs 0 pulse({vdd} 0 {gap} {edge} {edge} {width-early} {period})
vp2 p2s 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {width} {period})
vp2b p2bs 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {width} {period})
vp2e p2es 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {width-early} {period})
vp2eb p2ebs 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {width-early} {period})
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k

* STAGE-1 INPUT
* v1 ramps outward through +0.22..+0.28 V, then through -0.22..-0.28 V, 2 mV a cycle
.param t1={2*period}
.param t2={32*period}
.param t3={35*period}
.param t4={65*period}
vv1p v1ps 0 pwl(0 1.01 {t1} 1.01 {t2} 1.04 {t2+10n} 0.89 {t3} 0.89 {t4} 0.86)
vv1m v1ms 0 pwl(0 0.79 {t1} 0.79 {t2} 0.76 {t2+10n} 0.91 {t3} 0.91 {t4} 0.94)
rv1p v1ps v1p 1k
rv1m v1ms v1m 1k

* STAGE-2 INPUTS
* v1 rests at zero and y1 at 0, while v2 ramps through +/-0.225..0.275 V (q2 = 2 v2)
vq1p q1ps 0 0.9
vq1m q1ms 0 0.9
rq1p q1ps q1p 1k
rq1m q1ms q1m 1k
vv2p v2ps 0 pwl(0 1.0125 {t1} 1.0125 {t2} 1.0375 {t2+10n} 0.8875 {t3} 0.8875 {t4} 0.8625)
vv2m v2ms 0 pwl(0 0.7875 {t1} 0.7875 {t2} 0.7625 {t2+10n} 0.9125 {t3} 0.9125 {t4} 0.9375)
rv2p v2ps v2p 1k
rv2m v2ms v2m 1k
vy1p y1ps 0 0
vy1m y1ms 0 0
ry1p y1ps y1p 1k
ry1m y1ms y1m 1k

* QUANTIZERS
xq1 v1p v1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb c1p c1m vdd 0 quantizer1
xq2 q1p q1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb c2p c2m vdd 0 quantizer2

* CODE LOADS, DAC DECODERS AND FILTER
cc1p c1p 0 8f
cc1m c1m 0 8f
cc2p c2p 0 5f
cc2m c2m 0 5f

* a step of 1 mV at the comparator is decided right only with reltol tightened
.option reltol=1e-4

.include ../cells/quantizer1.sp
.include ../cells/quantizer2.sp
.include ../cells/tgate.sp
.include ../cells/dacdrv.sp

.control
set num_threads=1
save v(vdd) v(v1p) v(v1m) v(q1p) v(q1m) v(v2p) v(v2m) v(c1p) v(c1m) v(c2p) v(c2m)
tran 0.1n 254u 0 5n

let per = 3.90625e-6
let half = v(vdd)[0]/2
let t2 = 32 * per
let step1 = 2e-3
let step2 = 2 * 0.05 / 30

* first decision of each comparator that crosses its threshold
let d1u = -1
let d1l = -1
let d2u = -1
let d2l = -1
meas tran d1u when v(c1p)=$&half rise=1 from=$&per
meas tran d1l when v(c1m)=$&half rise=1 from=$&t2
meas tran d2u when v(c2p)=$&half rise=1 from=$&per
meas tran d2l when v(c2m)=$&half rise=1 from=$&t2

* each decision is taken as the early phase falls, p2e for stage 1 and p1e for stage 2
let late1 = per - 27e-9
let late2 = per/2 - 27e-9
let s1u = floor((d1u - late1) / per) * per + late1
let s1l = floor((d1l - late1) / per) * per + late1
let s2u = floor((d2u - late2) / per) * per + late2
let s2l = floor((d2l - late2) / per) * per + late2

let dv1 = v(v1p) - v(v1m)
let dv2 = v(v2p) - v(v2m)
let dq1 = v(q1p) - v(q1m)
let a1u = 0
let a1l = 0
let a2u = 0
let b2u = 0
let a2l = 0
let b2l = 0
meas tran a1u find dv1 at=$&s1u
meas tran a1l find dv1 at=$&s1l
meas tran a2u find dv2 at=$&s2u
meas tran b2u find dq1 at=$&s2u
meas tran a2l find dv2 at=$&s2l
meas tran b2l find dq1 at=$&s2l

* halfway between the last sample below and the first above
let th1_up = a1u - step1/2
let th1_lo = a1l + step1/2
let th2_up = 2*a2u + 4*b2u - step2/2
let th2_lo = 2*a2l + 4*b2l + step2/2
let th1_up_err_mv = 1e3 * (th1_up - 0.25)
let th1_lo_err_mv = 1e3 * (th1_lo + 0.25)
let th2_up_err = th2_up - 0.5
let th2_lo_err = th2_lo + 0.5

* a stray code on the opposite side, or a crossing not found, fails the run
let found = 1
if d1u < 0 or d1l < 0 or d2u < 0 or d2l < 0
  let found = 0
end
meas tran w1 max v(c1m) from=$&per to=$&t2
meas tran w2 max v(c2m) from=$&per to=$&t2
let t2p = t2 + per
meas tran w3 max v(c1p) from=$&t2p to=254u
meas tran w4 max v(c2p) from=$&t2p to=254u
if w1 > half or w2 > half or w3 > half or w4 > half
  let found = 0
end
if found = 0
  let th1_up = 1e3
  let th1_lo = 1e3
  let th2_up = 1e3
  let th2_lo = 1e3
end

echo "th1_up = $&th1_up"
echo "th1_lo = $&th1_lo"
echo "th2_up = $&th2_up"
echo "th2_lo = $&th2_lo"
echo "th1_up_err_mv = $&th1_up_err_mv"
echo "th1_lo_err_mv = $&th1_lo_err_mv"
echo "th2_up_err = $&th2_up_err"
echo "th2_lo_err = $&th2_lo_err"
echo "found = $&found"
.endc

.end
