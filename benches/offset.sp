Sense amplifier input offset by a search, one decision per transient
* Each decision starts from the operating point with SAE low, so no earlier
* decision is left in the latch. One input stays at the precharge level and
* the other is lowered, as the read path delivers them. A decision is DOUT at
* the end of the transient, 0.5 ns after SAE has fallen again.
* SAE stays high for 3.5 ns, because a search lands within a fraction of a mV
* of the flip. With 2.3 ns, a decision 0.2 mV from the flip at 1.4 V, 125 C
* had not set the output latch by the read. Steps of 10 to 50 ps gave the
* same flips, 0.1 ns moved them by a bracket.
* A decision whose DOUT is between 20 and 80 % of the supply at the read is
* run again from the operating point with SAE high for 11.5 ns, and the log
* gives both reads. At sf, 1.62 V, -40 C a decision 0.2 mV from the flip kept
* the latch nodes 0.1 V apart for 4 ns (a growth time of about 1.5 ns), so
* both buffers drove the output latch at once and DOUT was 0.48 V at the read.
* The search halves the range 10 times from +-200 mV, which leaves a bracket
* of 0.39 mV. The post script checks every decision that it logs.

VDD vdd 0 {vdd}
VIN in 0 DC {vdd}
VINB inb 0 DC {vdd}
VSAE sae 0 PULSE(0 {vdd} 0.5n 100p 100p 3.5n 20n)

*        IN INB SAE DOUT VDD VSS
XDUT in inb sae dout vdd 0 sense_amp
* OUTPUT LOAD
CDOUT dout 0 5f

.option klu
.control
* Every vector lives in the const plot, and each transient's plot is dropped
* once its DOUT has been read, so the loop sees the same vectors throughout.
setplot const
let supply = @vdd[dc]
let span = 0.2
let halvings = 10
let checks = vector(6)
let checks[0] = -0.02
let checks[1] = -0.005
let checks[2] = -0.001
let checks[3] = 0.001
let checks[4] = 0.005
let checks[5] = 0.02
let low = -span
let high = span
let flip = 0
let total = 2 + halvings + 6
let index = 0
echo "kind diff dout dout_long" > decisions.txt
while index < total

  * NEXT INPUT: THE ENDS, THE HALVINGS, THEN THE CHECKS EITHER SIDE OF THE FLIP
  if index < 2
    set kind = end
    let diff = span * (2 * index - 1)
  else
    if index < 2 + halvings
      set kind = search
      let diff = (low + high) / 2
    else
      set kind = check
      if index = 2 + halvings
        let flip = (low + high) / 2
      end
      let diff = flip + checks[index - 2 - halvings]
    end
  end
  if diff >= 0
    let in_level = supply
    let inb_level = supply - diff
  else
    let in_level = supply + diff
    let inb_level = supply
  end
  alter vin dc = $&in_level
  alter vinb dc = $&inb_level

  * ONE DECISION
  tran 50p 4.6n
  let out = v(dout)[length(v(dout)) - 1]
  set out_text = "$&out"
  destroy all
  setplot const
  let read = $out_text
  set long_text = "-"

  * UNDECIDED AT THE READ: AGAIN WITH SAE HIGH FOR 11.5 NS
  if read > 0.2 * supply & read < 0.8 * supply
    alter vsae pulse = [ 0 $&supply 0.5e-9 100e-12 100e-12 11.5e-9 40e-9 ]
    tran 50p 12.6n
    let out = v(dout)[length(v(dout)) - 1]
    set long_text = "$&out"
    destroy all
    setplot const
    alter vsae pulse = [ 0 $&supply 0.5e-9 100e-12 100e-12 3.5e-9 20e-9 ]
    echo "$kind $&diff $&read $long_text" >> decisions.txt
    let read = $long_text
  else
    echo "$kind $&diff $&read -" >> decisions.txt
  end
  if index >= 2 & index < 2 + halvings
    if read > supply / 2
      let high = diff
    else
      let low = diff
    end
  end
  let index = index + 1
end
.endc
.end
