* Diffusion areas and perimeters are those of the drawn cell. Each device is
* two fingers in opposite corners of its quad, and each end dummy shares the
* end drain of its row.

.subckt latch_pair X Y T VDD VSS
* NMOS A, GATE Y
XNA1 X Y T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.33 ps=2.33
XNA2 X Y T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.33 ps=2.33
* NMOS B, GATE X
XNB1 Y X T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.33 ps=2.33
XNB2 Y X T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.33 ps=2.33
* NMOS DUMMIES
XND1 X VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.62 ps=4.62
XND2 Y VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.62 ps=4.62
XND3 Y VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.62 ps=4.62
XND4 X VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.33 pd=2.33 as=0.62 ps=4.62
* PMOS A, GATE Y
XPA1 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.1596 ps=1.22
XPA2 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.1596 ps=1.22
* PMOS B, GATE X
XPB1 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.1596 ps=1.22
XPB2 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.1596 ps=1.22
* PMOS DUMMIES
XPD1 X VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.2814 ps=2.35
XPD2 Y VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.2814 ps=2.35
XPD3 Y VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.2814 ps=2.35
XPD4 X VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.1596 pd=1.22 as=0.2814 ps=2.35
.ends
