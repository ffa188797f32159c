* Release sequencer of the array (design review DR15). P rises with PWR_EN once
* READY is high and falls with PWR_EN; P1 and P2 are P after one and two delay
* stages. While READY is low, both delay stages are held in their reset state.
*   WL_EN = P OR P2   rises with PWR_EN, falls two stages after it falls
*   CLAMP = NOT P1    falls one stage after PWR_EN rises, rises one stage after it falls
*   HEN = P AND P2    rises two stages after PWR_EN rises, falls with it
* On a rising PWR_EN the wordlines fall, then the clamps release, then the
* header's gate drive starts; on a falling one the header turns off, then the
* clamps turn on, then the wordlines rise.
.subckt release_sequencer PWR_EN READY WL_EN CLAMP HEN VDD VSS
* INPUT: P = PWR_EN AND (READY OR P), so a dip of READY during a power-up
* keeps P and WL_EN high, but it resets both delay stages: CLAMP rises, HEN
* falls, and the release starts over when READY rises again. In the extracted
* array the release's edges coupled READY's timing node down by 0.25 V, to the
* trip point, while the first power-up after a fast VDD ramp was under way.
XB1P PN PWR_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1R PN READY BK VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1Q BK P VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1N PN PWR_EN BM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XB1M BM READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XB1K BM P VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XB2P P PN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB2N P PN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* DELAY STAGES
XD1 P READY P1 VDD VSS release_delay
XD2 P1 READY P2 VDD VSS release_delay
* WL_EN = P OR P2: NOR, THEN INVERTER
XO1 ON P OM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XO2 OM P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XO3 ON P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO4 ON P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO5 WL_EN ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XO6 WL_EN ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* CLAMP = NOT P1
XC1 CLAMP P1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XC2 CLAMP P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* HEN = P AND P2: NAND, THEN INVERTER
XA1 AN P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XA2 AN P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XA3 AN P AM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XA4 AM P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XA5 HEN AN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XA6 HEN AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends

* One delay stage: an inverter of short devices, starved by a long device on
* each side whose gate is tied to a rail, into a MOS capacitor, then a fast
* inverter, so OUT follows IN after the delay. The input's edge reaches the
* slow node only through the short devices' overlap: with long input devices
* it kicked that node above VDD, and ngspice stopped at ss. While RUN is low
* the slow node is held at VDD, so OUT is low: on a 1 us VDD ramp the starved
* pull-up lagged, and 100 ns after the ramp the second stage still read high,
* which held the wordlines low and left the cells uncleared.
.subckt release_delay IN RUN OUT VDD VSS
XSR M RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* Once IN and OUT are both low, the slow node goes the rest of the way to VDD
* at once. The starved pull-up left it 6.5 mV short 1 us after a power-down,
* and the next release came 3 ns early.
XSK1 K IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSK2 M OUT K VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSP1 A VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20
XSP2 M IN A VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSN2 M IN B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSN1 B VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
XCAP VSS M VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=5
XF1 OUT M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XF2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
