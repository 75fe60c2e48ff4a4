"""Calibration testbench: block runs on transistors at one corner and seed, then the model with the logic."""

import argparse
import math
import resource
import sys
from pathlib import Path

from fritunedpole import blocks, model, settled
from fritunedpole.bench import BenchError, corner_environment
from fritunedpole.measure import TARGET_POLE_HZ

MID_SCALE = 32


def model_parameters(environment, folder):
    """The model's parameters from the settled servo run and the block runs, with both records."""
    folder = Path(folder)
    reff = settled.settled_reff(environment, folder)
    figures = blocks.all_blocks(environment, folder / "blocks")
    # The switching mixer carries an offset current wherever its drivers mismatch, which two levels
    # cannot tell from compression, so it takes its resistance between the levels and that offset. The
    # held-on replica has no offset current and keeps its compression, which is larger.
    mixer = model.offset_fit(2 * reff["mixer_level"], reff["mixer_current"],
                             2 * reff["mixer_tone_level"], reff["mixer_tone_current"])
    replica = model.compression_fit(reff["replica_level"], reff["reff_replica"],
                                    reff["replica_tone_level"], reff["reff_tone_replica"])
    parameters = {
        "mixer": {"r0": mixer[0], "compression": 0.0, "offset": mixer[1]},
        "replica": {"r0": replica[0], "compression": replica[1]},
        "bank": figures["bank"],
        "injection": figures["injection"],
        "squarer": figures["squarer"],
        "loop_filter": figures["loop_filter"],
        "comparator": figures["comparator"],
        "biquad": figures["biquad"],
    }
    return parameters, reff


def untrimmed_code(parameters):
    """Fractional code at which the small-signal pole meets its target, from the bank's capacitance at
    each code. Beyond either end the end codes' step carries on, so a target outside the bank shows as a
    code below 0 or above 63."""
    codes = parameters["bank"]["codes"]
    needed = 1.0 / (2.0 * math.pi * parameters["mixer"]["r0"] * TARGET_POLE_HZ)
    for code in range(model.TOP_CODE):
        if codes[code] <= needed <= codes[code + 1]:
            return code + (needed - codes[code]) / (codes[code + 1] - codes[code])
    if needed < codes[0]:
        return (needed - codes[0]) / (codes[1] - codes[0])
    top = model.TOP_CODE
    return top + (needed - codes[top]) / (codes[top] - codes[top - 1])


def calibrate(environment, folder):
    """The searched code, the pole that the receiver then sees there, and the figures behind them."""
    parameters, reff = model_parameters(environment, folder)
    vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
    found = model.search(parameters, vdd, vdd_lo, Path(folder) / "model")
    codes = parameters["bank"]["codes"]
    r0 = parameters["mixer"]["r0"]
    return {
        "code": found["code"],
        "done_us": found["done_us"],
        "pole_mhz": model.pole_hz(r0, codes[found["code"]]) / 1e6,
        "untrimmed_pole_mhz": model.pole_hz(r0, codes[MID_SCALE]) / 1e6,
        "untrimmed_code": untrimmed_code(parameters),
        "trials": found["trials"],
        "parameters": parameters,
        "reff": reff,
    }


def report(result):
    parameters, reff = result["parameters"], result["reff"]
    print(f"mixer: r0 {parameters['mixer']['r0']:.3f} ohm between the levels, "
          f"offset current {parameters['mixer']['offset'] * 1e6:.3f} uA differential")
    print(f"replica: r0 {parameters['replica']['r0']:.3f} ohm, "
          f"compression {parameters['replica']['compression']:.4g} /V2")
    print(f"search returned code {result['code']}, bank there {parameters['bank']['codes'][result['code']] * 1e12:.2f} pF")
    print(f"code = {result['code']}")
    print(f"pole_mhz = {result['pole_mhz']:.4f}")
    print(f"done_us = {result['done_us']:.3f}")
    print(f"untrimmed_pole_mhz = {result['untrimmed_pole_mhz']:.4f}")
    print(f"untrimmed_code = {result['untrimmed_code']:.2f}")
    for index, (time, code) in enumerate(result["trials"], start=1):
        print(f"trial{index}_us = {time:.3f}")
        print(f"trial{index}_code = {code}")
    biquad, bank = parameters["biquad"], parameters["bank"]
    print(f"bank_code0_pf = {bank['codes'][0] * 1e12:.3f}")
    print(f"bank_code63_pf = {bank['codes'][model.TOP_CODE] * 1e12:.3f}")
    print(f"biquad_gain = {biquad['gain']:.4f}")
    print(f"biquad_f0_mhz = {biquad['f0'] / 1e6:.4f}")
    print(f"biquad_q = {biquad['q']:.4f}")
    print(f"conversion_gain = {model.conversion_gain(parameters):.4f}")
    for name in ("reff_error_pct", "reff_tone_error_pct", "reff_incremental_error_pct", "settle_ns",
                 "mixer_offset_ua", "mixer_offset_mv"):
        print(f"{name} = {reff[name]:.4f}")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        environment = corner_environment()
        result = calibrate(environment, Path(environment["SIGNOFF_DIR"]).resolve())
    except (BenchError, OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    report(result)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
