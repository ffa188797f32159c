Sense amplifier input offset by a staircase of comparisons
* The second method beside the search of offset.sp, on no row. One side stays
* at the precharge level and the other drops, as the read path delivers them.
* V(IN) - V(INB) runs from -200 mV to +200 mV, one comparison every 12 ns:
* 1 mV apart within 50 mV of zero, 5 mV apart beyond. SAE rises at
* 2 ns + k * 12 ns and is high for 2.5 ns. While SAE is low the isolation
* devices follow the inputs, which move at most 0.05 mV during one SAE edge.
* With a 4 ns period (1.6 ns of SAE low) the last decision was still in the
* latch at slow, cold corners and moved the flip by up to 4 mV (design review DR21).
* Steps are at most 50 ps, as in the search. With 0.1 ns, one of 8 samples at
* ff, high R and C, 1.62 V, -40 C flipped 1 mV lower (0.5 against 1.5 mV; the
* search read 1.76 mV).

.param fine = 1m coarse = 5m fine_span = 50m span = 200m period = 12n t_first = 2n
.param n_coarse = {(span - fine_span) / coarse} n_fine = {fine_span / fine}
.param t_fine = {t_first + n_coarse * period} t_mid = {t_fine + n_fine * period}
.param t_coarse = {t_mid + n_fine * period} t_last = {t_coarse + n_coarse * period}

VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vdd - span} {t_first} {vdd - span} {t_fine} {vdd - fine_span} {t_mid} {vdd} {t_last} {vdd})
VINB inb 0 PWL(0 {vdd} {t_mid} {vdd} {t_coarse} {vdd - fine_span} {t_last} {vdd - span})
VSAE sae 0 PULSE(0 {vdd} {t_first - 50p} 100p 100p 2.4n {period})

*        IN INB SAE DOUT VDD VSS
XDUT in inb sae dout vdd 0 sense_amp
* OUTPUT LOAD
CDOUT dout 0 5f

* KLU ran the extracted amplifier in 12.7 s against 32.9 s for the default
* solver (201 comparisons), with the same decisions.
.option klu
.control
set wr_singlescale
set wr_vecnames
* stop 0.1 ns before the next SAE rise after the last one
tran 50p 1933.9n
linearize v(in) v(inb) v(sae) v(dout)
wrdata staircase.txt v(in) v(inb) v(sae) v(dout)
.endc
.end
