* ANALYSIS
* The default gmin of 1e-12 S is larger than the cold leakage.
.option gmin=1e-15
.tran {tmax} {1.3*tramp} 0 {tmax}

.control
run
rusage time tranpoints traniter

* BITS, ONES AND UNDECIDED CELLS
* A bit is 1 when Q is above half the supply at the end. A cell is undecided
* while Q and QB are less than half the supply apart.
let last = length(time) - 1
let half = v(vdd)[last] / 2
let ones = 0
let undecided = 0
let row = 0
while row < 17
  set bits = ( )
  let column = 0
  while column < 17
    if row = 8
      if column = 8
        let vq = v(q_8_8)[last]
        let vqb = v(qb_8_8)[last]
      else
        let vq = v(xp.q_{$&row}_{$&column})[last]
        let vqb = v(xp.qb_{$&row}_{$&column})[last]
      end
    else
      let vq = v(xp.q_{$&row}_{$&column})[last]
      let vqb = v(xp.qb_{$&row}_{$&column})[last]
    end
    let bit = vq gt half
    let ones = ones + bit
    let undecided = undecided + (abs(vq - vqb) lt half)
    set bits = ( $bits $&bit )
    let column = column + 1
  end
  echo bits row $&row : $bits
  let row = row + 1
end
let ones_pct = 100 * ones / 289
echo ones_count = $&ones
echo ones_pct = $&ones_pct
echo undecided_count = $&undecided
.endc
