Power-up of bensup_array: a VDD ramp with PWR_EN low, a power-up and a power-down
* VDD ramps from 0 V to {vdd} over tvdd (1 ms) with PWR_EN low, and PRE_N, WLE
* and every SEL low, the tile's reset state. PWR_EN rises thold (100 ns) after
* the VDD ramp and falls 6 us later, and the run ends 1 us after that. The
* step is at most tvstep (1 us) until PWR_EN rises. No noise.
* Prints:
*   vdda_vdd_ramp_max_mv  the largest VDDA during the VDD ramp (design review DR16)
*   off_max_mv            the largest |V| of VDDA, every bitline and every storage
*                         node at the end of the VDD ramp, and when PWR_EN rises
*                         100 ns after a VDD ramp of 1 us (row array_off)
*   off_slow_mv, off_fast_mv  the two apart
*   edge_max_mv           the same as off_slow_mv when PWR_EN rises, and the
*                         switch's nodes then
*   release_hold_ns       after the VDD ramp of 1 us, PWR_EN rising to WL_EN over
*                         half: the sequencer holds the release until READY.
*                         WL_EN stays high from READY's first rise, so this does
*                         not show a dip of READY that restarts the release
*   read_wait_ns          after the VDD ramp of 1 us, PWR_EN rising to VDDA over
*                         90 % of VDD: the wait before the first read
*   rise_ns               10 to 90 % rise time of VDDA after PWR_EN rises (row array_ramp)
*   start_ns              time from PWR_EN to 10 % of VDDA
*   clean_min_mv          the most negative VDDA, bitline or storage node from
*                         PWR_EN rising to the power-down (row array_clean)
*   vdda_fall_mv          every fall of VDDA from one time point to the next
*                         over the same time, added up (row array_monotonic)
*   down_peak_ma          the peak VDD current in the 500 ns after PWR_EN falls
*   wl_down_ns, clamp_after_wl_ns, drive_after_clamp_ns
*                         the release order: PWR_EN to WL0 under 10 %, then to
*                         CLAMP under half, then to HEN over half
*   clamp_after_header_ns, wl_after_clamp_ns, vdda_at_wl_up_mv
*                         the power-down order: the header's gate over 95 % to
*                         CLAMP over half, then to WL0 over half, and VDDA then
* The storage nodes are the array core's, xdut.xa_q_r_c in the extracted
* netlist, where xa/q_r_c of the schematic becomes xa_q_r_c.
.param tvdd=1m thold=100n tvstep=1u tfast=1u tfasthold=100n
.param tup={tvdd + thold} tdown={tup + 6u} tend={tdown + 1u}
.csparam tvdd={tvdd} thold={thold} tup={tup} tdown={tdown} tend={tend} tvstep={tvstep}
.csparam tfast={tfast} tfasthold={tfasthold} vfull={vdd}

VDD vdd 0 PWL(0 0 {tvdd} {vdd})
VPWR pwr_en 0 PWL(0 0 {tup} 0 {tup + 1n} {vdd} {tdown} {vdd} {tdown + 1n} 0)
* the reset state of the other inputs
VLOW low 0 0
* breakpoints every 5 ns from PWR_EN rising to the end, from a source that drives nothing
VBP bp 0 PWL(0 0 1 0)
RBP bp 0 1k

XDUT low low low low low low low low low low low low low low low low low pwr_en low
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ vdd 0 bensup_array

* The default gmin of 1e-12 S is larger than the cold leakage.
.option gmin=1e-15
* KLU factors the 11824 equations of the extracted bensup_array 7 times faster
* than the default solver, and a run 2.8 times faster.
.option klu

.control
set cells = xdut.xa_
set switch = ( a b s sm x y ref ci d clb km g g2 g3 g5 henb na nb pa pb ns ps tn tp ol vpk )
* the times of the .param line
let t_vdd = tvdd
let t_up = tup
let t_down = tdown
let t_end = tend
let points = floor((t_end - t_up) / 5n) + 1
let corners = vector(2 * points)
let point = 0
while point < points
  let corners[2 * point] = t_up + point * 5n
  let corners[2 * point + 1] = 0
  let point = point + 1
end
alter @vbp[pwl] = corners

* SAVED NODES
* Every node of the extracted array over a 1 ms ramp at 10 ns steps would
* take about 9 GB.
save vdd vdd#branch xdut.vdda xdut.wl0 xdut.clamp xdut.hen xdut.wl_en
foreach node $switch
  save xdut.xsw_$node
end
let column = 0
while column < 16
  save bl{$&column} blb{$&column}
  let column = column + 1
end
let row = 0
while row < 16
  let column = 0
  while column < 16
    save {$cells}q_{$&row}_{$&column} {$cells}qb_{$&row}_{$&column}
    let column = column + 1
  end
  let row = row + 1
end

set nodes = ( xdut.vdda )
let column = 0
while column < 16
  set nodes = ( $nodes bl{$&column} blb{$&column} )
  let column = column + 1
end
let row = 0
while row < 16
  let column = 0
  while column < 16
    set nodes = ( $nodes {$cells}q_{$&row}_{$&column} {$cells}qb_{$&row}_{$&column} )
    let column = column + 1
  end
  let row = row + 1
end

* FAST VDD RAMP, A RUN OF ITS OWN
* VDD over tfast with PWR_EN low, PWR_EN tfasthold after it, until 8 us later
let t_fast_up = tfast + tfasthold
let t_fast_end = t_fast_up + 8u
let ramp = vector(4) * 0
let ramp[2] = tfast
let ramp[3] = vfull
alter @vdd[pwl] = ramp
let edge = vector(6) * 0
let edge[2] = t_fast_up
let edge[4] = t_fast_up + 1n
let edge[5] = vfull
alter @vpwr[pwl] = edge
* Every source is at 0 V at time 0, so the all-zero start is the operating
* point; uic takes it, where the operating-point search failed at ss.
tran 1u $&t_fast_end 0 10n uic
* the state when PWR_EN rises, interpolated as below
let fast_at = floor(length(time) - mean(time ge (t_fast_up - 1p)) * length(time) + 0.5)
let fast_weight = (t_fast_up - time[fast_at - 1]) / (time[fast_at] - time[fast_at - 1])
let off_fast = 0
foreach node $nodes
  let trace = v($node)
  let high = abs(trace[fast_at - 1] + fast_weight * (trace[fast_at] - trace[fast_at - 1]))
  let off_fast = (off_fast + high + abs(off_fast - high)) / 2
end
let half = 0.5 * vfull
meas tran t_release when v(xdut.wl_en)=$&half rise=1 from=$&t_fast_up
let high_fast = 0.9 * vfull
meas tran t_fast90 when v(xdut.vdda)=$&high_fast rise=1 from=$&t_fast_up
set fast = $curplot
setplot const
let off_fast_mv = {$fast}.off_fast * 1e3
let release_hold_ns = ({$fast}.t_release - t_fast_up) * 1e9
let read_wait_ns = ({$fast}.t_fast90 - t_fast_up) * 1e9
destroy {$fast}

* VDD RAMP OF TVDD, POWER-UP AND POWER-DOWN
let ramp[2] = t_vdd
alter @vdd[pwl] = ramp
let edge = vector(10) * 0
let edge[2] = t_up
let edge[4] = t_up + 1n
let edge[5] = vfull
let edge[6] = t_down
let edge[7] = vfull
let edge[8] = t_down + 1n
alter @vpwr[pwl] = edge
tran 1u $&t_end 0 $&tvstep uic

* VDD RAMP WITH PWR_EN LOW
meas tran vdda_ramp_max max v(xdut.vdda) from=0 to=$&t_vdd
let vdda_vdd_ramp_max_mv = vdda_ramp_max * 1e3
* VALUES AT THE END OF THE VDD RAMP AND WHEN PWR_EN RISES
* Each is interpolated between the time points on either side of its
* instant. A corner of a source can land a hair before its own time, and a
* mask of the points at that time then came out empty, which read as 0 V.
let off_at = floor(length(time) - mean(time ge (t_vdd - 1p)) * length(time) + 0.5)
let off_weight = (t_vdd - time[off_at - 1]) / (time[off_at] - time[off_at - 1])
let edge_at = floor(length(time) - mean(time ge (t_up - 1p)) * length(time) + 0.5)
let edge_weight = (t_up - time[edge_at - 1]) / (time[edge_at] - time[edge_at - 1])
* from PWR_EN rising to the power-down
let up = (time ge t_up) * (time le t_down)
let off_max = 0
let edge_max = 0
let clean_min = 0
foreach node $nodes
  let trace = v($node)
  let high = abs(trace[off_at - 1] + off_weight * (trace[off_at] - trace[off_at - 1]))
  let off_max = (off_max + high + abs(off_max - high)) / 2
  let high = abs(trace[edge_at - 1] + edge_weight * (trace[edge_at] - trace[edge_at - 1]))
  let edge_max = (edge_max + high + abs(edge_max - high)) / 2
  let low = vecmin(trace * up)
  let clean_min = (clean_min + low - abs(clean_min - low)) / 2
end
let off_slow_mv = off_max * 1e3
let off_max_mv = (off_slow_mv + off_fast_mv + abs(off_slow_mv - off_fast_mv)) / 2
let edge_max_mv = edge_max * 1e3
let clean_min_mv = clean_min * 1e3

* SWITCH AT THE EDGE
foreach node $switch
  let trace = v(xdut.xsw_$node)
  let value = trace[edge_at - 1] + edge_weight * (trace[edge_at] - trace[edge_at - 1])
  echo switch at edge xsw_$node $&value
end

* POWER-UP
meas tran vdd_final find v(vdd) at=$&t_up
let v10 = 0.1 * vdd_final
let v90 = 0.9 * vdd_final
meas tran t10 when v(xdut.vdda)=$&v10 rise=1 from=$&t_up
meas tran t90 when v(xdut.vdda)=$&v90 rise=1 from=$&t_up
let rise_ns = (t90 - t10) * 1e9
let start_ns = (t10 - t_up) * 1e9

* MONOTONIC: EVERY FALL OF VDDA BETWEEN TWO TIME POINTS WHILE PWR_EN IS HIGH, ADDED UP
let last = length(time) - 1
let va = v(xdut.vdda)
let step = va[1,last] - va[0,last - 1]
let inside = up[1,last] * up[0,last - 1]
let falls = (abs(step) - step) / 2 * inside
let vdda_fall_mv = mean(falls) * length(falls) * 1e3

* RELEASE ORDER: wordlines down (WL0 under 10 %), clamps off (CLAMP under
* half), gate drive on (HEN over half); on power-down the header off (its
* gate over 95 %), the clamps on, the wordlines up (WL0 over half)
let half = 0.5 * vdd_final
let tenth = 0.1 * vdd_final
let nearly = 0.95 * vdd_final
meas tran t_wl_down when v(xdut.wl0)=$&tenth fall=1 from=$&t_up
meas tran t_clamp_off when v(xdut.clamp)=$&half fall=1 from=$&t_up
meas tran t_hen_on when v(xdut.hen)=$&half rise=1 from=$&t_up
meas tran t_header_off when v(xdut.xsw_g)=$&nearly rise=1 from=$&t_down
meas tran t_clamp_on when v(xdut.clamp)=$&half rise=1 from=$&t_down
meas tran t_wl_up when v(xdut.wl0)=$&half rise=1 from=$&t_down
let wl_down_ns = (t_wl_down - t_up) * 1e9
let clamp_after_wl_ns = (t_clamp_off - t_wl_down) * 1e9
let drive_after_clamp_ns = (t_hen_on - t_clamp_off) * 1e9
let clamp_after_header_ns = (t_clamp_on - t_header_off) * 1e9
let wl_after_clamp_ns = (t_wl_up - t_clamp_on) * 1e9
meas tran vdda_wl_up find v(xdut.vdda) at=$&t_wl_up
let vdda_at_wl_up_mv = vdda_wl_up * 1e3

* POWER-DOWN
let ivdd = -i(vdd)
let t_peak = t_down + 500n
meas tran down_peak max ivdd from=$&t_down to=$&t_peak
let down_peak_ma = down_peak * 1e3

print vdda_vdd_ramp_max_mv off_max_mv off_slow_mv edge_max_mv rise_ns start_ns clean_min_mv vdda_fall_mv down_peak_ma
* the fast run's figures stand in the const plot, and print would name them so
echo off_fast_mv = $&off_fast_mv
echo release_hold_ns = $&release_hold_ns
echo read_wait_ns = $&read_wait_ns
print wl_down_ns clamp_after_wl_ns drive_after_clamp_ns clamp_after_header_ns wl_after_clamp_ns vdda_at_wl_up_mv
.endc
.end
