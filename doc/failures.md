# Design failures

Each failure met while designing, with its cause and its fix. The figures come from schematic
simulations made while designing on 2026-12-21 (scratch testbenches and `signoff sim` runs of single
testbenches), not from the sign-off run in doc/runs.md.

## Baseband

- **Wide single finger.** A 30 um single-finger PMOS carried a fifth of the expected current. The lv
  model clips the finger width near 10 um. Scaled devices now use ng = scale with fingers of 10 um or less.
- **Biquad DC gain 4.82 instead of 5, and Q 0.88.** The NMOS loads have only 0.3 V of drain and stay
  near gm/gds 29 even at L = 2 um, so the cells' output conductance loads both integrators. Q was
  restored to 1.0 through the C1/C2 ratio. The DC gain stays at 13.7 dB, inside the gain budget.
- **Detector bias switches starved at slow.** Series drain switches in the bias block had 0.54 V of gate
  drive and passed 6 uA instead of 7.8 uA. The detector copies are now switched at their gates.
- **CMFB fault run latched at slow.** With the sense inverted, gmin stepping latched one output to the
  rail and left a loop gain near zero. The cmfb testbench sets nodesets at the intended bias, so the
  inverted loop is measured there.
- **Testbench scripting.** `loop_$loop.txt` was read as a variable named `loop.txt` (fixed with
  `{$loop}`), and a 1 A / 1 V injection tripped the rsil current warnings (now 1 uA / 1 mV).
- **PTAT bias in a parameter.** `.param` cannot read `temper` in this ngspice. The PTAT reference is a
  behavioural current source in each testbench.

## RF path

- **Replica hold level at 0.64 V.** The NMOS of the driver's static copy had its gate on vdd_lo, so it
  fought the PMOS. Its gate now sits on vss and `hold` is at vdd_lo.
- **Steep duty control.** The first duty control stopped the LO below 0.5 V and did not suit a
  PMOS-input amplifier. It was replaced by starving the pull-up of the second stage, which reverses the
  sense (a lower duty voltage widens the window).
- **Replica switch against mixer switch.** Mixer units of 3.5 um against replica units of 1.75 um gave
  94 ohm against the expected 86.6 ohm, from narrow-width effects. The mixer now uses the replica's 1.75 um
  unit.
- **Servo DC gain far too low.** The lv NMOS keeps about 6 uS of output conductance even at L = 4 um, so
  the first amplifier's gain was about 16 and the loop gain about 1. A cascoded mirror raised the loop
  gain to 1.9, which removes only two thirds of the mixer-to-replica error. The error was first misread as
  a chopper offset.
- **Chopper residue grew with chopping rate** (+7.3% of Reff at 92 MHz, +4.9% at 26 MHz, +2.8% with
  chopping off, with the early amplifier). The ring oscillator was slowed with L = 2 um devices.
- **Dummy source drawn from four full-width units,** which made its capacitance far too large. It is one
  quarter-width unit now.
- **reff testbench sourced current into `ib`** instead of sinking it, so `duty` stuck at 0.
- **Bank switches as 87 separate devices a side.** The whole-circuit transient spent most of its time
  evaluating bank switches that never move during a run. Each bit is now one device with a 5 um finger
  for each unit, which cut the device count of a bank from 87 to 30.

## Tuning detector

- **DC-coupled square-law cells** responded to the DC difference between the mixer and replica nodes
  (about 0.3 mV of it equals one code). The cells are AC-coupled with an always-on gate bias.
- **Very high-value leakers** lost to gate leakage and left the gates at 0.555 V. They are 2.3 MOhm now.
- **Uncascoded subtracting mirror.** About 250 kOhm of output resistance made the integrator a follower
  with a -56 mV offset. A folded cascode replaced it.
- **Comparator offset from SR-latch loading,** which depended on the latch state. Equal inverters now sit
  between the StrongARM and the SR latch.
- **Injection output resistance of 42 kOhm** from a starved NMOS cascode at 0.3 V. Retuned cascode bias and
  finer fingers give 92 kOhm.
- **d_cosim bit order.** The port listed first maps to the vector's top bit, so the vectors now list the
  top bit first.
- **Offset of about five codes with the tones 45 degrees apart.** A squarer error that depends on the phase
  between main and replica tones (1.5 mV in phase, 152 to 425 mV at -45 degrees) was first blamed on the
  lossy loop filter, but a true integrator left it unchanged. An RC lattice all-pass in the attenuator now
  delays the replica tone by about 44 degrees, so both tones are in phase at target. The mechanism inside
  the squarer is not isolated.
- **Start transient read as about four codes.** The single trial integrated 0.5 us after the injection
  switched on. It now runs the full power wait and settling.
- **Balance moved by two codes with the filter state** in the stand-in's .ac, because the squarer loads the
  replica node differently. The .ac balance holds int_rst high.
- **The RC stand-in is meaningless at slow.** An rsil Reff does not follow the switch, which is about
  200 ohm instead of 101 ohm at slow.
- **Comparator offset against the LSB.** The first StrongARM (10 x 0.5 um pair, 0.13 um latch devices) had
  4.5 mV sigma at tt over 12 seeds, so one LSB (about 22 mV) was only 1.6 times its 3-sigma offset. A
  48 x 1 um pair on a weak tail and 16 x 1 um latch devices give 0.96 mV sigma at tt and 1.12 mV at fast.
  A PMOS-input StrongARM (4.9 mV sigma) and a very weak tail (no decision in 30 ns) were dropped.
- **Half the loop-filter capacitance** raised the LSB by only 18 to 26%, because the squarer's 2 MOhm output
  leaks the filter, and the filter's common mode drifted to 0.85 V at fast. Reverted to 1 pF.
- **The replica compresses at slow.** With the 1 MHz tone at its full level, the held-on switch's transient
  amplitude is 4.1% above its .ac value at slow, where its overdrive is low, while the mixer node matches
  .ac within 0.1%. Half the tone brings it to 0.9%. Not fixed. A smaller tone costs the LSB at fast, and
  the other cure (more overdrive, or a smaller switch share in the replica) is a change to the replica.

## Duty servo, second cut

- **Loop gain of 1.9.** A single amplifier stage into a capacitor to ground gave a gain of about 26. A
  second stage with a Miller capacitor raised the loop gain to 95 at tt and 75 at fast.
- **First-stage gain collapsed at slow and fast.** The output chopper's switches dropped 0.27 V at slow and
  the cascodes neared triode. Wider chopper switches and a narrower cascode bias diode restored it.
- **Start-up overshoot.** With duty preset to vss both stages saturated and duty overshot above the level
  where the LO stops, then crept back, for a 156 ns settle. A clamp that ties the second stage as a diode
  while lo_en is low gives 97 ns at tt.
- **Phase margin 47 degrees at fast** with a 0.15 pF Miller capacitor. 0.2 pF gives 55 degrees.
- **Chopper residue.** The remaining Reff error (+0.87% at tt, +1.89% at fast) averages the same in both
  chopper phases. Not solved. Break-before-make clocking of the output chopper is the next step.
- **The LO driver stops switching at slow (open).** The duty PMOS starves the second stage's pull-up, and
  at slow the ratio of that stage leaves the third stage without a full swing, so the gate stays high and
  the servo runs a limit cycle. A 0.6 um fixed pull-up with a 1 um pull-down made slow switch (Reff error
  +2.9%, servo margin 47.7 degrees) but took tt out of the servo's range (+8.6%, settle 196 ns), and
  0.45/0.7 and 0.3/0.75 left slow switching only between 0.3 and 0.4 V of duty. The driver is back at its
  tt-tuned ratio. A ratioed, starved stage is too corner-sensitive, and the duty control needs a stage
  whose edge moves with a bias current instead.
- **Whole circuit without an operating point at slow.** With the detector blocks powered down, the Newton
  iteration returned NaN at -40 C. A 1 TOhm shunt on every node (rshunt) lets it converge.

## Testbenches and sign-off

- **Sizing table read from the wrong columns.** The first gm/ID sweep saved device parameters only at the
  operating point and shifted its columns by one, and the gate capacitance left out both overlaps (0.38
  fF/um instead of 1.6 fF/um at L = 0.13 um). The sweep now saves every parameter and adds the overlaps.
- **Target code from the inverted bank law.** The first target_code scaled the pole with C instead of 1/C.
  Its test (1.3 MHz at code 32 must give code 51) caught it before any bench used it.
- **The whole-circuit receive transient ran past 20 minutes.** A 370 ns transient of the whole circuit
  took 14 to 21 CPU-minutes a run, against about 4 in the plan. The run limit is 30 minutes, the bank's
  switches became one device a bit, and the detector's full-LO bench was kept out of CI.
- **Rejection runs timed out at 30 minutes** in the first sign-off run, with four whole-circuit transients
  on a shared machine. The rejection now fits its pole on the calibration path and the time-outs are
  doubled.
- **The first complete sign-off run ended FAIL** because the rows it missed were not yet on the pending
  list. The list now carries each missed row with its figure.
- **The reff testbench fed the servo's bias from an ideal current source** in place of the bias block. It
  now takes ib_servo from the bias block, driven by the PTAT reference like the other testbenches.

## LO driver, second cut

These come from scratch testbenches of a driver pair with the mixer and the servo's gate loads, run on
2026-12-22 at tt, slow and fast (schematic).

- **Second stage too weak for slow.** A duty branch beside a second stage of 0.8 um devices gave no full
  swing at slow for any duty voltage, because that stage's edges took most of the 208 ps half period. The
  first two stages were made stronger (4/2 um inverter, 2 um fixed pull-up, 2.4 um series pull-down).
- **NOR enable stage at the input.** Its series PMOS made every rising n1, and so every falling gate edge,
  late at slow. With the duty branch off the gate stayed high for 255 ps of a period and its low level sat at
  84 mV. The enable moved into a NAND second stage behind a plain inverter.
- **Fixed pull-up against the duty range.** With a 3 um fixed pull-up the gate's high time at fast could not
  be narrowed below 221 ps at half swing, and with 1.5 um the gate did not reach the high rail at slow with
  the branch off. A 2 um pull-up leaves 157 to 203 ps with the branch off and 232 to 267 ps with it fully on.
- **Measures in netlist form.** A `.meas ... param=` line printed its value and then failed with
  "insertnumber: fails", which voids the run. The driver testbench now measures in its control block, takes
  levels from the supply with `$&`, and picks worst values with `abs`.

## Receive testbench

- **Coarser time step did not help.** Doubling the transient's maximum step left the whole-circuit record
  at the same CPU time, because the simulator's own step control follows the LO edges. The record keeps its
  step, and the CPU is saved by running one tone phase instead of two.

## Tuning detector, third cut

Scratch and `signoff sim` runs of the detector testbench on 2026-12-22 (schematic).

- **Balance -1.27 codes at tt** with the first cut of the new testbench. The attenuator sat at 1/sqrt(2)
  (0.7073 in circuit, -0.66 codes), and the squarer added -0.61 codes. The divider is now 10 + 49 + 10 units
  of rsil, 0.55% below 1/sqrt(2) with its load.
- **Squarer read the replica larger** (-0.6 codes at tt, -1.4 at slow). The held-on switches' even-order
  distortion puts a 2 MHz common mode on both nodes, which differs because only the mixer node carries the
  bank. At each chopper edge the cells' gate node carried one input's common mode to the other's coupling
  node. The square-law cells were cut to 6/0.25 um, so the gate node is about 20 fF, and the coupling
  capacitors were doubled. The squarer's share is now -0.15, -0.61 and -0.09 codes at tt, slow and fast.
- **Start transient on the AC-coupled inputs.** The 2.3 MOhm leakers gave a 4.5 us time constant, longer
  than a trial. They are 150 kOhm of rhigh now (0.6 us).
- **Chopper in front of the coupling capacitors** (tried, reverted). It passed the nodes' DC common-mode
  difference straight into the cells.
- **Injection compression at slow** (-0.45 codes, open). The main cell at the full tone compresses 0.5% more
  than the replica cell. Doubling its currents cut the compression six times but halved its output
  resistance, which moved the balance +0.65 codes at tt, so it was reverted.
- **Injection output resistance at fast** (+0.75 codes, open). About 38 kOhm against the 490 ohm nodes gives
  the mixer node a 0.56% larger share of the current.
- **Silent d_cosim failure.** When ngspice cannot load the controller's library it runs on with the digital
  outputs stuck and reports no error. The testbench now measures det_en and fails a decision in which it
  never rose.
- **Test stimulus artefact.** Common-mode test sources that started at a nonzero phase put a DC step on the
  AC coupling, which read as a -30 mV squarer error. They start at a zero crossing now.

## Drawn core

Found while drawing and checking mixer_core, replica, attenuator and cap_bank on 2026-12-22.

- **Magic stalled on the attenuator** for over 13 minutes. Metal1 via stacks at the capacitor connections
  gave infinite capacitances to distant nets, and ext2spice looped on them. The capacitor connections now
  stop at Metal3.
- **Latch-up distance** (LU.a, LU.b) in rows longer than 20 um. Substrate ties sit inside the rows, and
  n-well ties at both ends of the PMOS rows.
- **LVS short between a bank bit's gate nets.** A PMOS gate channel overlapped the NMOS one. Its position is
  now computed from the channel heights.
- **Small DRC errors** (TV1.d at the capacitors, M3.c1 at an orphan Via2). More TopMetal1 over the vias, and
  spines only on nets that appear in two channels.
- **Extracted C(63)/C(0) of 2.88** against 2.998 on the schematic, from Metal4 column lines running under
  other units. Each line now ends at its last unit and is narrower, which gives 2.92. The rest is Metal5 to
  substrate, which any layout has.
- **Extracted attenuator ratio 0.2% low**, from coupling between the outputs and from each output to its own
  side's divider node. Reordered tracks bring the loss to 0.1%.

## Duty servo, third cut

Scratch copies of the servo and reff testbenches and `signoff sim` runs on 2026-12-22 (schematic).

- **The old seed spread was not the amplifier's offset.** Seed 1 read -8.8% in the 150 to 170 ns window and
  -0.4% at 200 to 225 ns, so the chopped servo had not settled in the window, and shifting each amplifier
  group by its sigma moved Reff by less than 0.02%. The chopping was removed, and the amplifier's offset is
  now stored while lo_en is low.
- **Inputs connected at the lo_en edge drove the integrator into the rails,** because the sense nodes start
  30 mV away from their running levels. The inputs stay shorted for about 10 ns after lo_en rises.
- **Phase margin near 39 degrees** with a 50 fF Miller capacitor. The 12 um, L 4 um second stage put 0.4 pF
  on its input node. The second stage is 2 um, L 1 um at 10 uA now.
- **Dummy 1.5% away from the mixer at the same duty,** because 1 pF sense holds are small against the
  dummy's rf node. Holds of 4 pF bring it to 0.6%.
- **The servo's own sense current moved the mixer's Reff** by about 1% between 6 and 38 uA, through the
  loading of the gate lines. The sources are 10 uA.
- **Drivers and servo drew 1.825 mW at 2.48 GHz** with the new driver. Smaller servo currents give 1.789 mW.
- **The servo settles at the ends of the duty range at slow and fast** (0.13 V and 0.78 V), where the
  driver's gain in ps per mV falls about tenfold. Open. The driver's range must be centred so that the
  settled duty sits near mid-range at every corner.
- **The replica compresses at slow.** From 12 to 50 mV at the nodes it moves 6%, the mixer 1%, which gives
  -5.4% at the tone's level. Open.
- **Driver mismatch reads as resistance.** With only the two LO drivers mismatched, seed 1 moves the mixer
  +4.8%. Their phase mismatch gives the dummy an offset current, which a one-polarity comparison reads as
  resistance. Open. The next step is to reverse the sense current slowly with the amplifier's inputs
  swapped in step.
- **Threshold shifts that did nothing.** A delvto passed as an instance parameter had no effect while the
  kit's bondpad library was included. The shifts were run in decks without that include.

## Controller in the whole-circuit testbenches

- **trtol falls to 1 when XSPICE devices are present,** silently, which doubled the time points of the
  alignment run. Each deck sets `xtrtol=7` in its control block, which restores them.
- **A running clock in the start-up testbench** made every edge a breakpoint of the 20 us transient (18 s
  became 77 s). The clock is held low there, because the reference stops with the LO, and the reset is held
  through the supply ramp.
- **`>` in a control block is read as a redirect.** The testbenches use `gt`.

## Bank reach and sign-off

- **The first drawn bank did not reach the slow, hot end.** With 32 fixed units of 5.65 pF and about 5 pF of
  drawn bottom plates and wiring, the pole fitted at ss and 85 C needed a code 0.3 below code 0. Cutting the
  fixed section to 30 units then left the ff, -40 C end 0.2 codes short of code 63, and 31 units broke the
  bank array's symmetric placement. The bank keeps 32 fixed units, each shrunk to 5.47 pF, which leaves
  1.3 and 1.1 codes to spare at the two ends.
- **The attenuator's layout no longer matched** after its divider changed to 69 units, so LVS failed until
  the divider was redrawn in the schematic's mirrored order.
- **The first fresh-clone sign-off run ended SIGNOFF FAIL.** The LO driver's rows had no reason for a
  testbench that never uses {vdd}, which signoff treats as an error, and the servo's settling row, met at
  147 ns, was still on the pending list. The rows now state that the drivers run from vdd_lo alone.

## Tuning detector, fourth cut

From the detector testbench with `signoff sim` (extracted attenuator and replica, schematic elsewhere),
2026-12-22, at tt, slow and fast.

- **The injection cells divided their current differently into the two node impedances at fast**
  (+0.80 codes). Their cascoded outputs had 35 kohm there, and the main node, whose impedance is only half
  real at target, took 0.6% more of its cell's current than the replica node. Gain-boosted NMOS cascodes
  lift the output resistance to about 400 kohm at fast (the injection netlist's comment, from the scratch
  runs that sized it).
- **The main cell compressed more than the replica cell at slow** (-0.45 of the -1.02 codes), since the
  full tone swung its pair by a third of its current. The pair now runs at twice the branch current with
  bleeds that return the difference, so the tone swings each device by a sixth.
- **The squarers read the common-mode difference that the held-on switches leave between main and
  replica** (-0.61 codes at slow). Each squarer cell now has a reference pair at the centre of its own gates.
- **The injection tails reached triode at slow process and 85 C,** where the main cell then read 1.9% more
  than the replica cell by the injection netlist's comment (ss, 1.08 V, 85 C crossing: +1.61 codes). Tails of W/L 240, with a twelfth degeneration unit,
  bring that crossing to +0.69 codes.
- **The decision decks ran at trtol 1,** because XSPICE instances lower it silently; they set `xtrtol=7`
  now, and the controller has a 100 ps delay.
- **A target near the bank's end left two decisions on one code** (ff, 1.32 V, -40 C: target 61.6, so +1
  and +2 both fell on 63), and the balance fit refused them. A decision that the bank's end clips onto
  another code is dropped, and the outermost decision on that side counts for the sign.

## LO driver, duty range (open)

- **The servo settles at the ends of the duty range at slow and fast.** A sweep of the driver pair's high
  time against the duty voltage (the lo_driver testbench's deck with six duty levels, schematic, scratch
  runs, 2026-12-22), read at the duty voltages where the sign-off run's servo settled, gives the high time
  that the servo needs: about 260 ps at slow, 222 ps at tt and 208 ps
  at fast. At half the supply the present driver gives 188, 219 and 223 ps, so the fixed part of the stage
  would have to be wider at slow and narrower at fast, which no width ratio of one stage does.
- **A complementary pair of duty branches** (the PMOS branch doubled to 12 um, and an NMOS branch of 2.4 um
  beside the pull-down that narrows the high time as the duty voltage rises) moved the settling points from
  0.12, 0.36 and 0.59 of the supply (slow, tt, fast) to about 0.23, 0.42 and 0.53. The gain at those points
  was still 3.5:1 between slow and fast (about 390 against 110 ps per V), and at slow the run at the three upper duty
  levels gave no figure, as the deck does when a gate does not cross its measuring levels. Not taken.
- **A pull-down starved by a low-overdrive NMOS** (in series with the second stage's pull-down, its gate
  held by an ideal source in a scratch deck only, 0.6 to 0.95 V and 4 to 32 um) was meant to widen the high
  time at slow, where the threshold is high, more than at fast. It widened all three alike (at half the
  supply, about +30 ps at slow, +10 ps at tt and +7 ps at fast with 0.7 V and 16 um), fast too, while slow
  needs +72 ps and fast -15 ps; with 4 um at 0.55 and 0.65 V the slow and tt runs gave no figure. Not taken. The next step is to
  set the duty branch's strength from a bias current that tracks the switch threshold, and to weigh a
  servo whose integrator gain follows the driver's gain.

## Duty servo, fourth cut (open)

- **Driver mismatch still reads as resistance** (reff_match_mismatch, -8.9% to +5.0% over 8 seeds at tt).
  A dummy of two eighth-scale mixers with their gates crossed, so that each output has a switch on each LO
  phase, was drafted, together with a reff testbench that compares both current signs. No run of it
  with mismatch seeds ended, so there is no figure, and it was not taken.

- **The crossed-gate dummy fixes the pole but not the 12 mV figure (not merged).** A dummy of two
  eighth-scale mixers, the second with gate_p and gate_n swapped, each with its own source of two
  quarter-width rsil units and no wire capacitor (with 2.5 fF a node the settled mixer read 2.3% above
  the replica at tt), was run with `signoff sim signoff/fritunedpole.toml calibration --corner tt -j 2`
  on 2026-12-23 with the replica as it was before its switches moved. Over the eight seeds at tt the
  calibrated pole went from 0.804 to 1.134 MHz to 0.979 to 1.058 MHz, all inside, and the incremental
  Reff error from -4.2 to +11.8% to -2.0 to +0.4%, but reff_error_pct went from -8.6 to +4.7% to -19.6 to
  +7.9%. With only the drivers mismatched the mixer still carries about 2 uA of offset current, so the
  offset reaches the mixer from its own drivers, not through the servo, and a mean-voltage over
  mean-current figure at 12 mV reads it as resistance. The servo's step fit at tt refused the record
  (duty still creeping about 0.04 mV a ns before the step). It was not run at slow and fast seeds, nor
  with the present replica, so it is kept off the design for now. The next step acts at the mixer (the
  two drivers' high times set apart by a second loop) or judges the seeds on the incremental figure.

## Duty servo, fifth cut (open)

Calibration and servo testbenches with `signoff sim` and scratch ngspice runs of their decks, on the
extracted core, 2026-12-23 (doc/runs.md, duty servo with crossed dummy gates).

- **The 12 mV figure read the mixer's own offset current.** With the crossed dummy the servo sets the
  mixer's incremental resistance, but the two drivers' mismatch gives the switching mixer itself an offset
  current (-3.4 to +11.1 uA over the eight seeds at tt), and a mean voltage over a mean current at one 12
  mV level read it as resistance (-19.6% to +7.9% in the earlier try). The reff deck now measures at +12
  mV and with the level reversed and takes Reff from the difference of the two windows, and prints the
  offset current and the output offset it leaves (up to 5.5 mV) as figures of their own. Over the eight
  seeds the 12 mV figure is now -1.76% to +0.18%.
- **Two seeds still outside the 12 mV row at tt** (seed 1 at -1.05%, seed 4 at -1.76%). With one group's
  mismatch at a time (doc/runs.md, residue by source), what is left comes from four places of about the
  same size: the mixer's own switches against the replica (-0.4 to -0.5%), the dummy's switch thresholds
  against the copy's (-0.7% in seed 1's draw, +0.3% in seed 4's), the servo's current sources and their
  swap switches (+0.2 and +0.9%) and the amplifier (up to -0.3%), on top of the -0.31% that the crossed
  dummy reads without mismatch. At slow the sources alone move seed 1's figure by +2.55%. A slow reversal
  of the sense current with the amplifier's inputs swapped in step would cancel the sources' and the
  amplifier's part, which read as offsets at the sense nodes, but not the two threshold differences, which
  are real resistance differences. It was not built, because its reversal clock (a divider from the LO, so
  that every 10 ns window spans whole reversal periods, for example 100 MHz, far from 5 MHz) and the
  servo's step would both need new runs at every corner. The dummy's threshold part falls only with more
  gate area in the switching dummy, which costs driver power.
- **The servo's step fit refuses the record at tt.** `signoff sim signoff/fritunedpole.toml servo --corner
  tt` gives no phase margin, as in the earlier try of the crossed dummy: the averaged duty turns at about
  110 ns and creeps up about 0.041 mV a ns until the step at 160 ns, which the loop script refuses. With
  the dummy and copy nodes written out, the dummy's differential level undershoots the copy's by 31 uV at
  120 ns and returns to within 13 uV by 150 ns, so the loop itself ends on a slow tail. Taking the creep
  out as a straight line, for diagnosis only, the fit gives 46.6 degrees at 7.0 MHz, against 54.7 degrees
  with the quarter-scale dummy. The crossed dummy seems to raise the loop's crossover, which was not
  explained. A smaller integrator gain would lower the crossover, but the settling at slow (145 ns against
  150 ns) leaves no room for it, so the loop stays open with the duty range.
- **The quarter-scale dummy followed the mixer outputs' polarity.** Under the new reff deck, which holds
  the outputs reversed until 160 ns, the quarter-scale dummy of 1e733cc settled its duty at 412.3 mV and
  read -1.07% at 12 mV, against 425.0 mV and +0.04% under the old deck (scratch runs of both decks at tt,
  nominal). The mixer's output levels load the two drivers unequally, and the uncrossed dummy reads that
  as resistance. The crossed dummy settles at 422.6 mV and reads -0.31%. So the earlier reading that the
  crossed dummy sits about 0.5% below the quarter-scale one came from the deck's polarity, not from the
  rf-node capacitance, which the two dummies share within 0.1 fF. No wire capacitor was added.
- **A calibration run without the compiled model** stopped every case after its settled-servo run
  ("fritunedpole.osdi is missing"), because a fresh worktree had only run `make layout cosim`. The
  calibration testbench needs `make model` too.

## Testbenches and sign-off, second part

- **The servo's step fit after the replica change.** With the held-on copy's switch pairs at the vcm end,
  `signoff sim signoff/fritunedpole.toml servo --corner tt` gave no margin: the duty rose about 0.036 mV
  a ns over the 8 ns before the step at 130 ns, just over the fit's bound of a tenth of the 33 mV step
  over the record. The step now comes at 160 ns, with the record to 260 ns, and the margin is 54.7
  degrees at tt (56.9 with the old copy and the old step). At slow and fast the fit still refuses the
  record.
- **The first offset-tone record could not end in a session.** 1.5 us of settling and a whole 500 kHz
  period at about 4.5 CPU-seconds a ns took more than 4 CPU-hours and was stopped twice. The record is
  now 1 us of settling and half a period, fitted with a constant, a sine and a cosine, which a linear
  model of the chain puts 0.04 dB from the settled gain; it ended within the session.
- **A pending row dropped on a run before the last merge.** model_pole_agreement was met at slow (1.93%)
  at the content of c462804 and its pending row was removed; the replica change merged afterwards moved
  it to 2.119%, and the CI run at 7729a1b ended SIGNOFF FAIL on that row alone. The row is back on the
  list, and rows are now taken off only on the run of the commit that CI runs.
- **A power run without the controller's library** failed after ten minutes, because build/cosim was
  missing in that working copy and d_cosim could not load it. `make cosim` builds it, and the sign-off run
  builds it before any testbench.


## Calibration model

- **Steps of tens of ps after a search.** The first model decks ran a search in 0.2 s of CPU up to 28 us
  and then took 30 ps steps, 1 million time points and 7 CPU-minutes in all, once the controller sat in
  its done state. Giving the controller's d_cosim instance a 1 ns delay in place of 100 ps moved the
  collapse from about 29 us to about 33 us at fast, so the cause is not isolated. Each search now stops
  with `stop when` as soon as cal_done is high, and takes about 0.3 s.
- **Compression read from two levels under an offset current.** The mixer's Reff was first fitted as
  r0 (1 + c v^2) through the 12 mV and 50 mV levels, as the replica's is. With mismatch the switching
  mixer carries an offset current from its drivers, which two levels cannot tell from compression: at tt
  seed 6 the fit gave c = 72 /V^2 and a calibrated pole of 1.066 MHz, while the mixer's incremental Reff
  was 11.8% above the replica's, which puts the pole about 20% low. The mixer now takes its resistance
  between the two levels and that offset current, and the replica, which has no offset current, keeps its
  compression law.
- **A fitted negative compression could take the resistance to zero** under a large tone (tt seed 3 fitted
  c = -26 /V^2 with the first law, and its search had run 21 minutes when it was stopped). The law's
  factor is now kept above a half.
- **The model's pole against the fit at slow** (model_pole_agreement, 2.41% at slow against the project's
  2% in the sign-off run at d2ff4b7). The agreement testbench's fit on the fixed path ran its tone from
  160 to 306 ns, while the model takes the mixer from the reff record's windows at 150 to 170 and 200 to
  225 ns, and at slow the servo's duty is still ramping through both. Taking the model's resistance at
  one level in place of the chord between the two, from the same run's figures, did not help: the 12 mV
  level gave 0.54, 4.79 and 1.36% at tt, slow and fast, the 50 mV level 1.00, 2.98 and 1.38%. With the
  fit's tone at 96 ns (the receive's shorter start above) the fit's record spans 96 to 242 ns and covers
  both windows, and the row gave 1.12, 1.93 and 0.99% (`signoff sim signoff/fritunedpole.toml agreement
  --corner C --samples 0` at the content of c462804). It is met at slow by 0.07%, because the two now see
  the ramping servo over the same stretch, not because the servo settles. The servo's next cut is the fix. With the replica's switches moved to the vcm end (later the same day)
  the CI run of 7729a1b gave 2.119% at slow, a miss again; that is the third recorded attempt.
- **The bank's pair law missed code 63 by 0.025% with mismatch** (tt seed 3), over its 0.02% check, and
  the case gave no figure. The check allows 0.1% now, a tenth of the smallest LSB.

## Shorter LO-running records (not taken)

- **Receive from a settled servo.** The receive record was started from the state of a 200 ns quiet run
  of the fixed path (duty, the servo's integrator, stored offsets and hold capacitors, and both mixer
  outputs as initial conditions), with the tone 20 ns after the LO. At tt it gave 15.098 dB and 0.8949 MHz
  (15.089 dB and 0.8962 MHz before) in 20.4 CPU-minutes against 22.5, and at fast 15.194 dB and 1.0394 MHz.
  At slow the quiet run ended with the duty still moving 8.15 mV over its last 20 ns, and the record
  stopped on its 8 mV duty band (23.3 mV over the record). A first version that set only the servo's
  nodes left one mixer output near 0 V, and the duty fell 56 mV while it recharged. The saving was 2
  CPU-minutes at tt, and the change was not taken.
- **A short settled-servo run.** The reff deck without the replica (read instead at the same operating
  point with the LO stopped, which gives the full record's 493.889 and 496.378 ohm at tt) and with the tone
  window cut to 12 LO periods matched the full record within 0.04% at tt and slow, but moved
  reff_tone_error_pct at fast from -1.091% to -0.991%, the whole of a tenth of its margin. With the full
  windows it would save about 27% of the record, and it was not taken.
- **The receive tone from 96 ns (taken).** The receive record ran 160 ns of LO before the tone. With the
  tone at 96 ns and the 500-period record unchanged (`signoff sim signoff/fritunedpole.toml receive
  --corner C --samples 0`, 2026-12-23) the gain was 15.087, 15.093 and 15.181 dB at tt, slow and fast
  against 15.089, 15.111 and 15.180, at most 0.02 dB apart against a margin of 5 dB, and the untrimmed
  pole moved 0.03%, 0.26% and 0.17%. The record is 316 ns in place of 380, about 17% less CPU. At tt the
  servo settles at 73 ns, before the tone. At slow and fast the tone starts inside its 8 mV band's
  approach (147 and 126 ns in the reff record), so there the receive sees the servo's tail, as it already
  saw its slow ramp. A record of 350 periods was also run and not taken, because the specification asks
  for about 500 LO cycles (15.085, 15.085 and 15.162 dB).
- **A longer maximum step in the reff record.** The reff deck's transient takes its maximum step from its
  20 ps print step. With a 100 ps maximum (scratch runs of the sign-off run's decks, 2026-12-23) the
  record kept 47,312, 42,076 and 53,660 time points at tt, slow and fast against 47,352, 42,102 and
  53,637, and took 236, 232 and 279 CPU-seconds, because the LO edges and the truncation error set the
  steps, not the maximum. reff_error_pct moved from +0.030 to +0.038% at tt and from -0.990 to -0.933% at
  fast. There is no saving, and it was not taken.
- **The reff record's windows do not sit on a settled servo.** With the duty node written out, at slow the
  duty ramps about 0.6 mV a ns from 70 ns to the end at 225 ns, through both windows, and settle_ns =
  147.1 only marks where the ramp enters the band about the first window's mean. At tt the duty is flat
  from 140 to 172 ns, but rises about 10 mV after the step to the 50 mV level. Open, with the servo.

## Replica compression at slow

DC decks of the replica, the servo's held-on copy and the mixer's switch held on with its 200 ohm source
(scratch, no LO, gates at vdd_lo), and the calibration testbench's nominal case at each corner,
`signoff sim signoff/fritunedpole.toml calibration --corner C --samples 0 --at temp=T -j 1`, on the
extracted core and with `--schematic`, on 2026-12-23.

- **The replica's switch sits where the mixer's does.** The mixer's switch also runs from the output to
  rf, which reaches vcm through the 200 ohm source, and the far side of either switch follows the output
  by the source's share of the path (0.56 at slow, 0.78 at tt, 0.84 at fast). Per side, the replica's DC
  curve equals twice the mixer's on path within 0.3% over 60 mV either way. Fitted as
  R(v) = r0 (1 + a v + b v^2), both give r0 = 566.3 ohm and a = 2.11 /V at slow, with b = 8.4 and
  8.9 /V^2. The switch pair reads 156 ohm at -50 mV and 279 ohm at +50 mV about its 208 ohm, because at
  slow its gate is only a little above threshold (gm/ID about 7.4 at 0.78 V in the slow table, 4.0 at
  0.90 V at tt and 2.5 at 1.02 V at fast).
- **The replica is driven by a current and the mixer by a voltage.** A current moves the replica's
  resistance as b + a^2, while the mixer's 25 ohm voltage drive moves it as b - a^2. Between 12 and 50 mV
  the held-on path moves +3.23% under current drive and +1.03% under voltage drive at slow.
- **The reff testbench drives the replica harder than the mixer at slow.** Its test currents come from
  fixed voltages through about 17.5 kohm of rsil at slow, into a replica 15% above its tt value, so the
  replica sits at 15.7 and 68.5 mV a side where the mixer sits at 12.0 and 50.1 mV. There it moved +6.28%
  and the extracted mixer +1.75%. In a copy of the deck whose test voltages put the replica at the
  mixer's levels, the replica moved +3.16% and reff_tone_error_pct was -2.48% in place of -5.47%. At tt
  and fast the two sets of levels agree within 5%.
- **The schematic mixer compresses more than the extracted one.** From 12 to 50 mV the schematic mixer
  moved +2.35%, +1.03% and +0.28% at slow, tt and fast, the extracted mixer +1.75% and +0.46% at slow
  and tt. On the schematics the change below made the slow tone figure +1.23% from -3.94% and tt +2.38%
  from +1.96%, which at first read as an overshoot. The extracted core, which the sign-off simulates,
  reads as in the table.

The series pairs of the replica and of the servo's held-on copy now sit at the vcm end, with both rsil
copies between the output and the pairs, so a level moves only the switch's own drop and not its source.
r0 is unchanged. Between 12 and 50 mV under current drive the replica moves +0.29% in place of +3.23% at
slow and +0.01% at tt, and the copy between 5 and 20 mV +0.05% in place of +0.46%, which the settled
mixer inherits. The calibration testbench on the extracted core gave:

| Corner | | reff_error_pct | reff_tone_error_pct | reff_incremental_error_pct | settle_ns | code | pole_mhz |
|---|---|---|---|---|---|---|---|
| slow | before | -1.265 | -5.470 | -6.727 | 147.1 | 10 | 1.0654 |
| slow | after | -1.294 | -0.289 | +0.031 | 144.6 | 13 | 1.0003 |
| tt | before | +0.030 | -0.012 | -0.028 | 72.9 | 25 | 0.9929 |
| tt | after | +0.041 | +0.403 | +0.518 | 70.8 | 25 | 0.9943 |
| fast | before | -0.990 | -1.091 | -1.123 | 125.8 | 33 | 1.0148 |
| fast | after | -0.847 | -0.999 | -1.047 | 125.8 | 33 | 1.0157 |

The change was taken. The replica's layout in layout/core.py follows it (each pair's outer diffusions on
mid and vcm, the first rsil bar of each side from rep, the second to mid), the replica's own sign-off
passes DRC, LVS, extraction and its resistance row at all three corners (477.3 to 570.6 ohm), and the single-copy fault's
patch follows the new resistor lines. The 12 mV figure at slow and fast stays open with the servo's
range. Note that the reff rows are still DC stand-ins. The replica now barely compresses while the
mixer moves 1.5% between the levels at slow, and the detector drives the replica by a current at 35 mV
with the mixer node carrying the bank, so the row with a 1 MHz tone at those levels is what confirms
the change.

## Duty actuator, fifth cut

Scratch decks of one to eight driver pairs, each with a mixer_core (extracted) and the servo's
gate loads, at slow, tt, fast, ss at 85 C and ff at -40 C with fixed duty voltages (2026-12-23,
schematic drivers). The high time that each corner needs is read off the old driver at the duty where
the servo settled: 260.0 ps at slow, 223.0 at tt, 208.5 at fast (CI run at 7729a1b), 246.5 at ss, 85 C
and 217.3 at ff, -40 C (crossings at cb1971f). The runs table is in doc/runs.md.

- **The old branch's gain is fine where it settles, its range is not.** At the settling points the old
  branch gives 55 to 179 ps per V, but those points sit at 0.12 and 0.59 of the supply at slow and fast,
  where the integrator's output leaves its linear range and the step cannot be fitted.
- **An ideal current into a mirrored branch** (a scratch deck only) showed why no single branch strength
  fits. The high time grows with the log of the branch current, by about 23 ps for each e-fold at slow
  and 7 ps at fast, and slow needs 70 uA where fast needs 5 uA. A linear current control would give
  about four times the gain at fast that it gives at slow.
- **A stronger fixed pull-up** (4 um) beside the old PMOS branch, with a fixed tracking pull-down,
  centred slow but left tt and fast 13 to 20 ps of range at about 25 ps per V. Not taken.
- **A pull-down branch limited by a threshold-tracking bias (taken).** A stack of a PMOS diode, a
  diode-connected switch unit and 60 kohm of rsil sets a gate voltage (track) near vdd_lo less a PMOS
  threshold. It drives the tail of an NMOS branch beside the second stage's pull-down, whose middle
  device takes the duty voltage, so a higher duty narrows the high time as the old PMOS branch does. The
  tail carries about nine times less at slow than at tt, so the branch acts mainly at the faster corners,
  and its duty gate adds gain there, where the PMOS branch alone is weakest. With a 4 um fixed pull-up, a
  3 um PMOS branch and 6 um devices in the NMOS branch, every corner needs its high time at 0.49 to 0.54
  of the supply.
- **Gain at ss, 85 C (open).** There the PMOS and NMOS branches both turn over near mid-supply, and the
  gain is 195 ps per V against 65 to 102 at the other four corners, 3.0:1 against the 2:1 asked. Longer
  duty devices (0.26 um) made it worse (250 ps per V) and moved slow to 207. Narrower branches (3 and
  4 um) brought it to 122 but pushed fast to 0.65 of the supply at 34 ps per V. Not solved.
- **Power (open).** The NMOS branch and the stronger pull-up add gate and junction charge on n1 and n2.
  One pair at tt took 1.814 mW against 1.681 mW, and narrower branches that saved half of it cost fast
  its range. Drivers and servo are over the 1.8 mW budget at tt (doc/runs.md).
- **The servo's step at the hold level was not a small signal at slow.** With the duty centred, the
  closed loop's step at slow and fast still gave no margin: at slow the duty moved 0.25 V and was still
  rising at the end of the record, at fast it moved 13 mV and the settling tail before the step was a
  third of that. The held-on copy's switch has 0.15 to 0.2 V of overdrive at slow, so the 50 mV drop of
  the hold level moved it about fifteen times more than at fast.
- **A lift of the LO inputs is not corner-neutral either.** Lifting both LO inputs by 80 mV was meant to
  widen each pulse by the 4 ps that the input ramp gives. It widened the gates by 14 ps at tt, and at
  slow the duty ran to 1.075 V, the rail, so the 56.7 degrees fitted there is not a small-signal figure.
  In the driver deck 20 mV widened the gates by 11.2 ps at slow, 3.4 ps at tt and 1.9 ps at fast, since
  the first stages' crossings follow the input level most where their edges are slowest. The step is now
  15 mV at 200 ns, with the record to 300 ns so that fast's settling tail has died before it.

- **Fast still gives no margin, and tt has little (open).** With the 15 mV lift the duty at fast steps
  only 20 mV and drifts about 0.04 mV a ns before the step, so the fit refuses the record. At tt the
  margin is 50.6 degrees with the loop crossing at 7.2 MHz, since the branch's gain there rose from 91 to
  102 ps per V. Not changed in this cut. The next step is a Miller capacitor about 10% larger, which
  lowers the crossing in proportion, and a step that moves the duty alike at every corner.
- **The 12 mV figure is not the range (open).** With the duty centred, reff_error_pct is -0.99% at slow
  and -0.78% at fast, against -1.29% and -0.85% at the range ends, and +2.92% at slow at 85 C, where
  the servo also takes 169 ns to settle, as it did at that crossing before. The remaining error lies
  between the dummy and the mixer, not in the actuator.

A replica-side trim was estimated on paper and not simulated. With plain drivers the mixer keeps the
dead time that the duty branch now removes, about (need - 208.3 ps)/2 an edge: 26 ps at slow, 19 at
ss, 85 C, 7 at tt and 4 at ff, -40 C. At about 1% of Reff a ps, the trim device in the held-on copy and
its twin in the replica must span 0 to about +25% of Reff. At ss, 85 C the target then needs
32.7/1.19 = 27.5 bit units, four below C(0), and with a code to spare at each end the bank grows to
about 94.4/27.4 = 3.4:1, with the LSB at code 0 at 3.6% in place of 3.2%. The trims' mismatch and their
compression at the tone's level would join the random and systematic lines of the budget. Because the
tracking branch met the range, the bank was not redrawn.

## Tone-level comparison (built, not taken)

A reff testbench with the real 1 MHz tone was built and run on a working copy of 1e733cc on 2026-12-23,
before the crossed dummy and the tracking duty branch. It ran the switching mixer with the servo in the
loop, held its outputs at 12 mV, stepped them at 172 ns to the tone's negative peak and from 200 ns drove
a 1 MHz cosine through the same 25 ohm to the positive peak, about 50 mV a side. The replica ran on its
own with the LO stopped, its gates on a driver's hold output, fed through about 20 kohm with drives set
from a first operating point so that it sat at 12.00 mV and at 35.00 to 35.04 mV peak at every corner.
Each resistance at 1 MHz came from a fit of a constant, a sine and a cosine to voltage and current over
the half period from the negative to the positive peak.

- **It doubles the calibration testbench's CPU.** The mixer's record grew from 225 to 701 ns, and a
  calibration case went from 4.1 to about 9 CPU-minutes at tt (8.7 to 13.4 at the other corners and ends),
  about 300 CPU-minutes over 33 cases and about 45 more in the agreement, IIP3 and rejection testbenches.
  With CI already at about 336 CPU-minutes against the plan's 210, it was kept off main, and the stand-in
  row reff_tone_dc_level stays on the pending list. Its figures are in doc/runs.md (tone-level runs).
- **The replica sat above the mixer's levels at slow** in the present deck: fixed drives through about
  17.5 kohm of cold rsil put it at 15.7 and 68.5 mV where the mixer sat at 12.0 and 50.1 mV. The
  operating-point drive of the tone deck removes this.
- **The mixer compresses more than the replica (open).** From 12 mV to the tone the replica moved +0.10%
  at slow and the mixer +1.56%, because the mixer switch's source follows the output through rf (DC curves
  in doc/runs.md, compression by device). The reff testbench's 25 ohm drive also holds each output's mean
  at its level, while the injection cell's current into the bank lets it move by the even-order term. A
  rough scratch run at slow with the outputs driven through 2 kohm gave +5.8% from 12 mV to a 56.9 mV
  tone. So the tone row, even with the tone, would read the mixer several per cent low at slow against
  what the detector sees. The next step is a current-fed tone at the mixer outputs and then a replica whose
  compression matches the mixer's under that drive.
- **The model's pole at slow moved further from the fit** when its mixer took the resistance at the tone:
  `signoff sim signoff/fritunedpole.toml agreement --corner slow --samples 0` gave 2.543% against 2.119%
  in the CI run at 7729a1b. The receiver's pole wants the small-signal resistance and the detector the one
  at the tone, so the model's mixer needs both.

## Crossed dummy and tracking duty branch together (open)

Verification runs of the two changes merged, 2026-12-23 (doc/runs.md, crossed dummy with the tracking
duty branch).

- **The servo's margin at tt fell to 49.9 degrees** with the 100 fF integrator, because the crossed dummy
  and the tracking branch's higher gain at tt both raise the crossing. A 110 fF integrator gave 52.6
  degrees at tt in a scratch copy and is now drawn; slow and fast were not rerun with it. At slow the
  response after the 15 mV lift does not settle inside the record, and at fast the duty still drifts
  before the step, so the row stays open at both.
- **Slow seeds got worse.** The crossed dummy puts every tt and fast seed inside the calibrated-pole row,
  but 5 of 8 slow seeds fall outside (0.919 to 1.149 MHz, against 3 of 8 before). At slow the servo's
  current sources alone move a seed's Reff by about 2.5% (doc/runs.md, residue by source), and the tone
  level compresses the mixer more there. The sense-current reversal, which would cancel the sources' part,
  is the next step.
- **The model's pole at slow moved to 4.99% from the fit** (2.12% before), while tt and fast improved to
  0.60% and 0.18%. The model's mixer takes its resistance from the reff deck's windows, and at slow the
  mixer's resistance moves most with the level, so a single resistance cannot serve both the small-signal
  pole and the tone. Not solved.
- **The 110 fF integrator moved the model's pole agreement at slow** from 4.99% to 9.91% in the CI run at
  feb787f, while the model's pole stayed at 0.710 MHz: the slower servo is still moving in the fixed-path
  fit's record at slow, which moves the fit. It also raised the margin at slow to 67.4 degrees. Not
  changed; the fit's record must start from a settled servo.
- **The tracking duty branch lowered the receive gain** by 0.4 to 0.8 dB (14.26 to 14.73 dB in the CI run at
  feb787f, against 15.07 to 15.18 dB before), still 4 dB above the limit. Its cause was not looked into.

## Held code and the hot crossings (documents)

- **A held code does not follow temperature.** At a held code the pole follows the untrimmed spread
  (1.057, 0.885 and 0.767 MHz at -40, 27 and 85 C at tt, model, CI run at feb787f), so a code searched at
  27 C and held to either temperature end leaves 0.92 to 1.08 MHz. The calibration testbench searches
  afresh at each temperature end and never holds a code, and the documents said only that the pole is
  tuned at power-up. The datasheet and README now ask for a new search after a supply change or 5 C of
  temperature. No circuit change.
- **The duty servo rings at ss, 1.08 V, 85 C (open).** Whole-circuit runs at the hot crossings, made
  outside the project's recorded runs, showed the duty ringing after lo_en, most with ss transistors, less
  at tt and with ff transistors at 1.08 V. The sign-off corners ring little or not at all. The servo's
  step has not been run at those crossings. The pending list and the datasheet now say so.
