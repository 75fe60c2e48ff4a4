# Runs

Each figure below names the run that made it and says what it was simulated on. "Schematic" means
transistors with junction areas and estimated wire loads. "Extracted" means that mixer_core, replica,
attenuator and cap_bank come from their drawn layouts (capacitance only) while the rest stays schematic,
which is what every run of signoff/fritunedpole.toml does since the core was drawn.

## CI run of 2026-12-23, at commit 7729a1b

`.ci/run` on a fresh clone of 7729a1b with an empty HOME (CI=true), on the 8-core machine while the
offset-tone record held one core, took 60 min 48 s of wall time and about 332 CPU-minutes (19,918 s of
user time of the run and its children), against 420 at d2ff4b7 and the plan's 210. It passed 175 tests.
attenuator, mixer_core and replica ended SIGNOFF PASS, cap_bank SIGNOFF OPEN (MIM.gR), and the whole
circuit SIGNOFF FAIL with exit 1: 24 of its 29 rows met, every failing row on the pending list except
model_pole_agreement, whose row had been taken off after the run at c462804 (doc/failures.md). All four
planted faults were caught. Figures on the extracted core, schematic elsewhere; "model" rows from the
Verilog-A model with the controller:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| receive_typical, conversion_gain (dB) | 15.066 | 15.073 | 15.182 | at least 10 |
| calibrated_pole (MHz, model) | 0.9943 (code 25) | 1.0003 (code 13) | 1.0157 (code 33) | 0.92 to 1.08 |
| calibrated_pole_temperature, -40 and 85 C (MHz, model) | 0.9942, 0.9832 | 1.0003, 1.0038 | 1.0175, 1.0157 | 0.92 to 1.08 |
| calibrated_pole_mismatch, 8 seeds (MHz, model) | 0.790 to 1.170 (5 outside) | 0.817 to 1.169 (3) | 0.903 to 1.114 (3) | 0.92 to 1.08 |
| calibration_time (us, model) | 21.576 | 21.576 | 21.576 | at most 100 (50 stretch) |
| rejection at the searched code (dB) | 41.742 | 44.277 | 39.283 | at least 32 |
| iip3 (dBVrms, model) | +7.564 | +5.178 | +8.959 | at least -15 |
| model_agreement (%) | 0.514 | 1.072 | 0.344 | at most 5 |
| model_pole_agreement (%, project row) | 1.386 | 2.119 | 1.024 | at most 2 |
| detector_sign, detector_balance (codes) | 0, +0.033 | 0, -0.105 | 0, +0.061 | 0; -1 to 1 |
| cmfb_phase_margin (deg) | 90.149 | 90.426 | 89.848 | at least 50 |
| servo_phase_margin (deg) | 54.712 | no value | no value | at least 50 |
| startup (us) | 1.683 | 2.009 | 1.528 | at most 10 |
| power (mW, reltol 1e-3) | 1.955 | | | at most 2.5 |
| input_noise, stretch (nV/rtHz) | 21.29 | | | at most 25 |
| reff_match, reff_tone_match (%) | +0.041, +0.403 | -1.294, -0.289 | -0.847, -0.999 | 0.5; 1 |
| reff_match_mismatch, 8 seeds at tt (%) | -8.393 to +4.038 | | | -1 to 1 |
| servo_settle (ns) | 70.8 | 144.6 | 125.8 | at most 150 |
| logic_bench, logic_reset, flow_violations | 0, 0, 0 | | | 0 |
| flow_slack_slow, flow_slack_fast (ns) | 0.342, 0.112 | | | at least 0 |

CPU against the plan's table, from the command testbenches' own count of their child processes in this
run, and for the plain decks from `signoff sim signoff/fritunedpole.toml BENCH --corner tt -j 1` under
`time` at the content of 3e1f279 (power there at 1e-4; at 1e-3 it took 374 s), in minutes:

| Testbench | tt | All corners and cases in CI | Plan |
|---|---|---|---|
| receive | 20.4 | 65.2 | 45 |
| rejection | 7.3 | 23.2 | 15 |
| calibration (33 cases) | 4.1 | 147.6 | 80 |
| iip3, agreement | 4.3, 8.6 | 14.0, 27.5 | 13 |
| detector | 4.3 | 13.5 | 12 |
| servo | 4.1 | | 15 |
| power, startup, cmfb, noise, lo_driver, comparator | 6.2, 0.37, 0.02, 0.09, 0.31, 3.1 | | 10 |
| logic, reset, flow | 0.02, 0.01, 1.4 | | 5 |

The faults' reruns took 542 s of wall time, most of it the replica fault's three calibration runs. The
calibration testbench alone is above its share because each of its 33 cases runs a settled reff record of
about 4 CPU-minutes, whose length follows the servo's settling (doc/failures.md, shorter LO-running
records); ci_cpu_budget stays on the pending list.

## CI run of 2026-12-23, at commit feb787f

`.ci/run` on a fresh clone of feb787f with an empty HOME, CI=true, on 8 cores with nothing else running:
exit 0 in 67 min 18 s of wall time and 24,376 s of user time (about 406 CPU-minutes), 179 tests passed.
attenuator, mixer_core and replica SIGNOFF PASS, cap_bank SIGNOFF OPEN (MIM.gR), fritunedpole SIGNOFF
OPEN with 23 of 29 rows met and 3 of 3 faults caught (676 s). The core is extracted, the rest schematic;
the calibrated-pole, IIP3 and corner rows are the model's. README and the datasheet quote this run.

| Figure | tt | slow | fast |
|---|---|---|---|
| gain at 500 kHz, code 32 (dB) | 14.695 | 14.257 | 14.726 |
| calibrated pole (MHz), code | 0.9988, 25 | 1.0134, 13 | 1.0137, 33 |
| pole at -40 C and 85 C (MHz) | 1.0032, 0.9874 | 1.0134, 1.0650 | 1.0219, 1.0137 |
| pole over 8 seeds (MHz) | 0.935 to 1.041 | 0.919 to 1.149 (5 out) | 0.959 to 1.063 |
| reff_error_pct, reff_tone_error_pct (%) | -0.52, -0.03 | -1.34, -1.26 | -0.84, -0.70 |
| settle_ns | 116.1 | 95.0 | 125.8 |
| servo phase margin (deg) | 52.581 | 67.391 | no fit |
| model_pole_agreement, model_agreement (%) | 0.750, 0.290 | 9.911, 4.851 | 0.168, 0.001 |
| rejection at 5 MHz (dB) | 41.813 | 44.406 | 39.340 |
| IIP3 (dBVrms) | 7.549 | 5.139 | 8.965 |
| detector wrong decisions, balance (codes) | 0, +0.033 | 0, -0.105 | 0, +0.061 |

Power 2.084 mW at tt, CMFB margin 89.8 deg at worst, start-up 2.01 us at worst, noise 21.29 nV/rtHz.
The new duty branch lowered the gain by 0.4 to 0.8 dB against the run at 7729a1b.

CPU against the plan's table (core-minutes, from each testbench's own count of its child processes;
the rest from the run's total):

| Testbench | Plan | This run |
|---|---|---|
| receive | 45 | 82.6 |
| rejection | 15 | 29.4 |
| calibration | 80 | 183.7 |
| iip3, agreement | 13 | 44.6 |
| detector | 12 | 14.8 |
| servo, power and the other plain decks, logic, flow, layout, faults | 45 | about 51 |
| total | 210 | about 406 |

No long background run (offset tone, full-LO decision) was started in this session.

## Crossed dummy with the tracking duty branch, 2026-12-23

`signoff sim signoff/fritunedpole.toml calibration --corner C -j 2 --out build/v/cal_C` for tt, slow and
fast, and `signoff sim signoff/fritunedpole.toml servo --corner C` and `agreement --corner C --samples 0`,
on 2026-12-23 in a working copy with both the crossed dummy and the threshold-tracking duty branch and the
100 fF integrator (extracted core, schematic elsewhere). The slow corner's -40 C case and the fast
corner's 85 C case repeat their corners and gave the same figures, so they are left out of the table.
reff_tone_error_pct here is still the DC level of 50 mV.

| Case | Code | Pole (MHz) | reff_error_pct | reff_tone_error_pct | Mixer offset (uA) | settle_ns | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 0.9987 | -0.54 | -0.02 | -0.10 | 112.3 | 4.74 |
| tt, -40 C | 36 | 1.0033 | -0.52 | -0.21 | -0.06 | 93.1 | 5.03 |
| tt, 85 C | 18 | 0.9878 | -0.26 | -0.06 | -0.16 | 144.1 | 4.42 |
| tt, seed 1 | 25 | 1.0065 | -1.13 | -5.06 | +9.37 | 104.6 | 4.60 |
| tt, seed 2 | 23 | 1.0406 | -1.06 | -1.88 | +2.75 | 112.3 | 4.53 |
| tt, seed 3 | 23 | 1.0325 | -0.36 | +0.65 | -0.97 | 114.2 | 4.34 |
| tt, seed 4 | 28 | 0.9352 | +1.00 | +4.87 | -6.98 | 109.8 | 4.07 |
| tt, seed 5 | 24 | 1.0205 | -1.18 | +3.10 | -7.65 | 106.9 | 4.50 |
| tt, seed 6 | 25 | 1.0178 | -2.11 | -4.25 | +5.45 | 105.6 | 4.24 |
| tt, seed 7 | 26 | 0.9761 | +0.13 | +0.88 | -0.90 | 111.3 | 4.24 |
| tt, seed 8 | 27 | 0.9541 | +0.43 | +2.53 | -3.13 | 113.8 | 4.27 |
| slow | 13 | 1.0137 | -1.32 | -1.27 | -0.03 | 87.3 | 4.30 |
| slow, 85 C | 4 | 1.0258 | +2.50 | -2.23 | +0.49 | 169.0 | 3.86 |
| slow, seed 1 | 11 | 1.0921 | -4.31 | -5.04 | +1.16 | 71.3 | 4.14 |
| slow, seed 2 | 9 | 1.1493 | -4.15 | -3.38 | -1.52 | 83.5 | 4.05 |
| slow, seed 3 | 10 | 1.0821 | -0.97 | -2.01 | +2.29 | 92.7 | 4.02 |
| slow, seed 4 | 16 | 0.9193 | +1.82 | +5.16 | -6.06 | 95.0 | 3.70 |
| slow, seed 5 | 11 | 1.0687 | -2.91 | -1.47 | -1.97 | 90.3 | 3.69 |
| slow, seed 6 | 11 | 1.1156 | -5.93 | -7.26 | +2.93 | 35.0 | 3.75 |
| slow, seed 7 | 13 | 1.0061 | -0.31 | +0.76 | -2.60 | 79.6 | 3.84 |
| slow, seed 8 | 15 | 0.9527 | +0.76 | +2.38 | -3.12 | 93.7 | 3.69 |
| fast | 33 | 1.0138 | -0.87 | -0.71 | -0.33 | 123.5 | 5.67 |
| fast, -40 C | 60 | 1.0229 | -0.89 | -0.76 | -0.31 | 120.4 | 6.73 |
| fast, seed 1 | 33 | 1.0148 | -0.81 | -5.78 | +11.22 | 119.6 | 5.31 |
| fast, seed 2 | 31 | 1.0470 | -0.82 | -2.86 | +4.49 | 125.2 | 4.96 |
| fast, seed 3 | 30 | 1.0630 | -0.76 | -0.20 | -1.26 | 128.7 | 4.88 |
| fast, seed 4 | 36 | 0.9589 | -0.01 | +3.84 | -7.79 | 123.9 | 4.98 |
| fast, seed 5 | 31 | 1.0533 | -1.11 | +1.23 | -5.85 | 121.0 | 4.97 |
| fast, seed 6 | 33 | 1.0219 | -1.55 | -4.11 | +5.80 | 121.4 | 4.93 |
| fast, seed 7 | 34 | 0.9939 | -0.36 | +0.20 | -1.40 | 122.1 | 4.94 |
| fast, seed 8 | 35 | 0.9774 | -0.13 | +1.25 | -3.22 | 122.9 | 5.01 |

- Calibrated pole: met at every corner and temperature end (0.988 to 1.026 MHz). Over seeds all 16 at tt
  and fast are inside, and 5 of 8 at slow are outside (0.919 to 1.149 MHz).
- Servo: 49.905 degrees at tt (5.9 CPU-minutes); at slow the loop script found that the response does not
  settle inside the record after the step, and at fast that the duty still moves before it. A scratch
  copy with a 110 fF integrator gave 52.581 degrees at tt, and that capacitor is now drawn; slow and fast
  were not rerun with it. Drivers and servo took 1.938 mW at 2.48 GHz at tt.
- Model's pole against the fit at code 32: 0.603% at tt, 4.985% at slow and 0.180% at fast (7.7, 6.7 and
  9.2 CPU-minutes); model_agreement 0.235%, 2.381% and 0.004%.
- The calibration cases took 3.7 to 6.7 CPU-minutes each, about the same as before.

## Duty servo with crossed dummy gates, 2026-12-23

The servo's switching dummy is two eighth-scale mixers, the second with gate_p and gate_n swapped, so each
dummy output has a switch on each LO phase and a mismatch between the two drivers moves both outputs
alike (circuits/duty_servo.spice). The held-on copy keeps its series pairs at the vcm end. Switch width,
source conductance and gate load stay at a quarter of mixer_core, so the dummy's Reff equals the mixer's
by construction.

Each eighth's source is two quarter-width rsil units in series (1580 ohm), because rsil is at its 0.5 um
minimum width. That pair carries twice the capacitance of the quarter-scale dummy's single 790 ohm unit,
where an eighth would need half. We compared the rf nodes by an AC run at 2.4 GHz with the switches off
(tt, the extracted mixer_core with the testbenches' 200 ohm rsil source):

| Node | Capacitance (fF) | Scaled to the mixer (fF) |
|---|---|---|
| mixer rf, with its 200 ohm source | 81.6 | 81.6 |
| one eighth, four 1.75 um junctions and the 1580 ohm pair | 10.7 | 85.6 |
| the two eighths together | 21.4 | 85.6 |
| quarter-scale dummy of main, with its 5 fF cap_cmim | 21.3 | 85.2 |

Each eighth already carries 0.5 fF more than an eighth of the mixer's rf node, and the two together carry
what the quarter-scale dummy did with its wire capacitor, so no wire capacitor is placed at rfa or rfb.
Note that the mixer's figure includes the testbench's source, which in the receiver is the LNA's output.

The reff deck now holds the mixer outputs 12 mV from vcm with the differential level reversed from 150 to
160 ns and the right way round from 161.7 to 171.7 ns, two windows of 24 LO periods, and takes Reff from
the difference of the two windows, for the replica as well. The mixer's offset current, its
differential current at zero differential level, is printed as mixer_offset_ua, and the DC offset that
it leaves across Reff at the open outputs as mixer_offset_mv. The level resistors went from 25 to 2.7
ohm, so the outputs follow the reversal on the bank's 318 pF within about 1 ns. The step to the tone's
level at 172 ns and its window are unchanged, and the record stays 225 ns long. At tt, nominal, the deck
took 262.0 CPU-seconds before (old deck, quarter-scale dummy, which reproduced CI's +0.041%) and 256.8
after (scratch ngspice runs of the calibration testbench's deck on a shared machine), so its cost in CI's
33 calibration cases does not change. The calibration case at tt took 4.03 CPU-minutes against CI's 4.1.

### Calibration at tt

`signoff sim signoff/fritunedpole.toml calibration --corner tt -j 2 --out build/cal_tt` (extracted core,
schematic elsewhere), 11 cases in 45.9 CPU-minutes (2,755 s of user time) and 24 minutes of wall time
on two cores. "Before" is the CI run at 7729a1b above, and for the incremental figure the calibration run
of the replica's vcm-end change (doc/failures.md, replica compression at slow):

| Case | Code | Pole (MHz) | reff_error_pct | reff_tone_error_pct | reff_incremental_error_pct | settle_ns | Offset (uA) | Offset (mV) |
|---|---|---|---|---|---|---|---|---|
| tt (before / now) | 25 / 25 | 0.9943 / 1.0001 | +0.041 / -0.31 | +0.403 / -0.07 | +0.518 / -0.07 | 70.8 / 75.8 | -0.10 | +0.05 |
| tt, -40 C (before / now) | 36 / 36 | 0.9942 / 0.9973 | +0.34 | +0.45 | +0.45 | 118.7 | -0.06 | +0.03 |
| tt, 85 C (before / now) | 18 / 18 | 0.9832 / 0.9861 | -0.31 | +0.02 | +0.05 | 124.4 | -0.09 | +0.05 |
| tt, seed 1 | 25 | 1.0071 | -1.05 | -3.89 | -0.85 | 75.6 | +6.65 | -3.25 |
| tt, seed 2 | 23 | 1.0365 | -0.58 | +1.23 | -0.24 | 85.0 | -3.25 | +1.60 |
| tt, seed 3 | 22 | 1.0528 | -0.23 | +1.73 | +0.19 | 76.8 | -3.40 | +1.67 |
| tt, seed 4 | 26 | 0.9941 | -1.76 | -1.00 | -1.34 | 79.3 | -0.96 | +0.46 |
| tt, seed 5 | 24 | 1.0112 | +0.09 | +1.83 | +0.54 | 79.5 | -2.88 | +1.42 |
| tt, seed 6 | 26 | 0.9849 | -0.61 | -5.35 | -0.32 | 75.2 | +11.12 | -5.46 |
| tt, seed 7 | 25 | 1.0033 | -0.79 | -0.97 | -0.37 | 74.7 | +1.08 | -0.53 |
| tt, seed 8 | 27 | 0.9603 | +0.18 | +0.75 | +0.52 | 77.2 | -0.65 | +0.32 |

Over the eight seeds the calibrated pole runs from 0.960 to 1.053 MHz, all inside 0.92 to 1.08 MHz (CI:
0.790 to 1.170 MHz, five outside). reff_error_pct runs from -1.76% to +0.18% (CI: -8.39% to +4.04%), with
seeds 1 and 4 outside the row's 1%. The mixer's offset current runs from -3.4 to +11.1 uA, the same per
seed as with the old dummy, and its output offset from -5.5 to +1.7 mV. reff_tone_error_pct spreads from
-5.3% to +1.8% over the seeds, because the tone-level window is still a DC level, where the offset
current reads as resistance. Without mismatch the 12 mV figure moved from +0.04% to -0.31% and the
incremental figure from +0.52% to -0.07%. The quarter-scale dummy of 1e733cc under the new deck reads
-1.07% (incremental +0.91%) with its duty at 412 mV, against 423 mV for the crossed dummy, so the change
at tt comes from the deck's reversed start and not from the crossed dummy (failures, duty servo, fifth
cut).

### Calibration at slow and fast

`signoff sim signoff/fritunedpole.toml calibration --corner C --samples 0 -j 1` for slow and fast, which
also run each corner's temperature ends (the slow corner is at -40 C and the fast one at 85 C, so one end
repeats the corner). CI is the run at 7729a1b, and the incremental figure before is that of the
replica's vcm-end change (doc/failures.md, replica compression at slow):

| Case | Code (before / now) | Pole (MHz) | reff_error_pct | reff_tone_error_pct | reff_incremental_error_pct | settle_ns | Offset (uA) |
|---|---|---|---|---|---|---|---|
| slow | 13 / 13 | 1.0003 / 1.0047 | -1.29 / -1.41 | -0.29 / -0.59 | +0.03 / -0.40 | 144.6 / 144.6 | -0.07 |
| slow, 85 C | 4 | 1.0038 / 1.0048 | +0.14 | -1.02 | -1.06 | 169.0 | +0.33 |
| fast | 33 / 33 | 1.0157 / 1.0166 | -0.85 / -0.92 | -1.00 / -0.90 | -1.05 / -1.14 | 125.8 / 126.2 | -0.42 |
| fast, -40 C | 60 | 1.0175 / 1.0211 | -1.14 | -0.60 | -0.67 | 145.8 | -0.59 |

At slow and fast the nominal figures move by at most 0.12% at the 12 mV level and 0.3% at the tone's
level, and the calibrated pole by at most 0.44%. The incremental figure at slow moved from +0.03% to
-0.40%, the same direction as at tt. The 12 mV row stays open at slow and fast, where the servo settles
at the ends of the duty range, and at slow and 85 C the servo settles at 169 ns.

### Residue by source

Seed 1's settled reff deck, written by the calibration testbench at tt, run again by hand with ngspice
(one thread, the record cut at 172 ns after the 12 mV windows, about 3.3 CPU-minutes each) with mm_ok=0
on every kit device outside the named group, so that only that group keeps its mismatch. At slow the same
deck runs with the slow corner's mismatch libraries, -40 C and 1.08 V. The kit draws mismatch only for
devices with mm_ok=1, so one group alone gets other draws than the same group in the full seed, and the
testbench's own devices carry none. "Before" is the quarter-scale dummy of 1e733cc with the new reff
deck, "after" the crossed dummy. Both use the reversed 12 mV figure. The "none" row after, at tt, is
the calibration testbench's nominal case; at slow both "none" rows are scratch runs, and the slow
"after" one equals the calibration testbench's slow case.

| Groups with mismatch | Devices |
|---|---|
| drivers | both lo_driver instances |
| dummy | the dummy's switches and sources |
| copy | the held-on copy's switches and sources |
| amplifier | servo_amplifier, and the servo's enable, delay and ripple filter |
| sources | the servo's current sources, source-swap switches and bias, and the bias block |
| mixer, replica | mixer_core, replica (seed 1 and 4 at tt, after only) |

Seed 1 at tt:

| Mismatch on | reff_error_pct (before / after) | Mixer offset, uA (before / after) | Duty, mV (before / after) |
|---|---|---|---|
| none | -1.08 / -0.31 | +0.03 / -0.10 | 412.2 / 422.6 |
| every device | -1.81 / -1.09 | -0.54 / -0.59 | 421.5 / 432.7 |
| drivers | -3.47 / -0.36 | -2.06 / -2.52 | 366.6 / 427.3 |
| dummy | -1.16 / -1.03 | +0.09 / -0.13 | 410.9 / 412.5 |
| copy | -1.02 / -0.35 | +0.02 / -0.17 | 413.4 / 423.9 |
| amplifier | -1.15 / -0.64 | +0.02 / -0.19 | 411.7 / 421.3 |
| sources | -0.95 / -0.08 | -0.01 / -0.11 | 417.6 / 428.5 |

Seed 1 at slow:

| Mismatch on | reff_error_pct (before / after) | Mixer offset, uA (before / after) | Duty, mV (before / after) |
|---|---|---|---|
| none | -1.52 / -1.41 | -0.00 / -0.07 | 92.9 / 96.9 |
| every device | -4.23 / -3.63 | -0.88 / -1.03 | 90.3 / 106.4 |
| drivers | -1.85 / -1.36 | -0.41 / -0.54 | 80.1 / 94.3 |
| dummy | not run / -1.82 | not run / -0.08 | not run / 83.6 |
| copy | not run / -1.30 | not run / -0.08 | not run / 100.8 |
| amplifier | not run / -1.28 | not run / -0.07 | not run / 101.1 |
| sources | not run / +1.14 | not run / -0.16 | not run / 153.1 |

Crossed dummy at tt, seeds 1 and 4, with the mixer and the replica as groups of their own:

| Mismatch on | reff_error_pct, seed 1 | seed 4 | Mixer offset (uA), seed 1 | seed 4 |
|---|---|---|---|---|
| mixer_core | -0.81 | -0.73 | -0.12 | -0.26 |
| replica | -0.32 | -0.34 | -0.11 | -0.11 |
| dummy | -1.03 | -0.04 | -0.13 | -0.11 |
| copy | -0.35 | -0.34 | -0.17 | -0.19 |
| amplifier | -0.64 | -0.32 | -0.19 | -0.15 |
| sources | -0.08 | +0.61 | -0.11 | -0.11 |

The residue tables use other draws than the calibration testbench's seed 1, so their "every device" row
differs from its -1.05%. With the quarter-scale dummy the drivers alone moved the 12 mV figure by 2.4%
and the duty by 46 mV. With the crossed dummy they move it by 0.05% and the duty by 5 mV, while the
mixer keeps its own offset current of about 2.5 uA from the drivers, which now stays out of the figure.
What is left is spread over the mixer's switches against the replica, the dummy's switch thresholds
against the copy's, the servo's current sources and swap switches, and the amplifier, each up to 0.3 to
0.9% in seeds 1 and 4, on top of the -0.31% without mismatch. Note that the "before" rows read about 1%
low throughout, because the quarter-scale dummy follows the mixer outputs' polarity, which the new deck
reverses at 160 ns (failures, duty servo, fifth cut).

At slow, seed 1 reads -3.63% with every device mismatched (-4.23% before). Against the -1.41% without
mismatch the drivers alone move the figure by +0.05% (by -0.33% before), the dummy by -0.41%, the copy
and the amplifier by about +0.1%, and the servo's sources by +2.55%, with the duty at 153 mV in place of
97 mV. The groups do not add up to the whole seed, whose draws differ, and the mixer and the replica
were not run as groups at slow. The servo sits near the bottom of its duty range there, where its gain
is lowest, so a small offset at the sense nodes moves the duty far. The quarter-scale dummy's dummy,
copy, amplifier and sources rows at slow were not run, for time.

### Servo phase margin

`signoff sim signoff/fritunedpole.toml servo --corner tt` on the crossed dummy gives no phase margin: the
loop script refuses the record because the averaged duty creeps up about 0.041 mV a ns from 110 ns to the
step at 160 ns. The same deck, run again by hand to 160 ns with the servo's nodes written out (170
CPU-seconds), shows the dummy's differential level 31 uV below the copy's at 120 ns and still 13 uV below
at 150 ns, so the loop ends on a slow tail. With the creep taken out as a straight line, for diagnosis
only, the fit gives 46.6 degrees with the fitted loop crossing at 7.0 MHz, against 54.7 degrees in CI
with the quarter-scale dummy.

## Tone-level runs, 2026-12-23 (not taken)

`signoff sim signoff/fritunedpole.toml calibration --corner C --samples 0 -j 2 --out build/cal_C` (tt with
-j 2, slow and fast with -j 1) on 2026-12-23 in a working copy of 1e733cc with the tone-level reff testbenches (doc/failures.md,
tone-level comparison, built and not taken), on the extracted core, before the crossed dummy and the
tracking duty branch. The mixer's figure at the tone is its resistance at 1 MHz
over the half period from the negative to the positive peak. The "before" figures are the CI run at
7729a1b, where the mixer outputs and the replica were held at DC levels.

| Case | reff_error_pct (12 mV) | reff_tone_error_pct, before | reff_tone_error_pct, tone | Mixer at 12 mV, at the tone (ohm) | Replica at 12 mV, at the tone (ohm) | Tone levels (mV) | Code, pole (MHz) | settle_ns |
|---|---|---|---|---|---|---|---|---|
| tt | +0.035 | +0.403 | -0.281 | 493.91, 492.37 | 493.74, 493.76 | 49.75, 35.00 | 25, 1.0024 | 71.0 |
| tt, -40 C | +0.498 | | +0.020 | 414.33, 412.39 | 412.27, 412.31 | 49.95, 35.00 | 36, 1.0019 | 123.1 |
| tt, 85 C | -0.219 | | -0.449 | 569.02, 567.72 | 570.27, 570.28 | 49.61, 35.00 | 18, 0.9911 | 124.4 |
| slow | -1.273 | -0.289 | +0.176 | 559.16, 567.90 | 566.37, 566.90 | 50.30, 35.04 | 13, 1.0045 | 144.6 |
| slow, 85 C | +0.259 | | -0.418 | 720.03, 715.31 | 718.17, 718.31 | 49.70, 35.01 | 4, 0.9991 | 169.0 |
| fast | -0.892 | -0.999 | -1.532 | 472.94, 469.89 | 477.19, 477.20 | 49.61, 35.00 | 33, 1.0207 | 126.0 |
| fast, -40 C | -0.763 | | -0.999 | 331.87, 331.09 | 334.42, 334.43 | 49.80, 35.00 | 60, 1.0245 | 145.4 |

The slow corner's -40 C case and the fast corner's 85 C case repeat their corners and gave the same
figures. From its 12 mV value to the
tone the replica moves by at most +0.10% (slow), while the mixer moves by +1.56% at slow and -0.31%,
-0.64% at tt and fast. At tt and fast the mixer reads lower at the tone because its 12 mV figure carries
its offset current (-0.15 and -0.33 uA differential, 0.3% and 0.64% of the 12 mV current), which the
tone's fit leaves in its constant term. The tone row is met at tt and slow and at their temperature ends,
and missed at fast (-1.53%) and at fast and -40 C (-1.00%), where the servo settles at the end of its duty
range and leaves the mixer below the replica.

CPU of one calibration case, from the testbench's own count of its child processes:

| Case | Before (CI, 7729a1b) | Tone |
|---|---|---|
| tt | 4.1 | 9.02 |
| tt, -40 C and 85 C | | 10.07, 8.65 |
| slow, slow at 85 C | | 9.19, 9.31 |
| fast, fast at -40 C | | 10.39, 13.39 |
| repeats of slow and fast | | 9.56, 13.41 |

The mixer's record grows from 225 ns to 701 ns, the half tone period with 28 ns of approach after the
12 mV window, and drops the replica, so it costs about 0.74 CPU-seconds a ns against about 1.0 before. The
replica's two runs with the LO stopped take under 2 s together. A whole period of tone would cost about
6 more CPU-minutes a case. At 33 cases the calibration testbench would take about 300 CPU-minutes in place
of 148, and the agreement, IIP3 and rejection testbenches, which run the same record at each corner,
about 45 more. Of those three only the agreement testbench was run with the tone, at slow: 2.543% (model pole 0.7037 MHz against the fit's 0.6862 MHz) in 14.6 CPU-minutes.

## Compression by device, 2026-12-23

DC sweeps of the held-on paths with the LO stopped (scratch decks on the corner headers of
`signoff sim signoff/replica.toml replica_resistance --corner C`, extracted replica, the servo's held-on
copy and mixer_core from their schematics, gates at vdd_lo). The mixer's path is one switch held on with
its 200 ohm source to vcm, the held-on stand-in of one output. Each curve is fitted over 50 mV either way
as R(v) = r0 (1 + a v + b v^2), with v the output's level from vcm. The last three columns are the
change of the fundamental's V/I from a 12 mV tone to the level given, computed from the DC curve.

| Path | Corner | r0 (ohm) | a (/V) | b (/V^2) | 35 mV tone, current drive | 50 mV tone, voltage drive | 50 mV tone, current into the bank |
|---|---|---|---|---|---|---|---|
| replica, one side | slow | 566.3 | +0.47 | +1.00 | +0.10% | +0.14% | |
| replica's switch pairs | slow | 205.5 | +1.30 | +2.76 | | | |
| servo's held-on copy, one side | slow | 2224 | +0.49 | +1.05 | +0.11% | +0.14% | |
| mixer path, held on | slow | 283.1 | +2.16 | +9.05 | +1.16% | +0.77% | +2.06% |
| mixer switch alone | slow | 102.7 | +5.96 | +24.95 | | | |
| replica, one side | tt | 493.7 | +0.06 | +0.04 | +0.00% | +0.01% | |
| replica's switch pairs | tt | 93.9 | +0.33 | +0.23 | | | |
| mixer path, held on | tt | 246.9 | +0.60 | +1.68 | +0.17% | +0.24% | +0.33% |
| mixer switch alone | tt | 46.9 | +3.13 | +8.86 | | | |
| replica, one side | fast | 477.2 | +0.02 | +0.01 | +0.00% | +0.00% | |
| mixer path, held on | fast | 238.6 | +0.24 | +0.50 | +0.04% | +0.08% | +0.09% |
| mixer switch alone | fast | 34.8 | +1.67 | +3.43 | | | |

The rsil sources do not move with the level. Everything that moves is a switch whose gate-source voltage
the level changes. The mixer's switch has rf at its source for a positive level, and rf follows the output
by the source's share of the path (0.64 at slow), while for a negative level the output itself is the
source. Its a per volt follows its gm/ID at its gate drive (7.4 at 0.78 V in the slow table, 4.0 at 0.90 V
at tt, 2.5 at 1.02 V at fast), because a triode switch's resistance moves as one over its overdrive,
about gm/ID/2 per volt, times the body factor. The replica's and the copy's pairs sit at the vcm end, so
only their own drop moves their source, and their a is a fifth of the mixer switch's. The copy follows the
replica within 0.01% at every corner.

The drive decides how much of a shows. Under a voltage-driven tone the odd-order part of each side cancels
against its even-order current (b - a^2), under a pure current drive it adds (b + a^2). At the detector the
mixer outputs are driven by the injection cell's current into the bank, whose DC is set by the mixer alone,
so each output's mean moves by about a A^2/2 and the mixer's path compresses +2.06% at slow, where the
reff testbench's 25 ohm drive gives +0.77%. The replica's path stays below +0.2% at every corner and drive.
A scratch run of the switching mixer at slow with its outputs driven through 2 kohm gave +5.8% from
12 mV to a 56.9 mV tone, against +1.56% to 50.3 mV through 25 ohm (doc/failures.md).

## Sign-off run of 2026-12-23, at commit d2ff4b7

`.ci/run` on a fresh clone of d2ff4b7 with an empty HOME, on the 8-core machine while one ngspice run of
the offset-tone record held a core, took 71 min 44 s of wall time and 420 CPU-minutes (25,223 s of user and
system time of the run and its children). It passed 168 tests. attenuator, mixer_core and replica ended
SIGNOFF PASS, cap_bank SIGNOFF OPEN (MIM.gR), and the whole circuit SIGNOFF OPEN with exit 0, 23 of its
29 rows met and every failing row on the pending list. All four planted faults were caught (the bank unit
by LVS in cap_bank's configuration, the CMFB sense, the single-copy replica and the SAR sense in the
whole circuit's). Figures on the extracted core, schematic elsewhere; "model" rows from the Verilog-A
model with the controller:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| receive_typical, conversion_gain (dB) | 15.089 | 15.111 | 15.180 | at least 10 |
| calibrated_pole (MHz, model) | 0.9929 (code 25) | 1.0654 (code 10) | 1.0148 (code 33) | 0.92 to 1.08 |
| calibrated_pole_temperature, -40 and 85 C (MHz, model) | 0.9929, 0.9819 | 1.0654, 1.0214 | 1.0161, 1.0148 | 0.92 to 1.08 |
| calibrated_pole_mismatch, 8 seeds (MHz, model) | 0.804 to 1.134 | 0.872 to 1.256 | 0.903 to 1.118 | 0.92 to 1.08 |
| calibration_time (us, model) | 21.576 | 21.576 | 21.576 | at most 100 (50 stretch) |
| rejection at the searched code (dB) | 41.777 (25) | 43.869 (10) | 39.256 (33) | at least 32 |
| iip3 (dBVrms, model) | +7.568 | +4.372 | +8.962 | at least -15 |
| model_agreement (%) | 0.425 | 1.221 | 0.487 | at most 5 |
| model_pole_agreement (%, project row) | 1.145 | 2.411 | 1.383 | at most 2 |
| detector_sign, detector_balance (codes) | 0, +0.099 | 0, +0.051 | 0, +0.105 | 0; -1 to 1 |
| cmfb_phase_margin (deg) | 90.149 | 90.426 | 89.848 | at least 50 |
| servo_phase_margin (deg) | 56.9 | no value | no value | at least 50 |
| startup (us) | 1.683 | 2.009 | 1.528 | at most 10 |
| power (mW) | 1.954 | | | at most 2.5 |
| input_noise, stretch (nV/rtHz) | 21.30 | | | at most 25 |
| reff_match, reff_tone_match (%) | +0.030, -0.012 | -1.265, -5.470 | -0.990, -1.091 | 0.5; 1 |
| reff_match_mismatch, 8 seeds at tt (%) | -8.556 to +4.693 | | | -1 to 1 |
| servo_settle (ns) | 72.9 | 147.1 | 125.8 | at most 150 |
| logic_bench, logic_reset, flow_violations | 0, 0, 0 | | | 0 |
| flow_slack_slow, flow_slack_fast (ns) | 0.342, 0.112 | | | at least 0 |

Over the 24 seeds the calibrated pole left the row in 13. The seeds' incremental Reff of the mixer
against the replica runs from -4.2% to +11.8% at tt, -10.6% to +2.5% at slow and -4.3% to +4.6% at fast,
and the pole moves about twice that. At tt the IIP3 rose from the -0.3 dBVrms of the model's first mixer
law (compression through both levels) to +7.6 dBVrms, because the present law leaves the mixer linear.

CPU of the command testbenches, from their own count of child processes (minutes):

| Testbench | Runs | tt | Total |
|---|---|---|---|
| calibration | 33 (3 corners, 6 temperature ends, 24 seeds) | 5.4 | 163.4 |
| rejection | 3 | 10.3 | 33.1 |
| agreement | 3 | 8.4 | 26.6 |
| detector | 3 | 6.1 | 20.2 |
| iip3 | 3 | 4.3 | 13.6 |

With the receive at about 85 and the servo, power, comparator and short testbenches at about 35 as
before, and the faults' reruns (550 s of wall time, the replica fault's three calibration runs most of
it), the run took 420 CPU-minutes, twice the plan's 210. On a 2-core machine that is about 210 minutes,
over CI's 120. Each of the 42 calibration, rejection, agreement and IIP3 runs carries its own settled
reff record of about 4.3 CPU-minutes at tt, and that record is what must shorten (doc/failures.md,
shorter LO-running records).

## Tone at LO plus 500 kHz

`make offset-tone` runs the whole circuit at tt on transistors (extracted core, schematic elsewhere, the
controller in bypass at code 32) with a 10 mV RF tone at LO plus 500 kHz from the LO's start, and prints
the gain at 500 kHz to the baseband and to the mixer nodes from a sine fit over half a 500 kHz period
after 1 us of settling. A linear model of the mixer's pole and the biquad puts that fit 0.04 dB from the
settled gain, against 0.005 dB for the first version's 1.5 us and whole period. The first version (3.5 us
of record, commit 5822786) had used more than 4 CPU-hours without ending when it was stopped, and a
second start of it on 2026-12-23 was stopped after 33 CPU-minutes, when the 2 us record replaced it.

The run of commit c462804 (`make offset-tone`, started 08:08 on 2026-12-23, one ngspice thread, ended
before 12:22) printed 15.862 dB to the baseband and 0.688 dB to the mixer nodes at 500 kHz (extracted
core, schematic elsewhere). The fitted figure of the receive testbench at tt is 15.09 dB. The 0.77 dB gap
was not looked into. `make offset-tone` exits 1 after printing, because its configuration includes the
gain rows, which this run does not print.

## Shorter records, 2026-12-23

We ran each testbench below with `signoff sim signoff/fritunedpole.toml BENCH --corner C --samples 0`
(extracted core, schematic elsewhere) on 2026-12-23, with the machine's 8 cores shared with other runs.
CPU is the testbench's own count of its child processes.

The receive testbench's tone started 160 ns after the LO. From 96 ns, with the 500-period record kept:

| Corner | Gain before (dB) | Gain from 96 ns (dB) | Untrimmed pole before (MHz) | From 96 ns (MHz) |
|---|---|---|---|---|
| tt | 15.089 | 15.087 | 0.8967 | 0.8964 |
| slow | 15.111 | 15.093 | 0.6821 | 0.6839 |
| fast | 15.180 | 15.181 | 1.0469 | 1.0451 |

The record shrinks from 380 to 316 ns with the alignment run, and the gain moves 0.018 dB at most. The
rejection and agreement testbenches use the same start on the fixed path:

| Figure | tt | slow | fast |
|---|---|---|---|
| rejection at the searched code (dB), before and from 96 ns | 41.777 | 43.869 | 39.256, 39.272 |
| model corner against transistors (%), before and from 96 ns | 0.425, 0.414 | 1.221, 0.995 | 0.487, 0.328 |
| model pole against the fit (%), before and from 96 ns | 1.145, 1.116 | 2.411, 1.930 | 1.383, 0.986 |
| agreement CPU (min), before and from 96 ns | 8.38, 7.03 | 8.32, 6.99 | 9.87, 8.48 |
| rejection CPU (min), before and from 96 ns | | | 12.65, 8.54 |

The agreement testbench's fit now runs from 96 to 242 ns, over both of the reff record's windows, so at
slow the model and the fit see the servo's ramp over the same stretch (doc/failures.md, calibration
model). The reff record itself took 47,312, 42,076 and 53,660 time points at tt, slow and fast with a
100 ps maximum step against 47,352, 42,102 and 53,637 with its 20 ps, so the step is set by the LO's
edges and gives no saving.

The power testbench was run at reltol 1e-3 and 1e-4 (`signoff sim signoff/fritunedpole.toml power
--corner C --samples 0`, with `--at temp=-40` for ff at -40 C), CPU from the time of each run:

| Case | Power at 1e-4 (mW) | At 1e-3 (mW) | Change | CPU at 1e-4, 1e-3 (s) |
|---|---|---|---|---|
| tt | 1.95401 | 1.9549 | +0.045% | 638, 374 |
| slow | 1.4468 | 1.4440 | -0.19% | 641, 341 |
| ff, -40 C | 2.3547 | 2.3585 | +0.16% | 951 (loaded), 385 |

A tenth of the row's margin at tt is 0.055 mW (2.8%), so the power deck now runs at 1e-3. The other
decks keep 1e-4.

## Capacitance at rf, 2026-12-23

The reff deck of the sign-off run at d2ff4b7 (calibration testbench's folder at tt, extracted core), run
again by hand with ngspice with a capacitor from rf to ground, about 225 CPU-seconds each:

| Added at rf | reff_error_pct (12 mV) | reff_tone_error_pct (50 mV) | reff_incremental_error_pct |
|---|---|---|---|
| none (sign-off run) | +0.030 | -0.012 | -0.028 |
| 10 fF | -1.029 | -1.082 | -1.101 |
| 30 fF | -3.257 | -3.201 | -3.185 |

The replica's figures do not move, since it has no rf node. The datasheet takes about 1.1% of Reff, and
twice that of calibrated pole, for each 10 fF.

## Calibration model, 2026-12-23

The model testbenches were run one corner at a time with `signoff sim signoff/fritunedpole.toml BENCH
--corner C` (with `--samples 0` or `--at temp=-40` where noted) at commits f275cf9 to ec677a2 of
2026-12-23. Later commits changed only how a search record ends and where its final code is read, not a
figure. Every block run is on the extracted mixer_core, replica, attenuator and cap_bank, schematic
elsewhere, and the searches are the Verilog-A model with the controller through d_cosim.

Each calibration case runs the reff deck for its settled servo (about 4.3 CPU-minutes at tt), the block
runs (about 25 s) and the model's search (about 0.3 s). The mixer takes its resistance between the deck's
12 mV and 50 mV levels and its offset current, the replica its resistance and compression, and the pole
after calibration is 1/(2 pi R C) with R that resistance and C the extracted bank's capacitance at the
searched code.

| Case | Mixer R (ohm) | Replica r0 (ohm) | Pole at code 32 (MHz) | Target code | Searched code | Pole after calibration (MHz) |
|---|---|---|---|---|---|---|
| tt | 497.0 | 493.7 | 0.8833 | 24.96 | 25 | 0.9929 |
| tt, -40 C | 416.1 | | 1.0552 | | 36 | 0.9929 |
| tt, 85 C | 573.1 | | 0.7659 | | 18 | 0.9819 |
| slow | 573.9 | 566.1 | 0.6964 | 12.74 | 10 | 1.0654 |
| slow, 85 C | 720.2 | 718.1 | 0.5546 | 3.73 | 3 | 1.0214 |
| fast | 472.6 | 477.2 | 1.0306 | 33.95 | 33 | 1.0148 |
| fast, -40 C | | | 1.4599 | 61.49 | 60 | 1.0161 |

Every search ended 21.576 us after cal_en. At slow the pole lands 6.5% high because the replica
compresses more than the mixer at the tone's level (reff_tone_error_pct -5.47%), and the searched code sits
2.7 codes below the small-signal target. The slow corner's -40 C case is the corner itself and the fast
corner's 85 C case likewise, so those two runs repeat a corner's figures.

Over the first mismatch seeds at tt (`signoff sim ... calibration --corner tt -j 4`), seed 1 gives a mixer
incremental resistance 7.4% above the replica's and a calibrated pole of 0.863 MHz, outside the 0.92 to
1.08 MHz row. The sign-off run above gives all 24 seeds.

| Testbench | tt | slow | fast | CPU at tt (min) |
|---|---|---|---|---|
| iip3 (dBVrms, model, tones of -29 dBVrms each) | -0.30 | +4.37 | +8.96 | 4.1 |
| agreement: model corner against transistors at code 32 (%) | 0.18 | 1.22 | 0.49 | 8.5 |
| agreement: model pole against the fixed-path fit (%) | 0.52 | 2.41 | 1.38 | |
| rejection at the searched code (dB) | 41.78 (code 25) | | | 8.4 |

The IIP3 product rose 2.97, 3.01 and 3.00 dB a dB between the two tone levels. The agreement figures at tt
were made with the first mixer law (compression through both levels, commit aa8ec46), and at slow and
fast with the present one. At slow the model's pole at code 32 is 0.6964 MHz and the transistor fit's
0.6800 MHz, 2.4% apart, over the project's 2%: the reff deck's servo is still ramping at slow, so its two
levels need not show the resistance that the receive record sees.

## Sign-off run of 2026-12-22, afternoon, at commit c542613

`.ci/run` on a fresh clone of c542613 with an empty HOME, alone on the 8-core machine, took 33 min 35 s of
wall time and 202 CPU-minutes (12,116 s of user time of the run and its children). It passed 94 tests and
ended as the runs before: attenuator, mixer_core and replica SIGNOFF PASS, cap_bank SIGNOFF OPEN (MIM.gR)
and the whole circuit SIGNOFF OPEN with exit 0, 13 of its 28 rows met. The figures (extracted core,
schematic elsewhere) equal those of the run below except for these:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| receive_typical, conversion_gain (dB) | 15.089 | 15.111 | 15.180 | at least 10 |
| rejection on the fixed path (dB) | 41.893 (code 26) | 44.177 (code 12) | 39.450 (code 35) | at least 32 |
| power (mW) | 1.954 | | | at most 2.5 |
| detector_balance (codes) | +0.099 | +0.051 | +0.105 | -1 to 1 |
| attenuator_ratio (%) | -0.124 | -0.061 | -0.027 | -0.3 to 0.3 |
| reff_match_mismatch, 8 seeds at tt (%) | -8.556 to +4.693 | | | -1 to 1 |

The servo's phase margin again gave 56.9 degrees at tt and no fit at slow and fast. The wall time of each
testbench's runs inside that sign-off run, one ngspice thread a run (file times of each run's folder; the
two detector decisions of a corner run side by side, so their CPU is up to twice their wall time):

| Testbench | tt | slow | fast | Seeds | Total (min) |
|---|---|---|---|---|---|
| receive | 26.4 | 26.4 | 32.3 | | 85.1 |
| reff | 3.8 | 4.2 | 5.0 | 8 at tt, 3.8 to 4.2 each | 45.1 |
| rejection | 8.1 | 7.9 | 10.6 | | 26.6 |
| servo | 5.2 | 4.9 | 5.7 | | 15.8 |
| power | 12.2 | | | | 12.2 |
| detector | 3.3 | 5.0 | 2.8 | | 11.1 |
| comparator | | | | 16 at tt, 0.2 each | 3.0 |
| lo_driver, startup, cmfb, noise | 0.7 | 0.7 | 0.5 | | 1.9 |

`.ci/run` on a fresh clone of ea05cbd (documents and pending reasons changed since c542613), alone on the
same machine, took 31 min 2 s of wall time and 188 CPU-minutes (11,273 s of user time), passed the same 94
tests, ended every configuration as above with exit 0, and gave the same figures.

Against the plan's 185 CPU-minutes the run at c542613 took 202 and the one at ea05cbd 188, though on a 2-core machine that is about 94 to 101
minutes of simulation, within CI's 120. The receive testbench is now the largest part.

## Sign-off run of 2026-12-22

`.ci/run` on a fresh clone with an empty HOME, on an 8-core machine, at commit 2ec8399, took 38 min 45 s of
wall time and 258 CPU-minutes (user time of the run and its children). Two ngspice runs of the full-LO
record shared the machine for its first 12 minutes. It built the tables, the controller's lint and
d_cosim library and the layout, passed 85 tests, and ran `signoff run` on the five configurations:
attenuator, mixer_core and replica ended SIGNOFF PASS, cap_bank SIGNOFF OPEN (MIM.gR), and the whole circuit
SIGNOFF FAIL, because its two LO driver rows lacked the reason that their testbench has no vdd, and the
servo's settling row, met at 147 ns, was still on the pending list. Both were mended at commit dcdaaba, and
`.ci/run` was run again on a fresh clone of it (below). The figures (extracted core, schematic elsewhere):

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| receive_typical, conversion_gain (dB) | 15.094 | 15.115 | 15.186 | at least 10 |
| rejection (dB) | 41.784 (code 25) | 44.171 (code 12) | 39.382 (code 34) | at least 32 |
| detector_sign (wrong decisions) | 0 | 0 | 0 | 0 |
| cmfb_phase_margin (deg) | 90.149 | 90.426 | 89.848 | at least 50 |
| servo_phase_margin (deg) | 56.895 | no value | no value | at least 50 |
| startup (us) | 1.683 | 2.009 | 1.528 | at most 10 |
| power (mW) | 1.953 | | | at most 2.5 |
| input_noise, stretch (nV/rtHz) | 21.30 | | | at most 25 |
| reff_match (%) | +0.030 | -1.265 | -0.990 | -0.5 to 0.5 |
| reff_tone_match, 50 mV DC (%) | -0.012 | -5.470 | -1.091 | -1 to 1 |
| reff_match_mismatch, 8 seeds at tt (%) | -8.556 to +4.693 | | | -1 to 1 |
| servo_settle (ns) | 72.9 | 147.1 | 125.8 | at most 150 |
| detector_balance (codes) | -0.022 | -1.024 | +0.802 | -1 to 1 |
| attenuator_ratio (%) | -0.122 | -0.059 | -0.028 | -0.3 to 0.3 |
| comparator_offset, 16 seeds at tt (mV, 3 sigma) | 2.053 | | | at most 3.9 |

The receive bench also printed, at code 32:

| Figure | tt | slow | fast |
|---|---|---|---|
| mixer pole (MHz) | 0.8962 | 0.6818 | 1.0449 |
| combined corner (MHz) | 0.9611 | 0.8054 | 1.0818 |
| rejection at code 32 (dB) | 42.512 | 46.479 | 39.151 |
| mixer gain (dB) | 1.654 | 2.126 | 1.708 |
| biquad gain at 500 kHz (dB) | 14.617 | 14.858 | 14.373 |

The servo testbench gave 1.809 mW for the drivers and the servo together at 2.48 GHz at tt (1.685 and
0.123 mW), just above the plan's 1.8 mW. The detector's target codes at the tone's level were 25.28, 11.79
and 33.74, and the rejection's codes from the fitted pole 25, 12 and 34.

### CPU against the plan

The run took 258 CPU-minutes against the plan's 185. On a machine of 2 cores that is about 130 minutes,
over CI's 120, so the next landing must cut it. By our own runs at tt the largest parts are the receive
(about 25 minutes a corner under load), the rejection (about 25 minutes a corner, two calibration-path fits),
the reff testbench with its 8 seeds at tt (11 runs of about 5 minutes) and the power testbench (17 minutes).

### Second run, at commit dcdaaba

`.ci/run` on a fresh clone of dcdaaba with an empty HOME took 38 min 15 s of wall time and 268 CPU-minutes
on the same 8-core machine, alone this time. It passed the same 85 tests, and every configuration ended as
before except the whole circuit, which ended SIGNOFF OPEN with exit 0. Its figures equal the first run's,
and the LO driver rows were met with the mixer extracted: the worst low level was -37.9 mV (slow) and the
worst drop of the high level -7.9 mV (slow), against 50 mV.

## Duty actuator, 2026-12-23

The duty branch now has a pull-down beside the second stage whose tail follows the switches'
threshold (doc/failures.md, duty actuator, fifth cut). The two actuators were compared in scratch decks
of driver pairs with a mixer_core (extracted) and the servo's gate loads at 2.4 GHz, the duty pin held by
a source. The needed high time comes from the old driver at the duty where the servo settled (sign-off
corners from the CI run at 7729a1b, the two ends from the crossings at cb1971f). Gain is at the needed
high time, and the new range is the high time over 0.15 to 0.85 of the supply.

| Corner | needed (ps) | old duty at need (V, of supply) | old gain (ps/V) | new duty at need (V, of supply) | new gain (ps/V) | new range (ps) |
|---|---|---|---|---|---|---|
| slow (ss, 1.08 V, -40 C) | 260.0 | 0.13, 0.12 | 87 | 0.563, 0.52 | 83 | 243 to 280 |
| tt | 223.0 | 0.438, 0.37 | 91 | 0.617, 0.51 | 102 | 203 to 246 |
| fast (ff, 1.32 V, 85 C) | 208.5 | 0.775, 0.59 | 56 | 0.712, 0.54 | 65 | 196 to 234 |
| ss, 1.08 V, 85 C | 246.5 | 0.298, 0.28 | 179 | 0.563, 0.52 | 195 | 212 to 286 |
| ff, 1.32 V, -40 C | 217.3 | 0.566, 0.43 | 63 | 0.653, 0.49 | 77 | 201 to 233 |

Every need now lies between 0.33 and 0.51 of the new range, so more than 20% of the range is spare on
each side. The gain spans 65 to 195 ps per V, 3.0:1 against the 2:1 asked, and 65 to 102 (1.6:1)
without ss at 85 C. The phase skew of the nominal pair is below 0.03 ps at every corner. One pair at tt
took 1.814 mW at 2.48 GHz against 1.681 mW before. The replica-side trim was estimated on paper only.

The taken driver through `signoff sim` (schematic drivers and servo, extracted core). lo_driver takes
22 to 25 s of CPU a corner, servo 5.9 to 8.0 min, calibration with `--samples 0 -j 1` (three cases)
12.4 min of user time at slow and 14.6 at tt.

| Figure | tt | slow | fast | before (tt, slow, fast) |
|---|---|---|---|---|
| lo_driver gate_low_mv, gate_high_mv | -30.0, -34.2 | -23.9, -47.9 | -26.1, -26.4 | -22.2, -40.8; -38.6, -12.2; -19.1, -33.2 |
| lo_driver high time at duty 0, mid, top (ps) | 245.7, 224.9, 202.8 | 284.4, 262.0, 242.6 | 233.9, 212.0, 195.5 | 240.9, 204.3, 193.9; 267.3, 156.6, 164.1; 232.8, 217.0, 203.5 |
| servo_phase_margin, 15 mV lift (deg) | 50.55 (7.16 MHz) | 65.12 (3.36 MHz) | no value: still moving before the step | 54.7; no value; no value |
| the same, 80 mV lift (deg) | 60.19 (5.97 MHz) | 56.66, duty at the rail | 66.70 (4.62 MHz) | |
| settled duty in the servo testbench (V) | 0.585 | 0.590 | 0.691 | 0.438, 0.131, 0.775 |
| drivers and servo at 2.48 GHz (mW) | 1.938 | 1.392 | 2.486 | 1.789, 1.329, 2.295 |
| reff_error_pct, reff_tone_error_pct (%) | -0.478, +0.392 | -0.989, -0.770 | -0.783, -0.801 | +0.041, +0.403; -1.294, -0.289; -0.847, -0.999 |
| reff_incremental_error_pct (%) | +0.669 | -0.704 | -0.807 | +0.518, +0.031, -1.047 |
| settle_ns | 112.3 | 92.9 | 122.3 | 70.8, 144.6, 125.8 |
| calibrated pole (MHz, code) | 0.9928 (25) | 1.0078 (13) | no value | 0.9943 (25), 1.0003 (13), 1.0157 (33) |
| the same at -40 C and 85 C | 0.9960 (36), 0.9824 (18) | 1.0078 (13), 1.0571 (3) | no value | 0.9942, 0.9832; 1.0003, 1.0038; 1.0175, 1.0157 |

At slow at 85 C the settled run gave reff_error_pct +2.922%, reff_tone_error_pct -1.756% and
settle_ns 169.0, and at fast at -40 C -0.930%, -0.478% and 117.9 ns. The fast runs come from a
calibration run whose model step failed on a missing build/model (`make model` had not been run in this
working copy), so their settled figures stand and the calibrated pole has no value. At tt the servo
now takes 112.3 ns to settle against 70.8, and the duty settles at 0.59 V in place of 0.44 V; why it is slower
was not looked into. The power row's run
is below.

`signoff sim signoff/fritunedpole.toml power --corner tt` gave 2.084 mW against 1.955 mW in the CI run
(the whole IP at 2.48 GHz, limit 2.5 mW), in 6.5 CPU-minutes. The drivers and servo take 1.938 mW of it,
over the 1.8 mW budget.

## LO driver

The redesigned driver (plain inverter, NAND enable stage with a duty branch beside its pull-up, fan-out
near 3 and 2 for the last two stages) was run with `signoff sim` of the lo_driver testbench, which drives
three driver pairs at the duty pin's two ends and its middle, each loaded by a mixer_core and the servo's
switches (schematic, 2026-12-22). Levels are the worst over the six gates: the highest low level and the
largest drop of the high level below vdd_lo, negative where the gate overshoots the rail. The high time is
that of gate_p at half swing, at 2.4 GHz (208.3 ps is exactly half a period).

| Corner | low (mV) | high drop (mV) | 20-80% edge (ps) | high time at duty 0, mid, top (ps) |
|---|---|---|---|---|
| tt | -22.2 | -40.8 | 37.1 | 240.9, 204.3, 193.9 |
| slow (ss, 1.08 V, -40 C) | -38.6 | -12.2 | 46.3 | 267.3, 156.6, 164.1 |
| fast (ff, 1.32 V, 85 C) | -19.1 | -33.2 | 30.7 | 232.8, 217.0, 203.5 |
| ff, 1.08 V, 85 C | -17.9 | -30.3 | 39.1 | 242.4, 213.5, 197.1 |
| ss, -40 C, bcs passives | -38.6 | -12.2 | 46.3 | 267.3, 156.6, 164.1 |
| ff, 85 C, wcs passives | -19.1 | -33.2 | 30.7 | 232.8, 217.0, 203.5 |
| ss, 1.08 V, 85 C | -24.0 | +1.2 | 50.8 | 269.5, 174.8, 159.8 |
| ff, 1.32 V, -40 C | -22.9 | -41.4 | 26.8 | 231.2, 211.6, 203.3 |

The tt row's edge and high times come from the scratch testbench that sized the driver (the same loads),
the others from `signoff sim` of signoff/fritunedpole.toml or records/crossings.toml. The passives do not
touch the driver, so those crossings repeat the process corner's figures. Two driver pairs with their loads
take 1.64 mW at 2.48 GHz at tt in the scratch testbench. The lo_driver testbench takes about 21 s of CPU.

## Receive with the new driver

`signoff sim signoff/fritunedpole.toml receive` on 2026-12-22, with the first-cut servo of the day before
and the first drawn bank (32 units of 5.65 pF), one tone phase aligned to the drivers' delay. The tt run
was made before the core was drawn (schematic), slow and fast after (extracted). These runs held the
code pins from static sources, before the controller was joined.

| Figure | tt | slow | fast |
|---|---|---|---|
| conversion gain at 500 kHz (dB) | 15.154 | 15.186 | 15.369 |
| mixer pole at code 32 (MHz) | 0.877 | 0.6493 | 0.9924 |
| combined corner (MHz) | 0.9532 | 0.7857 | 1.0597 |
| rejection at 5 MHz, code 32 (dB) | 42.648 | 46.743 | 39.494 |
| mixer gain (dB) | 1.759 | 2.351 | 1.978 |

The slow corner now mixes. The gain there was 4.6 dB with the old driver.

## Rejection on the fixed path, and the shorter power record

Commit 9415a5f fits the rejection's pole on a fixed path: the LO drivers, servo, mixer and the biquad's
input cell, with each bank replaced by one MIM square whose side gives the extracted bank's capacitance at
the code (from a 1 MHz .ac of the extracted cap_bank at all 64 codes). The code comes from a 150-period fit
at mid-scale and the measured bank, and the final fit takes 350 periods. Refits of the records of the
sign-off run at commit dcdaaba with 500, 350, 250 and 150 periods put the pole within 0.05% of the
500-period figure at 350 periods, 0.3% at 250 and about 1% at 150. `signoff sim` of the rejection
testbench on 2026-12-22 (extracted bank and core, schematic elsewhere, machine shared with other runs):

| Figure | tt | slow | fast |
|---|---|---|---|
| code | 26 | 12 | 35 |
| fitted pole (MHz) | 0.9861 | 0.9948 | 0.9990 |
| combined corner (MHz) | 0.9955 | 0.9268 | 1.0625 |
| rejection at 5 MHz (dB) | 41.893 | 44.177 | 39.450 |
| CPU | about 7.5 min (wall) | 7.7 min | 9.4 min |

At tt the extracted bank measured 180.0 pF at code 0, 362.5 pF at 32 and 538.1 pF at 63. A 60 ns run of
the calibration path took 97.5 s of CPU with the banks and 49.9 s with the fixed squares.

The power testbench now averages 50 LO periods from 151.5 to 171.7 ns, after the servo has settled, and
stops at 172 ns: 1.9533 mW at tt in `signoff sim` of the power testbench at commit 27e1c6c (extracted
core, schematic elsewhere), 710 s of CPU on a shared machine.

## Bank reach

The untrimmed pole was fitted at code 32 on the calibration path (drivers, servo, mixer, banks and the
biquad's input cell) with `signoff sim records/crossings.toml pole` at the two process and temperature
ends that the sign-off corners do not cover (extracted, 2026-12-22, on a bank of 30 fixed units and the
first-cut servo). The code that each end needs follows from the capacitance that puts its pole at 1 MHz,
taken against the bank as it now stands (32 fixed units of 5.47 pF, C(0) of 31.4 bit units extracted at
every corner). For the two ends outside the sign-off corners this is computed from the fits, not simulated
again on the final bank.

| End | pole at code 32 (MHz) | capacitance needed (bit units) | target code | codes to spare |
|---|---|---|---|---|
| ss, -40 C (slow corner) | 0.6818 | 43.2 | 11.8 | 11.8 |
| ss, 85 C | 0.5238 | 32.7 | 1.3 | 1.3 |
| ff, -40 C | 1.4925 | 93.3 | 61.9 | 1.1 |
| ff, 85 C (fast corner) | 1.0449 | 66.2 | 34.8 | 28.2 |
| tt | 0.8962 | 56.8 | 25.4 | 25.4 |

The slow, fast and tt ends come from the sign-off run below, on the final bank. The first drawn bank (32 units of 5.65 pF, C(0) of 32.4 units extracted) left the ss, 85 C end 0.3 codes
below code 0, and a bank of 30 units left the ff, -40 C end only 0.2 codes below code 63. The untrimmed
pole spans 0.52 to 1.49 MHz, 2.85:1, and the drawn bank spans 2.98 to 3.00:1 (cap_bank's own row).

## Duty servo

The chopped amplifier was replaced by an offset stored while lo_en is low, and the held-on copy is built of
series pairs like the replica. Figures from the servo and reff testbenches (schematic, decks as `signoff sim`
writes them, run with ngspice, 2026-12-22; tt also through `signoff sim`):

| Figure | tt | slow | fast |
|---|---|---|---|
| Reff of mixer against replica at 12 mV (%) | -0.58 | -1.70 | -1.22 |
| the same at 50 mV DC at the mixer nodes, the tone's peak (%) | -0.07 | -5.36 | -1.17 |
| settling after lo_en (ns) | 74.7 | 168.9 | 127.7 |
| phase margin from the closed loop's step (deg) | 55.2 | fit refused | fit refused |
| drivers and servo at 2.48 GHz (mW) | 1.789 | 1.329 | 2.295 |
| settled duty voltage (V) | 0.438 | 0.131 | 0.775 |

At slow and fast the servo settles near the ends of the driver's duty range, where the branch's gain in ps
per mV falls about tenfold, so the loop is slow and its step cannot be fitted. Over eight mismatch seeds at
tt the 12 mV figure spreads -8.9% to +5.0% (it was -9.0% to +13.3% with the chopped servo).

### Residue by source

Threshold of one device group shifted by its sigma (delvto), reff testbench at tt, one run each. The
12 mV figure scatters about 0.3% from run to run, so smaller changes say nothing.

| Group | Shift | chopped servo (nominal +0.86%) | stored offset (nominal -0.58%) |
|---|---|---|---|
| dummy switches, p side | +4.09 mV | +0.42% | -0.72% |
| held-on copy switches, p side | +5.78 mV (old), +2.89 mV (new) | +1.11% | -0.09% |
| one source-swap switch | +10.8 mV | +1.23% | -0.29% |
| one side of input pair 1 | +0.35 mV | +0.87% | -0.83% |
| mirror device | +0.98 mV | +0.87% | not run |
| one input chopper switch | +10.8 mV | +0.85% | (removed) |
| mixer switch, p side | +2.04 mV | not run | -0.49% |

Seed 1 with mismatch on one block at a time (stored-offset servo, tt): every device -6.80%, the two LO
drivers alone -3.60%, the servo's sense network alone -0.38%. The chopped servo had already cancelled its
amplifier's own offset, and its old spread came from a servo that had not settled in the window. What is
left is the two drivers' mismatch, which gives the switching dummy an offset current that a one-polarity
comparison reads as resistance. The table was not run at slow, nor for the sources, mirror and replica.

## Tuning detector

`signoff sim signoff/fritunedpole.toml detector` on 2026-12-22, with the injection and squarer cells of
the detector's fourth cut (doc/failures.md), run in the detector's working copy at the content of commit
98e3551 (extracted attenuator and replica, schematic elsewhere). The row "balance before this cut" comes from the
sign-off run of the same day.

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong decisions at -2 and +2 | 0 | 0 | 0 |
| decisions at -2, -1, +1, +2 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 |
| target code at the tone's level | 25.037 | 10.893 | 33.568 |
| balance (codes from target) | +0.099 | +0.051 | +0.105 |
| balance before this cut (codes) | -0.022 | -1.024 | +0.802 |
| node amplitudes' balance (codes) | -0.012 | -0.182 | +0.001 |
| LSB at the loop filter (mV) | 25.9 | 60.2 | 14.7 |
| attenuator error in circuit (%) | -0.124 | -0.061 | -0.027 |
| CPU (core-minutes) | 3.58 | 6.34 | 3.56 |

Since commit 3fae9b4 the testbench drives the code pins (code5 to code0) and the detector controls
(det_en, int_rst, chop and strobe) through one code_buffer cell each, as the receive testbench and the
whole circuit do. In the decision decks the controller's dac bridges feed the buffers' inputs. In the
target transients and the small-signal sweep static sources feed them through rsil. We ran
`signoff sim signoff/fritunedpole.toml detector --corner C --samples 0` for tt, slow and fast on
2026-12-23, at the content of 3fae9b4 and, for the figures before, of 312d2ef (cap_bank, replica and
attenuator extracted, schematic elsewhere). The machine carried a load average of 7 to 12 on its 8 cores
from other work, so the CPU of one run moves by about 10% from run to run.

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong decisions at -2 and +2, before and with the buffers | 0, 0 | 0, 0 | 0, 0 |
| balance before (codes) | +0.099 | +0.051 | +0.105 |
| balance with the buffers (codes) | +0.098 | +0.052 | +0.099 |
| decisions at -2, -1, +1, +2 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 |
| target code at the tone's level | 25.037 | 10.893 | 33.568 |
| CPU before (min) | 4.90 | 5.95 | 3.47 |
| CPU with the buffers (min) | 4.40 | 6.40 | 3.62 |
| time points of a decision, before | 3637 to 3659 | 3687 to 3713 | 3593 to 3619 |
| time points of a decision, with the buffers | 3664 to 3688 | 3710 to 3745 | 3621 to 3646 |

The target codes, the node amplitudes and the small-signal ratios are unchanged, the filter voltages
move by 0.08 mV at most, and the balance by 0.006 codes. The buffers add 40 MOS to the 584 of the
decision deck. Because the load hides a change of that size, the tt decks were also run side by side,
one before and one with the buffers at a time, from the same run folders:

| Deck at tt | CPU before (s) | CPU with the buffers (s) |
|---|---|---|
| decision at -2, two runs | 35.2, 35.5 | 37.6, 39.4 |
| target transient at code 25 | 12.3 | 12.7 |
| small-signal sweep | 46.1 | 45.0 |

A decision costs about 9% more and a target transient about 3% more. Four decisions, two target
transients, the sweep and the controller's build (12 s) sum to 3.94 CPU-minutes at tt against 3.74
before, so the testbench grows by about 5%.

The operating points now pass through r3_cmc vmax and jmax warnings in their gmin steps, on 147 rsil
instances in each target transient at tt, on 6 at fast, on one or two in each decision and on none at
slow. They are printed before the transient starts, and every target transient begins from the same
solution as before at the mixer, replica, squarer and filter nodes. In the target transients at tt and
slow the comparator's output latch, which holds its state while strobe is low, now comes up high
instead of low, and no target figure reads it.

At the crossings, with `signoff sim records/crossings.toml detector` on 2026-12-22, at commit 7bd85c8 (ss,
1.08 V, 85 C) and at the content of cb1971f (ff, 1.32 V, -40 C), attenuator and replica extracted,
schematic elsewhere:

| Crossing | target code | decisions | balance (codes) | attenuator error (%) | CPU (min) |
|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 3.438 | 1 1 0 0 | +0.691 | -0.965 | 4.2 |
| ff, 1.32 V, -40 C | 61.647 | 1 1 0 (+2 clipped at 63) | -0.606 | +0.488 | 3.7 |

At these two ends the target lies near the bank's ends, where the phase at target is +18 and -16 degrees,
and the attenuator's ratio moves by up to 1%. A run at ff, 1.08 V, 85 C at commit 6564b60, before the wider tails, gave +0.137 codes; it was not run
again since.

The comparator's offset, from a ramp with repeated strobes over 16 seeds a corner (scratch runs), is
3.1, 3.0 and 3.3 mV at 3 sigma at tt, slow and fast, so one LSB is 8.7, 20.8 and 4.8 times that. Near code
63 (ff, -40 C) the LSB would be about 11 mV, 3.3 times. The comparator row in CI gave 2.05 mV at 3 sigma
over 16 seeds at tt.

## Drawn core

`signoff run signoff/CELL.toml` on 2026-12-22 (extracted, capacitance only, DRC in the kit's KLayout deck,
LVS in Magic and Netgen):

| Cell | DRC | LVS | Row (tt / slow / fast) | Area (um2) |
|---|---|---|---|---|
| mixer_core | clean | match | on-resistance 47.0 / 103.8 / 34.8 ohm | 611 |
| replica | clean | match | resistance 497.5 / 587.0 / 478.7 ohm | 5,096 |
| attenuator | clean | match | ratio 0.70234 / 0.70273 / 0.70309 | 63,410 |
| cap_bank | MIM.gR only | match | C(63)/C(0) 2.990 / 2.996 / 2.982 | 548,359 |

MIM.gR is the kit's recommended limit of 174,800 um2 of MIM on a chip, which one bank exceeds by itself.
The planted missing bank unit is caught by LVS. Each cell's run takes 10 to 30 s.

## Crossings

Outside CI, with records/crossings.toml, run before that configuration took the drawn cells' layouts, so
these are schematic figures (the replica in the noise estimate too). The LO driver rows above are schematic
for the same reason, while the two pole fits in the bank reach table were made after it, extracted:

| Crossing | cmfb margin (deg) | noise at 500 kHz (nV/rtHz) |
|---|---|---|
| ff, 1.08 V, 85 C | 89.9 | 23.1 |
| ss, -40 C, bcs passives | 90.0 | 18.4 |
| ff, 85 C, wcs passives | 90.3 | 25.0 |
| ss, 1.08 V, 85 C | 90.6 | 27.5 |
| ff, 1.32 V, -40 C | 89.7 | 17.0 |

The noise limit is stated at the typical corner, where the estimate is 21.4 nV/rtHz.

The reff, servo and start-up testbenches were run at the same crossings with `signoff sim
records/crossings.toml BENCH --corner NAME` on 2026-12-22, at commit cb1971f (mixer_core and replica extracted in all three testbenches,
attenuator and cap_bank extracted in the start-up testbench, schematic elsewhere). The detector's crossings are in its section above.

| Crossing | reff at 12 mV (%) | reff at 50 mV DC (%) | servo settle (ns) | settled duty (V) | servo step fit | start-up (us) |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C | -0.475 | -0.558 | 72.2 | 0.422 | refused: still moving before the step | 1.573 |
| ss, -40 C, bcs passives | +0.303 | -7.966 | 125.4 | 0.081 | refused: still moving before the step | 1.762 |
| ff, 85 C, wcs passives | -0.504 | -1.084 | 147.2 | 0.886 | refused: misses by 5% of the step | 1.719 |
| ss, 1.08 V, 85 C | +0.379 | -1.518 | 169.0 | 0.298 | refused: misses by 66% of the step | 1.750 |
| ff, 1.32 V, -40 C | -0.933 | -0.613 | 145.4 | 0.566 | refused: still moving before the step | 1.676 |

The project's limits are 0.5% and 1% for the two reff figures and 150 ns for the settling; start-up's limit
is 10 us. Every crossing started with the code at mid-scale 0.5 us after the supply. The servo's step fit
refuses every crossing, as it does at slow and fast (see the duty servo's rows on the pending list).
At ss, -40 C with bcs passives and at ff with wcs passives the duty settles near the ends of its range,
but at the other three it settles between 0.30 and 0.57 V, and why the fit refuses those was not looked
into. The
reff testbench took 3.8 to 5.6 CPU-minutes at these crossings, the servo 3.9 to 5.6 and the start-up 16 to
21 s.

## CPU time of each testbench at tt

The tt column is each run's wall time inside the sign-off run at commit c542613 (above), one ngspice
thread a run, which is at least its CPU time (up to nine runs shared the eight cores at times), and
`signoff sim` runs of 2026-12-22 timed with /usr/bin/time on a shared machine where noted.

| Testbench | CPU at tt | Notes |
|---|---|---|
| receive | 26.4 min (22.5 min user time in a timed `signoff sim` run) | a 10 ns alignment run and one whole-circuit record of 370 ns, with the controller joined |
| rejection | 8.1 min | a bank .ac at 64 codes, a 150-period fit at mid-scale and a 350-period fit at the code, each after a short alignment run, on the fixed path |
| power | 12.2 min | one whole-circuit transient of 172 ns |
| startup | 18 s | 20 us with the LO stopped and the clock held |
| lo_driver | 21 s | three driver pairs, 5.5 ns |
| reff | 3.8 min | 225 ns with the servo in the loop |
| servo | 5.2 min | the closed loop with a step, 230 ns |
| detector | 3.3 min of wall time, 3.6 min of CPU in a timed run | target transients and four decisions, two at a time |
| comparator | 3.0 min | 16 mismatch samples |
| cmfb | 2 s | two loop-gain .ac runs |
| noise | 4 s | .noise on the replica path and biquad |
| drawn cells | 10 to 30 s each | DRC, LVS, extraction and one short testbench |

## Calibration controller

The controller was run in `signoff sim` at tt on 2026-12-23, each bench alone, and the RTL is the one that
the detector testbench runs through d_cosim. Its review against the plan's sequencing found no fault to
mend.

| Testbench | Figures | CPU |
|---|---|---|
| logic | failures = 0, cal_done 21.615 us after cal_en | 1.6 s |
| reset | unknown_outputs = 0 | 1.5 s |
| flow | violations = 0 (routing and antenna), slack 0.342 ns at slow and 0.112 ns at fast | 1.7 min |

The testbench runs 147 searches: every integer target from -4 to 65, the half codes between them,
targets a thousandth of a code either side of the bank's ends, and a few further out. Each must end on
the whole part of its target, clamped to 0 to 63, and every bit of the search sees both comparator
answers. The detector model answers "mixer larger" at exact balance too, so that an integer target is
the code that the search must give. The testbench also checks bypass, the test code and four single trials at it, and the sequence of
every trial (det_en, int_rst, chop and strobe, and the code held through the integration). With the
planted SAR fault applied to a clone, it counted 361 failed checks, and all 147 searches ended on a
wrong code.

Both worst slacks are hold slacks of inputs, which the flow repaired with delay cells. Setup slack is
148 ns at slow against the 250 ns period. The flow's detailed router ended with no violation after four
iterations, and check_antennas found none in the final layout.

## Full-LO detector record

`make detector-full-lo` runs the decision pair at target -2 and +2 with the LO, the servo and the mixer
running (records/full_lo.toml, outside CI). It was started at 03:47 on 2026-12-22 with the first-cut servo
and the schematic core, at codes 21 and 25 around a target of 23 from the calibration path's pole.
The calibration-path fit took about 10 minutes. The two decisions then ran side by side for 68 minutes
and were stopped at 05:07, after 66 CPU-minutes each, to free the cores for the sign-off run. At the first
circuit's rate of 4.6 s of CPU for each ns that is about 0.86 us of each 5.4 us trial, so neither reached
its decision and there is no result. A whole decision pair needs about seven CPU-hours a decision, which
this session's five hours could not hold beside the other work, and the servo has changed since the run
started.

It was not started again later on 2026-12-22: the morning's cores went to three block designs running side
by side, and the afternoon's to the crossing runs and the sign-off run. A decision pair would have held two
cores for about seven hours, beyond what was left of either session.

## Sign-off run of 2026-12-21

The first circuit's sign-off run (commit 99256cc, 27 min 55 s on 8 cores, 205 CPU-minutes) met receive
at tt with 15.2 dB, CMFB, start-up, power (1.40 mW) and noise, and missed the slow corner, where the old LO
driver did not open the switches (4.6 dB of gain).
