import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from fritunedpole.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "cal_controller.sv"

# testbench source and the count that it prints last
BENCHES = {
    "bench": (ROOT / "rtl" / "bench" / "logic_bench.sv", "failures"),
    "reset": (ROOT / "rtl" / "bench" / "reset_bench.sv", "unknown_outputs"),
}


def read_count(text, name):
    """The one count that a testbench prints as 'name = N'."""
    matches = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"the simulation printed {len(matches)} '{name}' lines, not one")
    if not re.fullmatch(r"\d+", matches[0].strip()):
        raise BenchError(f"'{name} = {matches[0]}' is not a count")
    return int(matches[0])


def read_number(text, name):
    matches = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"the simulation printed {len(matches)} '{name}' lines, not one")
    try:
        return float(matches[0])
    except ValueError as error:
        raise BenchError(f"'{name} = {matches[0]}' is not a number") from error


def run_tool(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log in {log})")
    return result.stdout


def simulate(source, folder):
    """Build a testbench with Icarus Verilog around the controller, run it and return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{source.stem}.vvp"
    executable.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-o", str(executable), str(CONTROLLER), str(source)],
             folder / f"{source.stem}_build.log")
    if not executable.exists():
        raise BenchError(f"iverilog wrote no {executable}")
    return run_tool(["vvp", "-n", str(executable)], folder / f"{source.stem}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus Verilog testbenches of the calibration controller.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    source, count_name = BENCHES[arguments.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        output = simulate(source, folder)
        count = read_count(output, count_name)
        done_us = read_number(output, "done_us") if arguments.bench == "bench" else None
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"{count_name} = {count}")
    if done_us is not None:
        print(f"done_us = {done_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
