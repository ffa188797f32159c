Read SNM butterfly by a dc sweep, the check of the ramp in the snm bench
* As benches/snm.sp, swept in 2 mV dc steps. Under ngbehavior=hsa each point
* restarts Newton, so a run takes about 30 s.

VDD vdd 0 {vdd}
VSW sw 0 0
.csparam supply={vdd}

*   BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XA vdd vdd vdd vdd vdd vdd 0 vdd 0 sw qb_a vdd 0 bitcell_probe
XB vdd vdd vdd vdd vdd vdd 0 vdd 0 q_b sw vdd 0 bitcell_probe

.option klu
.control
set wr_singlescale
set wr_vecnames
dc VSW 0 $&supply 2m
let sweep = v(sw)
setscale sweep
wrdata butterfly.txt v(qb_a) v(q_b)
.endc
.end
