# Read SNM of the extracted bitcell, with and without the pull-down fault

The snm bench builds the read butterfly from two copies of the extracted bitcell_probe (rc parasitics). In copy XA the centre cell's Q is forced and QB is read, in copy XB QB is forced and Q is read. The centre wordline is high, every bitline is at VDD and the outer wordlines are low. The forced node follows a 50 us linear ramp from 0 V to VDD, and `benches/snm_square.py` finds the largest square in each eye on axes turned by 45 degrees. read_snm_mv is the smaller eye of each sample, and signoff takes mean minus 3 sigma over 60 samples.

Runs: `signoff run signoff/bensup.toml` (the spec check and the pulldown_shrunk fault), and `signoff sim signoff/bensup.toml snm --corner ss --at vdd=1.4 --at temp=T` on a copy with `tests/faults/pulldown_shrunk.patch` applied, for the per-eye spread. The first cell's figures were taken on 2026-12-24 at commit 0f872b7, those of the point-symmetric cell (runs/coupling.md) on 2026-12-25 at commit 06b7bb4.

## Results at ss, 1.4 V, 60 samples

Mean and sigma are taken from the two values that signoff writes for a 3sigma row, mean minus and plus 3 sigma.

| cell | temp | mean | sigma | mean - 3 sigma | least sample | row (at least 40 mV) |
| --- | --- | --- | --- | --- | --- | --- |
| point-symmetric, PD 0.64 um | -40 C | 307.8 mV | 20.4 mV | 246.8 mV | 260.6 mV | met |
| point-symmetric, PD 0.64 um | 125 C | 313.0 mV | 21.0 mV | 250.1 mV | 262.7 mV | met |
| point-symmetric, pull-down fault, PD 0.42 um | -40 C | 275.9 mV | 30.7 mV | 183.9 mV | 214.1 mV | met, fault not caught |
| point-symmetric, pull-down fault, PD 0.42 um | 125 C | 274.5 mV | 31.4 mV | 180.3 mV | 211.2 mV | met, fault not caught |
| first cell, PD 0.64 um | -40 C | 316.0 mV | 19.2 mV | 258.4 mV | 280.0 mV | met |
| first cell, PD 0.64 um | 125 C | 320.2 mV | 19.5 mV | 261.7 mV | 286.3 mV | met |
| first cell, pull-down fault, PD 0.42 um | -40 C | 287.6 mV | 26.2 mV | 209.0 mV | 226.3 mV | met, fault not caught |
| first cell, pull-down fault, PD 0.42 um | 125 C | 285.1 mV | 27.3 mV | 203.3 mV | 222.5 mV | met, fault not caught |

For the first cell the sigma of each eye alone is 28 to 31 mV as drawn and 38 to 45 mV with the fault. The smaller of two eyes has a lower mean and a smaller sigma than either eye. The point-symmetric cell reads about 10 mV less than the first one, with the same devices.

The design review (DR1) expected mean minus 3 sigma of 171 mV at 125 C and 181 to 201 mV at -40 C for the fault, on schematic devices. The point-symmetric cell gives 180 and 184 mV, the first cell gave 203 and 209 mV. Either way the 40 mV floor does not guard the cell ratio on SKY130 at 1.4 V. The review puts this down to the nfet threshold of 0.76 to 0.88 V at ss, which we did not check apart. The fault stays on the pending list with these figures. The cell was not weakened and no row was added to catch it.

## Checks of the method

- Ramp against dc sweep. The snm_dc bench is the same butterfly swept in 2 mV dc steps. With the first four samples at ss, 1.4 V, the ramp reads 0.07 to 0.28 mV above the dc sweep at -40 C and 0.01 to 0.03 mV above it at 125 C, for both eyes (`signoff sim signoff/bensup.toml snm_dc --corner ss --at vdd=1.4 --at temp=-40 --samples 4`, and the same for snm). The ramp lags the read node a little, so it reads high, by far less than the 218 mV of margin.
- Square finder against a second method. On the butterfly of sample 1 at -40 C (`tests/cases/snm_butterfly_ss_m40.txt`) the rotated axes give 409.29 and 283.24 mV and a brute-force search over lower-left corners gives 409.28 and 283.23 mV. On curves of straight lines the finder matches the hand calculation to 1 nV and the brute force stays within 0.14 mV under it (`tests/benches/test_snm_square.py`).

## Run time

A sample takes about 2 s with `.option klu`. Under `ngbehavior=hsa`, which signoff writes into its `.spiceinit`, a dc sweep of this deck restarted Newton at every point: 57 iterations a point against 7 without hsa, 12 s a run at 5 mV steps and 30 s at 2 mV with KLU, 168 s at 2 mV without it. The transient does not suffer from this. KLU factors the 1,101 equations of the two extracted probes 3.4 times faster than the default solver (1.4 s against 4.9 s for the same 1,459 iterations), unlike the 256 schematic cells of the ramp timing run, where it was slower.

The signoff run took 4 min 15 s on this 8-core machine: 53 s for the spec check and 201 s for the fault, which rebuilds the layout and runs the 120 samples again.

## Geometry

The geometry bench reads the abutment boxes of the bitcell instances in the generated bitcell_probe GDS in Magic, because the implants of the diffusion on the cell edges reach past the cell. It prints a column pitch of 4.71 um and a row pitch of 1.27 um, 5.9817 um2 a cell, which meets the 6 um2 stretch row. The hand calculation from the generator's rules at the default sizes gives the same (worked in `tests/test_geometry.tcl`). The first cell was 2.58 x 3.025 um, 7.8045 um2. Before it prints, the bench checks that the extracted netlist holds 36 nfet_01v8 and 18 pfet_01v8 in bitcell_probe.

Not run: read SNM at tt or ff, at other supplies, or on the schematic netlist, and DRC of the faulted layout, which the fault does not need. The ramp against dc sweep check and the square finder's second method were run on the first cell only.
