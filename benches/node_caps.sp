Capacitance of the probe's centre storage nodes before the ramp
* The supply, every wordline and every bitline are at 0 V, as after the
* wordlines fall and before the array supply leaves 0 V. Q and QB are held at
* 0 V by sources; an AC volt on Q alone gives, from the imaginary part of the
* two source currents at 100 MHz, the total capacitance of Q (c_self_ff) and
* its coupling to QB (c_couple_ff). The same with the volt on QB gives
* c_self_qb_ff and c_couple_qb_ff. The device models are not reciprocal at
* zero bias, so the two directions can differ; the kT/C charge takes the mean
* of each pair, c_common = c_self - c_couple and c_diff = c_self + c_couple.
.param aq=1 ab=0

VDD vdd 0 0
VQ q 0 DC 0 AC {aq}
VQB qb 0 DC 0 AC {ab}
*  BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XP 0 0 0 0 0 0 0 0 0 q qb vdd 0 bitcell_probe

.option gmin=1e-15
.control
ac lin 1 100meg 100meg
let c_self_ff = -imag(i(vq)) / (2 * pi * real(frequency)) * 1e15
let c_couple_ff = imag(i(vqb)) / (2 * pi * real(frequency)) * 1e15
set self_text = "$&c_self_ff"
set couple_text = "$&c_couple_ff"
alterparam aq = 0
alterparam ab = 1
reset
ac lin 1 100meg 100meg
let c_self_qb_ff = -imag(i(vqb)) / (2 * pi * real(frequency)) * 1e15
let c_couple_qb_ff = imag(i(vq)) / (2 * pi * real(frequency)) * 1e15
let c_self_ff = $self_text
let c_couple_ff = $couple_text
print c_self_ff c_couple_ff c_self_qb_ff c_couple_qb_ff
.endc
.end
