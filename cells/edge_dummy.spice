.include cross_coupled_pair.spice

* WL is a port that nothing inside uses: the metal 1 wordline of a live row
* runs on through a dummy column, so a row of cells joins WL across it.
.subckt edge_dummy BL BLB WL VDD VSS
XPAIR Q QB VDD VSS cross_coupled_pair
XA1 BL VSS Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1344 pd=1.06 as=0.09735 ps=0.97
XA2 BLB VSS QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1344 pd=1.06 as=0.09735 ps=0.97
.ends
