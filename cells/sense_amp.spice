* Diffusion areas and perimeters are those of the drawn cell.
.include latch_pair.spice

.subckt sense_amp IN INB SAE DOUT VDD VSS
XPAIR X Y T VDD VSS latch_pair
* ISOLATION
XISO1 IN SAE X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.285 pd=2.57 as=0.285 ps=2.57
XISO2 INB SAE Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.285 pd=2.57 as=0.285 ps=2.57
* TAIL, TWO FINGERS
XTAIL1 T SAE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57
XTAIL2 T SAE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57
* BUFFERS ON THE LATCH NODES, ONE EACH SO BOTH CARRY THE SAME LOAD
XIXN XB X VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XIXP XB X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XIYN YB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XIYP YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
* GATES: SETN = NAND(YB, SAE), RSTN = NAND(XB, SAE)
XGSN1 SETN YB GS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XGSN2 GS SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XGSP1 SETN YB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.4578 ps=1.93
XGSP2 SETN SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XGRN1 RSTN XB GR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XGRN2 GR SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XGRP1 RSTN XB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.4578 ps=1.93
XGRP2 RSTN SAE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
* SET-RESET LATCH: DOUT = NAND(SETN, DOUTB), DOUTB = NAND(RSTN, DOUT)
XLSN1 DOUT SETN LS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XLSN2 LS DOUTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XLSP1 DOUT SETN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.4578 ps=1.93
XLSP2 DOUT DOUTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XLRN1 DOUTB RSTN LR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3444 pd=2.5 as=0.2226 ps=1.37
XLRN2 LR DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
XLRP1 DOUTB RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.4578 ps=1.93
XLRP2 DOUTB DOUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2226 pd=1.37 as=0.2226 ps=1.37
.ends
