# Array ramp restart: the ramp-time study's worst case on bensup_array

The array got its own supply switch because of one case of the ramp-time study: a die enrolled at 27 C with a 1 us supply ramp and restarted at 125 C after a 100 us ramp differed in 21.9 % of its bits before any noise (die j, second review, case 2). We ran the same sequence on bensup_array, where VDDA ramps through the header once PWR_EN rises, whatever VDD did before. The same runs give the repeat of the start-up pattern inside one run, which the own row array_determinism judges at the enrollment condition.

Every figure here is at tt with mismatch, two dies, without device noise and without the kT/C charge. Noise can only add to each FHD. The first section is of the extracted bensup_array with the switch that ramps VDDA on a reference (array power-up report). The sections after it are of the first run, on the schematic of bensup_array with the first switch, before the layout was drawn; the bench and its settings are described there.

## On the extracted array with the reference-ramp switch

The same bench and run script on the extracted bensup_array (C only), ramp capacitors of 6.2 and 3.1 um, with KLU, from the top of the tree with OUT=/work/scratch/rs2 and JOBS=2 (two dies at once):

```
signoff sim signoff/bensup.toml determinism --corner tt -j 2 --out $OUT/row
sh benches/study/array_restart_runs.sh 27 1.8 1e-6 1e-5
sh benches/study/array_restart_runs.sh 125 1.8 1e-4
sh benches/study/array_restart_runs.sh T V 1e-4          (T = -40, 125; V = 1.62, 1.98)
python3 benches/study/array_bits.py fhd $OUT/t27_v1.8_r1e-6_h1e-5 $OUT/row $OUT/t125_v1.8_r1e-4 \
    $OUT/t125_v1.62_r1e-4 $OUT/t125_v1.98_r1e-4 $OUT/t-40_v1.62_r1e-4 $OUT/t-40_v1.98_r1e-4
```

The decision windows are the run script's, which were interpolated from the first switch's rise times; this switch's rises at tt are within 130 ns of those, which moves the windows by less than 30 mV. A two-die call took 10 to 13 minutes.

| restart | rise of VDDA, 10 to 90 %, die 1 / die 2 | FHD die 1 / die 2 | ramp-time study, 100 us, die j | array ramp study, ideal ramps of 500 ns and 1 us, both dies |
| --- | --- | --- | --- | --- |
| 27 C, 1.8 V | 624 / 623 ns | 0.78 / 0.00 % | 5.5 % | enrollment condition |
| 125 C, 1.8 V | 523 / 560 ns | 12.50 / 9.77 % | 21.9 % | not run at 1.8 V |
| 125 C, 1.62 V | 557 / 588 ns | 12.89 / 9.77 % | 21.9 % | 1.56 to 2.34 % |
| 125 C, 1.98 V | 504 / 543 ns | 12.11 / 9.38 % | 21.9 % | 1.56 to 2.34 % |
| -40 C, 1.62 V | 579 / 580 ns | 3.52 / 0.39 % | 6.2 % | 1.56 to 3.12 % |
| -40 C, 1.98 V | 511 / 524 ns | 2.34 / 0.78 % | 6.2 % | 1.95 to 2.73 % |

Enrollment (27 C, 1.8 V, VDD over 1 us, PWR_EN 10 us later) gave 46.5 and 49.6 % ones. Every cell decided in every power-up.

The second power-up of each run, after 1 us with PWR_EN low, against the first:

| point | differing bits, die 1 / die 2 |
| --- | --- |
| 27 C, 1.8 V, VDD over 1 us, PWR_EN 10 us later | 1 / 0 |
| 27 C, 1.8 V (the row's run) | 3 / 0 |
| 125 C, 1.8 V | 1 / 0 |
| 125 C, 1.62 V | 0 / 0 |
| 125 C, 1.98 V | 1 / 1 |
| -40 C, 1.62 V | 10 / 2 |
| -40 C, 1.98 V | 5 / 4 |

- The hot restarts stay where the first switch left them: 9.4 to 12.9 % at 125 C, die 1 above the 12 % of fhd_enrollment at all three supplies before any noise, against 1.6 to 2.3 % for ideal ramps of the same t_ramp. The new switch holds the clamp until the header conducts and ramps VDDA in 500 to 590 ns at 125 C, so neither the long wait below 10 % nor the slow foot of the first switch's ramp remains as the cause. We did not find what decides the hot bits.
- The cold restarts, 0.4 to 3.5 %, lie within the ideal ramps' 1.6 to 3.1 %.
- The row array_determinism is missed: 3 bits on die 1 at its own point. The second ramp starts 6 to 10 ns earlier than the first at 27 C and 25 to 61 ns later at 125 C, and its rise differs by up to 14 ns, so the switch does not return to the same state in 1 us. At -40 C up to 10 bits differ. The step convergence check (runs/) found no cell that moves between 0.1 and 0.05 ns on these two dies at tt, 27 C and at ff, -40 C, 1.98 V, so the step is not the cause at 27 C; at tt, -40 C it was not checked.
- Not run on the extracted array: corners other than tt, noise and the kT/C charge, R and C, dies other than samples 1 and 2, off times other than 1 us, and a search for what decides the hot bits.


## First run, on the schematic with the first switch

### What was run

The determinism bench (`benches/determinism.sp`) holds one bensup_array with PRE_N, WLE and every SEL low.

- VDD ramps from 0 V over t_vdd with PWR_EN low. PWR_EN rises t_hold later, stays high for t_pu, falls for t_off and rises again for t_pu. A bit is the sign of Q - QB at the end of each power-up. The bench prints the bits of both power-ups, `differing_bits` between them, `ones_pct_first` and `ones_pct_second`, the rise of VDDA, and the largest |V| of VDDA, the bitlines and the storage nodes at each rising edge of PWR_EN.
- t_pu is 5 us. At the slowest point of the supply bench (ss, -40 C, 1.62 V) VDDA reaches 90 % 3.95 us after PWR_EN rises, so the cells have latched for about 1 us when the bits are taken at every point of that grid.
- t_off is 1 us. At the slowest point of the power-down order (ss, 125 C, 1.62 V) the clamps turn on 205 ns after the header is off and the wordlines rise 228 ns after that, so the wordlines are high about 0.45 us after the header is off, and 1 us leaves as much again.
- The step is at most 0.1 ns while VDDA crosses the decision window and 5 ns elsewhere from the first rise of PWR_EN on, the off time included, as the array ramp study chose. The VDD ramp before it runs at steps of up to 1 us. The run pauses when VDDA comes within 50 mV of the window's lower edge and sets breakpoints every 0.1 ns from there, over 1.5 times the window's time at the slope below it, plus 50 ns. In every run the fine step began 17 to 62 ns before VDDA reached the lower edge and ended 77 to 211 ns after VDDA last crossed the upper edge.
- The decision window is the window bench's at tt (array ramp study), interpolated to the rise time of VDDA that the supply bench gave at tt at that point, 0.1 V lower and 0.05 V higher: 0.75 to 1.0 V at 27 C, 0.99 to 1.23 V and 1.07 to 1.31 V at -40 C (1.62 and 1.98 V), 0.40 to 0.64 V, 0.40 to 0.72 V and 0.46 to 0.72 V at 125 C (1.62, 1.8 and 1.98 V).
- Dies are signoff samples 1 and 2 (`.option seed` 1 and 2). A row with mismatch needs at least two samples in signoff, so every condition ran both dies. The same sample is the same die at every condition. These are not the dies of the array ramp study, whose netlist was the extracted array core alone.

| run | temp | VDD | VDD ramp | PWR_EN after VDD |
| --- | --- | --- | --- | --- |
| enrollment | 27 C | 1.8 V | 1 us | 10 us |
| restart | 27 C | 1.8 V | 100 us | 100 ns |
| restart | 125 C | 1.8 V | 100 us | 100 ns |
| restarts | -40 C and 125 C | 1.62 V and 1.98 V | 100 us | 100 ns |
| early power-up | 27 C | 1.8 V | 1 us | 100 ns |
| repeat after a longer off time | 27 C | 1.8 V | 100 us | 100 ns, t_off 10 us |

Commands, from the top of the tree, with OUT=/work/scratch/rs/restart and JOBS=1:

```
sh benches/study/array_restart_runs.sh 27 1.8 1e-6 1e-5
signoff sim signoff/bensup.toml determinism --corner tt -j 1 --out $OUT/t27_v1.8_r1e-4
sh benches/study/array_restart_runs.sh 125 1.8 1e-4
sh benches/study/array_restart_runs.sh T V 1e-4          (T = -40, 125; V = 1.62, 1.98)
sh benches/study/array_restart_runs.sh 27 1.8 1e-6
signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at toff=1e-5 -j 1 --out /work/scratch/rs/off10u
signoff sim signoff/bensup.toml determinism --corner tt -j 2 --out /work/scratch/rs/row_v2
env OUT=/work/scratch/rs/restart_v2 sh benches/study/array_restart_runs.sh -40 1.98 1e-4
python3 benches/study/array_bits.py fhd $OUT/t27_v1.8_r1e-6_h1e-5 $OUT/t27_v1.8_r1e-4 $OUT/t125_v1.8_r1e-4 \
    $OUT/t-40_v1.62_r1e-4 $OUT/t-40_v1.98_r1e-4 $OUT/t125_v1.62_r1e-4 $OUT/t125_v1.98_r1e-4 $OUT/t27_v1.8_r1e-6
```

The second command is the row's own run at tt, 1.8 V, 27 C. Every run but those of the row_v2 and restart_v2 commands ran on the first version of the bench, which set no breakpoints in the off time (repeat section below). That version takes the same steps as the committed one up to the end of the first power-up, so the first patterns, and every FHD here, are the same. The row's run and the run at -40 C, 1.98 V gave the same first pattern on both dies with both versions. One run took 462 to 734 s of ngspice analysis on one thread, and a signoff call of two dies one after the other 800 to 1450 s, on a machine shared with other simulations. The machine ran out of memory once, and the kernel killed two of these runs (enrollment die 2 and 125 C, 1.62 V die 1). We ran both decks again with ngspice from their signoff run folders, with signoff's start-up file, and read their logs as the others.

### FHD against enrollment

FHD is the percentage of a die's 256 bits that differ from its own enrollment, first power-up of each run. The ramp-time study ran linear supply ramps of 100 us at each restart point (die j, schematic cells without periphery). The array ramp study ran ideal linear VDDA ramps on the extracted array core, enrolled at the same ramp. Its columns are its two ramps on either side of this switch's t_ramp, taken as the 10 to 90 % rise over 0.8.

| restart | rise of VDDA, 10 to 90 % | FHD die 1 / die 2 | ramp-time study, 100 us, die j | array ramp study, die 1 / die 2 |
| --- | --- | --- | --- | --- |
| 27 C, 1.8 V | 469 / 469 ns | 0.78 / 0.39 % | 5.5 % | enrollment condition |
| 125 C, 1.8 V | 479 / 484 ns | 12.89 / 9.38 % | 21.9 % | not run at 1.8 V |
| 125 C, 1.62 V | 658 / 671 ns | 14.84 / 11.33 % | 21.9 % | 2.34 / 1.56 at 500 ns, 1.56 / 1.95 at 1 us |
| 125 C, 1.98 V | 372 / 375 ns | 10.16 / 8.59 % | 21.9 % | 1.95 / 2.73 at 200 ns, 2.34 / 1.56 at 500 ns |
| -40 C, 1.62 V | 648 / 647 ns | 2.34 / 0.78 % | 6.2 % | 1.95 / 1.56 at 500 ns, 2.73 / 3.12 at 1 us |
| -40 C, 1.98 V | 313 / 312 ns | 2.73 / 2.34 % | 6.2 % | 7.03 / 3.52 at 200 ns, 1.95 / 2.34 at 500 ns |

Enrollment gave 51.17 and 50.78 % ones on dies 1 and 2, and the restarts 49.6 to 53.1 %. Every cell had decided at the end of every power-up.

### Repeat in one run

The row array_determinism (at most 0 bits between the two power-ups of one run, tt, 1.8 V, 27 C, VDD over 100 us, t_off 1 us) is missed on die 2.

| die | differing bits | ones, first / second | cell that differs | rise, first / second | PWR_EN to 10 % of VDDA, first / second | largest at the second edge: VDDA, bitline, storage node |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 0 | 51.95 / 51.95 % | none | 469 / 468 ns | 1720 / 1350 ns | 0.0005, 0.0001, 0.0001 mV |
| 2 | 1 | 51.17 / 50.78 % | row 1, column 4 | 469 / 468 ns | 1721 / 1355 ns | 0.0006, 0.0002, 0.0002 mV |

The first version of the bench set breakpoints only from each rise of PWR_EN for t_pu, so the step grew to 145 ns in the off time. It gave 1 bit on each die (row 15, column 6 and row 8, column 9), with 6.0 and 6.2 mV on VDDA at the second edge. A scratch copy of that bench that also saved the switch's nodes (5 ns steps in the window) showed why: VDDA and WL_EN changed sign at each of the 9 time points of the last 600 ns of the off time (-+6 mV and -+0.04 V), which is trapezoidal ringing, and VDDA fell from 6.0 mV to 0.17 mV within 0.3 ns of the edge, where the step is short. The committed bench holds the step to 5 ns through the off time.

The same copy (die 1) showed what does differ at the second edge. The gate drive's mirror bias is at 0.45 V, where the first edge finds 0.006 V. Once HEN falls only its diode discharges it, so the second ramp starts 370 ns earlier at the same rise. With t_off of 10 us (first version) the ramp started 1512 and 1515 ns after the edge and the second pattern was the same as after 1 us, bit for bit.

| point | first version, die 1 / die 2 | committed bench, die 1 / die 2 |
| --- | --- | --- |
| 27 C, 1.8 V, VDD over 1 us, PWR_EN 10 us later (enrollment) | 1 / 2 | not run |
| 27 C, 1.8 V | 1 / 1 | 0 / 1 |
| 125 C, 1.8 V | 0 / 0 | not run |
| 125 C, 1.62 V | 0 / 0 | not run |
| 125 C, 1.98 V | 0 / 0 | not run |
| -40 C, 1.62 V | 0 / 3 | not run |
| -40 C, 1.98 V | 12 / 6 | 13 / 10 |

### Findings

- Cold restarts hold. At -40 C the restarts differ from enrollment in 0.78 to 2.73 %, within the array ramp study's ideal ramps (1.56 to 3.12 % at 500 ns and 1 us), and below the ramp-time study's 6.2 %.
- Hot restarts do not. At 125 C the restarts differ in 8.59 to 14.84 %, against 21.9 % in the ramp-time study but 1.56 to 2.73 % for the ideal ramps of the array ramp study on either side of the same t_ramp. Die 1 is above the 12 % of fhd_enrollment at 1.62 V and 1.8 V before any noise. The switch has lowered the ramp-time study's worst case, not removed it.
- We did not find what decides the hot bits. Two differences from an ideal ramp are candidates, neither tested alone. VDDA stays below 10 % of VDD for 1.3 to 2.2 us after PWR_EN rises, while the header's gate falls to its threshold, with the clamps already released. The foot of the ramp is slow: at 125 C, 1.8 V, VDDA took 146 ns from 0.18 V to 0.40 V (1.5 mV/ns), where the 10 to 90 % rise averages 3.0 mV/ns, and the cells decide between 0.40 and 0.72 V. At 125 C a storage node forgets its charge within about 150 ns (second review, case 3), so leakage may set the cells' state before they decide, as a slow supply ramp did in the ramp-time study.
- The VDD ramp does not matter at 27 C: VDD over 1 us with 10 us before PWR_EN, and over 100 us with 100 ns before it, gave patterns 0.78 and 0.39 % apart, about the repeat of one run.
- A power-up 100 ns after a 1 us VDD ramp is not a clean start in the bench. The storage nodes printed up to 62 and 51 mV when PWR_EN rose, and the first power-up differed from enrollment in 15.62 and 12.50 %, while the second power-up of the same runs differed in 1 and 2 bits. After 10 us the largest node was 1.22 and 1.41 mV. The bench does not hold the step during the VDD ramp, so part of this may be ringing as in the off time. The state after a fast VDD ramp needs a run with the step held, and the datasheet needs a shortest time from VDD up to PWR_EN.
- In one run the second power-up repeats the first within 0 to 1 bit at 27 C once the off time is stepped finely, but not at -40 C, 1.98 V, the fastest ramp (313 ns), where 13 and 10 bits differ with a clean state at the second edge (0.0007 mV on VDDA). The differing bits may come from the earlier start of the second ramp, which the mirror bias left over the off time causes, or from the step. The step ladder on bensup_array is not run, so we cannot tell. A cold restart that differs from enrollment in 2.3 to 2.7 % is then within the repeat of one run at that point.
- The rise at tt, -40 C, 1.62 V is 648 ns here against 711 ns in the supply bench, which runs without mismatch and ramps VDD over 1 ms.

### Not run

- Device noise and the kT/C charge, R and C.
- Corners other than tt, and dies other than samples 1 and 2.
- A restart at 125 C with a fast VDD ramp, or with the clamps held until the header conducts, to separate the candidates above, and restarts after VDD ramps other than 100 us.
- The committed bench at the restart points other than 27 C, 1.8 V and -40 C, 1.98 V (their repeat figures are of the first version, and their FHD is not affected).
- The step ladder on bensup_array (a step finer than 0.1 ns, at -40 C, 1.98 V first), the step held during the VDD ramp, and the shortest time from VDD up to PWR_EN.
