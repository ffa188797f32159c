* Array supply switch. VDDA follows a reference ramp REF, which a constant
* current from a self-biased reference charges into MOS capacitors, through an
* error amplifier that drives the header's gate G. The clamp holds VDDA at VSS
* while CLAMP is high, and after that until the header conducts. READY rises
* once a copy of the reference current has charged a capacitor after VDD came
* up, so the sequencer releases the array only from a settled reference.
.subckt supply_switch HEN CLAMP READY VDDA VDD VSS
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
* VDDA CLAMP, GATE CI
XC1 VDDA CI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC2 VDDA CI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* HENB
XIP HENB HEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN HENB HEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* GATE PULL-UP WHILE HEN IS LOW
XGP G HEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15

* REFERENCE: A BETA MULTIPLIER WHOSE RESISTANCE IS A LONG NFET (GATE AT VDD)
* IN SERIES WITH A LONG PFET (GATE AT VSS) ON THE OTHER BRANCH. Their mobilities
* fall with temperature at different rates, and the pair flattens the current
* over temperature. It runs while VDD is up, because it takes microseconds to
* start and settle.
XR1 B B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XR2 A B Y VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XRP Y VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=10
XR3 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XR4 B A X VSS sky130_fd_pr__nfet_01v8 W=16 L=2
XRN X VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20
* START-UP: S IS HIGH WHILE A IS LOW AND PULLS B DOWN
XS1 S VSS SM VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20
XS2 SM VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20
XS3 S A VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1
XS4 B S VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20

* READY: A 32ND OF THE REFERENCE CURRENT, TAKEN FROM A AND MIRRORED DOWN, INTO
* A MOS CAPACITOR FROM 0 V. After a 1 us VDD ramp the reference overshoots and
* settles within 1 mV on B about 1 us later; with a release before that the
* first ramp rose in 156 ns. The copy is taken on the n side, which carries no
* current until the reference has started, so T does not charge on the ramp.
* The copy devices are 2 um2 or more: on ten schematic dies at tt, 27 C,
* READY came 3.0 to 3.5 us after the start of a 1 us VDD ramp, against 3.0 to
* 4.3 us with a first copy of 0.42 um devices.
XTA Y2 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XTD Y2 Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XT1 T Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XCT VSS T VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2.5
XT2 TB T VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
XT3 TB T VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XT4 READY TB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT5 READY TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* RAMP: A COPY OF THE REFERENCE CURRENT INTO AN ACCUMULATION CAPACITOR (N-WELL
* ON VSS) AND AN INVERSION CAPACITOR (N-WELL ON VDD), HELD AT VSS WHILE CI IS HIGH
* The capacitors were 6.2 and 3.1 um wide while the layout ran the reference's
* bias A beside VDDA, whose rise pulled A up and sped the ramp. With A guarded,
* those widths gave a rise of 804 ns at tt, 27 C.
XM1 REF B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XCR1 VSS REF VSS VSS sky130_fd_pr__pfet_01v8 W=3.6 L=2
XCR2 VDD REF VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=2
XRR REF CI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* ERROR AMPLIFIER: AN N PAIR FOR THE UPPER AND A P PAIR FOR THE LOWER PART OF
* THE RAMP, BOTH TAILS ON WHILE HEN IS HIGH. Each pair's load current is mirrored
* into the other side's load, so one output stage serves both pairs.
XNT TN A NS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNS NS HEN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XNA PA VDDA TN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNB PB REF TN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XPT TP B PS VDD sky130_fd_pr__pfet_01v8 W=16 L=1
XPS PS HENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPA NA VDDA TP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPB NB REF TP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XDA PA PA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XDB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XEA NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XEB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
* RESET WHILE HEN IS LOW: every inner node of the amplifier on a rail, and OL
* on VPK. With the tails off these nodes floated, and a power-up 1 us after the
* last one found them 0.1 to 0.45 V away from where a power-up after a long off
* time did, so the second ramp started 9 to 11 ns earlier.
XRNS NS HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRTN TN HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRPS PS HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRTP TP HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRNA NA HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRNB NB HENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XRPA PA HEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
XRPB PB HEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
XRG2 G2 HEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
XROL OL HEN VPK VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XXB PA NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XXA NA PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XON G NA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
* The pull-up of G is limited by a device on the reference's bias and sourced
* from VPK, a diode of a twelfth of the header. G therefore never rises above the
* level at which the header carries twelve times the diode's current, so the
* header never turns off while the amplifier drives it. Turned off, it let the
* hot array's leakage pull VDDA down, and the loop ran in a relaxation cycle.
XOP G PA OL VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XOL OL B VPK VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPK VPK VPK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3
XPK2 VPK A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
* STANDING PULL-DOWN: VDDA SETTLES A FEW TENS OF MILLIVOLTS ABOVE REF, AND THE
* HEADER TURNS FULLY ON ONCE THE N PAIR RUNS OUT OF HEADROOM NEAR VDD
XG4 G HEN G5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XG5 G5 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
* MILLER CAPACITANCE, TWO P-CAPACITORS BACK TO BACK, EACH IN ITS OWN N-WELL
XCC1 VDDA G VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2
XCC2 G VDDA G G sky130_fd_pr__pfet_01v8 W=8 L=2

* G FALLS TO THE HEADER'S THRESHOLD WHILE THE CLAMP HOLDS, because its fall
* couples VDDA below VSS through the Miller capacitance otherwise
XG1 G CI G2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XG2 G2 HEN G3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XG3 G3 A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
* HEADER CONDUCTS: A REPLICA AGAINST A SINK, LATCHED BY CI, CLEARED BY CLAMP
XDR D G VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
XDS D A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XDL D CI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XDZ D CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* CI = CLAMP OR NOT D. The pull-down is slow, so the clamp releases over tens of
* nanoseconds while the header already conducts; a fast release put the clamp's
* channel charge on VDDA as a fall of several millivolts.
XK1 CLB CLAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XK2 CLB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XK3 CI CLB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XK4 CI D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XK5 CI CLB KM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XK6 KM D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
* KM floated between the two while CLAMP was high, 0.13 to -0.45 V. It is
* held at VDD, not VSS: held at VSS, it took charge from CI when CLAMP fell,
* and CI dipped far enough to set D with the header still off.
XRKM KM CLB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
.ends
