Start-up of one extracted array_core die on a linear supply ramp
* The supply ramps from 0 V to vf in tramp from an ideal source, which belongs
* to this study only. Every wordline stays low and every bitline follows the
* supply, as under PRE_N and WLE at power-up. No noise. A die is a sample:
* its seed sets its mismatch, so runs of one sample at other temperatures and
* supplies restart the same die.
* The step is at most tin while the supply is between vlo and vhi (the
* decision window, from benches/window.sp) and at most tout elsewhere:
* a dummy source has a breakpoint every tin inside the window.
* gear = 1 integrates by the gear method.
.param tramp=1u vf=1.8 tin=0.1n tout=5n vlo=0.6 vhi=1.1 gear=0
.csparam tramp={tramp} vf={vf} tin={tin} tout={tout} vlo={vlo} vhi={vhi} gear={gear}

* SUPPLY, BITLINES, WORDLINES
VDD vdd 0 PWL(0 0 {tramp} {vf})
EBL bl 0 vdd 0 1
* BREAKPOINTS ONLY
VBP bp 0 PWL(0 0 1 0)
RBP bp 0 1k

* every wordline low, the dummy rows' WLDB and WLDT too
XA bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 array_core

* The default gmin of 1e-12 S is larger than the cold leakage.
.option gmin=1e-15

.control
if gear = 1
  option method=gear
end

* BREAKPOINTS EVERY TIN INSIDE THE DECISION WINDOW
let window_start = tramp * vlo / vf
let window_end = tramp * vhi / vf
let points = floor((window_end - window_start) / tin) + 1
let corners = vector(2 * points)
let point = 0
while point < points
  let corners[2 * point] = window_start + point * tin
  let corners[2 * point + 1] = 0
  let point = point + 1
end
alter @vbp[pwl] = corners
let stop = 1.2 * tramp
tran $&tout $&stop 0 $&tout
rusage time tranpoints

* BITS: 1 WHEN Q IS ABOVE HALF THE SUPPLY AT THE END
let last = length(time) - 1
let half = v(vdd)[last] / 2
let ones = 0
let undecided = 0
let row = 0
while row < 16
  set bits = ( )
  let column = 0
  while column < 16
    let vq = v(xa.q_{$&row}_{$&column})[last]
    let vqb = v(xa.qb_{$&row}_{$&column})[last]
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
