"""Datasheet curves from the calibration testbench's figures of a sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "slow", "fast"]
# Process and temperature ends of the untrimmed pole, as the calibration testbench's cases
ENDS = {"ss, -40 C": "slow", "ss, 85 C": "slow_temp_85", "ff, -40 C": "fast_temp_-40", "ff, 85 C": "fast"}
FIGURES = ["code", "pole_mhz", "untrimmed_pole_mhz", "bank_code0_pf", "bank_code63_pf", "biquad_gain",
           "biquad_f0_mhz", "biquad_q", "conversion_gain", "done_us"]


def read_case(folder):
    """The figures that one calibration run printed."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise SystemExit(f"plots: {log} is missing")
    text = log.read_text()
    values = {}
    for name in FIGURES + [f"trial{index}_{kind}" for index in range(1, 7) for kind in ("us", "code")]:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"plots: {name} missing from {log}")
        values[name] = float(match.group(1))
    return values


def response(values, frequency):
    """Mixer pole at the searched code times the biquad, from the run's block figures."""
    s = 1j * frequency
    pole = values["pole_mhz"] * 1e6
    f0 = values["biquad_f0_mhz"] * 1e6
    mixer = values["conversion_gain"] / (1 + s / (2 * math.pi * pole))
    w0 = 2 * math.pi * f0
    biquad = values["biquad_gain"] / (1 + s / (values["biquad_q"] * w0) + (s / w0) ** 2)
    return mixer * biquad


def plot_response(cases, out):
    frequency = np.logspace(4, 7.3, 400)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        gain = 20 * np.log10(np.abs(response(cases[corner], 2 * math.pi * frequency)))
        axis.semilogx(frequency / 1e6, gain, label=f"{corner}, code {cases[corner]['code']:.0f}")
    axis.set_xlabel("baseband frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 20)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Baseband after calibration (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=90)


def plot_search(values, out):
    times = [0.0] + [values[f"trial{index}_us"] for index in range(1, 7)] + [values["done_us"]]
    codes = [0] + [values[f"trial{index}_code"] for index in range(1, 7)] + [values["code"]]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.step(times, codes, where="post")
    axis.set_xlabel("time after cal_en (us)")
    axis.set_ylabel("code")
    axis.set_ylim(0, 63)
    axis.grid(True, alpha=0.3)
    axis.set_title("Code during a search at tt (model with the controller)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "search.png", dpi=90)


def plot_spread(cases, out):
    code = np.arange(64)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for label, case in cases.items():
        # the bank taken as linear between its ends, which the extracted bank follows to 0.3%
        capacitance = case["bank_code0_pf"] + code * (case["bank_code63_pf"] - case["bank_code0_pf"]) / 63
        middle = capacitance[32]
        axis.plot(code, case["untrimmed_pole_mhz"] * middle / capacitance, label=label)
    axis.axhline(1.0, color="black", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("mixer pole (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Untrimmed pole against code at the four ends", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spread.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/fritunedpole/spec/calibration"),
                        help="the calibration testbench's folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    cases = {corner: read_case(arguments.run / corner) for corner in CORNERS}
    ends = {label: read_case(arguments.run / folder) for label, folder in ENDS.items()}
    plot_response(cases, arguments.out)
    plot_search(cases["tt"], arguments.out)
    plot_spread(ends, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
