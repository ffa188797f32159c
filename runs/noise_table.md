# Noise current of a storage node at the metastable point

This is the first part of the device-noise sizing: the density table that the noise subcircuit will scale its unit trnoise sources by. The subcircuit, its generated instances, the kT/C pulses, the noise bench and its row noise_match are not built yet (signoff/pending).

`benches/noise_density.sp` holds the supply of the extracted bitcell_probe at a fixed value, with every wordline low and every bitline at the supply. It first finds the metastable point vm, where QB equals Q while Q is swept by a source. It then holds Q and QB at vm with two sources, so neither inverter can regenerate, and reads the noise current that inverter 2 and the other devices on QB put into the QB source, through a current-controlled source of 1 ohm, with `.noise` from 1 MHz to 10 GHz. By the point symmetry of the cell, Q carries the same.

`sh benches/noise_table.sh` runs it at tt, ss and ff, -40, 27 and 125 C, and supplies from 0.3 to 1.8 V in steps of 0.1 V (144 runs, `signoff sim signoff/bensup.toml noise_density`). `benches/noise_table.py` writes every point into `benches/noise_table.csv`, a generated file: vm, the supply current at vm, and the density at 10 MHz, 100 MHz and 1 GHz. It fails on a missing, doubled or off-grid point and on a missing or non-positive figure (`tests/benches/test_noise_table.py`).

## Density at 100 MHz, A/sqrt(Hz)

| supply | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 27 C | ss, 125 C | ff, -40 C | ff, 27 C | ff, 125 C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.3 V | 2.58e-15 | 3.33e-15 | 3.29e-14 | 2.62e-15 | 3.03e-15 | 1.91e-14 | 2.54e-15 | 7.17e-15 | 5.55e-14 |
| 0.5 V | 2.57e-15 | 1.08e-14 | 7.17e-14 | 2.57e-15 | 5.1e-15 | 4.46e-14 | 2.89e-15 | 2.01e-14 | 1.13e-13 |
| 0.8 V | 8.59e-15 | 4.63e-14 | 2.17e-13 | 4.15e-15 | 2.63e-14 | 1.4e-13 | 1.66e-14 | 8.11e-14 | 3.42e-13 |
| 1.0 V | 2.57e-14 | 1.14e-13 | 4.49e-13 | 1.31e-14 | 6.68e-14 | 2.9e-13 | 5.16e-14 | 2.02e-13 | 6.95e-13 |
| 1.2 V | 7.88e-14 | 2.82e-13 | 8.83e-13 | 4.09e-14 | 1.64e-13 | 5.97e-13 | 1.59e-13 | 5.06e-13 | 1.29e-12 |
| 1.5 V | 4.05e-13 | 1e-12 | 1.96e-12 | 2.13e-13 | 6.29e-13 | 1.48e-12 | 8.14e-13 | 1.61e-12 | 2.59e-12 |
| 1.8 V | 1.66e-12 | 2.45e-12 | 3.16e-12 | 1e-12 | 1.78e-12 | 2.6e-12 | 2.74e-12 | 3.38e-12 | 3.88e-12 |

At tt, 27 C the density is 1.08e-14 A/sqrt(Hz) at 0.5 V, 4.63e-14 at 0.8 V and 1.00e-12 at 1.5 V. From 0.5 V to 1.8 V it rises 230 times in amplitude, 5e4 times in power, as design review DR3 expected.

Where the cell barely conducts (below about 0.5 V cold), the density rises by ten a decade from 10 MHz to 1 GHz (ss, -40 C, 0.5 V: 3.4e-16, 2.6e-15 and 2.6e-14 A/sqrt(Hz)): there the node current is a capacitive current, not device noise, and the white part lies under it. Where the cell conducts, the density is flat within a factor of 1.5 from 10 MHz to 1 GHz. The noise subcircuit must take its table at a frequency inside the band that its trnoise step covers; that choice is not made yet.

## Hand check

In weak inversion each device carries shot noise 2qI. At vm both inverters carry the same crossover current I, half the supply current, so the node sees 4qI = 2q I(VDD). At tt, 27 C, 0.5 V the supply current is 0.260 nA, which gives sqrt(2 x 1.602e-19 C x 2.60e-10 A) = 9.1e-15 A/sqrt(Hz), against 1.02e-14 at 10 MHz from `.noise` (12 % more). At ss, -40 C, 0.5 V it gives 4.4e-16 against 3.4e-16 at 10 MHz (24 % less), where the supply current of 0.6 pA holds junction leakage that adds no noise at QB. In strong inversion (1.5 V) the shot formula does not apply and was not used.

Not run: the table at other frequencies than the three above, and any fit of it; the ff and ss columns use the same grid and no other check.
