Noise current of a storage node of the probe's centre cell at its metastable point
* The supply is held at {vdd}, wordlines low, bitlines at the supply. The
* metastable point vm is where QB, with Q forced, equals Q. Both storage nodes
* are then held at vm by sources, so neither inverter can regenerate, and the
* noise current that inverter 2 and the devices on QB put into the QB source is
* read through a current-controlled source. The bench prints its density at
* 10 MHz, 100 MHz and 1 GHz, vm, and the supply current at vm.
.param vm=0

VDD vdd 0 {vdd}
EBL bl 0 vdd 0 1
VQ q 0 DC {vdd/2} AC 1
VQB qb_held 0 DC {vdd/2}
* a 0 V source carries the node current to the current-controlled source
VSENSE qb qb_held 0
HSENSE sense 0 VSENSE 1

*  BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 Q QB VDD VSS
XP bl bl bl bl bl bl 0 0 0 q qb_free vdd 0 bitcell_probe
* QB FREE FOR THE SEARCH, HELD FOR THE NOISE
RFREE qb_free qb 1e-3

.option gmin=1e-15
.control
* METASTABLE POINT: QB FOLLOWS THE INVERTER WHILE Q IS SWEPT
let supply = @vdd[dc]
alter rfree = 1e12
alter vqb dc = 0
save v(q) v(qb_free)
dc vq 0 $&supply 5m
meas dc vm_found when v(qb_free)=v(q)
set vm_text = "$&vm_found"
destroy all
save all
let vm_volts = $vm_text

* NOISE WITH BOTH NODES HELD AT VM
alter rfree = 1e-3
alter vq dc = $&vm_volts
alter vqb dc = $&vm_volts
op
let supply_current = -i(vdd)
set current_text = "$&supply_current"
noise v(sense) vq dec 20 1e6 1e10
setplot noise1
* 20 points a decade from 1 MHz: 10 MHz, 100 MHz and 1 GHz are points 20, 40, 60
let density_10meg = onoise_spectrum[20]
let density_100meg = onoise_spectrum[40]
let density_1g = onoise_spectrum[60]
let check_10meg = frequency[20]
let check_1g = frequency[60]
let supply_current = $current_text
print vm_volts supply_current density_10meg density_100meg density_1g check_10meg check_1g
.endc
.end
