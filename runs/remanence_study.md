# Remanence of a written pattern across a supply off time

The second review of the plan claims that after production test writes a pattern, turns VDD off for 1 ms at -40 C and ramps it again for enrollment, the written pattern returns instead of the natural start-up pattern. Its reasoning is that a high storage node discharges quickly only to about 0.3 to 0.5 V and then leaks femtoamps when cold. We simulated the sequence with mismatch, swept the off time and the temperature, and added a residual supply sweep and a slower fall.

## What was run

The deck is the remanence study deck in benches/study (remanence.sp), at tt_mm with `.option seed=1` and gmin 1e-15 S. The default gmin of 1e-12 S across every junction discharges a cold node faster than its own leakage does. In a scratch run of an earlier version of the deck (schematic cells, seed 11), it cut the residual after 1 ms at -40 C to about a quarter.

- Population s is 64 bitcells without diffusion geometry, as the schematic bitcell was when we ran this study. Population j is 64 cells with the same devices and the diffusion areas and perimeters of the extracted probe. The schematic bitcell has since taken that geometry, so population j is the schematic cell as it stands, and the deck keeps both cells inline so that its figures repeat. Without diffusion geometry the models give each drain a junction leakage of a few fA that hardly falls with temperature. In an operating point of one pull-down device (W 0.64, L 0.15, tt, Vgs 0, Vds 10 mV) at -40 C, the drain current without geometry was 3.2 fA and with geometry 0.004 fA. We therefore take population j as the better estimate of a real cell when cold.
- Sequence in one transient: VDD ramps from 0 to 1.8 V in 1 us and gives the natural pattern. Every cell is then written to 0 (in a second transient to 1) with the wordline high and the bitlines driven. VDD falls to the off level in 1 us, stays there for T_off, and ramps to 1.8 V in 1 us again. Outside the write the bitlines follow VDD and the wordline is low.
- The residual is read at the end of T_off. The high node is the one that held the 1, the low node the one that held the 0. A bit is 1 when Q is above 0.9 V, 1 us after each ramp.
- "Restarts with written value" counts, over both writes, the cells whose natural value differs from the written one and which come back with the written value. FHD is the fraction of the 64 cells that differ from the natural pattern, averaged over both writes.
- Time steps are held to 1 ns in both ramps and 10 ns in the write and the fall by breakpoints, so the off time can take long steps. On population j at T_off = 1 us, -40 C and 27 C, the residuals agreed within 0.1 % with a scratch copy of the deck whose steps were all under 5 ns.

Commands, from the top of the tree:

```
sh benches/study/run_study.sh remanence -D study_temp=-40
sh benches/study/run_study.sh remanence -D study_temp=27
sh benches/study/run_study.sh remanence -D study_temp=125
sh benches/study/run_study.sh remanence -D study_temp=T -D study_voff=1       (T = -40, 27, 125)
sh benches/study/run_study.sh remanence -D study_temp=T -D study_tf=100u      (T = -40, 27)
```

The count of natural ones was the same in every transient at a given temperature, in all eight runs.

## VDD held at 0 V

Residual at the end of T_off, in mV, mean of the high node (largest in brackets) and mean of the low node. First three commands above.

| temperature | T_off | high node, j | low node, j | high node, s | low node, s |
| --- | --- | --- | --- | --- | --- |
| -40 C | 1 us | 181 (251) | -147 | 159 (207) | -152 |
| -40 C | 10 us | 95 (174) | -155 | 92 (139) | -130 |
| -40 C | 100 us | 31 (108) | -157 | 56 (85) | -78 |
| -40 C | 1 ms | 5.9 (54) | -140 | 24 (36) | -24 |
| -40 C | 10 ms | 1.2 (14) | -98 | 0.1 (0.1) | -0.1 |
| -40 C | 100 ms | 1.5 (5.6) | -21 | 0.0 | 0.0 |
| -40 C | 1 s | 0.0 | 0.0 | 0.0 | 0.0 |
| 27 C | 1 us | 16 (62) | -163 | 8.8 (50) | -170 |
| 27 C | 10 us | 0.9 (6.2) | -133 | 1.4 (6.1) | -122 |
| 27 C | 100 us | 1.7 (5.7) | -33 | 1.8 (6.4) | -15 |
| 27 C | 1 ms and longer | 0.0 | 0.0 | 0.0 | 0.0 |
| 125 C | 1 us | 0.1 (0.7) | -0.2 | 0.0 (0.4) | 0.0 |
| 125 C | 10 us and longer | 0.0 | 0.0 | 0.0 | 0.0 |

Cells that restart with the written value, in percent of the cells whose natural value differs from it, and FHD against the natural pattern in percent.

| temperature | T_off | written, j | FHD, j | written, s | FHD, s |
| --- | --- | --- | --- | --- | --- |
| -40 C | 1 us to 100 us | 100 | 50 | 100 | 50 |
| -40 C | 1 ms | 100 | 50 | 91 | 45 |
| -40 C | 10 ms | 100 | 50 | 0 | 0 |
| -40 C | 100 ms | 36 | 18 | 0 | 0 |
| -40 C | 1 s | 0 | 0 | 0 | 0 |
| 27 C | 1 us, 10 us | 100 | 50 | 100 | 50 |
| 27 C | 100 us | 48 | 24 | 33 | 16 |
| 27 C | 1 ms to 100 ms | 0 | 0 | 0 | 0 |
| 27 C | 1 s | 0 | 0 | 2 | 0.8 |
| 125 C | 1 us | 0 | 0 | 3 | 1.6 |
| 125 C | 10 us and longer | 0 | 0 | 0 | 0 |

- The high node does not stay at 0.3 to 0.5 V. Its mean is below 0.2 V within 1 us of the end of the fall at every temperature, the largest 0.25 V, and at -40 C it falls through tens of millivolts over the next milliseconds.
- The low node is pulled below ground during the fall, to -0.13 to -0.17 V. This is the falling high node coupling through the gate-drain capacitances once the pull-down has turned off. When cold it recovers slowly, and at -40 C it still sits at -0.1 V after 10 ms. So the memory lies in the pair, and the differential is larger than the high node alone.
- The single cell that flips at 27 C after 1 s on population s has a residual under 0.6 mV, which is the size of the integration error over steps of 10 ms. We read it as numerical.

## Slower fall

With the fall stretched from 1 us to 100 us the residuals and restarts hardly change. Last two commands above.

| temperature | T_off | written, j | FHD, j | written, s | FHD, s |
| --- | --- | --- | --- | --- | --- |
| -40 C | 1 us to 1 ms | 100 | 50 | 100 to 91 | 50 to 45 |
| -40 C | 10 ms | 100 | 50 | 0 | 0 |
| -40 C | 100 ms | 36 | 18 | 0 | 0 |
| -40 C | 1 s | 0 | 0 | 0 | 0 |
| 27 C | 1 us, 10 us | 100 | 50 | 98, 92 | 49, 46 |
| 27 C | 100 us | 25 | 12.5 | 27 | 13 |
| 27 C | 1 ms and longer | 0 | 0 | 0 | 0 |

The low node still reaches -0.08 to -0.15 V with the slow fall.

## Residual supply

VDD falls to a level above 0 V and stays there for 1 s, the off time that clears the pattern at 0 V. Node voltages are in mV. Fourth command above.

| temperature | off level | high / low node, j | written, j | FHD, j | written, s | FHD, s |
| --- | --- | --- | --- | --- | --- | --- |
| -40 C | 0.05 V | 46 / 46 | 5 | 4.7 | 2 | 1.6 |
| -40 C | 0.1 V | 79 / 75 | 14 | 10.9 | 8 | 7.0 |
| -40 C | 0.2 V | 191 / 17 | 91 | 45 | 95 | 48 |
| -40 C | 0.3 V | 300 / 0.3 | 100 | 50 | 100 | 50 |
| 27 C | 0.05 V | 49 / 49 | 2 | 1.6 | 6 | 6.2 |
| 27 C | 0.1 V | 96 / 96 | 6 | 6.2 | 19 | 18.0 |
| 27 C | 0.2 V | 154 / 93 | 42 | 24 | 48 | 35 |
| 27 C | 0.3 V | 300 / 5.0 | 100 | 50 | 98 | 49 |
| 125 C | 0.05 V | 49 / 49 | 0 | 0 | 6 | 6.2 |
| 125 C | 0.1 V | 98 / 98 | 5 | 4.7 | 11 | 10.9 |
| 125 C | 0.2 V | 184 / 184 | 17 | 17 | 22 | 22 |
| 125 C | 0.3 V | 269 / 77 | 75 | 38 | 69 | 38 |

The cells hold their data down to between 0.1 and 0.2 V at -40 C, between 0.2 and 0.3 V at 27 C and about 0.3 V at 125 C. Below that both nodes sit near the off level, yet a ramp that starts from 0.05 or 0.1 V still gives a pattern up to 6.2 % (0.05 V) and 18 % (0.1 V) away from the natural one. With the two nodes within a few millivolts of each other, much of this may come from the ramp starting at a raised level rather than from memory of the write. We did not separate the two, and for enrollment both count the same.

## What a datasheet would have to say

| temperature | shortest off time at 0 V that clears the pattern | longest that does not |
| --- | --- | --- |
| -40 C | 1 s | 100 ms (18 % FHD) |
| 27 C | 1 ms | 100 us (24 % FHD) |
| 125 C | 10 us | 1 us (1.6 % FHD on s, none on j) |

- The off time must be at least 1 s if the part can be cold, or a table by temperature as above. These are the decade points we ran, with no margin between them. The slowest of 64 cells sets them, at tt only. A slow corner leaks less when cold and would need longer, and a die of 256 cells has a longer tail. We did not run either.
- The supply must be actively held near 0 V during that time. At 50 mV, the lowest level we ran, the restart was already up to 6.2 % from the natural pattern, so the datasheet cannot allow 50 mV while the 12 % budget also has to hold noise. We have no point between 0 and 50 mV.
- A floating VDD was not simulated. A rail left floating after 1.8 V holds the data for as long as it stays above the retention levels above, which the rail's own leakage and capacitance decide.

## Verdict

The claim holds. After 1 ms off at -40 C every cell whose natural value differs from the written one restarts with the written value on population j, and 91 % on population s. At -40 C the written pattern survives 10 ms fully and 100 ms in part, and only 1 s of VDD held at 0 V clears it in this simulation. The mechanism differs from the review's. The high node falls to about 0.2 V within a microsecond and then to millivolts, but the low node is pushed to about -0.15 V by the fall and recovers slowly when cold, so the pair keeps a differential far larger than the cell's mismatch. Device noise is absent here. Up to 10 ms at -40 C the residual differential on population j is at least 41 mV, far above the 1.4 to 1.8 mV of thermal noise in the study of initial kT/C noise, so noise would not change those rows.
