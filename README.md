# BENSUP

BENSUP is a 16x16 SRAM start-up tile on SKY130 for a microcontroller that derives a device key from the 256 power-up values of its cells. The tile holds the bitcell array in a tap ring, bitline precharge, wordline drivers, a 4:1 column mux, four latch-type sense amplifiers with output latches and four write drivers. Every device is a sky130_fd_pr nfet_01v8 or pfet_01v8 under the ordinary logic rules, and every layout is drawn by our own Magic Tcl generators.

The controller reads each of the 64 four-bit words once after every supply ramp. All control inputs are inactive at 0 V, so the cells power up isolated from the bitlines and settle to the value that their own mismatch prefers. PWR_EN must rise only after VDD has reached its final value. bensup_array has no output that says VDDA is up, so the controller waits a fixed time after PWR_EN rises before its first read: at least 6.43 us, the longest time from PWR_EN to VDDA at 90 % over the supply bench's grid (tt, ss and ff at 1.62 and 1.98 V, -40 and 125 C, PWR_EN 100 ns after a 1 us VDD ramp, one die without mismatch), reached at ss, 1.62 V, 125 C; two dies with mismatch took 4.89 and 5.56 us at ss, 1.62 V, -40 C and 5.53 and 6.35 us at ss, 1.62 V, 125 C (array start state report in runs/).

## Status

Built so far:

| part | view | signed off |
| --- | --- | --- |
| cross_coupled_pair | schematic, Magic Tcl generator | inside bitcell_probe |
| bitcell | point-symmetric 6T, 4.71 x 1.27 um, schematic, Magic Tcl generator | inside bitcell_probe |
| tap_ring | P+ ring with N+ taps where each n-well strip meets it (strips along rows or columns), Magic Tcl generator | inside bitcell_probe |
| edge_dummy | the bitcell with its access gates on VSS and the wordline passing through unconnected, schematic, Magic Tcl generator | its own tests; array_core no longer uses it (its cells kept their state through the off time, array start state report in runs/) |
| tiler | `tools/tile.tcl`: arrays of 1x1 to 16x16 bitcells with a dummy on every side in a tap ring, the latch-up reach along the well strips checked against 15 um and a strap row placed where the ring does not reach | its own tests (`tests/test_tile.tcl`) |
| array_core | 16x16 bitcells, dummy rows of bitcells on wordlines of their own (WLDB, WLDT) and dummy columns of tied-off bitcells, tap ring, built by the tiler; netlist typed by `cells/array_netlist.tcl` | drc, lvs, pex (C only) |
| bensup_array | the array core on VDDA with the supply switch (PMOS header whose gate an error amplifier drives so that VDDA follows a reference ramp, NMOS clamp, a READY timer on the reference, the amplifier held reset while the header is off), the release sequencer (the first release after VDD waits for READY; a release soon after READY's first rise can pull READY low again, and each dip restarts the release), sixteen wordline drivers with one shared foot held at VDD while WL_EN is low, two drivers for the dummy rows and sixteen column tops (precharge from VDDA, bitline clamps); schematic typed by `cells/bensup_array_netlist.tcl`, layout generated from that schematic by `layout/bensup_array.tcl` on the row generator `layout/rows.tcl` | drc, lvs, pex (C only); its own rows on the extracted array at tt, ss and ff on the supply and temperature grid: array_ramp (483 to 724 ns against 400 to 800 ns), array_off (at most 0.042 mV, after a 1 ms VDD ramp and 100 ns after a 1 us one) met, array_clean met on a die without mismatch (at least -89.1 mV) and failing on dies with mismatch at -40 C (-102.9 and -101.5 mV on two dies at ss, 1.62 V), array_monotonic missed (17.8 to 325 mV: VDDA steps back while the 256 identical cells decide together) (array start state report in runs/); array_determinism missed at tt, 1.8 V: the second power-up of a run differs from the first in 3 bits on die 1 at -40 C and 1 bit on die 2 at 27 C, none at 125 C, with every node alike at both edges; the step in the window does not move those cells, a finer step in the ramp's foot moves some of them, and what decides the rest is not found (same report) |
| bitcell_probe | 3x3 bitcells in their tap ring, centre cell's Q and QB as ports, built by the tiler with no dummies | drc, lvs, pex |
| snm bench | read butterfly of two extracted bitcell_probe copies, a gear ramp, largest square by `benches/snm_square.py` | read_snm met: 247 mV mean minus 3 sigma at ss, 1.4 V, -40 C (at least 40 mV) |
| crossings | snm and offset at ss with low and ff with high R and C, fs and sf, -40 and 125 C, by `signoff sim signoff/crossings.toml` outside CI | both rows met at every crossing: read SNM 146 mV worst (sf, 125 C), offset sigma 4.99 mV worst (crossings report in runs/) |
| geometry bench | bitcell pitch read from the probe's GDS in Magic | bitcell_area met: 5.98 um2 against the 6 um2 stretch |
| coupling bench | the centre cell's coupling of Q and QB to each line, by `benches/coupling.py` on the extracted probe | the project's row coupling_balance met: every pair equal (at most 0.005 fF apart) |
| array_caps bench | Q and QB capacitance of a centre and a corner cell of the extracted array core, by `benches/array_caps.py`, on no row | 0.611 fF at the centre for both, 0.40 and 0.46 % more at the corner (array core report in runs/) |
| latch_pair | common-centroid cross-quad of the amplifier's NMOS and PMOS pairs with end dummies and guard rings, schematic, Magic Tcl generator | drc, lvs, pex |
| sense_amp | latch-type amplifier with input isolation on latch_pair, SAE-gated set-reset output latch, schematic, Magic Tcl generator | drc, lvs, pex |
| offset bench | search from a clean start, one 4.6 ns transient per decision: ends at -+200 mV, 10 halvings, checks at the flip -+1, 5 and 20 mV, one input at VDD; log checked by `benches/offset_search.py` | sa_offset_sigma met: 4.93 mV worst against 20 mV; sa_offset_3sigma met: -13.2 to 17.5 mV against 60 mV; sa_offset_sigma_typical met: 4.88 mV; the sa_asymmetric fault (A fingers 1 um against 2 um) fails sa_offset_3sigma at every point (clean-clone CI of cf39a09, sense amplifier report in runs/) |
| offset staircase | 161 comparisons in one transient at a 12 ns period, the search's second simulation, on no row | agrees with the search within 0.82 mV on 8 samples at sf and at ff high-RC, 1.62 V, -40 C (same report) |
| history bench | shift of the flip after a full opposite decision, at 1.6 and 5 ns of SAE low, on no row | up to 3.4 mV at 1.6 ns (ss, 1.62 V, -40 C), at most 0.35 mV at 5 ns at every locked corner and supply-temperature point; the read cycle takes 5 ns (same report) |
| window bench | supply at which the probe's centre cell with 1 mV passes 10 mV and 300 mV of differential on a linear ramp, on no row, outside CI | 0.39 to 1.44 V over tt, ss, ff, -40 and 125 C, 200 ns and 5 us; 7.6 ns from 10 to 300 mV at the fastest (array ramp study in runs/) |
| array ramp study | two extracted array-core dies ramped from 200 ns to 5 us, restarts at -40 and 125 C, 1.62 and 1.98 V against a 27 C, 1.8 V enrollment, step ladders and gear, outside CI | window of t_ramp 500 ns to 1 us, worst restart FHD 3.12 % inside it without noise; steps of at most 0.1 ns in the decision window (array ramp study in runs/) |
| noise table | storage-node noise current at the metastable point of the extracted probe from `.noise`, 0.3 to 1.8 V, -40 to 125 C, tt, ss, ff, written to `benches/noise_table.csv` by `benches/noise_table.sh` | 1.08e-14, 4.63e-14 and 1.00e-12 A/sqrt(Hz) at 0.5, 0.8 and 1.5 V, tt, 27 C (noise table report in runs/) |
| noise subcircuits | `benches/noise/storage_noise.spice`: a unit trnoise on each storage node scaled by the density table at the array supply and temperature, and the kT/C charge of the pair at each power-up; per-process sizing `benches/noise/process_*.spice` (density, trnoise step and window by temperature, node capacitances) written by `benches/noise_models.tcl`; one instance on every storage node of array_core in `benches/noise/array_core_noise.spice`, written by `benches/noise_instances.tcl` | steps of 2.79 to 4.45 ns from the decision window of 500 ns to 1 us ramps (noise sizing report in runs/) |
| noise bench | each trnoise source against `.noise` at three static supplies of the decision window, inverter at its trip point, in one measuring band; run through `benches/noise_run.sh`, which gives the deck the sizing of its process | noise_match met at tt, ss and ff: 18 values from 0.924 to 1.046 (at least 0.8, at most 1.25); the noise_scaled fault (one source at ten times) is listed to fail it (noise sizing report in runs/) |
| kT/C bench | a known 3 mV injected through the kT/C pulse at a supply of 0.1 V, and two power-ups of one run | the project's rows ktc_injection met (1.1 to 1.8 % against at most 5 %) and ktc_fresh_draws met at tt, ss and ff (same report) |
| supply bench | `benches/supply.sp`: first a VDD ramp of 1 us with PWR_EN 100 ns after it (the largest array node at that edge, and the release's hold after VDD), then VDD ramped over 1 ms with PWR_EN low, a power-up and a power-down of bensup_array; prints the rise time of VDDA, the largest array node at the end of the VDD ramps and at the rising edge of PWR_EN, the switch's nodes at that edge, the most negative array node, the falls of VDDA, the largest VDDA during the VDD ramp, the sequencer's delays, the peak VDD current at power-down, and after the 1 us VDD ramp the time from PWR_EN to VDDA at 90 % (the wait before the first read); `signoff/supply_mismatch.toml` runs it on two dies with mismatch at ss, 1.62 V, -40 and 125 C, outside CI | rows array_ramp, array_off, array_clean and array_monotonic (array start state report in runs/) |
| determinism bench | `benches/determinism.sp`: VDD ramped with PWR_EN low, then two power-ups of bensup_array in one run without noise, with PWR_EN low for 1 us between them; steps of 0.1 ns in the decision window, which a table by temperature gives, placed between stops 50 mV below and above it; prints the bits of both power-ups, the bits that differ, and at both rising edges of PWR_EN and at the start of each ramp the switch's and the sequencer's nodes and Q - QB of every cell | row array_determinism at -40, 27 and 125 C (array start state report in runs/) |
| array start state study | the determinism bench at -40, 27 and 125 C with PWR_EN 100 ns and 10 us after the VDD ramp, the supply bench after VDD ramps of 1 us, 100 us and 1 ms with PWR_EN 100 ns, 1 us and 10 us later, and the step ladder at -40 C, 1.62 and 1.98 V, run by `benches/study/start_state_runs.sh`; the printed state read into tables by `benches/study/start_state.py`, outside CI | storage nodes within 0.4 nV of VSS and the switch's nodes within 1.7 mV of each other at both edges; the same cells differ at steps of 0.1, 0.05 and 0.025 ns in the window, and a fine step from 10 mV moves some but not all (array start state report in runs/) |
| array ramp restart study | the determinism bench run by `benches/study/array_restart_runs.sh`: two dies enrolled at 27 C, 1.8 V, restarted at 125 C, 1.8 V and at -40 and 125 C, 1.62 and 1.98 V after a 100 us VDD ramp with PWR_EN low, FHD by `benches/study/array_bits.py`, outside CI | 8.59 to 14.84 % FHD at 125 C (worst at 1.62 V), against 21.9 % for die j of the ramp-time study; 0.39 to 2.73 % at 27 C and -40 C; no noise (array ramp restart report in runs/) |
| hot restart study | `benches/study/hot_restart.sh`, the bench hot_restart of `signoff/array_study.toml`: the determinism bench on bensup_array with one step's ideal sources (0 the array's own power-up, recorded; 1 the record of VDDA and CI replayed with the header's gate on VDD; 2 a linear ramp of the recorded rise, a delay after the recorded release; 3 the same with the wordlines at 0 V and the storage nodes held at 0 V until the ramp; 4 and 5 the bitlines tied to VDDA and to VSS); `benches/study/hot_restart_runs.sh` runs a step on dies 1 to 4 enrolled at 27 C, 1.8 V and restarted at 125 C, 1.62 V; `benches/study/hot_restart_map.py` gives the FHD, the repeats, a map of the differing bits and their Q - QB at the ramp's start; outside CI | steps 0 to 5 on dies 1 to 4 so far: the array's own restart at 125 C, 1.62 V differs from a 27 C, 1.8 V enrollment in 8.6 to 16.0 %, the replay changes nothing, an ideal ramp 50 ns after the release halves it and one 500 ns after it does not, and the nodes held until the 50 ns ramp give 2.0 to 5.1 %: what the release leaves on the cold cells through the wait before the ramp makes the hot restart; no repair yet (array hot restart report in runs/, bit maps in runs/hot_restart/) |
| decision bench | DOUT delay for a 20 mV input, on no row | 1.11 ns rising, 1.21 ns falling at ss, 1.4 V, 125 C, extracted (signoff sim, same report) |
| PUF static noise margin model | `model/psnm.py` with its device table fitted at tt, ss and ff | not a signoff item, checked by its own tests |

Everything not built or not met yet is a row of `signoff/pending`, which CI prints at the end of every run.

## Set-up

The tools are Magic, Netgen, KLayout, ngspice, Python 3 with pip and the sky130A kit under `$PDK_ROOT`, plus the sign-off command `signoff`, which this project needs and does not provide. The model, the post scripts and the tests use numpy, scipy and pytest at the versions in `requirements.txt`. `make signoff` and `make test` install them from PyPI first, so the two commands below are the whole set-up. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | does |
| --- | --- |
| `make signoff` | the main job: installs `requirements.txt`, builds every layout from its generator into `build/`, then runs `signoff run signoff/bensup.toml` |
| `make test` | the tests: installs `requirements.txt`, runs the generator, edge dummy, tiler, row generator, tool, geometry bench, noise instance, bensup_array netlist, model, model bin, square finder, offset search, staircase, history, coupling, array capacitance, run table, noise sizing, noise runner (with the hand check of an RC node), array restart run script, start state reader, start state run script, deck runner, hot restart runner, hot restart run script, hot restart map, bench timing and CI budget tests, then `make signoff` |
| `make model-params` | refits the model's device table `model/device_params.csv` from ngspice sweeps |
| `make sensitivity` | the model's sensitivity study, written to `runs/sensitivity.csv` and `runs/critical_points.csv` |

`.ci/run` checks that the tools are present, runs `make test` with an empty HOME and prints `signoff/pending`. `signoff/crossings.toml` adds the crossing corners (ss and ff with the other extreme of R and C, fs, sf) to the same benches for runs by hand; CI never runs it.

## Layout

| folder | contents |
| --- | --- |
| cells/ | SPICE schematics, written by hand, except `array_core.spice` and `bitcell_probe.spice`, which `cells/array_netlist.tcl` types out, and `bensup_array.spice`, which `cells/bensup_array_netlist.tcl` types out |
| layout/ | Magic Tcl generators, one file per cell, shared rules and helpers in `common.tcl`, the row generator `rows.tcl` with its schematic reader `netlist.tcl`, which lays out bensup_array's periphery from its schematic, `build.tcl` run by `make` |
| tools/ | the array tiler `tile.tcl`; helpers: `kit_header.tcl` writes the kit's model include list for our own decks; `ci_budget.sh` and `retime.sh` count and time the runs of a signoff run |
| model/ | the PUF static noise margin model, its ngspice decks, the fit and the generated device table |
| benches/ | ngspice decks and their post scripts, the geometry bench (Magic Tcl); `benches/noise/` holds the noise subcircuits and their generated sizing and instance files; `benches/study/` holds decks, run scripts and bit counters of studies outside sign-off, such as the array ramp study (`signoff/array_study.toml`) |
| signoff/ | `bensup.toml`, the locked `bensup.limits.toml`, `pending` |
| tests/ | generator, tool and geometry bench tests, `model/` and `benches/` (pytest), `faults/` (deliberate test bugs applied as patches), `cases/`, `fixtures/` |
| doc/ | design review table, the model's notes, datasheet and studies |
| runs/ | short reports of named runs |

The locked specification is copied in with `rsync -rl --exclude pending ../shared/lock/ .` whenever it changes.

Our own decks load the kit with the include list that `tools/kit_header.tcl` writes, and a `.spiceinit` with `set ngbehavior=hsa` and `set ng_nomodcheck`, because a `.lib` statement costs 3 to 4 s a run. A deck that signoff runs is not told its process, so the noise and kT/C benches, whose sizing is per process, are signoff commands: `benches/noise_run.sh` writes their deck with the sizing of SIGNOFF_PROCESS.
