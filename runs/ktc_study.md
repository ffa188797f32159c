# Initial kT/C noise on the storage nodes

The second review of the plan claims that each storage node carries sqrt(kT/C) of thermal noise before the ramp, about 1.3 mV rms at -40 C for 2 fF, and that the start-up decks leave it out. We computed the node capacitance of the centre cell of bitcell_probe from the extracted netlist, the kT/C figures from it, and the node time constant at low supply. No noise source was built or simulated.

## What was run

The extracted netlist that signoff leaves in build/ was absent when we started, because every signoff run empties its folder first, so we extracted the probe from the current GDS on a copy of the tree with `signoff extract signoff/bensup.toml bitcell_probe --to DIR`. Nothing in the tree was written.

- Wiring capacitance: the sum of every extracted capacitor with one end on a subnode of Q or QB.
- Total capacitance and conductance: an ngspice AC run on the extracted probe at tt without mismatch (`tclsh tools/kit_header.tcl tt > hdr_tt.spice`, gmin 1e-18). Q and QB are held by voltage sources at the cell's symmetric point, the bitlines at VDD and the wordlines at 0. The capacitance comes from the imaginary part of the port current at 100 MHz with the other node held, the conductance from the real part at 1 kHz. The symmetric point comes from a DC sweep of a second probe copy with QB driven and Q free.
- The same deck on the schematic bitcell_probe, for comparison.

The deck was kept outside the tree. It is given here whole, and was run as `OMP_NUM_THREADS=1 ngspice -b ktc_probe.sp` beside the header and a .spiceinit with `set ngbehavior=hsa` and `set ng_nomodcheck`. DIR is the folder of the extraction.

```
probe node admittance
.include hdr_tt.spice
.include DIR/bitcell_probe.spice
.option gmin=1e-18
.param vd=0 vm=0 aq=1 ab=0
vdd vdd 0 {vd}
vw wl 0 0
* VTC COPY, QB DRIVEN AND Q FREE
vs qbs 0 0
xs vdd vdd vdd vdd vdd vdd wl wl wl qs qbs vdd 0 bitcell_probe
* ADMITTANCE COPY
vq q 0 dc {vm} ac {aq}
vqb qb 0 dc {vm} ac {ab}
xp vdd vdd vdd vdd vdd vdd wl wl wl q qb vdd 0 bitcell_probe
.control
foreach tmp -40 27 125
  foreach v 0 0.3 0.5 0.8
    alterparam vd = $v
    alterparam vm = 0
    reset
    option temp = $tmp
    let vmv = 0
    if $v > 0
      dc vs 0 $v 0.0005
      meas dc vmx when v(qs)=v(qbs)
      let vmv = vmx
      alterparam vd = $v
      alterparam vm = $&vmv
      reset
      option temp = $tmp
    end
    ac dec 1 1k 1k
    let gqq = -real(i(vq))
    echo RESG temp $tmp vdd $v vm $&vmv gqq $&gqq
    ac dec 1 100meg 100meg
    let cqq = -imag(i(vq))/(2*pi*frequency)
    let cbq = imag(i(vqb))/(2*pi*frequency)
    echo RESQ temp $tmp vdd $v cqq $&cqq cbq $&cbq
    alterparam aq = 0
    alterparam ab = 1
    reset
    option temp = $tmp
    ac dec 1 100meg 100meg
    let cbb = -imag(i(vqb))/(2*pi*frequency)
    let cqb = imag(i(vq))/(2*pi*frequency)
    alterparam aq = 1
    alterparam ab = 0
    echo RESB temp $tmp vdd $v cbb $&cbb cqb $&cqb
  end
end
.endc
.end
```

## Capacitance of the centre cell

| quantity, VDD = 0 | Q | QB |
| --- | --- | --- |
| extracted wiring capacitors on the net | 0.796 fF | 0.789 fF |
| of which Q to QB | 0.261 fF | 0.261 fF |
| total node capacitance, extracted probe, 27 C | 2.743 fF | 2.743 fF |
| total node capacitance, schematic probe, 27 C | 1.456 fF | 1.456 fF |
| coupling Q to QB, extracted probe, 27 C | 0.632 fF | |

The devices add about 1.95 fF to the 0.8 fF of wiring. The schematic cell has no diffusion areas, so it has no junction capacitance and no wiring, and its node is about half the extracted one. Q and QB agree within 0.3 % at every condition.

## kT/C

The single-node figure is sqrt(kT/C) with the other node held. The differential figure is the rms of V(Q) - V(QB) in thermal equilibrium, kT times (1, -1) C^-1 (1, -1) for the 2 x 2 capacitance matrix of the two nodes, which acts like 1.69 fF.

| temperature | C of one node, VDD = 0 | sqrt(kT/C), one node | equivalent differential C | rms of V(Q) - V(QB) |
| --- | --- | --- | --- | --- |
| -40 C | 2.737 fF | 1.08 mV | 1.69 fF | 1.38 mV |
| 27 C | 2.743 fF | 1.23 mV | 1.69 fF | 1.57 mV |
| 125 C | 2.866 fF | 1.39 mV | 1.77 fF | 1.77 mV |

The review's 1.3 mV at -40 C matches the differential figure within 6 %. A single node is somewhat quieter than the review assumed, because its capacitance is 2.7 fF rather than 2 fF.

## Is the initial noise frozen

The table gives the conductance of Q with QB held at the symmetric point, and the node time constant C/G. Both nodes at VDD = 0 are held at 0 V.

| temperature | VDD | symmetric point | C of Q | G of Q | C/G |
| --- | --- | --- | --- | --- | --- |
| -40 C | 0 | 0 | 2.74 fF | 5.3e-14 S | 52 ms |
| -40 C | 0.3 V | 0.207 V | 2.64 fF | 1.5e-13 S | 17 ms |
| -40 C | 0.5 V | 0.301 V | 2.59 fF | 3.8e-12 S | 0.69 ms |
| -40 C | 0.8 V | 0.422 V | 2.55 fF | 2.3e-10 S | 11 us |
| 27 C | 0 | 0 | 2.74 fF | 6.3e-11 S | 44 us |
| 27 C | 0.3 V | 0.234 V | 2.65 fF | 5.4e-11 S | 49 us |
| 27 C | 0.5 V | 0.324 V | 2.62 fF | 3.7e-10 S | 7.2 us |
| 27 C | 0.8 V | 0.438 V | 2.62 fF | 7.0e-9 S | 0.37 us |
| 125 C | 0 | 0 | 2.87 fF | 2.0e-8 S | 147 ns |
| 125 C | 0.3 V | 0.262 V | 2.74 fF | 1.6e-8 S | 169 ns |
| 125 C | 0.5 V | 0.352 V | 2.71 fF | 1.6e-8 S | 167 ns |
| 125 C | 0.8 V | 0.466 V | 2.74 fF | 1.3e-7 S | 21 ns |

We integrated G/C along a linear ramp to 1.8 V, interpolating log G between the points above. The fraction of an initial differential that survives until VDD reaches a given level is exp(-integral). This treats the node alone. The cross-coupled pair feeds back against the decay, so the real differential keeps at least this fraction.

| temperature | ramp | left at VDD = 0.5 V | left at VDD = 0.8 V |
| --- | --- | --- | --- |
| -40 C | 1 us | 1.00 | 0.996 |
| -40 C | 100 us | 0.995 | 0.69 |
| 27 C | 1 us | 0.99 | 0.86 |
| 27 C | 100 us | 0.35 | 2e-7 |
| 125 C | 1 us | 0.18 | 0.007 |
| 125 C | 100 us | 0 | 0 |

## Verdict

The claim holds. The storage nodes carry about 1.1 to 1.4 mV rms each and 1.4 to 1.8 mV rms differential from -40 C to 125 C. At -40 C, and at 27 C for a 1 us ramp, the node time constant is far longer than the time to reach the decision window, so the value present before the ramp is still there when the cell decides. A trnoise source that starts at zero cannot build it up in that time. At 125 C, and at 27 C with slow ramps, the node forgets its start value before the window, and the noise there is set by the device noise that the planned sources model. So the start-up decks need an initial differential drawn from the figures above at cold and room temperature, or a noise source whose history reaches back far enough.

We did not measure how many bits such an initial differential flips. The schematic cell has about half the node capacitance of the extracted one, so a deck on the schematic cell would give a larger kT/C than the real cell.
