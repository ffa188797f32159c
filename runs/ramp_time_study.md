# Ramp time and temperature against enrollment

The second review of the plan claims that a die enrolled at 27 C with a 1 us ramp and restarted at 125 C with a 100 us ramp shows an FHD of about 25 %, against the 12 % limit, because leakage joins mismatch in deciding the bit at slow ramps. We simulated the deterministic part of this: the same mismatched cells ramped at enrollment and at each restart condition, without device noise.

Device noise is absent from every figure here, because the noise sources are not built yet. Noise only adds flips, so each FHD below is a lower bound on the FHD that a die would show.

## What was run

The deck is the ramp-time study deck in benches/study (ramp_time.sp). It holds two dies of 16 x 16 cells at tt_mm with `.option seed=1`.

- Die s uses the bitcell without diffusion geometry, as the schematic bitcell was when we ran this study. The schematic bitcell has since taken the geometry of die j, and the deck keeps both cells inline so that its figures repeat.
- Die j uses the same devices with the diffusion areas and perimeters of the extracted probe. Without them the models give each drain a junction leakage of a few fA that hardly falls with temperature, so the schematic cell leaks too much when cold.
- Bitlines follow VDD and wordlines stay low, as under PRE_N and WLE at power-up. VDD ramps linearly from 0 to its final value in the ramp time.
- Enrollment is a 1 us ramp to 1.8 V at 27 C. A bit is 1 when Q is above VDD/2 at 1.2 times the ramp time, and FHD is the fraction of the 256 bits of a die that differ from its enrollment.
- Every restart follows in the same ngspice run after `alterparam` and `reset`, with the temperature set by `option temp` after the reset. The final supplies 1.62 V and 1.98 V were run at -40 C and 125 C only.
- The time step is limited to a ten-thousandth of the ramp, and gmin is 1e-15 S. In scratch runs on 64 schematic cells with another seed, steps of 5 ns changed 3 of 64 bits at 27 C with a 1 us ramp against steps of 1 ns and 0.2 ns, which agreed. At -40 C with a 100 us ramp, a thousandth of the ramp changed 2 bits, while a ten-thousandth and a thirty-thousandth gave the same bits. Coarse steps hold a cell on its metastable point. The default gmin of 1e-12 S would be larger than the cold leakage.

The figures come from five runs, three ngspice processes at a time, from the top of the tree:

```
sh benches/study/run_study.sh ramp_time -D study_vf=1.8 -D study_temp=-40
sh benches/study/run_study.sh ramp_time -D study_vf=1.8 -D study_temp=27
sh benches/study/run_study.sh ramp_time -D study_vf=1.8 -D study_temp=125
sh benches/study/run_study.sh ramp_time -D study_vf=1.62
sh benches/study/run_study.sh ramp_time -D study_vf=1.98
```

Each run repeats the enrollment ramp first. All five gave the same fraction of ones at enrollment, 54.7 % on die s and 46.9 % on die j, as expected from the fixed seed. The restart at the enrollment condition gave an FHD of 0 on both dies, so mismatch is kept across `reset` and the simulation repeats exactly.

## Results

FHD against enrollment at 27 C, 1 us, 1.8 V, in percent of 256 bits, for final supplies of 1.62 / 1.8 / 1.98 V. The last column is the fraction of ones at 1.8 V.

| restart temperature | ramp | FHD die s | FHD die j | ones s / j at 1.8 V |
| --- | --- | --- | --- | --- |
| -40 C | 100 ns | 1.2 / 1.2 / 1.2 | 0.4 / 0.4 / 0.4 | 55.1 / 46.5 |
| -40 C | 1 us | 1.2 / 1.2 / 1.2 | 0.0 / 0.0 / 0.0 | 55.1 / 46.9 |
| -40 C | 10 us | 1.2 / 1.2 / 1.2 | 2.3 / 2.3 / 1.6 | 55.1 / 47.7 |
| -40 C | 100 us | 3.5 / 3.1 / 2.3 | 6.2 / 6.2 / 6.2 | 54.7 / 49.2 |
| 27 C | 100 ns | - / 1.6 / - | - / 0.0 / - | 53.9 / 46.9 |
| 27 C | 1 us | - / 0.0 / - | - / 0.0 / - | 54.7 / 46.9 |
| 27 C | 10 us | - / 1.6 / - | - / 4.7 / - | 55.5 / 49.2 |
| 27 C | 100 us | - / 1.6 / - | - / 5.5 / - | 55.5 / 50.0 |
| 125 C | 100 ns | 2.3 / 2.7 / 2.7 | 0.0 / 0.0 / 0.8 | 54.3 / 46.9 |
| 125 C | 1 us | 9.8 / 9.0 / 6.6 | 1.6 / 1.6 / 1.2 | 52.7 / 46.9 |
| 125 C | 10 us | 26.6 / 25.8 / 25.8 | 18.8 / 18.8 / 18.4 | 52.3 / 46.9 |
| 125 C | 100 us | 29.3 / 29.3 / 29.3 | 21.9 / 21.9 / 21.9 | 51.2 / 48.4 |

- At 125 C the pattern moves away from enrollment as the ramp slows. Most of the change has happened by 10 us, and from 10 us to 100 us the FHD grows by only 3.5 points on die s and 3.1 on die j.
- At -40 C and 27 C no ramp differs from enrollment by more than 6.2 % without noise.
- The final supply changes the FHD by at most 3.2 points. With the ramp time fixed, it also changes the slope by 10 %.
- The fraction of ones stays between 46 % and 56 %, so the slow hot ramp moves bits both ways rather than biasing the die.

## Verdict

The claim holds. Enrolling at 27 C with a 1 us ramp and restarting at 125 C with a 100 us ramp gives 29.3 % on die s and 21.9 % on die j before any device noise, so the 12 % limit is missed by the deterministic part alone, on both dies. A 10 us ramp at 125 C is just as bad. At 125 C with a 1 us ramp die s already shows 9 %, which leaves about 3 points for noise.

We did not separate the contributions of the pull-ups and the pull-downs, so we can't say which leakage decides the bit at slow hot ramps, only that the slow hot pattern is a different one. Two dies were run, at tt only. The figures rest on the leakage of the models, which the two cells, with and without diffusion geometry, already disagree on by several points.
