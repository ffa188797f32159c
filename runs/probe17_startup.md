# Start-up ones of the 17x17 probe, first cell and point-symmetric cell

The first bitcell coupled Q 0.040 fF more to VDD than QB, and QB 0.031 fF more to VSS than Q, and an array of it powered up with about 63 % ones (design review DR22). The redrawn cell of commit 06b7bb4 is point-symmetric, and each of its coupling pairs extracts equal (runs/coupling.md). We powered up 8 extracted 17x17 dies of each cell at 1 us, 27 C and at 200 ns, -40 C, each at a step that changes no bit against the next finer one, with the schematic and the schematic plus the measured coupling differences beside them.

| cell | extracted, 1 us, 27 C | extracted, 200 ns, -40 C | schematic, 1 us, 27 C | schematic plus the differences, 1 us, 27 C |
| --- | --- | --- | --- | --- |
| first (0f872b7) | 61.7 % | 70.8 % | 50.1 % | 62.6 % |
| point-symmetric (06b7bb4) | 51.1 % | 51.1 % | 50.2 % | 50.2 % (differences 0) |

Mean fraction of ones over 8 dies. With the point-symmetric cell the mean lies between 45 and 55 % at both ramps. Adding the first cell's two differences to the schematic moves it from 50.1 to 62.6 %, as far as the extracted array's 61.7 %.

## Setup

- The probe is bitcell_probe drawn 17 rows by 17 columns by its own generator, renamed bitcell_probe17 before the GDS is written (`tools/probe17_layout.tcl`, into build/probe17/).
- `tools/probe17_netlist.tcl` types the matching schematic. Cell XC_row_column has the storage nodes Q_row_column and QB_row_column, and the centre cell's are the ports Q and QB. It also types bitcell_probe17_cc, the same array in which each cell carries capacitors from Q and QB to VDD and VSS, set by the deck in fF.
- `signoff/probe17.toml` lists both cells with `parasitics = "c"` and the benches probe17 and probe17_cc. It includes the locked limits for the kit and corners, and CI does not run it. LVS of the 17x17 probe matched uniquely for both cells. The extracted netlists hold 6,357 capacitors (first cell) and 5,796 (point-symmetric cell).
- The decks (`benches/study/probe17_startup.sp`, `probe17_startup_cc.sp`, both reading `probe17_readout.inc`) ramp the supply linearly from 0 to 1.8 V in tramp. Every wordline is held at 0 V and every bitline at 0 V, or at the supply with blvdd = 1. gmin is 1e-15 S, there is no noise, and the run ends at 1.3 tramp with a maximum step tmax.
- A bit is 1 when Q is above half the supply at the end. Each deck prints its 17 rows of bits, ones_count, ones_pct and undecided_count, the cells whose Q and QB are less than half the supply apart. undecided_count was 0 in every run.
- A die is one signoff sample at tt. `--samples 8` draws seeds 1 to 8 with the tt_mm models. The two schematics differ only in diffusion areas and list their devices in the same order, so the same seed gives nearly the same die (2 of 2,312 bits differ). The extracted netlists list their devices in another order, so die N of the first cell and die N of the new cell are unrelated draws.
- `benches/study/probe17_bits.py` reads the logs of one run folder into the tables below, and compares two folders bit by bit. Its tests are in tests/benches/test_probe17_bits.py.

Commands, from the top of a worktree at 0f872b7 (first cell) and at 06b7bb4 (point-symmetric cell):

```
sh benches/study/probe17_runs.sh ext_1us_27 ext_1us_27_05 ext_1us_27_blvdd ext_200ns_m40_02 ext_200ns_m40_01 ext_200ns_m40_1 sch_1us_27
COUPLING="cq_vdd_ff=0.040 cqb_vss_ff=0.031" sh benches/study/probe17_runs.sh cc_1us_27
COUPLING="cq_vdd_ff=0 cqb_vss_ff=0" sh benches/study/probe17_runs.sh cc_1us_27
sh benches/study/probe17_runs.sh ext_200ns_m40_005 ext_200ns_m40_0025
python3 benches/study/probe17_bits.py build/probe17_runs/ext_200ns_m40_02 build/probe17_runs/ext_200ns_m40_01
```

The first coupled line is the first cell's and the second the new cell's, whose differences are 0 (runs/coupling.md). The last run line was needed for the new cell only. The script draws and types the probe, then runs one signoff command for each condition and prints it, for example:

```
signoff sim signoff/probe17.toml probe17 --at temp=-40 --at tramp=2e-7 --at tmax=2e-10 --samples 8 --corner tt -j 5 --out build/probe17_runs/ext_200ns_m40_02
signoff sim signoff/probe17.toml probe17_cc --schematic --at temp=27 --at tramp=1e-6 --at tmax=1e-9 --at cq_vdd_ff=0.040 --at cqb_vss_ff=0.031 --samples 8 --corner tt -j 5 --out build/probe17_runs/cc_1us_27
```

## Step

Bits that differ between two maximum steps, dies 1 to 8, extracted with C only.

| cell | condition | steps | differing bits |
| --- | --- | --- | --- |
| first | 1 us, 27 C | 1 and 0.5 ns | 0 0 0 0 0 0 0 0 |
| first | 200 ns, -40 C | 1 and 0.2 ns | 77 88 86 58 75 117 53 86 |
| first | 200 ns, -40 C | 0.2 and 0.1 ns | 0 0 0 0 0 0 0 0 |
| point-symmetric | 1 us, 27 C | 1 and 0.5 ns | 0 0 0 0 0 0 0 0 |
| point-symmetric | 200 ns, -40 C | 1 and 0.2 ns | 92 110 91 104 75 99 54 79 |
| point-symmetric | 200 ns, -40 C | 0.2 and 0.1 ns | 2 0 0 1 0 0 0 0 |
| point-symmetric | 200 ns, -40 C | 0.1 and 0.05 ns | 0 0 0 0 0 0 1 0 |
| point-symmetric | 200 ns, -40 C | 0.05 and 0.025 ns | 0 0 0 0 0 0 0 0 |

The figures below are taken at 1 ns for 1 us ramps. For 200 ns ramps they are taken at 0.2 ns on the first cell (0.1 ns gave the same bits) and at 0.05 ns on the new cell.

## Ones per die

First cell, commit 0f872b7:

| run | step | die 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | mean |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted, 1 us, 27 C, bitlines 0 V | 1 ns | 185 | 177 | 178 | 182 | 183 | 171 | 173 | 178 | 61.7 % |
| extracted, 1 us, 27 C, bitlines at the supply | 1 ns | 182 | 180 | 180 | 186 | 184 | 171 | 172 | 179 | 62.0 % |
| extracted, 200 ns, -40 C | 0.2 ns | 209 | 207 | 210 | 207 | 209 | 195 | 196 | 204 | 70.8 % |
| extracted, 200 ns, -40 C, not converged | 1 ns | 168 | 163 | 162 | 187 | 170 | 164 | 175 | 176 | 59.0 % |
| schematic, 1 us, 27 C | 1 ns | 154 | 144 | 154 | 140 | 145 | 147 | 135 | 140 | 50.1 % |
| schematic plus 0.040 fF Q to VDD and 0.031 fF QB to VSS, 1 us, 27 C | 1 ns | 184 | 181 | 191 | 172 | 184 | 188 | 169 | 178 | 62.6 % |

Point-symmetric cell, commit 06b7bb4:

| run | step | die 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | mean |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| extracted, 1 us, 27 C, bitlines 0 V | 1 ns | 157 | 161 | 146 | 153 | 141 | 145 | 137 | 141 | 51.1 % |
| extracted, 1 us, 27 C, bitlines at the supply | 1 ns | 156 | 161 | 144 | 154 | 143 | 144 | 138 | 139 | 51.0 % |
| extracted, 200 ns, -40 C | 0.2 ns | 162 | 160 | 145 | 150 | 144 | 142 | 137 | 143 | 51.2 % |
| extracted, 200 ns, -40 C | 0.1 ns | 160 | 160 | 145 | 151 | 144 | 142 | 137 | 143 | 51.1 % |
| extracted, 200 ns, -40 C | 0.05 ns | 160 | 160 | 145 | 151 | 144 | 142 | 136 | 143 | 51.1 % |
| extracted, 200 ns, -40 C | 0.025 ns | 160 | 160 | 145 | 151 | 144 | 142 | 136 | 143 | 51.1 % |
| extracted, 200 ns, -40 C, not converged | 1 ns | 148 | 152 | 148 | 154 | 159 | 155 | 135 | 138 | 51.4 % |
| schematic, 1 us, 27 C | 1 ns | 154 | 144 | 154 | 141 | 146 | 147 | 135 | 140 | 50.2 % |
| schematic plus 0 fF, 1 us, 27 C | 1 ns | 154 | 144 | 154 | 141 | 146 | 147 | 135 | 140 | 50.2 % |

- Bitlines at the supply instead of 0 V changed 5 to 11 bits a die on the first cell and 1 to 8 on the new one, and moved the mean by at most 0.3 points.
- The schematic plus the differences changed 30 to 41 bits a die against the plain schematic on the first cell. On the new cell, whose added capacitors are 0, it changed none, so the coupled deck itself changes nothing.
- In the 17x17 extraction of the new cell, Q and QB of every inner cell couple alike to each rail within 0.0005 fF. The cells of the bottom row couple Q 0.034 fF less to VDD than QB, those of the top row 0.034 fF more, and the outer columns differ by 0.008 fF to VSS. The 64 edge cells gave 53.5 % ones over the 8 dies at 1 us and the 225 inner cells 50.4 %, where chance alone spreads the edge cells' figure by about 2.2 points.

## Neighbours that power up alike

runs/coupling.md found that in the new cell a storage node couples 0.076 fF to the same node of the cell in the next row. We counted the pairs of neighbouring cells with the same bit, as a mean over the 8 dies in percent. Rows 2k and 2k+1 and rows 2k+1 and 2k+2 are 136 pairs a die each, cells side by side 272. Cells that decide apart agree by chance in p^2 + (1 - p)^2 of pairs, for a die's fraction of ones p.

| cell | run | rows 2k, 2k+1 | rows 2k+1, 2k+2 | side by side | by chance |
| --- | --- | --- | --- | --- | --- |
| first | extracted, 1 us, 27 C | 56.2 | 54.0 | 56.6 | 52.8 |
| first | extracted, 200 ns, -40 C, 0.1 ns | 62.0 | 58.5 | 62.2 | 58.7 |
| first | schematic, 1 us, 27 C | 50.4 | 49.5 | 50.0 | 50.1 |
| point-symmetric | extracted, 1 us, 27 C | 53.3 | 55.2 | 52.3 | 50.2 |
| point-symmetric | extracted, 200 ns, -40 C, 0.05 ns | 56.2 | 57.3 | 52.6 | 50.2 |
| point-symmetric | schematic, 1 us, 27 C | 50.6 | 49.4 | 50.1 | 50.1 |

Over 8 dies a fraction of 1,088 pairs has a spread of about 1.5 points by chance alone. On the new cell, cells one above the other agree 3 to 7 points more often than chance, and cells side by side 2 points more. The first cell's extracted arrays agree up to 4 points above chance in every direction. The schematic, which has no wiring between cells, agrees at chance.

## Run time

Each condition ran 8 dies, 5 at a time (signoff -j 5), while other jobs shared the machine, so these times lie above the 41 s that DR20 measured for one run alone. Analysis time is ngspice's own figure. Wall time per run is from the deck being written to the end of the log, which includes parsing the extracted netlist.

| cell | run | step | analysis per run | wall per run | 8 dies, wall |
| --- | --- | --- | --- | --- | --- |
| first | extracted, 1 us, 27 C | 1 ns | 49 to 63 s | 66 to 78 s | 149 s |
| first | extracted, 1 us, 27 C | 0.5 ns | 82 to 139 s | 94 to 156 s | 250 s |
| first | extracted, 1 us, 27 C, bitlines at the supply | 1 ns | 55 to 65 s | 68 to 78 s | 152 s |
| first | extracted, 200 ns, -40 C | 1 ns | 37 to 67 s | 49 to 82 s | 128 s |
| first | extracted, 200 ns, -40 C | 0.2 ns | 57 to 83 s | 70 to 98 s | 170 s |
| first | extracted, 200 ns, -40 C | 0.1 ns | 80 to 103 s | 93 to 118 s | 204 s |
| first | schematic, 1 us, 27 C | 1 ns | 23 to 31 s | 36 to 43 s | 82 s |
| first | schematic plus differences, 1 us, 27 C | 1 ns | 25 to 30 s | 37 to 41 s | 82 s |
| point-symmetric | extracted, 1 us, 27 C | 1 ns | 67 to 87 s | 86 to 110 s | 202 s |
| point-symmetric | extracted, 1 us, 27 C | 0.5 ns | 79 to 135 s | 92 to 151 s | 253 s |
| point-symmetric | extracted, 1 us, 27 C, bitlines at the supply | 1 ns | 43 to 64 s | 56 to 77 s | 136 s |
| point-symmetric | extracted, 200 ns, -40 C | 1 ns | 42 to 56 s | 56 to 70 s | 134 s |
| point-symmetric | extracted, 200 ns, -40 C | 0.2 ns | 73 to 83 s | 87 to 100 s | 187 s |
| point-symmetric | extracted, 200 ns, -40 C | 0.1 ns | 99 to 122 s | 114 to 139 s | 252 s |
| point-symmetric | extracted, 200 ns, -40 C | 0.05 ns | 162 to 214 s | 175 to 227 s | 410 s |
| point-symmetric | extracted, 200 ns, -40 C | 0.025 ns | 290 to 393 s | 303 to 416 s | 716 s |
| point-symmetric | schematic, 1 us, 27 C | 1 ns | 27 to 49 s | 37 to 61 s | 100 s |
| point-symmetric | schematic plus 0 fF, 1 us, 27 C | 1 ns | 30 to 37 s | 42 to 50 s | 93 s |

## Misses and open points

- The new cell needs a finer step at 200 ns, -40 C than the first cell. Steps of 0.2 and 0.1 ns still differ in 3 bits over the 8 dies, and 0.1 and 0.05 ns in 1 (die 7), while 0.05 and 0.025 ns agree. On the first cell 0.2 and 0.1 ns agreed. A run at 0.05 ns took 162 to 214 s of analysis against 73 to 83 s at 0.2 ns, and the mean fraction of ones moved by at most 0.1 points between steps from 0.2 ns down.
- The 1 us figures of the first cell repeat the earlier runs of DR20 and DR22 exactly as seeds 1 to 4 (185, 177, 178 and 182 ones, 182 and 180 with bitlines at the supply, 154 and 144 on the schematic, 184, 181, 191 and 172 with the added coupling). The 200 ns, -40 C figures do not: the earlier two dies gave 206 ones each, and 84 and 113 bits between 1 and 0.2 ns, against 209 and 207 ones and 77 and 88 bits for seeds 1 and 2 here. We could not tell which setting of the earlier runs differed.
- Every figure is tt, 1.8 V, no noise, C only, and linear ramps. The R+C comparison of DR20 was not repeated for the new cell.
