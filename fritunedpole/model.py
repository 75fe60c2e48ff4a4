"""The Verilog-A model of the tuned pole and its detector, joined to the controller through d_cosim."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from fritunedpole.bench import BenchError
from fritunedpole.controller import LOGIC_INPUTS, LOGIC_OUTPUTS

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "fritunedpole.osdi"
CONTROLLER = ROOT / "build" / "cosim" / "controller_cosim.so"

VCM = 0.30
TONE_HZ = 1e6
TONE_COMMON_MODE = 0.70
TONE_AMPLITUDE = 0.10             # peak on each line
CLOCK_PERIOD = 250e-9
FIRST_EDGE = 125e-9
RESET_RELEASE = 20e-9
CAL_EN_AT = 50e-9
LOGIC_EDGE = 100e-12
LOGIC_DELAY = 1e-9
SEARCH_STOP = 100e-6              # the specification's bound on calibration time
SEARCH_STEP = 5e-9
MID_SCALE = 32
TOP_CODE = 63
# The squarer's 3.9 pF coupling capacitors and 150 kohm rhigh leakers, as drawn in its netlist.
SQUARER_COUPLING_HZ = 1.0 / (2.0 * math.pi * 150e3 * 3.9e-12)


# PARAMETERS

def compression_fit(level_low, resistance_low, level_high, resistance_high):
    """r0 and compression of R(v) = r0 (1 + compression v^2) through two levels (V) and their v/i (ohm)."""
    values = (level_low, resistance_low, level_high, resistance_high)
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a level or resistance is not finite")
    if resistance_low <= 0 or resistance_high <= 0:
        raise BenchError("a resistance is not positive")
    if abs(abs(level_high) - abs(level_low)) < 1e-4:
        raise BenchError("the two levels are too close to fit a compression")
    low, high = level_low ** 2, level_high ** 2
    compression = (resistance_high - resistance_low) / (resistance_low * high - resistance_high * low)
    r0 = resistance_low / (1.0 + compression * low)
    return r0, compression


def offset_fit(level_low, current_low, level_high, current_high):
    """r0 and offset current of i = v / r0 + offset through two levels (V) and their currents (A)."""
    values = (level_low, current_low, level_high, current_high)
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a level or current is not finite")
    if abs(level_high - level_low) < 1e-4 or current_high == current_low:
        raise BenchError("the two levels are too close to fit a resistance")
    r0 = (level_high - level_low) / (current_high - current_low)
    if r0 <= 0:
        raise BenchError(f"the incremental resistance {r0:.4g} ohm is not positive")
    return r0, current_low - level_low / r0


def bank_capacitance(bank, code):
    """C(code) of the model's bank law: the fixed part and each set bit's capacitance."""
    if not 0 <= code <= TOP_CODE:
        raise BenchError(f"code {code} outside the bank")
    return bank["fixed"] + sum(bank["bits"][bit] for bit in range(6) if (code >> bit) & 1)


def pole_hz(resistance, capacitance):
    return 1.0 / (2.0 * math.pi * resistance * capacitance)


def model_cards(parameters, vdd, vdd_lo):
    """One .model card a block, from the block runs' parameters."""
    mixer, replica, bank = parameters["mixer"], parameters["replica"], parameters["bank"]
    injection, squarer = parameters["injection"], parameters["squarer"]
    bits = " ".join(f"c{bit}={bank['bits'][bit]:.6e}" for bit in range(6))
    # the offset current is a differential one, half of it on each side
    return [
        *[f".model mixer_{side} switch_resistance r0={mixer['r0']:.8g} compression={mixer['compression']:.8g} "
          f"offset={sign * mixer['offset'] / 2:.8g}" for side, sign in (("p", 1), ("n", -1))],
        f".model replica_side switch_resistance r0={replica['r0']:.8g} "
        f"compression={replica['compression']:.8g} offset=0",
        f".model bank_side bank fixed={bank['fixed']:.6e} {bits} vlogic={vdd_lo}",
        f".model inject_main injection gm={injection['gm_main']:.8g} vlogic={vdd_lo}",
        f".model inject_replica injection gm={injection['gm_replica']:.8g} vlogic={vdd_lo}",
        f".model tone_divider attenuator ratio={injection['attenuator']:.8g}",
        ".model square squarer "
        f"main0={squarer['phase0']['main']:.8g} replica0={squarer['phase0']['replica']:.8g} "
        f"offset0={squarer['phase0']['offset']:.8g} main1={squarer['phase1']['main']:.8g} "
        f"replica1={squarer['phase1']['replica']:.8g} offset1={squarer['phase1']['offset']:.8g} "
        f"coupling_hz={SQUARER_COUPLING_HZ:.6g} vlogic={vdd_lo}",
        f".model integrate loop_filter capacitance={parameters['loop_filter']['capacitance']:.6e} "
        f"reset_level={vdd / 2} vlogic={vdd_lo}",
        f".model compare comparator_input offset={parameters['comparator']['offset']:.8g}",
    ]


# DECKS

def spiceinit():
    return "\n".join(["set num_threads=1", f"osdi {OSDI}", ""])


def pole_lines():
    return [
        "* MIXER AT A QUIET RF PORT, BANKS AND REPLICA",
        "nmix_p vcm if_p mixer_p",
        "nmix_n vcm if_n mixer_n",
        "nbank_p if_p code5 code4 code3 code2 code1 code0 bank_side",
        "nbank_n if_n code5 code4 code3 code2 code1 code0 bank_side",
        "nrep_p vcm rep_p replica_side",
        "nrep_n vcm rep_n replica_side",
    ]


def search_deck(parameters, vdd, vdd_lo, library=CONTROLLER):
    """The detector model and the controller through one search from cal_en to cal_done."""
    phase = -360.0 * TONE_HZ * FIRST_EDGE
    threshold = vdd_lo / 2
    clock_high = CLOCK_PERIOD / 2 - LOGIC_EDGE
    inputs = [name for name in LOGIC_INPUTS if name != "cmp_out"]
    levels = {"rst_n": "rst_n", "clk": "clk", "cal_en": "cal_en", "bypass": "0", "test_code_en": "0"}
    levels.update({f"test_code{bit}": "0" for bit in range(6)})
    driven = ["code5", "code4", "code3", "code2", "code1", "code0", "det_en", "int_rst", "chop", "cal_done"]
    return "\n".join([
        "model of the tuned pole and its detector, one search",
        *model_cards(parameters, vdd, vdd_lo),
        "",
        "* SUPPLY AND REFERENCE",
        f"vvcm vcm 0 {VCM}",
        "",
        "* TONE, 1 MHz, crossing zero at the first clock edge",
        f"vtone_p tone_p 0 sin({TONE_COMMON_MODE} {TONE_AMPLITUDE} {TONE_HZ} 0 0 {phase})",
        f"vtone_n tone_n 0 sin({TONE_COMMON_MODE} {-TONE_AMPLITUDE} {TONE_HZ} 0 0 {phase})",
        "",
        *pole_lines(),
        "",
        "* DETECTOR",
        "natt tone_p tone_n tone_att_p tone_att_n tone_divider",
        "ninject_main tone_p tone_n if_p if_n det_en inject_main",
        "ninject_replica tone_att_p tone_att_n rep_p rep_n det_en inject_replica",
        "nsquare if_p if_n rep_p rep_n chop filter_p filter_n det_en square",
        "nfilter filter_p filter_n int_rst integrate",
        "ncompare filter_p filter_n compared compare",
        "",
        "* COMPARATOR LATCH, strobed by the controller",
        ".model sign adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)",
        ".model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)",
        "asign [compared] [d_sign] sign",
        "alatch d_sign d_strobe NULL NULL d_cmp_out d_cmp_out_bar latch",
        "",
        "* CONTROLLER STIMULI",
        f"vclk clk 0 pulse(0 {vdd_lo} {FIRST_EDGE - LOGIC_EDGE / 2:.6g} {LOGIC_EDGE} {LOGIC_EDGE} "
        f"{clock_high:.6g} {CLOCK_PERIOD:.6g})",
        f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + LOGIC_EDGE:.6g} {vdd_lo})",
        f"vcal_en cal_en 0 pwl(0 0 {CAL_EN_AT:.6g} 0 {CAL_EN_AT + LOGIC_EDGE:.6g} {vdd_lo})",
        "",
        "* CONTROLLER, Verilator through d_cosim",
        f".model logic_in adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd_lo} t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})",
        f".model controller d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.6g}",
        f"aread [{' '.join(levels[name] for name in inputs)}] [{' '.join(f'd_{name}' for name in inputs)}] logic_in",
        f"alogic [{' '.join(f'd_{name}' for name in LOGIC_INPUTS)}] [{' '.join(f'd_{name}' for name in LOGIC_OUTPUTS)}] "
        "controller",
        f"adrive [{' '.join(f'd_{name}' for name in driven)}] [{' '.join(driven)}] logic_out",
        "* cal_done delayed by 10 ns, by which the code that rose with it has settled",
        "rdone cal_done done_late 1k",
        "cdone done_late 0 10p",
        "",
        ".control",
        "set xtrtol=7",
        "save v(done_late) " + " ".join(f"v({name})" for name in driven),
        # Some microseconds after a search had ended, with the logic idle, the runs collapsed to steps of
        # tens of ps, so each run stops once cal_done is high.
        f"stop when v(done_late) > {0.95 * vdd_lo}",
        f"tran {SEARCH_STEP:.6g} {SEARCH_STOP:.6g} 0 {SEARCH_STEP:.6g}",
        f"meas tran done_at when v(cal_done)={vdd_lo / 2} rise=1",
        "meas tran detector_on max v(det_en)",
        *[f"meas tran final_code{bit} find v(code{bit}) when v(done_late)={0.9 * vdd_lo} rise=1" for bit in range(6)],
        # each bit's trial code as its integration starts, when int_rst falls
        *[f"meas tran trial{trial}_at when v(int_rst)={vdd_lo / 2} fall={trial}" for trial in range(1, 7)],
        *[f"meas tran trial{trial}_code{bit} find v(code{bit}) when v(int_rst)={vdd_lo / 2} fall={trial}"
          for trial in range(1, 7) for bit in range(6)],
        "echo search run done",
        ".endc",
        ".end",
        ""])


def read_values(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} missing from the model run")
        values[name] = float(match.group(1))
    return values


def run_model(folder, name, text, marker):
    """One ngspice run of a model deck; its log, or BenchError with the first errors."""
    for needed in (OSDI, CONTROLLER):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make model cosim")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or marker not in result.stdout or errors:
        raise BenchError(f"{name} failed in {folder}: " + "; ".join(errors[:3] or [output[-300:]]))
    return output


def search(parameters, vdd, vdd_lo, folder):
    """The code that the controller returns with the model's detector, and the time from cal_en to done."""
    log = run_model(folder, "search", search_deck(parameters, vdd, vdd_lo), "search run done")
    if not re.search(r"^\s*done_at\s*=", log, re.MULTILINE):
        raise BenchError(f"cal_done never rose within {SEARCH_STOP * 1e6:.0f} us in {folder}")
    names = ["done_at", "detector_on"] + [f"final_code{bit}" for bit in range(6)]
    values = read_values(log, names)
    if values["detector_on"] < vdd_lo / 2:
        raise BenchError(f"the controller never enabled the detector in {folder}")
    trials = []
    for trial in range(1, 7):
        found = read_values(log, [f"trial{trial}_at"] + [f"trial{trial}_code{bit}" for bit in range(6)])
        trials.append(((found[f"trial{trial}_at"] - CAL_EN_AT) * 1e6,
                       logic_code([found[f"trial{trial}_code{bit}"] for bit in range(6)], vdd_lo)))
    code = logic_code([values[f"final_code{bit}"] for bit in range(6)], vdd_lo)
    return {"code": code, "done_us": (values["done_at"] - CAL_EN_AT) * 1e6, "trials": trials}


def logic_code(levels, vdd_lo):
    """The code from its bits' levels, least significant first; a level between the rails fails."""
    code = 0
    for bit, level in enumerate(levels):
        if 0.1 * vdd_lo < level < 0.9 * vdd_lo:
            raise BenchError(f"code bit {bit} at {level:.3f} V, between the rails")
        code |= (level > vdd_lo / 2) << bit
    return code


# RECEIVE PATH

def conversion_gain(parameters):
    """Differential gain from the RF source's open-circuit voltage to the held mixer nodes, for a tone
    aligned to the conduction window. Each output conducts a fraction d of the LO period and holds the
    mean of the RF over its window, sin(pi d) / (pi d) of the peak, and since a held-on switch conducts
    the whole period, d = 0.5 * r0(replica) / r0(mixer)."""
    duty = 0.5 * parameters["replica"]["r0"] / parameters["mixer"]["r0"]
    if not 0 < duty <= 1:
        raise BenchError(f"conduction window {duty:.3f} of the LO period is not possible")
    return 2.0 * math.sin(math.pi * duty) / (math.pi * duty)


def code_sources(code, vdd_lo):
    return [f"vcode{bit} code{bit} 0 {vdd_lo if (code >> bit) & 1 else 0}" for bit in range(6)]


def receive_lines(parameters):
    """Mixer at the source nodes, banks and the biquad with its ADC load."""
    biquad = parameters["biquad"]
    return [
        f".model channel biquad gain={biquad['gain']:.8g} f0={biquad['f0']:.8g} q={biquad['q']:.8g} "
        f"g1={biquad['g1']:.8g} g3={biquad['g3']:.8g}",
        "nmix_p src_p if_p mixer_p",
        "nmix_n src_n if_n mixer_n",
        "nbank_p if_p code5 code4 code3 code2 code1 code0 bank_side",
        "nbank_n if_n code5 code4 code3 code2 code1 code0 bank_side",
        "nbiquad if_p if_n bb_p bb_n vcm channel",
    ]


def ac_deck(parameters, vdd, vdd_lo, code):
    """The model's baseband response at a fixed code to the RF source's open-circuit voltage."""
    gain = conversion_gain(parameters)
    return "\n".join([
        f"model baseband response at code {code}",
        *model_cards(parameters, vdd, vdd_lo),
        f"vvcm vcm 0 {VCM}",
        *code_sources(code, vdd_lo),
        "* RF at the LO frequency, as the baseband voltage that the mixer holds",
        f"esrc_p src_p vcm rf 0 {gain / 2:.8g}",
        f"esrc_n src_n vcm rf 0 {-gain / 2:.8g}",
        "vrf rf 0 dc 0 ac 1",
        *receive_lines(parameters),
        ".control",
        "ac dec 100 1k 100Meg",
        "let response = v(bb_p) - v(bb_n)",
        "set wr_singlescale",
        "wrdata response.txt response",
        "echo ac run done",
        ".endc",
        ".end",
        ""])


def two_tone_deck(parameters, vdd, vdd_lo, code, amplitude, tones, stop, step):
    """Two RF tones of equal peak open-circuit amplitude at offsets from the LO, as baseband tones."""
    gain = conversion_gain(parameters)
    waveform = " + ".join(f"cos({2 * math.pi * tone:.10g} * time)" for tone in tones)
    return "\n".join([
        f"model two-tone test at code {code}",
        *model_cards(parameters, vdd, vdd_lo),
        f"vvcm vcm 0 {VCM}",
        *code_sources(code, vdd_lo),
        "* RF tones above the LO, as the baseband voltage that the mixer holds",
        f"bsrc_p src_p 0 v = {VCM} + {gain * amplitude / 2:.8g} * ({waveform})",
        f"bsrc_n src_n 0 v = {VCM} - {gain * amplitude / 2:.8g} * ({waveform})",
        *receive_lines(parameters),
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let output = v(bb_p) - v(bb_n)",
        "set wr_singlescale",
        "wrdata output.txt output",
        "echo two-tone run done",
        ".endc",
        ".end",
        ""])


def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} unreadable: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 8:
        raise BenchError(f"{path} holds {data.shape} values, not {columns} columns")
    return data


def baseband_response(parameters, vdd, vdd_lo, code, folder):
    """Frequency and complex response of the model's whole path at a fixed code."""
    run_model(folder, "response", ac_deck(parameters, vdd, vdd_lo, code), "ac run done")
    data = read_wrdata(Path(folder) / "response.txt", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def two_tone_output(parameters, vdd, vdd_lo, code, amplitude, tones, stop, step, folder):
    run_model(folder, "two_tone", two_tone_deck(parameters, vdd, vdd_lo, code, amplitude, tones, stop, step),
              "two-tone run done")
    data = read_wrdata(Path(folder) / "output.txt", 2)
    return data[:, 0], data[:, 1]
