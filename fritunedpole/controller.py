"""The calibration controller as a d_cosim library for ngspice."""

import subprocess
from pathlib import Path

from fritunedpole.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent

# Vector order of the wrapper, most significant bit first as d_cosim lists them.
LOGIC_INPUTS = ["cmp_out", "test_code5", "test_code4", "test_code3", "test_code2", "test_code1",
                "test_code0", "test_code_en", "bypass", "cal_en", "rst_n", "clk"]
LOGIC_OUTPUTS = ["decision", "strobe", "chop", "int_rst", "det_en", "cal_done",
                 "code5", "code4", "code3", "code2", "code1", "code0"]
DRIVEN_PINS = ["strobe", "chop", "int_rst", "det_en", "code5", "code4", "code3", "code2", "code1", "code0"]

WRAPPER = """`timescale 1ns / 1ps
module controller_cosim (input [11:0] in, output [11:0] out);
  cal_controller controller (
    .clk(in[0]), .rst_n(in[1]), .cal_en(in[2]), .bypass(in[3]), .test_code_en(in[4]),
    .test_code(in[10:5]), .cmp_out(in[11]),
    .code(out[5:0]), .cal_done(out[6]), .det_en(out[7]), .int_rst(out[8]), .chop(out[9]),
    .strobe(out[10]), .decision(out[11]));
endmodule
"""


def build_controller(folder):
    """Verilate the controller behind a one-vector wrapper into a d_cosim library."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "controller_cosim.v").write_text(WRAPPER)
    command = ["ngspice", "vlnggen", "controller_cosim.v", str(ROOT / "rtl" / "cal_controller.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    library = folder / "controller_cosim.so"
    if result.returncode != 0 or not library.exists():
        raise BenchError(f"controller build failed in {folder}: {result.stderr[-500:]}")
    return library
