threshold mismatch of the bitcell's pull-down and pull-up
* corner.spice is written by model/spice_run.py with the kit's tt_mm section.
* Every device draws its own threshold offset, 200 of each kind.
.include corner.spice
.option seed=7

.subckt ten_nfets d g
x0 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x1 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x2 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x3 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x4 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x5 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x6 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x7 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x8 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
x9 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
.ends

.subckt ten_pfets d g
x0 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x1 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x2 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x3 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x4 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x5 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x6 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x7 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x8 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
x9 d g 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends

.subckt hundred_nfets d g
x0 d g ten_nfets
x1 d g ten_nfets
x2 d g ten_nfets
x3 d g ten_nfets
x4 d g ten_nfets
x5 d g ten_nfets
x6 d g ten_nfets
x7 d g ten_nfets
x8 d g ten_nfets
x9 d g ten_nfets
.ends

.subckt hundred_pfets d g
x0 d g ten_pfets
x1 d g ten_pfets
x2 d g ten_pfets
x3 d g ten_pfets
x4 d g ten_pfets
x5 d g ten_pfets
x6 d g ten_pfets
x7 d g ten_pfets
x8 d g ten_pfets
x9 d g ten_pfets
.ends

* BIAS
* The pfets sit with source and body at 0 V.
vgate_n gate_n 0 0.9
vdrain_n drain_n 0 0.1
vgate_p gate_p 0 -0.9
vdrain_p drain_p 0 -0.1
xn0 drain_n gate_n hundred_nfets
xn1 drain_n gate_n hundred_nfets
xp0 drain_p gate_p hundred_pfets
xp1 drain_p gate_p hundred_pfets

.control
op
let vth_n = vector(200)
let vth_p = vector(200)
let k = 0
foreach hundred 0 1
  foreach ten 0 1 2 3 4 5 6 7 8 9
    foreach one 0 1 2 3 4 5 6 7 8 9
      let vth_n[k] = @m.xn{$hundred}.x{$ten}.x{$one}.msky130_fd_pr__nfet_01v8[vth]
      let vth_p[k] = @m.xp{$hundred}.x{$ten}.x{$one}.msky130_fd_pr__pfet_01v8[vth]
      let k = k + 1
    end
  end
end
let mean_n = mean(vth_n)
let mean_p = mean(vth_p)
let sigma_n_mv = 1000 * sqrt(mean((vth_n - mean_n) * (vth_n - mean_n)))
let sigma_p_mv = 1000 * sqrt(mean((vth_p - mean_p) * (vth_p - mean_p)))
let devices = k
print devices sigma_n_mv sigma_p_mv
echo mismatch done
.endc
.end
