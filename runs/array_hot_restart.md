# Array hot restart: what decides the bits of a hot restart

Enrolled at tt, 1.8 V, 27 C, the extracted bensup_array's restarts at 125 C differed in 9.4 to 12.9 % of the bits before any noise (array ramp restart report), against 1.6 to 2.7 % for ideal linear ramps of the same length on the array core. This is the second half of design review DR23; the first, the state at the start of the ramp, is in the array start state report. This report holds the study on the repaired array so far. It is not finished: the steps below that are marked not run, the R and C pair, the repair and the 20 dies are still to do.

## What was run

Every run is on the extracted bensup_array (C only) of the start state repair, tt, dies 1 to 4 (signoff samples 1 to 4; 1 and 2 are the dies of the earlier reports), without noise and without the kT/C charge, with KLU and gmin 1e-15 S. Each step enrolls at 27 C, 1.8 V, VDD over 1 us and PWR_EN 10 us later, and restarts at 125 C, 1.62 V, VDD over 100 us and PWR_EN 100 ns later, so that each step changes one thing against step 0 at both conditions. A run is the determinism bench (`benches/determinism.sp`): two power-ups of one die with PWR_EN low for 1 us between them, the bits of both, the bits that differ between them (the repeat), and the switch's state and Q - QB of every cell at both edges and at the start of each ramp (VDDA at 10 %). The FHD is the first power-up of the restart against the first of the enrollment.

`benches/study/hot_restart.sh` (the bench hot_restart of `signoff/array_study.toml`) adds the ideal sources of one step to that bench; they live in the study's decks only:

| step | what it changes |
| --- | --- |
| 0 | nothing: the array's own power-up. VDDA, the clamp's gate CI and CLAMP of the first power-up are recorded for the steps after it |
| 1 | the recorded VDDA and CI replayed by sources on VDDA and on CI, at both edges, with the header's gate G on VDD, so the switch no longer answers the cells |
| 2 | a linear VDDA ramp of the recorded 10 to 90 % rise (0 to VDD in rise / 0.8), starting 50 ns, 500 ns or 2 us after the recorded release (CLAMP below VDD / 2), G on VDD, CI high until the ramp starts; VDDA falls to 0 V over 10 ns where the recorded VDDA fell |
| 3 | step 2 at 50 ns with every wordline at 0 V from time 0 and the 512 storage nodes held at 0 V by switches until the ramp starts |
| 4 | step 0 with every bitline tied to VDDA |
| 5 | step 0 with every bitline tied to VSS |

Commands, from the top of the tree (OUT a scratch folder; JOBS=2 or 4 dies at once at each condition):

```
sh benches/study/hot_restart_runs.sh 0 OUT
sh benches/study/hot_restart_runs.sh 1 OUT
sh benches/study/hot_restart_runs.sh 2 OUT 50e-9      (and 500e-9, 2e-6)
sh benches/study/hot_restart_runs.sh 3 OUT 50e-9
sh benches/study/hot_restart_runs.sh 4 OUT
sh benches/study/hot_restart_runs.sh 5 OUT
python3 benches/study/hot_restart_map.py OUT/sS/enroll OUT/sS/restart
```

`hot_restart_map.py` prints, for each die, the bits that differ from enrollment, the FHD, the repeat of both runs and whether the die is judged (both repeats at most 1 bit), and for each die that differs a map of the differing cells and their Q - QB at the start of the first ramp of both runs.

As a check of the study's sources against a second measure, on one run without mismatch at 125 C, 1.62 V: the record's 10 % crossing (817.35 ns after PWR_EN) and 10 to 90 % rise (645.09 ns), found from the record, against 817.4 and 645.0 ns that the bench's own measure gave in the same run; and the ideal ramp of step 3, placed 50 ns after the record's release at 135.63 ns over 806.37 ns, crossed 10 % at 266.3 ns by the bench's measure, against 185.63 + 0.1 x 806.37 = 266.27 ns by hand, and rose in 645.1 ns.

## Step 0: the array's own power-up

| die | FHD, bits / % | repeat, enrollment / restart |
| --- | --- | --- |
| 1 | 22 / 8.59 | 0 / 0 |
| 2 | 32 / 12.50 | 1 / 0 |
| 3 | 28 / 10.94 | 0 / 0 |
| 4 | 41 / 16.02 | 1 / 1 |

Over the four dies the enrollment gave 49.6 to 56.3 % ones and the restart 52.3 to 59.4 %. The release (CLAMP below VDD / 2) came 90 to 98 ns after PWR_EN at 27 C and 129 to 143 ns at 125 C, VDDA reached 10 % 729 to 839 ns and 782 to 846 ns after PWR_EN, and rose in 583 to 707 ns and 545 to 672 ns. Every die repeats within 1 bit at both conditions, so every die is judged: the repaired array restarts at 125 C, 1.62 V 8.6 to 16.0 % away from its enrollment before noise, against the 4 % that the repair of this study aims at and the 12 % of fhd_enrollment. Dies 1 and 2 gave 12.89 and 9.77 % at this point on the array before the start state repair (array ramp restart report).

At the start of the ramp (VDDA at 10 %), die 1's flipped cells carry 2.8 to 21 mV of Q - QB at 27 C and at most 2.9 mV at 125 C: the cold cells still hold a split when the ramp starts, the hot ones do not (steps 2 and 3 say where it comes from). Die 1's map and splits follow; every die's are in runs/hot_restart/, one file a step, written by the map script.

die 1, cells that differ (x), row 0 at the top, column 0 at the left:

```
. . . . . . . . x . . . . x . .
x . . . . . . . . . . . . . . .
. . . . . . . . . . . . . . . .
. x . . . . . . . . . . . . . .
. . . . . . . . . . . . x . . .
. . . . . x . . . . . . . x . .
. . . . . . . x x . . . . . . .
. . . . . . . x . . . . . x . .
. . . . . . . . . . . . . . . .
. x . . . . x . . . . . . x . .
. . . . . . . . . x . . . . x .
. . . . . . . . . x . . . x . .
. . . . x . . . . . . x x . . .
. . . . . . . . . . . . . . . .
x . . . . . . . . . . . . . . .
. . . . . . . . . . . . . . . .
```

| row | column | enrolled bit | Q - QB at the ramp's start, enrollment / restart (mV) |
| --- | --- | --- | --- |
| 0 | 8 | 0 | -2.78 / 0.16 |
| 0 | 13 | 1 | 18.91 / 1.48 |
| 1 | 0 | 0 | -9.12 / 1.19 |
| 3 | 1 | 1 | 10.99 / -0.55 |
| 4 | 12 | 0 | -7.74 / -0.02 |
| 5 | 5 | 1 | 6.60 / -0.55 |
| 5 | 13 | 1 | 9.33 / -0.75 |
| 6 | 7 | 0 | -11.93 / 2.89 |
| 6 | 8 | 0 | -21.15 / 0.26 |
| 7 | 7 | 0 | -2.85 / -1.71 |
| 7 | 13 | 0 | -7.59 / -2.41 |
| 9 | 1 | 0 | -12.26 / 0.44 |
| 9 | 6 | 1 | 18.40 / 0.07 |
| 9 | 13 | 0 | -13.92 / 1.53 |
| 10 | 9 | 1 | 9.26 / 0.24 |
| 10 | 14 | 1 | 15.64 / -1.97 |
| 11 | 9 | 0 | -7.15 / 1.21 |
| 11 | 13 | 1 | 14.48 / -0.40 |
| 12 | 4 | 1 | 5.02 / -0.13 |
| 12 | 11 | 0 | -7.26 / 0.88 |
| 12 | 12 | 0 | 7.08 / -1.75 |
| 14 | 0 | 1 | 9.25 / -0.56 |


## Step 1: the switch's own waveform replayed

| die | FHD, bits / % | repeat, enrollment / restart | first power-up against step 0, enrollment / restart (bits) |
| --- | --- | --- | --- |
| 1 | 22 / 8.59 | 0 / 0 | 0 / 0 |
| 2 | 33 / 12.89 | 0 / 0 | 1 / 0 |
| 3 | 28 / 10.94 | 0 / 0 | 0 / 0 |
| 4 | 41 / 16.02 | 0 / 0 | 0 / 0 |

With VDDA and CI driven by the record of each die's own first power-up and the header off, the bits are those of step 0 in all but one cell (die 2, enrollment), and the FHD is unchanged. The switch's answer to the cells while they decide (the fall of VDDA that array_monotonic counts is in the record, so it is replayed too) does not make the hot restart, and neither does anything that the header or the amplifier do during the ramp. The repeat went to 0 on every die, where step 0 had 1 bit on dies 2 and 4: with the replay both power-ups of a run see the same VDDA to the time point, and the run lays the same breakpoints after each edge, so this step does not tell the switch's remaining state from the time grid (array start state report). A replayed run took 1290 to 2560 s, two to four times step 0, because every recorded point is a breakpoint.

## Step 2: an ideal linear ramp after the release

A linear VDDA ramp of each die's own recorded 10 to 90 % rise, from 0 V to VDD in rise / 0.8, starting a delay after the recorded release, with the header off and the clamp released when the ramp starts:

| delay | die | FHD, bits / % | repeat, enrollment / restart | first power-up against step 0, enrollment / restart (bits) |
| --- | --- | --- | --- | --- |
| 50 ns | 1 | 12 / 4.69 | 0 / 0 | 1 / 9 |
| 50 ns | 2 | 20 / 7.81 | 0 / 0 | 2 / 12 |
| 50 ns | 3 | 16 / 6.25 | 0 / 0 | 1 / 15 |
| 50 ns | 4 | 16 / 6.25 | 0 / 0 | 1 / 24 |
| 500 ns | 1 | 20 / 7.81 | 0 / 0 | 0 / 8 against 50 ns |
| 500 ns | 2 | 30 / 11.72 | 0 / 0 | 0 / 10 against 50 ns |
| 500 ns | 3 | 29 / 11.33 | 0 / 0 | 1 / 14 against 50 ns |
| 500 ns | 4 | 39 / 15.23 | 0 / 0 | 0 / 23 against 50 ns |
| 2 us | 1 | 22 / 8.59 | 0 / 0 | 0 / 2 against 500 ns |
| 2 us | 2 | 35 / 13.67 | 0 / 0 | 1 / 4 against 500 ns |
| 2 us | 3 | 28 / 10.94 | 0 / 0 | 2 / 1 against 500 ns |
| 2 us | 4 | 40 / 15.62 | 0 / 0 | 0 / 1 against 500 ns |

At 50 ns the ramp starts 140 to 148 ns after PWR_EN at 27 C and 179 to 193 ns at 125 C, where the switch's own ramp reached 10 % 729 to 839 and 782 to 846 ns after PWR_EN; the bench measured the same 10 to 90 % rise as the record. The enrollment keeps its bits within 1 or 2 cells, the hot restart moves 9 to 24, and the FHD falls to 4.7 to 7.8 %, about half of step 0 on every die and still above 4 %. Since the replay of step 1 kept every hot bit, what the ideal ramp removes is in the shape of the switch's own VDDA at 125 C: its foot and wait after the release, or its course through the window, where the cells' charge pulls it back (array_monotonic).

At 500 ns the ramp starts 590 to 598 ns after PWR_EN at 27 C and 629 to 643 ns at 125 C, near where the switch's own ramp starts, and the FHD is back at 7.8 to 15.2 %, within 0.8 points of step 0 on every die. Against 50 ns the enrollment keeps its bits within 1 cell and the hot restart moves 8 to 23. So it is the wait between the release and the ramp, not the shape of the ramp, that makes the hot restart: a cold array keeps through the wait what the release left on its nodes, a hot one loses it. At 2 us (ramp starting 2091 to 2098 ns and 2129 to 2143 ns after PWR_EN) the FHD is 8.6 to 15.6 %, and against 500 ns at most 2 cold and 4 hot bits move: the hot cells have lost the release's kick by 500 ns, and the cold ones keep it for 2 us. The 2 us runs shared the machine with a clean-clone CI and ran one die at a time at each condition.

## Step 3: the wordlines low and the nodes held until the ramp

Step 2 at 50 ns with every wordline (the 16 and the two dummy rows') at 0 V from time 0 and the 512 storage nodes of the 256 cells held at 0 V by switches (10 ohm on, 1e16 ohm off) until the ramp starts:

| die | FHD, bits / % | repeat, enrollment / restart | first power-up against step 2 at 50 ns, enrollment / restart (bits) |
| --- | --- | --- | --- |
| 1 | 5 / 1.95 | 0 / 0 | 21 / 8 |
| 2 | 13 / 5.08 | 1 / 0 | 29 / 14 |
| 3 | 8 / 3.12 | 0 / 0 | 29 / 15 |
| 4 | 8 / 3.12 | 0 / 0 | 38 / 24 |

Holding the nodes moves 21 to 38 cold bits and 8 to 24 hot ones, and the FHD falls to 2.0 to 5.1 %, within 4 % on three dies. What the release leaves on the cells (the wordline fall and the clamp release kick the storage nodes, to -82 mV at -40 C and -54 mV at 125 C by array_clean) steers the enrollment, where a cold node keeps it through the wait, and is gone at 125 C, where a node forgets in about 150 ns. With the nodes held, Q - QB at the start of the ramp is within 0.1 mV at 27 C and up to 9 mV at 125 C, where the hot cells begin to decide below 10 % of VDDA (step3.md in runs/hot_restart/).

## Steps 4 and 5: the bitlines held

Step 0 with every bitline tied by a 0 V source to VDDA (step 4) or to VSS (step 5) for the whole run, against the column tops' own precharge and clamps:

| step | die | FHD, bits / % | repeat, enrollment / restart | first power-up against step 0, enrollment / restart (bits) |
| --- | --- | --- | --- | --- |
| 4 | 1 | 23 / 8.98 | 0 / 0 | 0 / 1 |
| 4 | 2 | 30 / 11.72 | 0 / 0 | 0 / 2 |
| 4 | 3 | 29 / 11.33 | 0 / 0 | 1 / 0 |
| 4 | 4 | 40 / 15.62 | 1 / 0 | 0 / 1 |

Tying the bitlines to VDDA moves at most 2 bits: the column tops' precharge does not make the hot restart.

Step 5 failed at every die and both conditions: with PRE_N low, as in every start-up bench, the column tops' precharge devices (two 1 um pfets a column) connect VDDA to each bitline, so bitlines tied to VSS load the switch with 32 of them, VDDA never reaches 90 % and the bench's measure of t90 ends the run in an error. The runs are void, and no FHD of step 5 is given. The step as the study's plan states it (bitlines held at VSS against the column tops' precharge) cannot be run on the array as it is; holding them at VSS with PRE_N high would change two things at once, and was not run.

## Where the study points

| step | FHD over dies 1 to 4 | what it says |
| --- | --- | --- |
| 0, own power-up | 8.6 to 16.0 % | the case, on the repaired array |
| 1, replay | 8.6 to 16.0 % | the switch's answer to the cells does not matter |
| 2, ideal ramp 50 ns after the release | 4.7 to 7.8 % | the switch's waveform or its timing matters |
| 2, ideal ramp 500 ns after the release | 7.8 to 15.2 % | the wait after the release matters, not the ramp's shape |
| 2, ideal ramp 2 us after the release | 8.6 to 15.6 % | the same as 500 ns: the hot cells have forgotten by then |
| 3, nodes held until the ramp at 50 ns | 2.0 to 5.1 % | what the release leaves on the nodes is the cause |
| 4, bitlines at VDDA | 9.0 to 15.6 % | the column tops' precharge does not matter |
| 5, bitlines at VSS | void | VDDA does not rise against the precharge |

The release (the wordlines fall, the clamps let go) leaves a kick on the storage nodes that differs from cell to cell. The switch's ramp starts 600 to 700 ns after the release. In that wait a cold cell keeps its kick and powers up by it; a hot cell forgets it in about 150 ns and powers up by its own mismatch. A repair therefore has to start the ramp within some tens of nanoseconds of the release, or leave nothing on the nodes when the wordlines fall: the wordlines held high, with the bitlines clamped, until VDDA begins to rise, so that the release and the start of the ramp are one event. We have not drawn or run either. With the nodes held the FHD is still 5.1 % on die 2, above the 4 % that the repair aims at, so a repair that only removes the kick may not be enough.

## What was not run

- The R and C pair (one die, enrollment and restart, on bensup_array extracted with R and C, DR20): at about ten times the C-only run time it did not fit this session.
- Step 5 as a valid run (see above), and any step beyond those listed.
- The repair, the restarts at 125 C, 1.8 and 1.98 V and at -40 C, 1.62 and 1.98 V, the step ladder's movers beside each FHD, the 20 dies at 125 C and -40 C, 1.62 V, and the array_monotonic comparison with and without the fall of VDDA (the ideal ramp of step 2 has no fall, and its FHD at 500 ns is close to step 0's, but the row's own figure was not taken on these runs).
