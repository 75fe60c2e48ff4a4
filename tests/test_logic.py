import shutil

import pytest

from fritunedpole import logic
from fritunedpole.bench import BenchError

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# COUNTS

def test_read_count_takes_the_printed_count():
    text = "FAIL at 100.0 ns: strobe high for 2 clocks\nfailures = 12\ndone_us = 21.615\n"
    assert logic.read_count(text, "failures") == 12


def test_read_count_needs_exactly_one_line():
    with pytest.raises(BenchError):
        logic.read_count("done_us = 21.615\n", "failures")
    with pytest.raises(BenchError):
        logic.read_count("failures = 0\nfailures = 3\n", "failures")


def test_read_count_rejects_a_garbled_count():
    for garbled in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures = \n"):
        with pytest.raises(BenchError):
            logic.read_count(garbled, "failures")


def test_read_number():
    assert logic.read_number("done_us = 21.615\n", "done_us") == pytest.approx(21.615)
    with pytest.raises(BenchError):
        logic.read_number("done_us = soon\n", "done_us")
    with pytest.raises(BenchError):
        logic.read_number("failures = 0\n", "done_us")


# RUNS

@needs_icarus
def test_logic_bench_passes_the_controller(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed.splitlines()
    assert 21.5 <= logic.read_number(printed, "done_us") <= 21.75


@needs_icarus
def test_reset_test_finds_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out.splitlines()


@needs_icarus
def test_reset_test_counts_an_output_left_unreset(tmp_path, monkeypatch, capsys):
    source = logic.CONTROLLER.read_text()
    assert "decision    <= 1'b0;" in source
    controller = tmp_path / "cal_controller.sv"
    controller.write_text(source.replace("decision    <= 1'b0;", ""))
    monkeypatch.setattr(logic, "CONTROLLER", controller)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    assert "unknown_outputs = 1" in capsys.readouterr().out.splitlines()


@needs_icarus
def test_a_bench_that_prints_no_count_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent;\n  initial $finish;\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "bench", (silent, "failures"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 1


@needs_icarus
def test_a_bench_that_does_not_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "bench", (broken, "failures"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 1


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 1
