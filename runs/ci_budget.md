# CI budget: the offset search against the staircase

We ran `.ci/run` on a clean clone with an empty HOME twice on this 8-core machine, under `/usr/bin/time -v`:

- before: 6b61f48, the last commit with the 161-comparison staircase (4 ns period, 0.1 ns steps) as the offset bench
- after: cf39a09, the search of `benches/offset.sp`

Both were green. During the run before, our own `signoff sim` runs of the offset repair shared the machine (a load of 3 to 6 besides CI). During the run after, nothing else ran. The wall times before are therefore long by an unknown amount, which is why the CPU comparison below re-times runs alone.

## Whole run

| | before | after |
| --- | --- | --- |
| wall time of `.ci/run` | 31.0 min | 10.4 min |
| `make test` | 1858 s | 624 s |
| spec stage | 446 s | 148 s |
| faults stage | 1358 s | 384 s |
| drc, lvs and pex | 9 s | 8 s |
| CPU, user and system | 103.0 core-minutes | 37.9 core-minutes |
| cores used on average (CPU over wall) | 3.3 | 3.6 |

## Per bench and fault

`tools/ci_budget.sh build/signoff/bensup` in each clone. A run's wall time is the time from signoff writing its deck to ngspice's last write of its log, run minutes are the sum over runs, and runs at once is run minutes over the span from the first start to the last end. The CPU column is the median of `tools/retime.sh` over samples 1 and 2 of every point (28 runs in the spec stage, 24 in the fault), each run again alone with its `.spiceinit`, one after the other. We timed the four sets back to back on the quiet machine after both CI runs: the search's two, then the staircase's two. A first timing of the staircase's sets, while our other runs loaded the machine, gave 11.51 and 9.98 s.

| stage | bench | runs | median wall s | median CPU s | run minutes | span minutes | runs at once |
| --- | --- | --- | --- | --- | --- | --- | --- |
| before: spec | offset (staircase) | 280 | 10.4 | 9.06 | 51.0 | 6.7 | 7.6 |
| before: spec | snm | 120 | 2.3 | | 4.8 | 0.7 | 6.7 |
| before: sa_asymmetric | offset (staircase) | 240 | 10.2 | 9.11 | 43.5 | 22.6 | 1.9 |
| before: pulldown_shrunk | snm | 120 | 1.8 | | 3.9 | 2.3 | 1.7 |
| after: spec | offset (search) | 280 | 2.5 | 2.26 | 12.3 | 1.8 | 7.0 |
| after: spec | snm | 120 | 2.4 | | 4.9 | 0.7 | 6.9 |
| after: sa_asymmetric | offset (search) | 240 | 2.6 | 2.44 | 11.3 | 6.4 | 1.8 |
| after: pulldown_shrunk | snm | 120 | 1.9 | | 4.0 | 2.3 | 1.7 |

As a check of the two measures, the run minutes after add up to 32.5 of the 37.9 core-minutes that `/usr/bin/time` counted, and the rest is layout builds, extraction and the unit tests. Before, they add up to 103.2 minutes against 103.0 core-minutes, because runs that wait for a core still count wall time.

The faults bitline_swap and tap_ring_removed rebuild and check layouts and run no simulation. Signoff runs the fault's samples about two at a time, so sa_asymmetric set the length of the faults stage before and after.

## The two targets

| target | before | after | ratio | limit |
| --- | --- | --- | --- | --- |
| median CPU of one offset run, spec subset, timed alone back to back | 9.06 s (staircase) | 2.26 s (search) | 24.9 % | at most 40 % |
| CPU of the offset runs of the spec stage and sa_asymmetric, runs times median CPU | 78.7 core-minutes | 20.3 core-minutes | 25.8 % | at most 40 % |
| the same from the run minutes of the two clean-clone runs | 94.5 minutes | 23.6 minutes | 25.0 % | at most 40 % |

The search makes 18 decisions of 4.6 ns where the staircase simulated 644 ns. A decision that is undecided at the read is run again with an 11.5 ns pulse. In the clean-clone run after, 9 of the 280 spec runs needed it once (7 of them at ss, 1.62 V, -40 C, 2 at ss, 1.4 V, 125 C) and 3 of the 240 fault runs.
