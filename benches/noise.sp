Storage-node noise of the probe's centre cell at static points of the decision window
* Run by benches/noise_run.sh, which puts signoff's header, the extracted
* bitcell_probe, the noise sizing of the process and the noise subcircuits
* above this line, and sets noise_step, window_low and window_high for the
* temperature of the run.
*
* At each of three supplies (the low end, the middle and the high end of the
* decision window of the process and temperature), one node of the centre
* cell is held at the cell's trip point and the other is free, so one inverter
* sits at its trip point with its output free. The free node then carries the
* noise of its own trnoise source, and its bandwidth is far below half the
* sample rate 1 / (2 noise_step). Both the transient and .noise look at the
* free node through one measuring band of noiseless elements, two high-pass
* sections at f_low and one low-pass section at f_high, well inside the
* trnoise band and near the regeneration bandwidth of the window. For each
* source the bench prints the rms of the band output in the transient over
* the rms that .noise of the devices predicts for the same output, rms_ratio.
.param vsup=1 vhold=0.5 rq=1e12 rqb=1e-3
.param f_high = {0.05 / noise_step} f_low = {0.025 / noise_step}

VDD vdd 0 {vsup}
EBL bl 0 vdd 0 1
* The held node is tied to VHOLD through 1 mOhm, the free one through 1 TOhm.
VHOLD hold 0 DC {vhold} AC 1
RQ q hold {rq} noisy=0
RQB qb hold {rqb} noisy=0

*  BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XP bl bl bl bl bl bl 0 0 0 q qb vdd 0 bitcell_probe
XN q qb vdd 0 storage_noise

* MEASURING BAND ON Q
EQ1 q1 0 q 0 1
CQ1 q1 q2 {1 / (6.2831853 * f_low)}
RQ2 q2 0 1 noisy=0
EQ3 q3 0 q2 0 1
CQ3 q3 q4 {1 / (6.2831853 * f_low)}
RQ4 q4 0 1 noisy=0
EQ5 q5 0 q4 0 1
RQ6 q5 qband 1 noisy=0
CQ6 qband 0 {1 / (6.2831853 * f_high)}
* MEASURING BAND ON QB
EB1 b1 0 qb 0 1
CB1 b1 b2 {1 / (6.2831853 * f_low)}
RB2 b2 0 1 noisy=0
EB3 b3 0 b2 0 1
CB3 b3 b4 {1 / (6.2831853 * f_low)}
RB4 b4 0 1 noisy=0
EB5 b5 0 b4 0 1
RB6 b5 qbband 1 noisy=0
CB6 qbband 0 {1 / (6.2831853 * f_high)}

* the parameters that the control section reads, on nodes that drive nothing
VPSTEP pstep 0 {noise_step}
VPLOW plow 0 {window_low}
VPHIGH phigh 0 {window_high}

* KLU takes a third of the time of the default solver in the transient, and
* .noise runs only with the default one
.option gmin=1e-15
.control
save v(pstep) v(plow) v(phigh)
op
let step = v(pstep)
* 6000 trnoise samples of record after 200 of settling
let t_settle = 200 * step
let t_stop = (200 + 6000) * step
let f_from = 0.025 / step / 100
let f_to = 0.05 / step * 30
set step_text = "$&step"
set settle_text = "$&t_settle"
set stop_text = "$&t_stop"
set from_text = "$&f_from"
set to_text = "$&f_to"
let low = v(plow)
let middle = (v(plow) + v(phigh)) / 2
let high = v(phigh)
set supplies = ( "$&low" "$&middle" "$&high" )
echo noise_step_s = $step_text

foreach supply $supplies
  * qb_free 1: Q held, the QB source measured; 0: QB held, the Q source
  foreach qb_free 1 0
    alterparam vsup = $supply
    if $qb_free eq 1
      alterparam rq = 1e-3
      alterparam rqb = 1e12
    else
      alterparam rq = 1e12
      alterparam rqb = 1e-3
    end
    alterparam vhold = 0
    reset

    * TRIP POINT: the free node follows the inverter while the held one is swept
    delete all
    save v(q) v(qb)
    dc vhold 0 $supply 2m
    meas dc trip when v(q)=v(qb)
    set trip_text = "$&trip"
    destroy all
    alterparam vhold = $trip_text
    reset

    * PREDICTION: device noise at the free node's band output
    delete all
    save all
    option sparse
    if $qb_free eq 1
      noise v(qbband) vhold dec 20 $from_text $to_text
    else
      noise v(qband) vhold dec 20 $from_text $to_text
    end
    let predicted = onoise_total
    set predicted_text = "$&predicted"
    destroy all

    * TRANSIENT: the trnoise sources alone, the devices noiseless
    delete all
    option klu
    if $qb_free eq 1
      save v(qbband)
      tran $step_text $stop_text 0 $step_text
      meas tran band_rms rms v(qbband) from=$settle_text to=$stop_text
      meas tran band_mean avg v(qbband) from=$settle_text to=$stop_text
    else
      save v(qband)
      tran $step_text $stop_text 0 $step_text
      meas tran band_rms rms v(qband) from=$settle_text to=$stop_text
      meas tran band_mean avg v(qband) from=$settle_text to=$stop_text
    end
    let static_supply_v = $supply
    let trip_v = $trip_text
    let band_rms_uv = sqrt(band_rms^2 - band_mean^2) * 1e6
    let predicted_rms_uv = $predicted_text * 1e6
    let rms_ratio = band_rms_uv / predicted_rms_uv
    if $qb_free eq 1
      echo source on QB
    else
      echo source on Q
    end
    print static_supply_v trip_v band_rms_uv predicted_rms_uv rms_ratio
    destroy all
  end
end
.endc
.end
