Start-up of one 17x17 bitcell_probe die: ones and the bits of every cell
* The supply ramps linearly from 0 V to {vdd} in tramp, the wordlines stay low,
* and every bitline is held at blvdd times the supply (0 or 1). No noise.
.param tramp=1u tmax=1n blvdd=0

* SUPPLY, WORDLINES, BITLINES
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VWL wl 0 0
EBL bl 0 vdd 0 {blvdd}

* PROBE
* The centre cell's storage nodes are ports; the deck names them q_8_8 and qb_8_8.
XP bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl q_8_8 qb_8_8 vdd 0 bitcell_probe17

.include probe17_readout.inc
.end
