Design review
=============

The plan was reviewed before design work by reviewers who had only the statement of work and the plan. Each finding below came with a failing case worked on schematic devices of the sky130A kit. The plan was changed for each one and no limit was changed. The last column names the test or run that covers the finding, or says that the part is not built yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With the pull-downs shrunk to the access width (cell ratio 1), read SNM at ss, 1.4 V is still about 171 mV mean minus 3 sigma at 125 C against the 40 mV floor, so the pull-down fault passes read_snm.
     - high
     - The cell is not weakened and no bar is invented. The fault patch is built as planned. If the extracted run confirms that read_snm still holds, the fault stays pending as a listed miss with its figure, and the datasheet states that the floor does not guard the cell ratio on SKY130.
     - The snm bench on the extracted bitcell_probe and the pulldown_shrunk fault (read SNM run in runs/). With the fault, read_snm of the point-symmetric cell is 180 mV at 125 C and 184 mV at -40 C mean minus 3 sigma (the first cell gave 203 and 209 mV), so the fault is not caught and stays pending with these figures.
   * - DR2
     - trnoise sized at 1.8 V needs a 30 to 60 ps step, which makes one start-up ramp of the tile take about 1,000 s.
     - high
     - Noise is sized inside the decision window (VDD of roughly 0.5 to 0.9 V for a 1 us ramp), with a 10 to 50 ns step. The print step stays at 1 ns or coarser.
     - The trnoise step follows the decision window of 500 ns to 1 us ramps at each process and temperature: 2.79 to 4.45 ns, the regeneration time constant of the fastest window over two, so the 10 to 50 ns of the fix was too coarse for these ramps (noise sizing report in runs/). Not built yet: make bench on the extracted tile with the generated noise file.
   * - DR3
     - A noise source sized at 1.8 V puts about 0.4 V rms on a storage node at 0.5 V, so every bit becomes a coin toss, while a static noise_match case at full supply still passes.
     - high
     - Each source is a unit trnoise scaled by a table of noise density against V(VDD) and temperature, fitted from .noise at the metastable point. noise_match checks every source at static points inside the decision window.
     - The table of the storage-node noise density at the metastable point, 0.3 to 1.8 V, -40 to 125 C, tt, ss and ff (noise table report in runs/): 230 times in amplitude from 0.5 to 1.8 V at tt, 27 C. The scaled sources and the noise bench: noise_match met at tt, ss and ff at three static supplies of each window, 18 values from 0.924 to 1.046, and the noise_scaled fault listed against it (noise sizing report in runs/). Not built yet: the study with noise scaled by 0.5 and 2.
   * - DR4
     - An NMOS read mux passes 0.06 mV of a 150 mV bitline split to the amplifier at ss, 1.4 V, 125 C, and a write leaves 0.6 V of residue on the data lines, so the bitline row would pass with a dead cell.
     - high
     - Reads go through PMOS pass gates (NMOS kept for write), the data lines are precharged and equalised with PRE_N, and the offset bench runs at the common mode that the tile delivers.
     - The offset bench holds one input of the extracted sense_amp at VDD and takes the other below it, as the PMOS read path delivers them (sa_offset rows). Not built yet: the bitline bench with its WLE-low control under 5 mV, and the pattern bench.
   * - DR5
     - Lowering SAE resets the amplifier and no output latch holds DOUT, so a controller sampling after SAE reads the reset level for every word.
     - medium
     - A set-reset latch per output, updated only while SAE is high. powerup_read gets two samples.
     - The sense_amp's output latch is gated by SAE, and the offset bench reads DOUT of each of its 161 comparisons just before the next SAE rises, so a DOUT that fell back to a reset level would read the same at every comparison and fail the run as a staircase that never flips. Not built yet: the powerup and pattern benches, which sample DOUT the same way.
   * - DR6
     - With a true mean FHD of 8 %, the chance that one of 80 noisy runs exceeds the 12 % limit is 68 %, so fhd_enrollment fails at random.
     - high
     - The design target is a mean FHD of 6 % at the worst point, which keeps a false failure below 2 % per landing. The cross-coupled pair is sized for mismatch against noise.
     - Not built yet: make mc with 200 dies and five ramps each at the four points.
   * - DR7
     - Widening one pull-up by 2x leaves the fraction of ones at 51 to 54 %, inside the band, because the wider device couples its node to the rising supply.
     - medium
     - The fault's factor is chosen from a sweep on the extracted tile, at least 5 points out of band. The extracted cell's coupling of Q and QB to each line that moves at power-up is reported beside the fraction of ones (DR22 replaced the report of total Q and QB capacitance, which missed the bias of the first cell).
     - The coupling bench on the extracted bitcell_probe, with the project's row coupling_balance (runs/coupling.md), and the array_caps report of Q and QB capacitance of a centre and a corner cell of the extracted 16x16 array core: 0.611 fF each at the centre, 0.40 and 0.46 % more at the corner (runs/array_core.md). Not built yet: the sweep of 1.25x to 3x on the extracted tile.
   * - DR8
     - Reading Vth after the ramp gives the two pull-ups of a latched, mismatch-free cell 54 mV apart from bias alone, so the model leans towards the opposite of the simulated state.
     - medium
     - Vth and beta are read at one state-independent bias, with every storage node forced to the same voltage after a reset that keeps mismatch.
     - Not built yet: the model's unit cases for equal reads and for a known threshold shift.
   * - DR9
     - The budget table adds to 136 core-minutes against 90 after slack, the fault re-runs alone to 29 against 20, and eight two-tile runs at once exceed 24 GB.
     - high
     - The budget is re-derived from make bench on the extracted tile, every fault re-run included, with 25 % slack, and memory per run is measured. Our decks load the kit with the include list that signoff writes (tools/kit_header.tcl).
     - Not built yet: the make bench table and the CI job timed end to end. The two-ramp timing of 256 schematic cells is a first figure (see the second review, case 4).
   * - DR10
     - Tap reach does not cross a well, so a well strip of 16 cells and two dummies is tapped only at its ends, and a P+ ring puts no N+ tap in any n-well (nwell.4, LU.3).
     - medium
     - The tap ring has an N+ tap in an n-well extension wherever an n-well strip meets it, joined to VDD by a metal 1 bus outside the ring. In the point-symmetric cell (DR22) the strips run up the columns with a pitch p of 1.27 um, so 9p + g is about 12 um and the ring alone reaches the middle of a 16x16 array with dummies. The tap-ring fault is aimed at the DRC of bitcell_probe.
     - Magic full rules and KLayout DRC of bitcell_probe and of the 16x16 array core in signoff run, and the tap_ring_removed fault, which must fail that DRC. The tiler's reach check with its tests at pitches of 1.588 and 1.590 um, either side of (15 - g)/9, and a 24-row strip that fails LU.2 and LU.3 without the strap row that the tiler plans and is clean with it (tests/test_tile.tcl, runs/array_core.md).

Cases of the second review
--------------------------

A second review read the plan and the specification and raised four cases without simulating them. We ran the shortest simulation for each, on schematic bitcells at tt with mismatch, or on the extracted bitcell_probe. All four held for the plan. None can be fixed in the parts built so far, so each stands on the pending list with its figure and the rule for the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Production test writes a pattern, VDD is held at 0 V for 1 ms at -40 C, and the next ramp brings back the written value in every cell whose natural value differs. The low node is pushed about 0.15 V below ground by the falling supply and recovers over tens of milliseconds when cold, so the pair keeps at least 41 mV of differential for 10 ms. Only 1 s at 0 V clears it at -40 C, 1 ms at 27 C and 10 us at 125 C. A residual supply of 50 mV already moves the restart up to 6 % away from the natural pattern.
     - high
     - The plan was changed so that PWR_EN low clears every cell through its access devices, with the wordlines high and the bitlines and VDDA clamped to VSS, so no off time or residual supply has to be specified. The clear bench writes the complement of the start-up pattern, lowers PWR_EN for t_off at -40 C and holds FHD to 12 %.
     - Remanence study in runs/ (remanence study deck in benches/study). Not built yet: the datasheet limit and the tile bench.
   * - 2
     - Enrolled at 27 C with a 1 us ramp, a die restarted at 125 C with a 100 us ramp differs in 21.9 % of its bits before any device noise (29.3 % for the cell without diffusion geometry), and 10 us gives 18.8 %. At -40 C and 27 C no ramp from 100 ns to 100 us exceeds 6.2 %.
     - high
     - A ramp limit near 1 us is not usable on a microcontroller supply, so the plan was changed: the array gets its own supply switch and ramp, driven by PWR_EN. The change was reviewed (DR11 to DR17 below).
     - Ramp-time study in runs/ (ramp-time study deck in benches/study). The array ramp restart study on the extracted bensup_array, the determinism bench run on two dies without noise: enrolled at 27 C, 1.8 V and restarted after VDD had ramped over 100 us with PWR_EN low, the dies differ in 9.38 to 12.89 % at 125 C (1.62, 1.8 and 1.98 V) and 0.39 to 3.52 % at -40 C (1.62 and 1.98 V), against 21.9 and 6.2 % for die j of the ramp-time study and 1.56 to 3.12 % for ideal linear ramps of 500 ns and 1 us in the array ramp study; the first switch on the schematic gave 8.59 to 14.84 % and 0.78 to 2.73 % (array ramp restart report in runs/). What decides the hot bits is not found. Not built yet: the ramp rows at both ends of a permitted range.
   * - 3
     - Before the ramp each storage node holds thermal noise of sqrt(kT/C), 1.38 mV rms differential at -40 C for the extracted node of 2.74 fF. The node time constant at -40 C is 52 ms at VDD = 0 and 11 us at 0.8 V, so this charge is still there when the cell decides, and a trnoise source that starts at zero cannot build it in time. At 125 C the node forgets it within about 150 ns.
     - medium
     - The start-up benches give each storage node an independent initial voltage of sigma sqrt(kT/C), from the extracted capacitance and the run's temperature, before every ramp, enrollment included. They also run with gmin of at most 1e-15 S, because the default 1e-12 S exceeds the cold leakage, and with steps of about 1 ns in the decision window, because coarser steps hold a cell on its metastable point.
     - Initial kT/C study in runs/. Not built yet: the start-up benches and a check of the differential rms at 0.3 V.
   * - 4
     - The budget table adds to 136 core-minutes against 120 available in 60 minutes on two cores and 90 after slack, and the run plan is only settled after the tile is laid out. One two-ramp run of 256 schematic cells without noise or parasitics already takes 47 to 57 s at 1 ns steps and 1.24 GB, against 30 s planned per extracted run.
     - high
     - The extracted 16x16 array ramp is to be timed as soon as the tiler builds it, and a run plan within 90 core-minutes that keeps every locked row and sample is to be fixed before the periphery is laid out.
     - Two-ramp timing of 256 schematic cells in runs/. Not built yet: the extracted array timing and the run plan.

Review of the array power-up change
-----------------------------------

The plan gave the array its own supply switch, clamp and clear after cases 1 and 2. A reviewer who had no part in the change read it against the statement of work and simulated a scratch prototype of the switch on 64 schematic cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR11
     - PRE_N is low in the reset state, so the data lines sit at VDD, and ADDR[1:0] alone selects a column. With the header off and the clamp released, the data-line precharge, the read pass gate and the bitline precharge run backwards charged VDDA to 0.9 V in 1.5 to 26 ns. While PWR_EN was low, VDD drew 0.18 to 0.88 mA through the bitline clamps.
     - high
     - The read pass gates conduct only while PRE_N and PWR_EN are both high, the write pass gates only while WE and PWR_EN are both high.
     - Not built yet: the supply bench from the full reset state with ADDR at 0 and at 3, printing t_ramp and the VDD current while PWR_EN is low.
   * - DR12
     - A cell with a 1 mV offset decides at 0.45 to 0.58 V of VDDA at 125 C with a 1 us ramp, but at 1.46 to 1.51 V within 2 to 3 ns at ss, -40 C, 1.62 V with a 100 ns ramp. At ff, -40 C, 1.98 V with a 100 ns ramp it resolves the wrong way at steps of 0.25 ns and 1 ns.
     - high
     - A window bench on bitcell_probe measures the decision window at each corner and temperature and at both ends of the ramp range. The noise step, breakpoints, noise table and static noise points follow it up to 1.5 V, and the step ladder goes down to 0.05 ns at the fastest cold ramp. The header reaches full strength only above the window.
     - The window bench on bitcell_probe at tt, ss and ff, -40 and 125 C, 1.62 and 1.98 V, 200 ns and 5 us: a 1 mV cell decides between 0.39 and 1.44 V, in 7.6 ns at the fastest. The convergence run at ff, -40 C, 1.98 V, 200 ns: steps of 0.05 to 0.25 ns agree, 0.5 and 1 ns resolve the cell the wrong way (array ramp study in runs/). The trnoise step, the window of each process and temperature and the static points of the noise bench now come from the window bench at 500 ns and 1 us, -40, 27 and 125 C, 1.62 to 1.98 V (54 runs, noise sizing report in runs/).
   * - DR13
     - An initial kT/C voltage set with .ic decays to 43 nV within 100 ps while the wordline is high, so a bench that uses .ic runs without it.
     - high
     - After the wordlines fall and before VDDA leaves 0 V, each storage node gets a current pulse of charge C v, with v drawn afresh for each power-up and C from the extracted netlist. The pulses are written with the noise subcircuit file.
     - The kT/C bench on bitcell_probe at a supply of 0.1 V: an injected 3 mV found within 1.1 to 1.8 % at tt, ss and ff (own row ktc_injection), and two power-ups of one run with different draws (own row ktc_fresh_draws); C is the node and coupling capacitance of the extracted probe at 0 V (noise sizing report in runs/). Not built yet: FHD at -40 C with the injection on and off.
   * - DR14
     - The budget adds up to 209 core-minutes, or 105 minutes on two cores. Start-up runs take 133 of them and would need about 22 s a run against a measured 39 to 57 s.
     - high
     - The dies bench powers each tile up once, the clear bench reuses its own enrollment, and the start-up rows go on only after make bench has priced the whole run. The limit that must hold is 60 minutes on the machine that runs CI. No locked row or sample is cut.
     - runs/bench.csv holds its first line, one power-up of the extracted bensup_array at the chosen step, tt, 27 C, 1.8 V: 5.8 s to load, 134.6 s for the power-up, 2145 MB at peak (step convergence report in runs/). Not built yet: the tile's lines, the budget table and the CI job timed end to end with its core count.
   * - DR15
     - Wordlines and clamps released on one PWR_EN edge kicked VDDA, the bitlines and the storage nodes to about -0.4 V. With the release ordered, the start of the header gate drive still pulled VDDA to -0.44 V at tt, 27 C and -0.58 V at ss, -40 C, and power-down drove the gate to -0.79 V with the clamp on.
     - high
     - The tile orders release and power-down, and the gate drive must not pull VDDA below VSS. No node of the array may fall below -0.1 V during a power-up, and VDDA must rise monotonically.
     - The supply bench on the extracted bensup_array (array power-up report in runs/), tt, ss and ff at -40 and 125 C, 1.62 and 1.98 V, with the switch that ramps VDDA on a reference and holds the clamp until the header conducts: the most negative VDDA, bitline or storage node is -88.3 mV at worst (own row array_clean, met on this die without mismatch and failing on dies with mismatch at -40 C, DR25; -60.0 mV on the schematic); VDDA is not monotonic: it steps back by 17.1 to 270.5 mV in all while the cells decide (own row array_monotonic, missed; the bench's identical cells decide together); the release order holds with 15 ns at least between the wordlines down and the clamps off; peak VDD current at power-down 0.31 to 0.82 mA. The repeat power-up without noise, after 1 us with PWR_EN low (determinism bench, own row array_determinism at tt, 1.8 V, 27 C): 3 bits of 256 differ on die 1 and none on die 2, so the row is missed; at -40 C up to 10 bits differ (array ramp restart report in runs/). The first switch on the schematic gave -63.0 mV, 9 to 516 mV of falls, and 0 and 1 bits.
   * - DR16
     - With PWR_EN low and VDD ramped over 1 ms at ff, 125 C, VDDA reached 68.7 mV while VDD was 0.14 V and the clamp driver had no supply.
     - medium
     - The own row array_off judges the state at the end of the VDD ramp: VDDA, every bitline and every storage node within 1 mV of VSS at -40 C and 125 C. The largest VDDA during the ramp is printed beside it.
     - The supply bench on the extracted bensup_array, 1 ms VDD ramp with PWR_EN low: at most 0.022 mV on VDDA, every bitline and every storage node at the end of the ramp at tt, ss and ff, -40 and 125 C, 1.62 and 1.98 V (own row array_off, met); VDDA reached at most 198 mV during the ramp (ss, -40 C, 1.98 V), against 84 mV with the first switch on the schematic (array power-up report in runs/).
   * - DR17
     - In the ordered prototype the enrollment of 64 cells changed by 5 to 9 bits between steps of 1, 0.2 and 0.1 ns, restarts at -40 C differed by 11 to 22 % without noise, and ss, -40 C, 1.62 V stopped with "timestep too small".
     - high
     - An array ramp study on the extracted 16x16 core sweeps linear VDDA ramps from 200 ns to 5 us at the four supply and temperature points, counts the marginal cells apart from the FHD, and sets the window of t_ramp and the step settings. The switch is sized to stay in that window.
     - The array ramp study on the extracted 16x16 array core, two dies, no noise (in runs/): worst restart FHD 7.0 % at 200 ns, 2.3 % at 500 ns, 3.1 % at 1 us, 5.5 % at 2 us and 15.6 % at 5 us; the window of t_ramp is 500 ns to 1 us, with steps of at most 0.1 ns inside the decision window and 5 ns outside; 4 marginal cells at 1 us and 0.1 ns, 3 to 7 a die between trapezoidal and gear at 300 ns. The supply bench row array_ramp on the extracted bensup_array: 457 to 704 ns against 400 to 800 ns, met at all 12 points (array power-up report in runs/). The step convergence check on the extracted bensup_array with mismatch, two dies at tt, 27 C, 1.8 V and ff, -40 C, 1.98 V: no cell differs between 0.1 ns and 0.05 ns in the decision window (step convergence report in runs/).

Later findings
--------------

Findings raised after design work started, each with its failing case on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR18
     - The offset staircase of 161 comparisons in one transient took a median of 9.1 s of CPU a run alone and 10.4 s of wall time a run inside CI. A clean-clone CI of 6b61f48 ran 280 offset samples in the spec stage and 240 in the sa_asymmetric fault, 94.5 of the 103.2 minutes of all its simulation runs, and took 31.0 min.
     - high
     - Each sample's flip is found by a search from a clean start (benches/offset.sp): two ends at -+200 mV, 10 halvings to a 0.39 mV bracket and six checks at the flip -+1, 5 and 20 mV, one 4.6 ns transient per decision with the inputs set by alter on DC sources. Ends that read alike or reversed, mixed checks, a result at the edge of the range and an undecided read fail the run. The staircase stays as the second simulation, on no row.
     - runs/ci_budget.md: a search run takes 2.26 s of CPU against 9.06 s for the staircase, timed alone back to back (25 %), the offset runs of the spec stage and the fault 23.6 run-minutes against 94.5, and the clean-clone CI of cf39a09 10.4 min. Also the search against the staircase on 8 extracted samples at sf and at ff high-RC, 1.62 V, -40 C (runs/sense_amp.md), the imposed-offset test of both benches and the tests of the search's post script.
   * - DR19
     - At 1.4 V, -40 C the trapezoidal ramp of the snm bench rang on the steep part of the butterfly, the curve turned back and the square finder refused it: 59 of 60 samples of the point-symmetric cell at fs.
     - medium
     - The snm bench integrates by the gear method and holds the forced node at 0 V for 1 us before the saved ramp, because gear alone still left wiggles of 0.1 mV at the first steps that turned 3 of 60 fs curves back. Every sample at every locked corner and crossing now gives a figure, and read_snm at ss moved by less than 0.003 mV.
     - runs/crossings.md (600 runs of 60 samples at ss, ff, fs and sf and the two R and C crossings, -40 and 125 C), the ramp against the dc sweep on 4 samples each at ss, ff and fs, 1.4 V, -40 C, within 0.23 mV (runs/read_snm.md), and the trapezoidal butterfly of fs sample 3 as a case that the finder must refuse beside the gear butterfly of the same sample that gives a figure (tests/benches/test_snm_square.py).
   * - DR20
     - bitcell_probe drawn 17x17 and extracted with R and C took 447 s for one 1.3 us ramp at 1 ns steps, against 41 s with C only and 26 s as a schematic.
     - high
     - The array core and the tile are extracted with C only, and every start-up, dies, ramp-study and window figure comes from that netlist. bitcell_probe, latch_pair and sense_amp keep R and C. R and C of the tile are simulated again in a second configuration outside CI.
     - bensup_array is extracted with C only like the array core, and its supply, determinism and step convergence runs use that netlist. Not built yet: the array ramp study, with one die at 1 us and at the fastest cold ramp on C only against R and C without noise, and the tile's R and C comparison (two dies at enrollment and at the worst restart point, the pattern test and the bitline bench). The 17x17 study of runs/probe17_startup.md used C only (signoff/probe17.toml).
   * - DR21
     - The staircase held SAE low for 1.6 ns between comparisons and always approached the flip from the 0 side. On the extracted sense_amp at 1.62 V, -40 C it read 2.1 to 4.4 mV above the search on 6 samples at sf and 1.5 to 3.4 mV above at ss; with a 12 ns period it read within 0.8 mV of the search.
     - high
     - The offset is taken from a clean start. The staircase's period is 12 ns. A history bench, on no row, decides after a full opposite decision: with 1.6 ns of SAE low the flip follows the last decision by up to 3.1 mV at ss, 1.62 V, -40 C, and a decision 2 mV from the flip reads wrong; with 5 ns the shift is at most 0.35 mV at every locked corner and supply-temperature point and does not depend on the last decision. The read cycle takes at least 5 ns of SAE low.
     - The history bench at tt, ss and ff, each at 1.62 and 1.98 V, -40 and 125 C and at its own point, and at sf, 1.62 V, -40 C (runs/sense_amp.md), with the tests of its post script. Not built yet: the tile's read cycle that uses the 5 ns.
   * - DR22
     - bitcell_probe drawn 17x17 and extracted with C only powered up 177 to 185 ones of 289 (61 to 64 %) at tt, 27 C with a 1 us ramp, against 144 and 154 for the schematic. Q coupled 0.040 fF more to VDD than QB and QB 0.031 fF more to VSS, while the totals differed by 0.8 %. With a 200 ns ramp at -40 C two dies gave 71 % ones.
     - high
     - The bitcell is redrawn point-symmetric, so every pair of couplings is equal by construction. The coupling of each line is reported, and total capacitance no longer is.
     - The coupling bench and the row coupling_balance on the extracted bitcell_probe (runs/coupling.md), and the 17x17 start-up study before and after the redraw, with the schematic plus the measured differences as the second simulation (runs/probe17_startup.md). Eight extracted dies of the redrawn cell gave 51.1 % ones at 1 us, 27 C and at 200 ns, -40 C, against 61.7 and 70.8 % for the first cell. Vertically adjacent cells of the redrawn cell power up alike 3 to 7 points more often than chance, because the pull-down gates of mirrored rows face each other (listed in runs/coupling.md).
   * - DR23
     - Two power-ups of one die of the extracted bensup_array in one run, tt, 1.8 V, without noise, differed in 3 bits at 27 C and up to 10 at -40 C, and the second ramp started 6 to 10 ns earlier at 27 C and 25 to 61 ns later at 125 C. With the first switch, a power-up 100 ns after a 1 us VDD ramp found the storage nodes at 62 and 51 mV. Enrolled at 27 C, 1.8 V, two dies restarted at 125 C differ from enrollment in 9.4 to 12.9 % before any noise, against 1.6 to 2.7 % for ideal ramps of the same length.
     - high
     - First part, the start state: the determinism bench prints the switch's and the sequencer's nodes and Q - QB of every cell at both rising edges of PWR_EN and at the start of each ramp. The cells were cleared; the switch's amplifier floated while the header was off, the wordline foot floated above VDD, the sequencer's second stage came back 5 to 19 mV short, the reference's bias nets ran beside VDDA and CI, and a fast VDD ramp let the release come before the reference had settled. The amplifier is held reset while HEN is low, the foot is held at VDD, each delay stage finishes its slow node, the bias nets are laid out between empty tracks, a READY timer on the reference holds the first release after VDD (1.3 to 3.2 us after PWR_EN over the grid, when PWR_EN rises 100 ns after a 1 us VDD ramp), and the dummy rows are bitcells on wordlines of their own, cleared with the array, where the edge dummies kept their state through the off time. The repeat went from 2 and 0 bits to 0 and 1 at 27 C, from 7 and 5 to 3 and 0 at -40 C, from 1 and 0 to 0 and 0 at 125 C, with every storage node within nanovolts of VSS and the switch's nodes within 1.7 mV at both edges; the step ladder moves the same cells at 0.1, 0.05 and 0.025 ns in the window, a fine step from 10 mV in the ramp's foot moves some of them but not four, and what decides those is not found, so array_determinism stays pending with those figures. Second part, the hot restart: the study on four dies of the repaired array (enrolled at 27 C, 1.8 V, restarted at 125 C, 1.62 V) gives 8.6 to 16.0 % for the array's own power-up and the same for the switch's waveform replayed with the header off, 4.7 to 7.8 % for an ideal ramp 50 ns after the release but 7.8 to 15.2 % for one 500 ns after it, and 2.0 to 5.1 % with the wordlines low and the storage nodes held at 0 V until the 50 ns ramp, so what the release leaves on the nodes, kept by a cold cell through the 600 to 700 ns before the switch's ramp and lost by a hot one, makes the hot restart. No repair yet.
     - The array start state report in runs/: the determinism bench at -40, 27 and 125 C with PWR_EN 100 ns and 10 us after a 100 us VDD ramp, the supply bench after VDD ramps of 1 us, 100 us and 1 ms with PWR_EN 100 ns, 1 us and 10 us later at -40 and 125 C, each before and after the repair, and the step ladder at -40 C, 1.62 and 1.98 V after it; array_determinism at -40, 27 and 125 C and array_off after a 1 us VDD ramp in CI; the tests of the state reader and its run script. The array hot restart report in runs/ with its steps so far (bit maps in runs/hot_restart/). Not built yet: the rest of the hot restart study (the R and C pair), its repair and the 20 dies, which stay in deliver:case:ramp_range.
   * - DR25
     - With mismatch array_clean fails at -40 C; a release soon after READY rises pulls READY low and starts over.
     - low
     - Documents: PWR_EN after VDD is up; first read at least 6.43 us later.
     - Supply bench read_wait_ns (array start state report).
