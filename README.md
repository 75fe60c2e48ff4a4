# fritunedpole

fritunedpole is the I-channel down-conversion and channel-select IP of a 2.4 GHz IEEE 802.15.4
direct-conversion receiver, in IHP SG13G2 lv MOS at 1.2 V. A voltage-mode passive mixer drives a
cap_cmim bank on each output, and the 200 ohm source and switch resistance against that bank is the
real pole of a third-order Butterworth baseband with a 1.0 MHz corner. A Gm-C biquad (f0 = 1 MHz,
Q = 1) gives the complex pair.

The pole moves with rsil, MIM and switch resistance, so it is tuned at power-up against a replica
mixer. The replica's switches are held on at the LO drivers' high level and it carries an rsil copy of
the source, so it shows the mixer's effective resistance without a pole. A 1 MHz tone is injected into
the mixer outputs and, 3 dB down, into the replica. The two amplitudes are equal when the pole is at
1 MHz. Squarers, an integrate-and-dump filter and a dynamic comparator give the sign to a 6-bit
successive-approximation search. A duty servo in the LO drivers keeps the switching mixer's conduction
window equal to the held-on replica's. It compares a quarter-scale switching dummy with a held-on copy
and stores its amplifier's offset while lo_en is low. The dummy is two eighth-scale mixers with their
gates crossed, so the two drivers' mismatch gives it no offset current.

Two choices set this design apart from a passive mixer driven by a small sine:

- Rail-to-rail CMOS LO drivers, so switch resistance follows the drivers and not the LO amplitude.
- A successive-approximation search instead of an up/down counter, so calibration ends in six trials.

```
             vdd_lo                                   vdd
   lo_p --> lo_driver --+ <-- duty_servo (dummy mixer against held-on copy)
   lo_n --> lo_driver --+--> mixer_core -- if_p/if_n --> biquad --> bb_p/bb_n
 rf (200 ohm, vcm) -----+        |  cap_bank (per side, code[5:0])
                                 |
   tone --> injection -----------+ (main nodes)
   tone --> attenuator --> injection --> replica (held on at the drivers' high level)
                                 |
            squarer (chopped, main and replica) --> loop_filter --> comparator
                                                                        |
   clk, rst_n, cal_en, bypass --> cal_controller (SAR) <----------------+
                                        +--> code[5:0], cal_done, detector controls
```

## Results

The figures below come from `.ci/run` on a fresh clone of commit feb787f on 2026-12-23 (doc/runs.md), which
ended SIGNOFF OPEN with 23 of 29 rows met. The four drawn cells (mixer_core, replica, attenuator and
cap_bank) are simulated from their extracted layouts, and every other block from its schematic with
junction areas and estimated wire loads. "Model" rows come from the Verilog-A model with the controller
through d_cosim, whose parameters come from block runs on the same netlists at the same corner and seed.
Rows marked open stand on the pending list with their reasons.

| Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Conversion gain at 500 kHz, code 32 | at least 10 dB | 14.70 dB | 14.26 dB | 14.73 dB | met |
| Mixer pole after calibration (model) | 0.92 to 1.08 MHz | 0.999 (code 25) | 1.013 (code 13) | 1.014 (code 33) | met |
| The same, searched at -40 C and at 85 C (model) | 0.92 to 1.08 MHz | 1.003, 0.987 | 1.013, 1.065 | 1.022, 1.014 | met |
| The same over 8 mismatch seeds (model) | 0.92 to 1.08 MHz | 0.935 to 1.041 | 0.919 to 1.149 | 0.959 to 1.063 | open at slow |
| Calibration time (model; 50 us stretch) | at most 100 us | 21.6 us | 21.6 us | 21.6 us | met |
| Rejection at 5 MHz at the searched code | at least 32 dB | 41.8 dB | 44.4 dB | 39.3 dB | met |
| Out-of-band IIP3, 5.0 and 10.5 MHz (model) | at least -15 dBVrms | +7.5 dBVrms | +5.1 dBVrms | +9.0 dBVrms | met |
| Model corner against transistors, code 32 | within 5% | 0.29% | 4.85% | 0.00% | met |
| Model pole against the transistor fit, code 32 (project row) | within 2% | 0.75% | 9.91% | 0.17% | open at slow |
| Wrong detector decisions at target -2 and +2 | none | 0 | 0 | 0 | met |
| Detector balance at the tone's level (project row) | within 1 code | +0.03 | -0.11 | +0.06 | met |
| CMFB phase margin, worst loop | at least 50 deg | 90.1 deg | 90.4 deg | 89.8 deg | met |
| Duty servo phase margin, from the closed loop's step | at least 50 deg | 52.6 deg | 67.4 deg | no fit | open at fast |
| Start-up to every common mode within 10 mV | at most 10 us | 1.68 us | 2.01 us | 1.53 us | met |
| Power at 2.48 GHz, detector off | at most 2.5 mW | 2.08 mW |  |  | met |
| Input noise at 500 kHz, estimate from .noise (stretch) | at most 25 nV/rtHz | 21.3 nV/rtHz | | | met |
| Mixer Reff against the replica, 12 mV (project row) | within 0.5% | -0.52% | -1.34% | -0.84% | open |
| The same at 50 mV DC, the tone's peak (project row) | within 1% | -0.03% | -1.26% | -0.70% | open at slow |
| The same over 8 mismatch seeds at tt (project row) | within 1% | -2.1% to +1.1% |  |  | open |
| Servo settling after lo_en (project row) | at most 150 ns | 116 ns | 95 ns | 126 ns | met |
| Controller testbench failures, unknown outputs after reset | none | 0, 0 | | | met |
| Flow violations; worst slack at slow and fast with 5% derate | 0; at least 0 ns | 0; 0.342 ns; 0.112 ns | | | met |

At code 32 the untrimmed mixer pole of the model's block runs is 0.885 MHz at tt, 0.701 MHz at slow and
1.032 MHz at fast, and over the four process and temperature ends it spans 0.561 MHz (ss, 85 C) to
1.462 MHz (ff, -40 C), where the small-signal target lies 4.1 codes above code 0 and 1.4 codes below
code 63. The datasheet (doc/datasheet.md) gives the curves.

A held code keeps the pole inside its row only near the temperature and supply of its search, so cal_en
must be raised at every power-up, and again after the supply changes or once the temperature has moved by
more than 5 C since the last search (datasheet, Calibration).

The four drawn cells pass DRC and LVS, except that the bank exceeds the kit's recommended MIM area on a
chip (MIM.gR), which no layout of the 2 x 540 pF that the 200 ohm source and the 1 MHz pole need can meet.
The planted faults (CMFB sense, a missing bank unit, a single-copy replica and a SAR bit kept on the wrong
comparator sense) are each caught.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
It runs the project's benches at the locked corners and holds each figure to the specification. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item on the pending list (signoff/pending).

Other tools: ngspice with the IHP SG13G2 PDK under PDK_ROOT, KLayout, Magic and Netgen (through
signoff), Verilator and Icarus Verilog, OpenVAF (it compiles the Verilog-A model), OpenROAD-flow-scripts
under FLOW_HOME, and Python 3 with the packages in requirements.txt (gdstk draws the core, matplotlib the
datasheet's curves).

## Use

Run the main job, the whole-circuit receive bench at the typical corner:

    make receive

Run the tests:

    make test

Both install the Python packages first, and `make receive` draws the core, whose extracted netlists the
bench simulates. `make tables` rebuilds the sizing tables, `make layout` writes the core's GDS under
build/layout, `make cosim` builds the controller for the plain decks, `make model` compiles the
Verilog-A model of the pole, detector and biquad, `make logic` and `make reset`
run the controller's testbench and reset test, `make flow` takes it through OpenROAD (about a
minute and a half), `make signoff` runs the whole sign-off, and `.ci/run` does what CI does. `make detector-full-lo` runs the detector's decision pair
with the LO running, which takes several CPU-hours a decision and is recorded in doc/runs.md, never run in
CI, and `make offset-tone` runs the whole circuit with the RF tone at LO plus 500 kHz (a few CPU-hours,
recorded there too). `python3 doc/plots.py` draws the datasheet's curves from a sign-off run's folder. records/crossings.toml holds the corners beyond the sign-off corners, run by hand with `signoff sim`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the biquad and the top level (fritunedpole.spice) |
| layout/ | the gdstk script that draws mixer_core, replica, attenuator and cap_bank, and its plot script |
| benches/ | plain ngspice testbenches |
| model/ | the Verilog-A model of the mixer pole, bank, detector and biquad |
| fritunedpole/ | measurement code, the block runs that set the model's parameters, and the command testbenches (receive, detector, calibration, rejection, iip3, agreement, logic, flow) |
| rtl/ | the calibration controller, and its Icarus testbenches (bench/) |
| flow/ | the controller's OpenROAD flow configuration, SDC and timing scripts |
| tables/ | gm/ID, switch and delay tables and the scripts that generate them |
| signoff/ | the sign-off configurations (the whole circuit and one for each drawn cell), the locked limits and the pending list |
| records/ | configurations of the runs recorded outside CI (crossings, full-LO decisions, the tone at LO plus 500 kHz) |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet and its curves (plots.py writes datasheet/), design review table, design failures, run records and the layout pictures |
