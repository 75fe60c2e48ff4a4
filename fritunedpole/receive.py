"""Receive bench: the whole circuit on transistors, a tone at the LO frequency, and the biquad's response."""

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritunedpole import kit, measure
from fritunedpole.bench import BenchError, corner_environment, ptat_bias, signoff_spiceinit
from fritunedpole.controller import LOGIC_INPUTS, LOGIC_OUTPUTS, build_controller

ROOT = Path(__file__).resolve().parent.parent

LO_HZ = 2.4e9
LO_PERIOD = 1.0 / LO_HZ
LO_EDGE = 30e-12
LO_ENABLE_AT = 2e-9
TONE_START_PERIODS = 230          # 96 ns; the gain is within 0.02 dB of a 160 ns start
RECORD_PERIODS = 500
REJECTION_PERIODS = 350           # a pole within 0.1% of the 500-period fit
BANK_FREQUENCY = 1e6
REFERENCE_SIDES = (300e-6, 500e-6)
STEPS_PER_PERIOD = 40
RF_AMPLITUDE = 0.01               # peak, open-circuit at the 200 ohm source
VCM = 0.30
TONE_COMMON_MODE = 0.7
MID_SCALE = 32
BANK_TOP = 63
ALIGN_PERIODS = 24                # quiet run for the drivers' delay, 10 ns
OFFSET_HZ = 500e3                 # RF tone at LO plus this, for the recorded offset-tone run
OFFSET_SETTLE = 1.0e-6            # the complex pair's envelope decays with 0.32 us
OFFSET_RECORD_PERIODS = 0.5       # a linear model of the chain puts the fit 0.04 dB off after this settling

# CONTROLLER TIMING
CLOCK_PERIOD = 250e-9
CLOCK_EDGE = 1e-9
FIRST_CLOCK_EDGE = 10e-9
RESET_RELEASE = 5e-9
LOGIC_EDGE = 100e-12
LOGIC_DELAY = 100e-12
CHECK_FROM = 1e-9                 # the code is on the pins well before this
CODE_PINS = [f"code{bit}" for bit in range(5, -1, -1)]
CONTROL_PINS = ["det_en", "int_rst", "chop", "strobe"]


# CONTROLLER

def controller_ties(code, cmp_out="cmp_out"):
    """Analog nodes on the controller's inputs, in the wrapper's order. Mid-scale comes from bypass and
    any other code from the controller's test code."""
    forced = code != MID_SCALE
    ties = {"cmp_out": cmp_out, "test_code_en": "vdd_lo" if forced else "0", "bypass": "vdd_lo",
            "cal_en": "0", "rst_n": "rst_n", "clk": "clk"}
    for bit in range(6):
        ties[f"test_code{bit}"] = "vdd_lo" if forced and (code >> bit) & 1 else "0"
    return [ties[name] for name in LOGIC_INPUTS]


def controller_lines(code, library, vdd_lo, pins, cmp_out="cmp_out"):
    """The controller through d_cosim, its clock and reset, and a code_buffer on each driven pin."""
    clock_high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    threshold = vdd_lo / 2
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    bridged = [name for name in LOGIC_OUTPUTS if name in pins]
    return [
        "* CONTROLLER CLOCK AND RESET, CMOS through rsil",
        f"vclk clk_source 0 pulse(0 {vdd_lo} {FIRST_CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
        f"{clock_high:.6g} {CLOCK_PERIOD:.6g})",
        "xrclk clk_source clk 0 rsil w=1u l=40u b=0",
        f"vrst_n rst_n_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + LOGIC_EDGE:.6g} {vdd_lo})",
        "xrrst_n rst_n_source rst_n 0 rsil w=1u l=40u b=0",
        "cw_clk clk 0 5f",
        "cw_rst_n rst_n 0 5f",
        "",
        "* CONTROLLER, Verilator through d_cosim",
        f".model logic_in adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd_lo} t_rise={LOGIC_EDGE:.6g} t_fall={LOGIC_EDGE:.6g})",
        f".model controller d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.6g}",
        f"aread [{' '.join(controller_ties(code, cmp_out))}] [{digital_in}] logic_in",
        f"alogic [{digital_in}] [{digital_out}] controller",
        f"adrive [{' '.join(f'd_{name}' for name in bridged)}] [{' '.join(f'{name}_logic' for name in bridged)}] "
        "logic_out",
        "",
        "* CODE AND DETECTOR CONTROL BUFFERS",
        *[f"xbuffer_{name} {name}_logic {name} vdd_lo 0 code_buffer" for name in bridged],
    ]


def pin_measures(pins, code, vdd_lo, stop):
    """Each pin's range over the record, and when each code bit that is set first crosses half of vdd_lo."""
    lines = []
    for name in pins:
        lines += [f"meas tran {name}_low min v({name}) from={CHECK_FROM:.6g} to={stop:.6g}",
                  f"meas tran {name}_high max v({name}) from={CHECK_FROM:.6g} to={stop:.6g}"]
    lines += [f"meas tran code{bit}_ready when v(code{bit})={vdd_lo / 2} rise=1"
              for bit in range(6) if (code >> bit) & 1]
    return lines


def read_measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match:
            values[name] = float(match.group(1))
    return values


def pin_code(levels, vdd_lo, controls=CONTROL_PINS, margin=0.1):
    """The code that the pins hold, from each pin's lowest and highest level over the record. Every pin
    must stay within margin of one rail, and the detector controls must stay low."""
    code = 0
    for name in CODE_PINS + list(controls):
        if f"{name}_low" not in levels or f"{name}_high" not in levels:
            raise BenchError(f"no level measured on {name}")
        low, high = levels[f"{name}_low"], levels[f"{name}_high"]
        if high < margin * vdd_lo:
            continue
        if name in CODE_PINS and low > (1 - margin) * vdd_lo:
            code |= 1 << int(name[-1])
            continue
        held = "held low or high" if name in CODE_PINS else "held low"
        raise BenchError(f"{name} between {low:.3f} and {high:.3f} V over the record, not {held}")
    return code


def common_lines(environment):
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    temperature = float(environment["SIGNOFF_TEMP"])
    return vdd, vdd_lo, "\n".join([
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuits' / 'biquad.spice'}",
        "",
        "* SUPPLIES, REFERENCE AND BIAS",
        f"vdd vdd 0 {vdd}",
        f"vdd_lo vdd_lo 0 {vdd_lo}",
        f"vvcm vcm 0 {VCM}",
        f"iibias 0 ibias {ptat_bias(temperature):.6g}",
    ])


def calibration_path():
    """Drivers, servo, mixer and banks with the biquad's input cell as the load, for a quick pole fit."""
    return "\n".join([
        ".subckt mixer_path rf lo_p lo_n lo_en if_p if_n ibias vcm",
        "+ code5 code4 code3 code2 code1 code0 det_en vdd vdd_lo vss",
        "xbias ibias det_en ib_servo ib_load ib_spare1 ib_spare2 ib_spare3 ib_inj1 ib_inj2 ib_sq vdd vss bias",
        "xdrive_p lo_p lo_en duty gate_p hold vdd_lo vss lo_driver",
        "xdrive_n lo_n lo_en duty gate_n hold_spare vdd_lo vss lo_driver",
        "xservo gate_p gate_n hold lo_en vcm duty ib_servo vdd vss duty_servo",
        "xmixer rf gate_p gate_n if_p if_n vss mixer_core",
        "xbank_p if_p code5 code4 code3 code2 code1 code0 vdd_lo vss cap_bank",
        "xbank_n if_n code5 code4 code3 code2 code1 code0 vdd_lo vss cap_bank",
        "xload if_p if_n load_p load_n vcm ib_load vdd vss load_cm load_cm gm_cell scale=5",
        "xtie1 vdd ib_spare1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie2 vdd ib_spare2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie3 vdd ib_spare3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie4 vdd ib_inj1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie5 vdd ib_inj2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie6 vdd ib_sq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "cw_gate_p gate_p vss 25f",
        "cw_gate_n gate_n vss 25f",
        ".ends",
    ])


def fixed_path(side):
    """The calibration path with each bank replaced by one MIM square of the bank's capacitance at the
    code, which saves the banks' MOS and halves the CPU of the record."""
    lines = calibration_path().splitlines()
    lines[0:2] = [".subckt mixer_path rf lo_p lo_n lo_en if_p if_n ibias vcm vdd vdd_lo vss"]
    lines = [line.replace("xbias ibias det_en", "xbias ibias vss") for line in lines]
    square = f"cap_cmim w={side * 1e6:.3f}u l={side * 1e6:.3f}u"
    lines = [f"xbank_p if_p vss {square}" if line.startswith("xbank_p") else
             f"xbank_n if_n vss {square}" if line.startswith("xbank_n") else line for line in lines]
    return "\n".join(lines)


def bank_deck(environment, codes):
    """The extracted bank at each code and two reference MIM squares, driven at 1 MHz, for their
    capacitance at this corner."""
    _, _, common = common_lines(environment)
    lines = ["bank capacitance at each code", common, "", "* BANKS"]
    for code in codes:
        bits = " ".join("vdd_lo" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1))
        lines += [f"vbank{code} top{code} 0 dc {VCM} ac 1", f"xbank{code} top{code} {bits} vdd_lo 0 cap_bank"]
    lines += ["", "* REFERENCE SQUARES"]
    for index, side in enumerate(REFERENCE_SIDES):
        lines += [f"vreference{index} reference{index} 0 dc {VCM} ac 1",
                  f"xreference{index} reference{index} 0 cap_cmim w={side * 1e6:.3f}u l={side * 1e6:.3f}u"]
    names = [f"vbank{code}" for code in codes] + [f"vreference{index}" for index in range(len(REFERENCE_SIDES))]
    omega = 2 * math.pi * BANK_FREQUENCY
    lines += ["", ".control", f"ac lin 1 {BANK_FREQUENCY:.6g} {BANK_FREQUENCY:.6g}"]
    lines += [f"let c_{name} = -imag(i({name}))/{omega:.10g}" for name in names]
    lines += [f"print c_{name}" for name in names]
    lines += ["echo ac done", ".endc", ".end", ""]
    return "\n".join(lines)


def bank_capacitances(folder, environment, codes):
    """Capacitance in farads of the extracted bank at each code, and the side of the MIM square that
    gives it at this corner."""
    run = Path(folder) / "bank"
    codes = sorted(set(codes))
    run_deck(run, "bank", bank_deck(environment, codes), "ac done")
    log = (run / "bank.log").read_text()
    names = [f"c_vbank{code}" for code in codes] + [f"c_vreference{i}" for i in range(len(REFERENCE_SIDES))]
    values = read_measures(log, names)
    missing = [name for name in names if name not in values]
    if missing or any(not value > 0 for value in values.values()):
        raise BenchError(f"no capacitance for {', '.join(missing) or 'a bank or square'} in {run}")
    reference = [values[f"c_vreference{i}"] for i in range(len(REFERENCE_SIDES))]
    return {code: (values[f"c_vbank{code}"], square_side(values[f"c_vbank{code}"], REFERENCE_SIDES, reference))
            for code in codes}


def square_side(capacitance, sides, references):
    """Side of the MIM square with this capacitance, from two squares of known side, as area and edge terms."""
    (first, second), (c_first, c_second) = sides, references
    matrix = np.array([[first ** 2, 4 * first], [second ** 2, 4 * second]])
    area, edge = np.linalg.solve(matrix, np.array([c_first, c_second]))
    if not area > 0:
        raise measure.MeasurementError("the reference squares give no positive area capacitance")
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)


def transient_deck(environment, code, phase_degrees, library, path="whole", side=None,
                   periods=RECORD_PERIODS, offset_hz=0.0):
    """The record with the tone at phase_degrees, or with phase_degrees None the short quiet run that
    saves the switch gate for the tone's alignment. The path is the whole circuit, the calibration path
    with its banks, or the fixed path with a MIM square of the given side in place of each bank."""
    vdd, vdd_lo, common = common_lines(environment)
    tone_start = LO_ENABLE_AT + TONE_START_PERIODS * LO_PERIOD
    stop = tone_start + periods * LO_PERIOD
    if offset_hz:
        # The offset tone starts with the LO, because the servo's first 150 ns move the baseband far
        # less than the baseband's own settling does.
        tone_start = LO_ENABLE_AT
        stop = tone_start + OFFSET_SETTLE + OFFSET_RECORD_PERIODS / offset_hz + 4 * LO_PERIOD
    amplitude = RF_AMPLITUDE
    if phase_degrees is None:
        stop = LO_ENABLE_AT + ALIGN_PERIODS * LO_PERIOD
        amplitude, phase_degrees = 0.0, 0.0
    step = LO_PERIOD / STEPS_PER_PERIOD
    high = LO_PERIOD / 2 - LO_EDGE
    if path == "whole":
        pins = CODE_PINS + CONTROL_PINS
        circuit = [
            f".include {ROOT / 'circuits' / 'fritunedpole.spice'}",
            *controller_lines(code, library, vdd_lo, pins),
            "",
            "* DETECTOR TONE QUIET",
            f"vtone_p tone_p 0 {TONE_COMMON_MODE}",
            f"vtone_n tone_n 0 {TONE_COMMON_MODE}",
            "* ADC LOAD",
            "xload_p bb_p 0 cap_cmim w=25.8u l=25.8u",
            "xload_n bb_n 0 cap_cmim w=25.8u l=25.8u",
            "xdut rf lo_p lo_n lo_en bb_p bb_n tone_p tone_n ibias vcm",
            "+ code5 code4 code3 code2 code1 code0 det_en int_rst chop strobe cmp_out vdd vdd_lo 0 fritunedpole",
        ]
        probes = "v(xdut.if_p) v(xdut.if_n) v(bb_p) v(bb_n)"
        gate = "v(xdut.gate_p)"
    elif path == "fixed":
        pins = []
        circuit = [
            fixed_path(side),
            "",
            "xdut rf lo_p lo_n lo_en if_p if_n ibias vcm vdd vdd_lo 0 mixer_path",
        ]
        probes = "v(if_p) v(if_n) v(if_p) v(if_n)"
        gate = "v(xdut.gate_p)"
    else:
        pins = CODE_PINS + ["det_en"]
        circuit = [
            calibration_path(),
            *controller_lines(code, library, vdd_lo, pins, cmp_out="0"),
            "",
            "xdut rf lo_p lo_n lo_en if_p if_n ibias vcm",
            "+ code5 code4 code3 code2 code1 code0 det_en vdd vdd_lo 0 mixer_path",
        ]
        probes = "v(if_p) v(if_n) v(if_p) v(if_n)"
        gate = "v(xdut.gate_p)"
    if amplitude == 0.0:
        probes = gate
    elif offset_hz:
        probes = "v(xdut.if_p) v(xdut.if_n) v(bb_p) v(bb_n)"
    return "\n".join([
        f"receive at code {code}, tone phase {phase_degrees:.2f} degrees",
        common,
        "",
        "* LO, complementary with real edges through 50 ohm",
        f"vlo_p lo_p_source 0 pulse(0 {vdd_lo} {LO_ENABLE_AT} {LO_EDGE} {LO_EDGE} {high} {LO_PERIOD})",
        f"vlo_n lo_n_source 0 pulse({vdd_lo} 0 {LO_ENABLE_AT} {LO_EDGE} {LO_EDGE} {high} {LO_PERIOD})",
        "xrlo_p lo_p_source lo_p 0 rsil w=2u l=13.6u b=0",
        "xrlo_n lo_n_source lo_n 0 rsil w=2u l=13.6u b=0",
        f"vlo_en lo_en 0 pulse(0 {vdd_lo} 1n 100p 100p 1 2)",
        "",
        "* RF, LNA output as a 200 ohm rsil source at the same corner",
        f"vrf rf_source 0 sin({VCM} {amplitude} {LO_HZ + offset_hz:.10g} {tone_start} 0 {phase_degrees:.4f})",
        "xrsource rf_source rf 0 rsil w=2u l=56.4u b=0",
        "",
        *circuit,
        "",
        ".control",
        "option interp",
        # The controller's event-driven instances would drop trtol to 1 and double the time points.
        "set xtrtol=7",
        f"save {probes} " + " ".join(f"v({name})" for name in pins),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        *(pin_measures(pins, code, vdd_lo, stop) if pins else []),
        "set wr_singlescale",
        f"wrdata step.txt {probes}",
        "echo transient done",
        ".endc",
        ".end",
        ""])


def offset_tone_gain(folder, environment, library):
    """Gain at OFFSET_HZ from a record with the RF tone at LO plus OFFSET_HZ, whole circuit at mid-scale.

    The baseband is averaged over each LO period first, so that the LO ripple cannot alias into the
    sine fit over the last whole period of the offset tone."""
    run = Path(folder) / "offset_tone"
    text = transient_deck(environment, MID_SCALE, 0.0, library, "whole", offset_hz=OFFSET_HZ)
    run_deck(run, "offset", text, "transient done")
    controller_check(run, "offset", MID_SCALE, float(environment["SIGNOFF_VDD_LO"]), "whole")
    data = np.loadtxt(run / "step.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 1000:
        raise BenchError(f"{run / 'step.txt'} holds no usable record")
    start = LO_ENABLE_AT + OFFSET_SETTLE
    keep = data[:, 0] >= start - 2 * LO_PERIOD
    results = {}
    for name, (plus, minus) in {"mixer": (1, 2), "baseband": (3, 4)}.items():
        centres, means = period_means(data[keep, 0], data[keep, plus] - data[keep, minus])
        results[name] = measure.tone_amplitude(centres, means, OFFSET_HZ, start=start,
                                               span=OFFSET_RECORD_PERIODS) / RF_AMPLITUDE
    return results


def biquad_deck(environment):
    _, _, common = common_lines(environment)
    return "\n".join([
        "biquad response with its ADC load",
        common,
        "vdet_en det_en 0 0",
        "xbias ibias det_en ib_servo ib_bq1 ib_bq2 ib_bq3 ib_bq4 ib_inj1 ib_inj2 ib_sq vdd 0 bias",
        "vservo_sink ib_servo_load 0 0",
        "",
        "* DIFFERENTIAL INPUT AT VCM",
        f"vin_p in_p 0 dc {VCM} ac 0.5",
        f"vin_n in_n 0 dc {VCM} ac 0.5 180",
        "xbiquad in_p in_n bb_p bb_n vcm ib_bq1 ib_bq2 ib_bq3 ib_bq4 vdd 0 biquad",
        "xload_p bb_p 0 cap_cmim w=25.8u l=25.8u",
        "xload_n bb_n 0 cap_cmim w=25.8u l=25.8u",
        "",
        "* UNUSED BIAS OUTPUTS",
        "xtie_servo vdd ib_servo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie_inj1 vdd ib_inj1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie_inj2 vdd ib_inj2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie_sq vdd ib_sq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "",
        ".control",
        "ac dec 50 1k 100Meg",
        "let response = v(bb_p) - v(bb_n)",
        "set wr_singlescale",
        "wrdata biquad.txt response",
        "echo ac done",
        ".endc",
        ".end",
        ""])



def run_deck(folder, name, text, marker):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(signoff_spiceinit() or kit.spiceinit())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = result.returncode != 0 or marker not in result.stdout
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if failed or errors:
        raise BenchError(f"{name} failed in {folder}: " + "; ".join(errors[:3] or [result.stdout[-300:]]))
    cpu = [line for line in result.stdout.splitlines() if "Total elapsed time" in line or "Total CPU" in line]
    return cpu


def period_means(time, value):
    """Mean of each whole LO period, stamped at its middle."""
    uniform = np.arange(time[0], time[-1], LO_PERIOD / STEPS_PER_PERIOD)
    resampled = np.interp(uniform, time, value)
    periods = len(resampled) // STEPS_PER_PERIOD
    blocks = resampled[:periods * STEPS_PER_PERIOD].reshape(periods, STEPS_PER_PERIOD)
    centres = uniform[:periods * STEPS_PER_PERIOD].reshape(periods, STEPS_PER_PERIOD).mean(axis=1)
    return centres, blocks.mean(axis=1)


def fit_transient(folder):
    data = np.loadtxt(folder / "step.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 100:
        raise BenchError(f"{folder / 'step.txt'} holds no usable record")
    time, difference = data[:, 0], data[:, 1] - data[:, 2]
    tone_start = LO_ENABLE_AT + TONE_START_PERIODS * LO_PERIOD
    keep = time >= tone_start - LO_PERIOD
    centres, means = period_means(time[keep], difference[keep])
    gain, pole, _ = measure.fit_step(centres, means, tone_start)
    return gain / RF_AMPLITUDE, pole


def record_stop():
    return LO_ENABLE_AT + (TONE_START_PERIODS + RECORD_PERIODS) * LO_PERIOD


def controller_check(run, name, code, vdd_lo, path):
    """The code and detector controls that the controller held on the pins, and when the code arrived."""
    if path == "fixed":
        return None
    log = (run / f"{name}.log").read_text()
    controls = CONTROL_PINS if path == "whole" else ["det_en"]
    names = [f"{pin}_{end}" for pin in CODE_PINS + controls for end in ("low", "high")]
    names += [f"code{bit}_ready" for bit in range(6) if (code >> bit) & 1]
    values = read_measures(log, names)
    found = pin_code(values, vdd_lo, controls)
    if found != code:
        raise BenchError(f"the pins held code {found} in {run}, not {code}")
    ready = [values.get(f"code{bit}_ready") for bit in range(6) if (code >> bit) & 1]
    if None in ready:
        raise BenchError(f"no arrival of code {code} measured in {run}")
    return max(ready, default=0.0)


def aligned_phase(code, folder, environment, library, path="whole", side=None):
    """Tone phase that puts the RF peak in the middle of the switch's window, from a short quiet run."""
    run = Path(folder) / f"{path}_code{code}_align"
    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    run_deck(run, "align", transient_deck(environment, code, None, library, path, side), "transient done")
    controller_check(run, "align", code, vdd_lo, path)
    data = np.loadtxt(run / "step.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise BenchError(f"{run / 'step.txt'} holds no usable gate record")
    tone_start = LO_ENABLE_AT + TONE_START_PERIODS * LO_PERIOD
    return measure.aligned_tone_phase(data[:, 0], data[:, 1], vdd_lo / 2, LO_HZ, tone_start)


def mixer_fit(code, folder, environment=None, path="whole", library=None, side=None, periods=RECORD_PERIODS):
    """Gain and pole of the mixer at one code, with the tone aligned to the drivers' delay and, on the
    paths with banks, the code held by the controller."""
    environment = environment or corner_environment()
    folder = Path(folder).resolve()
    if path != "fixed":
        library = library or build_controller(folder / "controller")
    phase = aligned_phase(code, folder, environment, library, path, side)
    run = folder / f"{path}_code{code}"
    run_deck(run, "step", transient_deck(environment, code, phase, library, path, side, periods),
             "transient done")
    stop = LO_ENABLE_AT + (TONE_START_PERIODS + periods) * LO_PERIOD
    ready = controller_check(run, "step", code, float(environment["SIGNOFF_VDD_LO"]), path)
    if ready is not None:
        source = "bypass" if code == MID_SCALE else "test code"
        print(f"controller: code {code} from {source} on the pins {ready * 1e9:.2f} ns after start, "
              f"held to {stop * 1e9:.0f} ns with the detector controls low")
    gain, pole = fit_transient(run)
    return abs(gain), pole, phase


def biquad_response(folder, environment):
    run_deck(Path(folder) / "biquad", "biquad", biquad_deck(environment), "ac done")
    data = np.loadtxt(Path(folder) / "biquad" / "biquad.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise BenchError("biquad.txt holds no usable response")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def report(prefix, code, gain, pole, frequency, biquad):
    response = measure.combined_response(frequency, gain, pole, biquad)
    print(f"{prefix}: code {code}, mixer gain {gain:.4f}, pole {pole / 1e6:.4f} MHz")
    return {
        "gain_db": measure.gain_db_at(frequency, response, 500e3),
        "pole_mhz": pole / 1e6,
        "corner_mhz": measure.corner_hz(frequency, response) / 1e6,
        "rejection_db": measure.rejection_db(frequency, response),
        "mixer_gain_db": 20 * math.log10(gain),
        "biquad_gain_db": measure.gain_db_at(frequency, biquad, 500e3),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-tone", action="store_true",
                        help="whole circuit at mid-scale with the RF tone at LO plus 500 kHz, for the record")
    parser.add_argument("--path-pole", action="store_true",
                        help="untrimmed pole at mid-scale on the calibration path and its target code")
    arguments = parser.parse_args()
    try:
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        library = build_controller(folder / "controller")
        if arguments.offset_tone:
            gains = offset_tone_gain(folder, environment, library)
            print(f"RF tone at LO plus {OFFSET_HZ / 1e3:.0f} kHz, {RF_AMPLITUDE * 1e3:.0f} mV peak at the source")
            print(f"offset_mixer_gain_db = {20 * math.log10(gains['mixer']):.3f}")
            print(f"offset_gain_db = {20 * math.log10(gains['baseband']):.3f}")
            return 0
        if arguments.path_pole:
            gain, pole, phase = mixer_fit(MID_SCALE, folder, environment, "calibration", library=library)
            code = measure.target_code(pole, MID_SCALE)
            print(f"calibration path at code {MID_SCALE}: mixer gain {gain:.4f}, tone phase {phase:.1f} degrees")
            print(f"pole_mhz = {pole / 1e6:.4f}")
            # The bank law unclamped, so a target beyond either end shows as a code below 0 or above 63.
            exact = measure.bank_capacitance(MID_SCALE) * pole / measure.TARGET_POLE_HZ - measure.BANK_FIXED_UNITS
            print(f"target_code = {code}")
            print(f"exact_code = {exact:.2f}")
            print(f"codes_to_spare = {min(exact, measure.BANK_TOP_CODE - exact):.2f}")
            return 0
        with ThreadPoolExecutor(max_workers=1) as pool:
            biquad_job = pool.submit(biquad_response, folder, environment)
            code = MID_SCALE
            gain, pole, phase = mixer_fit(code, folder, environment, library=library)
            frequency, biquad = biquad_job.result()
        print(f"tone phase {phase:.1f} degrees, aligned to the falling edge of gate_p")
        found = report("whole circuit", code, gain, pole, frequency, biquad)
        print(f"gain_db = {found['gain_db']:.3f}")
        print(f"pole_mhz = {found['pole_mhz']:.4f}")
        print(f"corner_mhz = {found['corner_mhz']:.4f}")
        print(f"rejection_mid_db = {found['rejection_db']:.3f}")
        print(f"mixer_gain_db = {found['mixer_gain_db']:.3f}")
        print(f"biquad_gain_db = {found['biquad_gain_db']:.3f}")
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
        return 0
    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"receive: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
