Decision window of the probe's centre cell on a linear supply ramp
* The supply ramps from 0 V to {vdd} in tramp, every wordline stays low and
* every bitline follows the supply, as at power-up. The centre cell starts
* with Q 1 mV above QB, held on the nodes while the supply is still too low
* for any device to conduct, as a charge or an offset of 1 mV would set it.
* The bench prints the supply at which Q - QB passes 10 mV and 300 mV and
* the time between the two, run without mismatch so that the 1 mV decides,
* and Q - QB at the end.
.param tramp=1u tmax=0.1n

VDD vdd 0 PWL(0 0 {tramp} {vdd})
EBL bl 0 vdd 0 1

*  BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XP bl bl bl bl bl bl 0 0 0 q qb vdd 0 bitcell_probe

* The default gmin of 1e-12 S is larger than the cold leakage.
.option gmin=1e-15
.ic v(q)=1m v(qb)=0
.tran {tmax} {1.2*tramp} 0 {tmax}

.control
run
let diff = v(q) - v(qb)
* the sign at the end shows a cell that went the wrong way
let final_diff_mv = diff[length(diff) - 1] * 1e3
print final_diff_mv
meas tran t_start when diff=10m cross=1
meas tran t_end when diff=300m cross=1
meas tran window_low_v find v(vdd) when diff=10m cross=1
meas tran window_high_v find v(vdd) when diff=300m cross=1
let window_ns = (t_end - t_start) * 1e9
print window_ns
.endc
.end
