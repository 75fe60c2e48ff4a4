# fritunedpole datasheet

fritunedpole is the I-channel down-conversion and channel-select IP of a 2.4 GHz IEEE 802.15.4
direct-conversion receiver, in IHP SG13G2 lv MOS at 1.2 V. The LNA output (200 ohm, DC level vcm) drives a
voltage-mode passive mixer of two lv NMOS switches. A cap_cmim bank holds each mixer output, and the source
and switch resistance against that bank is the real pole of a third-order Butterworth baseband with a
1.0 MHz corner. A PMOS Gm-C biquad (f0 = 1 MHz, Q = 1, 14 dB) gives the complex pair and drives the ADC.

The pole moves with rsil, MIM and switch resistance, so it is tuned at power-up. A replica of the mixer,
held on at the LO drivers' high level and carrying an rsil copy of the source, shows the mixer's effective
resistance without a pole. A 1 MHz tone is injected into the mixer outputs and, 3 dB down, into the
replica, and the two amplitudes are equal when the pole is at 1 MHz. Chopped square-law cells, an
integrate-and-dump filter and a StrongARM comparator give the sign to a 6-bit successive-approximation
search. A duty servo in the LO drivers keeps the switching mixer's conduction window equal to the held-on
replica's.

## Two choices

- **Rail-to-rail CMOS LO drivers instead of a small sine drive.** The switch resistance, and with it the
  pole, then follows the drivers' swing, which is the supply, and not the LO amplitude that the
  synthesizer delivers. The replica's switches are held on at the same drivers' high level, so the
  replica tracks the mixer over supply and process.
- **A successive-approximation search instead of an up/down counter.** Six bit trials of 13 clocks each
  end the calibration 21.6 us after cal_en at the 4 MHz clock, whatever the starting error, where a
  counter stepping one code a trial needs up to 63 trials over the bank.

## Operation

| Mode | Inputs | What the IP does |
|---|---|---|
| LO off | lo_en low | both switches held on, both mixer outputs and the biquad input at vcm; the IP powers up so |
| Receive | lo_en high, cal_en low | LO running, code held (32 with bypass high, else the calibrated code), detector off |
| Calibrate | cal_en rising, RF quiet | detector powered, 2 us wait, six bit trials, cal_done high, detector off; repeat after a change of temperature or supply (Calibration) |
| Manual code | test_code_en high | code follows test_code[5:0] at once |

The servo settles within 150 ns of lo_en rising at tt, slow and fast (servo_settle row: 116, 95 and
126 ns in the run named under Results). At ss, 1.08 V, 85 C the duty rings after lo_en and settles later
than this.

## Ports and what the IP needs

| Port | Direction | Level | Use |
|---|---|---|---|
| rf | in | DC at vcm, 200 ohm source | LNA output |
| lo_p, lo_n | in | CMOS at vdd_lo, 2.4 to 2.48 GHz, complementary | LO |
| bb_p, bb_n | out | common mode vcm, up to 1 pF each | baseband to the ADC |
| tone_p, tone_n | in | 1 MHz sine, 0.1 V peak on each line about 0.7 V, phase-locked to clk | calibration tone |
| clk | in | 4 MHz CMOS at vdd_lo, tone = clk/4 | controller clock |
| lo_en, rst_n, cal_en, bypass, test_code_en, test_code[5:0] | in | CMOS at vdd_lo | control |
| cal_done, code[5:0] | out | CMOS at vdd_lo | status |
| ibias | in | 10 uA PTAT into the IP | bias |
| vcm | in | 0.30 V | RF port DC, baseband common mode |
| vdd, vdd_lo | supply | 1.08 to 1.32 V | baseband and detector; drivers, code buffers and logic |

The tone must cross zero at a rising clock edge, since each chopper phase integrates one whole tone period
from a clock edge. The RF input must be quiet while cal_en is high.

**Capacitance at rf.** The servo's dummy mixer copies the rf node as drawn, so the servo corrects the charge
that node carries between the outputs. Capacitance that the LNA adds at rf is not copied. The reff deck of
the sign-off run at tt, rerun with 10 fF and 30 fF from rf to ground (extracted core, 2026-12-23), moved the
mixer's Reff against the replica's from +0.03% to -1.03% and -3.26% at 12 mV, and from -0.01% to -1.08%
and -3.20% at 50 mV, about 1.1% for each 10 fF. The detector compares the mixer node's impedance with the
replica's, so the calibrated pole moves about twice that, 2.1% for each 10 fF. The pole budget has about
0.9% to spare, so the LNA may add at most about 4 fF at rf.

## Bank span

The specification asks for a bank of about 2.3:1. The passives alone spread 2.41:1 over process and
-40 to 85 C, and with the switch the untrimmed pole runs from about 0.56 MHz (slow process, 85 C) to
1.46 MHz (fast process, -40 C) at mid-scale in the model's block runs below, so a 2.3:1 bank cannot reach
both ends. The bank is a fixed section of 32 units plus 6 binary bits of 5.47 pF units, C(63)/C(0) = 3.0
(180.0 to 538.1 pF on each side at tt, extracted), and the target code at the two ends lies 4.1 codes above code 0
and 1.4 codes below code 63.

## Untrimmed spread

The model's block runs (calibration testbench of the same sign-off run, extracted core) give the mixer's
pole at code 32 before calibration, and the code at which its small-signal pole meets 1 MHz:

| Case | Pole at code 32 (MHz) | Target code |
|---|---|---|
| tt, 1.2 V, 27 C | 0.885 | 24.7 |
| tt, -40 C | 1.057 | 35.6 |
| tt, 85 C | 0.767 | 17.2 |
| slow (ss, 1.08 V, -40 C, wcs passives) | 0.701 | 13.0 |
| ss, 1.08 V, 85 C, wcs passives | 0.561 | 4.1 |
| ff, 1.32 V, -40 C, bcs passives | 1.462 | 61.6 |
| fast (ff, 1.32 V, 85 C, bcs passives) | 1.032 | 34.0 |

![Untrimmed pole against code at the four ends](datasheet/spread.png)

## Calibration

The search powers the detector, waits 2 us, and for each bit from 5 down to 0 sets the trial code, waits
1 us, resets the loop filter, integrates one tone period in each chopper phase, strobes the comparator and
keeps the bit when the mixer node reads larger. It ends 21.6 us after cal_en. The attenuator sits 0.55%
below 1/sqrt(2), half an LSB, so that the truncating search ends centred on the pole.

The search trims the pole at the temperature and supply at which it runs. The code is then held, and at a
held code the pole follows the untrimmed spread above (1.057, 0.885 and 0.767 MHz at -40, 27 and 85 C at
tt). A code held while the temperature moves from 27 C to either end leaves 0.92 to 1.08 MHz. Raise cal_en
at every power-up, and again after the supply changes or once the temperature has moved by more than 5 C
since the last search. The 5 C comes from the model's figures of the run named under Results. At a held
code the pole moves by about 0.3% for each degree (0.29% at tt from 27 to -40 C, 0.33% with ff transistors
and 1.32 V from 85 to -40 C), and the search itself lands up to 6.5% from 1 MHz (1.065 MHz at slow, 85 C),
which leaves 1.5% of the 8% window.

![Code during a search at tt](datasheet/search.png)

Each trial is drawn from the start of its integration, 1 us after the controller sets its code.

![Baseband response at each corner after calibration](datasheet/response.png)

The three curves are generated by doc/plots.py from the calibration figures of the sign-off run named
under Results. The response plot is the model's: the mixer's conversion gain and its pole at the searched code, times the
biquad fitted from its transistor .ac at that corner.

## Results

Every figure comes from the sign-off run of `.ci/run` on a fresh clone of commit feb787f, 2026-12-23
(doc/runs.md). "Extracted" means that mixer_core, replica, attenuator and cap_bank are simulated from their
drawn layouts (capacitance only), the rest as schematic with junction areas and estimated wire loads.
"Model" means the Verilog-A model with the controller through d_cosim, with every parameter from block runs
on those netlists at the same corner and seed.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Conversion gain at 500 kHz, code 32 | at least 10 dB | 14.70 dB | 14.26 dB | 14.73 dB | extracted |
| Mixer pole after calibration | 0.92 to 1.08 MHz | 0.999 | 1.013 | 1.014 | model |
| The same, searched at -40 C and at 85 C | 0.92 to 1.08 MHz | 1.003, 0.987 | 1.013, 1.065 | 1.022, 1.014 | model |
| The same over 8 mismatch seeds | 0.92 to 1.08 MHz | 0.935 to 1.041 | 0.919 to 1.149 | 0.959 to 1.063 | model (missed at slow) |
| Calibration time | at most 100 us (50 us stretch) | 21.6 us | 21.6 us | 21.6 us | model |
| Rejection at 5 MHz at the searched code | at least 32 dB | 41.8 dB | 44.4 dB | 39.3 dB | extracted |
| Out-of-band IIP3, tones at 5.0 and 10.5 MHz | at least -15 dBVrms | +7.5 dBVrms | +5.1 dBVrms | +9.0 dBVrms | model |
| Model's corner against transistors, code 32 | within 5% | 0.29% | 4.85% | 0.00% | model, extracted |
| Model's pole against a transistor fit, code 32 (project row) | within 2% | 0.75% | 9.91% | 0.17% | model, extracted (missed at slow) |
| Wrong detector decisions at target -2 and +2 | none | 0 | 0 | 0 | extracted |
| CMFB phase margin | at least 50 deg | 90.1 | 90.4 | 89.8 | schematic |
| Duty servo phase margin | at least 50 deg | 52.6 deg | 67.4 deg | no fit | extracted (missed at fast) |
| Start-up | at most 10 us | 1.68 us | 2.01 us | 1.53 us | schematic |
| Power at 2.48 GHz, detector off | at most 2.5 mW | 2.08 mW |  |  | extracted |
| Input noise at 500 kHz, estimate from .noise | at most 25 nV/rtHz (stretch) | 21.3 | | | schematic |
| Controller testbench failures; unknown outputs after reset | none | 0; 0 | | | logic |
| Flow violations; worst slack at slow and fast with 5% derate | 0; at least 0 ns | 0; 0.342 ns; 0.112 ns | | | routed controller |

The IIP3 model carries the input gm_cell's cubic term and leaves the mixer linear, because the mixer's
law between the reff testbench's two levels cannot tell its compression from its offset current. With the
mixer's compression through those levels (about 2 /V^2 at tt, an earlier law of the model) the same tones
gave -0.3 dBVrms at tt (`signoff sim` of commit f425948), still above the limit.

The rows that are not met, and their best figures, stand on the pending list (signoff/pending).

## Drawn core

The four cells whose parasitics set the pole are drawn by the gdstk script in layout/ and simulated from
their extraction (capacitance only) in every run of the sign-off configuration. Each has its own sign-off
configuration for DRC in the kit's KLayout deck, LVS and extraction; the figures are from those runs of
2026-12-22 (doc/runs.md, drawn core) and the same runs in the sign-off run named under Results.

| Cell | DRC | LVS | Area (um2) | What it holds |
|---|---|---|---|---|
| mixer_core | clean | match | 611 | the switch units of both outputs side by side, one side's drawn upside down so that each side's gate line and output see the same wiring |
| replica | clean | match | 5,096 | the held-on switch pairs and the rsil copies of the source, in the order p n n p |
| attenuator | clean | match | 63,410 | the rsil divider, its right half mirroring the left about the centre, with its capacitors |
| cap_bank | MIM.gR only | match | 548,359 | one output's bank: the fixed section and six bits, each bit spread over the array, in a ring of dummy strips |

MIM.gR is the kit's recommended limit on MIM per chip, which one bank exceeds by itself (Limits of this
design). The pictures are drawn by layout/plot.py (`make layout-pictures`) from the build's GDS.

![mixer_core](layout/mixer_core.png)
![replica](layout/replica.png)
![attenuator](layout/attenuator.png)
![cap_bank](layout/cap_bank.png)

## Gain with the tone at LO plus 500 kHz

The whole circuit on transistors at tt (extracted core, code 32 in bypass) with a 10 mV RF tone at LO
plus 500 kHz is the make target `offset-tone`. Its run at commit c462804 gave 15.86 dB to the baseband at
500 kHz, from a sine fit over half a 500 kHz period after 1 us of settling, against the fitted 15.07 to
15.09 dB of the receive testbench at tt. The 0.77 dB between them has not been explained, and it stands
on the pending list (doc/runs.md).

## Limits of this design

- The duty servo's step gives 52.6 degrees of phase margin at tt and 67.4 degrees at slow, and no fit at
  fast, where the duty still drifts before the step. At 85 C the duty rings after lo_en at tt and at 1.08 V
  with ss and ff transistors, most at ss, so the margin at those crossings is below 50 degrees. No step run
  of this servo was made at those crossings.
- Over mismatch seeds the calibrated pole stays inside its row at tt and fast but leaves it in 5 of 8
  seeds at slow, where the servo's current sources and the mixer's own switches set the residue.
- The model takes the mixer's resistance from the reff testbench's DC levels, and at slow, where the
  mixer's resistance moves most with the level, its pole lies 9.9% from a transistor fit.
- The replica is compared with the mixer at DC levels equal to the tone's peak, not with the 1 MHz tone.
