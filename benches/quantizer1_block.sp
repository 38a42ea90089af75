quantizer 1 block: code faults and thresholds over a slow sweep of v1
.include ../cells/quantizer1.sp
.include quantizer1_fixture.inc

* CLOCK AND SWEEP
* Rising clock edges sit at T/4 + kT, where stage 1 samples v1. v1 holds at -full for the first cycles, rises to +full and
* falls back. It moves by fast volts a cycle, and by slow volts a cycle within window of each nominal threshold.
.param period=3.90625u
.param full=0.6
.param thresh=0.25
.param window=0.02
.param fast=0.025
.param slow=0.002
.param lead=4
.param tfar={(full-thresh-window)/fast*period}
.param tnear={(thresh-window)/fast*period*2}
.param tslow={2*window/slow*period}
.param ta={lead*period}
.param tb={ta+tfar}
.param tc={tb+tslow}
.param td={tc+tnear}
.param te={td+tslow}
.param tf={te+tfar}
.param tg={tf+period}
.param th={tg+tfar}
.param ti={th+tslow}
.param tj={ti+tnear}
.param tk={tj+tslow}
.param tl={tk+tfar}
.param tstop={tl+2*period}

* INPUT
vip srcp 0 pwl(0 {0.9-full/2} {ta} {0.9-full/2} {tb} {0.9-(thresh+window)/2} {tc} {0.9-(thresh-window)/2}
+ {td} {0.9+(thresh-window)/2} {te} {0.9+(thresh+window)/2} {tf} {0.9+full/2} {tg} {0.9+full/2}
+ {th} {0.9+(thresh+window)/2} {ti} {0.9+(thresh-window)/2} {tj} {0.9-(thresh-window)/2}
+ {tk} {0.9-(thresh+window)/2} {tl} {0.9-full/2})
vim srcm 0 pwl(0 {0.9+full/2} {ta} {0.9+full/2} {tb} {0.9+(thresh+window)/2} {tc} {0.9+(thresh-window)/2}
+ {td} {0.9-(thresh-window)/2} {te} {0.9-(thresh+window)/2} {tf} {0.9-full/2} {tg} {0.9-full/2}
+ {th} {0.9-(thresh+window)/2} {ti} {0.9-(thresh-window)/2} {tj} {0.9+(thresh-window)/2}
+ {tk} {0.9+(thresh+window)/2} {tl} {0.9+full/2})

.include steps.inc
.csparam comb_probe=2

.save v(y1p) v(y1m) v(srcp) v(srcm) v(xdut.clk) v(xdut.su_p) v(xdut.su_m) v(xdut.sl_p) v(xdut.sl_m) v(p1e) v(p2e)
.tran {period/8} {tstop} 0 20n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xdut.clk) v(xdut.su_p) v(xdut.su_m) v(xdut.sl_p) v(xdut.sl_m)
linearize v(y1p) v(y1m) v(srcp) v(srcm)
let v1 = v(srcp) - v(srcm)
wrdata codes.txt v(y1p) v(y1m) v1
rusage time
.endc
.end
