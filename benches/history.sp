Sense amplifier flip after a full opposite decision, on no row
* The clean flip comes first, found as in offset.sp but finer: each decision
* from the operating point with SAE low, ends at -+200 mV, 14 halvings (24 uV
* bracket, so that a shift is not the clean bracket's). Then, for each
* SAE-low time, the flip is searched again after a full 0 (-200 mV) and after
* a full 1 (+200 mV). Such a decision is one transient of two SAE pulses. The
* first pulse decides the full opposite input, the inputs move to the test
* level as soon as SAE is down, and DOUT is read 0.5 ns after the second pulse
* falls. The SAE-low time runs from half supply on the first fall to half
* supply on the second rise. The search covers the clean flip -+20 mV in 9
* halvings (0.08 mV bracket). Last, one decision at the clean flip + 2 mV after
* a full 0 and one at the clean flip - 2 mV after a full 1.
* One input stays at the precharge level and the other is lowered. The step is
* 50 ps, as in offset.sp. The first pulse is high for 3.5 ns, as a decision of
* offset.sp. The pulse of a test decision, and of a clean one, is high for
* 11.5 ns, as offset.sp gives an undecided decision: these searches land
* within microvolts of the flip, and at sf, 1.62 V, -40 C the latch needs
* about 1.5 ns for each factor e of its differential. A full decision is made
* within 1 ns and then held: at that corner the shifts after 1.6 and 5 ns of
* SAE low were the same to 0.1 uV behind a 3.5 ns and an 11.5 ns first pulse.

VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vdd} 4.2n {vdd} 4.3n {vdd} 60n {vdd})
VINB inb 0 PWL(0 {vdd} 4.2n {vdd} 4.3n {vdd} 60n {vdd})
VSAE sae 0 PWL(0 0 0.5n 0 0.6n {vdd} 12.1n {vdd} 12.2n 0 60n 0)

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
let halvings = 14
let reach = 0.02
let steps = 9
let margin = 0.002
let lows = vector(2)
let lows[0] = 1.6e-9
let lows[1] = 5e-9
let block_size = 2 * steps + 2
let total = 2 + halvings + 2 * block_size
let low = -span
let high = span
let flip = 0
let index = 0
echo "kind low history diff first dout" > history.txt
while index < total

  * CLEAN: THE ENDS, THEN THE HALVINGS, ONE PULSE EACH
  if index < 2 + halvings
    let searching = index >= 2
    if index < 2
      set kind = end
      let diff = span * (2 * index - 1)
    else
      set kind = search
      let diff = (low + high) / 2
    end
    let first = diff
    let stop = 12.7e-9

  * AFTER A FULL DECISION: EACH SAE-LOW TIME HOLDS THE SEARCH AFTER A 0, THE
  * SEARCH AFTER A 1, THEN THE CHECK AFTER A 0 AND THE CHECK AFTER A 1
  else
    if index = 2 + halvings
      let flip = (low + high) / 2
    end
    let place = index - 2 - halvings
    let block = floor(place / block_size)
    let place = place - block * block_size
    let sae_low = lows[block]
    if place < 2 * steps
      set kind = history
      let searching = 1
      let history = floor(place / steps)
      if place = history * steps
        let low = flip - reach
        let high = flip + reach
      end
      let diff = (low + high) / 2
    else
      set kind = check
      let searching = 0
      let history = place - 2 * steps
      let diff = flip + margin * (1 - 2 * history)
    end
    let first = span * (2 * history - 1)
    let stop = sae_low + 16.3e-9
  end

  * INPUT LEVELS, FIRST PULSE THEN TEST
  if first >= 0
    let first_in = supply
    let first_inb = supply - first
  else
    let first_in = supply + first
    let first_inb = supply
  end
  if diff >= 0
    let in_level = supply
    let inb_level = supply - diff
  else
    let in_level = supply + diff
    let inb_level = supply
  end
  alter vin pwl = [ 0 $&first_in 4.2e-9 $&first_in 4.3e-9 $&in_level 60e-9 $&in_level ]
  alter vinb pwl = [ 0 $&first_inb 4.2e-9 $&first_inb 4.3e-9 $&inb_level 60e-9 $&inb_level ]
  * SAE: ONE 11.5 NS PULSE, OR A 3.5 NS PULSE, SAE_LOW FROM ITS FALL TO THE
  * RISE OF AN 11.5 NS PULSE (EDGES OF 100 PS, TIMES AT HALF SUPPLY)
  if index < 2 + halvings
    alter vsae pwl = [ 0 0 0.5e-9 0 0.6e-9 $&supply 12.1e-9 $&supply 12.2e-9 0 60e-9 0 ]
    let second_rise = 0.55e-9
  else
    let rise = sae_low + 4.1e-9
    let risen = sae_low + 4.2e-9
    let fall = sae_low + 15.7e-9
    let fallen = sae_low + 15.8e-9
    alter vsae pwl = [ 0 0 0.5e-9 0 0.6e-9 $&supply 4.1e-9 $&supply 4.2e-9 0 $&rise 0 $&risen $&supply $&fall $&supply $&fallen 0 60e-9 0 ]
    let second_rise = sae_low + 4.15e-9
  end

  * ONE DECISION
  tran 50p $&stop
  let out = v(dout)[length(v(dout)) - 1]
  set out_text = "$&out"
  if index < 2 + halvings
    set before_text = "0"
  else
    meas tran dout_before find v(dout) at=$&second_rise
    set before_text = "$&dout_before"
  end
  destroy all
  setplot const
  let read = $out_text
  let before = $before_text
  if index < 2 + halvings
    echo "$kind - - $&diff - $&read" >> history.txt
  else
    let sae_low_ns = sae_low * 1e9
    echo "$kind $&sae_low_ns $&history $&diff $&before $&read" >> history.txt
  end
  if searching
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
