Storage-node noise subcircuit driving an RC node, for the hand check of rms_ratio
* Run through benches/noise_run.sh with a header of only .temp 27 and an empty
* netlist, at process tt. VDDA stands at 0.8 V, so each source puts the
* table's density at 0.8 V and 27 C into its node. Q is an RC node of 1 MOhm
* and 50 fF (pole 3.2 MHz); QB sits on the same RC behind the measuring band
* of benches/noise.sp. The test compares the rms of both with the density
* integrated by hand.
VDDA vdda 0 0.8
RQ q 0 1meg noisy=0
CQ q 0 50f
RQB qb 0 1meg noisy=0
CQB qb 0 50f
XN q qb vdda 0 storage_noise

.param f_high = {0.05 / noise_step} f_low = {0.025 / noise_step}
EB1 b1 0 qb 0 1
CB1 b1 b2 {1 / (6.2831853 * f_low)}
RB2 b2 0 1 noisy=0
EB3 b3 0 b2 0 1
CB3 b3 b4 {1 / (6.2831853 * f_low)}
RB4 b4 0 1 noisy=0
EB5 b5 0 b4 0 1
RB6 b5 qbband 1 noisy=0
CB6 qbband 0 {1 / (6.2831853 * f_high)}

VPSTEP pstep 0 {noise_step}
BDENS dens 0 V = storage_noise_density(V(vdda))

.control
op
let step = v(pstep)
let density = v(dens)
let t_settle = 200 * step
let t_stop = (200 + 40000) * step
set step_text = "$&step"
set settle_text = "$&t_settle"
set stop_text = "$&t_stop"
set density_text = "$&density"
tran $step_text $stop_text 0 $step_text
meas tran q_rms rms v(q) from=$settle_text to=$stop_text
meas tran q_mean avg v(q) from=$settle_text to=$stop_text
meas tran band_rms rms v(qbband) from=$settle_text to=$stop_text
meas tran band_mean avg v(qbband) from=$settle_text to=$stop_text
let node_rms_uv = sqrt(q_rms^2 - q_mean^2) * 1e6
let band_rms_uv = sqrt(band_rms^2 - band_mean^2) * 1e6
let density_a = $density_text
let step_s = $step_text
print density_a step_s node_rms_uv band_rms_uv
.endc
.end
