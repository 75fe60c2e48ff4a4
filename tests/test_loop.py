import math

import numpy as np
import pytest

from fritunedpole import measure
from fritunedpole.loop import closed_loop_step, loop_margin, margins, read_step, step_margin

LO_PERIOD = 1 / 2.48e9
TWO_PI = 2 * math.pi


def record(crossing_hz, second_hz, third_hz, amplitude=30e-3, ripple=4e-3, start=130e-9, stop=300e-9):
    """Settled output, a step at start, LO ripple on top, and the stimulus and LO columns."""
    time = np.arange(0, stop, 20e-12)
    shape = closed_loop_step(time - start, TWO_PI * crossing_hz, TWO_PI * second_hz, TWO_PI * third_hz)
    value = 0.42 + amplitude * np.where(time >= start, shape, 0.0)
    value = value + ripple * np.sin(TWO_PI * time / LO_PERIOD + 0.3)
    stimulus = np.where(time >= start, 0.4, 1.2)
    lo = np.where((time % LO_PERIOD) < LO_PERIOD / 2, 1.2, 0.0)
    return time, value, stimulus, lo


def reference_margin(crossing_hz, second_hz, third_hz):
    """180 degrees plus the loop's phase where its magnitude falls through one, on a dense grid."""
    frequency = np.geomspace(crossing_hz / 10, crossing_hz * 10, 40001)
    s = 2j * math.pi * frequency
    loop = TWO_PI * crossing_hz / s / (1 + s / (TWO_PI * second_hz)) / (1 + s / (TWO_PI * third_hz))
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + math.degrees(np.angle(loop[index]))


def test_closed_loop_step_settles_to_one():
    shape = closed_loop_step(np.array([0.0, 2e-6]), TWO_PI * 8e6, TWO_PI * 40e6, TWO_PI * 200e6)
    assert shape[0] == pytest.approx(0.0, abs=1e-9)
    assert shape[1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("poles", [(8e6, 40e6, 200e6), (8e6, 16e6, 100e6), (6e6, 12e6, 40e6), (10e6, 30e6, 60e6)])
def test_loop_margin_matches_loop_gain(poles):
    crossing, second, third = (TWO_PI * f for f in poles)
    assert loop_margin(crossing, second, third) == pytest.approx(reference_margin(*poles), abs=0.05)


@pytest.mark.parametrize("poles", [(8e6, 40e6, 200e6), (8e6, 16e6, 100e6), (6e6, 12e6, 40e6), (10e6, 30e6, 60e6)])
def test_step_gives_margin_of_its_loop(poles):
    margin, crossing = step_margin(*record(*poles))
    assert margin == pytest.approx(reference_margin(*poles), abs=2.0)


def test_step_down_gives_the_same_margin():
    up = step_margin(*record(8e6, 16e6, 100e6))[0]
    time, value, stimulus, lo = record(8e6, 16e6, 100e6, amplitude=-30e-3)
    down = step_margin(time, value, 1.6 - stimulus, lo)[0]
    assert down == pytest.approx(up, abs=0.5)


def test_crossing_doubled_is_caught():
    # Doubling the crossing against the same lags takes 19 degrees, far beyond the method's error.
    assert step_margin(*record(16e6, 16e6, 100e6))[0] < 49 < step_margin(*record(8e6, 16e6, 100e6))[0]


def test_unsettled_baseline_fails():
    time, value, stimulus, lo = record(8e6, 40e6, 200e6)
    drift = 0.01 * np.exp(-(time - 80e-9).clip(0) / 40e-9) * (time > 80e-9)
    with pytest.raises(measure.MeasurementError):
        step_margin(time, value + drift, stimulus, lo, settle=40e-9)


def test_response_cut_before_it_settles_fails():
    # A slow ring seen for 70 ns could pass for many loops, so it must be refused.
    with pytest.raises(measure.MeasurementError):
        step_margin(*record(6e6, 7e6, 60e6, stop=200e-9))


def test_missing_and_garbled_inputs_fail(tmp_path):
    time, value, stimulus, lo = record(8e6, 40e6, 200e6)
    with pytest.raises(measure.MeasurementError):
        step_margin(time, value, np.ones_like(time), lo)
    with pytest.raises(measure.MeasurementError):
        step_margin(time, value, stimulus, np.zeros_like(time))
    with pytest.raises(measure.MeasurementError):
        step_margin(time, np.full_like(time, 0.42), stimulus, lo)
    with pytest.raises(measure.MeasurementError):
        step_margin(time[:10], value[:10], stimulus[:10], lo[:10])
    with pytest.raises(measure.MeasurementError):
        step_margin(time, np.where(time > 150e-9, np.nan, value), stimulus, lo)
    (tmp_path / "step_bad.txt").write_text("1 2 3\nfour five six\n")
    with pytest.raises(measure.MeasurementError):
        read_step(tmp_path / "step_bad.txt")
    with pytest.raises(measure.MeasurementError):
        margins(tmp_path / "missing")


def test_step_files_join_loop_files(tmp_path):
    for name, poles in (("servo", (8e6, 40e6, 200e6)), ("other", (8e6, 14e6, 100e6))):
        np.savetxt(tmp_path / f"step_{name}.txt", np.column_stack(record(*poles)))
    found = margins(tmp_path)
    assert found["other"] < found["servo"]
    assert measure.worst(found, "min")[0] == "other"
