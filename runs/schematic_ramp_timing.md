# Two-ramp start-up run of 256 schematic bitcells

We timed the cost of one start-up run before the tile exists, to see whether the plan's 30 s per run can hold. The deck holds 256 schematic bitcells (cells/bitcell.spice, with the diffusion geometry of the drawn cell) with mismatch at tt_mm, wordlines and bitlines at 0 V, and ramps the supply twice in one ngspice run: 1.8 V at 27 C, then `alterparam`, `reset`, `option temp=125` and a ramp to 1.62 V. There are no noise sources and no wiring parasitics.

Command: `tclsh benches/study/schematic_ramp_timing.tcl RUN_FOLDER PRINT_STEP`, which types out the deck and runs it through `benches/study/run_study.sh` (kit include list from `tools/kit_header.tcl`, one thread).

| print step | model load | two ramps, load included | time points per ramp | peak memory |
| --- | --- | --- | --- | --- |
| 1 ns | 3.8 to 4.5 s | 47.2 to 57.1 s (three runs) | about 2,010 | 1.24 GB |
| 10 ns | 3.2 to 4.4 s | 18.4 to 20.8 s (two runs) | about 220 | 1.24 GB |

The runs shared the machine with other simulations, so the spread is load, not the deck. An earlier pair of runs of the cell without diffusion geometry gave 45 s at 1 ns and 15 to 22 s at 10 ns. Peak memory was read with `/usr/bin/time -f %M` on the load deck.

## What it says for the budget

- The print step sets the time step. The ramp-time study found that steps of 5 ns change 3 of 64 bits in a 1 us ramp at 27 C, because a coarse step holds a cell on its metastable point. The 10 ns row is therefore a cost only, and a start-up bench needs steps of about 1 ns in the decision window.
- At 1 ns a schematic array without noise already takes 47 to 57 s per run, against the 30 s per run that the plan's table assumes for the extracted tile with noise.
- The extracted tile adds parasitic nodes and the noise sources add time points inside the decision window, so the measured figure is a floor, not an estimate.
- 80 start-up runs at 47 to 57 s use 63 to 76 core-minutes, against 40 in the table.

What was not run: the extracted array (not built yet), noise sources (not built yet), and the two-tile dies deck.
