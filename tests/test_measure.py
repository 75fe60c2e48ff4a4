import math

import numpy as np
import pytest

from fritunedpole import measure
from fritunedpole.loop import margins, read_loop


# STEP FIT

def step(gain=0.8, pole=1.0e6, offset=0.3, start=50e-9, stop=400e-9, points=700):
    time = np.linspace(0, stop, points)
    tau = 1.0 / (2 * math.pi * pole)
    rise = np.where(time >= start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, offset + gain * rise


def test_fit_step_known_pole_and_gain():
    time, value = step()
    gain, pole, offset = measure.fit_step(time, value, 50e-9)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert pole == pytest.approx(1.0e6, rel=1e-3)
    assert offset == pytest.approx(0.3, abs=1e-6)


def test_fit_step_tells_poles_apart_by_two():
    time, value = step(pole=2.0e6)
    _, pole, _ = measure.fit_step(time, value, 50e-9)
    assert pole == pytest.approx(2.0e6, rel=1e-3)


def test_fit_step_keeps_sign_of_a_falling_step():
    time, value = step(gain=-0.5)
    gain, _, _ = measure.fit_step(time, value, 50e-9)
    assert gain == pytest.approx(-0.5, rel=1e-3)


def test_fit_step_with_ripple_from_sampling():
    time = np.linspace(0, 400e-9, 40001)
    tau = 1 / (2 * math.pi * 0.9e6)
    value = np.where(time >= 50e-9, 0.6 * (1 - np.exp(-(time - 50e-9) / tau)), 0.0)
    value = value + 0.02 * np.sin(2 * math.pi * 2.4e9 * time)
    instants, samples = measure.sample_periodic(time, value, 1 / 2.4e9, 0.0, start=50e-9)
    _, pole, _ = measure.fit_step(instants, samples, 50e-9)
    assert pole == pytest.approx(0.9e6, rel=0.01)


def test_fit_step_rejects_garbled_input():
    time, value = step()
    value[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.fit_step(time, value, 50e-9)
    with pytest.raises(measure.MeasurementError):
        measure.fit_step(time[:5], value[:5], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.fit_step(time, value[:-1], 50e-9)


def test_fit_step_rejects_a_flat_record():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasurementError):
        measure.fit_step(time, 0.3 + 0.0 * time + 1e-3 * time / 1e-6, 0.0)


# TONES

def test_tone_amplitude_known():
    time = np.linspace(0, 3e-6, 3001)
    value = 0.4 + 0.05 * np.sin(2 * math.pi * 1e6 * time + 0.3)
    assert measure.tone_amplitude(time, value, 1e6) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_ignores_other_tone():
    time = np.linspace(0, 4e-6, 8001)
    value = 0.05 * np.cos(2 * math.pi * 1e6 * time) + 0.1 * np.cos(2 * math.pi * 2e6 * time)
    assert measure.tone_amplitude(time, value, 1e6) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_needs_a_period():
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(np.linspace(0, 0.5e-6, 100), np.zeros(100), 1e6)


def test_tone_amplitude_over_half_a_period():
    time = np.linspace(0, 2e-6, 4001)
    value = -0.02 + 0.03 * np.sin(2 * math.pi * 500e3 * time + 1.1)
    found = measure.tone_amplitude(time, value, 500e3, start=1e-6, span=0.5)
    assert found == pytest.approx(0.03, rel=1e-3)


def test_tone_amplitude_span_must_fit_the_record():
    time = np.linspace(0, 2e-6, 4001)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 500e3 * time), 500e3, start=1.5e-6, span=0.5)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 500e3 * time), 500e3, start=0.0, span=0.25)


def test_intercept_from_known_slope():
    # tones at -30 dBV give a fundamental at -20 dBV and products at -60 dBV: 20 dB of headroom
    assert measure.intercept_dbv(-30.0, -20.0, -60.0) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasurementError):
        measure.intercept_dbv(-30.0, -60.0, -20.0)


# RESPONSES

def butterworth(frequency, corner=1e6, gain=10.0):
    s = 1j * frequency / corner
    return gain / ((1 + s) * (s * s + s + 1))


def test_corner_of_third_order_butterworth():
    frequency = np.geomspace(1e3, 1e8, 2001)
    assert measure.corner_hz(frequency, butterworth(frequency)) == pytest.approx(1e6, rel=2e-3)


def test_combined_response_equals_butterworth():
    frequency = np.geomspace(1e3, 1e8, 2001)
    s = 1j * frequency / 1e6
    biquad = 5.0 / (s * s + s + 1)
    combined = measure.combined_response(frequency, 2.0, 1e6, biquad)
    assert np.allclose(combined, butterworth(frequency))


def test_rejection_of_butterworth_at_five_megahertz():
    frequency = np.geomspace(1e3, 1e8, 4001)
    response = butterworth(frequency)
    expected = 10 * math.log10(1 + 0.5 ** 6) * -1 + 10 * math.log10(1 + 5.0 ** 6)
    assert measure.rejection_db(frequency, response) == pytest.approx(expected, abs=0.01)


def test_gain_outside_sweep_fails():
    frequency = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(measure.MeasurementError):
        measure.gain_db_at(frequency, np.ones(10), 5e6)


def test_corner_missing_fails():
    frequency = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(measure.MeasurementError):
        measure.corner_hz(frequency, np.ones(10))


# LOOPS

def two_pole_loop(frequency, gain=1000.0, first=1e3, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.geomspace(1, 1e9, 4001)
    loop = two_pole_loop(frequency)
    magnitude = lambda f: 1000 / math.sqrt((1 + (f / 1e3) ** 2) * (1 + (f / 1e6) ** 2))
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_of_inverted_loop_fails_low():
    frequency = np.geomspace(1, 1e9, 400)
    assert measure.phase_margin(frequency, -two_pole_loop(frequency)) == -180.0


def test_phase_margin_without_gain():
    frequency = np.geomspace(1, 1e9, 400)
    assert measure.phase_margin(frequency, 0.5 * np.ones(400)) == 180.0


def test_phase_margin_rejects_falling_frequencies():
    frequency = np.geomspace(1e9, 1, 400)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, two_pole_loop(frequency))


def test_loop_files_give_worst(tmp_path):
    frequency = np.geomspace(1, 1e9, 2001)
    for name, second in (("fast", 1e8), ("slow", 1e6)):
        loop = two_pole_loop(frequency, second=second)
        np.savetxt(tmp_path / f"loop_{name}.txt", np.column_stack([frequency, loop.real, loop.imag]))
    found = margins(tmp_path)
    assert found["slow"] < 60 < found["fast"]
    assert measure.worst(found, "min")[0] == "slow"


def test_loop_file_garbled(tmp_path):
    (tmp_path / "loop_bad.txt").write_text("1 2\nthree four\n")
    with pytest.raises(measure.MeasurementError):
        read_loop(tmp_path / "loop_bad.txt")
    with pytest.raises(measure.MeasurementError):
        margins(tmp_path / "missing")


# WORST CASES

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_lowest_either_order(order):
    values = {"tt": 15.2, "slow": 12.1, "fast": 16.0}
    items = dict(list(values.items())[::order])
    assert measure.worst(items, "min") == ("slow", 12.1)
    assert measure.worst(items, "max") == ("fast", 16.0)


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_of_a_list_either_order(values):
    assert measure.worst(values, "min")[1] == 1.0
    assert measure.worst(values, "max")[1] == 3.0


def test_worst_rejects_missing_and_garbled():
    with pytest.raises(measure.MeasurementError):
        measure.worst({}, "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst({"tt": float("nan")}, "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst({"tt": "12"}, "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0], "mean")


# CODES

def test_target_code_from_mid_scale():
    # 1.3 MHz at code 32 needs C larger by 1.3, so code (31.5 + 32) * 1.3 - 31.5 = 51.05
    assert measure.target_code(1.3e6, 32) == 51
    assert measure.target_code(1.0e6, 32) == 32
    assert measure.target_code(0.7e6, 32) == 13


def test_target_code_clamps_and_rejects():
    assert measure.target_code(5e6, 32) == 63
    assert measure.target_code(0.1e6, 32) == 0
    with pytest.raises(measure.MeasurementError):
        measure.target_code(-1.0, 32)
    with pytest.raises(measure.MeasurementError):
        measure.target_code(1e6, 64)


# TONE ALIGNMENT

def gate_wave(delay, frequency=2.4e9, periods=30, steps=80):
    """Square gate, high from delay to delay + half a period in every period, with 20 ps edges."""
    period = 1 / frequency
    time = np.arange(0, periods * period, period / steps)
    position = ((time - delay) % period) / period
    edge = 20e-12 / period
    rising = np.clip(position / edge, 0, 1)
    falling = np.clip((position - 0.5) / edge, 0, 1)
    return time, 1.2 * (rising - falling)


def test_aligned_tone_peaks_in_the_middle_of_the_window():
    frequency, delay, tone_start = 2.4e9, 61e-12, 10e-9
    time, gate = gate_wave(delay, frequency)
    phase = measure.aligned_tone_phase(time, gate, 0.6, frequency, tone_start)
    period = 1 / frequency
    # the window runs from delay + 10 ps to delay + period/2 + 10 ps at half swing
    centre = delay + period / 4 + 10e-12
    tone = math.sin(2 * math.pi * frequency * (centre - tone_start) + math.radians(phase))
    assert tone == pytest.approx(1.0, abs=1e-3)


def test_aligned_tone_follows_the_delay():
    frequency = 2.4e9
    early = measure.aligned_tone_phase(*gate_wave(40e-12, frequency), 0.6, frequency, 0.0)
    late = measure.aligned_tone_phase(*gate_wave(90e-12, frequency), 0.6, frequency, 0.0)
    # 50 ps later at 2.4 GHz is 43.2 degrees less of tone phase
    assert (early - late) % 360 == pytest.approx(43.2, abs=0.1)


def test_aligned_tone_is_not_half_a_period_off():
    frequency = 2.4e9
    time, gate = gate_wave(0.0, frequency)
    inverted = measure.aligned_tone_phase(time, 1.2 - gate, 0.6, frequency, 0.0)
    upright = measure.aligned_tone_phase(time, gate, 0.6, frequency, 0.0)
    assert (inverted - upright) % 360 == pytest.approx(180, abs=0.1)


def test_aligned_tone_fails_without_edges():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasurementError):
        measure.aligned_tone_phase(time, np.full_like(time, 1.2), 0.6, 2.4e9, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.aligned_tone_phase(time, np.full_like(time, np.nan), 0.6, 2.4e9, 0.0)
