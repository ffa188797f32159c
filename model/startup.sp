one bitcell power-up with threshold shifts on inverter 1
* corner.spice and variant.spice are written by model/spice_run.py. The
* access devices are left out: with the wordline low they load both nodes alike.
.include corner.spice
.include variant.spice
.option gmin=1e-15

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd} 2u {vdd})

* INVERTER 1, DRIVES Q FROM QB
vshift_pd1 qb gate_pd1 {dvth_pd1}
vshift_pu1 gate_pu1 qb {dvth_pu1}
xpd1 q gate_pd1 0 0 sky130_fd_pr__nfet_01v8 W={w_pd1} L={l_pd1}
xpu1 q gate_pu1 vdd vdd sky130_fd_pr__pfet_01v8 W={w_pu1} L={l_pu1}

* INVERTER 2, DRIVES QB FROM Q
xpd2 qb q 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

.control
tran 1n 2u
meas tran q_final find v(q) at=2u
meas tran qb_final find v(qb) at=2u
echo startup done
.endc
.end
