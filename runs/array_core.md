# Array core: the tiler, the edge dummy and the 16x16 core

## Design

`tools/tile.tcl` lays out an array of live bitcells with one dummy on every side, inside a tap ring. Rows alternate upright and flipped, and so do columns, so neighbours share their rails, bitline contacts and wordline contacts. Each column's n-well runs the full height of the array and meets the ring at the bottom and the top, where the ring has an N+ tap in an n-well extension. The edge rows' VDD straps take VDD to those taps on metal 1, and every VSS column runs on metal 2 into the ring. The tiler stops a size of 0, above 16, or one that is not a whole number, before it writes anything.

The dummies are of two kinds:

- The dummy rows (bottom and top, corners included) are edge dummies. `layout/edge_dummy.tcl` draws the bitcell with its access gates tied off: the gate strap in local interconnect runs down to the supply contact row and lands on the VSS strip, and the metal 1 wordline crosses the cell without a contact. The tiler ties each dummy row's wordline to the ring.
- The dummy columns of the live rows are bitcells on the live wordline, with both bitlines tied to the ring. They cannot be edge dummies. The access gate's poly and its contact pad run across the cell edge into the neighbour's, so side by side cells share their wordline contact. With edge dummies in those columns, lvs found every wordline shorted to VSS through that poly.

Every dummy net that is not a live line is VSS. When a live row's wordline rises, its two dummy-column cells are read onto bitlines held at VSS. They lose their state, and a current flows from the pull-up of the high node through the access device until the wordline falls. At power-up the wordlines are low, and those cells decide as live cells do. We have not simulated either case.

| port | layer | function |
| --- | --- | --- |
| BL0 to BL15, BLB0 to BLB15 | metal 2, bottom edge of the array | bitline pairs of the live columns |
| WL0 to WL15 | metal 1, left edge of the array | wordlines of the live rows |
| VDD | metal 1 bus below the ring | n-well taps and every VDD column |
| VSS | metal 2 ring | P+ ring, every VSS column, dummy wordlines and bitlines |

| cell | drawn by | size |
| --- | --- | --- |
| bitcell, edge_dummy | `layout/bitcell.tcl`, `layout/edge_dummy.tcl` | 4.71 x 1.27 um |
| array_core | `tools/tile.tcl`, 18 x 18 cells with the dummies | 84.78 x 22.86 um inside the ring, 2256.1 um2 as signoff measures it |
| bitcell_probe | `tools/tile.tcl` with no dummies, 3 x 3 live cells | 112.75 um2 |

bitcell_probe keeps live neighbours round its centre cell, as inside an array, and its ports. Built by the tiler, its GDS has the same shapes on every layer as the generator before it (KLayout XOR of the flattened cells, no difference). The schematics of both arrays are typed out by `cells/array_netlist.tcl`, and a unit test checks that the committed files are what it writes.

## Latch-up reach

Magic's tap reach does not cross a well, so a well strip is tapped only where it meets the ring. The middle of a strip of n cells at pitch p lies n/2 pitches and the gap g from the ring, 9p + g for 16 rows and two dummies. The tiler checks that against 15 um (LU.2, LU.3) and places a strap row across the middle where the ring does not reach: the ring's bottom side drawn between two rows, P+ between the strips and N+ in each strip, with every metal 2 column carried across it and a via from each VDD and VSS column down to its tap.

| case | cells along a strip | pitch | g | reach | strap row |
| --- | --- | --- | --- | --- | --- |
| array_core as drawn | 18 | 1.27 um | 0.7 um | 12.13 um | none |
| tiler test, pitch just under (15 - g)/9 = 1.5889 um | 18 | 1.588 um | 0.7 um | 14.99 um | none |
| tiler test, pitch just over | 18 | 1.590 um | 0.7 um | 15.01 um | above grid row 9 |
| probe of 24 x 2 live cells, no strap row allowed | 24 | 1.27 um | 0.7 um | 15.94 um | none: Magic flags LU.2 and LU.3 |
| the same probe as the tiler draws it | 24 | 1.27 um | 0.7 um | 15.94 um | above row 12, and Magic's full rules are clean |

The last two rows are cases of `tests/test_tile.tcl`, which flattens each drawn array as signoff does and runs Magic's full rules. A strapped 4 x 2 array with dummies, forced by a 4 um limit, is also clean.

## Sign-off

`signoff run signoff/bensup.toml` lists array_core with C-only extraction (design review DR20). On the working tree of this report:

| check | array_core |
| --- | --- |
| drc (Magic full rules and the kit's KLayout deck) | no violation |
| lvs | 1944 devices and 50 ports match |
| pex | 918.7 fF of wiring, no resistors |

## Storage-node capacitance (design review DR7)

`benches/array_caps.py` sums every capacitor on each storage net of the extracted array_core (`signoff sim signoff/bensup.toml array_caps`, the same at every corner). The centre cell is row 8, column 8. Like the corner cell at row 0, column 0 it is drawn turned by 180 degrees, so the two differ only in their neighbours.

| cell | Q | QB | Q minus QB |
| --- | --- | --- | --- |
| centre, row 8, column 8 | 0.610730 fF | 0.610730 fF | 0 % |
| corner, row 0, column 0 | 0.613200 fF | 0.613530 fF | -0.054 % |
| corner against centre | +0.404 % | +0.458 % | |

Over all 256 cells, Q lies between 0.610730 fF (row 5, column 1, the least of several equal cells) and 0.613220 fF (row 0, column 15). The cells next to the dummies carry up to 0.4 % more, and within each cell Q and QB stay within 0.06 % of each other.

Checks: the twelve capacitor cards on q_8_8, summed by awk straight from the netlist, give 0.61073 fF. In a trial run of the script on a C-only extraction of the 17x17 probe of runs/probe17_startup.md, its centre cell gave the same 0.610730 fF. The script's own tests include a netlist whose totals are worked by hand (`tests/benches/test_array_caps.py`). The centre cell's Q couples 0.0764 fF to the same node of the cell below it (row 7) and 0.0279 fF to the cell above, the neighbour coupling that runs/probe17_startup.md found.

Not run: any simulation of the array core, and the current of the dummy columns during a read.
