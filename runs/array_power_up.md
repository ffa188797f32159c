# Array power-up: first schematic of bensup_array and the supply bench

This report covers the first part of the array's own power-up (design review DR15 to DR17): schematics of the supply switch, the release sequencer, the wordline drivers and the column tops, the schematic of bensup_array, and the supply bench with four own rows. The layout of bensup_array is not drawn, so every figure here is of the schematic, with the schematic array core inside (no wiring capacitance). Most rows are not met yet; each miss is on signoff/pending with its figures.

## Circuit

| cell | what | sizes |
| --- | --- | --- |
| supply_switch | PMOS header from VDD to VDDA, n-well on VDD; its gate G is pulled to VDD while HEN is low and falls at a constant current once HEN rises; NMOS clamp from VDDA to VSS while CLAMP is high | header 12 fingers of 4 x 0.3 um (L 0.3 um against the off-current of the short device: with L 0.15 um, VDDA rose to 0.2 V on leakage alone at ff, 125 C before the gate drive started); clamp 2 x 1 x 0.15 um; gate pull-up 1 x 0.15 um; pull-down: a switch and a mirror output of five 0.42 x 8 um nfets in series from a reference of a 0.5 x 20 um pfet into a 0.42 x 2 um nfet diode, on while HEN is high |
| release_sequencer | PWR_EN through two inverters (P), two delay stages (P1, P2: an inverter of short devices starved by a 1 x 20 um pfet and a 0.5 x 20 um nfet whose gates sit on the rails, into an 8 x 5 um MOS capacitor, then an inverter); WL_EN = P OR P2, CLAMP = NOT P1, HEN = P AND P2 | logic 0.42 to 0.84 um, L 0.15 um |
| wl_driver | WL = NAND(NAND(SEL, WLE), WL_EN) on VDD | 0.42 to 1 um, L 0.15 um, except the pull-down under WL_EN, 0.5 x 20 um, so a wordline falls over about 30 ns (below) |
| column_top | precharge pair and equaliser from VDDA on PRE_N (n-well on VDDA), a clamp of each bitline to VSS on CLAMP | precharge 1 um, equaliser and clamps 0.42 um |
| bensup_array | the array core on VDDA with the above, ports SEL[15:0], WLE, PWR_EN, PRE_N, BL[15:0], BLB[15:0], VDD, VSS; VDDA inside | typed by `cells/bensup_array_netlist.tcl` (test: `tests/test_bensup_array_netlist.tcl`) |

On a rising PWR_EN the wordlines fall, one delay stage later the clamps release, two stages later the gate drive starts; on a falling PWR_EN the header turns off, the clamps turn on one stage later and the wordlines rise two stages later. The supply bench measures the order at every point (`signoff sim signoff/bensup.toml supply --at vdd=1.62,1.98 --at temp=-40,125 -j 8`, 12 runs, 9.9 minutes): on a rising PWR_EN the time to WL0 under 10 %, then to CLAMP under half, then to HEN over half; on a falling PWR_EN the time from the header's gate over 95 % of VDD to CLAMP over half, then to WL0 over half, and VDDA at that moment.

| corner | temp | VDD | wordlines down | clamps off after | gate drive after | clamps on after header off | wordlines up after | VDDA then |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 35 ns | 46 ns | 81 ns | 182 ns | 200 ns | 1.0 mV |
| tt | -40 C | 1.98 V | 27 ns | 30 ns | 57 ns | 88 ns | 100 ns | -8.7 mV |
| tt | 125 C | 1.62 V | 54 ns | 67 ns | 122 ns | 193 ns | 212 ns | 1.4 mV |
| tt | 125 C | 1.98 V | 44 ns | 51 ns | 96 ns | 120 ns | 135 ns | 2.9 mV |
| ss | -40 C | 1.62 V | 41 ns | 58 ns | 97 ns | 203 ns | 222 ns | 0.2 mV |
| ss | -40 C | 1.98 V | 30 ns | 36 ns | 66 ns | 96 ns | 110 ns | -8.2 mV |
| ss | 125 C | 1.62 V | 60 ns | 79 ns | 139 ns | 205 ns | 228 ns | 0.7 mV |
| ss | 125 C | 1.98 V | 49 ns | 58 ns | 107 ns | 127 ns | 146 ns | 3.9 mV |
| ff | -40 C | 1.62 V | 31 ns | 38 ns | 69 ns | 169 ns | 186 ns | 8.3 mV |
| ff | -40 C | 1.98 V | 24 ns | 26 ns | 50 ns | 82 ns | 93 ns | -0.1 mV |
| ff | 125 C | 1.62 V | 52 ns | 55 ns | 109 ns | 181 ns | 201 ns | 1.7 mV |
| ff | 125 C | 1.98 V | 44 ns | 41 ns | 88 ns | 112 ns | 126 ns | 0.4 mV |

The order holds at every point. The smallest margins are at ff, -40 C, 1.98 V: the clamps release 26 ns after the wordlines are down, the gate drive starts 50 ns after that, the clamps turn on 82 ns after the header is off and the wordlines rise 93 ns after that, with VDDA within 8.7 mV of VSS when they do. The wordlines fall in 24 to 60 ns, not the 1 ns of the plan, on purpose (findings below).

## What was run

- `benches/supply.sp` on the schematic of bensup_array: VDD ramps from 0 V over 1 ms with PWR_EN low, PWR_EN rises 100 ns later and falls 6 us after that; steps of at most 1 us on the VDD ramp and 5 ns from PWR_EN on (breakpoints). `signoff sim signoff/bensup.toml supply --at vdd=1.62,1.98 --at temp=-40,125 -j 8` (12 runs, 9.6 minutes), the figures below; the tt point at 1.8 V, 27 C is from `--corner tt` on an earlier sequencer (3.4 minutes a run alone).
- Design runs outside the tree on the extracted array core (`signoff extract`) with ideal control edges, for the switch; and an undriven-input run of bensup_array at tt, 27 C, 1.8 V for 3 us, with waveforms.

## Figures

| corner | temp | VDD | rise 10 to 90 % | PWR_EN to 10 % | most negative node | VDDA falls, added up | VDDA during the VDD ramp, largest | at the end of the VDD ramp, largest | peak VDD current at power-down |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 711 ns | 2669 ns | -61.0 mV | 383 mV | 79.0 mV | 0.018 mV | 0.34 mA |
| tt | -40 C | 1.98 V | 335 ns | 1317 ns | -60.0 mV | 423 mV | 80.7 mV | 0.015 mV | 0.49 mA |
| tt | 125 C | 1.62 V | 736 ns | 2201 ns | -23.8 mV | 42.7 mV | 0.97 mV | 0.007 mV | 0.24 mA |
| tt | 125 C | 1.98 V | 406 ns | 1339 ns | -25.2 mV | 82.4 mV | 1.18 mV | 0.006 mV | 0.37 mA |
| ss | -40 C | 1.62 V | 814 ns | 3135 ns | -63.0 mV | 447 mV | 82.8 mV | 0.019 mV | 0.31 mA |
| ss | -40 C | 1.98 V | 376 ns | 1496 ns | -59.2 mV | 516 mV | 84.2 mV | 0.015 mV | 0.36 mA |
| ss | 125 C | 1.62 V | 761 ns | 2444 ns | -34.0 mV | 91.8 mV | 1.06 mV | 0.007 mV | 0.21 mA |
| ss | 125 C | 1.98 V | 442 ns | 1478 ns | -35.2 mV | 163 mV | 1.29 mV | 0.006 mV | 0.33 mA |
| ff | -40 C | 1.62 V | 635 ns | 2342 ns | -56.7 mV | 324 mV | 70.0 mV | 0.018 mV | 0.37 mA |
| ff | -40 C | 1.98 V | 306 ns | 1168 ns | -52.8 mV | 448 mV | 72.3 mV | 0.014 mV | 0.58 mA |
| ff | 125 C | 1.62 V | 1352 ns | 2173 ns | -16.6 mV | 9.2 mV | 0.75 mV | 0.008 mV | 0.29 mA |
| ff | 125 C | 1.98 V | 517 ns | 1266 ns | -13.6 mV | 34.5 mV | 0.89 mV | 0.008 mV | 0.48 mA |

Rows against these:

| row | limit | result |
| --- | --- | --- |
| array_ramp | 400 to 800 ns | missed at 5 of 12 points: 306 ns (ff, -40 C, 1.98 V) to 1352 ns (ff, 125 C, 1.62 V) |
| array_off | at most 1 mV | met at all 12: 0.019 mV at most |
| array_clean | at least -100 mV | met at all 12: -63.0 mV at worst (ss, -40 C, 1.62 V) |
| array_monotonic | at most 1 mV | missed at all 12: 9.2 to 516 mV |

signoff also judges each row on the layout, which is not drawn, so every row stays on the pending list.

## Findings

- The wordline fall. With the first driver the wordlines fell in about 1 ns, the access devices put their channel charge on the storage nodes, and every storage node went to -237 mV (tt, 27 C); VDDA then drifted to -98 mV through the pull-ups into those nodes. With a wordline fall of about 4 ns they went to -82 mV, with about 30 ns (the 0.5 x 20 um pull-down) to -43 mV. A slow WL_EN edge instead of a slow pull-down coupled WL_EN itself to -0.45 V and let the wordlines fall after the clamps released.
- A broken model bin. The 0.42 x 20 um nfet and pfet have a negative pclm at ss (ngspice's model check stops on them; signoff runs with ng_nomodcheck, so the bench ran on the broken model and stopped with "timestep too small"). Those devices are 0.5 um wide now, and `tests/tools/test_model_bins.py` checks every size in cells/ at tt, ss, ff, sf and fs with the check on.
- VDDA is not monotonic: while the cells decide, all 256 cross-coupled pairs draw their crossover current at once (0.046 uA a cell at 0.8 V and 0.34 uA at 1.0 V, tt, 27 C, noise table), 12 to 87 uA in all, where the ramp itself needs about 2.5 uA. The header's gate falls at a constant current, so the header needs about 100 mV more gate drive, which takes hundreds of nanoseconds, and in a run of an earlier version at tt, 27 C, 1.8 V (0.42 um reference, fast wordline fall) VDDA fell by about 150 mV within 10 ns (from 0.945 V to 0.797 V) before it recovered, inside the decision window. The cells therefore decide on a supply that steps back, which the array ramp study never ran.
- The ramp time follows the gate-drive current, which follows VDD almost to the fourth power (a long pfet reference with its gate at VSS): at tt, -40 C it is 711 ns at 1.62 V and 335 ns at 1.98 V. Across the grid the rise times span a factor of 4.4.
- Hand check of the rise time at tt, 27 C, 1.8 V (a run of the committed schematic with VDD standing, rise 517 ns): the mirror current is 31.4 nA and the gate's capacitance with VDDA held is 51.3 fF, with a gate-drain (Miller) part of 3.32 fF (AC at 1 MHz, G at 1.1 V, VDDA at 0.9 V). From 10 % to 90 % of VDDA the gate fell by 0.192 V, so the charge is 51.3 fF x 0.192 V + 3.32 fF x 1.44 V = 14.6 fC, and 14.6 fC / 31.4 nA = 466 ns, 10 % short of the 517 ns simulated. The slope is set mostly by the gate's own capacitance, not by the Miller capacitance.

## Attempts at the gate drive (outside the tree, extracted array core, ideal control edges)

1. Miller capacitance of MOS capacitors between G and VDDA (one nfet, or two nfets back to back), 130 nA: VDDA took 146 ns from 0.2 V to 0.6 V and then 73 ns from 0.6 V to 1.6 V at tt, 27 C, because the capacitors leave inversion halfway up. An ideal 50 fF capacitor gave 641 ns and a nearly even slope, but no kit device makes a linear capacitor between two moving nodes.
2. Header of 24 x 4 x 0.15 um, mirror current from a long pfet with its gate at VSS: rise 380 ns (tt, -40 C, 1.98 V) to 1074 ns (tt, 125 C, 1.62 V), and at ff, 125 C VDDA rose to 0.2 V on leakage before the gate drive started.
3. The same with L 0.5 um: the leakage was gone but the gate took 1.5 to 3 us to reach the header's threshold, and three of eight points did not reach 90 % within 4 us.
4. Gate-drive references checked by DC operating points only: a reference with its gate two diode drops below VDD ran out of headroom (both diodes need more than 1.62 V); a pfet and an nfet diode in series made the current follow temperature by a factor of 4 from -40 C to 125 C; a beta multiplier with a triode resistor had no start-up and sat at zero current, and a start-up leak made it follow VDD again.

The committed design is attempt 2 with L 0.3 um, 12 fingers, a 0.5 x 20 um reference and five mirror devices in series. A gate drive whose current does not follow VDD, and a loop that holds VDDA's slope while the cells draw their crossover current (a Miller capacitance larger than the gate's own, with the clamp held until the header conducts), are the next attempts.

## Not run

- The layout of bensup_array, and so drc, lvs and pex, and every figure on the extracted array.
- The step convergence check, the determinism check (two power-ups without noise), the first line of runs/bench.csv, and the ramp-time study's worst case on bensup_array.
- Reads (WLE, SEL) through the wordline drivers.
