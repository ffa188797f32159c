* INVERTER DRIVING Q, INPUT QB
.subckt cross_coupled_pair Q QB VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* INVERTER DRIVING QB, INPUT Q
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends
