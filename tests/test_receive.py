import math

import numpy as np
import pytest

from fritunedpole import measure, receive


def write_step(folder, gain=1.2, pole=0.9e6, ripple=0.02):
    tone_start = receive.LO_ENABLE_AT + receive.TONE_START_PERIODS * receive.LO_PERIOD
    stop = tone_start + receive.RECORD_PERIODS * receive.LO_PERIOD
    time = np.arange(0, stop, receive.LO_PERIOD / receive.STEPS_PER_PERIOD)
    tau = 1 / (2 * math.pi * pole)
    rise = np.where(time >= tone_start, 1 - np.exp(-(time - tone_start) / tau), 0.0)
    difference = gain * receive.RF_AMPLITUDE * rise
    lo = ripple * np.sign(np.sin(2 * math.pi * receive.LO_HZ * time))
    if_p = 0.3 + difference / 2 + lo
    if_n = 0.3 - difference / 2 + lo
    columns = np.column_stack([time, if_p, if_n, if_p, if_n])
    np.savetxt(folder / "step.txt", columns, header="time if_p if_n bb_p bb_n", comments="")


def test_fit_transient_known_gain_and_pole(tmp_path):
    write_step(tmp_path)
    gain, pole = receive.fit_transient(tmp_path)
    assert gain == pytest.approx(1.2, rel=0.01)
    assert pole == pytest.approx(0.9e6, rel=0.01)


def test_fit_transient_sign_follows_the_outputs(tmp_path):
    write_step(tmp_path, gain=-0.7)
    gain, _ = receive.fit_transient(tmp_path)
    assert gain == pytest.approx(-0.7, rel=0.01)


def test_fit_transient_garbled_record(tmp_path):
    (tmp_path / "step.txt").write_text("time if_p\n0 0.3\n1e-9 nan\n")
    with pytest.raises((receive.BenchError, measure.MeasurementError, ValueError)):
        receive.fit_transient(tmp_path)


def test_fit_transient_missing_record(tmp_path):
    with pytest.raises(OSError):
        receive.fit_transient(tmp_path)


# CONTROLLER JOIN

def ties(code):
    return dict(zip(receive.LOGIC_INPUTS, receive.controller_ties(code)))


def test_mid_scale_comes_from_bypass():
    tied = ties(32)
    assert tied["bypass"] == "vdd_lo"
    assert tied["cal_en"] == "0"
    assert tied["test_code_en"] == "0"
    assert all(tied[f"test_code{bit}"] == "0" for bit in range(6))
    assert (tied["rst_n"], tied["clk"], tied["cmp_out"]) == ("rst_n", "clk", "cmp_out")


def test_other_codes_come_from_the_test_code_msb_on_bit_5():
    tied = ties(33)
    assert tied["test_code_en"] == "vdd_lo"
    assert tied["test_code5"] == "vdd_lo" and tied["test_code0"] == "vdd_lo"
    assert all(tied[f"test_code{bit}"] == "0" for bit in range(1, 5))
    tied = ties(6)
    assert [tied[f"test_code{bit}"] for bit in range(6)] == ["0", "vdd_lo", "vdd_lo", "0", "0", "0"]


def test_controller_lines_buffer_each_driven_pin_once():
    lines = receive.controller_lines(32, "/tmp/controller.so", 1.2, receive.CODE_PINS + ["det_en"],
                                     cmp_out="0")
    buffers = [line for line in lines if line.startswith("xbuffer_")]
    assert sorted(line.split()[2] for line in buffers) == sorted(receive.CODE_PINS + ["det_en"])
    assert all(line.endswith(" vdd_lo 0 code_buffer") for line in buffers)
    read = next(line for line in lines if line.startswith("aread"))
    assert read.split("]")[0].split("[")[1].split()[0] == "0"
    assert len(read.split("]")[0].split()) == len(receive.LOGIC_INPUTS) + 1
    bridge = next(line for line in lines if line.startswith(".model logic_out"))
    assert "t_rise=1e-10" in bridge and "out_high=1.2" in bridge
    assert not any(line.startswith(("vcode", "vdet_en")) for line in lines)


def levels(code, vdd_lo=1.2, controls=receive.CONTROL_PINS):
    found = {}
    for bit in range(6):
        level = vdd_lo if (code >> bit) & 1 else 0.0
        found[f"code{bit}_low"], found[f"code{bit}_high"] = level - 0.002, level + 0.002
    for name in controls:
        found[f"{name}_low"], found[f"{name}_high"] = -0.001, 0.003
    return found


@pytest.mark.parametrize("code", [32, 24, 1, 63, 0])
def test_pin_code_known_codes(code):
    assert receive.pin_code(levels(code), 1.2) == code


def test_pin_code_at_the_slow_supply():
    assert receive.pin_code(levels(40, 1.08), 1.08) == 40


def test_pin_code_msb_is_code5():
    found = levels(32)
    found["code5_low"], found["code5_high"], found["code0_low"], found["code0_high"] = 0.0, 0.0, 1.2, 1.2
    assert receive.pin_code(found, 1.2) == 1


def test_pin_code_refuses_a_pin_that_moves():
    found = levels(32)
    found["code3_high"] = 0.7
    with pytest.raises(receive.BenchError):
        receive.pin_code(found, 1.2)
    found = levels(32)
    found["code5_low"] = 0.4
    with pytest.raises(receive.BenchError):
        receive.pin_code(found, 1.2)


def test_pin_code_refuses_a_detector_control_high():
    found = levels(32)
    found["chop_low"], found["chop_high"] = 1.2, 1.2
    with pytest.raises(receive.BenchError):
        receive.pin_code(found, 1.2)


def test_pin_code_refuses_a_missing_pin():
    found = levels(32)
    del found["strobe_high"]
    with pytest.raises(receive.BenchError):
        receive.pin_code(found, 1.2)
    assert receive.pin_code(levels(32, controls=["det_en"]), 1.2, ["det_en"]) == 32


def test_controller_check_reads_the_log(tmp_path):
    lines = [f"{name:<20}=  {value:.6e} at=  1.0e-07" for name, value in levels(24).items()]
    lines += ["code4_ready         =  2.30e-10", "code3_ready         =  2.50e-10"]
    (tmp_path / "step.log").write_text("\n".join(lines) + "\n")
    assert receive.controller_check(tmp_path, "step", 24, 1.2, True) == pytest.approx(2.5e-10)
    with pytest.raises(receive.BenchError):
        receive.controller_check(tmp_path, "step", 32, 1.2, True)


def test_controller_check_needs_the_arrival(tmp_path):
    lines = [f"{name:<20}=  {value:.6e} at=  1.0e-07" for name, value in levels(24).items()]
    lines += ["code4_ready         =  2.30e-10"]
    (tmp_path / "step.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(receive.BenchError):
        receive.controller_check(tmp_path, "step", 24, 1.2, True)


def test_ptat_bias_is_ten_microamps_at_27_c():
    assert receive.ptat_bias(27.0) == pytest.approx(10e-6)
    assert receive.ptat_bias(-40.0) == pytest.approx(10e-6 * 233.15 / 300.15)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(receive.BenchError):
        receive.corner_environment()


def test_square_side_recovers_a_known_square():
    area, edge = 1.5e-3, 1.0e-10
    sides = receive.REFERENCE_SIDES
    references = [area * side ** 2 + 4 * edge * side for side in sides]
    side = 460.5e-6
    capacitance = area * side ** 2 + 4 * edge * side
    assert receive.square_side(capacitance, sides, references) == pytest.approx(side, rel=1e-9)


def test_square_side_larger_capacitance_gives_larger_square():
    sides = receive.REFERENCE_SIDES
    references = [1.5e-3 * side ** 2 for side in sides]
    assert receive.square_side(2e-10, sides, references) > receive.square_side(1e-10, sides, references)


def test_square_side_refuses_swapped_references():
    sides = receive.REFERENCE_SIDES
    references = [1.5e-3 * side ** 2 for side in reversed(sides)]
    with pytest.raises(measure.MeasurementError):
        receive.square_side(1e-10, sides, references)


def test_fixed_path_has_no_bank_and_one_square_a_side():
    text = receive.fixed_path(400e-6)
    assert " cap_bank" not in text
    assert text.count("cap_cmim w=400.000u l=400.000u") == 2
    assert text.splitlines()[0].endswith("vdd vdd_lo vss")
