# Array start state: every power-up of bensup_array from one state

Two power-ups of one die in one run did not repeat (array_determinism missed by 3 bits at 27 C on the first extracted array, up to 13 at -40 C), and the second ramp started earlier at 27 C and later at 125 C than the first (array ramp restart report). A power-up shortly after a fast VDD ramp started from a state of its own as well. We printed the state of the supply switch, the sequencer and the cells at each rising edge of PWR_EN and at the start of each ramp, found what differs, and repaired the switch, the sequencer, the wordline foot, the dummy rows of the array and the layout of the reference's bias nets. This is the first half of design review DR23; the hot restart is the second.

## What was run

Every run is on the extracted bensup_array (C only), tt, 1.8 V unless named, with KLU and gmin 1e-15 S, on the dies of the array reports before (signoff samples 1 and 2).

- The determinism bench (`benches/determinism.sp`, the row's own) prints, at both rising edges of PWR_EN and at the start of each ramp (VDDA at 10 %), every node of the supply switch, the sequencer's nodes, WL_EN, the wordline foot and WL0, the largest |Q - QB| over the cells, the lowest and highest storage node, and Q - QB of every cell. Each value is interpolated between the time points on either side of its instant. `benches/study/start_state.py` reads those lines into the tables below (`summary`, `nodes`, `differences`). VDD ramps over 100 us with PWR_EN low; PWR_EN rises 100 ns (the row's point) or 10 us after it, stays high for 5 us, is low for 1 us and rises again.
- The supply bench (`benches/supply.sp`) after VDD ramps of 1 us, 100 us and 1 ms with PWR_EN 100 ns, 1 us and 10 us later, at -40 C and 125 C, without mismatch, with the step held to 10 ns through the VDD ramp and the hold (`tvstep`). It prints the largest |V| of VDDA, the bitlines and the storage nodes when PWR_EN rises (`edge_max_mv`) and at the end of the VDD ramp (`off_slow_mv`), and the switch's nodes when PWR_EN rises. The 1 ms ramps take 1e5 steps and run in `signoff/array_study.toml`, whose supply bench may take 4 hours.
- The step ladder: the determinism bench at -40 C, 1.62 V and 1.98 V with steps of 0.1, 0.05 and 0.025 ns in the decision window.
- The supply bench's own grid (tt, ss and ff at -40 and 125 C, 1.62 and 1.98 V) on the repaired array, for the rows.

The design before the repair is 223cb15, run from a worktree with the same two benches. Commands, from the top of the tree:

```
sh benches/study/start_state_runs.sh determinism OUT/det
sh benches/study/start_state_runs.sh ramps OUT/ramps
sh benches/study/start_state_runs.sh ladder OUT/ladder
signoff sim signoff/bensup.toml supply -j 3 --out OUT/grid
python3 benches/study/start_state.py summary OUT/det/t*/spec/determinism/*
python3 benches/study/start_state.py differences OUT/det/t*/spec/determinism/*thold_1e-07*
python3 benches/study/array_bits.py marginal OUT/ladder/v1.62_s1e-10 OUT/ladder/v1.62_s5e-11 OUT/ladder/v1.62_s2.5e-11
```

Before the repair the determinism bench took its decision window from the array ramp restart study (0.75 to 1.0 V at 27 C, 1.03 to 1.27 V at -40 C, 0.40 to 0.72 V at 125 C, each passed with `--at vlo --at vhi`). It now takes it from a table by temperature in the deck (0.69 to 1.03 V, 0.98 to 1.29 V and 0.34 to 0.69 V: the window bench's 1 mV cell over ramps of 500 ns to 1 us and 1.62 to 1.98 V, 0.1 V lower and 0.05 V higher), and it places the fine step between a stop 50 mV below the window and a stop 50 mV above it, where it had estimated the window's length from the slope below it and ended 30 to 61 ns short at the top on the repaired switch.

## Before the repair

The determinism bench at the row's point, tt, 1.8 V, PWR_EN 100 ns after a 100 us VDD ramp (a hold of 10 us gave the same figures within 3 ns and 5 bits):

| temp | die | differing bits | PWR_EN to 10 % of VDDA, first / second | rise 10 to 90 %, first / second | largest Q - QB at the ramp's start, first / second |
| --- | --- | --- | --- | --- | --- |
| 27 C | 1 | 2 | 750.6 / 741.0 ns | 623.7 / 634.2 ns | 31.1 / 30.1 mV |
| 27 C | 2 | 0 | 623.4 / 613.5 ns | 623.1 / 622.1 ns | 27.4 / 27.4 mV |
| -40 C | 1 | 7 | 793.7 / 782.9 ns | 550.7 / 548.1 ns | 28.0 / 29.0 mV |
| -40 C | 2 | 5 | 617.3 / 608.5 ns | 554.0 / 552.4 ns | 24.8 / 26.4 mV |
| 125 C | 1 | 1 | 619.2 / 655.6 ns | 522.9 / 527.8 ns | 24.3 / 23.0 mV |
| 125 C | 2 | 0 | 565.3 / 592.6 ns | 559.9 / 565.2 ns | 26.1 / 25.4 mV |

VDDA, every bitline and every storage node were within 0.2 nV to 0.2 uV of VSS at both edges, so the cells were cleared. The switch was not. Its nodes at the second edge less those at the first, in mV, die 1 unless named, where they differ by 5 mV or more:

| node | what it is | 27 C | 27 C, die 2 | -40 C | 125 C |
| --- | --- | --- | --- | --- | --- |
| wl_foot | the wordline drivers' shared foot | -2754 | -2632 | -3525 | -2103 |
| XSW/KM | inside CI's pull-down | -214 | -189 | -449 | -805 |
| XSW/TN, NS | the n pair's tail | 334, -62 | 312, -92 | 223, -82 | 363, 132 |
| XSW/PS, TP | the p pair's tail | 164, 136 | 158, 134 | 208, 122 | -12, 26 |
| XSW/NA, NB, PA, PB | the amplifier's loads | 83, 103, -240, -150 | 86, 101, -243, -158 | 74, 89, -176, -129 | 23, 24, -98, -36 |
| XSW/OL, VPK | the limited pull-up of G | 172, 31 | 167, 35 | 140, 20 | 105, 110 |
| XSW/G2 | G's pull-down stack | -49 | -41 | -33 | -25 |
| XSW/S, B, Y | the reference's start-up and bias | 40, -3.5, -1.9 | 139, -7.7, -3.6 | 1.6, 2.3, 0.9 | 368, -18, -7.7 |
| XSEQ/XD2/M | the second delay stage's slow node | -10.6 | -11.9 | -4.6 | -19.3 |

- The wordline foot floated while WL_EN was low. After the VDD ramp the run found it at 4.06 V (27 C) and 4.75 V (-40 C), above VDD, and still there 10 us later, because every device on it was off; a power-down left it at VDD less a threshold. We did not trace how it got above VDD (the VDD ramp ran at steps of up to 1 us).
- With HEN low the amplifier's tails were off and its inner nodes floated, between 0.1 and 0.8 V from where a long off time left them; KM floated below VSS.
- The second stage of the sequencer left its slow node 5 to 19 mV short of VDD after 1 us, so the next release came early.
- The reference carried the last power-up: A and B 2 to 18 mV off at the second edge. In the layout, A ran beside VDDA (28.9 fF) and B beside CI (27.9 fF) on neighbouring tracks of the switch's blocks, and a power-down kicked A by about 150 mV (27 C, die 1).

The supply bench after fast and slow VDD ramps, without mismatch, the largest |V| of VDDA, the bitlines and the storage nodes when PWR_EN rises, and the rise after it. The four runs of 1 ms at 125 C and of 1 ms with PWR_EN 10 us later at -40 C were stopped before their end, with the session that ran them, and were not run again on the design before the repair:

| temp | VDD ramp | largest VDDA on the ramp | at the end of the VDD ramp | PWR_EN 100 ns later | 1 us later | 10 us later | rise, PWR_EN 100 ns / 1 us / 10 us later |
| --- | --- | --- | --- | --- | --- | --- | --- |
| -40 C | 1 us | 260 mV | 5.9 mV | 0.49 mV | 0.51 mV | 0.005 mV | 156 / 596 / 593 ns |
| -40 C | 100 us | 198 mV | 0.0017 mV | 2.3e-5 mV | 2.3e-6 mV | 1.6e-6 mV | 592 / 584 / 590 ns |
| -40 C | 1 ms | 169 mV | 0.0003 mV | 2.4e-6 mV | 4.5e-7 mV | not run to the end | 590 / 586 / not run to the end |
| 125 C | 1 us | 146 mV | 18.8 mV | 1.10 mV | 0.33 mV | 0.003 mV | 196 / 604 / 604 ns |
| 125 C | 100 us | 27 mV | 0.0039 mV | 2.3e-4 mV | 2.3e-4 mV | 2.3e-4 mV | 601 / 600 / 598 ns |
| 125 C | 1 ms | not run to the end | | | | | |

- 100 ns after a 1 us VDD ramp the reference had not settled (B at 1.28 V against 0.70 V at -40 C), and VDDA rose in 156 ns at -40 C and 196 ns at 125 C, far outside array_ramp's 400 ns. The nodes were at 1.10 mV at 125 C, over array_off's 1 mV.
- The sequencer's delay stages lag a fast VDD ramp: their slow nodes charge through a starved pull-up, and 100 ns after a 1 us ramp at 27 C (a first trial of the bench with power-ups of 2 us and an off time of 0.5 us) the second stage's slow node was at 0.47 V, P2 high, WL_EN high and every wordline low, so the cells sat unclearable with Q - QB up to 20 mV when PWR_EN rose. The first power-up of that run then differed from the second in 37 bits.

What differs, between the two edges of one run and between the VDD ramps, in one table (die 1, tt, 1.8 V; the edge dummies were found after the other repairs, below):

| what | between the two edges | between the VDD ramps (PWR_EN 100 ns later) | did it matter |
| --- | --- | --- | --- |
| storage nodes, bitlines, VDDA | within 0.2 uV, both edges | 0.49 mV (-40 C) and 1.10 mV (125 C) after 1 us, 2.3e-5 mV and less after 100 us and 1 ms | the 1 us case is over array_off's 1 mV at 125 C |
| wordline foot | 2.1 to 3.5 V lower at the second edge | not printed by the supply bench | floating; every wordline driver's source |
| amplifier's inner nodes (TN, NS, PS, TP, NA, NB, PA, PB, OL, VPK, G2) and KM | 12 to 805 mV | not printed before the repair | the second ramp started 10 to 14 ns earlier at 27 C and -40 C, 27 to 36 ns later at 125 C |
| reference (A, B, S, X, Y) | 1 to 368 mV (S), B within 18 mV | B at 1.28 V against 0.70 V settled (-40 C, 1 us) | the 1 us case rose in 156 and 196 ns, outside array_ramp's 400 ns |
| sequencer's second stage, slow node M | 4.6 to 19.3 mV short of VDD | 0.47 V on a first trial at 27 C, 1 us, with the cells unclearable | 37 bits on that trial |
| the edge dummies' pairs | kept their state through the off time | - | 9 of the 11 differing bits at -40 C were on the border rows and columns |

## Repair

| part | change | why |
| --- | --- | --- |
| supply switch, READY | a 32nd of the reference current, taken from A (1 x 2 um nfet) and mirrored down (4 x 1 um diode, 1 x 4 um copy), charges a 2 x 2.5 um MOS capacitor from 0 V; two inverters make READY | the reference settles within 1 mV on B about 1 us after a fast VDD ramp; the copy is on the n side, which carries no current until the reference has started |
| release sequencer | P = PWR_EN AND (READY OR P): the release waits for READY once after VDD, and a dip of READY does not end a power-up; while READY is low both delay stages are held in their reset state | the hold after VDD; in the extracted array the release's edges coupled READY's timing node down by 0.25 V, to the trip point, during a first power-up |
| release sequencer | in each delay stage, once input and output are both low, the slow node is pulled the rest of the way to VDD | the starved pull-up left it short of VDD |
| supply switch, amplifier | while HEN is low, NS, TN, PS, TP, NA and NB are held at VSS, PA, PB and G2 at VDD, OL at VPK (0.42 x 1 um devices, 0.42 x 0.15 um for OL), and KM at VDD while CLAMP is high | the floating nodes; L of 1 um keeps their leakage out of the amplifier's nanoamperes when hot. KM held at VSS instead took charge from CI as CLAMP fell, and CI dipped far enough to set D with the header still off (first try) |
| wordline foot | a 0.42 um pfet holds it at VDD while WL_EN is low | the floating foot |
| array core | the dummy rows are bitcells on wordlines of their own, WLDB and WLDT, driven by two wordline drivers that are never selected: high while WL_EN is low, falling with the others | see below |
| layout | the reference's A and B and READY's timing node T go first in the switch's blocks, each between empty tracks | coupling of A to VDDA from 28.9 to 2.9 fF, of B to CI from 27.9 fF to none |
| supply switch, ramp capacitors | 3.6 and 1.8 um wide, from 6.2 and 3.1 um | with A off VDDA's track, VDDA's rise no longer pulled A up and sped the ramp: the old capacitors gave 804 ns at tt, 27 C, and the new ones 496 to 728 ns over the grid |

The dummy rows came last. With every node of the switch alike at both edges, the second power-up still differed in 2 to 6 bits at -40 C and 27 C, most of them in rows 0 and 15 or columns 0 and 15. The edge dummies held their pair inside the cell with the access gates on VSS, so they kept their state through the off time, and their neighbours took it. Tying the edge dummies' access gates to WL0 in a copy of the extracted netlist took the repeat at -40 C from 5 and 6 bits, 9 of 11 on the border rows and columns, to 3 and 2 bits, none of them on the border. The layout now gives the dummy rows their own wordlines, so reads of rows 0 and 15 see no dummy cell on their bitlines.

The switch has 86 devices (67 before), the sequencer 42 (32), the two dummy-row drivers 14 and the foot's pull-up 1, and bensup_array takes 28846 um2 (27582). drc, lvs and pex of every cell pass (signoff run --only drc,lvs,pex).

## After the repair

### The repeat

The determinism bench at the row's point, tt, 1.8 V, PWR_EN 100 ns after a 100 us VDD ramp, on the repaired array (the decision windows of the table by temperature):

| temp | die | differing bits | the same, PWR_EN 10 us later | PWR_EN to 10 % of VDDA, first / second | rise 10 to 90 %, first / second | largest Q - QB at the ramp's start, first / second |
| --- | --- | --- | --- | --- | --- | --- |
| 27 C | 1 | 0 | 0 | 769.4 / 768.7 ns | 581.8 / 582.0 ns | 21.3 / 21.5 mV |
| 27 C | 2 | 1 | 0 | 781.2 / 780.2 ns | 652.3 / 652.7 ns | 28.3 / 28.6 mV |
| -40 C | 1 | 3 | 3 | 800.1 / 799.3 ns | 510.2 / 510.0 ns | 19.6 / 22.8 mV |
| -40 C | 2 | 0 | 0 | 811.7 / 811.1 ns | 635.6 / 635.6 ns | 25.1 / 26.4 mV |
| 125 C | 1 | 0 | 0 | 717.9 / 718.2 ns | 514.8 / 514.9 ns | 19.4 / 19.4 mV |
| 125 C | 2 | 0 | 0 | 728.9 / 730.5 ns | 593.2 / 593.4 ns | 20.1 / 19.9 mV |

- Both ramps of a run now start within 1.6 ns of each other, against 10 to 14 ns earlier (27 C, -40 C) and 27 to 36 ns later (125 C) before, and rise within 0.4 ns.
- Every storage node was within 3 pV of VSS at both edges at 27 C and -40 C, and within 0.4 nV at 125 C (the bench's lowest and highest node, printed in mV), and the largest Q - QB at an edge was 2 pV to 0.12 nV. The bitlines were within 0.4 nV and VDDA within 0.25 uV (125 C) at every edge.
- Of the switch's and the sequencer's nodes, those whose second edge differs from the first by 0.3 mV or more, in mV; every other node, the wordline foot and the sequencer's slow nodes among them, is within 0.3 mV:

| node | 27 C, die 1 / 2 | -40 C, die 1 / 2 | 125 C, die 1 / 2 |
| --- | --- | --- | --- |
| XSW/A | -0.5 / -0.6 | -0.3 / -0.3 | -1.3 / -1.4 |
| XSW/B | 0.3 / 0.4 | 0.2 / 0.2 | 0.8 / 0.9 |
| XSW/S | 0.2 / 0.4 | 0.1 / 0.2 | 0.7 / 1.0 |
| XSW/X | -0.2 / -0.3 | -0.1 / -0.2 | -0.6 / -0.7 |
| XSW/Y | 0.1 / 0.1 | 0.1 / 0.1 | 0.3 / 0.3 |
| XSW/OL, VPK | 0.7 / 0.8 | 0.4 / 0.5 | 1.5 / 1.7 |

The reference still carries about 1 mV of the last power-up at 125 C, where no bit differs, and a third of that at -40 C, where die 1 differs in 3 bits, so what is left of the reference's state does not order the repeat.

### The step ladder

The determinism bench at -40 C on dies 1 and 2 with the fine step of 0.1, 0.05 and 0.025 ns, the cells that differ between the two power-ups of a run (row, column and the first bit):

| supply | die | 0.1 ns | 0.05 ns | 0.025 ns |
| --- | --- | --- | --- | --- |
| 1.62 V | 1 | 6: r3c3 0, r3c6 1, r5c5 0, r6c1 0, r7c9 0, r12c1 1 | the same 6 | the same 6 |
| 1.62 V | 2 | 3: r11c12 0, r11c13 1, r11c15 1 | the same 3 | the same 3 |
| 1.98 V | 1 | 6: r2c1 0, r3c1 0, r3c3 0, r3c6 1, r6c1 1, r9c12 1 | the same 6 | 5, r6c1 no longer |
| 1.98 V | 2 | 1: r2c1 1 | the same 1 | the same 1 |

The first power-up's bits were the same at all three steps on both dies at both supplies (`array_bits.py marginal`: no marginal cell), and every cell decided. The step in the decision window does not decide these cells; one cell at 1.98 V moves between 0.05 and 0.025 ns.

The cells that differ are not the ones nearest balance at the start of the ramp. At -40 C, 1.62 V, r11c13 of die 2 had -6.6 mV at the start of the first ramp and -14.0 mV at the start of the second, and ended with opposite bits; at 1.8 V, r6c1 and r11c15 of die 1 had 7.0 and 11.1 mV and flipped. Those cells take a split in the foot of the ramp, below 10 % of VDDA, that the decision reverses later, and the two power-ups leave them with splits that differ by up to 7.4 mV (rms 1.3 mV over the 256 cells of die 1 at -40 C, 1.8 V; 0.04 to 0.3 mV at 27 C and 125 C), although every node starts within nanovolts and the ramps within 1.6 ns. The foot, from PWR_EN to the window's lower stop, is stepped at up to 5 ns.

### Fast and slow VDD ramps

The supply bench after VDD ramps of 1 us, 100 us and 1 ms with PWR_EN 100 ns, 1 us and 10 us later, without mismatch, as before the repair:

| temp | VDD ramp | largest VDDA on the ramp | at the end of the VDD ramp | PWR_EN 100 ns later | 1 us later | 10 us later | PWR_EN to WL_EN falling, 100 ns / 1 us / 10 us later | rise, 100 ns / 1 us / 10 us later |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -40 C | 1 us | 339 mV | 0.75 to 1.03 mV | 0.043 mV | 0.0020 mV | 5.0e-5 mV | 1993 / 1088 / 45.5 ns | 596 / 594 / 587 ns |
| -40 C | 100 us | 252 mV | 0.0026 mV | 2.9e-5 mV | 1.7e-6 mV | 1.2e-6 mV | 45.5 / 45.5 / 45.5 ns | 593 / 596 / 585 ns |
| -40 C | 1 ms | 216 mV | 0.00025 mV | 2.1e-6 mV | 1.7e-7 mV | 1.9e-7 mV | 46 / 46 / 46 ns | 584 / 592 / 584 ns |
| 125 C | 1 us | 169 mV | 0.43 to 0.46 mV | 0.0041 mV | 0.00029 mV | 0.00029 mV | 2321 / 1423 / 78.3 ns | 628 / 628 / 629 ns |
| 125 C | 100 us | 30 mV | 0.0045 mV | 0.00024 mV | 0.00023 mV | 0.00023 mV | 78.3 / 78.3 / 78.3 ns | 625 / 625 / 625 ns |
| 125 C | 1 ms | 5.4 mV | 0.00066 mV | 0.00023 mV | 0.00023 mV | 0.00023 mV | 78 / 78 / 78 ns | 625 / 625 / 625 ns |

- 100 ns after a 1 us VDD ramp the nodes are at 0.043 mV at -40 C and 0.0041 mV at 125 C (0.49 and 1.10 mV before), and VDDA rises in 596 and 628 ns (156 and 196 ns before), because the release waits for READY: WL_EN falls 1993 ns after PWR_EN at -40 C and 2321 ns at 125 C, against 45.5 and 78.3 ns once READY is up. Over the supply bench's grid (tt, ss and ff, 1.62 and 1.98 V, -40 and 125 C), with PWR_EN 100 ns after a 1 us VDD ramp, the release came 1267 to 3235 ns after PWR_EN, so at most 3.34 us after VDD reached its final value. WL_EN rises with READY's first edge and stays, so these times do not show READY falling again and the release starting over; the time from PWR_EN to VDDA at 90 %, which does, is the wait before the first read that the project overview gives in its opening paragraphs. PWR_EN may rise at any time after VDD has reached its final value.
- VDDA rises further during a fast VDD ramp with PWR_EN low than before (339 mV at -40 C against 260 mV), and the array's nodes end a 1 us VDD ramp at up to 1.03 mV, but the clamp takes every node below 0.05 mV within 100 ns. array_off now judges the 1 us VDD ramp with PWR_EN 100 ns later at every point of its grid.
- The rise after PWR_EN no longer depends on the VDD ramp or the hold: 584 to 596 ns at -40 C and 625 to 629 ns at 125 C at every point.

### The wait before the first read

bensup_array has no output that says VDDA is up. The supply bench's fast run (VDD over 1 us, PWR_EN 100 ns later, 8 us long) prints the time from PWR_EN to VDDA at 90 % of VDD (`read_wait_ns`) beside the release's hold (`release_hold_ns`, PWR_EN to WL_EN at half). Over the bench's grid, one die without mismatch, run by `signoff sim signoff/bensup.toml supply -j 6` on the commit that added the figure:

| corner | temp | VDD | PWR_EN to WL_EN (ns) | PWR_EN to VDDA at 90 % (ns) |
| --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 2655.3 | 4997.5 |
| tt | -40 C | 1.98 V | 1521.5 | 3673.3 |
| tt | 125 C | 1.62 V | 2774.9 | 5560.1 |
| tt | 125 C | 1.98 V | 1872.0 | 4339.4 |
| ss | -40 C | 1.62 V | 3211.7 | 5542.6 |
| ss | -40 C | 1.98 V | 1812.5 | 4229.0 |
| ss | 125 C | 1.62 V | 3234.8 | 6433.7 |
| ss | 125 C | 1.98 V | 2113.4 | 4943.1 |
| ff | -40 C | 1.62 V | 2213.6 | 4409.7 |
| ff | -40 C | 1.98 V | 1266.9 | 3205.2 |
| ff | 125 C | 1.62 V | 2353.8 | 4836.4 |
| ff | 125 C | 1.98 V | 1592.0 | 3719.6 |

The longest, 6.43 us at ss, 1.62 V, 125 C, is the wait before the first read. VDDA reaches 90 % 1.9 to 3.2 us after WL_EN here, against 1.0 to 1.8 us after PWR_EN (start and rise added) in the bench's slow run, where READY has long been up, because READY falls again: CLAMP's fall pulls READY's timing node T back under the trip point of the inverter after it, READY low holds both delay stages reset, so CLAMP rises, HEN stays low and the release starts over. At ss, 1.62 V, 125 C we ran the fast part of the same deck once more with READY, T, WL_EN, CLAMP and HEN written out: READY rose 11 times from 3232 ns after PWR_EN, CLAMP fell 11 times, the last at 4936 ns, and HEN rose at 5083 ns; at CLAMP's first fall T went from 0.65 to 0.55 V and READY fell to -0.1 V. VDDA's written samples cross 90 % between 6433.2 and 6443.2 ns, against the bench's interpolated 6433.7 ns.

### Dies with mismatch

CI runs the supply bench on one die without mismatch, whose 256 cells are identical. `signoff sim signoff/supply_mismatch.toml supply --corner ss --at vdd=1.62 --at temp=-40,125 -j 6` runs it on samples 1 and 2 with mismatch at ss, 1.62 V: at 125 C, where the wait was longest without mismatch, and at -40 C. Without mismatch, array_clean's figure is lowest at ss, 1.98 V, -40 C (-89.1 mV), a point we did not run with mismatch. The same run gives the die without mismatch -87.1 mV and 5542.6 ns at -40 C, 6433.7 ns at 125 C, as the grid above.

| temp | sample | most negative node (mV) | PWR_EN to WL_EN (ns) | PWR_EN to VDDA at 90 % (ns) | rise 10 to 90 % (ns) |
| --- | --- | --- | --- | --- | --- |
| -40 C | 1 | -102.9 | 2706.6 | 4892.2 | 595 |
| -40 C | 2 | -101.5 | 3177.5 | 5555.7 | 752 |
| 125 C | 1 | -64.9 | 2824.9 | 5531.4 | 620 |
| 125 C | 2 | -63.0 | 3235.0 | 6351.9 | 727 |

Both dies are below array_clean's -100 mV at -40 C; we did not trace which node or which edge gives the figure. The row judges the die without mismatch and stays met; we made no repair, and -103 mV is far from forward-biasing a junction. Both dies reach 90 % within the 6.43 us of the die without mismatch; two dies are not a bound, and other samples were not run.

### What remains of the repeat

The cells that still differ take their split in the foot of the ramp, where the bench steps at up to 5 ns until VDDA is 50 mV below the window. We ran the determinism bench with the fine step of 0.1 ns from a stop at 50 mV (`--at vlo=0.1 --at vhi=1.29`, -40 C, 1.8 V) and from a stop at 10 mV (`--at vlo=0.06`, with `--at vhi` of the table at each temperature and supply), dies 1 and 2, the cells that differ between the two power-ups of a run:

| point | fine from 50 mV below the window (the row's bench) | fine from 50 mV | fine from 10 mV |
| --- | --- | --- | --- |
| -40 C, 1.8 V, die 1 | r3c3, r6c1, r11c15 | r6c1, r11c9, r11c15 | none |
| -40 C, 1.8 V, die 2 | none | none | none |
| -40 C, 1.62 V, die 1 | r3c3, r3c6, r5c5, r6c1, r7c9, r12c1 | not run | the same 6 |
| -40 C, 1.62 V, die 2 | r11c12, r11c13, r11c15 | not run | none |
| -40 C, 1.98 V, die 1 | r2c1, r3c1, r3c3, r3c6, r6c1, r9c12 | not run | r3c3, r3c6, r6c1, r9c12, r12c1 |
| -40 C, 1.98 V, die 2 | r2c1 | not run | r2c1, r7c13 |
| 27 C, 1.8 V, die 2 | r3c1 | not run | r3c1 |
| 125 C, 1.8 V, both | none | not run | none |

The step of the foot moves some cells (die 2 at -40 C, 1.62 V, and die 1 at 1.8 V, go to none) and not others: r3c3, r3c6 and r6c1 of die 1 at -40 C and r3c1 of die 2 at 27 C differ with every step we tried, in the window and in the foot. Their Q - QB at the start of the ramp differs by up to 7 mV between the two power-ups of one run, from a state at the edge that is alike within picovolts on the cells and within 1.7 mV on the switch, and a ramp that starts within 1.6 ns and rises within 0.4 ns of the first. We did not find what differs at the sub-millivolt level, and we cannot tell from these runs whether it is the switch's remaining 0.3 to 1.7 mV or the time grid, which is laid from each run's own stops and so differs between the two power-ups. The fine step from 10 mV took 676 to 932 s a run against 490 to 1020 s for the row's bench; we left the row's bench as it is, because it did not take the repeat to 0 bits, and array_determinism stays on the pending list with 3 bits at -40 C (die 1) and 1 bit at 27 C (die 2).

## What was not run

- On the design before the repair, the supply bench's four runs of 1 ms at 125 C and of 1 ms with PWR_EN 10 us later at -40 C (stopped with the session that ran them).
- The fine step from 50 mV at 1.62 and 1.98 V, and at 27 C and 125 C; the fine step from 10 mV with PWR_EN 10 us after the VDD ramp.
- Corners other than tt for the determinism bench, dies other than samples 1 and 2, and off times other than 1 us.
- A time grid laid at the same times from each edge, which would tell the grid from the switch's remaining state.

Commands of the fine foot, from the top of the tree:

```
signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp=-40 --at vlo=0.1 --at vhi=1.29 -j 1 --out OUT/foot_m40
signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp=-40 --at vlo=0.06 --at vhi=1.29 -j 2 --out OUT/foot2_m40
```

and, for the other points, a copy of the bench whose lower stop is at 10 mV (`let v_pause = 0.01`), run by `signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp=T [--at vdd=V] -j 2`. That copy was not committed.
