# Coupling of the storage nodes

The first bitcell joined Q to the gate of inverter 2 on a strap that ran above the strap of QB, next to the pull-ups, so Q coupled 0.040 fF more to VDD than QB and QB 0.031 fF more to VSS than Q (design review DR22). The redrawn cell is point-symmetric: turning it by 180 degrees about its centre maps Q onto QB, BL onto BLB, and VDD, VSS and WL onto themselves. Every pair below is therefore equal by construction, and the extraction shows it.

## What was run

The figures come from `benches/coupling.py` on the R and C netlist of bitcell_probe that signoff extracts. The script sums every capacitor between a piece of one net (NET or NET__*) and a piece of the other, for the centre cell's Q and QB. It runs in signoff as the bench `coupling`, and the project's own row coupling_balance holds the largest difference of a pair to 0.005 fF.

```
make layouts
signoff extract signoff/bensup.toml bitcell_probe
python3 benches/coupling.py build/extracted/bitcell_probe.spice --table FILE
```

The first cell's netlist is kept in tests/cases (bitcell_probe_rc_0f872b7.spice), made the same way at commit 0f872b7.

## First cell (commit 0f872b7), 2.58 x 3.025 um

| fF | VDD | VSS | WL1 | own bitline | far bitline | Q to QB |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| Q | 0.1751 | 0.1640 | 0.0460 | 0.0518 | 0.0066 | 0.2605 |
| QB | 0.1353 | 0.1947 | 0.0519 | 0.0517 | 0.0066 |  |
| Q minus QB | +0.0398 | -0.0307 | -0.0058 | +0.0001 | +0.0000 |  |

## Point-symmetric cell, 4.71 x 1.27 um

| fF | VDD | VSS | WL1 | own bitline | far bitline | Q to QB |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| Q | 0.1551 | 0.1081 | 0.1053 | 0.0271 | 0.0037 | 0.0952 |
| QB | 0.1551 | 0.1081 | 0.1053 | 0.0271 | 0.0037 |  |
| Q minus QB | +0.0000 | +0.0000 | +0.0000 | +0.0000 | +0.0000 |  |

The total wire capacitance of each node fell from 0.79 fF to 0.615 fF. The wordline now runs on metal 1 over the middle of the cell, above both storage straps, so each node couples twice as much to WL as before. WL is held low during power-up, so this acts as a capacitor to a quiet rail.

## Hand check

A second sum with awk over the same netlists, written out here so that it can be repeated:

```
awk '/^C/{a=$2;b=$3;sub(/__.*/,"",a);sub(/__.*/,"",b);
  if((a=="Q"&&b=="VDD")||(a=="VDD"&&b=="Q")) qv+=$4;
  if((a=="QB"&&b=="VDD")||(a=="VDD"&&b=="QB")) bv+=$4;
  if((a=="Q"&&b=="VSS")||(a=="VSS"&&b=="Q")) qs+=$4;
  if((a=="QB"&&b=="VSS")||(a=="VSS"&&b=="QB")) bs+=$4}
  END{printf "%.6f %.6f %.6f %.6f\n", qv*1e15, bv*1e15, qs*1e15, bs*1e15}' NETLIST
```

| netlist | Q to VDD | QB to VDD | Q to VSS | QB to VSS |
| --- | ---: | ---: | ---: | ---: |
| first cell, awk | 0.175080 | - | - | 0.194680 |
| first cell, script | 0.175080 | 0.135270 | 0.163990 | 0.194680 |
| point-symmetric cell, awk | 0.155110 | 0.155110 | 0.108110 | 0.108110 |
| point-symmetric cell, script | 0.155110 | 0.155110 | 0.108110 | 0.108110 |

The first cell's figures from this 3x3 R and C extraction lie within 0.004 fF of those that the design review took from a 17x17 extraction with C only (0.174, 0.160, 0.046 and 0.052 fF for Q, 0.134, 0.191, 0.052 and 0.052 fF for QB).

## Coupling to the neighbours

The report judges the lines that move at power-up. The storage nodes of neighbouring cells move too, and they are not part of the row. The same awk pass over the pairs of Q or QB with another cell's storage node (the probe's schematic names them Q00 to QB22) gives:

| cell | Q to the cell below, same node | Q to the cell above, same node | Q to the cell beside, same node | largest to an opposite node |
| --- | ---: | ---: | ---: | ---: |
| first cell | 0.0280 | 0.0042 | 0.0422 | 0.0014 |
| point-symmetric cell | 0.0764 | 0.0279 | 0.0063 | 0.0027 |

QB has the same figures turned (QB to the cell above 0.0764 fF). In the new cell the gate lines of the pull-downs of two mirrored rows face each other across their shared VSS contacts, 0.64 um apart, so a storage node couples 0.076 fF (12 % of its wire capacitance) to the same node of the cell in the next row. A neighbour that decides first pushes this cell towards the same value. The 17x17 start-up study counts how often vertically adjacent cells power up alike (runs/probe17_startup.md).
