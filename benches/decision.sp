Sense amplifier decision time for a 20 mV input
* Three comparisons 4 ns apart: -20 mV sets DOUT low, +20 mV raises it and
* -20 mV lowers it again. The low side is 20 mV under the precharge level.
* Times run from SAE through half the supply to DOUT through half the supply.

.param split = 20m

VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vdd - split} 3.9n {vdd - split} 4n {vdd} 7.9n {vdd} 8n {vdd - split})
VINB inb 0 PWL(0 {vdd} 3.9n {vdd} 4n {vdd - split} 7.9n {vdd - split} 8n {vdd})
VSAE sae 0 PULSE(0 {vdd} 1.95n 100p 100p 2.4n 4n)

*        IN INB SAE DOUT VDD VSS
XDUT in inb sae dout vdd 0 sense_amp
CDOUT dout 0 5f

.option klu
.control
tran 10p 13n
let half = v(vdd)[0] / 2
meas tran decision_rise_s trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=last
meas tran decision_fall_s trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=last
let decision_rise_ns = decision_rise_s * 1e9
let decision_fall_ns = decision_fall_s * 1e9
print decision_rise_ns decision_fall_ns
.endc
.end
