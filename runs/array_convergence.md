# Step convergence of bensup_array's power-up

The array ramp study chose steps of at most 0.1 ns while the supply is inside the decision window and 5 ns elsewhere, on an ideal linear ramp of the array core alone. We checked that choice on the extracted bensup_array, which ramps its own VDDA through the supply switch, with mismatch and without noise. Each die was powered up at the chosen step and at 0.05 ns, and a marginal cell is one whose bit differs between the two.

## What was run

- `benches/study/array_convergence.sp` on the extracted bensup_array (C only, `signoff/array_study.toml`), the layout with the switch of the array power-up report and ramp capacitors of 6.2 and 3.1 um. VDD rises to its final value over 100 ns with PWR_EN low, PWR_EN rises at 300 ns, and the bits are taken 6 us after the start (Q above half of VDDA). A first pass at steps of at most 5 ns finds where VDDA first passes vlo and last passes vhi; the second pass, whose bits are printed, has a breakpoint every tin from 20 ns before that window to 20 ns after it. Trapezoidal integration, KLU, gmin 1e-15 S.
- Two dies, samples 1 and 2 of signoff's mismatch (`--samples 2`), the same dies at every setting. The windows are those of the array ramp study's window table for the temperature and supply, taken wide: 0.65 to 1.1 V at tt, 27 C, 1.8 V and 0.9 to 1.35 V at ff, -40 C, 1.98 V.
- Commands, each two runs at once:

```
signoff sim signoff/array_study.toml array_convergence --corner tt --samples 2 --at temp=27 --at vf=1.8 --at tin=1e-10 --at vlo=0.65 --at vhi=1.1 -j 2 --out OUT/tt27_s1e-10
signoff sim signoff/array_study.toml array_convergence --corner tt --samples 2 --at temp=27 --at vf=1.8 --at tin=5e-11 --at vlo=0.65 --at vhi=1.1 -j 2 --out OUT/tt27_s5e-11
signoff sim signoff/array_study.toml array_convergence --corner ff --samples 2 --at temp=-40 --at vf=1.98 --at tin=1e-10 --at vlo=0.9 --at vhi=1.35 -j 2 --out OUT/ffm40_s1e-10
signoff sim signoff/array_study.toml array_convergence --corner ff --samples 2 --at temp=-40 --at vf=1.98 --at tin=5e-11 --at vlo=0.9 --at vhi=1.35 -j 2 --out OUT/ffm40_s5e-11
python3 benches/study/array_bits.py marginal OUT/tt27_s1e-10 OUT/tt27_s5e-11
python3 benches/study/array_bits.py marginal OUT/ffm40_s1e-10 OUT/ffm40_s5e-11
```

## Results

| condition | die | step | VDDA in the window (us after the start) | ones | bits that differ from 0.1 ns | time points | analysis s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 1 | 0.1 ns | 0.803 to 0.886 | 52.0 % | - | 6191 | 257 |
| tt, 27 C, 1.8 V | 1 | 0.05 ns | | 52.0 % | 0 | 9798 | 320 |
| tt, 27 C, 1.8 V | 2 | 0.1 ns | 0.744 to 0.834 | 51.2 % | - | 6498 | 264 |
| tt, 27 C, 1.8 V | 2 | 0.05 ns | | 51.2 % | 0 | 10408 | 343 |
| ff, -40 C, 1.98 V | 1 | 0.1 ns | 0.550 to 0.609 | 52.0 % | - | 5118 | 198 |
| ff, -40 C, 1.98 V | 1 | 0.05 ns | | 52.0 % | 0 | 7693 | 241 |
| ff, -40 C, 1.98 V | 2 | 0.1 ns | 0.510 to 0.570 | 50.4 % | - | 5170 | 199 |
| ff, -40 C, 1.98 V | 2 | 0.05 ns | | 50.4 % | 0 | 7796 | 238 |

The window times include the 20 ns margins and count from the start of the run; PWR_EN rises at 0.3 us. The analysis time is of both passes, with up to eight runs sharing the machine's eight cores.

No cell is marginal: both dies give the same 256 bits at 0.1 ns and 0.05 ns at both conditions, and no cell is undecided. The array ramp study found 4 marginal cells over two dies at 1 us on the ideal ramp at the same step; the switch's ramp crosses the window in 50 to 90 ns, and the cells of these two dies settle with room to spare at 0.1 ns. We keep 0.1 ns inside the decision window and 5 ns outside for the start-up benches on bensup_array.

## Timing

The first line of runs/bench.csv is one power-up of the extracted bensup_array at the chosen step, tt, 27 C, 1.8 V, die 1, run alone by `benches/bench_timing.py` on the folder of that run: 5.8 s to load the models and the netlist and set up the devices, 134.6 s for the power-up (the second pass), and 2145 MB of peak resident memory. An earlier run of the same command gave 5.6 s, 141.3 s and 2145 MB, and signoff's own run of the deck, sharing the machine, took 160.5 s for the second pass, with ngspice reporting 2151 MB as its largest size.

The extracted netlist has 11824 equations; ngspice took 1.75 GB for the supply bench on an earlier layout without mismatch, so most of the memory is not the mismatch's. We did not trace what takes it. Eight runs at once need about 18 GB.

## Not run

- Gear integration, steps coarser than 0.1 ns, and conditions other than the two above.
- Device noise and the kT/C charge, and the array with R and C.
- More than two dies.
