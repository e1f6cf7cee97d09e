"""Measurements on simulated waveforms: means, fits, crossings, trip points and loop margins."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A record that does not hold what the measurement needs."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict of the scale ('time') and each named vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    # steps shorter than the printed digits repeat a time; keep the first point of each
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.concatenate(([True], steps > 0))]
    record = {"time": data[:, 0]}
    for index, name in enumerate(names):
        record[name] = data[:, 2 * index + 1]
    return record


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasurementError("time and value must be equal-length records of two points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("record holds non-finite values")
    return t, y


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal on the simulator's own time points."""
    t, y = _check(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def require_finite(figures):
    """The figures, or an error naming the first that is not a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def half_cycle_means(t, y, start, frequency, periods):
    """Means of y over the positive and the negative half cycles of a sine that starts at phase 0 at start."""
    if periods < 1:
        raise MeasurementError("at least one period is needed")
    half = 0.5 / frequency
    positive = [window_mean(t, y, start + 2 * k * half, start + (2 * k + 1) * half) for k in range(periods)]
    negative = [window_mean(t, y, start + (2 * k + 1) * half, start + (2 * k + 2) * half)
                for k in range(periods)]
    return float(np.mean(positive)), float(np.mean(negative))


def asymmetry_pct(mean_positive, mean_negative):
    """|M+ - M-| / (M+ + M-) in percent."""
    total = mean_positive + mean_negative
    if total <= 0:
        raise MeasurementError("half-cycle means must add up to a positive output")
    return 100.0 * abs(mean_positive - mean_negative) / total


def proportional_fit(x, y):
    """Gain of the line through the origin, the worst error against it in percent, and the free fit's intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.any(x <= 0):
        raise MeasurementError("a fit needs two or more positive inputs with one output each")
    gain = float(np.dot(x, y) / np.dot(x, x))
    if gain <= 0:
        raise MeasurementError("the fitted gain is not positive")
    errors = 100.0 * np.abs(y - gain * x) / (gain * x)
    slope, intercept = np.polyfit(x, y, 1)
    return gain, float(errors.max()), float(intercept)


def gain_spread(gains):
    """Mean gain and the largest departure of one gain from it, in percent."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise MeasurementError("a spread needs two or more finite gains")
    mean = float(gains.mean())
    if mean <= 0:
        raise MeasurementError("the mean gain is not positive")
    return mean, float(np.abs(gains - mean).max() / mean * 100)


def crossings(t, y, level, edge):
    """Times where y crosses level, rising (edge='rise') or falling (edge='fall'), linearly interpolated."""
    t, y = _check(t, y)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = y > level
    if edge == "rise":
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def delays(t, cause, effect, cause_level, effect_level, edge, start=0.0, stop=math.inf):
    """Delay from each crossing of cause between start and stop to the next like-directed crossing of effect.

    An output that has not followed by the next opposite crossing of the cause has missed that
    decision, and its delay is at least the time to that crossing, which is returned as a lower bound.
    """
    opposite = "fall" if edge == "rise" else "rise"
    causes = crossings(t, cause, cause_level, edge)
    turns = crossings(t, cause, cause_level, opposite)
    effects = crossings(t, effect, effect_level, edge)
    causes = causes[(causes >= start) & (causes <= stop)]
    if causes.size == 0:
        raise MeasurementError(f"no {edge} crossing of the input from {start:g} to {stop:g} s")
    result = []
    for moment in causes:
        later_turns = turns[turns > moment]
        if later_turns.size == 0:
            raise MeasurementError(f"input {edge} at {moment:g} s has no later opposite crossing to bound it")
        deadline = later_turns[0]
        followed = effects[(effects >= moment) & (effects < deadline)]
        result.append((followed[0] if followed.size else deadline) - moment)
    return np.array(result)


def worst_delay(t, cause, effect, cause_level, effect_level, start=0.0, stop=math.inf):
    """Largest delay over both edges."""
    rising = delays(t, cause, effect, cause_level, effect_level, "rise", start, stop)
    falling = delays(t, cause, effect, cause_level, effect_level, "fall", start, stop)
    return float(max(rising.max(), falling.max()))


def trip_offset(t, stimulus, output, level, turn, first="rise"):
    """Mean of the two trips of a triangle sweep that turns at turn, with the trips read on the stimulus.

    first names the output's edge before the turn ("rise" for a sweep that starts low); the other
    edge must follow it. A record with either trip missing is a failed measurement.
    """
    if first not in ("rise", "fall"):
        raise MeasurementError(f"first must be rise or fall, not {first}")
    second = "fall" if first == "rise" else "rise"
    t, stimulus = _check(t, stimulus)
    _, output = _check(t, output)
    before = crossings(t[t <= turn], output[t <= turn], level, first)
    after = crossings(t[t >= turn], output[t >= turn], level, second)
    if before.size != 1 or after.size != 1:
        raise MeasurementError(f"expected one trip each way, found {before.size} {first} "
                               f"and {after.size} {second}")
    trips = {first: float(np.interp(before[0], t, stimulus)), second: float(np.interp(after[0], t, stimulus))}
    up, down = trips["rise"], trips["fall"]
    return (up + down) / 2, up, down


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a return ratio that is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain needs a rising frequency axis")
    if loop_gain[0].real <= 0 or abs(loop_gain[0]) <= 1:
        raise MeasurementError("the return ratio must start positive and above unity")
    magnitude = np.abs(loop_gain)
    below = np.where(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls through unity")
    k = below[0]
    logs = np.log10(frequency[k - 1:k + 1])
    fraction = (0 - math.log10(magnitude[k - 1])) / (math.log10(magnitude[k]) - math.log10(magnitude[k - 1]))
    unity = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + phase_at_unity), float(unity)


def mean_power(t, supply_voltage, supply_current, start, stop):
    """Mean of v*i over the window, with i the current drawn from the supply."""
    t, voltage = _check(t, supply_voltage)
    _, current = _check(t, supply_current)
    return window_mean(t, voltage * current, start, stop)
