# Array ramp study: the window of t_ramp, the decision window and the step settings

The array supply switch will be sized from this study. We ramped the supply of the extracted 16x16 array core from 0 V with an ideal linear source, which belongs to the study only, with every bitline following the supply and every wordline low, as under PRE_N and WLE at power-up. There is no device noise and no kT/C charge, so every FHD here is the deterministic part only, and noise can only add to it.

## What was run

- `benches/window.sp` on the extracted bitcell_probe, run without mismatch: the centre cell starts with Q 1 mV above QB, held on the nodes while the supply is too low to conduct. It prints the supply at which Q - QB passes 10 mV and 300 mV, the time between the two, and Q - QB at the end. Command: `signoff sim signoff/bensup.toml window --corner C --at vdd=1.62,1.98 --at temp=-40,125 --at tramp=2e-7,5e-6`, for C = tt, ss, ff, and `--at vdd=1.8 --at temp=27 --at tramp=2e-7,3e-7,1e-6,5e-6` at tt. The bench is on no row and runs outside CI, because it is a study input and 48 runs of up to 3 minutes would add nothing that a row judges.
- `benches/study/array_ramp.sp` on the extracted array_core with C only (`signoff/array_study.toml`, design review DR20), tt with mismatch, two dies (samples 1 and 2, fixed seeds), gmin 1e-15 S. A bit is 1 when Q is above half the supply at 1.2 times the ramp time. Each condition is one run of both dies: `sh benches/study/array_ramp_runs.sh TRAMP TEMP VF TIN [gear]`, which writes build/array_study/r<TRAMP>_t<TEMP>_v<VF>_s<TIN>. The same sample number is the same die at every condition, because signoff seeds the mismatch of a sample the same way in every run.
- The step is at most TIN while the supply lies in the decision window and 5 ns elsewhere. A dummy source has a breakpoint every TIN inside the window. The window is the supply at which the 1 mV cell passed 10 mV and 300 mV at tt for that temperature and final supply (table below), 0.1 V lower and 0.05 V higher, interpolated in log(t_ramp) between the measured ramps.
- `python3 benches/study/array_bits.py fhd ENROLL RESTART...` and `... marginal REFERENCE OTHER...` read the bits of both dies from the run folders and print the tables below.

Enrollment is at 27 C and 1.8 V. The restarts are at -40 C and 125 C with final supplies of 1.62 V and 1.98 V. FHD is the percentage of the 256 bits of a die that differ from its own enrollment at the same ramp and step.

## Decision window of a 1 mV cell

Supply at which Q - QB of the probe's centre cell passes 10 mV and 300 mV, and the time between the two.

| corner | temp | vdd | ramp | 10 mV at | 300 mV at | time |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 27 C | 1.8 V | 200 ns | 975 mV | 1072 mV | 10.7 ns |
| tt | 27 C | 1.8 V | 300 ns | 931 mV | 1027 mV | 16.1 ns |
| tt | 27 C | 1.8 V | 1 us | 800 mV | 896 mV | 53.4 ns |
| tt | 27 C | 1.8 V | 5 us | 632 mV | 727 mV | 264.6 ns |
| tt | -40 C | 1.62 V | 200 ns | 1225 mV | 1302 mV | 9.6 ns |
| tt | -40 C | 1.62 V | 5 us | 946 mV | 1021 mV | 233.7 ns |
| tt | -40 C | 1.98 V | 200 ns | 1242 mV | 1320 mV | 7.9 ns |
| tt | -40 C | 1.98 V | 5 us | 963 mV | 1039 mV | 191.2 ns |
| tt | 125 C | 1.62 V | 200 ns | 605 mV | 723 mV | 14.7 ns |
| tt | 125 C | 1.62 V | 5 us | 399 mV | 436 mV | 115.1 ns |
| tt | 125 C | 1.98 V | 200 ns | 630 mV | 750 mV | 12.1 ns |
| tt | 125 C | 1.98 V | 5 us | 401 mV | 444 mV | 108.2 ns |
| ss | -40 C | 1.62 V | 200 ns | 1338 mV | 1418 mV | 9.9 ns |
| ss | -40 C | 1.62 V | 5 us | 1062 mV | 1139 mV | 237.3 ns |
| ss | -40 C | 1.98 V | 200 ns | 1355 mV | 1436 mV | 8.1 ns |
| ss | -40 C | 1.98 V | 5 us | 1080 mV | 1156 mV | 194.2 ns |
| ss | 125 C | 1.62 V | 200 ns | 718 mV | 841 mV | 15.2 ns |
| ss | 125 C | 1.62 V | 5 us | 388 mV | 470 mV | 254.1 ns |
| ss | 125 C | 1.98 V | 200 ns | 745 mV | 868 mV | 12.5 ns |
| ss | 125 C | 1.98 V | 5 us | 398 mV | 486 mV | 222.7 ns |
| ff | -40 C | 1.62 V | 200 ns | 1102 mV | 1177 mV | 9.3 ns |
| ff | -40 C | 1.62 V | 5 us | 823 mV | 898 mV | 230.9 ns |
| ff | -40 C | 1.98 V | 200 ns | 1119 mV | 1195 mV | 7.6 ns |
| ff | -40 C | 1.98 V | 5 us | 840 mV | 915 mV | 188.9 ns |
| ff | 125 C | 1.62 V | 200 ns | 509 mV | 614 mV | 13.0 ns |
| ff | 125 C | 1.62 V | 5 us | 403 mV | 420 mV | 54.0 ns |
| ff | 125 C | 1.98 V | 200 ns | 528 mV | 637 mV | 11.0 ns |
| ff | 125 C | 1.98 V | 5 us | 414 mV | 432 mV | 46.6 ns |

The cells decide between 0.39 V (ss and ff, 125 C, 5 us) and 1.44 V (ss, -40 C, 1.98 V, 200 ns) of supply. The window is shortest at ff, -40 C, 1.98 V with a 200 ns ramp, 7.6 ns from 10 mV to 300 mV. The final supply moves the window by at most 27 mV, the ramp time by up to 0.33 V and the temperature by up to 0.67 V.

Steps at that shortest window, ff, -40 C, 1.98 V, 200 ns (`--at tmax=5e-11,1e-10,2.5e-10,5e-10,1e-9`, the step over the whole ramp):

| step | 10 mV at | 300 mV at | Q - QB at the end |
| --- | --- | --- | --- |
| 0.05 ns | 1119.3 mV | 1195.1 mV | +1.98 V |
| 0.1 ns | 1119.3 mV | 1195.0 mV | +1.98 V |
| 0.25 ns | 1119.3 mV | 1193.8 mV | +1.98 V |
| 0.5 ns | 1119.1 mV | never | -1.98 V, the wrong way |
| 1 ns | 1118.4 mV | never | -1.98 V, the wrong way |

With steps of 0.5 ns and more the 1 mV cell resolves the wrong way, as design review DR12 found at a 100 ns ramp.

## Step ladder and method at enrollment

Enrollment (tt, 27 C, 1.8 V), both dies, bits that differ from the finest trapezoidal step, with the ngspice analysis time of one die. A marginal cell is one whose bit is not the same at every setting of its ramp.

| ramp | setting | die 1 | die 2 | analysis s, die 1 |
| --- | --- | --- | --- | --- |
| 300 ns | 0.025 ns (reference) | - | - | 262 |
| 300 ns | 0.05 ns | 0 | 1 | 146 |
| 300 ns | 0.1 ns | 0 | 0 | 70 |
| 300 ns | 0.25 ns | 0 | 0 | 48 |
| 300 ns | 0.5 ns | 0 | 1 | 34 |
| 300 ns | 1 ns | 1 | 1 (and 1 undecided) | 27 |
| 300 ns | gear, 0.025 ns | 3 | 7 | 260 |
| 300 ns | gear, 0.05 ns | 4 | 6 (and 1 undecided) | 153 |
| 300 ns | gear, 0.1 ns | 4 | 6 (and 1 undecided) | 92 |
| 1 us | 0.05 ns (reference) | - | - | 410 |
| 1 us | 0.1 ns | 2 | 0 | 226 |
| 1 us | 0.25 ns | 2 | 0 | 111 |
| 1 us | 0.5 ns | 2 | 1 | 64 |
| 1 us | 1 ns | 2 | 0 | 41 |
| 1 us | gear, 0.1 ns | 2 | 0 | 222 |
| 5 us | 0.1 ns (reference) | - | - | 1236 |
| 5 us | 0.25 ns | 0 | 0 | 717 |
| 5 us | 0.5 ns | 0 | 0 | 501 |
| 5 us | 1 ns | 0 | 0 | 181 |

Marginal cells, both dies together: 3 at 300 ns among the trapezoidal steps (1 and 2), 14 with the three gear runs added (5 and 9), 4 at 1 us (3 and 1), none at 5 us.

- At 5 us every step from 0.1 to 1 ns gives the same 512 bits. The decision there takes about 260 ns from 10 to 300 mV, so 1 ns is fine enough.
- At 1 us the steps from 0.1 to 1 ns agree with each other and with gear, except one cell of die 2 at 0.5 ns. The 0.05 ns run differs from all of them in two cells of die 1. No step setting is converged for those cells: they move with the step in no order, which marks them as cells that the numerics decide, not the mismatch.
- At 300 ns the trapezoidal steps from 0.025 to 0.25 ns agree within one cell. Gear differs from them in 3 to 7 cells of a die at all three of its steps, down to 0.025 ns. The difference is of the method, not the step, and we cannot tell from this which method is right. 1 ns leaves a cell undecided at 1.2 times the ramp.
- We did not run the 5 us ladder at 0.05 ns or with gear: one die at 0.05 ns would have taken over an hour with the breakpoints, and gear was dropped to keep the run plan. The 0.05 ns runs were stopped after 12 minutes.

The marginal cells set a floor under every FHD of this study: at ramps of 1 us and faster up to 3 bits of a die (1.2 %) change with the trapezoidal step alone, and up to 7 (2.7 %) between trapezoidal and gear integration.

## FHD against enrollment, by ramp and restart point

Both dies, FHD in percent of 256 bits (die 1 / die 2), no noise. Each ramp uses one step inside the decision window for its enrollment and its four restarts: 0.05 ns at 200 ns, 0.1 ns at 500 ns and 1 us, 0.25 ns at 2 us, 0.5 ns at 5 us (the ladder above; 2 us was not laddered and takes the step between those of 1 us and 5 us).

| ramp | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | worst | ones at enrollment, die 1 / 2 |
| --- | --- | --- | --- | --- | --- | --- |
| 200 ns | 3.91 / 1.95 | 7.03 / 3.52 | 1.95 / 3.91 | 1.95 / 2.73 | 7.03 | 43.4 / 55.1 % |
| 500 ns | 1.95 / 1.56 | 1.95 / 2.34 | 2.34 / 1.56 | 2.34 / 1.56 | 2.34 | 43.4 / 55.9 % |
| 1 us | 2.73 / 3.12 | 2.73 / 2.34 | 1.56 / 1.95 | 1.56 / 1.56 | 3.12 | 44.1 / 55.5 % |
| 2 us | 2.73 / 1.17 | 2.73 / 1.95 | 4.69 / 5.47 | 2.73 / 3.12 | 5.47 | 44.1 / 55.9 % |
| 5 us | 1.95 / 2.34 | 1.95 / 1.95 | 15.23 / 15.62 | 14.84 / 15.23 | 15.62 | 43.8 / 54.7 % |

One cell of die 2 was still undecided at 1.2 times the ramp at 200 ns, -40 C, 1.62 V; it is counted by the bit that Q showed. Every other cell of every run had decided. At 5 us, gear and trapezoidal integration at 0.5 ns gave the same enrollment.

- Fast ramps lose the cold restarts: at 200 ns, -40 C, 1.98 V die 1 changes 18 bits. At tt the 1 mV cell decides there within 8 to 10 ns at 1.2 to 1.3 V of supply (window table), and within 11 ns at 1.0 to 1.1 V at enrollment.
- Slow ramps lose the hot restarts: at 125 C the FHD rises from 1.6 to 2.3 % at 500 ns and 1 us to 3 to 5.5 % at 2 us and 15 % at 5 us, as leakage joins the mismatch in deciding the cells (the ramp-time study saw the same on schematic cells, 18.8 % at 10 us).
- Between 500 ns and 1 us every restart point stays at 1.6 to 3.1 %, within about a marginal-cell floor of each other.

## Chosen settings

| setting | value | from |
| --- | --- | --- |
| window of t_ramp, linear 0 to 100 % of the final supply | 500 ns to 1 us | the lowest and flattest FHD at every restart point: 3.12 % worst (1 us, -40 C, 1.62 V, die 2) |
| decision window in which the fine step applies | the supply at which a 1 mV cell passes 10 mV, less 0.1 V, to the supply at which it passes 300 mV, plus 0.05 V, for the temperature, final supply and ramp (window table); inside 0.4 to 1.5 V at every corner | window bench |
| step inside the decision window | at most 0.1 ns | the ladders at 300 ns and 1 us: 0.025 to 0.25 ns agree within one cell except two cells at 1 us that no step settles; at ff, -40 C, 200 ns, 0.5 ns resolves a 1 mV cell the wrong way and 0.25 ns does not |
| step outside the decision window | at most 5 ns | as run |
| breakpoints | one every 0.1 ns inside the decision window, from a source that drives nothing | as run |
| integration | trapezoidal | gear and trapezoidal agree at 1 us and 5 us and differ in 3 to 7 cells a die at 300 ns; the rows are run as the ladder's reference was |

At the chosen step the 1 us ladder leaves 4 marginal cells over the two dies (3 and 1), which moved between steps without settling by 0.05 ns. The own row array_ramp of the switch issue takes its limits from the window of t_ramp above.

## Not run

- Device noise and the kT/C charge: both only add to these FHDs (design review DR2, DR3, DR13).
- Corners other than tt for the array; the ss and ff window figures come from the probe.
- The 5 us ladder at 0.05 ns and with gear at fine steps, and any ladder at 200 ns, 500 ns or 2 us.
- The array with R and C (design review DR20), and more than two dies.

Every figure here is of the point-symmetric cell, extracted: the array core of the tiler and its probe. No deck with the first cell was reused.
