"""IIP3 testbench: two RF tones at 5.0 and 10.5 MHz above the LO through the model at the searched code."""

import argparse
import math
import resource
import sys
from pathlib import Path

from fritunedpole import calibration, measure, model
from fritunedpole.bench import BenchError, corner_environment

TONES = (5.0e6, 10.5e6)
PRODUCT_HZ = 2 * TONES[0] - TONES[1]     # -0.5 MHz, which falls in band at 500 kHz
IN_BAND_HZ = 500e3
AMPLITUDES = (0.1, 0.05)                 # peak open-circuit at the 200 ohm source, each tone
SETTLE = 4e-6                            # the baseband settles in about 2 us
RECORD = 2e-6                            # one whole period of the product
STEP = 2e-9


def dbv_rms(peak):
    return 20.0 * math.log10(peak / math.sqrt(2.0))


def intercept(parameters, vdd, vdd_lo, code, amplitude, in_band_db, folder):
    """Input intercept in dBVrms from one two-tone level, and the product's output level."""
    time, output = model.two_tone_output(parameters, vdd, vdd_lo, code, amplitude, TONES, SETTLE + RECORD,
                                         STEP, folder)
    product = measure.tone_amplitude(time, output, abs(PRODUCT_HZ), start=SETTLE)
    if not product > 0:
        raise BenchError(f"no third-order product in {folder}")
    level = dbv_rms(amplitude)
    return measure.intercept_dbv(level, level + in_band_db, dbv_rms(product)), dbv_rms(product)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        vdd, vdd_lo = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD_LO"])
        result = calibration.calibrate(environment, folder / "calibration")
        parameters, code = result["parameters"], result["code"]
        frequency, response = model.baseband_response(parameters, vdd, vdd_lo, code, folder / "response")
        in_band_db = measure.gain_db_at(frequency, response, IN_BAND_HZ)
        points = [intercept(parameters, vdd, vdd_lo, code, amplitude, in_band_db, folder / f"tones_{index}")
                  for index, amplitude in enumerate(AMPLITUDES)]
    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    slope = (points[0][1] - points[1][1]) / (dbv_rms(AMPLITUDES[0]) - dbv_rms(AMPLITUDES[1]))
    print(f"code {code}, in-band gain {in_band_db:.3f} dB at {IN_BAND_HZ / 1e3:.0f} kHz, "
          f"conversion gain {model.conversion_gain(parameters):.4f}")
    for amplitude, (value, product) in zip(AMPLITUDES, points):
        print(f"tones {dbv_rms(amplitude):.2f} dBVrms each: product {product:.2f} dBVrms, intercept {value:.2f} dBVrms")
    print(f"product_slope = {slope:.3f}")
    print(f"in_band_gain_db = {in_band_db:.3f}")
    # The smaller level lies further inside the weakly nonlinear range, so it gives the intercept.
    print(f"iip3_dbv = {points[1][0]:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
