"""Phase margin of every loop that a bench wrote in its run folder, as loop_*.txt or step_*.txt."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from fritunedpole.measure import MeasurementError, _clean, phase_margin, worst


def read_loop(path):
    """Columns of ngspice's wrdata with a single scale: frequency, real, imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 3:
        raise MeasurementError(f"{path}: expected rows of frequency, real and imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# CLOSED-LOOP STEP

def closed_loop_step(elapsed, crossing, second, third):
    """Unit step response of the closed loop of L = crossing / (s (1 + s/second) (1 + s/third)), in rad/s."""
    t = np.clip(np.asarray(elapsed, dtype=float), 0.0, None)
    gain = crossing * second * third
    poles = np.roots([1.0, second + third, second * third, gain])
    response = np.ones_like(t)
    for index, pole in enumerate(poles):
        others = np.prod([pole - other for k, other in enumerate(poles) if k != index])
        response = response + (gain / (pole * others) * np.exp(pole * t)).real
    return response


def loop_margin(crossing, second, third):
    """Phase margin in degrees of L = crossing / (s (1 + s/second) (1 + s/third))."""
    low, high = crossing * 1e-3, crossing * 10.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = crossing / middle / math.hypot(1, middle / second) / math.hypot(1, middle / third)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 90.0 - math.degrees(math.atan(middle / second) + math.atan(middle / third))


def _edges(time, value):
    """Times at which value rises through the middle of its range."""
    middle = 0.5 * (value.min() + value.max())
    above = value >= middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (middle - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _fit(elapsed, samples):
    """Least-squares fit of amplitude * closed_loop_step to samples taken from the settled baseline.

    The lags are searched as multiples of the crossing, the second from half to fifty times and
    the third from the second to two hundred times. Returns (error, (crossing, second, third), amplitude).
    """
    span = elapsed[-1]

    def error_at(log_crossing, log_second, log_third):
        crossing = math.exp(log_crossing)
        second = crossing * math.exp(log_second)
        third = second * math.exp(log_third)
        shape = closed_loop_step(elapsed, crossing, second, third)
        amplitude = float(shape @ samples) / float(shape @ shape)
        residual = samples - amplitude * shape
        return float(residual @ residual), amplitude

    grid = [(c, s, h) for c in np.linspace(math.log(0.5 / span), math.log(100.0 / span), 28)
            for s in np.linspace(math.log(0.5), math.log(50.0), 16) for h in np.linspace(0.0, math.log(200.0), 10)]
    best = min(grid, key=lambda point: error_at(*point)[0])
    steps = [math.log(200.0 / 0.5) / 27, math.log(100.0) / 15, math.log(200.0) / 9]
    for _ in range(16):
        trials = [(best[0] + i * steps[0], best[1] + j * steps[1], max(0.0, best[2] + k * steps[2]))
                  for i in (-1, 0, 1) for j in (-1, 0, 1) for k in (-1, 0, 1)]
        best = min(trials, key=lambda point: error_at(*point)[0])
        steps = [step * 0.6 for step in steps]
    error, amplitude = error_at(*best)
    crossing = math.exp(best[0])
    second = crossing * math.exp(best[1])
    return error, (crossing, second, second * math.exp(best[2])), amplitude


def step_margin(time, value, step, lo, settle=None):
    """Phase margin in degrees from the closed loop's response to a small step.

    value is the loop's output, step the bench's stimulus (its first crossing of mid-range marks the
    step) and lo the LO, whose period sets a centred running average that removes the LO ripple. The
    averaged response after the step is fitted by the closed loop of an integrator with two lags,
    L = crossing / (s (1 + s/second) (1 + s/third)), and the margin is that of the fitted L. The
    baseline is the mean over settle before the step, twenty LO periods unless given. Returns
    (margin, crossing frequency of the fitted loop in Hz).
    """
    time, value, step, lo = _clean(time, value, step, lo)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if np.ptp(step) <= 0:
        raise MeasurementError("the stimulus never steps")
    start = _edges(time, step) if step[-1] > step[0] else _edges(time, -step)
    if start.size == 0:
        raise MeasurementError("no step found in the stimulus")
    start = start[0]
    edges = _edges(time, lo)
    if edges.size < 10:
        raise MeasurementError("fewer than ten LO periods")
    period = float(np.median(np.diff(edges)))
    if time[-1] - start < 40 * period or start - time[0] < 2 * period:
        raise MeasurementError("too little time around the step")

    points = 16
    grid = np.arange(time[0] + period / 2, time[-1] - period / 2, period / points)
    resampled = np.interp(grid, time, value)
    averaged = np.convolve(resampled, np.ones(points) / points, mode="same")
    keep = slice(points, len(grid) - points)
    grid, averaged = grid[keep], averaged[keep]

    settle = 20 * period if settle is None else settle
    before = (grid < start) & (grid >= start - settle)
    if np.count_nonzero(before) < points:
        raise MeasurementError("no baseline before the step")
    # Four samples a period are plenty once the ripple is gone.
    after = (grid >= start) & (np.arange(grid.size) % (points // 4) == 0)
    elapsed = grid[after] - start
    samples = averaged[after] - np.mean(averaged[before])
    floor = max(10.0 * float(np.std(averaged[before])), 1e-9)

    error, (crossing, second, third), amplitude = _fit(elapsed, samples)
    if not math.isfinite(amplitude) or abs(amplitude) < floor:
        raise MeasurementError("the loop did not respond to the step above its baseline noise")
    rms = math.sqrt(error / samples.size)
    if rms > 0.05 * abs(amplitude):
        raise MeasurementError(f"closed-loop fit misses by {100 * rms / abs(amplitude):.0f}% of the step")
    slope = np.polyfit(grid[before] - start, averaged[before], 1)[0]
    if abs(slope) * elapsed[-1] > 0.1 * abs(amplitude):
        raise MeasurementError("the output was still moving before the step")
    # The slowest closed-loop pole must die out inside the record, or the fit is a guess.
    gain = crossing * second * third
    slowest = 1.0 / min(-pole.real for pole in np.roots([1.0, second + third, second * third, gain]))
    if 2.0 * slowest > elapsed[-1]:
        raise MeasurementError("the response does not settle inside the record after the step")
    return loop_margin(crossing, second, third), crossing / (2 * math.pi)


def read_step(path):
    """Columns of ngspice's wrdata with a single scale: time, output, stimulus, LO."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 4:
        raise MeasurementError(f"{path}: expected rows of time, output, stimulus and LO")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def margins(folder):
    """Phase margin of each loop_NAME.txt (loop gain) and step_NAME.txt (closed-loop step) in folder."""
    folder = Path(folder)
    found = {path.stem[len("loop_"):]: phase_margin(*read_loop(path)) for path in sorted(folder.glob("loop_*.txt"))}
    for path in sorted(folder.glob("step_*.txt")):
        margin, crossing = step_margin(*read_step(path))
        print(f"step {path.stem[len('step_'):]}: fitted loop crosses unity at {crossing / 1e6:.2f} MHz")
        found[path.stem[len("step_"):]] = margin
    if not found:
        raise MeasurementError(f"no loop_*.txt or step_*.txt in {folder}")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("loop: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        found = margins(folder)
        name, value = worst(found, "min")
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for loop_name, margin in found.items():
        print(f"loop {loop_name}: margin {margin:.2f} deg")
    print(f"worst loop: {name}")
    print(f"phase_margin_deg = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
