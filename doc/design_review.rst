Design review
=============

The plan was reviewed against the specification before design work began, by hand calculation from the
plan and the kit's model files, with no simulation. A second reading of the plan added two cases on the
duty servo, and a third review of the drawn core added the last nine rows. Each row gives the failing case, its severity, the fix now in the design (or the reason for
none) and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Held-on replica against the switching mixer at slow (ss, 1.08 V, -40 C). The switches conduct only
       above vcm + Vth (about 0.93 V) while the drivers cross near 0.54 V, so each edge loses 5 to 14 ps
       of the 208 ps half period and the calibrated pole lands 8 to 16% low at slow and 6 to 9% high at fast.
     - high
     - Duty servo in the LO drivers: a DC-biased dummy mixer is trimmed to draw the same mean current as a
       held-on copy, and the mixer inherits that conduction window.
     - settled reff run of the calibration testbench (mixer against replica); detector_sign, servo_phase_margin and
       calibrated_pole rows
   * - Charge carried by the rf node. About 50 fF moved between the outputs every half period acts as a
       shunt near 6 kOhm on each side, which does not scale with rsil and moves the calibrated pole +5% at
       slow and 85 C and -4% at fast and -40 C.
     - high
     - The servo's dummy mixer carries the same rf-node capacitance, so the servo corrects it. The
       datasheet bounds the capacitance that the LNA may add at rf.
     - settled reff run with the rf node as drawn, and the reff deck at the crossings
   * - Bank reach at fast and -40 C. A 2.7:1 bank with the target at code 24 reaches only 1.64 times up,
       while the untrimmed pole is 1.67 to 1.77 MHz.
     - medium
     - A 3.0:1 bank with the target near code 24 (1.76 down, 1.70 up). The 3.2% LSB at code 0 is in the
       pole budget. The specification's "about 2.3:1" is widened, and the datasheet says why.
     - calibrated_pole_temperature row; receive fits at the process and temperature ends
   * - LO driver power. A 45 ohm switch with 30 ps edges at slow needs drivers that take 1.7 to 2.9 mW,
       and the total reaches 2.1 to 3.4 mW against 2.5 mW.
     - medium
     - The switch takes about 20% of the resistance, and the servo relaxes the edge requirement. Drivers
       and servo are budgeted at 1.5 mW at 2.48 GHz.
     - power row, run at 2.48 GHz
   * - Power-up without LO. With lo_p and lo_n static one switch stays open, its bank side stays near 0 V,
       and the biquad input sees 0.3 V differential and clips.
     - medium
     - lo_en low holds both switches on, so both outputs sit at vcm. The IP powers up in that state.
     - startup row (supply ramp with lo_en low)
   * - Switch mismatch missing from the pole budget. The kit draws length mismatch once per instance, so
       a single 0.13 um switch carries about 1.8% sigma of resistance and the worst-case sum reaches 9.3%.
     - medium
     - Each switch is eight or more repeated unit instances (0.8% at 3 sigma), never m=.
     - calibrated_pole_mismatch row
   * - CPU of a whole CI. A 3.5 us detector transient of the whole circuit takes over 30 minutes, and CI
       needed 45 to 61 minutes on 8 cores.
     - high
     - The detector deck holds only the calibration path with one gm_cell as the mixer's load, and its two
       decisions run side by side. Calibration takes Reff from a short switch transient.
     - CPU time of each testbench at tt and the CI wall time of every landing, recorded in doc/runs.md
   * - The duty servo needs 150 ns after lo_en, but a 20 ns Reff window either sees an unsettled duty or
       a preset one. A preset duty gives every seed a mixer that matches its replica, so a servo that
       really settles 5% off would leave the pole 10% off while the calibration row still passes. The power
       window had the same fault.
     - high
     - The reff testbench measures from 160 ns after lo_en with the servo in the loop, and the power
       testbench averages from 162 ns. No testbench presets the duty. The calibration model is not built
       yet, and its entry on the pending list carries the rule that each seed's Reff comes from the settled
       servo.
     - reff_match, reff_match_mismatch and servo_settle rows (the project's own); power row
   * - The servo's amplifier offset. With a 50 mV step a 1% current difference is at most 0.5 mV at the
       amplifier input, against about 3 mV of 3-sigma offset for an ordinary amplifier, which would leave
       the mixer about 6% from the replica and the pole about 12% off.
     - high
     - The servo's amplifier is chopped at both ends, and switches on the LO phases swap each excitation
       source between the dummy and the held-on copy, so source mismatch cancels to first order.
     - reff_match_mismatch row (8 fixed seeds at tt)
   * - The LO driver barely opens a switch at slow (ss, 1.08 V, -40 C). The gates never fall below 0.61 V
       and mostly stay above 0.85 V, because the duty device starves the second stage in series, so both
       switches conduct nearly all the time and the mixer gain is -8 dB.
     - high
     - The driver was redesigned: a NAND enable stage after a plain inverter, a duty branch beside the
       second stage's pull-up (never in series), and a last stage at fan-out near 2. The gates swing within
       50 mV of each rail at every corner and at any duty voltage.
     - lo_driver_low and lo_driver_high rows (the project's own); conversion_gain and servo rows at slow;
       the crossings in doc/runs.md
   * - The servo misses its budget under mismatch. Over 8 seeds the mixer sits -9.0% to +13.3% from the
       replica at tt and -73% to +10% at slow, against 1%, because 1% of Reff is a few tenths of a mV at
       the sense nodes and the chopping did not cancel the amplifier's offset.
     - high
     - The residue was broken down by device group (doc/runs.md). The chopping was replaced by an offset
       stored while lo_en is low, and the held-on copy is built like the replica. The spread left (-8.9% to
       +5.0% at tt) comes from the two LO drivers' mismatch and is still open.
     - reff_match_mismatch row (the project's own); calibrated_pole_mismatch row
   * - Switch threshold mismatch does not average over repeated units. The main switch carries about
       2.0 mV of sigma and the half-width replica switch 2.9 mV, so the pole moves 2 to 4% at 3 sigma at
       slow against 0.8% budgeted.
     - high
     - The replica's switch and the servo's held-on copy have static gates, so each unit is built as two
       units in series, four times the gate area at the same conductance. The pole budget carries the
       thresholds in its random line.
     - calibrated_pole_mismatch row, whose model takes each seed's block simulations
   * - The pole budget counted the servo residue once. With every line at its bound a seed at slow and
       85 C lands at 1.084 MHz, and the table put code 0 at the wrong corner.
     - medium
     - The servo holds the mixer within 0.5% of the replica at the corners, random lines add as a root sum
       of squares at 3 sigma, the attenuator sets the balance half an LSB low, and the total is 7.1% at
       code 0 (slow process, 85 C).
     - reff_match row at 0.5% (the project's own); the three calibrated-pole rows
   * - The detector check compared a large-signal decision with a small-signal target. The stand-in
       balanced 1.4 codes off its .ac target at tt and 4.5 codes at slow, where the held-on switch
       compresses at the tone's 50 mV.
     - high
     - The detector bench takes its target from short transients of the stand-in network at the tone's
       own level, decides at -2, -1, +1 and +2 and prints the balance in codes. The injection cells'
       gain-boosted outputs and wider pair current, and a common-mode reference in each squarer cell,
       bring the balance to +0.10, +0.05 and +0.11 codes at tt, slow and fast (sign-off run at commit
       c542613, attenuator and replica extracted, schematic elsewhere; doc/runs.md).
     - detector_sign row; the project's balance row
   * - A full-LO detector decision costs about seven CPU-hours, far beyond a CI run.
     - high
     - The calibration is checked in three parts that meet at the mixer nodes: the detector with a
       held-on stand-in, the mixer against the replica, and the join in the model. One full-LO decision
       pair at tt is a make target whose progress is recorded.
     - detector_sign, reff rows, the calibrated-pole rows, and the full-LO record in doc/runs.md
   * - The servo's phase margin came from an averaged model of the dummy, and read -95.5 degrees at slow
       without saying whether the loop or the model failed.
     - medium
     - The phase margin is fitted from the closed loop's step response on transistors with the switching
       dummy in the loop (56.9 degrees at tt in the sign-off run at commit c542613, mixer_core and replica
       extracted). The averaged model was dropped to save CPU. At slow and fast
       the servo settles at the ends of the driver's duty range and the fit refuses the record, which is
       still open; a complementary pair of duty branches left a 3.5:1 gain between slow and fast in
       schematic scratch runs and was not taken (doc/failures.md).
     - servo_phase_margin row
   * - The CPU plan did not close at the measured rates. At 2.2, 4.6 and 0.7 s of CPU a ns the old table
       needed at least 275 core-minutes, over two hours on 2 cores.
     - medium
     - The receive bench runs one tone phase, aligned to the drivers' delay from a 10 ns quiet run of the
       same deck, in place of two phases in quadrature.
     - CPU of each testbench at tt and the CI wall time, in doc/runs.md
   * - The test command does not set up. On a fresh machine `make test` stopped with "No module named
       pytest", because only the CI script installed the Python packages.
     - medium
     - `make test` installs requirements.txt before it runs pytest.
     - the README's two commands in a fresh clone with an empty HOME
   * - The duty control cannot centre the servo at slow and fast. It settles at 0.13 V and 0.78 V of the
       duty node, the ends of the branch's range, where its gain falls about tenfold, and leaves the mixer
       1.3% and 1.0% from the replica.
     - high
     - A pull-down duty branch whose tail follows the switch threshold now centres the duty at 0.49 to
       0.54 of the supply at slow, tt, fast, ss at 85 C and ff at -40 C. Its gain still varies 3.0:1 (ss
       at 85 C) against 2:1, and the servo's step gives no margin at slow and fast (doc/failures.md). A
       replica-side trim was estimated on paper only (a 3.4:1 bank).
     - servo_phase_margin and reff rows, calibration testbench at every corner
   * - The drivers' mismatch reads as resistance: -8.6% to +4.7% of Reff over eight seeds at tt, up to 19%
       of pole.
     - high
     - Open. The dummy now has crossed gates, and the 12 mV figure comes from a reversed pair of windows
       with the mixer's offset current printed apart. Over eight seeds at tt the calibrated pole is 0.960 to
       1.053 MHz and the 12 mV figure -1.76% to +0.18%, two seeds outside. The reversal of the sense current
       is not built (doc/failures.md).
     - reff_match_mismatch, calibrated_pole_mismatch
   * - The replica compresses where the mixer does not: 6% against 1% from 12 to 50 mV at slow, 11% of
       pole, which the detector's held-on stand-in cannot see.
     - high
     - The replica and the servo's held-on copy now carry their switch pairs at the vcm end. At slow the
       replica had read 6.3% between the reff deck's levels because its current feed put it at 15.7 and
       68.5 mV a side and its gate drive is low; after the move reff_tone_match is -0.29% at slow and the
       calibrated pole 1.000 MHz (CI run at 7729a1b). A deck with the real 1 MHz tone was built and run but
       not taken, because it doubles the calibration's CPU. It showed the mixer, not the replica, as the part
       that compresses (its switch's source follows the output through rf), and more so under the
       detector's current drive than under the deck's 25 ohm (doc/failures.md, tone-level comparison).
     - reff_tone_match, calibrated_pole rows
   * - A reversal of the full offset current at a 5 MHz crossover ripples Reff by about 5% and folds a 5
       MHz blocker onto DC.
     - high
     - Open, with the reversal above: the offset current is to be removed at its source first, and the
       reversal rate kept off 5 MHz.
     - servo_settle, reff rows, rejection
   * - The pole budget carried the servo at the 12 mV test level, not at the tone's level (9.1% in all at
       slow, 85 C, code 0).
     - high
     - One line, mixer against replica at the tone's level within 0.5% of Reff. The calibration testbench
       feeds the model both levels.
     - reff_tone_match and the calibrated-pole rows
   * - A replica-side trim leaves the bank three codes short at ss and 85 C.
     - high
     - The actuator comparison is to include ss at 85 C and ff at -40 C, and a trim would take a bank of
       about 3.4:1.
     - the calibration testbench's untrimmed code at the temperature ends
   * - A looser tolerance hides the reff figures: 1e-3 moved reff_error_pct from +0.03% to +0.90% at tt.
     - high
     - reltol 1e-4 stays on the reff, servo, detector-target, per-seed and pole-fit runs, which the
       calibration testbench and its settled runs use.
     - each testbench's tolerance in doc/runs.md
   * - The CPU table left out the calibration's detector runs, about 116 core-minutes more.
     - medium
     - Each case's detector parameters come from short block runs (about 25 s at tt), and the reff figures
       from the calibration testbench's own settled runs. The settled run itself (about 4 minutes a case)
       still puts CI above the table: about 332 CPU-minutes at 7729a1b against 210, on the pending list.
     - each testbench's CPU at tt and the CI wall time in doc/runs.md
   * - The settling row passes at slow on a node still drifting: the duty ramps about 0.55 mV a ns to the
       end of the record.
     - medium
     - Open. Rerun with the duty written out, which confirmed the ramp at slow and a 10 mV rise after the
       level step at tt (doc/failures.md). Settling is to be judged against the end of a longer record.
     - servo_settle, reff rows at slow
