import cmath
import math
import re

import numpy as np
import pytest

from fritunedpole import detector
from fritunedpole.bench import BenchError


def tone(time, amplitude, degrees, frequency=1e6):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def write_nodes(path, main=0.094, replica=0.090, main_current=2.7e-4, replica_current=1.9e-4,
                phase=-45.0, attenuation=0.7, rows=None):
    time = np.linspace(0, 3e-6, 3001)
    columns = {
        "v(if_p)": 0.3 + tone(time, main / 2, phase), "v(if_n)": 0.3 - tone(time, main / 2, phase),
        "v(rep_p)": 0.3 + tone(time, replica / 2, 0), "v(rep_n)": 0.3 - tone(time, replica / 2, 0),
        "i(vsense_main_p)": tone(time, main_current, 0), "i(vsense_main_n)": -tone(time, main_current, 0),
        "i(vsense_rep_p)": tone(time, replica_current, 0), "i(vsense_rep_n)": -tone(time, replica_current, 0),
        "v(tone_p)": 0.7 + tone(time, 0.1, 0), "v(tone_n)": 0.7 - tone(time, 0.1, 0),
        "v(tone_att_p)": 0.7 + tone(time, 0.1 * attenuation, 0),
        "v(tone_att_n)": 0.7 - tone(time, 0.1 * attenuation, 0),
    }
    data = np.column_stack([time] + [columns[name] for name in detector.PROBES])
    np.savetxt(path, data[:rows])


def test_tone_phasor_gives_amplitude_and_phase():
    time = np.linspace(0, 3e-6, 2000)
    value = 0.2 + tone(time, 0.05, -30) + tone(time, 0.02, 10, frequency=2e6)
    phasor = detector.tone_phasor(time, value, 1e6, 1e-6, 3e-6)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-3)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(-30, abs=0.1)


def test_tone_phasor_tells_two_levels_apart():
    time = np.linspace(0, 2e-6, 2000)
    low = detector.tone_phasor(time, tone(time, 0.025, 0), 1e6, 0, 2e-6)
    high = detector.tone_phasor(time, tone(time, 0.05, 0), 1e6, 0, 2e-6)
    assert abs(high) / abs(low) == pytest.approx(2, rel=1e-3)


def test_tone_phasor_needs_a_whole_period():
    time = np.linspace(0, 1.5e-6, 1000)
    with pytest.raises(BenchError):
        detector.tone_phasor(time, tone(time, 0.05, 0), 1e6, 1e-6, 1.5e-6)


def test_tone_phasor_rejects_garbled_records():
    time = np.linspace(0, 2e-6, 1000)
    value = tone(time, 0.05, 0)
    value[10] = np.nan
    with pytest.raises(BenchError):
        detector.tone_phasor(time, value, 1e6, 0, 2e-6)
    with pytest.raises(BenchError):
        detector.tone_phasor(time[::-1], tone(time, 0.05, 0), 1e6, 0, 2e-6)


def test_crossing_between_codes_in_either_order():
    assert detector.crossing([24, 25], [0.708, 0.702], 0.70322) == pytest.approx(24.796, abs=1e-3)
    assert detector.crossing([25, 24], [0.702, 0.708], 0.70322) == pytest.approx(24.796, abs=1e-3)


def test_crossing_missing_fails():
    with pytest.raises(BenchError):
        detector.crossing([24, 25], [0.72, 0.71], 0.70322)
    with pytest.raises(BenchError):
        detector.crossing([24], [0.70], 0.70322)


def test_line_zero_of_falling_filter_voltages():
    codes = [22, 23, 25, 26]
    values = [0.0217 * (23.6 - code) for code in codes]
    zero, slope = detector.line_zero(codes, values)
    assert zero == pytest.approx(23.6, abs=1e-6)
    assert slope == pytest.approx(-0.0217, rel=1e-6)


def test_line_zero_rejects_flat_and_garbled_values():
    with pytest.raises(BenchError):
        detector.line_zero([22, 23], [0.01, 0.01])
    with pytest.raises(BenchError):
        detector.line_zero([22, 22], [0.01, -0.01])
    with pytest.raises(BenchError):
        detector.line_zero([22, 23], [0.01, float("nan")])


def test_node_phasors_give_ratios_and_phase(tmp_path):
    write_nodes(tmp_path / "nodes.txt")
    values = detector.node_phasors(tmp_path / "nodes.txt", 1e-6, 3e-6)
    assert values["main_mv"] == pytest.approx(47.0, rel=1e-3)
    assert values["node_ratio"] == pytest.approx(0.094 / 0.090, rel=1e-3)
    assert values["impedance_ratio"] == pytest.approx((0.094 / 2.7e-4) / (0.090 / 1.9e-4), rel=1e-3)
    assert values["phase_deg"] == pytest.approx(-45, abs=0.1)
    assert values["attenuation"] == pytest.approx(0.7, rel=1e-3)


def test_node_phasors_of_a_short_or_missing_record_fail(tmp_path):
    write_nodes(tmp_path / "nodes.txt", rows=1500)
    with pytest.raises(BenchError):
        detector.node_phasors(tmp_path / "nodes.txt", 1e-6, 3e-6)
    with pytest.raises(BenchError):
        detector.node_phasors(tmp_path / "absent.txt", 1e-6, 3e-6)
    (tmp_path / "garbled.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(BenchError):
        detector.node_phasors(tmp_path / "garbled.txt", 1e-6, 3e-6)


def deck_environment():
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDD_LO": "1.2", "SIGNOFF_TEMP": "27"}


def test_decision_deck_keeps_the_event_driven_timestep_and_delays():
    deck = detector.decision_deck(deck_environment(), 25, "controller.so", stand_in=True).splitlines()
    tran = next(index for index, line in enumerate(deck) if line.startswith("tran "))
    assert deck.index("set xtrtol=7") < tran
    controller = next(line for line in deck if line.startswith(".model controller d_cosim"))
    assert float(re.search(r"delay=(\S+)", controller).group(1)) == pytest.approx(100e-12)
    bridge_in = next(line for line in deck if "adc_bridge" in line)
    assert "rise_delay=10p" in bridge_in and "fall_delay=10p" in bridge_in
    bridge_out = next(line for line in deck if "dac_bridge" in line)
    assert float(re.search(r"t_rise=([^ )]+)", bridge_out).group(1)) == pytest.approx(100e-12)


def test_target_deck_has_no_event_driven_instance():
    deck = detector.target_deck(deck_environment(), 25)
    assert "d_cosim" not in deck and "set xtrtol" not in deck


def test_bank_codes_keep_four_distinct_codes_inside_the_bank():
    assert detector.bank_codes(25, [-2, -1, 1, 2]) == {-2: 23, -1: 24, 1: 26, 2: 27}


def test_bank_codes_drop_an_offset_clipped_onto_another_at_either_end():
    assert detector.bank_codes(62, [-2, -1, 1, 2]) == {-2: 60, -1: 61, 1: 63}
    assert detector.bank_codes(1, [-2, -1, 1, 2]) == {-1: 0, 1: 2, 2: 3}


def test_bank_codes_with_no_code_on_one_side_fail():
    with pytest.raises(BenchError):
        detector.bank_codes(63, [-2, -1, 1, 2])
    with pytest.raises(BenchError):
        detector.bank_codes(0, [-2, 2])


def test_static_levels_of_a_code_at_the_slow_supply():
    levels = detector.static_levels(37, 1.08)
    assert [levels[f"code{bit}"] for bit in range(5, -1, -1)] == [1.08, 0, 0, 1.08, 0, 1.08]
    assert levels["det_en"] == 1.08 and levels["int_rst"] == 1.08
    assert levels["chop"] == 0 and levels["strobe"] == 0
    assert sorted(levels) == sorted(detector.DRIVEN_PINS)


def pin_drivers(deck):
    """For each pin the controller drives, the elements that touch its node, by their first word."""
    drivers = {pin: [] for pin in detector.DRIVEN_PINS}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        nodes = " ".join(words[1:]).replace("[", " ").replace("]", " ").split()
        for pin in drivers:
            if pin in nodes:
                drivers[pin].append(words[0])
    return drivers


def buffers(deck):
    found = {}
    for line in deck.splitlines():
        if line.startswith("xbuffer_"):
            name, source, pin, supply, ground, cell = line.split()
            assert (supply, ground, cell) == ("vdd_lo", "0", "code_buffer")
            found[pin] = source
    return found


@pytest.mark.parametrize("stand_in", [True, False])
def test_decision_deck_drives_every_pin_through_its_own_buffer(stand_in):
    deck = detector.decision_deck(deck_environment(), 25, "controller.so", stand_in=stand_in)
    assert buffers(deck) == {pin: f"{pin}_logic" for pin in detector.DRIVEN_PINS}
    bridge = next(line for line in deck.splitlines() if line.startswith("adrive "))
    outputs = bridge.split("[")[2].split("]")[0].split()
    assert outputs == ["decision_logic"] + [f"{pin}_logic" for pin in detector.DRIVEN_PINS]
    assert "find v(decision_logic)" in deck
    for pin, elements in pin_drivers(deck).items():
        assert f"xbuffer_{pin}" in elements
        assert not any(element.startswith(("v", "xr", "a")) for element in elements), pin


def test_target_deck_holds_the_buffers_from_static_levels_through_rsil():
    deck = detector.target_deck(deck_environment(), 37)
    assert buffers(deck) == {pin: f"{pin}_logic" for pin in detector.DRIVEN_PINS}
    lines = deck.splitlines()
    assert "vcode5 code5_source 0 1.2" in lines and "vcode4 code4_source 0 0" in lines
    assert "vdet_en det_en_source 0 1.2" in lines and "vchop chop_source 0 0" in lines
    for pin in detector.DRIVEN_PINS:
        assert f"xrsource_{pin} {pin}_source {pin}_logic 0 rsil w=1u l=40u b=0" in lines
    for pin, elements in pin_drivers(deck).items():
        assert not any(element.startswith(("v", "xr")) for element in elements), pin


def test_balance_deck_alters_the_code_sources_it_holds():
    deck = detector.balance_deck(deck_environment())
    sources = {line.split()[0] for line in deck.splitlines() if line.startswith("v")}
    altered = {line.split()[1] for line in deck.splitlines() if line.startswith("alter ")}
    assert altered == {f"vcode{bit}" for bit in range(6)}
    assert altered <= sources
    assert "alter vcode2 1.2" in deck.splitlines()
