* Netlist reader case: a subcircuit with no .ends
.subckt rows_open A B
XN A B A A sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
