Power-up of one extracted bensup_array die through its own supply switch
* VDD rises to vf over 100 ns with PWR_EN low, PWR_EN rises at 300 ns, and the
* bits are taken at tpu. No noise. A die is a sample: its seed sets its
* mismatch, so the same sample is the same die at every step.
* A first pass at steps of at most tout finds when VDDA first passes vlo and
* last passes vhi (the decision window, array ramp study). The second pass,
* whose bits are printed, has a breakpoint every tin from 20 ns before that
* window to 20 ns after it, from a source that drives nothing.
.param vf=1.8 tin=0.1n tout=5n vlo=0.65 vhi=1.1 tpu=6u
.csparam vf={vf} tin={tin} tout={tout} vlo={vlo} vhi={vhi} tpu={tpu}

VDD vdd 0 PWL(0 0 100n {vf})
VPWR pwr_en 0 PWL(0 0 300n 0 301n {vf})
* the reset state of the other inputs
VLOW low 0 0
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
* storage nodes of the extracted netlist, where xa/q_r_c becomes xa_q_r_c
set cells = xdut.xa_

* FIRST PASS: WHERE THE DECISION WINDOW IS
tran $&tout $&tpu 0 $&tout uic
meas tran window_start when v(xdut.vdda)=$&vlo rise=1
meas tran window_end when v(xdut.vdda)=$&vhi rise=last
let window_start = window_start - 20n
let window_end = window_end + 20n
echo window_s = $&window_start $&window_end
rusage time

* SECOND PASS WITH BREAKPOINTS EVERY TIN IN THE WINDOW
let points = floor((window_end - window_start) / tin) + 1
let corners = vector(2 * points)
let point = 0
while point < points
  let corners[2 * point] = window_start + point * tin
  let corners[2 * point + 1] = 0
  let point = point + 1
end
alter @vbp[pwl] = corners
tran $&tout $&tpu 0 $&tout uic
rusage time tranpoints space

* BITS: 1 WHEN Q IS ABOVE HALF OF VDDA AT THE END
let last = length(time) - 1
let half = v(xdut.vdda)[last] / 2
let ones = 0
let undecided = 0
let row = 0
while row < 16
  set bits = ( )
  let column = 0
  while column < 16
    let vq = v({$cells}q_{$&row}_{$&column})[last]
    let vqb = v({$cells}qb_{$&row}_{$&column})[last]
    let bit = vq gt half
    let ones = ones + bit
    let undecided = undecided + (abs(vq - vqb) lt half)
    set bits = ( $bits $&bit )
    let column = column + 1
  end
  echo bits row $&row : $bits
  let row = row + 1
end
echo ones_count = $&ones
echo undecided_count = $&undecided
.endc
.end
