import argparse
import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from fritunedpole import kit
from fritunedpole.bench import BenchError, corner_environment, ptat_bias, signoff_spiceinit
from fritunedpole.controller import DRIVEN_PINS, LOGIC_INPUTS, LOGIC_OUTPUTS, build_controller

ROOT = Path(__file__).resolve().parent.parent

LO_HZ = 2.4e9
LO_PERIOD = 1.0 / LO_HZ
LO_EDGE = 30e-12
LO_ENABLE_AT = 2e-9
STEPS_PER_LO_PERIOD = 20
VCM = 0.30
TONE_HZ = 1e6
TONE_PERIOD = 1.0 / TONE_HZ
TONE_COMMON_MODE = 0.70
TONE_AMPLITUDE = 0.10             # peak on each line
CLOCK_PERIOD = 250e-9
FIRST_EDGE = 125e-9
CAL_EN_AT = 50e-9
MID_SCALE = 32
TOP_CODE = 63
LOGIC_EDGE = 100e-12
LOGIC_DELAY = 100e-12
STAND_IN_STEP = 1e-9

# The attenuator is set half an LSB low, so that the truncating search ends centred on the pole.
DESIGN_RATIO = 0.70322

# Target transients: the network settles in about six of its 0.16 us time constants.
TARGET_SETTLE = 1.5e-6
TARGET_STOP = TARGET_SETTLE + TONE_PERIOD

# The single trial of the controller: eight clocks of power wait, four of settling (int_rst in the
# last), one tone period in each chopper phase, one clock of strobe, decision held from the next edge.
INTEGRATION_START = FIRST_EDGE + 12 * CLOCK_PERIOD
STROBE_AT = INTEGRATION_START + 8 * CLOCK_PERIOD
DECISION_AT = STROBE_AT + CLOCK_PERIOD + 10e-9
STOP = DECISION_AT + 20e-9

PROBES = ["v(if_p)", "v(if_n)", "v(rep_p)", "v(rep_n)", "i(vsense_main_p)", "i(vsense_main_n)",
          "i(vsense_rep_p)", "i(vsense_rep_n)", "v(tone_p)", "v(tone_n)", "v(tone_att_p)", "v(tone_att_n)"]


# MEASUREMENTS

def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude (peak, cosine reference) of one tone over whole periods from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size != value.size or time.size < 8:
        raise BenchError("tone record is empty or garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("tone record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("tone record's time does not rise")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1 or start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-9):
        raise BenchError("tone record does not hold a whole period in its window")
    uniform = np.linspace(start, start + periods / frequency, 256 * periods + 1)[:-1]
    samples = np.interp(uniform, time, value)
    angle = 2.0 * math.pi * frequency * uniform
    return complex(2.0 * np.mean(samples * np.cos(angle)), -2.0 * np.mean(samples * np.sin(angle)))


def crossing(codes, values, level):
    """Fractional code at which values, sampled at rising codes, cross level (linear between samples)."""
    pairs = sorted(zip(codes, values))
    if len(pairs) < 2 or len({code for code, _ in pairs}) != len(pairs):
        raise BenchError("a crossing needs two or more distinct codes")
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if (below - level) * (above - level) <= 0 and below != above:
            return low + (level - below) * (high - low) / (above - below)
    raise BenchError(f"no crossing of {level:.6g} between codes {pairs[0][0]} and {pairs[-1][0]}")


def bank_codes(centre, offsets):
    """Codes at centre + offset inside the bank. An offset that the bank's end clips onto the code of
    a smaller offset on the same side, or onto the centre itself, is dropped, so no decision runs twice."""
    codes = {}
    for offset in sorted(offsets, key=abs):
        code = min(max(centre + offset, 0), TOP_CODE)
        if code == centre or code in codes.values():
            continue
        codes[offset] = code
    if not any(offset < 0 for offset in codes) or not any(offset > 0 for offset in codes):
        raise BenchError(f"the target code {centre} leaves no decision on one side inside the bank")
    return dict(sorted(codes.items()))


def line_zero(codes, values):
    """Zero and slope of a least-squares line through values against code."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.size != values.size or np.ptp(codes) == 0:
        raise BenchError("a line needs two or more distinct codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise BenchError("a value on the line is not finite")
    slope, offset = np.polyfit(codes, values, 1)
    if abs(slope) * np.ptp(codes) <= 1e-9 * np.max(np.abs(values)):
        raise BenchError("the values do not move with the code")
    return float(-offset / slope), float(slope)


def read_record(path):
    """Columns of an ngspice wrdata file with one scale: time, then one column per probe."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"record {path} unreadable: {error}") from error
    if data.shape[1] != len(PROBES) + 1 or data.shape[0] < 8:
        raise BenchError(f"record {path} holds {data.shape} values, not {len(PROBES) + 1} columns")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(PROBES)}


def node_phasors(path, start, stop):
    """Differential voltage, current and impedance phasors of the mixer and replica nodes."""
    time, columns = read_record(path)

    def phasor(name):
        return tone_phasor(time, columns[name], TONE_HZ, start, stop)

    main_v = phasor("v(if_p)") - phasor("v(if_n)")
    replica_v = phasor("v(rep_p)") - phasor("v(rep_n)")
    # The probes read current from the injection cell into each node.
    main_i = (phasor("i(vsense_main_p)") - phasor("i(vsense_main_n)")) / 2
    replica_i = (phasor("i(vsense_rep_p)") - phasor("i(vsense_rep_n)")) / 2
    tone = phasor("v(tone_p)") - phasor("v(tone_n)")
    attenuated = phasor("v(tone_att_p)") - phasor("v(tone_att_n)")
    if min(abs(main_i), abs(replica_i), abs(tone)) == 0:
        raise BenchError(f"no tone in {path}")
    return {
        "main_mv": abs(main_v) * 1e3 / 2, "replica_mv": abs(replica_v) * 1e3 / 2,
        "node_ratio": abs(main_v) / abs(replica_v),
        "impedance_ratio": abs(main_v / main_i) / abs(replica_v / replica_i),
        "phase_deg": math.degrees(cmath.phase(main_v / replica_v)),
        "attenuation": abs(attenuated / tone),
    }


# DECK

def level_sources(name, code, vdd_lo):
    return [f"v{name}{bit} {name}{bit}_level 0 {vdd_lo if (code >> bit) & 1 else 0}" for bit in range(6)]


def supply_lines(environment):
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    temperature = float(environment["SIGNOFF_TEMP"])
    return [
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        "",
        "* SUPPLIES, REFERENCE AND BIAS",
        f"vdd vdd 0 {vdd}",
        f"vdd_lo vdd_lo 0 {vdd_lo}",
        f"vvcm vcm 0 {VCM}",
        f"iibias 0 ibias {ptat_bias(temperature):.6g}",
        "xbias ibias det_en ib_servo ib_bq1 ib_bq2 ib_bq3 ib_bq4 ib_inj1 ib_inj2 ib_sq vdd 0 bias",
        "xtie_bq2 vdd ib_bq2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie_bq3 vdd ib_bq3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xtie_bq4 vdd ib_bq4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]


def load_lines():
    return [
        "* BANKS AND THE BIQUAD'S INPUT CELL AS LOAD",
        "xbank_p if_p code5 code4 code3 code2 code1 code0 vdd_lo 0 cap_bank",
        "xbank_n if_n code5 code4 code3 code2 code1 code0 vdd_lo 0 cap_bank",
        "xload if_p if_n x_p x_n vcm ib_bq1 vdd 0 cm_x cm_x gm_cell scale=5",
        "xcload_p x_p 0 cap_cmim w=75.2u l=75.2u",
        "xcload_n x_n 0 cap_cmim w=75.2u l=75.2u",
    ]


def mixer_lines(vdd_lo):
    high = LO_PERIOD / 2 - LO_EDGE
    return [
        "* LO, complementary with real edges through 50 ohm",
        f"vlo_p lo_p_source 0 pulse(0 {vdd_lo} {LO_ENABLE_AT} {LO_EDGE} {LO_EDGE} {high} {LO_PERIOD})",
        f"vlo_n lo_n_source 0 pulse({vdd_lo} 0 {LO_ENABLE_AT} {LO_EDGE} {LO_EDGE} {high} {LO_PERIOD})",
        "xrlo_p lo_p_source lo_p 0 rsil w=2u l=13.6u b=0",
        "xrlo_n lo_n_source lo_n 0 rsil w=2u l=13.6u b=0",
        f"vlo_en lo_en 0 pulse(0 {vdd_lo} 1n 100p 100p 1 2)",
        "xdrive_p lo_p lo_en duty gate_p hold vdd_lo 0 lo_driver",
        "xdrive_n lo_n lo_en duty gate_n hold_spare vdd_lo 0 lo_driver",
        "xservo gate_p gate_n hold lo_en vcm duty ib_servo vdd 0 duty_servo",
        "",
        "* RF PORT QUIET, 200 ohm rsil source at vcm",
        f"vrf rf_source 0 {VCM}",
        "xrsource rf_source rf 0 rsil w=2u l=56.4u b=0",
        "",
        "* MIXER",
        "xmixer rf gate_p gate_n if_p if_n 0 mixer_core",
        "",
        *load_lines(),
        "",
        "* WIRE LOADS OF THE LO PATH",
        "cw_gate_p gate_p 0 25f",
        "cw_gate_n gate_n 0 25f",
        "cw_hold hold 0 10f",
        "cw_duty duty 0 5f",
    ]


def stand_in_lines(vdd_lo):
    # A second replica cell stands in for the switching mixer, so its switch resistance and its
    # compression at the tone's level follow the corner as the replica's do. Both cells take their
    # gate level from the LO drivers' static outputs with the LO stopped, as in the chip.
    return [
        "* LO STOPPED, drivers in their hold state",
        "vlo_p lo_p_source 0 0",
        f"vlo_n lo_n_source 0 {vdd_lo}",
        "xrlo_p lo_p_source lo_p 0 rsil w=2u l=13.6u b=0",
        "xrlo_n lo_n_source lo_n 0 rsil w=2u l=13.6u b=0",
        "vlo_en lo_en 0 0",
        "vduty duty_source 0 0.35",
        "xrduty duty_source duty 0 rsil w=1u l=10u b=0",
        "xdrive_p lo_p lo_en duty gate_p hold vdd_lo 0 lo_driver",
        "xdrive_n lo_n lo_en duty gate_n hold_spare vdd_lo 0 lo_driver",
        "xtie_servo vdd ib_servo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "",
        "* STAND-IN FOR THE SWITCHING MIXER",
        "xstand_in if_p if_n hold_spare vcm 0 replica",
        "",
        *load_lines(),
        "",
        "* WIRE LOADS OF THE LO PATH",
        "cw_gate_p gate_p 0 25f",
        "cw_gate_n gate_n 0 25f",
        "cw_hold hold 0 10f",
        "cw_hold_spare hold_spare 0 10f",
        "cw_duty duty 0 5f",
    ]


def tone_lines(ac=False):
    # The tone crosses zero at the first clock edge, where the injection turns on.
    phase = -360.0 * TONE_HZ * FIRST_EDGE
    small = (" ac 0.5", " ac 0.5 180") if ac else ("", "")
    return [
        "* TONE, 1 MHz through 50 ohm",
        f"vtone_p tone_p_source 0 dc {TONE_COMMON_MODE}{small[0]} "
        f"sin({TONE_COMMON_MODE} {TONE_AMPLITUDE} {TONE_HZ} 0 0 {phase})",
        f"vtone_n tone_n_source 0 dc {TONE_COMMON_MODE}{small[1]} "
        f"sin({TONE_COMMON_MODE} {-TONE_AMPLITUDE} {TONE_HZ} 0 0 {phase})",
        "xrtone_p tone_p_source tone_p 0 rsil w=2u l=14u b=0",
        "xrtone_n tone_n_source tone_n 0 rsil w=2u l=14u b=0",
    ]


def detector_lines():
    return [
        "* DETECTOR",
        "xreplica rep_p rep_n hold vcm 0 replica",
        "xattenuator tone_p tone_n tone_att_p tone_att_n 0 attenuator",
        "xinject_main tone_p tone_n inj_main_p inj_main_n det_en ib_inj1 vdd 0 injection",
        "xinject_replica tone_att_p tone_att_n inj_rep_p inj_rep_n det_en ib_inj2 vdd 0 injection",
        "xsquarer if_p if_n rep_p rep_n chop square_p square_n det_en ib_sq vdd 0 squarer",
        "xfilter square_p square_n int_rst filter_p filter_n vdd 0 loop_filter",
        "xcomparator filter_p filter_n strobe cmp_out vdd 0 comparator",
        "",
        "* CURRENT PROBES AT THE INJECTION OUTPUTS",
        "vsense_main_p inj_main_p if_p 0",
        "vsense_main_n inj_main_n if_n 0",
        "vsense_rep_p inj_rep_p rep_p 0",
        "vsense_rep_n inj_rep_n rep_n 0",
        "",
        "* WIRE LOADS",
        "cw_square_p square_p 0 5f",
        "cw_square_n square_n 0 5f",
        "cw_filter_p filter_p 0 5f",
        "cw_filter_n filter_n 0 5f",
        "cw_cmp_out cmp_out 0 5f",
    ]


def buffer_lines():
    return [
        "* CODE AND DETECTOR CONTROL BUFFERS",
        *[f"xbuffer_{pin} {pin}_logic {pin} vdd_lo 0 code_buffer" for pin in DRIVEN_PINS],
    ]


def controller_lines(code, library, vdd_lo):
    clock_high = CLOCK_PERIOD / 2 - LOGIC_EDGE
    threshold = vdd_lo / 2
    bridged = ["decision"] + DRIVEN_PINS
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog_in = " ".join(f"{name}_level" if name != "cmp_out" else "cmp_out" for name in LOGIC_INPUTS)
    return [
        "* CONTROLLER STIMULI",
        f"vclk clk_level 0 pulse(0 {vdd_lo} {FIRST_EDGE - LOGIC_EDGE / 2} {LOGIC_EDGE} {LOGIC_EDGE} "
        f"{clock_high} {CLOCK_PERIOD})",
        f"vrst_n rst_n_level 0 pwl(0 0 20n 0 {20e-9 + LOGIC_EDGE} {vdd_lo})",
        f"vcal_en cal_en_level 0 pwl(0 0 {CAL_EN_AT} 0 {CAL_EN_AT + LOGIC_EDGE} {vdd_lo})",
        "vbypass bypass_level 0 0",
        f"vtest_code_en test_code_en_level 0 {vdd_lo}",
        *level_sources("test_code", code, vdd_lo),
        "",
        "* CONTROLLER, Verilator through d_cosim",
        f".model logic_in adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd_lo} t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})",
        f".model controller d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.6g}",
        f"aread [{analog_in}] [{digital_in}] logic_in",
        f"alogic [{digital_in}] [{digital_out}] controller",
        f"adrive [{' '.join(f'd_{name}' for name in bridged)}] [{' '.join(f'{name}_logic' for name in bridged)}] "
        "logic_out",
        "",
        *buffer_lines(),
    ]


def static_levels(code, vdd_lo):
    """Detector on, filter held in reset, chopper and strobe low, and the code's bits."""
    levels = {"det_en": vdd_lo, "chop": 0, "int_rst": vdd_lo, "strobe": 0}
    levels.update({f"code{bit}": vdd_lo if (code >> bit) & 1 else 0 for bit in range(6)})
    return {pin: levels[pin] for pin in DRIVEN_PINS}


def static_control_lines(code, vdd_lo):
    return [
        "* STATIC CONTROLS, through rsil into the buffers",
        *[f"v{pin} {pin}_source 0 {level}" for pin, level in static_levels(code, vdd_lo).items()],
        *[f"xrsource_{pin} {pin}_source {pin}_logic 0 rsil w=1u l=40u b=0" for pin in DRIVEN_PINS],
        "",
        *buffer_lines(),
    ]


def decision_deck(environment, code, library, stand_in=False):
    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    if stand_in:
        path = stand_in_lines(vdd_lo)
        step, largest = STAND_IN_STEP, 2 * STAND_IN_STEP
    else:
        path = mixer_lines(vdd_lo)
        step = largest = LO_PERIOD / STEPS_PER_LO_PERIOD
    title = "stand-in" if stand_in else "detector"
    return "\n".join([
        f"{title} decision at code {code}",
        *supply_lines(environment),
        "",
        *path,
        "",
        *tone_lines(),
        "",
        *detector_lines(),
        "",
        *controller_lines(code, library, vdd_lo),
        "",
        ".control",
        # The controller's event-driven instances would drop trtol to 1 and double the time points.
        "set xtrtol=7",
        "save v(filter_p) v(filter_n) v(decision_logic) v(det_en) " + " ".join(PROBES),
        f"tran {step:.6g} {STOP:.6g} 0 {largest:.6g}",
        "let filter = v(filter_p) - v(filter_n)",
        f"meas tran filter_diff find filter at={STROBE_AT - 5e-9:.6g}",
        f"meas tran decision_level find v(decision_logic) at={DECISION_AT:.6g}",
        f"meas tran detector_on max v(det_en) from=0 to={STROBE_AT:.6g}",
        "set wr_singlescale",
        "wrdata nodes.txt " + " ".join(PROBES),
        "echo decision run done",
        ".endc",
        ".end",
        ""])


def target_deck(environment, code):
    """A short transient of the stand-in network at one code, the detector idle but powered."""
    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    return "\n".join([
        f"stand-in target transient at code {code}",
        *supply_lines(environment),
        "",
        *stand_in_lines(vdd_lo),
        "",
        *tone_lines(),
        "",
        *detector_lines(),
        "",
        *static_control_lines(code, vdd_lo),
        "",
        ".control",
        "save " + " ".join(PROBES),
        f"tran {STAND_IN_STEP:.6g} {TARGET_STOP:.6g} 0 {2 * STAND_IN_STEP:.6g}",
        "set wr_singlescale",
        "wrdata nodes.txt " + " ".join(PROBES),
        "echo target run done",
        ".endc",
        ".end",
        ""])


SMALL_SIGNAL_CODES = list(range(0, TOP_CODE, 4)) + [TOP_CODE]


def balance_deck(environment):
    """Small-signal impedance ratio at 1 MHz of the stand-in's network to the replica, over the bank."""
    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    sweep = []
    for code in SMALL_SIGNAL_CODES:
        sweep += [f"alter vcode{bit} {vdd_lo if (code >> bit) & 1 else 0}" for bit in range(6)]
        sweep += ["ac lin 1 1e6 1e6",
                  "let main = mag((v(if_p) - v(if_n)) / (i(vsense_main_p) - i(vsense_main_n)))",
                  "let replica = mag((v(rep_p) - v(rep_n)) / (i(vsense_rep_p) - i(vsense_rep_n)))",
                  f"echo balance {code} $&main $&replica"]
    return "\n".join([
        "stand-in small-signal balance",
        *supply_lines(environment),
        "",
        *stand_in_lines(vdd_lo),
        "",
        *tone_lines(ac=True),
        "",
        *detector_lines(),
        "",
        *static_control_lines(0, vdd_lo),
        "",
        ".control",
        *sweep,
        "echo balance run done",
        ".endc",
        ".end",
        ""])


# RUNS

def start_run(folder, text, name="decision"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(signoff_spiceinit() or kit.spiceinit())
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def wait_run(process, log, folder, name):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    output = (folder / f"{name}.log").read_text()
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if process.returncode != 0 or f"{name} run done" not in output or errors:
        raise BenchError(f"{name} run failed in {folder}: " + "; ".join(errors[:3] or [output[-300:]]))
    return output, (usage.ru_utime + usage.ru_stime) / 60


def run_pairs(jobs):
    """Run (folder, deck, name) jobs two at a time, each in its own ngspice process."""
    results = []
    for first in range(0, len(jobs), 2):
        started = [(start_run(folder, deck, name), folder, name)
                   for folder, deck, name in jobs[first:first + 2]]
        for (process, log), folder, name in started:
            results.append(wait_run(process, log, folder, name))
    return results


def decision_values(output, folder):
    values = {}
    for name in ("filter_diff", "decision_level", "detector_on"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} missing from {folder}")
        values[name] = float(match.group(1))
    # ngspice runs on with its digital outputs stuck when d_cosim cannot load the controller
    if values["detector_on"] < 0.5:
        raise BenchError(f"the controller never enabled the detector in {folder}")
    return values


def find_target(folder):
    """The code whose fitted pole lies nearest 1 MHz, from a fit at mid-scale with the LO running."""
    from fritunedpole.measure import target_code
    from fritunedpole.receive import mixer_fit
    _, pole, _ = mixer_fit(MID_SCALE, folder / "fit", path="calibration")
    return target_code(pole, MID_SCALE), pole


def small_signal_estimate(environment, folder):
    """The code at which the small-signal impedance ratio meets the design ratio, and its ratios."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "balance.sp").write_text(balance_deck(environment))
    (folder / ".spiceinit").write_text(signoff_spiceinit() or kit.spiceinit())
    result = subprocess.run(["ngspice", "-b", "balance.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "balance.log").write_text(output)
    ratios = {}
    for code, main, replica in re.findall(r"^balance (\d+) (\S+) (\S+)", result.stdout, re.MULTILINE):
        ratios[int(code)] = float(main) / float(replica)
    complete = "balance run done" in result.stdout and len(ratios) == len(SMALL_SIGNAL_CODES)
    if result.returncode != 0 or not complete:
        raise BenchError(f"balance run failed in {folder}: {output[-300:]}")
    codes = sorted(ratios)
    try:
        estimate = crossing(codes, [ratios[code] for code in codes], DESIGN_RATIO)
    except BenchError:
        estimate = min(codes, key=lambda code: abs(ratios[code] - DESIGN_RATIO))
    return estimate, ratios


def large_signal_target(environment, folder, first_code):
    """Fractional code at which the network's impedance ratio at the tone's level meets the design ratio.

    The ratio falls as the code rises, so the search steps towards the crossing one code at a time
    from a bracketing pair, two transients at a time.
    """
    measured = {}
    cpu = 0.0

    def measure(codes):
        nonlocal cpu
        codes = [code for code in codes if code not in measured and 0 <= code <= TOP_CODE]
        jobs = [(folder / f"target_{code}", target_deck(environment, code), "target") for code in codes]
        for code, (_, minutes) in zip(codes, run_pairs(jobs)):
            cpu += minutes
            measured[code] = node_phasors(folder / f"target_{code}" / "nodes.txt", TARGET_SETTLE, TARGET_STOP)

    low = min(max(first_code, 0), TOP_CODE - 1)
    for _ in range(TOP_CODE):
        measure([low, low + 1])
        above = measured[low]["impedance_ratio"] - DESIGN_RATIO
        below = measured[low + 1]["impedance_ratio"] - DESIGN_RATIO
        if above >= 0 >= below:
            break
        step = 1 if below > 0 else -1
        if not 0 <= low + step <= TOP_CODE - 1:
            raise BenchError(f"the impedance ratio does not reach {DESIGN_RATIO} within the bank")
        low += step
    codes = sorted(measured)
    target = crossing(codes, [measured[code]["impedance_ratio"] for code in codes], DESIGN_RATIO)
    return target, measured, cpu


def main():
    parser = argparse.ArgumentParser(description="Comparator decisions either side of the target code.")
    parser.add_argument("--stand-in", action="store_true",
                        help="a held-on replica cell in place of LO, servo and mixer, with the target "
                             "taken from transients of that network at the tone's level")
    arguments = parser.parse_args()

    try:
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"])
        library = build_controller(folder / "controller")
        if arguments.stand_in:
            estimate, small = small_signal_estimate(environment, folder / "balance")
            target, measured, target_cpu = large_signal_target(environment, folder, int(estimate))
            centre = int(round(target))
            offsets = [-2, -1, 1, 2]
        else:
            centre, pole = find_target(folder)
            offsets = [-2, 2]
        codes = bank_codes(centre, offsets)
        jobs = [(folder / f"decision_{offset:+d}",
                 decision_deck(environment, code, library, arguments.stand_in), "decision")
                for offset, code in codes.items()]
        runs = run_pairs(jobs)
        results = {}
        for (offset, code), (output, minutes) in zip(codes.items(), runs):
            values = decision_values(output, folder / f"decision_{offset:+d}")
            values["cpu_min"] = minutes
            values.update(node_phasors(folder / f"decision_{offset:+d}" / "nodes.txt", INTEGRATION_START,
                                       STROBE_AT))
            results[offset] = values
    except BenchError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a failed fit or a missing record from the receive helpers
        print(f"detector: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    if arguments.stand_in:
        print("STAND-IN: a held-on replica cell in place of LO, servo and mixer at the mixer nodes")
        print(f"small-signal estimate: code {estimate:.2f}")
        for code, values in sorted(measured.items()):
            print(f"target transient at code {code}: impedance ratio {values['impedance_ratio']:.5f}, "
                  f"mixer {values['main_mv']:.2f} mV, replica {values['replica_mv']:.2f} mV peak")
    else:
        print(f"mid-scale pole {pole / 1e6:.4f} MHz")
    errors = 0
    for offset in offsets:
        if offset not in codes:
            print(f"offset {offset:+d} falls outside the bank: its decision was not run, and the outermost "
                  "decision on that side is the one counted")
    outermost = {min(codes), max(codes)}
    for offset, values in results.items():
        # Below target the pole is above 1 MHz, so the mixer node must read larger, and above it smaller.
        expected = 1 if offset < 0 else 0
        decided = 1 if values["decision_level"] > vdd_lo / 2 else 0
        if offset in outermost:
            errors += decided != expected
        label = f"minus{-offset}" if offset < 0 else f"plus{offset}"
        print(f"code {codes[offset]} ({offset:+d}): mixer {values['main_mv']:.2f} mV and replica "
              f"{values['replica_mv']:.2f} mV peak, impedance ratio {values['impedance_ratio']:.5f}, "
              f"phase {values['phase_deg']:+.2f} deg, filter {values['filter_diff'] * 1e3:.2f} mV, "
              f"decision {decided}")
        print(f"decision_{label} = {decided}")
        print(f"filter_{label}_mv = {values['filter_diff'] * 1e3:.3f}")
        print(f"cpu_{label}_min = {values['cpu_min']:.2f}")
    print(f"sign_errors = {errors}")
    print(f"target_code = {target if arguments.stand_in else centre:.3f}")
    if not arguments.stand_in:
        return 0

    # Balance of the comparator's input and of the node amplitudes, both in codes from the target
    offsets = sorted(results)
    decision_codes = [codes[offset] for offset in offsets]
    try:
        zero, slope = line_zero(decision_codes, [results[offset]["filter_diff"] for offset in offsets])
        node_zero = crossing(decision_codes, [results[offset]["node_ratio"] for offset in offsets], 1.0)
    except BenchError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    attenuation = np.mean([results[offset]["attenuation"] for offset in offsets])
    print(f"balance_codes = {zero - target:.3f}")
    print(f"node_balance_codes = {node_zero - target:.3f}")
    print(f"lsb_mv = {abs(slope) * 1e3:.3f}")
    phase = np.interp(target, decision_codes, [results[offset]["phase_deg"] for offset in offsets])
    print(f"phase_at_target_deg = {phase:.3f}")
    print(f"attenuator_ratio = {attenuation:.5f}")
    print(f"attenuator_error_pct = {100 * (attenuation / DESIGN_RATIO - 1):.3f}")
    print(f"target_cpu_min = {target_cpu:.2f}")
    # every child process, the controller build and the small-signal sweep included
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
