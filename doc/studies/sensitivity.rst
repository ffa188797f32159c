Sensitivity of the PSNM ratio on SKY130
========================================

The reference paper (Modeling SRAM Start-Up Behavior for Physical Unclonable Functions, Section IV) varies one parameter of one device of inverter 1 at a time on a 65 nm cell and finds that the NMOS threshold dominates L, W and oxide thickness. We repeated the comparison on the bitcell of this project (pull-down 0.64/0.15, pull-up 0.42/0.15) at tt, 27 C, 1.8 V. It is a comparison, not a pass mark.

Every figure below comes from the sensitivity run of ``make sensitivity`` on 2026-12-24, whose rows are in ``runs/sensitivity.csv``. Each variant was evaluated twice:

- model: the PSNM model of ``model/psnm.py``. For a threshold step the fitted threshold of the device is shifted. For an L, W or oxide step the device is refitted from ngspice sweeps of the changed device, with the same fit as the device table.
- ngspice: the transfer curves of the changed inverter 1 and the drawn inverter 2, whose slope -1 points give NM, NM' and the ratio in the same way.

A threshold step is a percentage of the fitted threshold (0.652 V for the pull-down, 0.643 V for the pull-up) and is applied in ngspice by a source in series with the device's gate. An oxide step scales toxe of a copy of the kit's subcircuit that the run makes in a temporary folder. The copy at scale 1 gives the kit's currents to 1e-16 A, and the kit's toxm, the reference at which its parameters were extracted, is left alone.

Ranges
------

We used the paper's ranges: threshold to plus and minus 15 % (steps of 2 % and the end points), L and W to plus and minus 12 % in steps of 2 %, oxide to plus and minus 30 % in steps of 10 %. The kit has no 1.8 V model under L = 0.15 um or W = 0.42 um, so L was only lengthened and the pull-up was only widened. The drawn cell sits at both minima, so a shorter or narrower device would be a different cell anyway.

Technology parameters
---------------------

Change of the PSNM ratio for a step of plus or minus 10 %, in percent:

.. list-table::
   :header-rows: 1

   * - parameter, device
     - step
     - model
     - ngspice
     - paper (65 nm)
   * - Vth, pull-down
     - +10 %
     - +8.07
     - +7.49
     - +6
   * - Vth, pull-down
     - -10 %
     - -8.30
     - -7.72
     -
   * - Vth, pull-up
     - +10 %
     - -2.20
     - -2.78
     - about half the pull-down's, opposite sign
   * - Vth, pull-up
     - -10 %
     - +2.27
     - +2.76
     -
   * - L, pull-down
     - +10 %
     - -1.27
     - -0.47
     - positive
   * - L, pull-up
     - +10 %
     - -1.16
     - -1.54
     - 1.4 in size, negative
   * - W, pull-down
     - -10 %
     - +1.10
     - +1.53
     - positive
   * - W, pull-down
     - +10 %
     - -0.70
     - -1.17
     -
   * - W, pull-up
     - +10 %
     - +0.66
     - +1.41
     - positive
   * - tox, pull-down
     - +10 %
     - +10.61
     - +9.86
     - half the threshold's
   * - tox, pull-down
     - -10 %
     - -11.10
     - -10.42
     -
   * - tox, pull-up
     - +10 %
     - -2.72
     - -3.47
     -
   * - tox, pull-up
     - -10 %
     - +3.07
     - +3.72
     -

Slopes of a straight-line fit over the whole range, in percent of ratio per percent of parameter:

.. list-table::
   :header-rows: 1

   * - parameter
     - pull-down, model
     - pull-down, ngspice
     - pull-up, model
     - pull-up, ngspice
   * - Vth (-15 to +15 %)
     - 0.819
     - 0.761
     - -0.224
     - -0.277
   * - L (0 to +12 %)
     - -0.120
     - -0.036
     - -0.114
     - -0.151
   * - W (pull-down -12 to +12 %, pull-up 0 to +12 %)
     - -0.091
     - -0.135
     - 0.065
     - 0.139
   * - tox (-30 to +30 %)
     - 1.091
     - 1.019
     - -0.294
     - -0.364

The model and ngspice agree within 1.0 percentage point of ratio for threshold, L and W steps, and within 2.7 for oxide steps of up to 30 %. Across all four parameters they agree on the sign of every step.

The noise margin min(NM, NM') grows by 1.43 % (model) and 1.00 % (ngspice) for a pull-down threshold 10 % higher, against 0.7 % in the paper. Like the paper, we find the technology parameters move the noise margin much less than the ratio.

What the kit itself varies
--------------------------

The kit's mismatch model (section tt_mm) draws an offset of the threshold for every device and has no mismatch term for L, W or oxide thickness (its deltox line is commented out in both 1.8 V devices). In the same run, 200 pull-downs and 200 pull-ups of ``model/mismatch.sp`` gave a threshold sigma of 33.6 mV and 25.6 mV. The kit's terms give 32.8 mV and 23.3 mV by hand, and a model test holds the simulation within 15 % of these.

.. list-table::
   :header-rows: 1

   * - device
     - one sigma
     - in % of the fitted Vth
     - ratio, model
     - ratio, ngspice
   * - pull-down
     - 33.6 mV
     - 5.16
     - +4.20 %
     - +3.90 %
   * - pull-up
     - 25.6 mV
     - 3.99
     - -0.89 %
     - -1.10 %

Window of Section IV.D
----------------------

25 % of cells lie within 1.593 % of the mean threshold for a sigma of 5 %, which the paper rounds to 1.6 %. A pull-down threshold moved by that much gives a ratio of 1.0130 and 0.9869 (model) or 1.0121 and 0.9879 (ngspice), against 1.005 and 0.995 in the paper. The bitcell's ratio is about 2.5 times as sensitive to the pull-down threshold as the paper's cell.

Supply and temperature
----------------------

For Section IV.C the pull-down of inverter 1 had a threshold 5 % above its fitted value at each point, with the device table's fit at that point.

.. list-table::
   :header-rows: 1

   * - change
     - ratio, model
     - ratio, ngspice
     - ratio, paper
     - noise margin, model
     - noise margin, ngspice
     - noise margin, paper
   * - 27 C to -40 C, 1.8 V
     - -0.011 %
     - -0.006 %
     - +0.07 %
     - +10.6 %
     - +6.1 %
     -
   * - -40 C to 125 C, 1.8 V
     - +0.062 %
     - -0.101 %
     -
     - -20.9 %
     - -13.2 %
     - -19.3 % (-40 C to 120 C)
   * - 1.8 V to 1.98 V, 27 C
     - +0.013 %
     - +0.052 %
     - +0.01 %
     - -2.18 %
     - +0.43 %
     - +1.7 %
   * - 1.62 V to 1.8 V, 27 C
     - +0.018 %
     - +0.032 %
     -
     - -2.21 %
     - +2.42 %
     -

What agrees with the paper
--------------------------

- The threshold is the parameter with the largest effect per sigma of the kit's own mismatch, and the only one the kit varies. The pull-down's threshold moves the ratio 2.7 (ngspice) to 3.7 (model) times as much as the pull-up's for the same percentage, against 2 times in the paper.
- The signs of the threshold and width effects: a higher pull-down threshold, a lower pull-up threshold, a narrower pull-down and a wider pull-up all favour 1.
- A longer pull-up favours 0, by 1.2 to 1.5 % for 10 %, against 1.4 % in the paper.
- Oxide thickness follows the threshold's trend: a thicker pull-down oxide favours 1 and a thicker pull-up oxide favours 0.
- Supply and temperature hardly move the ratio (under 0.11 %), and the noise margin falls as the temperature rises, by 21 % (model) and 13 % (ngspice) from -40 C to 125 C, against 19 % from -40 C to 120 C in the paper.

What does not agree
-------------------

- A longer pull-down favours 0 on SKY130, in the model and in ngspice, where the paper finds it favours 1. At L = 0.15 um the kit's nfet has a reverse short-channel effect: the fitted threshold falls from 0.652 V to 0.633 V at L = 0.168 um, and the constant-current threshold from 0.679 V to 0.652 V, so the longer device pulls down harder.
- Oxide thickness moves the ratio more than the threshold does for the same percentage (1.02 to 1.09 against 0.76 to 0.82 on the pull-down), where the paper finds it half as strong. A 10 % oxide step is, however, far outside what the kit varies.
- The model's noise margin falls by about 2 % for each 10 % of supply, while ngspice and the paper find that it rises. We have not traced the cause. It is not the supply span of the fit: with the 1.8 V fit held at all three supplies the model gives 0.639 V, 0.628 V and 0.615 V at 1.62 V, 1.8 V and 1.98 V. The ratio, which is what predicts the start-up value, moves by under 0.02 % with the supply in the model.

Not run
-------

The study ran at tt only, on the schematic devices, without the diffusion geometry or wiring of the extracted cell. Agreement of the model with simulated start-up of Monte Carlo cells is a separate study and is not part of this run.
