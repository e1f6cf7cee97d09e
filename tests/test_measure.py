"""Known-answer tests of the measurement code."""

import math

import numpy as np
import pytest

from energy import measure
from energy.measure import MeasurementError

FREQUENCY = 875.0


def sine_record(amplitude=0.1, periods=4, points=4000, offset=0.0):
    t = np.linspace(0, periods / FREQUENCY, points * periods + 1)
    return t, offset + amplitude * np.sin(2 * math.pi * FREQUENCY * t)


# means

def test_rectified_sine_mean_is_two_a_over_pi():
    t, v = sine_record(0.15)
    assert measure.window_mean(t, np.abs(v), 0, t[-1]) == pytest.approx(2 * 0.15 / math.pi, rel=1e-4)


def test_window_outside_record_fails():
    t, v = sine_record()
    with pytest.raises(MeasurementError):
        measure.window_mean(t, v, 0, 2 * t[-1])


def test_unequal_half_cycles_give_known_asymmetry_in_both_orders():
    t, v = sine_record(0.1)
    rectified = np.where(v > 0, 1.02 * v, -0.98 * v)
    positive, negative = measure.half_cycle_means(t, rectified, 0, FREQUENCY, 4)
    assert positive > negative
    assert measure.asymmetry_pct(positive, negative) == pytest.approx(2.0, rel=1e-3)

    swapped = np.where(v > 0, 0.98 * v, -1.02 * v)
    positive, negative = measure.half_cycle_means(t, swapped, 0, FREQUENCY, 4)
    assert positive < negative
    assert measure.asymmetry_pct(positive, negative) == pytest.approx(2.0, rel=1e-3)


def test_asymmetry_of_no_output_fails():
    with pytest.raises(MeasurementError):
        measure.asymmetry_pct(0.0, 0.0)


# proportional fit

def test_fit_finds_gain_worst_error_and_intercept():
    x = np.array([0.01, 0.02, 0.05, 0.1, 0.15])
    y = 1.0 * x
    y[0] *= 1.03
    gain, error, intercept = measure.proportional_fit(x, y)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert error == pytest.approx(3.0, abs=0.05)
    assert abs(intercept) < 1e-3


def test_fit_catches_a_pedestal_at_the_small_end():
    x = np.array([0.01, 0.02, 0.05, 0.1, 0.15])
    gain, error, intercept = measure.proportional_fit(x, 2 * x + 0.001)
    assert gain == pytest.approx(2.0, rel=0.01)
    assert error > 4.0
    assert intercept == pytest.approx(0.001, rel=1e-6)


def test_fit_of_negative_gain_fails():
    with pytest.raises(MeasurementError):
        measure.proportional_fit([0.01, 0.1], [-0.01, -0.1])


# crossings and delays

def lagged_comparator(t, v, rise_lag, fall_lag):
    events = [(moment + rise_lag, 3.3) for moment in measure.crossings(t, v, 0, "rise")]
    events += [(moment + fall_lag, 0.0) for moment in measure.crossings(t, v, 0, "fall")]
    q = np.zeros_like(t)
    for moment, level in sorted(events):
        q[t >= moment] = level
    return q


def test_delay_of_a_lagged_comparator_on_both_edges():
    t, v = sine_record(0.01, points=20000)
    stop = 3.25 / FREQUENCY
    q = lagged_comparator(t, v, rise_lag=3e-6, fall_lag=5e-6)
    assert measure.worst_delay(t, v, q, 0, 1.65, start=1e-4, stop=stop) == pytest.approx(5e-6, abs=2e-8)
    q = lagged_comparator(t, v, rise_lag=5e-6, fall_lag=3e-6)
    assert measure.worst_delay(t, v, q, 0, 1.65, start=1e-4, stop=stop) == pytest.approx(5e-6, abs=2e-8)


def test_inverted_output_is_not_a_short_delay():
    t, v = sine_record(0.01, points=20000)
    q = np.where(v > 0, 0.0, 3.3)
    delay = measure.worst_delay(t, v, q, 0, 1.65, start=1e-4, stop=3.25 / FREQUENCY)
    assert delay > 0.4 / FREQUENCY


def test_missed_decision_counts_as_at_least_half_a_period():
    t, v = sine_record(0.01, points=20000)
    q = lagged_comparator(t, v, rise_lag=2e-6, fall_lag=2e-6)
    q[t > 2.0 / FREQUENCY] = 3.3
    delay = measure.worst_delay(t, v, q, 0, 1.65, start=1e-4, stop=3.25 / FREQUENCY)
    assert delay == pytest.approx(0.5 / FREQUENCY, rel=1e-3)


def test_crossing_with_nothing_after_it_fails():
    t, v = sine_record(0.01)
    with pytest.raises(MeasurementError):
        measure.worst_delay(t, v, np.zeros_like(t), 0, 1.65, start=3.4 / FREQUENCY)


# trip points

def triangle(offset, lag, points=4001):
    t = np.linspace(0, 2e-3, points)
    stimulus = 0.015 - 0.030 * np.abs(t - 1e-3) / 1e-3
    rising = (t <= 1e-3) & (stimulus > offset + lag)
    falling = (t > 1e-3) & (stimulus > offset - lag)
    return t, stimulus, np.where(rising | falling, 3.3, 0.0)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_trip_offset_is_the_mean_of_both_trips(offset):
    t, stimulus, q = triangle(offset, lag=1.5e-3)
    mean, up, down = measure.trip_offset(t, stimulus, q, 1.65, 1e-3)
    assert mean == pytest.approx(offset, abs=2e-5)
    assert up - down == pytest.approx(3e-3, abs=5e-5)


def falling_triangle(offset, lag, points=4001):
    t = np.linspace(0, 2e-3, points)
    stimulus = -0.015 + 0.030 * np.abs(t - 1e-3) / 1e-3
    falling = (t <= 1e-3) & (stimulus > offset - lag)
    rising = (t > 1e-3) & (stimulus > offset + lag)
    return t, stimulus, np.where(rising | falling, 3.3, 0.0)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_trip_offset_of_a_sweep_that_falls_first(offset):
    t, stimulus, q = falling_triangle(offset, lag=1.5e-3)
    mean, up, down = measure.trip_offset(t, stimulus, q, 1.65, 1e-3, first="fall")
    assert mean == pytest.approx(offset, abs=2e-5)
    assert up - down == pytest.approx(3e-3, abs=5e-5)


def test_falling_sweep_read_as_rising_fails():
    t, stimulus, q = falling_triangle(2e-3, lag=1.5e-3)
    with pytest.raises(MeasurementError):
        measure.trip_offset(t, stimulus, q, 1.65, 1e-3)


def test_record_with_one_trip_fails():
    t, stimulus, _ = triangle(0, 0)
    q = np.where(stimulus > 0.01, 3.3, 0.0)
    q[t > 1e-3] = 3.3
    with pytest.raises(MeasurementError):
        measure.trip_offset(t, stimulus, q, 1.65, 1e-3)


# loop margin

def two_pole_loop(frequency, gain=1e4, first=10.0, second=1e4):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 7, 701)
    margin, unity = measure.phase_margin(frequency, two_pole_loop(frequency))
    # |T| = 1 where f^2 (1 + f^2/1e8) = 1e10
    f2 = (-1 + math.sqrt(1 + 4e10 / 1e8)) / 2 * 1e8
    expected_unity = math.sqrt(f2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    expected_margin = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 1e4))
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_sign_flipped_loop_fails():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


# power and files

def test_mean_power_of_a_constant_draw():
    t = np.linspace(0, 1e-3, 11)
    assert measure.mean_power(t, np.full(11, 3.3), np.full(11, 3e-6), 0, 1e-3) == pytest.approx(9.9e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat", ["v"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0\n1e-6 x 2\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, ["v"])


def test_wrdata_columns_are_paired_with_names(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 1 0 5\n 1e-6 2 1e-6 6\n")
    record = measure.read_wrdata(good, ["a", "b"])
    assert list(record["a"]) == [1, 2] and list(record["b"]) == [5, 6]


@pytest.mark.parametrize("gains", [(1.0, 1.1, 1.0), (1.0, 1.0, 1.1), (1.1, 1.0, 1.0)])
def test_gain_spread_finds_the_odd_channel_in_any_place(gains):
    mean, spread = measure.gain_spread(gains)
    assert mean == pytest.approx(3.1 / 3)
    assert spread == pytest.approx((1.1 - 3.1 / 3) / (3.1 / 3) * 100)


def test_gain_spread_of_a_dead_or_garbled_set_fails():
    with pytest.raises(MeasurementError):
        measure.gain_spread([0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        measure.gain_spread([1.0, float("nan"), 1.0])
    with pytest.raises(MeasurementError):
        measure.gain_spread([1.0])


def test_repeated_print_times_are_dropped_and_backward_time_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 5\n1e-6 2 1e-6 6\n1e-6 3 1e-6 7\n2e-6 4 2e-6 8\n")
    record = measure.read_wrdata(path, ["a", "b"])
    assert list(record["time"]) == [0, 1e-6, 2e-6]
    assert list(record["a"]) == [1, 2, 4]
    path.write_text("0 1 0 5\n2e-6 2 2e-6 6\n1e-6 3 1e-6 7\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


def test_figures_must_be_finite():
    assert measure.require_finite({"a": 1.0, "b": -2.5}) == {"a": 1.0, "b": -2.5}
    for bad in (math.nan, math.inf, -math.inf):
        with pytest.raises(MeasurementError, match="b is not finite"):
            measure.require_finite({"a": 1.0, "b": bad})
