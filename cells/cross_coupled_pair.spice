* Diffusion areas and perimeters are those of the drawn cell. Without them the
* models give each drain a few fA of junction leakage that hardly falls with
* temperature, which is far more than a cold cell leaks.

* INVERTER DRIVING Q, INPUT QB
.subckt cross_coupled_pair Q QB VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09735 pd=0.97 as=0.2048 ps=1.28
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1344 ps=1.06
* INVERTER DRIVING QB, INPUT Q
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.09735 pd=0.97 as=0.2048 ps=1.28
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1302 pd=1.46 as=0.1344 ps=1.06
.ends
