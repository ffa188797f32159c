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

`benches/offset.sp` holds one input at VDD and takes the other below it, as the PMOS read path delivers them, so V(IN) - V(INB) runs from -200 to +200 mV. The inputs ramp, and SAE pulses every 4 ns (2.5 ns high, 100 ps edges). The 161 comparisons of one transient lie 1 mV apart within 50 mV of zero and 5 mV apart beyond, and the inputs move at most 0.125 mV during one SAE edge. `benches/offset_flip.py` takes the differential where SAE rises through half the supply, reads DOUT 90 % of the way through the following low phase (just before the next SAE rises), and prints the middle of the last 0 and the first 1 as offset_mv, with the step below the first 1 as offset_step_mv. A DOUT between 20 % and 80 % of the supply, a staircase that never flips, one that starts at 1, more than four comparisons between the first 1 and the last 0, and a garbled log all fail the run.

Check against an imposed offset: the bench itself on the schematic at tt, 1.8 V, 27 C with a source in series with IN (`tests/benches/test_offset_imposed.py`, and the other three run once by hand the same way):

| imposed | offset_mv | error |
| --- | --- | --- |
| 0 | 0.5 | 0.5 mV |
| +12.3 mV | -12.5 | 0.2 mV |
| -23.7 mV | 23.5 | 0.2 mV |
| +45.2 mV | -45.5 | 0.3 mV |
| -61.6 mV | 62.5 | 0.9 mV, 5 mV steps |
| +123.4 mV | -122.5 | 0.9 mV, 5 mV steps |

The schematic is symmetric, so its own offset lies between 0 and 1 mV and reads 0.5 mV.

## Results

Run: `signoff run signoff/bensup.toml` on 2026-12-24 with the 161-comparison staircase, extracted sense_amp (rc), 20 samples a point. An earlier run with 201 comparisons 1 mV apart gave the same figures. Mean and sigma come from the two values that signoff writes for the 3sigma row.

| corner | vdd | temp | sigma | mean | mean - 3 sigma | mean + 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.62 V | -40 C | 4.85 mV | 1.25 mV | -13.31 mV | 15.81 mV |
| tt | 1.98 V | -40 C | 4.83 mV | 2.35 mV | -12.13 mV | 16.83 mV |
| tt | 1.62 V | 125 C | 4.84 mV | 1.60 mV | -12.93 mV | 16.13 mV |
| tt | 1.98 V | 125 C | 4.98 mV | 1.65 mV | -13.28 mV | 16.58 mV |
| ss | 1.62 V | -40 C | 5.00 mV | 3.25 mV | -11.76 mV | 18.26 mV |
| ss | 1.98 V | -40 C | 4.83 mV | 2.35 mV | -12.13 mV | 16.83 mV |
| ss | 1.62 V | 125 C | 4.96 mV | 2.95 mV | -11.92 mV | 17.82 mV |
| ss | 1.98 V | 125 C | 4.99 mV | 1.80 mV | -13.16 mV | 16.76 mV |
| ff | 1.62 V | -40 C | 4.81 mV | 1.25 mV | -13.18 mV | 15.68 mV |
| ff | 1.98 V | -40 C | 4.89 mV | 2.50 mV | -12.16 mV | 17.16 mV |
| ff | 1.62 V | 125 C | 4.81 mV | 1.25 mV | -13.18 mV | 15.68 mV |
| ff | 1.98 V | 125 C | 4.95 mV | 1.70 mV | -13.14 mV | 16.54 mV |

| row | figure | limit |
| --- | --- | --- |
| sa_offset_sigma | 5.00 mV worst (ss, 1.62 V, -40 C) | at most 20 mV, met |
| sa_offset_3sigma | -13.31 to 18.26 mV | -60 to 60 mV, met |
| sa_offset_sigma_typical | 4.89 mV (tt, 1.8 V, 27 C) | at most 20 mV, met |
| sa_offset_sigma_sense | 5.15 mV (ss, 1.4 V, 125 C) | stretch, measured |

The samples use the same seeds at every point, so the twelve sigmas are not independent draws and lie close together. The mean of 1.25 to 3.25 mV includes the 0.5 mV that the flip reads above a symmetric pair. The rest is the layout, which the schematic does not show, and we have not traced it to one wire.

## Acceptance fault

`tests/faults/sa_asymmetric.patch` draws the NMOS A fingers 0.5 um wide against 2 um for B, in the schematic and the generator, so lvs still matches and the offset rows see the asymmetry.

With the fault, sa_offset_3sigma fails at all twelve points (the same signoff run, 20 samples a point, every run measured):

| corner | vdd | temp | mean | sigma | mean - 3 sigma |
| --- | --- | --- | --- | --- | --- |
| tt | 1.62 V | -40 C | -66.0 mV | 7.5 mV | -88.4 mV |
| tt | 1.98 V | -40 C | -84.2 mV | 6.7 mV | -104.5 mV |
| tt | 1.62 V | 125 C | -92.5 mV | 7.1 mV | -113.7 mV |
| tt | 1.98 V | 125 C | -117.2 mV | 7.3 mV | -139.3 mV |
| ss | 1.62 V | -40 C | -71.8 mV | 6.7 mV | -92.0 mV |
| ss | 1.98 V | -40 C | -94.5 mV | 7.0 mV | -115.4 mV |
| ss | 1.62 V | 125 C | -99.8 mV | 6.4 mV | -118.9 mV |
| ss | 1.98 V | 125 C | -128.2 mV | 7.8 mV | -151.7 mV |
| ff | 1.62 V | -40 C | -57.4 mV | 6.5 mV | -77.0 mV |
| ff | 1.98 V | -40 C | -76.0 mV | 7.5 mV | -98.4 mV |
| ff | 1.62 V | 125 C | -84.0 mV | 7.1 mV | -105.3 mV |
| ff | 1.98 V | 125 C | -107.2 mV | 7.3 mV | -129.3 mV |

Mean and sigma were computed from the 20 offset_mv values of each point in the fault's run folders, and mean - 3 sigma agrees with what signoff printed for its worst point (-151.73 mV). Most of these offsets lie in the 5 mV steps of the staircase. With the A fingers at 0.5 um instead, an earlier run found no flip within 100 mV at most points at 1.98 V, which is why the staircase reaches 200 mV. On the schematic alone the 1 um fault gave a mean of only -22 mV at tt, 1.62 V, -40 C, against -66 mV extracted. We have not traced the difference. The schematic keeps the diffusion areas of the 2 um fingers.

## Decision time

From SAE through half the supply to DOUT through half the supply, for a 20 mV input with the low side 20 mV under VDD (`benches/decision.sp`, on no row):

| netlist | corner | vdd | temp | DOUT rising | DOUT falling |
| --- | --- | --- | --- | --- | --- |
| extracted | ss | 1.4 V | 125 C | 1.11 ns | 1.21 ns |
| schematic | ss | 1.4 V | 125 C | 0.60 ns | 0.66 ns |
| schematic | ss | 1.4 V | -40 C | 1.12 ns | 1.14 ns |

Runs: `signoff sim signoff/bensup.toml decision --corner ss --at vdd=1.4 --at temp=125` and the same with `--schematic` over tt, ss and ff at 1.4, 1.62 and 1.98 V and -40, 27 and 125 C. On the schematic the slowest of those 27 points is ss, 1.4 V, -40 C. The wiring of the extracted cell nearly doubles the time.

## Seen and not fixed

- When SAE rises both latch nodes fall by about 0.9 V before one recovers. Within about 1 mV of the flip both inverters trip, SETN and RSTN are low together, and DOUT can pulse during the SAE high phase before it settles. At 20 mV input only one side trips. DOUT is read after SAE falls, so the benches do not see the pulse.
- With a variant whose A fingers were 0.35 um long (not the patch above), decisions near a +90 mV flip went 1 1 1 0 0 0 1 1 1 at 1 mV steps on the schematic. The post script refuses such a run. We have not seen mixed decisions in any run of the design as drawn.
- Four sense_amp cells side by side have not been checked for abutment.

## Run time

A run of the offset bench takes about 13 s on the extracted cell with KLU. The whole signoff run took 29 min on this 8-core machine: 424 s for the spec check (280 offset runs and the 120 read SNM runs) and 1,271 s for the faults, of which sa_asymmetric rebuilds the layout and runs 240 offset samples.

Not run: the offset rows on the schematic after the layout, and the decision time on the extracted cell at any point but ss, 1.4 V, 125 C.
