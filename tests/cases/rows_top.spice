* Netlist reader case: an include, a continuation line and a nested cell
.include rows_inverter.spice

.subckt rows_buffer IN OUT
+ VDD VSS
X1 IN MID VDD VSS rows_inverter
X2 MID OUT VDD VSS rows_inverter
.ends
