* Top of one column: bitline precharge and equaliser from VDDA while PRE_N is
* low (n-well on VDDA, as the array's), and a clamp of each bitline to VSS
* while CLAMP is high.
.subckt column_top BL BLB PRE_N CLAMP VDDA VSS
XP1 BL PRE_N VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP2 BLB PRE_N VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15
XE BL PRE_N BLB VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XC1 BL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XC2 BLB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
