bitcell inverters: device sweeps and transfer curves
* corner.spice (kit, temperature, vdd), variant.spice (device sizes, shifts
* and oxide scales) and oxide.spice (kit devices with a scalable toxe) are
* written into the run folder by model/spice_run.py.
.include corner.spice
.include variant.spice
.include oxide.spice
.option gmin=1e-15
.csparam supply={vdd}

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 0

* INVERTER 1, DRIVES Q FROM QB
* A source in series with one gate shifts that device's threshold.
vshift_pd1 in gate_pd1 {dvth_pd1}
vshift_pu1 gate_pu1 in {dvth_pu1}
xpd1 out1 gate_pd1 0 0 sky130_fd_pr__nfet_01v8 W={w_pd1} L={l_pd1}
xpu1 out1 gate_pu1 vdd vdd sky130_fd_pr__pfet_01v8 W={w_pu1} L={l_pu1}

* INVERTER 1 ON THE OXIDE COPIES
xpd1_ox out1_ox in 0 0 bensup_nfet_01v8_oxide W={w_pd1} L={l_pd1} tox_scale={tox_pd1}
xpu1_ox out1_ox in vdd vdd bensup_pfet_01v8_oxide W={w_pu1} L={l_pu1} tox_scale={tox_pu1}

* INVERTER 2, DRIVES QB FROM Q, AS DRAWN
xpd2 out2 in 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
xpu2 out2 in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* DEVICE SWEEPS
* The pfets sit with source and body at 0 V and see -vgs and -vds.
vgs gs 0 0
vds ds 0 0
vsense_n ds drain_n 0
xsweep_n drain_n gs 0 0 sky130_fd_pr__nfet_01v8 W={w_pd1} L={l_pd1}
vsense_n_ox ds drain_n_ox 0
xsweep_n_ox drain_n_ox gs 0 0 bensup_nfet_01v8_oxide W={w_pd1} L={l_pd1} tox_scale={tox_pd1}
egate_p gate_p 0 gs 0 -1
edrain_p drive_p 0 ds 0 -1
vsense_p drain_p drive_p 0
xsweep_p drain_p gate_p 0 0 sky130_fd_pr__pfet_01v8 W={w_pu1} L={l_pu1}
vsense_p_ox drain_p_ox drive_p 0
xsweep_p_ox drain_p_ox gate_p 0 0 bensup_pfet_01v8_oxide W={w_pu1} L={l_pu1} tox_scale={tox_pu1}

.control
dc vgs 0 $&supply 0.01 vds 0 $&supply 0.05
wrdata sweeps.txt v(gs) v(ds) i(vsense_n) i(vsense_n_ox) i(vsense_p) i(vsense_p_ox)
dc vin 0 $&supply 0.001
wrdata transfer.txt v(out1) v(out1_ox) v(out2)
echo inverters done
.endc
.end
