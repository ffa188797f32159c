kT/C charge on the probe's centre cell at a supply of 0.1 V
* Run by benches/noise_run.sh, which puts signoff's header, the extracted
* bitcell_probe, the noise sizing of the process and the noise subcircuits
* above this line.
*
* Two copies of the probe stand at a supply of 0.1 V with every wordline low
* and every bitline at the supply. A gate pulse of unit area comes at 40 ns
* and another at 140 ns, in two intervals of ktc_hold.
* - Copy 1 takes the charge of ktc_inject for mode voltages of 1.5 mV each,
*   which by hand is +3 mV on Q and 0 on QB. It prints the step of each node
*   across the first pulse and inject_error_pct, the error of the Q step
*   against 3 mV in percent.
* - Copy 2 takes ktc_charge, the drawn charge of the start-up benches. It
*   prints the differential step of each pulse and fresh_draws, 1 when the two
*   differ by more than 1 uV.
.param vsup=0.1

VDD vdd 0 {vsup}
EBL bl 0 vdd 0 1
* one pulse of unit area (1e9 for 1 ns between edges of 0.1 ns) in each of the
* first two hold intervals
VGATE gate 0 PWL(0 0 40n 0 40.1n 1e9 41n 1e9 41.1n 0 140n 0 140.1n 1e9 141n 1e9 141.1n 0)

*  BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XP1 bl bl bl bl bl bl 0 0 0 q1 qb1 vdd 0 bitcell_probe
VC vc 0 1.5m
VD vd 0 1.5m
XI1 q1 qb1 0 gate vc vd ktc_inject

XP2 bl bl bl bl bl bl 0 0 0 q2 qb2 vdd 0 bitcell_probe
XK2 q2 qb2 0 gate ktc_charge
EDIFF2 diff2 0 q2 qb2 1

.option gmin=1e-15
.tran 0.1n 200n 0 0.1n
.control
run
meas tran q1_before find v(q1) at=39n
meas tran q1_after find v(q1) at=43n
meas tran qb1_before find v(qb1) at=39n
meas tran qb1_after find v(qb1) at=43n
meas tran d2_0 find v(diff2) at=39n
meas tran d2_1 find v(diff2) at=43n
meas tran d2_2 find v(diff2) at=139n
meas tran d2_3 find v(diff2) at=143n
let inject_q_mv = (q1_after - q1_before) * 1e3
let inject_qb_mv = (qb1_after - qb1_before) * 1e3
let inject_error_pct = abs(inject_q_mv - 3) / 3 * 100
let draw_1_mv = (d2_1 - d2_0) * 1e3
let draw_2_mv = (d2_3 - d2_2) * 1e3
let fresh_draws = abs(draw_1_mv - draw_2_mv) gt 1e-3
print inject_q_mv inject_qb_mv inject_error_pct draw_1_mv draw_2_mv fresh_draws
.endc
.end
