"""Agreement testbench: the model's baseband corner and mixer pole against a transistor fit at one code."""

import argparse
import resource
import sys
from pathlib import Path

from fritunedpole import calibration, measure, model, receive
from fritunedpole.bench import BenchError, corner_environment

CODE = 32


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
        parameters, _ = calibration.model_parameters(environment, folder / "calibration")
        frequency, response = model.baseband_response(parameters, vdd, vdd_lo, CODE, folder / "model")
        model_corner = measure.corner_hz(frequency, response)
        model_pole = model.pole_hz(parameters["mixer"]["r0"], parameters["bank"]["codes"][CODE])

        capacitance, side = receive.bank_capacitances(folder, environment, [CODE])[CODE]
        gain, pole, _ = receive.mixer_fit(CODE, folder, environment, "fixed", side=side,
                                          periods=receive.REJECTION_PERIODS)
        biquad_frequency, biquad = receive.biquad_response(folder, environment)
        found = receive.report("fixed path", CODE, gain, pole, biquad_frequency, biquad)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    transistor_corner = found["corner_mhz"] * 1e6
    print(f"code {CODE}: bank {capacitance * 1e12:.2f} pF; model corner {model_corner / 1e6:.4f} MHz, "
          f"transistors {transistor_corner / 1e6:.4f} MHz; model pole {model_pole / 1e6:.4f} MHz, "
          f"transistor fit {pole / 1e6:.4f} MHz")
    print(f"model_corner_mhz = {model_corner / 1e6:.4f}")
    print(f"corner_mhz = {transistor_corner / 1e6:.4f}")
    print(f"model_pole_mhz = {model_pole / 1e6:.4f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    print(f"error_pct = {100 * abs(model_corner / transistor_corner - 1):.3f}")
    print(f"pole_error_pct = {100 * abs(model_pole / pole - 1):.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
