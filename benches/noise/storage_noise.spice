* Device noise and kT/C charge of one cell's two storage nodes, used by the
* noise bench and the start-up benches. The deck includes the generated file
* of its process first (benches/noise/process_PROCESS.spice, written by
* benches/noise_models.tcl), which defines storage_noise_density, ktc_c_common
* and ktc_c_diff, and sets the parameter noise_step to the step of its
* temperature.

* DEVICE NOISE
* One unit trnoise per node, rms 1 V, a new sample every noise_step, linear
* between samples. Well below 1/noise_step its one-sided density is
* sqrt(2 noise_step) per root hertz, so each behavioural source puts the
* storage-node noise current density of the table, at the supply V(VDDA) and
* the temperature of the run, into its node.
.subckt storage_noise Q QB VDDA VSS
VUQ uq VSS trnoise(1 {noise_step} 0 0)
VUQB uqb VSS trnoise(1 {noise_step} 0 0)
BQ VSS Q I = storage_noise_density(V(VDDA, VSS)) / sqrt(2 * noise_step) * V(uq, VSS)
BQB VSS QB I = storage_noise_density(V(VDDA, VSS)) / sqrt(2 * noise_step) * V(uqb, VSS)
.ends

* KT/C CHARGE
* GATE carries one pulse of unit area (V s) for each power-up, after the
* wordlines fall and before the array supply leaves 0 V, from a source of the
* deck. Each pulse must lie inside one interval of ktc_hold from time 0, so
* that every power-up takes a fresh pair of draws.
.param ktc_hold = 100n

* The pulse leaves the pair with the charge of thermal equilibrium at the
* temperature of that moment: a common-mode voltage vc and a differential-mode
* voltage vd (Q = vc + vd, QB = vc - vd), drawn with sigma sqrt(kT / 2C) for
* the capacitance of each mode.
.subckt ktc_charge Q QB VSS GATE
VGC gc VSS trrandom(2 {ktc_hold} 0 1 0)
VGD gd VSS trrandom(2 {ktc_hold} 0 1 0)
BVC vc VSS V = sqrt(1.380649e-23 * (temper + 273.15) / (2 * ktc_c_common(temper))) * V(gc, VSS)
BVD vd VSS V = sqrt(1.380649e-23 * (temper + 273.15) / (2 * ktc_c_diff(temper))) * V(gd, VSS)
XINJECT Q QB VSS GATE vc vd ktc_inject
.ends

* The charge C times v of each node for the mode voltages on VC and VD.
.subckt ktc_inject Q QB VSS GATE VC VD
BQ VSS Q I = V(GATE, VSS) * (ktc_c_common(temper) * V(VC, VSS) + ktc_c_diff(temper) * V(VD, VSS))
BQB VSS QB I = V(GATE, VSS) * (ktc_c_common(temper) * V(VC, VSS) - ktc_c_diff(temper) * V(VD, VSS))
.ends
