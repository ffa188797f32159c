# Sense amplifier: offset and decision time of the extracted sense_amp

## Design

The amplifier is a latch with input isolation. While SAE is low, two PMOS isolation devices (1/0.15 um) tie the latch nodes X and Y to IN and INB, which the read path precharges near VDD. SAE high turns the isolation off and the two-finger NMOS tail (2 x 1/0.15 um) on, and latch_pair resolves. IN above INB leaves X high and pulls Y low. Each latch node drives one inverter, so X and Y carry the same load. SETN = NAND(YB, SAE) and RSTN = NAND(XB, SAE) drive a NAND set-reset latch, so DOUT changes only while SAE is high and holds through the low phase. DOUT is high when IN is above INB.

| port | direction | function |
| --- | --- | --- |
| IN, INB | input | data line pair, precharged near VDD |
| SAE | input | sense enable, active high; while it is low the latch nodes follow the inputs and DOUT holds |
| DOUT | output | high when IN was above INB at the last SAE |
| VDD, VSS | supply | |

latch_pair is a cross-quad. Each of the four NMOS (A: drain X, gate Y; B: drain Y, gate X) and four PMOS is two fingers in opposite corners of its quad, and every row ends in a dummy that shares the row's end drain, so X and Y each see two dummies of each type. A P+ ring on VSS surrounds the NMOS quad and an N+ ring on VDD surrounds the PMOS quad. X and Y cross, so the wiring cannot be an exact mirror. The two nets get the same tracks, stubs, spines and vias instead, and the extracted sense_amp gives 8.817 fF on X and 8.803 fF on Y.

| cell | drawn size | NMOS fingers | PMOS fingers |
| --- | --- | --- | --- |
| latch_pair | 5.19 x 12.59 um | 2 x 2/0.5 um per device | 2 x 0.84/0.3 um per device |
| sense_amp | 8.57 x 19.525 um | | |

Signoff's area figures are 65.99 and 173.31 um2, because the implants reach past the drawn edge.

## Sizing

The NMOS pair sets the offset. On the schematic at tt, 1.8 V, 27 C with 20 samples (`signoff sim ... offset --schematic`, before the layout existed):

| variant | offset sigma |
| --- | --- |
| NMOS fingers 1/0.3 um, PMOS 0.84/0.3 um | 12.6 mV |
| PMOS fingers raised to 1.68/0.5 um | 12.0 mV |
| isolation and tail widths doubled | 13.0 mV |
| NMOS fingers 2/0.5 um (as drawn) | 5.0 mV |

## Offset bench

`benches/offset.sp` finds each sample's flip by a search. One input stays at VDD and the other is lowered, as the PMOS read path delivers them, and V(IN) - V(INB) is set by `alter` on two DC sources. Every decision is one transient of 4.6 ns from the operating point with SAE low, so nothing of an earlier decision is left in the latch. SAE rises at 0.5 ns and stays high for 3.5 ns, and DOUT is read at the end, 0.5 ns after SAE has fallen. The search decides at -200 and +200 mV, halves the range 10 times to a bracket of 0.39 mV, and then decides at the flip -20, -5, -1, +1, +5 and +20 mV. The step is 50 ps. Steps of 10 to 50 ps gave the same flips, 0.1 ns moved them by a bracket. With SAE high for 2.3 ns, a decision 0.2 mV from the flip at ss, 1.4 V, 125 C had not set the output latch by the read.

A decision whose DOUT lies between 20 and 80 % of the supply at the read is run once more with SAE high for 11.5 ns, and the log holds both reads. At sf, 1.62 V, -40 C, 2 of 8 samples needed this. A decision 0.2 mV from the flip kept X and Y about 0.1 V apart near 0.6 V for 4 ns, growing by a factor e in about 1.5 ns. Both buffers then drive the output latch at once (see the last section), and DOUT was 0.48 V at the read. The long pulse settles such a decision, and the post script fails the run if the second read is undecided too.

`benches/offset_search.py` replays the log and prints offset_mv, the middle of the last bracket. The run fails, with the reason, when:

- the ends read alike (the flip is outside -+200 mV), or the low end reads 1 and the high end 0 (DOUT has the wrong sense)
- a halving is not the middle of its bracket, or the search ends at an edge of the range
- a check below the flip reads 1 or one above it reads 0 (decisions are mixed near the flip)
- the read that decides lies between 20 and 80 % of the supply, or the log gives a second read where none was needed or none where one was
- the log is missing, empty, short, longer than the plan or garbled, or SIGNOFF_VDD is missing

Check against an imposed offset: each bench on the schematic at tt, 1.8 V, 27 C, with a source in series with IN. `tests/benches/test_offset_imposed.py` runs the first three values on every `make test`. The other four were run once with the same code.

| imposed | search | error | staircase (12 ns period) | error |
| --- | --- | --- | --- | --- |
| 0 | -0.20 mV | 0.20 mV | 0.5 mV | 0.5 mV |
| +12.3 mV | -12.30 mV | 0.01 mV | -12.5 mV | 0.2 mV |
| -23.7 mV | 23.63 mV | 0.07 mV | 23.5 mV | 0.2 mV |
| +45.2 mV | -45.12 mV | 0.08 mV | -45.5 mV | 0.3 mV |
| -61.6 mV | 61.52 mV | 0.08 mV | 62.5 mV | 0.9 mV, 5 mV steps |
| +123.4 mV | -123.24 mV | 0.16 mV | -122.5 mV | 0.9 mV, 5 mV steps |
| -150.0 mV | 149.80 mV | 0.20 mV | 152.5 mV | 2.5 mV, 5 mV steps |

The schematic is symmetric, so its own flip lies within half a bracket of zero. The search reads -0.20 mV there, the staircase 0.5 mV.

## Staircase

`benches/offset_staircase.sp` stays as the second simulation, on no row. It ramps the inputs through 161 comparisons in one transient, 1 mV apart within 50 mV of zero and 5 mV apart beyond, and `benches/offset_flip.py` prints the middle of the last 0 and the first 1. Its period was 4 ns, with SAE high for 2.5 ns and low for 1.6 ns, and it always approaches the flip from the 0 side. At slow, cold points the last decision was still in the latch (design review DR21), so the period is now 12 ns (9.6 ns low), and the step is 50 ps as in the search. With 0.1 ns steps the 12 ns staircase read one sample at ff, 1.62 V, -40 C 1 mV low (0.5 against 1.5 mV).

Search against the 12 ns staircase, 8 extracted samples each, 1.62 V, -40 C (`signoff sim signoff/crossings.toml offset --corner sf --at vdd=1.62 --at temp=-40 --samples 8`, the same for offset_staircase and for ff_high_rc):

| sample | sf, search | sf, staircase | difference | ff high RC, search | ff high RC, staircase | difference |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 2.15 mV | 2.5 mV | -0.35 mV | 2.93 mV | 2.5 mV | +0.43 mV |
| 2 | -0.59 mV | -0.5 mV | -0.09 mV | -0.20 mV | -0.5 mV | +0.30 mV |
| 3 | 0.98 mV | 1.5 mV | -0.52 mV | 1.76 mV | 1.5 mV | +0.26 mV |
| 4 | 0.20 mV | 0.5 mV | -0.30 mV | 0.98 mV | 0.5 mV | +0.48 mV |
| 5 | 1.76 mV | 1.5 mV | +0.26 mV | 1.76 mV | 1.5 mV | +0.26 mV |
| 6 | 6.05 mV | 5.5 mV | +0.55 mV | 6.84 mV | 6.5 mV | +0.34 mV |
| 7 | 4.10 mV | 4.5 mV | -0.40 mV | 4.88 mV | 4.5 mV | +0.38 mV |
| 8 | 2.54 mV | 2.5 mV | +0.04 mV | 3.32 mV | 2.5 mV | +0.82 mV |

All 16 agree within 1 mV, the largest difference is 0.82 mV. The staircase reads on a 1 mV grid and the search within 0.2 mV, so up to about 0.7 mV is the two resolutions.

The two periods, 6 samples, 1.62 V, -40 C. The 4 ns staircase is the deck of 2aa6318, run as committed (0.1 ns steps) and with 50 ps steps:

| point | sample | 4 ns, 0.1 ns steps | 4 ns, 50 ps steps | 12 ns | search |
| --- | --- | --- | --- | --- | --- |
| sf | 1 | 6.5 mV | 6.5 mV | 2.5 mV | 2.15 mV |
| sf | 2 | 1.5 mV | 2.5 mV | -0.5 mV | -0.59 mV |
| sf | 3 | 3.5 mV | 3.5 mV | 1.5 mV | 0.98 mV |
| sf | 4 | 2.5 mV | 3.5 mV | 0.5 mV | 0.20 mV |
| sf | 5 | 4.5 mV | 4.5 mV | 1.5 mV | 1.76 mV |
| sf | 6 | 9.5 mV | 9.5 mV | 5.5 mV | 6.05 mV |
| ss | 1 | 5.5 mV | 5.5 mV | 2.5 mV | 2.15 mV |
| ss | 2 | 1.5 mV | 1.5 mV | -0.5 mV | -0.59 mV |
| ss | 3 | 2.5 mV | 3.5 mV | 1.5 mV | 0.98 mV |
| ss | 4 | 2.5 mV | 2.5 mV | 0.5 mV | 0.59 mV |
| ss | 5 | 3.5 mV | 3.5 mV | 2.5 mV | 1.76 mV |
| ss | 6 | 8.5 mV | 8.5 mV | 6.5 mV | 6.05 mV |
| ff | 1 to 6 | 2.5, -0.5, 1.5, 0.5, 1.5, 6.5 mV | the same | the same | 2.93, -0.20, 1.76, 0.98, 1.76, 6.84 mV |

At sf and ss the 4 ns staircase read 1.5 to 4.4 mV above the search, and the 12 ns staircase within 0.8 mV of it. At ff the period makes no difference. The ss point was run as the crossing ss_low_rc and the ff point as ff_high_rc. Neither block holds a resistor or capacitor device of the kit, so the R and C corner changes nothing: the history bench gave the same figures to four digits at ss and at ss_low_rc, 1.62 V, -40 C.

## History

`benches/history.sp`, on no row, measures how far the flip moves when a decision follows a full opposite one. It first finds the clean flip as the search does, to a bracket of 24 uV. Then for each SAE-low time it searches the flip again (9 halvings of the clean flip -+20 mV, a bracket of 78 uV) after a full 0 (-200 mV) and after a full 1 (+200 mV), and last decides at the clean flip + 2 mV after a 0 and at the clean flip - 2 mV after a 1. Each such decision is one transient. The first pulse is high for 3.5 ns, the inputs move to the test level as soon as SAE is down, and after the SAE-low time a second pulse, high for 11.5 ns so that a decision microvolts from the flip settles, decides the test level. The SAE-low time runs from half supply on the fall to half supply on the rise. `benches/history_shift.py` checks every decision as `offset_search.py` does, checks that each first pulse read its full input, and prints the shift after each history, the part that follows the history (half the difference of the two shifts, memory) and the number of the two checks that read wrong.

Nominal extracted sense_amp, no mismatch (`signoff sim signoff/bensup.toml history --corner tt --at vdd=1.62,1.98 --at temp=-40,125`, the same for ss and ff, each also at its own point):

| corner | vdd | temp | clean flip | shift after 0 / after 1, 1.6 ns low | memory, 1.6 ns | wrong checks, 1.6 ns | shift after 0 / after 1, 5 ns low | memory, 5 ns | wrong checks, 5 ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.8 V | 27 C | 1.92 mV | -0.12 / -0.43 mV | 0.16 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| tt | 1.62 V | -40 C | 1.72 mV | +0.43 / -1.05 mV | 0.74 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| tt | 1.98 V | -40 C | 2.67 mV | -0.27 / -0.35 mV | 0.04 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| tt | 1.62 V | 125 C | 1.33 mV | +0.12 / -0.74 mV | 0.43 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| tt | 1.98 V | 125 C | 1.92 mV | -0.20 / -0.35 mV | 0.08 mV | 0 | -0.20 / -0.20 mV | 0 | 0 |
| ss | 1.62 V | 125 C | 1.26 mV | +1.21 / -1.76 mV | 1.48 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| ss | 1.62 V | -40 C | 1.65 mV | +2.77 / -3.40 mV | 3.09 mV | 2 | -0.35 / -0.35 mV | 0 | 0 |
| ss | 1.98 V | -40 C | 2.45 mV | -0.12 / -0.43 mV | 0.16 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| ss | 1.98 V | 125 C | 1.82 mV | -0.04 / -0.59 mV | 0.27 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| ff | 1.98 V | -40 C | 2.80 mV | -0.12 / -0.12 mV | 0 | 0 | -0.12 / -0.12 mV | 0 | 0 |
| ff | 1.62 V | -40 C | 1.79 mV | -0.04 / -0.51 mV | 0.23 mV | 0 | -0.27 / -0.27 mV | 0 | 0 |
| ff | 1.62 V | 125 C | 1.36 mV | -0.04 / -0.35 mV | 0.16 mV | 0 | -0.20 / -0.20 mV | 0 | 0 |
| ff | 1.98 V | 125 C | 2.06 mV | -0.20 / -0.27 mV | 0.04 mV | 0 | -0.20 / -0.20 mV | 0 | 0 |
| sf (crossing) | 1.62 V | -40 C | 1.75 mV | +3.24 / -3.71 mV | 3.48 mV | 2 | -0.20 / -0.20 mV | 0 | 0 |

With 1.6 ns of SAE low the flip follows the last decision by up to 3.1 mV at a locked point (ss, 1.62 V, -40 C) and 3.5 mV at sf, and a 2 mV input after an opposite decision reads wrong at both. With 5 ns every shift is 0.35 mV or less, the same after a 0 as after a 1, and no check reads wrong. The part that does not follow the history, -0.1 to -0.35 mV, is the difference between a decision from the operating point and one after a pulse, whatever its sign. The read cycle of the tile takes at least 5 ns of SAE low from this table.

## Results

Run: the clean-clone `.ci/run` of cf39a09 (`signoff run signoff/bensup.toml`), extracted sense_amp (rc), 20 samples a point, the search. Mean and sigma come from the two values that signoff writes for the 3sigma row. The staircase columns are the same rows in the clean-clone run of 6b61f48, with the 4 ns staircase.

| corner | vdd | temp | sigma | mean | mean - 3 sigma | mean + 3 sigma | staircase sigma | staircase mean |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.62 V | -40 C | 4.82 mV | 1.23 mV | -13.22 mV | 15.68 mV | 4.85 mV | 1.25 mV |
| tt | 1.98 V | -40 C | 4.87 mV | 2.64 mV | -11.97 mV | 17.24 mV | 4.83 mV | 2.35 mV |
| tt | 1.62 V | 125 C | 4.80 mV | 1.21 mV | -13.18 mV | 15.61 mV | 4.84 mV | 1.60 mV |
| tt | 1.98 V | 125 C | 4.92 mV | 1.80 mV | -12.96 mV | 16.56 mV | 4.98 mV | 1.65 mV |
| ss | 1.62 V | -40 C | 4.76 mV | 1.29 mV | -12.99 mV | 15.56 mV | 5.00 mV | 3.25 mV |
| ss | 1.98 V | -40 C | 4.92 mV | 2.44 mV | -12.31 mV | 17.19 mV | 4.83 mV | 2.35 mV |
| ss | 1.62 V | 125 C | 4.80 mV | 1.21 mV | -13.19 mV | 15.61 mV | 4.96 mV | 2.95 mV |
| ss | 1.98 V | 125 C | 4.93 mV | 1.72 mV | -13.08 mV | 16.52 mV | 4.99 mV | 1.80 mV |
| ff | 1.62 V | -40 C | 4.80 mV | 1.62 mV | -12.77 mV | 16.02 mV | 4.81 mV | 1.25 mV |
| ff | 1.98 V | -40 C | 4.86 mV | 2.91 mV | -11.67 mV | 17.49 mV | 4.89 mV | 2.50 mV |
| ff | 1.62 V | 125 C | 4.80 mV | 1.21 mV | -13.18 mV | 15.61 mV | 4.81 mV | 1.25 mV |
| ff | 1.98 V | 125 C | 4.87 mV | 1.89 mV | -12.71 mV | 16.50 mV | 4.95 mV | 1.70 mV |

| row | figure | limit |
| --- | --- | --- |
| sa_offset_sigma | 4.93 mV worst (ss, 1.98 V, 125 C); the staircase gave 5.00 mV | at most 20 mV, met |
| sa_offset_3sigma | -13.22 to 17.49 mV | -60 to 60 mV, met |
| sa_offset_sigma_typical | 4.88 mV (tt, 1.8 V, 27 C) | at most 20 mV, met |
| sa_offset_sigma_sense | 4.70 mV (ss, 1.4 V, 125 C) | stretch, measured |

The samples use the same seeds at every point, so the twelve sigmas are not independent draws and lie close together. `signoff sim ... offset --schematic` over the same points gave sigmas of 4.49 to 4.87 mV.

The mean is the layout's own offset. The nominal extracted amplifier, without mismatch, flips at +1.76 mV at tt, 1.8 V, 27 C, +1.37 mV at ss, 1.62 V, 125 C and +2.93 mV at ff, 1.98 V, -40 C, where the schematic flips within half a bracket of zero (`signoff sim ... offset --samples 0`, with and without `--schematic`). The history bench's clean flips agree (1.26 to 2.80 mV at the same points). The 20 samples then add their own mean of mismatch, about sigma over the square root of 20, or 1.1 mV. Of the staircase's 1.25 to 3.25 mV, the memory of DR21 made up 1.7 to 2.0 mV at ss, 1.62 V, where the means moved from 3.25 to 1.29 mV (-40 C) and from 2.95 to 1.21 mV (125 C), and the 1 mV grid moved the rest by up to 0.5 mV. The offset is larger at 1.98 V than at 1.62 V at every corner. We have not traced it to one wire.

## Acceptance fault

`tests/faults/sa_asymmetric.patch` draws the NMOS A fingers 1 um wide against 2 um for B, in the schematic and the generator, so lvs still matches and the offset rows see the asymmetry.

With the fault, sa_offset_3sigma fails at all twelve points (the clean-clone run of cf39a09, 20 samples a point, every run measured; staircase columns from the run of 6b61f48):

| corner | vdd | temp | mean | sigma | mean - 3 sigma | staircase mean | staircase mean - 3 sigma |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.62 V | -40 C | -63.9 mV | 7.1 mV | -85.1 mV | -66.0 mV | -88.4 mV |
| tt | 1.98 V | -40 C | -84.2 mV | 7.1 mV | -105.4 mV | -84.3 mV | -104.5 mV |
| tt | 1.62 V | 125 C | -85.6 mV | 6.9 mV | -106.3 mV | -92.5 mV | -113.7 mV |
| tt | 1.98 V | 125 C | -112.3 mV | 6.8 mV | -132.8 mV | -117.3 mV | -139.3 mV |
| ss | 1.62 V | -40 C | -73.2 mV | 6.9 mV | -93.9 mV | -71.8 mV | -92.0 mV |
| ss | 1.98 V | -40 C | -94.5 mV | 7.1 mV | -115.9 mV | -94.5 mV | -115.4 mV |
| ss | 1.62 V | 125 C | -92.2 mV | 6.8 mV | -112.7 mV | -99.8 mV | -118.9 mV |
| ss | 1.98 V | 125 C | -125.2 mV | 7.0 mV | -146.3 mV | -128.3 mV | -151.7 mV |
| ff | 1.62 V | -40 C | -52.5 mV | 7.1 mV | -73.8 mV | -57.4 mV | -77.0 mV |
| ff | 1.98 V | -40 C | -75.8 mV | 7.1 mV | -97.1 mV | -76.0 mV | -98.4 mV |
| ff | 1.62 V | 125 C | -76.6 mV | 6.9 mV | -97.2 mV | -84.0 mV | -105.3 mV |
| ff | 1.98 V | 125 C | -102.2 mV | 6.8 mV | -122.5 mV | -107.3 mV | -129.3 mV |

Mean and sigma were computed from the 20 offset_mv values of each point in the fault's run folders, and mean - 3 sigma agrees with what signoff printed for its worst point (-146.27 mV). The search's means lie up to 7.6 mV closer to zero than the staircase's, most at 1.62 V, 125 C. The staircase's 5 mV steps beyond 50 mV account for at most 2.5 mV of that, and we have not traced the rest (the history bench has not been run with the fault). The samples lie between -31 and -139 mV, inside the search's -+200 mV. On the schematic alone the fault gave a mean of only -22 mV at tt, 1.62 V, -40 C (staircase), against -66 mV extracted. We have not traced the difference. The schematic keeps the diffusion areas of the 2 um fingers.

## Decision time

From SAE through half the supply to DOUT through half the supply, for a 20 mV input with the low side 20 mV under VDD (`benches/decision.sp`, on no row):

| netlist | corner | vdd | temp | DOUT rising | DOUT falling |
| --- | --- | --- | --- | --- | --- |
| extracted | ss | 1.4 V | 125 C | 1.11 ns | 1.21 ns |
| schematic | ss | 1.4 V | 125 C | 0.60 ns | 0.66 ns |
| schematic | ss | 1.4 V | -40 C | 1.12 ns | 1.14 ns |

Runs: `signoff sim signoff/bensup.toml decision --corner ss --at vdd=1.4 --at temp=125` and the same with `--schematic` over tt, ss and ff at 1.4, 1.62 and 1.98 V and -40, 27 and 125 C. On the schematic the slowest of those 27 points is ss, 1.4 V, -40 C. The wiring of the extracted cell nearly doubles the time.

## Seen and not fixed

- When SAE rises both latch nodes fall by about 0.9 V before one recovers. Within about 1 mV of the flip both inverters trip, SETN and RSTN are low together, and DOUT can pulse during the SAE high phase before it settles. At 20 mV input only one side trips. At sf or ss, 1.62 V, -40 C, an input within about 0.2 mV of the flip holds X and Y near 0.6 V for 4 ns, and if SAE falls while SETN and RSTN are both low, the output latch settles by its own mismatch. Such a DOUT can read decided and wrong. The search's checks at -+1 mV catch a wrong read only where one lands, and the long second pulse only settles a read that is undecided. The read path must give the amplifier far more than 1 mV (the bitline row asks for 120 mV).
- With a variant whose A fingers were 0.35 um long (not the patch above), decisions near a +90 mV flip went 1 1 1 0 0 0 1 1 1 at 1 mV steps on the schematic. The post script refuses such a run. We have not seen mixed decisions in any run of the design as drawn.
- Four sense_amp cells side by side have not been checked for abutment.

## Run time

A search run takes a median of 2.3 s of CPU on the extracted cell with KLU, against 9.1 s for the 4 ns staircase, timed alone back to back (runs/ci_budget.md). The clean-clone `.ci/run` of cf39a09 took 10.4 min on this 8-core machine: 148 s for the spec stage (280 offset runs and the 120 read SNM runs) and 384 s for the faults, of which sa_asymmetric rebuilds the layout and runs 240 offset samples. The 12 ns staircase with 50 ps steps takes about 40 s a run and runs only by hand.

Not run: the decision time on the extracted cell at any point but ss, 1.4 V, 125 C, and the history bench with mismatch (every figure above is the nominal amplifier).
