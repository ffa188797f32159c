# Read SNM of the extracted bitcell, with and without the pull-down fault

The snm bench builds the read butterfly from two copies of the extracted bitcell_probe (rc parasitics). In copy XA the centre cell's Q is forced and QB is read, in copy XB QB is forced and Q is read. The centre wordline is high, every bitline is at VDD and the outer wordlines are low. The forced node holds 0 V for 1 us and then follows a 50 us linear ramp to VDD, integrated by the gear method, and only the ramp is saved. The trapezoidal rule rang on the steep part of the curve at 1.4 V, -40 C away from ss (59 of 60 fs samples of the point-symmetric cell turned back and were refused), and without the hold gear left wiggles of 0.1 mV at the first steps that turned 3 of 60 fs curves back. With both, every sample at every locked corner and crossing gives a figure (runs/crossings.md). At ss the gear ramp reads within 0.003 mV of the trapezoidal one for mean minus 3 sigma. Then `benches/snm_square.py` finds the largest square in each eye on axes turned by 45 degrees. read_snm_mv is the smaller eye of each sample, and signoff takes mean minus 3 sigma over 60 samples.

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

- Ramp against dc sweep. The snm_dc bench is the same butterfly swept in 2 mV dc steps. With the first four samples of the first cell at ss, 1.4 V, the trapezoidal ramp read 0.07 to 0.28 mV above the dc sweep at -40 C and 0.01 to 0.03 mV above it at 125 C, for both eyes. For the point-symmetric cell and the gear ramp, four samples at 1.4 V, -40 C (`signoff sim signoff/crossings.toml snm_dc --corner ss --at vdd=1.4 --at temp=-40 --samples 4`, the same for snm, ff and fs):

  | corner | eye | ramp minus dc sweep, samples 1 to 4 |
  | --- | --- | --- |
  | ss | Q low | +0.045, +0.096, +0.084, +0.228 mV |
  | ss | Q high | +0.179, +0.110, +0.088, +0.114 mV |
  | ff | Q low | +0.016, +0.001, -0.018, +0.056 mV |
  | ff | Q high | +0.046, +0.034, +0.061, +0.009 mV |
  | fs | Q low | +0.011, +0.014, +0.015, +0.057 mV |
  | fs | Q high | +0.057, +0.047, +0.044, +0.015 mV |

  The ramp lags the read node a little, so it mostly reads high, by at most 0.23 mV against the 1 mV that the check allows.
- Ringing. `tests/cases/snm_butterfly_fs_m40_trapezoidal.txt` is fs, 1.4 V, -40 C, sample 3 with the trapezoidal ramp, which the finder must refuse, and `tests/cases/snm_butterfly_fs_m40_gear.txt` the same sample with the gear ramp, which gives 445.77 and 359.41 mV (dc sweep 445.76 and 359.37 mV).
- Square finder against a second method. On the butterfly of sample 1 at -40 C (`tests/cases/snm_butterfly_ss_m40.txt`) the rotated axes give 409.29 and 283.24 mV and a brute-force search over lower-left corners gives 409.28 and 283.23 mV. On curves of straight lines the finder matches the hand calculation to 1 nV and the brute force stays within 0.14 mV under it (`tests/benches/test_snm_square.py`).

## Run time

A sample takes about 2 s with `.option klu`. Under `ngbehavior=hsa`, which signoff writes into its `.spiceinit`, a dc sweep of this deck restarted Newton at every point: 57 iterations a point against 7 without hsa, 12 s a run at 5 mV steps and 30 s at 2 mV with KLU, 168 s at 2 mV without it. The transient does not suffer from this. KLU factors the 1,101 equations of the two extracted probes 3.4 times faster than the default solver (1.4 s against 4.9 s for the same 1,459 iterations), unlike the 256 schematic cells of the ramp timing run, where it was slower.

The signoff run took 4 min 15 s on this 8-core machine: 53 s for the spec check and 201 s for the fault, which rebuilds the layout and runs the 120 samples again.

## Geometry

The geometry bench reads the abutment boxes of the bitcell instances in the generated bitcell_probe GDS in Magic, because the implants of the diffusion on the cell edges reach past the cell. It prints a column pitch of 4.71 um and a row pitch of 1.27 um, 5.9817 um2 a cell, which meets the 6 um2 stretch row. The hand calculation from the generator's rules at the default sizes gives the same (worked in `tests/test_geometry.tcl`). The first cell was 2.58 x 3.025 um, 7.8045 um2. Before it prints, the bench checks that the extracted netlist holds 36 nfet_01v8 and 18 pfet_01v8 in bitcell_probe.

Not run: read SNM at tt, at other supplies, or on the schematic netlist, and DRC of the faulted layout, which the fault does not need. The brute-force second method of the square finder has been run on one butterfly of each cell (`tests/benches/test_snm_square.py`).
