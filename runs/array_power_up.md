# Array power-up: first schematic of bensup_array and the supply bench

This report covers the first part of the array's own power-up (design review DR15 to DR17): schematics of the supply switch, the release sequencer, the wordline drivers and the column tops, the schematic of bensup_array, and the supply bench with four own rows. The layout of bensup_array is not drawn, so every figure here is of the schematic, with the schematic array core inside (no wiring capacitance). Most rows are not met yet; each miss is on signoff/pending with its figures. The supply switch's gate drive was later replaced (Gate drive on a reference ramp, below), and the sections before that one describe the first switch.

## Circuit

| cell | what | sizes |
| --- | --- | --- |
| supply_switch (first version, replaced) | PMOS header from VDD to VDDA, n-well on VDD; its gate G is pulled to VDD while HEN is low and falls at a constant current once HEN rises; NMOS clamp from VDDA to VSS while CLAMP is high | header 12 fingers of 4 x 0.3 um (L 0.3 um against the off-current of the short device: with L 0.15 um, VDDA rose to 0.2 V on leakage alone at ff, 125 C before the gate drive started); clamp 2 x 1 x 0.15 um; gate pull-up 1 x 0.15 um; pull-down: a switch and a mirror output of five 0.42 x 8 um nfets in series from a reference of a 0.5 x 20 um pfet into a 0.42 x 2 um nfet diode, on while HEN is high |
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
| array_clean | at least -100 mV | met at all 12 without mismatch: -63.0 mV at worst (ss, -40 C, 1.62 V) |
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

## Gate drive on a reference ramp

The first gate drive missed array_ramp at 5 of 12 points and array_monotonic at all 12 (figures above), so we replaced it. VDDA now follows a reference ramp REF through an error amplifier that drives the header's gate, and the amplifier's current and the ramp current come from a reference whose current does not follow VDD. The header, the clamp devices and the ports (`supply_switch HEN CLAMP VDDA VDD VSS`) are unchanged, and so are the release sequencer and bensup_array.

| part | what | devices |
| --- | --- | --- |
| reference | beta multiplier (K = 8, nfets 2 x 2 and 16 x 2 um) whose resistance is a 0.5 x 20 um nfet with its gate at VDD in the n branch and a 0.5 x 10 um pfet with its gate at VSS in the p branch; their mobilities fall with temperature at different rates, and the pair flattens the current. It runs while VDD is up, with a start-up inverter (two 0.5 x 20 um pfets against an 8 x 1 um nfet) and a 0.5 x 20 um kick device | 10 |
| ramp | a copy of the reference current (4 x 1 um pfet) into a 5.4 x 2 um pfet in accumulation (n-well on VSS) and a 2.7 x 2 um pfet in inversion (n-well on VDD), reset to VSS while CI is high | 4 |
| error amplifier | an n pair (2 x 4 um) for the upper and a p pair (1 x 0.15 um) for the lower part of the ramp, tails switched by HEN; each pair's load current is mirrored into the other side's load, so one output stage serves both. The pull-up of G is limited to a copy of the reference current and sourced from a diode of a twelfth of the header, so the header keeps a floor current while the amplifier drives it. A standing pull-down of G sets VDDA a few tens of millivolts above REF and turns the header fully on once the n pair runs out of headroom near VDD | 21 |
| Miller capacitance | two 8 x 2 um pfets back to back between G and VDDA, each in its own n-well | 2 |
| start of the ramp | G falls to the header's threshold through a copy of the reference current while the clamp still holds VDDA; a 0.42 x 0.3 um replica of the header against a sink (D) releases the clamp and REF, a pfet latches D, CLAMP clears it; CI = CLAMP OR NOT D with a slow pull-down | 13 |
| header, clamp, gate pull-up, HENB | as before | 17 |

The switch has 67 devices, the first one 24. Three capacitors need n-wells of their own, on VDDA, G and VSS; the inversion capacitor of the ramp can share the header's well on VDD. The reference runs while PWR_EN is low, so the switch now draws 1.2 uA from VDD at tt, 27 C, 1.8 V and up to 1.7 uA at ff, 1.98 V in that state (DC points of the switch alone with CLAMP high); the first one drew leakage only.

On a rising PWR_EN the sequencer releases the bitline clamps, and HEN starts the amplifier and the fall of G. The VDDA clamp holds until the replica sees the header conduct, because G's fall couples VDDA below VSS through the Miller capacitance otherwise. Then the clamp and REF release together and VDDA follows REF. On a falling PWR_EN, HEN pulls G to VDD at once, and the clamp turns on with CLAMP, after the header is off, as before.

### What was run

- Design decks outside the tree (`/work/scratch/gd`): a reduced copy of bensup_array with one bitcell, column top, wordline driver and edge dummy, each multiplied to the array's 256, 16, 16 and 68 instances, with the same sequencer and switch and the bench's measurements, and a VDD ramp of 20 us instead of 1 ms (3 s a run). For the first switch it gave, at tt, 27 C, 1.8 V, a rise of 514.6 ns (the bench 516 ns), VDDA falls of 272 mV (224.6 mV) and a most negative node of -51.6 mV (-50.5 mV). The full array in the same deck gave 514.1 ns, 230.9 mV and -51.1 mV. Candidates were run on the reduced copy at the 12 points. An intermediate candidate also ran on the full array at tt, 27 C, 1.8 V, ss, -40 C, 1.62 V and ff, 125 C, 1.98 V, and its rise times were within 4 ns of the reduced copy at the two points where both ran. For the final switch the reduced copy is within 16 ns of the bench at all 12 points.
- The final switch: `signoff sim signoff/bensup.toml supply --at vdd=1.62,1.98 --at temp=-40,125 -j 3` on the schematic of bensup_array, 12 runs in 19.6 minutes, the figures below; and `--corner tt` at 1.8 V, 27 C for the hand check.
- `pytest tests/tools/test_model_bins.py`: every size in cells/ passes the model check at tt, ss, ff, sf and fs.
- The committed switch on the full array at the 12 points in the design deck, with waveforms of VDDA, G, REF and CI, for stability (rise times within 9 ns of the bench).

### Figures of the final switch

| corner | temp | VDD | rise 10 to 90 % (ns) | PWR_EN to 10 % (ns) | VDDA falls, added up (mV) | most negative node (mV) | largest at the end of the VDD ramp (mV) | wordlines down (ns) | clamps off after (ns) | gate drive after (ns) | clamps on after header off (ns) | wordlines up after (ns) | VDDA then (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 608 | 828 | 371.0 | -58.0 | 0.020 | 35 | 46 | 81 | 179 | 199 | 1.00 |
| tt | -40 C | 1.98 V | 547 | 618 | 244.7 | -54.6 | 0.014 | 27 | 30 | 56 | 86 | 100 | 3.07 |
| tt | 125 C | 1.62 V | 595 | 743 | 76.5 | -23.8 | 0.006 | 54 | 67 | 121 | 189 | 212 | 0.82 |
| tt | 125 C | 1.98 V | 601 | 598 | 90.1 | -25.2 | 0.007 | 44 | 51 | 96 | 117 | 135 | 2.00 |
| ss | -40 C | 1.62 V | 715 | 937 | 358.4 | -60.0 | 0.020 | 41 | 57 | 98 | 199 | 222 | -5.22 |
| ss | -40 C | 1.98 V | 577 | 692 | 342.7 | -54.8 | 0.015 | 30 | 36 | 66 | 93 | 110 | -4.84 |
| ss | 125 C | 1.62 V | 623 | 849 | 94.9 | -34.0 | 0.006 | 60 | 79 | 140 | 202 | 228 | 0.46 |
| ss | 125 C | 1.98 V | 699 | 670 | 108.5 | -35.2 | 0.005 | 49 | 58 | 107 | 125 | 146 | 2.32 |
| ff | -40 C | 1.62 V | 533 | 735 | 294.4 | -53.2 | 0.017 | 31 | 38 | 68 | 166 | 187 | -3.48 |
| ff | -40 C | 1.98 V | 503 | 554 | 224.7 | -48.3 | 0.014 | 24 | 26 | 49 | 79 | 93 | -1.52 |
| ff | 125 C | 1.62 V | 542 | 611 | 36.4 | -15.9 | 0.008 | 52 | 55 | 109 | 178 | 201 | 1.59 |
| ff | 125 C | 1.98 V | 537 | 489 | 54.6 | -14.3 | 0.008 | 44 | 41 | 88 | 109 | 126 | -0.44 |

| row | limit | result |
| --- | --- | --- |
| array_ramp | 400 to 800 ns | met at all 12 points: 503 to 715 ns |
| array_monotonic | at most 1 mV | missed at all 12 points: 36.4 to 371 mV |
| array_off | at most 1 mV | met at all 12: 0.020 mV at most |
| array_clean | at least -100 mV | met at all 12 without mismatch: -60.0 mV at worst |

The release and power-down order are those of the sequencer, and their figures moved by at most 4 ns: with the Miller capacitors on it, the header's gate now rises 2 to 4 ns later at power-down. The smallest margins are at ff, -40 C, 1.98 V: the clamps release 26 ns after the wordlines are down, the gate drive starts 49 ns after that, the clamps turn on 79 ns after the header is off and the wordlines rise 93 ns after that. The largest VDDA during the 1 ms VDD ramp with PWR_EN low, which no row judges (design review DR16), rose at tt, 27 C, 1.8 V from 33.4 mV to 65.3 mV.

In those waveforms VDDA falls in one episode at every point, the cells' decision, and by 1.5 to 2.9 mV more in all, from the wordlines' fall and G's fall while the clamp holds. There is no ringing after the release and no cycle after the decision, and once VDDA passes 95 % the header's gate settles at VSS with at most one reversal. The size of the one fall moves by up to 100 mV between the design deck and the bench (454 and 358 mV at ss, -40 C, 1.62 V), whose VDD ramps differ and so do their time steps.

The rows stay on the pending list, because signoff also judges them on the layout, which is not drawn.

### Hand check of the rise time at tt, 27 C, 1.8 V

The ramp current is the reference current. At the operating point the 0.5 x 20 um nfet carries I2 = 307 nA with V_X = 50.6 mV across it (165 kohm, the same device alone at that bias), and the 0.5 x 10 um pfet carries I1 = 130 nA with 39.5 mV across it (304 kohm). Both drops follow from the branch ratio in weak inversion, V_X = n Vt ln(K I1 / I2) with K = 8 and VDD - V_Y = n Vt ln(I2 / I1), which give n = 1.60 for the nfets and 1.78 for the pfets at Vt = 25.9 mV. The 4 x 1 um copy of the diode delivers 313 nA into REF at 0.18 V, 306 nA at 0.9 V and 293 nA at 1.62 V (channel-length modulation), 305 nA on average.

The slew-limiting capacitance is REF's. A driven ramp on the two capacitors alone puts 156.6 fC on them from 10 to 90 % of 1.8 V (100 fF at 0.18 V, 109 fF at 0.9 V, 105 fF at 1.62 V). The gate of the n-pair input on REF (2 x 4 um, 66 fF of oxide) adds a part of its oxide capacitance, (n - 1) / n = 0.375 of it in weak inversion, 25 fF or 36 fC over the 1.44 V.

| | charge | time at 305 nA |
| --- | --- | --- |
| capacitors only | 156.6 fC | 513 ns |
| capacitors and the n-pair gate | 192.6 fC | 632 ns |
| REF, 10 to 90 %, reduced copy | | 600 ns |
| VDDA, 10 to 90 %, supply bench (`--corner tt`, 1.8 V, 27 C) | | 633 ns |

The simulated REF lies between the two hand figures and needs 18 fF from the pair's gate, 0.28 of its oxide capacitance. VDDA's rise is 33 ns longer than REF's, because the standing pull-down holds VDDA about 40 mV above REF early in the ramp (REF at 0.3 V, VDDA at 0.34 V), so VDDA passes 10 % 46 ns before REF and 90 % only 11 ns before it (reduced copy, same switch, 634 ns). The slope of REF between 0.5 V and 1.2 V is 2.55 V/us, which at 305 nA means 120 fF on REF at mid-ramp, 109 fF of it in the two capacitors.

### Attempts

Figures of the reduced copy unless the full array is named. Each step kept what the one before it fixed.

| attempt | change | result |
| --- | --- | --- |
| 1 | reference and ramp enabled by HEN | the reference's start-up current charged REF to VDD within 50 ns; rise 134 ns at tt, 27 C, 1.8 V (a first deck with an ideal 1.4 pF load and 16 scaled cells) |
| 2 | reference on while VDD is up; the clamp released when the replica sees the header conduct | at the cells' decision the loop lifted G, the replica read the header as off, the clamp came back on and pulled VDDA from 1.06 V to 0.03 V; VDDA falls 2450 mV at tt, 27 C, 1.8 V |
| 3 | the replica latched, G pre-falls at 1 uA while the clamp holds, tails of 3 and 2 reference currents, Miller capacitance 2 x 6 um2 | rise 823 ns and falls 271 mV at tt, 27 C, 1.8 V, 18 mV of them after the decision, when the amplifier lifted G from 0.85 V to 1.53 V and coupled VDDA down |
| 4 | tails of 1 and 1 reference current | the large-signal swing of G after the decision gone, but rise 647 to 1133 ns over the grid: the pre-fall overshot the header's threshold and VDDA stepped to 0.2 V at the release (tt, -40 C, 1.62 V), and near VDD the n pair ran into its triode region |
| 5 | pre-fall at one reference current, a standing pull-down of G | 570 to 972 ns; at ss, -40 C, 1.62 V VDDA lagged REF by 0.3 V with G at 0.62 to 0.67 V, which we read as the Miller current of the rising VDDA taking all of the amplifier's pull-down |
| 6 | n-pair loads of L 0.15 um, tails doubled, Miller capacitance 2 x 4 um2 | 480 to 734 ns, but at ff, 125 C the loop ran a relaxation cycle after the decision: the amplifier turned the header off, the hot array's leakage pulled VDDA down by 60 to 140 mV a cycle, then G fell and VDDA jumped; falls 564 and 969 mV |
| 7 | attempt 6 with the pull-up of G limited | no cycle, but after the decision the header kept the cells' crossover current and VDDA ran to VDD: rise 180 to 260 ns at ff, 125 C |
| 8 | a ceiling for G from a diode of a twelfth of the header | falls at ff, 125 C 36 to 87 mV, rise still about 200 ns there |
| 9 | Miller capacitance 2 x 16 um2 | the decision's surge lifts G through the larger capacitance at once: rise 487 to 798 ns at five points (ss, -40 C, 1.62 V at 798 ns) |
| 10 | tails doubled again, ramp capacitors resized | 483 to 706 ns over the grid; at ff, 125 C the clamp's fast release put its channel charge on VDDA as a 6 mV fall |
| 11 (final) | slow pull-down of CI, ramp capacitors 5.4 and 2.7 um wide | 501 to 713 ns on the reduced copy, 503 to 715 ns on the full array (table above) |

### Why array_monotonic stays missed

The bench runs without mismatch, so the 256 cells are identical and leave their metastable point together. With the first switch at tt, 27 C, 1.8 V, Q and QB of every cell stayed at 0.49 V until 2.05 us after PWR_EN rose, then VDDA fell from 0.958 V to 0.764 V within 11 ns while the header's current rose only from 8.9 to 11.8 uA. Before the cells conduct, VDDA's own capacitance is 0.28 pF (header current over slope), so the charge of that fall came from VDDA itself. In every design above this one event makes nearly all of the figure. With the final switch on the reduced copy it is 350 mV of 351 mV at ss, -40 C, 1.62 V, 87 mV of 90 mV at tt, 125 C, 1.62 V and 48 mV of 51 mV at ff, 125 C, 1.98 V. The rest, 1 to 3 mV, comes from the wordlines' fall and from G's fall while the clamp holds VDDA, and would miss the row on its own. A loop cannot help within 11 ns, so we bounded what any switch could do with ideal sources in the reduced copy at tt, 27 C, 1.8 V, on a linear ramp of 600 ns from 10 to 90 %:

| VDDA driven by | VDDA falls |
| --- | --- |
| an ideal ramp through 10 kohm | 283 mV |
| through 1 kohm | 122 mV |
| through 100 ohm | 37.7 mV |
| through 10 ohm | 0.94 mV |
| through 1 kohm, with 3 pF on VDDA | 95 mV |
| through 1 kohm, with 10 pF | 29.8 mV |
| through 1 kohm, with 30 pF | 9.7 mV |

Meeting 1 mV takes a source of about 10 ohm during the decision, which a PMOS header reaches only with milliamperes in it, or some 300 pF on VDDA, about 36000 um2 of MOS capacitance against the array core's 2256 um2. We did not find a gate drive of reasonable size that meets the row on this bench. Against the first switch the figure fell at the cold points (516 to 343 mV at ss, -40 C, 1.98 V) and rose at the hot ones (9.2 to 36.4 mV at ff, 125 C, 1.62 V), where the ramp is now faster than the first switch's (542 against 1352 ns) and the cells decide at a higher VDDA on a faster ramp (array ramp study, decision window). With mismatch, the cells would leave the metastable point at different voltages and the charge would spread over the window; the bench has none, so we could not measure that.

### Not run

- Mismatch: the bench has none, so the spread of the cells' decisions over the window, which decides how large the fall is on a real die, was not simulated with this switch.
- A small-signal loop analysis. Stability was judged in the transients only (above).
- The start-up of the reference on VDD ramps other than the bench's 1 ms, and on a VDD that dips while PWR_EN is low.
- A second power-up after a clear, reads through the powered array (the loop's answer to the precharge current on VDDA), and the sf and fs corners.

## Layout and the rows on the extracted array

The layout of bensup_array is generated from its schematic by `layout/bensup_array.tcl`. The array core is the tiler's, unchanged. Every other device is drawn by `layout/rows.tcl`, which places the devices of a block one beside the other, PMOS above a routing channel and NMOS below it, each standing with its gate across a vertical strip of diffusion, so that a long gate makes a row taller and not wider. Each terminal drops on a metal 1 column of its own to its net's metal 2 track in the channel, or rises to the row's rail. A net that two blocks share is a port of both, and the blocks meet on metal 3 columns; the wordlines climb the array's left side on metal 3 in a staircase, so that no two cross, and enter the array through a via stack in the left dummy column. The column tops' rail is VDDA, on the ring's VDD bus, and their n-well joins the array's well strips. Where a row is taller than 10 um (the long devices), a tap column stands beside every tall device and before any device whose far end would lie more than 10 um from the last one.

| block | devices | size |
| --- | --- | --- |
| array core | 1944 (256 cells, 68 dummies) | 87.1 x 25.9 um |
| column tops, PMOS (rail VDDA) | 48 | 92.7 x 4.6 um |
| column tops, bitline clamps | 32 | 80.6 x 3.1 um |
| wordline drivers 0 to 7, 8 to 15 | 56 each | 101.9 x 12.8 um, 101.9 x 13.2 um |
| release sequencer and the drivers' shared foot | 33 | 93.4 x 48.9 um |
| supply switch, two blocks | 64 | 136.0 x 48.4 um, 120.0 x 31.8 um |
| the switch's capacitors in n-wells on VDDA, on G and on VSS | 1 each | 9.6 x 4.2 um at most |
| bensup_array | 2236 | 136.0 x 202.8 um, 27582 um2 |

The periphery is twelve times the array core's area. Most of it is rows made tall by a few long devices (0.5 x 20 um and 8 x 20 um) next to short ones, and the switch's 64 devices at one device per column. Two changes made it smaller while it was drawn: the sixteen 0.5 x 20 um pull-downs of the wordline drivers became one 8 x 20 um foot that the drivers share (`cells/wl_driver.spice`), which at power-up sinks the same current from the sixteen wordlines together and lets one wordline fall quickly after a read; and the drivers went into two blocks of eight. signoff's drc, lvs and pex (C only, as the array core, design review DR20) pass.

On the extracted array the switch ramped 3 to 13 % faster than on the schematic at eleven points and 27 % faster at ff, 125 C, 1.98 V, which came out at 393 ns, under the 400 ns limit (`signoff sim signoff/bensup.toml supply --at vdd=1.62,1.98 --at temp=-40,125 -j 4`, extracted). We widened the ramp capacitors from 5.4 and 2.7 um to 6.2 and 3.1 um (attempt 12), about 12 % more charge on REF, and ran the grid again (12 runs in 14 minutes, 4 at a time, about 5 minutes a run with KLU). We did not trace why the extracted switch ramps faster.

| corner | temp | VDD | rise 10 to 90 % (ns) | PWR_EN to 10 % (ns) | VDDA falls, added up (mV) | most negative node (mV) | largest at the end of the VDD ramp (mV) | VDDA during the VDD ramp, largest (mV) | wordlines down (ns) | clamps off after (ns) | gate drive after (ns) | clamps on after header off (ns) | wordlines up after (ns) | VDDA then (mV) | peak VDD current at power-down (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 611 | 957 | 201.5 | -85.6 | 0.020 | 168.3 | 54 | 35 | 86 | 207 | 216 | 6.75 | 0.57 |
| tt | -40 C | 1.98 V | 579 | 683 | 270.5 | -85.7 | 0.015 | 170.2 | 39 | 22 | 59 | 96 | 107 | -9.68 | 0.74 |
| tt | 125 C | 1.62 V | 605 | 712 | 26.9 | -48.2 | 0.004 | 4.9 | 85 | 45 | 128 | 208 | 225 | 14.74 | 0.39 |
| tt | 125 C | 1.98 V | 603 | 551 | 24.6 | -45.3 | 0.004 | 5.2 | 68 | 34 | 100 | 128 | 143 | 2.38 | 0.60 |
| ss | -40 C | 1.62 V | 700 | 1097 | 252.7 | -86.4 | 0.022 | 197.2 | 58 | 53 | 108 | 240 | 250 | 9.15 | 0.41 |
| ss | -40 C | 1.98 V | 632 | 769 | 225.6 | -88.3 | 0.015 | 198.4 | 42 | 29 | 69 | 106 | 118 | 8.24 | 0.65 |
| ss | 125 C | 1.62 V | 660 | 828 | 30.9 | -50.8 | 0.011 | 5.8 | 87 | 64 | 146 | 223 | 243 | 0.91 | 0.31 |
| ss | 125 C | 1.98 V | 704 | 636 | 36.4 | -54.1 | 0.009 | 6.7 | 70 | 45 | 113 | 137 | 155 | 22.72 | 0.50 |
| ff | -40 C | 1.62 V | 547 | 843 | 202.3 | -81.3 | 0.019 | 144.5 | 50 | 24 | 72 | 189 | 199 | 0.25 | 0.57 |
| ff | -40 C | 1.98 V | 526 | 608 | 182.5 | -80.1 | 0.014 | 147.2 | 38 | 15 | 52 | 89 | 99 | 0.24 | 0.82 |
| ff | 125 C | 1.62 V | 548 | 608 | 17.9 | -46.2 | 0.003 | 3.6 | 86 | 29 | 114 | 195 | 212 | 4.03 | 0.42 |
| ff | 125 C | 1.98 V | 457 | 470 | 17.1 | -46.2 | 0.003 | 3.5 | 70 | 21 | 91 | 120 | 133 | 18.11 | 0.60 |

| row | limit | extracted bensup_array |
| --- | --- | --- |
| array_ramp | 400 to 800 ns | met at all 12 points: 457 ns (ff, 125 C, 1.98 V) to 704 ns (ss, 125 C, 1.98 V) |
| array_off | at most 1 mV | met at all 12: 0.022 mV at most |
| array_clean | at least -100 mV | met at all 12 without mismatch: -88.3 mV at worst (ss, -40 C, 1.98 V) |
| array_monotonic | at most 1 mV | missed at all 12: 17.1 to 270.5 mV, the cells' decision as on the schematic |

- The release order holds at every point on the layout, with less margin than on the schematic: at ff, -40 C, 1.98 V the clamps release 15 ns after the wordlines are down (26 ns on the schematic) and the gate drive starts 52 ns after that; the clamps turn on 89 ns or more after the header is off and the wordlines rise 99 ns or more after that. VDDA is within 22.7 mV of VSS when the wordlines rise (ss, 125 C, 1.98 V).
- The most negative node is 25 to 30 mV lower on the layout at -40 C than on the schematic (-88.3 against -60.0 mV at worst). It is still inside the row, with 11.7 mV to spare; we did not trace which coupling adds it.
- VDDA rises to 198 mV during the 1 ms VDD ramp with PWR_EN low at ss, -40 C (84 mV with the first switch on the schematic, 65 mV with this one at tt, 27 C on the schematic). The clamp and the sequencer have no valid supply in the first part of the ramp. No row judges this figure (design review DR16); array_off, at the end of the ramp, holds.
- A run of an earlier layout with the first switch, at the 12 points, gave rises of 564 to 2951 ns and a most negative node of -103 mV at ff, -40 C, 1.98 V, where G's fall pulled the floating VDDA down through the header's own gate-drain capacitance; the switch above holds the clamp until the header conducts, which removed it.

Not run on the layout: sf and fs, R and C extraction (the rows use C only), and mismatch in the supply bench.
