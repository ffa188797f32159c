# Crossings of the bitcell and the sense amplifier

The locked corners are tt (1.8 V, 27 C), ss with high R and C (1.62 V, 125 C) and ff with low R and C (1.98 V, -40 C). The specification's ranges also allow slow devices with low R and C, fast devices with high R and C, and the mixed processes. `signoff/crossings.toml` adds these as corners to the benches of `signoff/bensup.toml`, and `.ci/run` never runs it:

| corner | process | R and C | vdd | temp |
| --- | --- | --- | --- | --- |
| ss_low_rc | ss | low | 1.62 V | 125 C |
| ff_high_rc | ff | high | 1.98 V | -40 C |
| fs | fs | typical | 1.8 V | 27 C |
| sf | sf | typical | 1.8 V | 27 C |

Each block ran its row's bench at the row's supplies and at -40 and 125 C, on the extracted netlists, with the samples of its row. A corner's own vdd and temp are replaced by those. The runs were made on 2269750 with the gear ramp of the snm bench, as committed with this report:

    signoff sim signoff/crossings.toml snm --corner C --at vdd=1.4 --at temp=T --samples 60
    signoff sim signoff/crossings.toml offset --corner C --at vdd=1.62,1.98 --at temp=-40,125 --samples 20

Neither block holds a resistor or capacitor device of the kit. The extracted R and C are plain elements, so the R and C corner changes nothing: ss_low_rc gave the same figures as the locked ss to all printed digits, and ff_high_rc the same as ff, in both benches.

## Read SNM, 1.4 V, 60 samples

Mean minus 3 sigma of the smaller eye, against at least 40 mV. Mean and sigma come from the two values that signoff writes for the 3sigma row. Every one of the 600 runs gave a figure.

| corner | temp | mean | sigma | mean - 3 sigma | status |
| --- | --- | --- | --- | --- | --- |
| ss (locked, and ss_low_rc) | -40 C | 307.8 mV | 20.4 mV | 246.8 mV | met |
| ss (locked, and ss_low_rc) | 125 C | 313.0 mV | 21.0 mV | 250.1 mV | met |
| ff (locked, and ff_high_rc) | -40 C | 275.1 mV | 20.7 mV | 213.1 mV | met |
| ff (locked, and ff_high_rc) | 125 C | 251.7 mV | 21.4 mV | 187.4 mV | met |
| fs | -40 C | 360.5 mV | 21.3 mV | 296.7 mV | met |
| fs | 125 C | 340.7 mV | 20.7 mV | 278.6 mV | met |
| sf | -40 C | 217.9 mV | 20.1 mV | 157.6 mV | met |
| sf | 125 C | 211.3 mV | 21.7 mV | 146.3 mV | met |

sf, with slow NMOS and fast PMOS, is the worst point, 106 mV above the limit at 125 C. We have not split its loss between the devices.

## Sense amplifier offset, 20 samples

The search of `benches/offset.sp` (runs/sense_amp.md). Limits: sigma at most 20 mV, mean plus and minus 3 sigma within -+60 mV.

| corner | vdd | temp | sigma | mean | mean - 3 sigma | mean + 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| ss_low_rc | 1.62 V | -40 C | 4.76 mV | 1.29 mV | -12.99 mV | 15.56 mV |
| ss_low_rc | 1.98 V | -40 C | 4.92 mV | 2.44 mV | -12.31 mV | 17.19 mV |
| ss_low_rc | 1.62 V | 125 C | 4.80 mV | 1.21 mV | -13.19 mV | 15.61 mV |
| ss_low_rc | 1.98 V | 125 C | 4.93 mV | 1.72 mV | -13.08 mV | 16.52 mV |
| ff_high_rc | 1.62 V | -40 C | 4.80 mV | 1.62 mV | -12.77 mV | 16.02 mV |
| ff_high_rc | 1.98 V | -40 C | 4.86 mV | 2.91 mV | -11.67 mV | 17.49 mV |
| ff_high_rc | 1.62 V | 125 C | 4.80 mV | 1.21 mV | -13.18 mV | 15.61 mV |
| ff_high_rc | 1.98 V | 125 C | 4.87 mV | 1.89 mV | -12.71 mV | 16.50 mV |
| fs | 1.62 V | -40 C | 4.87 mV | 1.50 mV | -13.10 mV | 16.11 mV |
| fs | 1.98 V | -40 C | 4.99 mV | 2.46 mV | -12.50 mV | 17.42 mV |
| fs | 1.62 V | 125 C | 4.74 mV | 1.21 mV | -13.02 mV | 15.44 mV |
| fs | 1.98 V | 125 C | 4.93 mV | 1.64 mV | -13.16 mV | 16.44 mV |
| sf | 1.62 V | -40 C | 4.70 mV | 1.27 mV | -12.83 mV | 15.37 mV |
| sf | 1.98 V | -40 C | 4.79 mV | 2.91 mV | -11.46 mV | 17.29 mV |
| sf | 1.62 V | 125 C | 4.76 mV | 1.27 mV | -13.02 mV | 15.56 mV |
| sf | 1.98 V | 125 C | 4.89 mV | 1.97 mV | -12.70 mV | 16.64 mV |

Sigma lies between 4.70 and 4.99 mV and mean plus 3 sigma is at most 17.49 mV. An earlier run of the 4 ns staircase at the same points, quoted in the issue that asked for these runs and not repeated here, gave 4.81 to 5.10 mV and at most 19.2 mV, and its means carried the memory of design review DR21. 15 of the 320 runs decided once with the longer SAE pulse, 7 at ss_low_rc and 8 at sf, all at 1.62 V, -40 C.

## Misses

None. Both blocks meet their rows at every crossing.

Not run: the decision bench and the history bench over the crossings (the history bench ran at sf, 1.62 V, -40 C only, runs/sense_amp.md), and any crossing of the array and the tile, which are not built yet (signoff/pending).
