* Array supply switch. While HEN is low the header's gate G is at VDD and the
* header is off. When HEN rises, G falls at a constant current from a mirror.
* Once the header conducts, its gate-drain overlap capacitance (the Miller
* capacitance, linear in voltage) holds G on a plateau, and VDDA rises at
* that current over that capacitance, whatever the array draws. The clamp
* holds VDDA at VSS while CLAMP is high.
.subckt supply_switch HEN CLAMP VDDA VDD VSS
* HEADER, 12 FINGERS OF 4 UM, L 0.3 UM AGAINST THE LEAKAGE OF A SHORT DEVICE
* WHEN HOT, N-WELL ON VDD
XH1 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH2 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH3 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH4 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH5 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH6 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH7 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH8 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH9 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH10 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH11 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XH12 VDDA G VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
* VDDA CLAMP, TWO FINGERS
XC1 VDDA CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC2 VDDA CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* GATE PULL-UP WHILE HEN IS LOW
XGP G HEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
* GATE PULL-DOWN: SWITCH AND MIRROR OUTPUT, FIVE IN SERIES
XGS G HEN GM1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XGM1 GM1 BIAS GM2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XGM2 GM2 BIAS GM3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XGM3 GM3 BIAS GM4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XGM4 GM4 BIAS GM5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XGM5 GM5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
* BIAS: A LONG PMOS INTO AN NMOS DIODE, ON WHILE HEN IS HIGH
XBIP HENB HEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XBIN HENB HEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XBR BIAS HENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20
XBD BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
.ends
