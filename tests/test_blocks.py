import itertools
import math
import os
import stat

import numpy as np
import pytest

from fritunedpole import blocks
from fritunedpole.bench import BenchError


def tone(time, amplitude, degrees=0.0, frequency=1e6):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


# PARSERS

def test_read_values_reads_each_name():
    log = "Circuit: squarer\ncurrent_0 = 1.25e-06\n  current_1 = -3.5E-08  \nnoise\n"
    assert blocks.read_values(log, ["current_0", "current_1"]) == {"current_0": 1.25e-6, "current_1": -3.5e-8}


@pytest.mark.parametrize("log", [
    "current_0 = 1e-6\n",                         # current_1 missing
    "current_0 = 1e-6\ncurrent_1 = 2e-6\ncurrent_1 = 3e-6\n",
    "current_0 = 1e-6\ncurrent_1 = $&current\n",
    "current_0 = 1e-6\ncurrent_1 = nan\n",
    "current_0 = 1e-6\ncurrent_1 = 2e-6 A\n",
    "current_0 = 1e-6\ncurrent_1 =\n",
])
def test_read_values_rejects_missing_repeated_or_garbled(log):
    with pytest.raises(BenchError):
        blocks.read_values(log, ["current_0", "current_1"])


def test_read_columns(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([np.arange(10.0), np.ones(10), 2 * np.ones(10)]))
    scale, columns = blocks.read_columns(path, 2)
    assert scale[-1] == 9 and columns.shape == (10, 2) and columns[0, 1] == 2


def test_read_columns_rejects_wrong_missing_or_garbled(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([np.arange(10.0), np.ones(10)]))
    with pytest.raises(BenchError):
        blocks.read_columns(path, 2)
    with pytest.raises(BenchError):
        blocks.read_columns(tmp_path / "none.txt", 1)
    path.write_text("0 1\n1 nan\n" * 5)
    with pytest.raises(BenchError):
        blocks.read_columns(path, 1)
    path.write_text("0 1\n1 x\n" * 5)
    with pytest.raises(BenchError):
        blocks.read_columns(path, 1)


# INJECTION

def injection_record(gm_main=7.4e-4, gm_replica=7.3e-4, ratio=0.7032, tone_peak=0.1):
    time = np.linspace(0, 2.5e-6, 2501)
    tone_diff = 2 * tone_peak
    main = gm_main * tone_diff
    replica = gm_replica * tone_diff * ratio
    columns = np.column_stack([
        0.7 + tone(time, tone_peak), 0.7 - tone(time, tone_peak),
        0.7 + tone(time, tone_peak * ratio, -44), 0.7 - tone(time, tone_peak * ratio, -44),
        2e-4 + tone(time, main, 3), 2e-4 - tone(time, main, 3),
        2e-4 + tone(time, replica, -41), 2e-4 - tone(time, replica, -41)])
    return time, columns


def test_injection_figures_known_answer():
    time, columns = injection_record()
    figures = blocks.injection_figures(time, columns, 0.5e-6, 2.5e-6)
    assert figures["gm_main"] == pytest.approx(7.4e-4, rel=1e-3)
    assert figures["gm_replica"] == pytest.approx(7.3e-4, rel=1e-3)
    assert figures["attenuator"] == pytest.approx(0.7032, rel=1e-4)


def test_injection_figures_take_half_the_current_difference():
    time, columns = injection_record()
    columns[:, 5] = 2e-4                              # main_n carries no tone
    figures = blocks.injection_figures(time, columns, 0.5e-6, 2.5e-6)
    assert figures["gm_main"] == pytest.approx(3.7e-4, rel=1e-3)


def test_injection_figures_reject_a_silent_or_short_record():
    time, columns = injection_record()
    with pytest.raises(BenchError):
        blocks.injection_figures(time, columns[:, :7], 0.5e-6, 2.5e-6)
    silent = columns.copy()
    silent[:, 2:4] = 0.7
    with pytest.raises(BenchError):
        blocks.injection_figures(time, silent, 0.5e-6, 2.5e-6)
    with pytest.raises(BenchError):
        blocks.injection_figures(time[:1000], columns[:1000], 0.5e-6, 2.5e-6)


# SQUARER

def squarer_points(main=1.25e-4, replica=1.26e-4, offset=-9e-8, pairs=((0.1, 0.07), (0.11, 0.07), (0.1, 0.077))):
    return [(am, ar, main * am ** 2 - replica * ar ** 2 + offset) for am, ar in pairs]


def test_squarer_fit_known_answer():
    fit = blocks.squarer_fit(squarer_points())
    assert fit["main"] == pytest.approx(1.25e-4, rel=1e-9)
    assert fit["replica"] == pytest.approx(1.26e-4, rel=1e-9)
    assert fit["offset"] == pytest.approx(-9e-8, rel=1e-6)


def test_squarer_fit_sign_follows_the_current():
    # A squarer whose current falls when the mixer input grows gives negative coefficients.
    fit = blocks.squarer_fit(squarer_points(main=-1.25e-4, replica=-1.26e-4, offset=9e-8))
    assert fit["main"] < 0 and fit["replica"] < 0 and fit["offset"] > 0


def test_squarer_fit_rejects_too_few_or_degenerate_points():
    with pytest.raises(BenchError):
        blocks.squarer_fit(squarer_points()[:2])
    with pytest.raises(BenchError):
        blocks.squarer_fit(squarer_points(pairs=((0.1, 0.07), (0.11, 0.077), (0.12, 0.084))))
    points = squarer_points()
    points[1] = (0.11, 0.07, float("nan"))
    with pytest.raises(BenchError):
        blocks.squarer_fit(points)


# COMPARATOR

def bisection(offset, span=25.6e-3, steps=8, vdd=1.2):
    low, high, decisions = -span / 2, span / 2, []
    for _ in range(steps):
        middle = (low + high) / 2
        decided_high = middle > offset
        decisions.append((middle, vdd if decided_high else 1e-5))
        if decided_high:
            high = middle
        else:
            low = middle
    return decisions


@pytest.mark.parametrize("offset", [0.23e-3, -1.87e-3, 4.04e-3])
def test_comparator_offset_known_answer(offset):
    assert blocks.comparator_offset(bisection(offset), 1.2) == pytest.approx(offset, abs=0.05e-3)


def test_comparator_offset_rejects_bad_decisions():
    with pytest.raises(BenchError):
        blocks.comparator_offset(bisection(20e-3), 1.2)             # outside the window
    with pytest.raises(BenchError):
        blocks.comparator_offset([(0.0, 1.2), (-1e-4, 0.6)], 1.2)   # output between the rails
    with pytest.raises(BenchError):
        blocks.comparator_offset([(0.0, 0.0), (1e-4, 1.2), (-1e-4, 1.2)], 1.2)
    with pytest.raises(BenchError):
        blocks.comparator_offset(bisection(0.23e-3, steps=6), 1.2)  # 0.4 mV apart, not 0.1 mV
    with pytest.raises(BenchError):
        blocks.comparator_offset([], 1.2)


# BIQUAD

def low_pass(frequency, gain=4.85, f0=1.003e6, q=0.9987, zero=-1.93e8):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return gain * (1 + s / (2 * math.pi * zero)) / (1 + s / (q * w0) + (s / w0) ** 2)


def test_second_order_fit_known_answer():
    frequency = np.logspace(3, 7, 201)
    fit = blocks.second_order_fit(frequency, low_pass(frequency))
    assert fit["gain"] == pytest.approx(4.85, rel=1e-6)
    assert fit["f0"] == pytest.approx(1.003e6, rel=1e-6)
    assert fit["q"] == pytest.approx(0.9987, rel=1e-6)
    assert fit["zero"] == pytest.approx(-1.93e8, rel=1e-3)
    assert fit["error"] < 1e-6


def test_second_order_fit_keeps_the_sign_of_the_gain():
    frequency = np.logspace(3, 7, 201)
    fit = blocks.second_order_fit(frequency, low_pass(frequency, gain=-2.4, q=0.7))
    assert fit["gain"] == pytest.approx(-2.4, rel=1e-6)
    assert fit["q"] == pytest.approx(0.7, rel=1e-6)


def test_biquad_figures_refuse_a_third_pole():
    frequency = np.logspace(3, 8, 251)
    response = low_pass(frequency) / (1 + 1j * frequency / 8e6)
    with pytest.raises(BenchError):
        blocks.biquad_figures(frequency, response)
    assert blocks.biquad_figures(frequency, low_pass(frequency))["f0"] == pytest.approx(1.003e6, rel=1e-6)


def test_second_order_fit_rejects_garbled_responses():
    frequency = np.logspace(3, 7, 201)
    response = low_pass(frequency)
    response[40] = np.nan
    with pytest.raises(BenchError):
        blocks.second_order_fit(frequency, response)
    with pytest.raises(BenchError):
        blocks.second_order_fit(frequency[:5], low_pass(frequency[:5]))
    with pytest.raises(BenchError):
        blocks.biquad_figures(frequency[frequency < 1e6], low_pass(frequency[frequency < 1e6]))


# GM CELL

def test_cubic_fit_known_polynomial():
    voltage = np.arange(-40e-3, 40.5e-3, 1e-3)
    current = 2e-8 + 1.13e-4 * voltage + 3e-4 * voltage ** 2 - 2.05e-3 * voltage ** 3 + 0.4 * voltage ** 5
    fit = blocks.cubic_fit(voltage, current, 30e-3)
    assert fit["g1"] == pytest.approx(1.13e-4, rel=1e-6)
    assert fit["g3"] == pytest.approx(-2.05e-3, rel=1e-4)


def test_cubic_fit_of_a_pair_matches_its_taylor_terms():
    # A pair's differential current in weak inversion is tanh-shaped: g3 = -g1 / (3 Vx^2).
    scale, amplitude = 0.136, 7.7e-6
    voltage = np.arange(-40e-3, 40.5e-3, 1e-3)
    fit = blocks.cubic_fit(voltage, amplitude * np.tanh(voltage / scale), 30e-3)
    g1 = amplitude / scale
    assert fit["g1"] == pytest.approx(g1, rel=1e-4)
    assert fit["g3"] == pytest.approx(-g1 / (3 * scale ** 2), rel=0.01)


def test_cubic_fit_rejects_short_or_garbled_sweeps():
    voltage = np.arange(-10e-3, 10.5e-3, 1e-3)
    with pytest.raises(BenchError):
        blocks.cubic_fit(voltage, 1e-4 * voltage, 30e-3)
    voltage = np.arange(-40e-3, 40.5e-3, 1e-3)
    current = 1e-4 * voltage
    current[3] = np.inf
    with pytest.raises(BenchError):
        blocks.cubic_fit(voltage, current, 30e-3)


# BANK

def drawn_bank(code, fixed=180e-12, unit=5.7e-12, coupling=-0.1e-12):
    on = [bit for bit in range(6) if (code >> bit) & 1]
    pairs = sum(coupling * (first + second) for first, second in itertools.combinations(on, 2))
    return fixed + unit * sum((1 << bit) * (1 + 0.002 * bit) for bit in on) + pairs


def test_bank_law_gives_every_code():
    measured = {code: drawn_bank(code) for code in range(64)}
    law = blocks.bank_figures(measured)
    assert len(law["codes"]) == 64
    for code in range(64):
        assert law["codes"][code] == pytest.approx(measured[code], rel=1e-12)
    assert law["fixed"] == pytest.approx(180e-12)
    assert law["bits"][5] == pytest.approx(32 * 5.7e-12 * 1.01)
    assert law["bits"][0] == pytest.approx(5.7e-12)


def test_bank_law_rejects_missing_codes_and_a_third_order_term():
    measured = {code: drawn_bank(code) for code in range(64)}
    del measured[24]
    with pytest.raises(BenchError):
        blocks.bank_law(measured)
    measured = {code: drawn_bank(code) for code in range(64)}
    measured[63] *= 1.003
    with pytest.raises(BenchError):
        blocks.bank_figures(measured)
    del measured[42]
    with pytest.raises(BenchError):
        blocks.bank_figures(measured)


# LOOP FILTER

def test_loop_filter_takes_the_node_under_the_squarer():
    values = {"capacitance_p_chop0": 1.12e-12, "capacitance_n_chop0": 1.17e-12,
              "capacitance_p_chop1": 1.16e-12, "capacitance_n_chop1": 1.12e-12}
    assert blocks.loop_filter_figures(values)["capacitance"] == pytest.approx(1.165e-12)
    swapped = {"capacitance_p_chop0": 1.17e-12, "capacitance_n_chop0": 1.12e-12,
               "capacitance_p_chop1": 1.12e-12, "capacitance_n_chop1": 1.16e-12}
    assert blocks.loop_filter_figures(swapped)["capacitance"] == pytest.approx(1.12e-12)


def test_loop_filter_rejects_missing_or_negative_capacitance():
    values = {"capacitance_p_chop0": 1.12e-12, "capacitance_n_chop0": 1.17e-12, "capacitance_p_chop1": 1.16e-12}
    with pytest.raises(BenchError):
        blocks.loop_filter_figures(values)
    values["capacitance_n_chop1"] = -1.12e-12
    with pytest.raises(BenchError):
        blocks.loop_filter_figures(values)


# RUNS

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


@pytest.mark.parametrize("body", [
    "echo 'current_0 = 1e-6'\n",                                   # no end marker
    "echo 'squarer run done'\nexit 1\n",
    "echo 'Error: measure into_p failed'\necho 'squarer run done'\n",
])
def test_run_raises_on_a_failed_simulation(tmp_path, monkeypatch, body):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(BenchError):
        blocks.run(tmp_path / "run", "squarer", "title\n.end\n")


def test_run_returns_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'current_0 = 1e-6'\necho 'squarer run done'\n")
                       + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    log, cpu = blocks.run(tmp_path / "run", "squarer", "title\n.end\n")
    assert blocks.read_values(log, ["current_0"]) == {"current_0": 1e-6}
    assert cpu >= 0


def test_all_blocks_turns_any_failure_into_a_bench_error(monkeypatch):
    def broken(environment, folder):
        raise ZeroDivisionError("no capacitance")

    monkeypatch.setattr(blocks, "BLOCKS", {"good": lambda environment, folder: {"x": 1}, "bank": broken})
    with pytest.raises(BenchError, match="bank"):
        blocks.all_blocks({}, "build")
