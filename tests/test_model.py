import math

import pytest

from fritunedpole import calibration, model
from fritunedpole.bench import BenchError


# COMPRESSION LAW

def test_compression_fit_returns_the_law_through_both_levels():
    r0, compression = 500.0, 2.0
    low, high = 0.012, 0.050
    fitted = model.compression_fit(low, r0 * (1 + compression * low ** 2), high, r0 * (1 + compression * high ** 2))
    assert fitted == pytest.approx((r0, compression), rel=1e-9)


def test_compression_fit_keeps_the_sign_of_an_expanding_resistance():
    r0, compression = 400.0, -5.0
    fitted = model.compression_fit(0.05, r0 * (1 + compression * 0.05 ** 2), 0.012,
                                   r0 * (1 + compression * 0.012 ** 2))
    assert fitted[1] == pytest.approx(compression, rel=1e-9)


@pytest.mark.parametrize("values", [(0.012, 500.0, 0.012, 505.0), (0.012, -1.0, 0.05, 500.0),
                                    (0.012, float("nan"), 0.05, 500.0)])
def test_compression_fit_refuses_a_bad_pair(values):
    with pytest.raises(BenchError):
        model.compression_fit(*values)


def test_offset_fit_separates_the_offset_current_from_the_resistance():
    r0, offset = 480.0, 3e-6
    fitted = model.offset_fit(0.024, 0.024 / r0 + offset, 0.1, 0.1 / r0 + offset)
    assert fitted == pytest.approx((r0, offset), rel=1e-9)
    fitted = model.offset_fit(0.1, 0.1 / r0 - offset, 0.024, 0.024 / r0 - offset)
    assert fitted == pytest.approx((r0, -offset), rel=1e-9)


@pytest.mark.parametrize("values", [(0.024, 5e-5, 0.024, 6e-5), (0.024, 5e-5, 0.1, 1e-5),
                                    (0.024, float("inf"), 0.1, 2e-4)])
def test_offset_fit_refuses_a_bad_pair(values):
    with pytest.raises(BenchError):
        model.offset_fit(*values)


# BANK AND POLE

def test_bank_capacitance_adds_the_set_bits():
    bank = {"fixed": 100e-12, "bits": [1e-12 * 2 ** bit for bit in range(6)]}
    assert model.bank_capacitance(bank, 0) == pytest.approx(100e-12)
    assert model.bank_capacitance(bank, 5) == pytest.approx(105e-12)
    assert model.bank_capacitance(bank, 63) == pytest.approx(163e-12)
    with pytest.raises(BenchError):
        model.bank_capacitance(bank, 64)


def test_pole_of_500_ohm_and_318_pf_is_1_mhz():
    assert model.pole_hz(500.0, 318.31e-12) == pytest.approx(1.0e6, rel=1e-4)


def test_untrimmed_code_interpolates_and_runs_past_both_ends():
    codes = {code: (200 + 5 * code) * 1e-12 for code in range(64)}
    parameters = {"bank": {"codes": codes}, "mixer": {}}
    for wanted in (10.4, -2.0, 66.0):
        capacitance = (200 + 5 * wanted) * 1e-12
        parameters["mixer"]["r0"] = 1 / (2 * math.pi * 1e6 * capacitance)
        assert calibration.untrimmed_code(parameters) == pytest.approx(wanted, abs=1e-9)


# CONVERSION GAIN

def test_conversion_gain_is_4_over_pi_at_a_half_window():
    parameters = {"mixer": {"r0": 500.0}, "replica": {"r0": 500.0}}
    assert model.conversion_gain(parameters) == pytest.approx(4 / math.pi)


def test_conversion_gain_rises_as_the_window_shortens_and_refuses_an_impossible_one():
    shorter = model.conversion_gain({"mixer": {"r0": 550.0}, "replica": {"r0": 500.0}})
    assert 4 / math.pi < shorter < 2.0
    with pytest.raises(BenchError):
        model.conversion_gain({"mixer": {"r0": 200.0}, "replica": {"r0": 500.0}})


# LOGIC LEVELS

def test_logic_code_reads_the_least_significant_bit_first():
    assert model.logic_code([1.2, 0, 0, 0, 0, 1.2], 1.2) == 33
    assert model.logic_code([0, 1.2, 1.2, 0, 0, 0], 1.2) == 6


def test_logic_code_refuses_a_level_between_the_rails():
    with pytest.raises(BenchError):
        model.logic_code([1.2, 0.6, 0, 0, 0, 0], 1.2)


# RECORDS

def test_read_values_fails_on_a_missing_figure():
    assert model.read_values("done_at = 2.16e-05\n", ["done_at"]) == {"done_at": 2.16e-05}
    with pytest.raises(BenchError):
        model.read_values("done_at = 2.16e-05\n", ["done_at", "detector_on"])


def test_read_wrdata_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("1 2 3\n" * 10)
    assert model.read_wrdata(path, 3).shape == (10, 3)
    with pytest.raises(BenchError):
        model.read_wrdata(path, 2)
    path.write_text("1 2 x\n" * 10)
    with pytest.raises(BenchError):
        model.read_wrdata(path, 3)


# SETTLED SERVO RECORD

def settled_log(**changes):
    values = {"reff_mixer": 500.0, "reff_replica": 499.0, "reff_tone_mixer": 502.0, "reff_tone_replica": 505.0,
              "tone_level_mv": 50.1, "reff_error_pct": 0.2, "reff_tone_error_pct": -0.6,
              "reff_incremental_error_pct": -1.0, "settle_ns": 73.0, "vmix": 0.0238, "vmix_tone": 0.1002,
              "vrep": 0.0240, "vrep_tone": 0.1001, "imix": 4.76e-5, "imix_tone": 2.0e-4,
              "mixer_offset_ua": -2.1, "mixer_offset_mv": 1.05}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_settled_record_gives_each_side_half_the_differential_level():
    from fritunedpole import settled
    figures = settled.read_figures(settled_log())
    assert figures["mixer_level"] == pytest.approx(0.0119)
    assert figures["replica_tone_level"] == pytest.approx(0.05005)
    assert figures["reff_tone_replica"] == 505.0
    assert figures["mixer_tone_current"] == pytest.approx(2.0e-4)


def test_settled_record_without_a_level_fails():
    from fritunedpole import settled
    with pytest.raises(BenchError):
        settled.read_figures(settled_log(vrep_tone=None))


def test_settled_record_keeps_the_mixer_offset_and_its_sign():
    from fritunedpole import settled
    figures = settled.read_figures(settled_log())
    assert figures["mixer_offset_ua"] == -2.1
    assert figures["mixer_offset_mv"] == 1.05


def test_settled_record_without_the_mixer_offset_fails():
    from fritunedpole import settled
    with pytest.raises(BenchError):
        settled.read_figures(settled_log(mixer_offset_mv=None))
