"""Rejection testbench: the code that the model's search returns, then a transistor fit at that code."""

import argparse
import resource
import sys
from pathlib import Path

from fritunedpole import calibration, measure, receive
from fritunedpole.bench import BenchError, corner_environment


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        searched = calibration.calibrate(environment, folder / "calibration")
        code = searched["code"]
        capacitance, side = receive.bank_capacitances(folder, environment, [code])[code]
        gain, pole, phase = receive.mixer_fit(code, folder, environment, "fixed", side=side,
                                              periods=receive.REJECTION_PERIODS)
        frequency, biquad = receive.biquad_response(folder, environment)
        found = receive.report("fixed path", code, gain, pole, frequency, biquad)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    print(f"the model's search returned code {code}, where its pole is {searched['pole_mhz']:.4f} MHz; "
          f"bank there {capacitance * 1e12:.2f} pF, tone phase {phase:.1f} degrees")
    print(f"code = {code}")
    print(f"model_pole_mhz = {searched['pole_mhz']:.4f}")
    print(f"pole_mhz = {found['pole_mhz']:.4f}")
    print(f"corner_mhz = {found['corner_mhz']:.4f}")
    print(f"rejection_db = {found['rejection_db']:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
