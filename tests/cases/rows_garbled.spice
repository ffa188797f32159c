* Netlist reader case: a resistor, a device with m, a device without W, a wrong port count
.subckt rows_resistor A B
R1 A B 1k
.ends
.subckt rows_multiplied A Y VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
.ends
.subckt rows_no_width A Y VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15
.ends
.subckt rows_short_call A Y
X1 A Y rows_multiplied
.ends
