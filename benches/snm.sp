Read SNM butterfly of the centre cell, two bitcell_probe copies
* XA: Q forced by the sweep, QB read. XB: QB forced by the sweep, Q read.
* Centre wordline high, both bitlines of every column at VDD, outer wordlines low.

VDD vdd 0 {vdd}
VSW sw 0 PWL(0 0 50u {vdd})

*   BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XA vdd vdd vdd vdd vdd vdd 0 vdd 0 sw qb_a vdd 0 bitcell_probe
XB vdd vdd vdd vdd vdd vdd 0 vdd 0 q_b sw vdd 0 bitcell_probe

* The sweep is a slow ramp, not a dc sweep. Under ngbehavior=hsa, which signoff
* sets, a dc sweep restarts Newton at every point and took 12 s a run at 5 mV
* steps; the 50 us ramp reads 0.01 to 0.3 mV above the dc sweep in 2 s (KLU).
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 50n 50u 0 50n
let sweep = v(sw)
setscale sweep
wrdata butterfly.txt v(qb_a) v(q_b)
.endc
.end
