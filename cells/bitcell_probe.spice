.include bitcell.spice

* 3x3 cells in a tap ring; only the centre cell's storage nodes are ports
.subckt bitcell_probe BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XC00 BL0 BLB0 WL0 Q00 QB00 VDD VSS bitcell
XC01 BL1 BLB1 WL0 Q01 QB01 VDD VSS bitcell
XC02 BL2 BLB2 WL0 Q02 QB02 VDD VSS bitcell
XC10 BL0 BLB0 WL1 Q10 QB10 VDD VSS bitcell
XC11 BL1 BLB1 WL1 Q QB VDD VSS bitcell
XC12 BL2 BLB2 WL1 Q12 QB12 VDD VSS bitcell
XC20 BL0 BLB0 WL2 Q20 QB20 VDD VSS bitcell
XC21 BL1 BLB1 WL2 Q21 QB21 VDD VSS bitcell
XC22 BL2 BLB2 WL2 Q22 QB22 VDD VSS bitcell
.ends
