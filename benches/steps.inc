* The deck that includes this defines period, has its rising clock edges at period/4 and its falling edges at
* 3*period/4, and limits the .tran step to 20 ns.

* SIMULATOR WORKAROUND, NOT PART OF THE CIRCUIT
* In the whole circuit ngspice stepped about 1 ns across a strobe release, and up to 90 ns inside a phase, and
* Newton then carried set-reset latches across their metastable point: codes changed between decisions or read
* both-high, although the same decisions hold with short steps. This source drives only its own resistor. Its
* corners every 1 ns over the 41 ns after each clock edge are breakpoints, and ngspice starts each step after a
* breakpoint at a tenth of the gap to the next one, so the steps stay short over the phase edges and nowhere else.
.param e1={period/4} e2={3*period/4}
vcomb comb 0 pwl(
+ 0 0 {e1-1e-9} 1 {e1} 0 {e1+1e-9} 1 {e1+2e-9} 0 {e1+3e-9} 1 {e1+4e-9} 0 {e1+5e-9} 1
+ {e1+6e-9} 0 {e1+7e-9} 1 {e1+8e-9} 0 {e1+9e-9} 1 {e1+10e-9} 0 {e1+11e-9} 1 {e1+12e-9} 0 {e1+13e-9} 1
+ {e1+14e-9} 0 {e1+15e-9} 1 {e1+16e-9} 0 {e1+17e-9} 1 {e1+18e-9} 0 {e1+19e-9} 1 {e1+20e-9} 0 {e1+21e-9} 1
+ {e1+22e-9} 0 {e1+23e-9} 1 {e1+24e-9} 0 {e1+25e-9} 1 {e1+26e-9} 0 {e1+27e-9} 1 {e1+28e-9} 0 {e1+29e-9} 1
+ {e1+30e-9} 0 {e1+31e-9} 1 {e1+32e-9} 0 {e1+33e-9} 1 {e1+34e-9} 0 {e1+35e-9} 1 {e1+36e-9} 0 {e1+37e-9} 1
+ {e1+38e-9} 0 {e1+39e-9} 1 {e1+40e-9} 0 {e2-1e-9} 1 {e2} 0 {e2+1e-9} 1 {e2+2e-9} 0 {e2+3e-9} 1
+ {e2+4e-9} 0 {e2+5e-9} 1 {e2+6e-9} 0 {e2+7e-9} 1 {e2+8e-9} 0 {e2+9e-9} 1 {e2+10e-9} 0 {e2+11e-9} 1
+ {e2+12e-9} 0 {e2+13e-9} 1 {e2+14e-9} 0 {e2+15e-9} 1 {e2+16e-9} 0 {e2+17e-9} 1 {e2+18e-9} 0 {e2+19e-9} 1
+ {e2+20e-9} 0 {e2+21e-9} 1 {e2+22e-9} 0 {e2+23e-9} 1 {e2+24e-9} 0 {e2+25e-9} 1 {e2+26e-9} 0 {e2+27e-9} 1
+ {e2+28e-9} 0 {e2+29e-9} 1 {e2+30e-9} 0 {e2+31e-9} 1 {e2+32e-9} 0 {e2+33e-9} 1 {e2+34e-9} 0 {e2+35e-9} 1
+ {e2+36e-9} 0 {e2+37e-9} 1 {e2+38e-9} 0 {e2+39e-9} 1 {e2+40e-9} 0 {period} 0
+ ) r=0
rcomb comb 0 1k

* INTEGRATION
* Plain trapezoidal steps much longer than a latch's time constant let a kicked latch ring through its metastable
* point. xmu below 0.5 adds backward-Euler damping. KLU is 10 to 20 % faster than the default sparse solver here.
.option xmu=0.4
.option klu
