import re
from pathlib import Path

import pytest

from fritunedpole import kit

DECK = Path(__file__).resolve().parent.parent / "benches" / "reff.sp"


def section(lines, first, last):
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(last))
    return lines[start:end]


def linear_deck(mixer_ohm, offset_amp, replica_ohm):
    """The reff deck's levels and measures around resistors of known value, the mixer with an offset."""
    lines = DECK.read_text().splitlines()
    return "\n".join([
        "reff deck measures on a linear stand-in",
        kit.header("tt"),
        ".param vdd_lo=1.2",
        *[line for line in lines if line.startswith(".param")],
        "vvcm vcm 0 0.3",
        "vduty duty 0 0.4",
        *section(lines, "* TEST LEVELS", "* DEVICE UNDER TEST"),
        f"rmix_p if_mix_p vcm {mixer_ohm}",
        f"rmix_n if_mix_n vcm {mixer_ohm}",
        f"ioff_p if_mix_p vcm {offset_amp / 2}",
        f"ioff_n vcm if_mix_n {offset_amp / 2}",
        f"rrep_p rep_p vcm {replica_ohm}",
        f"rrep_n rep_n vcm {replica_ohm}",
        *section(lines, ".control", ".end"),
        ".end",
        ""])


def figures(log):
    values = {}
    for name in ("reff_mixer", "reff_replica", "reff_error_pct", "mixer_offset_ua", "mixer_offset_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"{name} missing"
        values[name] = float(match.group(1))
    return values


@pytest.mark.parametrize("offset_amp", [4e-6, -6e-6])
def test_reversed_windows_take_the_offset_out_of_the_12_mv_figure(offset_amp):
    values = figures(kit.run(linear_deck(500.0, offset_amp, 505.0)))
    assert values["reff_mixer"] == pytest.approx(500.0, rel=1e-4)
    assert values["reff_replica"] == pytest.approx(505.0, rel=1e-4)
    assert values["reff_error_pct"] == pytest.approx(100 * (500 / 505 - 1), abs=0.01)
    assert values["mixer_offset_ua"] == pytest.approx(offset_amp * 1e6, rel=1e-3)
    assert values["mixer_offset_mv"] == pytest.approx(-offset_amp * 500 * 1e3, rel=1e-3)
