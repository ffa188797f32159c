* Wordline driver on VDD: WL = (SEL AND WLE) OR NOT WL_EN, as
* WL = NAND(NAND(SEL, WLE), WL_EN). While WL_EN is low every wordline is high.
* The pull-down returns through FOOT, one long device under WL_EN that all
* sixteen drivers share, so the wordlines fall slowly together when WL_EN
* rises at power-up, and one wordline falls quickly after a read.
.subckt wl_driver SEL WLE WL_EN WL FOOT VDD VSS
XA1 A SEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XA2 A WLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XA3 A SEL AM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XA4 AM WLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XW1 WL A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XW2 WL WL_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XW3 WL A FOOT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
