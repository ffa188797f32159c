Two power-ups of bensup_array at one condition without noise: the start-up pattern must repeat
.param tvdd=100u thold=100n tpu=5u toff=1u vlo=0.75 vhi=1.0 tfine=0.1n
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
let starts = vector(2)
let starts[0] = tvdd + thold
let starts[1] = starts[0] + tpu + toff
let t_pu = tpu
* a little past the end, so that the end of each power-up is a corner of its own
let t_end = starts[1] + tpu + 5n
let v_lo = vlo
let v_hi = vhi
let v_pause = vlo - 0.05
let v_half = vlo / 2
let t_fine = tfine
let t_coarse = 5n
* The first edge's corners run on through the off time. With steps of up to
* 145 ns there, trapezoidal ringing of -+6 mV on VDDA, from one time point to
* the next, was still there when PWR_EN rose again.
let coarse = vector(2)
let coarse[0] = floor((starts[1] - starts[0]) / t_coarse - 0.5) + 1
let coarse[1] = floor(t_pu / t_coarse + 0.5) + 1
let corners_all = coarse[0] + coarse[1]
let fine_first = vector(2)
let fine_last = vector(2)

* COARSE BREAKPOINTS, 5 NS FROM EACH PWR_EN EDGE
let corners = vector(2 * corners_all) * 0
let count = 0
let edge = 0
while edge < 2
  let point = 0
  while point < coarse[edge]
    let corners[2 * count] = starts[edge] + point * t_coarse
    let count = count + 1
    let point = point + 1
  end
  let edge = edge + 1
end
alter @vbp[pwl] = corners

* Every source is at 0 V at time 0, so the all-zero start is the operating
* point; uic takes it, as in the supply bench.
* The run pauses 50 mV below vlo after each PWR_EN edge, and the fine
* breakpoints start there, below vlo at slopes up to 5 mV/ns.
let start0 = starts[0]
let start1 = starts[1]
stop when time > $&start0 when v({$array}vdda) > $&v_pause
stop when time > $&start1 when v({$array}vdda) > $&v_pause

* SAVED NODES
* after the two stops, because save and stop share one numbering
save vdd {$array}vdda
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

* FINE BREAKPOINTS FROM 50 MV BELOW VLO
* A PWL source sets its next breakpoint only when the run stands on one of its
* corners, so the new list keeps the coarse corners up to the next one but
* one, unchanged, and goes on from there. The list is built in the const plot,
* where a statement takes microseconds rather than the milliseconds it takes
* beside the run's vectors.
setplot const
let edge = 0
while edge < 2
  let start = starts[edge]
  setplot {$run}
  meas tran t_half when v({$array}vdda)=$&v_half rise=1 from=$&start
  let t_stop = time[length(time) - 1]
  setplot const
  let slope = (v_pause - v_half) / ({$run}.t_stop - {$run}.t_half)
  let kept = ceil(({$run}.t_stop - start) / t_coarse) + 1
  * VDDA steps back while the cells decide, so the window gets one and a half
  * times its time at the slope below it, and 50 ns more.
  let fine = floor((1.5 * (v_hi - v_lo) / slope + 50n) / t_fine)
  let fine_first[edge] = kept * t_coarse
  let fine_last[edge] = kept * t_coarse + fine * t_fine
  let corners = vector(2 * (corners_all + fine)) * 0
  let count = 0
  let later = edge
  while later < 2
    let point = 0
    while point < coarse[later]
      let at = starts[later] + point * t_coarse
      if (later gt edge) | (point le kept) | (at gt start + fine_last[edge])
        let corners[2 * count] = at
        let count = count + 1
      end
      if (later = edge) & (point = kept)
        let step = 1
        while step le fine
          let corners[2 * count] = at + step * t_fine
          let count = count + 1
          let step = step + 1
        end
      end
      let point = point + 1
    end
    let later = later + 1
  end
  let corners = corners[0, 2 * count - 1]
  alter @vbp[pwl] = corners
  setplot {$run}
  if edge = 0
    delete 1
  else
    delete 2
  end
  resume
  setplot const
  let edge = edge + 1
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
  let at_start = (time ge start - 1p) * (time le start + 1p)
  let at_end = (time ge start + t_pu - 1p) * (time le start + t_pu + 1p)
  let hits = mean(at_end) * length(at_end)
  let vdda_clear = vecmax(abs(v({$array}vdda)) * at_start)
  let bitline_clear = 0
  let column = 0
  while column < 16
    let high = vecmax(abs(v(bl{$&column})) * at_start)
    let bitline_clear = (bitline_clear + high + abs(bitline_clear - high)) / 2
    let high = vecmax(abs(v(blb{$&column})) * at_start)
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
      let high = vecmax(abs(vq) * at_start)
      let node_clear = (node_clear + high + abs(node_clear - high)) / 2
      let high = vecmax(abs(vqb) * at_start)
      let node_clear = (node_clear + high + abs(node_clear - high)) / 2
      let split = mean((vq - vqb) * at_end) * length(at_end) / hits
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
