import argparse
import itertools
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritunedpole import kit, receive
from fritunedpole.bench import BenchError, corner_environment, ptat_bias, signoff_spiceinit
from fritunedpole.detector import DESIGN_RATIO, TONE_HZ, VCM, tone_lines, tone_phasor

TOP_CODE = 63
BITS = 6
BIAS_OUTPUTS = ["ib_servo", "ib_bq1", "ib_bq2", "ib_bq3", "ib_bq4", "ib_inj1", "ib_inj2", "ib_sq"]

# BANK
# The extracted bits do not add exactly. Two bits switched on together give up to 0.5 pF less than
# the two alone (bits 4 and 5 at tt), 0.3% at the top code. The bank is therefore run at no bit, each
# bit and each pair of bits, from which every code follows to about 1e-5, and the codes below check
# that law on three or more bits in every run. With mismatch the law missed code 63 by 0.025% in one
# seed, so the check allows 0.1%, a tenth of the smallest LSB.
BANK_CHECK_CODES = [21, 42, 63]
BANK_LAW_TOLERANCE = 1e-3

# INJECTION
INJECTION_SETTLE = 0.5e-6         # the attenuator's lattice settles in 64 ns, the boosters in 20 ns
INJECTION_PERIODS = 2
INJECTION_STEP = 2e-9

# SQUARER
# Peak differential amplitudes, main and replica. At the target both nodes carry 49 to 50 mV peak a
# side (stand-in target transient at tt), because the replica is fed 3 dB down. The cells' square-law
# coefficient falls with amplitude, so a fit at 50 mV against 35 mV would read the replica 1.1% high.
SQUARER_PAIRS = [(0.100, 0.100), (0.110, 0.100), (0.100, 0.110)]
SQUARER_SETTLE = 2e-6
SQUARER_PERIODS = 1
SQUARER_STEP = 5e-9
# The coupling capacitors and their leakers form a high-pass near 270 kHz whose start-up transient
# biases the mean current. Tones that start 15 degrees behind their zero crossing bring that bias
# within 0.2% of a 6 us settle after 2 us at tt and slow, where tones starting at zero read 2% low
# after 1 us.
SQUARER_TONE_PHASE = -15.0

# COMPARATOR
COMPARATOR_SPAN = 25.6e-3         # bisection window, centred on zero
COMPARATOR_STEPS = 8              # 0.1 mV at the end
STROBE_AT = 10e-9
DECISION_AT = 50e-9              # a 0.1 mV input decides within 8 ns at slow
COMPARATOR_STOP = 55e-9

# BIQUAD AND ITS INPUT CELL
BIQUAD_FIT_BAND = (1e3, 10e6)
BIQUAD_FIT_TOLERANCE = 0.005      # largest relative error of the fit in its band
GM_SWEEP = 40e-3                  # differential, each way
GM_SWEEP_STEP = 1e-3
GM_FIT_RANGE = 30e-3


# PARSERS

def read_values(log, names):
    """Values printed as 'name = number' in a run's log, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise BenchError(f"{name} = {found[0]} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def read_columns(path, count, rows=8):
    """An ngspice wrdata record with one scale: the scale, then count columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"record {path} unreadable: {error}") from error
    if data.shape[1] != count + 1 or data.shape[0] < rows:
        raise BenchError(f"record {path} holds {data.shape} values, not {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"record {path} holds a value that is not finite")
    return data[:, 0], data[:, 1:]


# FITS

def injection_figures(time, columns, start, stop):
    """Transconductances of both cells and the attenuator's ratio from the injection record.

    Columns: tone_p, tone_n, tone_att_p, tone_att_n and the four meter currents out of main_p,
    main_n, rep_p and rep_n."""
    if columns.ndim != 2 or columns.shape[1] != 8:
        raise BenchError("the injection record needs eight columns")
    phasors = [tone_phasor(time, columns[:, index], TONE_HZ, start, stop) for index in range(8)]
    tone = phasors[0] - phasors[1]
    attenuated = phasors[2] - phasors[3]
    main = (phasors[4] - phasors[5]) / 2
    replica = (phasors[6] - phasors[7]) / 2
    if min(abs(tone), abs(attenuated)) < 1e-6:
        raise BenchError("no tone at an injection cell's input")
    if min(abs(main), abs(replica)) < 1e-12:
        raise BenchError("no tone current out of an injection cell")
    return {"gm_main": abs(main) / abs(tone), "gm_replica": abs(replica) / abs(attenuated),
            "attenuator": abs(attenuated) / abs(tone)}


def squarer_fit(points):
    """main, replica and offset of current = main * Am^2 - replica * Ar^2 + offset, from (Am, Ar,
    current) points, three or more, least squares beyond three."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
        raise BenchError("a squarer fit needs three or more (main, replica, current) points")
    if not np.all(np.isfinite(points)):
        raise BenchError("a squarer point is not finite")
    basis = np.column_stack([points[:, 0] ** 2, -points[:, 1] ** 2, np.ones(len(points))])
    if np.linalg.matrix_rank(basis, tol=1e-9 * np.max(np.abs(basis))) < 3:
        raise BenchError("the squarer's amplitude pairs do not separate main, replica and offset")
    (main, replica, offset), *_ = np.linalg.lstsq(basis, points[:, 2], rcond=None)
    return {"main": float(main), "replica": float(replica), "offset": float(offset)}


def comparator_offset(decisions, vdd, resolution=1e-4):
    """Input offset from (differential input, output level) decisions: the middle between the highest
    input that decided low and the lowest that decided high."""
    if not decisions:
        raise BenchError("no comparator decisions")
    low, high = [], []
    for level, output in decisions:
        if not (math.isfinite(level) and math.isfinite(output)):
            raise BenchError("a comparator decision is not finite")
        if output > 0.9 * vdd:
            high.append(level)
        elif output < 0.1 * vdd:
            low.append(level)
        else:
            raise BenchError(f"the comparator output sat at {output:.3f} V, not at a rail, for {level:.6g} V")
    if not low or not high:
        raise BenchError("the comparator decided the same way at every input, so its offset lies outside the window")
    if max(low) >= min(high):
        raise BenchError("the comparator decided high below an input that it decided low")
    if min(high) - max(low) > resolution * (1 + 1e-6):
        raise BenchError(f"the decisions bracket the offset to {(min(high) - max(low)) * 1e3:.3f} mV only")
    return (max(low) + min(high)) / 2


def second_order_fit(frequency, response):
    """Low-pass gain * (1 + s / wz) / (1 + s / (q w0) + s^2 / w0^2) fitted to a complex response by
    Sanathanan-Koerner iterations of the linearised fit. Returns gain, f0, q, the zero's frequency
    (negative for a right half-plane zero, as the gm_cells' feedthrough gives) and the fit's largest
    relative error."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size != response.size or frequency.size < 8:
        raise BenchError("a second-order fit needs eight or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise BenchError("the response holds a value that is zero or not finite")
    if np.any(frequency <= 0) or np.ptp(frequency) == 0:
        raise BenchError("the response's frequencies are not positive and distinct")
    # Frequency is scaled to the band's geometric middle to keep the columns comparable.
    reference = math.sqrt(frequency.min() * frequency.max())
    s = 1j * frequency / reference
    weight = np.ones(frequency.size)
    for _ in range(20):
        basis = np.column_stack([np.ones_like(s), s, -response * s, -response * s ** 2]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([basis.real, basis.imag])
        coefficients, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        gain, slope, first, second = coefficients
        denominator = 1 + first * s + second * s ** 2
        weight = 1 / np.abs(denominator)
    if not (first > 0 and second > 0 and gain != 0):
        raise BenchError("the response does not fit a stable second-order low-pass")
    omega = 1 / math.sqrt(second)
    fitted = (gain + slope * s) / denominator
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    zero = gain / slope * reference if slope else math.inf
    return {"gain": float(gain), "f0": omega * reference, "q": float(1 / (omega * first)), "zero": float(zero),
            "error": error}


def cubic_fit(voltage, current, span):
    """g1 and g3 of current = i0 + g1 v + g2 v^2 + g3 v^3 + g4 v^4 + g5 v^5 over |v| <= span."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.size != current.size:
        raise BenchError("a transfer sweep needs equal voltage and current columns")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise BenchError("the transfer sweep holds a value that is not finite")
    keep = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(keep) < 11 or voltage[keep].min() > -0.9 * span or voltage[keep].max() < 0.9 * span:
        raise BenchError(f"the transfer sweep does not cover +-{span * 1e3:.0f} mV with eleven points")
    scaled = voltage[keep] / span
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[keep], 5)
    return {"g1": float(coefficients[1] / span), "g3": float(coefficients[3] / span ** 3)}


def bank_law(measured):
    """Capacitance at every code from the bank at no bit, each bit and each pair of bits."""
    needed = [0] + [1 << bit for bit in range(BITS)]
    needed += [(1 << first) | (1 << second) for first, second in itertools.combinations(range(BITS), 2)]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise BenchError(f"no bank capacitance at codes {missing}")
    if not all(math.isfinite(measured[code]) and measured[code] > 0 for code in needed):
        raise BenchError("a bank capacitance is not a positive number")
    fixed = measured[0]
    bits = [measured[1 << bit] - fixed for bit in range(BITS)]
    pairs = {(first, second): measured[(1 << first) | (1 << second)] - fixed - bits[first] - bits[second]
             for first, second in itertools.combinations(range(BITS), 2)}
    codes = {}
    for code in range(TOP_CODE + 1):
        on = [bit for bit in range(BITS) if (code >> bit) & 1]
        codes[code] = fixed + sum(bits[bit] for bit in on) + sum(pairs[pair] for pair in itertools.combinations(on, 2))
    return {"codes": codes, "fixed": fixed, "bits": bits}


def bank_figures(measured):
    """The bank's law, checked against the codes of three or more bits that were run."""
    law = bank_law(measured)
    for code in BANK_CHECK_CODES:
        if code not in measured:
            raise BenchError(f"no bank capacitance at check code {code}")
        error = law["codes"][code] / measured[code] - 1
        if not abs(error) <= BANK_LAW_TOLERANCE:
            raise BenchError(f"the bank's pair law misses code {code} by {error:.3%}")
    return law


def loop_filter_figures(values):
    """Capacitance of the integrating node, which takes the squarer's output: out_n at chop low and
    out_p at chop high."""
    names = [f"capacitance_{node}_chop{chop}" for chop in (0, 1) for node in ("p", "n")]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    if not all(0 < values[name] < 1e-9 for name in names):
        raise BenchError(f"an integrating node's capacitance is out of range: {values}")
    integrating = [values["capacitance_n_chop0"], values["capacitance_p_chop1"]]
    return {"capacitance": float(np.mean(integrating)), "nodes": {name: values[name] for name in names}}


def biquad_figures(frequency, response):
    """The second-order fit within its band, which must hold the response to its tolerance."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= BIQUAD_FIT_BAND[0]) & (frequency <= BIQUAD_FIT_BAND[1])
    fit = second_order_fit(frequency[keep], np.asarray(response)[keep])
    if frequency[keep].max(initial=0) < 0.9 * BIQUAD_FIT_BAND[1]:
        raise BenchError("the biquad's response stops short of its fit band")
    if not fit["error"] <= BIQUAD_FIT_TOLERANCE:
        raise BenchError(f"the fit misses the biquad by {fit['error']:.2%} below "
                         f"{BIQUAD_FIT_BAND[1] / 1e6:.0f} MHz")
    return fit


# DECKS

def supply_lines(environment, used):
    """Supplies, vcm, the bias block with the detector enabled, and a tie on every bias output not used."""
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    temperature = float(environment["SIGNOFF_TEMP"])
    ties = [f"xtie_{name} vdd {name} vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
            for name in BIAS_OUTPUTS if name not in used]
    return [
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        "",
        "* SUPPLIES, REFERENCE AND BIAS",
        f"vdd vdd 0 {vdd}",
        f"vdd_lo vdd_lo 0 {vdd_lo}",
        f"vvcm vcm 0 {VCM}",
        f"iibias 0 ibias {ptat_bias(temperature):.6g}",
        "xbias ibias det_en " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias",
        *ties,
        f"vdet_en det_en_drive 0 {vdd_lo}",
        "xrdrive_det_en det_en_drive det_en 0 rsil w=1u l=40u b=0",
    ]


def control_lines(name, level):
    return [f"v{name} {name}_drive 0 {level}", f"xrdrive_{name} {name}_drive {name} 0 rsil w=1u l=40u b=0"]


def injection_deck(environment):
    stop = INJECTION_SETTLE + INJECTION_PERIODS / TONE_HZ
    probes = "v(tone_p) v(tone_n) v(tone_att_p) v(tone_att_n) " \
             "i(vmeter_main_p) i(vmeter_main_n) i(vmeter_rep_p) i(vmeter_rep_n)"
    return "\n".join([
        "injection cells and attenuator at the tone's level",
        *supply_lines(environment, ["ib_inj1", "ib_inj2"]),
        "",
        *tone_lines(),
        "",
        "* CELLS",
        "xattenuator tone_p tone_n tone_att_p tone_att_n 0 attenuator",
        "xinject_main tone_p tone_n main_p main_n det_en ib_inj1 vdd 0 injection",
        "xinject_replica tone_att_p tone_att_n rep_p rep_n det_en ib_inj2 vdd 0 injection",
        "",
        "* METERS, each output held at vcm",
        "vmeter_main_p main_p vcm 0",
        "vmeter_main_n main_n vcm 0",
        "vmeter_rep_p rep_p vcm 0",
        "vmeter_rep_n rep_n vcm 0",
        "",
        ".control",
        f"save {probes}",
        f"tran {INJECTION_STEP:.6g} {stop:.6g} 0 {INJECTION_STEP:.6g}",
        "set wr_singlescale",
        f"wrdata injection.txt {probes}",
        "echo injection run done",
        ".endc",
        ".end",
        ""])


def squarer_deck(environment, chop):
    """The squarer at each amplitude pair in one chopper phase, into the loop filter held in reset."""
    vdd_lo = float(environment["SIGNOFF_VDD_LO"])
    stop = SQUARER_SETTLE + SQUARER_PERIODS / TONE_HZ
    sweep = []
    for index, (main, replica) in enumerate(SQUARER_PAIRS):
        if index:
            sweep += [f"alterparam main_amplitude={main}", f"alterparam replica_amplitude={replica}", "reset"]
        sweep += [f"tran {SQUARER_STEP:.6g} {stop:.6g} 0 {SQUARER_STEP:.6g}",
                  f"meas tran into_p avg i(vmeter_p) from={SQUARER_SETTLE:.6g} to={stop:.6g}",
                  f"meas tran into_n avg i(vmeter_n) from={SQUARER_SETTLE:.6g} to={stop:.6g}",
                  "let current = into_p - into_n",
                  f"echo current_{index} = $&current",
                  "destroy all"]
    source = "sin({vcm} {{{sign}{name}_amplitude/2}} {frequency} 0 0 {phase})"
    tones = []
    for name, node in (("main", "main"), ("replica", "rep")):
        for side, sign in (("p", ""), ("n", "-")):
            text = source.format(vcm=VCM, sign=sign, name=name, frequency=TONE_HZ, phase=SQUARER_TONE_PHASE)
            tones += [f"v{node}_{side} {node}_{side}_source 0 {text}",
                      f"xr{node}_{side} {node}_{side}_source {node}_{side} 0 rsil w=2u l=56.4u b=0"]
    return "\n".join([
        f"squarer with chop {'high' if chop else 'low'}",
        f".param main_amplitude={SQUARER_PAIRS[0][0]} replica_amplitude={SQUARER_PAIRS[0][1]}",
        *supply_lines(environment, ["ib_sq"]),
        "",
        "* MIXER AND REPLICA TONES, through 200 ohm at vcm",
        *tones,
        "",
        "* CONTROLS",
        *control_lines("chop", vdd_lo if chop else 0),
        *control_lines("int_rst", vdd_lo),
        "",
        "* SQUARER INTO THE FILTER IN RESET",
        "xsquarer main_p main_n rep_p rep_n chop square_p square_n det_en ib_sq vdd 0 squarer",
        "vmeter_p square_p filter_in_p 0",
        "vmeter_n square_n filter_in_n 0",
        "xfilter filter_in_p filter_in_n int_rst filter_p filter_n vdd 0 loop_filter",
        "cw_square_p filter_in_p 0 5f",
        "cw_square_n filter_in_n 0 5f",
        "cw_filter_p filter_p 0 5f",
        "cw_filter_n filter_n 0 5f",
        "",
        ".control",
        "save i(vmeter_p) i(vmeter_n)",
        *sweep,
        "echo squarer run done",
        ".endc",
        ".end",
        ""])


def loop_filter_deck(environment):
    """Admittance of each integrating node at 1 MHz, held at the reset level, in each chopper phase."""
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    omega = 2 * math.pi * TONE_HZ
    sweep = []
    for chop in (0, 1):
        for node, other in (("p", "n"), ("n", "p")):
            sweep += [f"alter vchop dc = {vdd_lo if chop else 0}",
                      f"alter @vforce_{node}[acmag] = 1",
                      f"alter @vforce_{other}[acmag] = 0",
                      f"ac lin 1 {TONE_HZ:.6g} {TONE_HZ:.6g}",
                      f"let capacitance = -imag(i(vforce_{node})) / {omega:.10g}",
                      f"echo capacitance_{node}_chop{chop} = $&capacitance"]
    return "\n".join([
        "loop filter integrating nodes with the squarer and comparator on them",
        *supply_lines(environment, ["ib_sq"]),
        "",
        "* SQUARER QUIET, inputs at vcm through 200 ohm",
        *[f"xrquiet_{node} vcm {node} 0 rsil w=2u l=56.4u b=0" for node in ("main_p", "main_n", "rep_p", "rep_n")],
        *control_lines("chop", 0),
        *control_lines("int_rst", 0),
        *control_lines("strobe", 0),
        "",
        "* BLOCKS",
        "xsquarer main_p main_n rep_p rep_n chop square_p square_n det_en ib_sq vdd 0 squarer",
        "xfilter square_p square_n int_rst filter_p filter_n vdd 0 loop_filter",
        "xcomparator filter_p filter_n strobe cmp_out vdd 0 comparator",
        "cw_square_p square_p 0 5f",
        "cw_square_n square_n 0 5f",
        "cw_filter_p filter_p 0 5f",
        "cw_filter_n filter_n 0 5f",
        "cw_cmp_out cmp_out 0 5f",
        "",
        "* METERS at the reset level",
        f"vforce_p square_p 0 dc {vdd / 2} ac 1",
        f"vforce_n square_n 0 dc {vdd / 2} ac 0",
        "",
        ".control",
        *sweep,
        "echo loop_filter run done",
        ".endc",
        ".end",
        ""])


def comparator_deck(environment):
    """Bisection of the comparator's input offset, one strobe from reset for each step."""
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    middle = vdd / 2
    return "\n".join([
        "comparator offset by bisection",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        "",
        "* SUPPLY",
        f"vdd vdd 0 {vdd}",
        "",
        "* DIFFERENTIAL INPUT AT THE RESET LEVEL, through 50 ohm into the integrating nodes",
        f"vin_p source_p 0 {middle}",
        f"vin_n source_n 0 {middle}",
        "xrin_p source_p in_p 0 rsil w=2u l=14u b=0",
        "xrin_n source_n in_n 0 rsil w=2u l=14u b=0",
        *control_lines("int_rst", 0),
        "xfilter in_p in_n int_rst filter_p filter_n vdd 0 loop_filter",
        "cw_filter_p filter_p 0 5f",
        "cw_filter_n filter_n 0 5f",
        "",
        "* STROBE",
        f"vstrobe strobe_drive 0 pulse(0 {vdd_lo} {STROBE_AT:.6g} 100p 100p 1 2)",
        "xrdrive_strobe strobe_drive strobe 0 rsil w=1u l=40u b=0",
        "xcomparator filter_p filter_n strobe cmp_out vdd 0 comparator",
        "cw_cmp_out cmp_out 0 5f",
        "",
        ".control",
        "save v(cmp_out)",
        f"let low = {-COMPARATOR_SPAN / 2}",
        f"let high = {COMPARATOR_SPAN / 2}",
        "let step = 0",
        f"repeat {COMPARATOR_STEPS}",
        "  let input = (low + high) / 2",
        f"  let plus = {middle} + input / 2",
        f"  let minus = {middle} - input / 2",
        "  alter vin_p dc = $&plus",
        "  alter vin_n dc = $&minus",
        f"  tran 0.1n {COMPARATOR_STOP:.6g} 0 0.2n",
        f"  meas tran level find v(cmp_out) at={DECISION_AT:.6g}",
        "  echo input_$&step = $&input",
        "  echo level_$&step = $&level",
        f"  if level > {vdd / 2}",
        "    let high = input",
        "  else",
        "    let low = input",
        "  end",
        "  let step = step + 1",
        "  destroy all",
        "end",
        "echo comparator run done",
        ".endc",
        ".end",
        ""])


def gm_cell_deck(environment):
    """DC transfer of the biquad's input cell, outputs held at vcm."""
    return "\n".join([
        "biquad input cell, differential DC transfer",
        *supply_lines(environment, ["ib_bq1"]),
        "",
        "* DIFFERENTIAL INPUT ABOUT VCM",
        # The floating source sits across two equal rsil arms to vcm, so each side moves by half of it.
        "vdiff drive_p drive_n dc 0",
        "xrcentre_p drive_p vcm 0 rsil w=2u l=14u b=0",
        "xrcentre_n drive_n vcm 0 rsil w=2u l=14u b=0",
        "xrin_p drive_p in_p 0 rsil w=2u l=56.4u b=0",
        "xrin_n drive_n in_n 0 rsil w=2u l=56.4u b=0",
        "",
        "xcell in_p in_n out_p out_n vcm ib_bq1 vdd 0 cm_x cm_x gm_cell scale=5",
        "vmeter_p out_p vcm 0",
        "vmeter_n out_n vcm 0",
        "",
        ".control",
        f"dc vdiff {-GM_SWEEP:.6g} {GM_SWEEP:.6g} {GM_SWEEP_STEP:.6g}",
        "set wr_singlescale",
        "wrdata gm_cell.txt i(vmeter_p) i(vmeter_n)",
        "echo gm_cell run done",
        ".endc",
        ".end",
        ""])


# RUNS

def run(folder, name, text, marker=None):
    """One ngspice run in its own folder. Returns its log and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(signoff_spiceinit() or kit.spiceinit())
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text()
    marker = marker or f"{name} run done"
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if process.returncode != 0 or marker not in output or errors:
        raise BenchError(f"{name} run failed in {folder}: " + "; ".join(errors[:3] or [output[-300:]]))
    return output, usage.ru_utime + usage.ru_stime


# BLOCKS

def bank(environment, folder):
    """Extracted bank's capacitance at 1 MHz in farads: every code, code 0 and each bit's step."""
    singles = [1 << bit for bit in range(BITS)]
    pairs = [(1 << first) | (1 << second) for first, second in itertools.combinations(range(BITS), 2)]
    capacitance = receive.bank_capacitances(folder, environment, [0] + singles + pairs + BANK_CHECK_CODES)
    return bank_figures({code: value for code, (value, _) in capacitance.items()})


def injection(environment, folder):
    """Each cell's (i(out_p) - i(out_n)) / 2 over its differential input at the tone's level, in
    siemens, outputs held at vcm, and the attenuator's ratio loaded by the replica cell."""
    folder = Path(folder) / "injection"
    _, cpu = run(folder, "injection", injection_deck(environment))
    time, columns = read_columns(folder / "injection.txt", 8)
    figures = injection_figures(time, columns, INJECTION_SETTLE, INJECTION_SETTLE + INJECTION_PERIODS / TONE_HZ)
    return {**figures, "cpu": cpu}


def squarer(environment, folder):
    """Mean of i(filter_p) - i(filter_n) into the filter held in reset, as main * Am^2 - replica * Ar^2
    + offset for each chopper phase (phase0 chop low, phase1 chop high), with Am and Ar the peak
    differential amplitudes in volts. The current is positive when the mixer input is larger, so main
    and replica come out positive in both phases, and the offset changes sign with the phase."""
    figures, cpu = {}, 0.0
    for chop in (0, 1):
        log, seconds = run(Path(folder) / f"squarer_chop{chop}", "squarer", squarer_deck(environment, chop))
        cpu += seconds
        currents = read_values(log, [f"current_{index}" for index in range(len(SQUARER_PAIRS))])
        points = [(main, replica, currents[f"current_{index}"])
                  for index, (main, replica) in enumerate(SQUARER_PAIRS)]
        figures[f"phase{chop}"] = squarer_fit(points)
    return {**figures, "cpu": cpu}


def loop_filter(environment, folder):
    """Capacitance in farads of an integrating node with the squarer's output on it."""
    log, cpu = run(Path(folder) / "loop_filter", "loop_filter", loop_filter_deck(environment))
    names = [f"capacitance_{node}_chop{chop}" for chop in (0, 1) for node in ("p", "n")]
    return {**loop_filter_figures(read_values(log, names)), "cpu": cpu}


def comparator(environment, folder):
    """Input offset in volts: the comparator decides high when filter_p - filter_n exceeds it."""
    log, cpu = run(Path(folder) / "comparator", "comparator", comparator_deck(environment))
    names = [f"{kind}_{step}" for step in range(COMPARATOR_STEPS) for kind in ("input", "level")]
    values = read_values(log, names)
    decisions = [(values[f"input_{step}"], values[f"level_{step}"]) for step in range(COMPARATOR_STEPS)]
    offset = comparator_offset(decisions, float(environment["SIGNOFF_VDD"]),
                               COMPARATOR_SPAN / 2 ** COMPARATOR_STEPS)
    return {"offset": offset, "cpu": cpu}


def biquad(environment, folder):
    """The biquad's fitted response with its ADC load, and its input cell's g1 (S) and g3 (A/V^3)
    with i_out = (i(out_p) - i(out_n)) / 2 against the differential input."""
    run_folder = Path(folder) / "biquad"
    _, cpu = run(run_folder, "biquad", receive.biquad_deck(environment), "ac done")
    frequency, columns = read_columns(run_folder / "biquad.txt", 2)
    fit = biquad_figures(frequency, columns[:, 0] + 1j * columns[:, 1])
    _, seconds = run(Path(folder) / "gm_cell", "gm_cell", gm_cell_deck(environment))
    voltage, currents = read_columns(Path(folder) / "gm_cell" / "gm_cell.txt", 2, rows=11)
    cubic = cubic_fit(voltage, (currents[:, 0] - currents[:, 1]) / 2, GM_FIT_RANGE)
    return {"gain": fit["gain"], "f0": fit["f0"], "q": fit["q"], "zero": fit["zero"], "fit_error": fit["error"],
            **cubic, "cpu": cpu + seconds}


BLOCKS = {"bank": bank, "injection": injection, "squarer": squarer, "loop_filter": loop_filter,
          "comparator": comparator, "biquad": biquad}


def all_blocks(environment, folder):
    """Every block's figures, two runs at a time."""
    folder = Path(folder)
    figures = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(function, environment, folder) for name, function in BLOCKS.items()}
        for name, job in jobs.items():
            try:
                figures[name] = job.result()
            except Exception as error:
                for other in jobs.values():
                    other.cancel()
                if isinstance(error, BenchError):
                    raise
                # a failed fit or an unreadable file in the shared helpers
                raise BenchError(f"{name}: {type(error).__name__}: {error}") from error
    return figures


# REPORT

def figure_lines(figures):
    lines = []
    for code, value in sorted(figures["bank"]["codes"].items()):
        lines.append(f"bank_code_{code} = {value:.6g}")
    lines.append(f"bank_fixed = {figures['bank']['fixed']:.6g}")
    lines += [f"bank_bit_{bit} = {value:.6g}" for bit, value in enumerate(figures["bank"]["bits"])]
    for name in ("gm_main", "gm_replica", "attenuator"):
        lines.append(f"injection_{name} = {figures['injection'][name]:.6g}")
    lines.append(f"attenuator_error_pct = {100 * (figures['injection']['attenuator'] / DESIGN_RATIO - 1):.4f}")
    for phase in ("phase0", "phase1"):
        for name in ("main", "replica", "offset"):
            lines.append(f"squarer_{phase}_{name} = {figures['squarer'][phase][name]:.6g}")
    lines.append(f"loop_filter_capacitance = {figures['loop_filter']['capacitance']:.6g}")
    for name, value in figures["loop_filter"]["nodes"].items():
        lines.append(f"loop_filter_{name} = {value:.6g}")
    lines.append(f"comparator_offset = {figures['comparator']['offset']:.6g}")
    for name in ("gain", "f0", "q", "zero", "g1", "g3", "fit_error"):
        lines.append(f"biquad_{name} = {figures['biquad'][name]:.6g}")
    return lines


def main():
    argparse.ArgumentParser(description="Block figures for the calibration model, at this corner and "
                            "seed.").parse_args()
    try:
        environment = corner_environment()
        figures = all_blocks(environment, Path(environment["SIGNOFF_DIR"]).resolve())
    except (BenchError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures):
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = children.ru_utime + children.ru_stime
    own = 0.0
    for name, values in figures.items():
        if "cpu" in values:
            own += values["cpu"]
            print(f"cpu_{name}_s = {values['cpu']:.2f}")
    print(f"cpu_bank_s = {total - own:.2f}")
    print(f"cpu_s = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
