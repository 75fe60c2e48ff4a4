import importlib.util
import re
from collections import Counter
from pathlib import Path

spec = importlib.util.spec_from_file_location("core", Path(__file__).parents[1] / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


# CAP BANK PLAN

def test_bank_plan_holds_each_bit_and_the_fixed_section():
    counts = Counter(core.bank_plan().values())
    assert counts["fixed"] == core.BANK_FIXED_UNITS
    for bit in range(core.BANK_BITS):
        assert counts[bit] == 2 ** bit
    assert sum(counts.values()) == core.BANK_ARRAY ** 2


def test_bank_bits_share_the_array_centroid():
    plan = core.bank_plan()
    centre = (core.BANK_ARRAY - 1) / 2
    for kind in ["fixed"] + list(range(1, core.BANK_BITS)):
        places = [place for place, held in plan.items() if held == kind]
        assert sum(row for row, _ in places) / len(places) == centre
        assert sum(column for _, column in places) / len(places) == centre


def test_bank_bit_is_spread_over_every_row():
    plan = core.bank_plan()
    rows = {row for (row, _), held in plan.items() if held == core.BANK_BITS - 1}
    assert rows == set(range(core.BANK_ARRAY))


# DIVIDER ORDER

def test_divider_groups_share_one_centroid():
    order = core.divider_order()
    assert Counter(order) == {"p": core.DIVIDER_ARM, "n": core.DIVIDER_ARM, "m": core.DIVIDER_MIDDLE}
    centre = (len(order) - 1) / 2
    for kind in "pnm":
        places = [i for i, held in enumerate(order) if held == kind]
        assert sum(places) / len(places) == centre


def test_divider_row_mirrors_about_its_centre():
    order = core.divider_order()
    assert order == order[::-1]


def test_divider_arms_are_interleaved():
    order = core.divider_order()
    half = order[:len(order) // 2]
    assert half.count("p") == half.count("n") == core.DIVIDER_ARM // 2


def test_divider_order_follows_the_schematic_positions():
    # each divider instance is named xuN after its position N in the row, under its group's heading
    netlist = (Path(__file__).parents[1] / "circuits" / "attenuator.spice").read_text()
    groups = {"* ARM P": "p", "* MIDDLE": "m", "* ARM N": "n"}
    group, schematic = None, {}
    for line in netlist.splitlines():
        if line.startswith("* ") and line.isupper():
            group = groups.get(line.strip())
        match = re.match(r"xu(\d+) ", line)
        if match:
            schematic[int(match.group(1))] = group
    assert [schematic.get(i) for i in range(len(schematic))] == core.divider_order()
