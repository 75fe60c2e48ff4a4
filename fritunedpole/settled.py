"""The switching mixer against the replica with the duty servo settled, on transistors."""

import re
from pathlib import Path

from fritunedpole.bench import BenchError
from fritunedpole.receive import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "reff.sp"

FIGURES = ["reff_mixer", "reff_replica", "reff_tone_mixer", "reff_tone_replica", "tone_level_mv",
           "reff_error_pct", "reff_tone_error_pct", "reff_incremental_error_pct", "settle_ns",
           "mixer_offset_ua", "mixer_offset_mv"]


def settled_deck(environment):
    """The reff testbench behind this corner's header and netlist."""
    body = DECK.read_text().splitlines()[1:]
    return "\n".join([
        "settled servo, mixer and replica at the test and tone levels",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        *body,
        ""])


# Window means of the differential voltage at each level, whose halves are the levels on each side.
LEVELS = {"mixer_level": "vmix", "mixer_tone_level": "vmix_tone", "replica_level": "vrep",
          "replica_tone_level": "vrep_tone"}
# Window means of the differential current into the mixer at each level.
CURRENTS = {"mixer_current": "imix", "mixer_tone_current": "imix_tone"}


def read_figures(log):
    values = {}
    for name in FIGURES + list(LEVELS.values()) + list(CURRENTS.values()):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} missing from the settled-servo run")
        values[name] = float(match.group(1))
    for level, mean in LEVELS.items():
        values[level] = values.pop(mean) / 2
    for current, mean in CURRENTS.items():
        values[current] = values.pop(mean)
    return values


def settled_reff(environment, folder):
    """Reff of the mixer and the replica at the 12 mV test level and the 50 mV tone level, in ohms."""
    run = Path(folder) / "settled"
    run_deck(run, "settled", settled_deck(environment), "settle_ns")
    return read_figures((run / "settled.log").read_text())
