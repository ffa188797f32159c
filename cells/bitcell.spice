.include cross_coupled_pair.spice

.subckt bitcell BL BLB WL Q QB VDD VSS
XPAIR Q QB VDD VSS cross_coupled_pair
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1344 pd=1.06 as=0.09735 ps=0.97
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1344 pd=1.06 as=0.09735 ps=0.97
.ends
