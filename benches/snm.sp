Read SNM butterfly of the centre cell, two bitcell_probe copies
* XA: Q forced by the sweep, QB read. XB: QB forced by the sweep, Q read.
* Centre wordline high, both bitlines of every column at VDD, outer wordlines low.

VDD vdd 0 {vdd}
VSW sw 0 PWL(0 0 1u 0 51u {vdd})

*   BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XA vdd vdd vdd vdd vdd vdd 0 vdd 0 sw qb_a vdd 0 bitcell_probe
XB vdd vdd vdd vdd vdd vdd 0 vdd 0 q_b sw vdd 0 bitcell_probe

* The sweep is a slow ramp, not a dc sweep. Under ngbehavior=hsa, which signoff
* sets, a dc sweep restarts Newton at every point and took 12 s a run at 5 mV
* steps; the 50 us ramp reads 0.01 to 0.3 mV above the dc sweep in 2 s (KLU).
* Gear integration, because the trapezoidal rule rang on the steep part of the
* curve at 1.4 V, -40 C (59 of 60 fs samples turned back). The sweep holds 0 V
* for 1 us, and only the ramp is saved: at the first steps of a run gear left
* wiggles of 0.1 mV that turned 3 of 60 fs curves back.
.option klu method=gear
.control
set wr_singlescale
set wr_vecnames
tran 50n 51u 1u 50n
let sweep = v(sw)
setscale sweep
wrdata butterfly.txt v(qb_a) v(q_b)
.endc
.end
