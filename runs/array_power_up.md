# Array power-up: first schematic of bensup_array and the supply bench

This report covers the first part of the array's own power-up (design review DR15 to DR17): schematics of the supply switch, the release sequencer, the wordline drivers and the column tops, the schematic of bensup_array, and the supply bench with four own rows. The layout of bensup_array is not drawn, so every figure here is of the schematic, with the schematic array core inside (no wiring capacitance). Most rows are not met yet; each miss is on signoff/pending with its figures.

## Circuit

| cell | what | sizes |
| --- | --- | --- |
| supply_switch | PMOS header from VDD to VDDA, n-well on VDD; its gate G is pulled to VDD while HEN is low and falls at a constant current once HEN rises; NMOS clamp from VDDA to VSS while CLAMP is high | header 12 fingers of 4 x 0.3 um (L 0.3 um against the off-current of the short device: with L 0.15 um, VDDA rose to 0.2 V on leakage alone at ff, 125 C before the gate drive started); clamp 2 x 1 x 0.15 um; gate pull-up 1 x 0.15 um; pull-down: a switch and a mirror output of five 0.42 x 8 um nfets in series from a reference of a 0.42 x 20 um pfet into a 0.42 x 2 um nfet diode, on while HEN is high |
| release_sequencer | PWR_EN through two inverters (P), two delay stages (P1, P2: a 1 x 20 um / 0.42 x 20 um inverter into a 4 x 4 um MOS capacitor, then an inverter); WL_EN = P OR P2, CLAMP = NOT P1, HEN = P AND P2 | the WL_EN inverter's pull-up is 0.42 x 8 um, so WL_EN rises over about 50 ns (below) |
| wl_driver | WL = NAND(NAND(SEL, WLE), WL_EN) on VDD | 0.42 to 1 um, L 0.15 um |
| column_top | precharge pair and equaliser from VDDA on PRE_N (n-well on VDDA), a clamp of each bitline to VSS on CLAMP | precharge 1 um, equaliser and clamps 0.42 um |
| bensup_array | the array core on VDDA with the above, ports SEL[15:0], WLE, PWR_EN, PRE_N, BL[15:0], BLB[15:0], VDD, VSS; VDDA inside | typed by `cells/bensup_array_netlist.tcl` (test: `tests/test_bensup_array_netlist.tcl`) |

On a rising PWR_EN the wordlines fall, one delay stage later the clamps release, two stages later the gate drive starts; on a falling PWR_EN the header turns off, the clamps turn on one stage later and the wordlines rise two stages later. At tt, 27 C, 1.8 V one stage took about 90 ns; the delays were not measured at the other corners and no margin is claimed.

## What was run

- `benches/supply.sp` on the schematic of bensup_array: VDD ramps from 0 V over 1 ms with PWR_EN low, PWR_EN rises 100 ns later and falls 6 us after that; steps of at most 1 us on the VDD ramp and 5 ns from PWR_EN on (breakpoints). `signoff sim signoff/bensup.toml supply --at vdd=1.62,1.98 --at temp=-40,125 -j 8` (12 runs, 5.3 minutes; 3.4 minutes a run alone) and `--corner tt` at 1.8 V, 27 C.
- Design runs outside the tree on the extracted array core (`signoff extract`) with ideal control edges, for the switch; and an undriven-input run of bensup_array at tt, 27 C, 1.8 V for 3 us, with waveforms.

## Figures

| corner | temp | VDD | rise 10 to 90 % | PWR_EN to 10 % | most negative node | VDDA falls, added up | VDDA during the VDD ramp, largest | at the end of the VDD ramp, largest | peak VDD current at power-down |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 C | 1.8 V | 580 ns | 1886 ns | -73.7 mV | 237 mV | 38.9 mV | 0.009 mV | 0.57 mA |
| tt | -40 C | 1.62 V | 770 ns | 2857 ns | -81.9 mV | 341 mV | 83.0 mV | 0.016 mV | 0.53 mA |
| tt | -40 C | 1.98 V | 374 ns | 1432 ns | -76.6 mV | 383 mV | 82.1 mV | 0.014 mV | 0.81 mA |
| tt | 125 C | 1.62 V | 887 ns | 2554 ns | -40.1 mV | 50.1 mV | 0.97 mV | 0.006 mV | 0.71 mA |
| tt | 125 C | 1.98 V | 484 ns | 1536 ns | -22.3 mV | 82.8 mV | 1.18 mV | 0.005 mV | 0.78 mA |
| ff | -40 C | 1.62 V | 681 ns | 2483 ns | -47.5 mV | 326 mV | 93.0 mV | 0.016 mV | 0.59 mA |
| ff | -40 C | 1.98 V | 336 ns | 1262 ns | -70.1 mV | 325 mV | 94.0 mV | 0.013 mV | 0.97 mA |
| ff | 125 C | 1.62 V | 2064 ns | 2534 ns | -28.9 mV | 5.1 mV | 0.76 mV | 0.006 mV | 0.78 mA |
| ff | 125 C | 1.98 V | 646 ns | 1428 ns | -30.6 mV | 24.8 mV | 0.89 mV | 0.006 mV | 0.88 mA |
| ss | all four | | stops: "timestep too small" at about 227 ns, as the clamps release; at reltol 1e-4 ngspice names xdut.xseq.pn | | | | | | |

Rows against these (tt and ff only; ss gives no value):

| row | limit | result |
| --- | --- | --- |
| array_ramp | 400 to 800 ns | missed at 4 of 8 points: 336 ns (ff, -40 C, 1.98 V) to 2064 ns (ff, 125 C, 1.62 V) |
| array_off | at most 1 mV | met at tt and ff: 0.016 mV at most |
| array_clean | at least -100 mV | met at tt and ff: -81.9 mV at worst (tt, -40 C, 1.62 V) |
| array_monotonic | at most 1 mV | missed at every point: 5.1 to 383 mV |

## Findings

- The wordline fall. With a fast WL_EN edge the wordlines fell in about 1 ns, the access devices put their channel charge on the storage nodes, and every storage node went to -237 mV (tt, 27 C); VDDA then drifted to -98 mV through the pull-ups into those nodes. With the WL_EN pull-up at 0.42 x 8 um the storage nodes stay above -14 mV and VDDA above -8 mV at that point.
- VDDA is not monotonic: while the cells decide, all 256 cross-coupled pairs draw their crossover current at once (0.046 uA a cell at 0.8 V and 0.34 uA at 1.0 V, tt, 27 C, noise table), 12 to 87 uA in all, where the ramp itself needs about 2.5 uA. The header's gate falls at a constant current, so the header needs about 100 mV more gate drive, which takes hundreds of nanoseconds, and VDDA falls by about 150 mV within 10 ns at tt, 27 C (from 0.945 V to 0.797 V) before it recovers, inside the decision window. The cells therefore decide on a supply that steps back, which the array ramp study never ran.
- The ramp time follows the gate-drive current, which follows VDD almost to the fourth power (a long pfet reference with its gate at VSS): at tt, -40 C it is 770 ns at 1.62 V and 374 ns at 1.98 V. Across tt and ff the rise times span a factor of 6.
- Hand check of the rise time at tt, 27 C, 1.8 V (undriven run, rise 588 ns): the mirror current is 27.3 nA and the gate's capacitance with VDDA held is 51.3 fF, with a gate-drain (Miller) part of 3.32 fF (AC at 1 MHz, G at 1.1 V, VDDA at 0.9 V). From 10 % to 90 % of VDDA the gate fell by 0.191 V, so the charge is 51.3 fF x 0.191 V + 3.32 fF x 1.44 V = 14.6 fC, and 14.6 fC / 27.3 nA = 535 ns, 9 % short of the 588 ns simulated. The slope is set mostly by the gate's own capacitance, not by the Miller capacitance.

## Attempts at the gate drive (outside the tree, extracted array core, ideal control edges)

1. Miller capacitance of MOS capacitors between G and VDDA (one nfet, or two nfets back to back), 130 nA: VDDA took 146 ns from 0.2 V to 0.6 V and then 73 ns from 0.6 V to 1.6 V at tt, 27 C, because the capacitors leave inversion halfway up. An ideal 50 fF capacitor gave 641 ns and a nearly even slope, but no kit device makes a linear capacitor between two moving nodes.
2. Header of 24 x 4 x 0.15 um, mirror current from a long pfet with its gate at VSS: rise 380 ns (tt, -40 C, 1.98 V) to 1074 ns (tt, 125 C, 1.62 V), and at ff, 125 C VDDA rose to 0.2 V on leakage before the gate drive started.
3. The same with L 0.5 um: the leakage was gone but the gate took 1.5 to 3 us to reach the header's threshold, and three of eight points did not reach 90 % within 4 us.
4. Gate-drive references checked by DC operating points only: a reference with its gate two diode drops below VDD ran out of headroom (both diodes need more than 1.62 V); a pfet and an nfet diode in series made the current follow temperature by a factor of 4 from -40 C to 125 C; a beta multiplier with a triode resistor had no start-up and sat at zero current, and a start-up leak made it follow VDD again.

The committed design is attempt 2 with L 0.3 um and five mirror devices in series. A gate drive whose current does not follow VDD, and a loop that holds VDDA's slope while the cells draw their crossover current (a Miller capacitance larger than the gate's own, with the clamp held until the header conducts), are the next attempts.

## Not run

- The layout of bensup_array, and so drc, lvs and pex, and every figure on the extracted array.
- ss: the bench does not simulate there.
- The step convergence check, the determinism check (two power-ups without noise), the first line of runs/bench.csv, and the ramp-time study's worst case on bensup_array.
- The sequencer's delays at corners other than tt, 27 C, 1.8 V, and their margins.
- Reads (WLE, SEL) through the wordline drivers.
