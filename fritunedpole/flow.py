import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from fritunedpole.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cal_controller"
PLATFORM = "ihp-sg13g2"
CORES = 2
PERIOD_NS = 250.0

# Liberty of each corner, the same views that the flow repairs against
CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# REPORTS

def read_slack(text):
    """Worst setup and hold slack in ns, from the lines that flow/timing.tcl prints."""
    slack = {}
    for kind in ("setup", "hold"):
        matches = re.findall(rf"^{kind}_slack_ns = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"timing printed {len(matches)} {kind} slack lines, not one")
        if not re.fullmatch(NUMBER, matches[0]):
            raise BenchError(f"{kind} slack '{matches[0]}' is not a number")
        value = float(matches[0])
        # An empty path group reads as a huge slack, which would pass unseen.
        if not math.isfinite(value) or abs(value) > PERIOD_NS:
            raise BenchError(f"{kind} slack {value} ns: no constrained path was timed")
        slack[kind] = value
    return slack["setup"], slack["hold"]


def count_route_violations(report, log):
    """Violations left by the detailed router, from its DRC report and its log, which must agree."""
    reported = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise BenchError("the routing log holds no violation count")
    if int(counts[-1]) != reported:
        raise BenchError(f"the router's last count ({counts[-1]}) differs from its DRC report ({reported})")
    return reported


def count_antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BenchError("check_antennas printed no single net and pin count")
    return int(nets[0])


# RUNS

def run_logged(command, log, environment=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode} (log in {log})")
    return log.read_text()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def run_flow(home, work):
    """The stock flow from synthesis to the final layout, in a fresh folder work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    run_logged(command, work / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise BenchError(f"the flow wrote no {name}")
    return results


def openroad(script, log, **variables):
    environment = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    return run_logged(["openroad", "-exit", "-no_init", str(script)], log, environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The controller through the stock OpenROAD flow, timed "
                                                 "and checked one corner at a time.")
    parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "orfs"
    try:
        home = flow_home()
        results = run_flow(home, work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        slack = {}
        for corner, library in CORNER_LIBRARIES.items():
            text = openroad(FLOW / "timing.tcl", folder / f"timing_{corner}.log",
                            FINAL_ODB=results / "6_final.odb", FINAL_SPEF=results / "6_final.spef",
                            SDC_PATH=FLOW / "constraint.sdc",
                            CORNER_LIB=home / "platforms" / PLATFORM / "lib" / library)
            slack[corner] = read_slack(text)

        antenna = count_antenna_violations(
            openroad(FLOW / "antenna.tcl", folder / "antenna.log", FINAL_ODB=results / "6_final.odb"))
        report, route_log = reports / "5_route_drc.rpt", logs / "5_2_route.log"
        for path in (report, route_log):
            if not path.exists():
                raise BenchError(f"the flow wrote no {path.name}")
        routing = count_route_violations(report.read_text(), route_log.read_text())
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slack.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {routing + antenna}")
    for corner, (setup, hold) in slack.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
