Two power-ups of bensup_array at one condition without noise: the start-up pattern must repeat
.param tvdd=100u thold=100n tpu=5u toff=1u vlo=0 vhi=0 tfine=0.1n
.param tup={tvdd + thold}
.csparam tvdd={tvdd} thold={thold} tpu={tpu} toff={toff} vlo={vlo} vhi={vhi} tfine={tfine}

* VDD RAMP WITH PWR_EN LOW, THEN TWO POWER-UPS
VDD vdd 0 PWL(0 0 {tvdd} {vdd})
VPWR pwr_en 0 PWL(0 0 {tup} 0 {tup + 1n} {vdd} {tup + tpu} {vdd} {tup + tpu + 1n} 0
+ {tup + tpu + toff} 0 {tup + tpu + toff + 1n} {vdd})
* the reset state of the other inputs
VLOW low 0 0
* breakpoints only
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
* node names of the extracted netlist, where xa/q_r_c becomes xa_q_r_c
set array = xdut.
set cells = xdut.xa_
* the switch's nodes, the sequencer's and the wordline foot, printed at each
* edge and at the start of each ramp
set state = ( xsw_a xsw_b xsw_s xsw_sm xsw_x xsw_y xsw_ref xsw_ci xsw_d xsw_clb xsw_km xsw_g
+ xsw_g2 xsw_g3 xsw_g5 xsw_henb xsw_na xsw_nb xsw_pa xsw_pb xsw_ns xsw_ps xsw_tn xsw_tp xsw_ol
+ xsw_vpk hen clamp wl_en wl_foot wl0 xseq_p xseq_p1 xseq_p2 xseq_xd1_m xseq_xd2_m )
let starts = vector(2)
let starts[0] = tvdd + thold
let starts[1] = starts[0] + tpu + toff
let t_pu = tpu
* a little past the end, so that the end of each power-up is a corner of its own
let t_end = starts[1] + tpu + 5n
* The decision window: vlo and vhi where given, else by temperature, the window
* bench's for a 1 mV cell at tt over ramps of 500 ns to 1 us and 1.62 to
* 1.98 V, 0.1 V lower, for cells of larger offset, and 0.05 V higher
let v_lo = vlo
let v_hi = vhi
if v_lo = 0
  if $temp = -40
    let v_lo = 0.98
    let v_hi = 1.29
  end
  if $temp = 27
    let v_lo = 0.69
    let v_hi = 1.03
  end
  if $temp = 125
    let v_lo = 0.34
    let v_hi = 0.69
  end
end
if v_lo = 0
  echo determinism: no decision window at $temp C
  quit 1
end
let v_pause = v_lo - 0.05
let v_half = v_lo / 2
let t_fine = tfine
let t_coarse = 5n
let fine_first = vector(2)
let fine_last = vector(2)

* COARSE BREAKPOINTS, 5 NS FROM THE END OF THE VDD RAMP ON
* With steps of up to 145 ns in the off time, trapezoidal ringing of -+6 mV on
* VDDA, from one time point to the next, was still there when PWR_EN rose
* again. The hold before the first edge is stepped as finely, so the state at
* the first edge is not ringing either.
let count = floor((t_end - tvdd) / t_coarse) + 1
let times = vector(count) * t_coarse + tvdd
let corners = vector(2 * count) * 0
let index = 0
while index < count
  let corners[2 * index] = times[index]
  let index = index + 1
end
alter @vbp[pwl] = corners

* Every source is at 0 V at time 0, so the all-zero start is the operating
* point; uic takes it, as in the supply bench.
* The run stops 50 mV below v_lo and 50 mV above v_hi after each PWR_EN edge;
* the breakpoints are fine between the two stops.
let v_top = v_hi + 0.05
let start0 = starts[0]
let start1 = starts[1]
stop when time > $&start0 when v({$array}vdda) > $&v_pause
stop when time > $&start0 when v({$array}vdda) > $&v_top
stop when time > $&start1 when v({$array}vdda) > $&v_pause
stop when time > $&start1 when v({$array}vdda) > $&v_top

* SAVED NODES
* after the two stops, because save and stop share one numbering
save vdd {$array}vdda
foreach node $state
  save {$array}$node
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

tran 1u $&t_end 0 1u uic
set run = $curplot

* FINE BREAKPOINTS BETWEEN THE TWO STOPS OF EACH EDGE
* A PWL source sets its next breakpoint only when the run stands on one of its
* corners, so each new list keeps the old corners up to the next one but one,
* unchanged, and goes on from there: in fine corners over 1 us at the lower
* stop, which the upper stop cuts short, and in coarse ones to the end at the
* upper stop. The list is built in the const plot, where a statement takes
* microseconds rather than the milliseconds it takes beside the run's vectors.
setplot const
let number = 1
while number le 4
  setplot {$run}
  let t_stop = time[length(time) - 1]
  setplot const
  let stopped = {$run}.t_stop
  let kept = floor(length(times) - mean(times gt stopped) * length(times) + 0.5) + 2
  let kept = (kept + length(times) - abs(kept - length(times))) / 2
  let last = times[kept - 1]
  let edge = floor((number - 1) / 2)
  if number - 2 * floor(number / 2) = 1
    let fine_first[edge] = last - starts[edge]
    let fine = floor(1u / t_fine)
  else
    let fine_last[edge] = last - starts[edge]
    let fine = 0
  end
  let coarse = floor((t_end - last - fine * t_fine) / t_coarse)
  let count = kept + fine + coarse
  let fresh = vector(count) * 0
  let index = 0
  while index < kept
    let fresh[index] = times[index]
    let index = index + 1
  end
  while index < kept + fine
    let fresh[index] = last + (index - kept + 1) * t_fine
    let index = index + 1
  end
  let base = last + fine * t_fine
  while index < count
    let fresh[index] = base + (index - kept - fine + 1) * t_coarse
    let index = index + 1
  end
  let times = fresh
  let corners = vector(2 * count) * 0
  let index = 0
  while index < count
    let corners[2 * index] = times[index]
    let index = index + 1
  end
  alter @vbp[pwl] = corners
  setplot {$run}
  delete $&const.number
  resume
  setplot const
  let number = number + 1
end
setplot {$run}
rusage time tranpoints

* STATE AT EACH PWR_EN EDGE, BITS AT THE END OF EACH POWER-UP
* The state is the largest |V| of VDDA, the bitlines and the storage nodes.
* A bit is the sign of Q - QB. The first power-up's bits go out as
* benches/study/array_bits.py reads them, the second's as "again bits".
let full = v(vdd)[length(time) - 1]
let bits = vector(512) * 0
let edge = 0
while edge < 2
  let start = starts[edge]
  * The edge is a corner of PWR_EN, but a corner can land a hair before its
  * own time, so the state there is interpolated between the time points on
  * either side of it.
  let start_at = floor(length(time) - mean(time ge (start - 1p)) * length(time) + 0.5)
  let start_weight = (start - time[start_at - 1]) / (time[start_at] - time[start_at - 1])
  let finish = start + t_pu
  let end_at = floor(length(time) - mean(time ge (finish - 1p)) * length(time) + 0.5)
  let end_weight = (finish - time[end_at - 1]) / (time[end_at] - time[end_at - 1])
  let trace = v({$array}vdda)
  let vdda_clear = abs(trace[start_at - 1] + start_weight * (trace[start_at] - trace[start_at - 1]))
  let bitline_clear = 0
  let column = 0
  while column < 16
    let trace = v(bl{$&column})
    let high = abs(trace[start_at - 1] + start_weight * (trace[start_at] - trace[start_at - 1]))
    let bitline_clear = (bitline_clear + high + abs(bitline_clear - high)) / 2
    let trace = v(blb{$&column})
    let high = abs(trace[start_at - 1] + start_weight * (trace[start_at] - trace[start_at - 1]))
    let bitline_clear = (bitline_clear + high + abs(bitline_clear - high)) / 2
    let column = column + 1
  end
  let node_clear = 0
  let ones = 0
  let undecided = 0
  let row = 0
  while row < 16
    set row_bits = ( )
    let column = 0
    while column < 16
      let vq = v({$cells}q_{$&row}_{$&column})
      let vqb = v({$cells}qb_{$&row}_{$&column})
      let high = abs(vq[start_at - 1] + start_weight * (vq[start_at] - vq[start_at - 1]))
      let node_clear = (node_clear + high + abs(node_clear - high)) / 2
      let high = abs(vqb[start_at - 1] + start_weight * (vqb[start_at] - vqb[start_at - 1]))
      let node_clear = (node_clear + high + abs(node_clear - high)) / 2
      let split = vq - vqb
      let split = split[end_at - 1] + end_weight * (split[end_at] - split[end_at - 1])
      let bit = split gt 0
      let bits[256 * edge + 16 * row + column] = bit
      let ones = ones + bit
      let undecided = undecided + (abs(split) lt full / 2)
      set row_bits = ( $row_bits $&bit )
      let column = column + 1
    end
    if edge = 0
      echo bits row $&row : $row_bits
    else
      echo again bits row $&row : $row_bits
    end
    let row = row + 1
  end

  * VDDA TIMING FROM THE PWR_EN EDGE, AND THE FINE WINDOW AGAINST IT
  let v10 = 0.1 * full
  let v90 = 0.9 * full
  let finish = start + t_pu
  meas tran t10 when v({$array}vdda)=$&v10 rise=1 from=$&start
  meas tran t90 when v({$array}vdda)=$&v90 rise=1 from=$&start
  meas tran t_lo when v({$array}vdda)=$&v_lo rise=1 from=$&start
  meas tran t_hi when v({$array}vdda)=$&v_hi rise=last from=$&start to=$&finish

  * STATE AT THE EDGE AND AT THE START OF THE RAMP (VDDA AT 10 %)
  * Each value is interpolated between the time points on either side; the
  * edge is a corner of PWR_EN, so a time point of its own.
  let instants = vector(2)
  let instants[0] = start
  let instants[1] = t10
  let which = 0
  while which < 2
    if which = 0
      set label = pwr_en
    else
      set label = ramp
    end
    let number = edge + 1
    let at_time = instants[which]
    let index = floor(length(time) - mean(time ge at_time) * length(time) + 0.5)
    let below = index - 1
    let weight = (at_time - time[below]) / (time[index] - time[below])
    foreach node $state
      let value = v({$array}$node)
      let value = value[below] + weight * (value[index] - value[below])
      echo state edge $&number at $label $node $&value
    end
    let split_max = 0
    let node_low = 1
    let node_high = -1
    let row = 0
    while row < 16
      set row_splits = ( )
      let column = 0
      while column < 16
        let vq = v({$cells}q_{$&row}_{$&column})
        let vqb = v({$cells}qb_{$&row}_{$&column})
        let vq = vq[below] + weight * (vq[index] - vq[below])
        let vqb = vqb[below] + weight * (vqb[index] - vqb[below])
        let split = (vq - vqb) * 1e3
        let split_max = (split_max + abs(split) + abs(split_max - abs(split))) / 2
        let node_low = (node_low + vq - abs(node_low - vq)) / 2
        let node_low = (node_low + vqb - abs(node_low - vqb)) / 2
        let node_high = (node_high + vq + abs(node_high - vq)) / 2
        let node_high = (node_high + vqb + abs(node_high - vqb)) / 2
        set row_splits = ( $row_splits $&split )
        let column = column + 1
      end
      echo split mv edge $&number at $label row $&row : $row_splits
      let row = row + 1
    end
    let split_max_mv = split_max
    let node_low_mv = node_low * 1e3
    let node_high_mv = node_high * 1e3
    echo state edge $&number at $label split_max_mv $&split_max_mv node_low_mv $&node_low_mv node_high_mv $&node_high_mv
    let which = which + 1
  end

  let start_ns = (t10 - start) * 1e9
  let rise_ns = (t90 - t10) * 1e9
  let lead_ns = (t_lo - start - fine_first[edge]) * 1e9
  let margin_ns = (start + fine_last[edge] - t_hi) * 1e9
  if edge = 0
    echo ones_count = $&ones
    echo undecided_count = $&undecided
    let ones_pct_first = 100 * ones / 256
    let undecided_first = undecided
    let vdda_first_mv = vdda_clear * 1e3
    let bitline_first_mv = bitline_clear * 1e3
    let node_first_mv = node_clear * 1e3
    let start_first_ns = start_ns
    let rise_first_ns = rise_ns
    let fine_lead_first_ns = lead_ns
    let fine_margin_first_ns = margin_ns
  else
    let ones_pct_second = 100 * ones / 256
    let undecided_second = undecided
    let vdda_second_mv = vdda_clear * 1e3
    let bitline_second_mv = bitline_clear * 1e3
    let node_second_mv = node_clear * 1e3
    let start_second_ns = start_ns
    let rise_second_ns = rise_ns
    let fine_lead_second_ns = lead_ns
    let fine_margin_second_ns = margin_ns
  end
  let edge = edge + 1
end

* PATTERNS AGAINST EACH OTHER
let differing_bits = 0
let cell = 0
while cell < 256
  let differing_bits = differing_bits + (bits[cell] ne bits[256 + cell])
  let cell = cell + 1
end
print differing_bits ones_pct_first ones_pct_second undecided_first undecided_second
print vdda_first_mv bitline_first_mv node_first_mv vdda_second_mv bitline_second_mv node_second_mv
print start_first_ns start_second_ns rise_first_ns rise_second_ns
print fine_lead_first_ns fine_lead_second_ns fine_margin_first_ns fine_margin_second_ns
.endc
.end
