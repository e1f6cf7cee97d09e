"""Bench figures from synthetic run folders with known answers."""

import math

import numpy as np
import pytest

from energy import post
from energy.measure import MeasurementError


def write(path, time, *columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def tones_folder(tmp_path, scale=1.0, gains=(1.0, 1.0, 1.0), quiet_ua=3.0, tone_ua=3.0, pedestal=0.0):
    """A unit whose channel k has gain gains[k] and whose tone output is scaled by scale."""
    t = np.linspace(0, 18.5e-3, 185001)
    out = np.full_like(t, 1.5 + pedestal)
    for channel, gain in enumerate(gains):
        first = 2 * channel * post.STEP_LENGTH
        on = (t >= first) & (t < first + 2 * post.STEP_LENGTH)
        out = np.where(on, out + gain * post.STEP, out)
    tone = sum(amplitude * np.abs(np.sin(2 * math.pi * frequency * (t - post.TONES_START)))
               for amplitude, frequency in post.TONES)
    out = out + np.where(t > post.TONES_START, scale * tone, 0.0)
    current = np.where(t < post.TONES_START, -quiet_ua * 1e-6, -tone_ua * 1e-6)
    write(tmp_path / "tones.dat", t, out, np.full_like(t, 1.5), np.full_like(t, 3.3), current)
    return tmp_path


@pytest.mark.parametrize("scale, signed", [(0.9, -10.0), (1.05, 5.0)])
def test_tones_error_is_a_magnitude(tmp_path, scale, signed):
    figures = post.tones(tones_folder(tmp_path, scale, pedestal=0.002))
    assert figures["gain_dc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["quiet_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["signed_tone_error_pct"] == pytest.approx(signed, abs=0.02)
    assert figures["error_pct"] == pytest.approx(abs(signed), abs=0.02)
    assert figures["channel_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("gains", [(1.0, 0.0, 1.0), (0.0, 1.0, 1.0), (1.0, 1.0, 0.0),
                                   (1.0, 0.5, 1.0), (0.5, 1.0, 1.0), (1.0, 1.0, 0.5),
                                   (1.0, -1.0, 1.0), (-1.0, 1.0, 1.0), (1.0, 1.0, -1.0)])
def test_function_fails_for_a_dead_halved_or_inverted_channel(tmp_path, gains):
    # the tones carry the same fault, so only the channel gains can show it
    scale = sum(gain * amplitude for gain, (amplitude, _) in zip(gains, post.TONES)) / \
        sum(amplitude for amplitude, _ in post.TONES)
    figures = post.tones(tones_folder(tmp_path, scale, gains))
    assert figures["error_pct"] > 2.0


def test_channel_gains_are_reported_in_order(tmp_path):
    figures = post.tones(tones_folder(tmp_path, gains=(1.0, 1.02, 0.98)))
    assert [figures[f"gain_{name}"] for name in "abc"] == pytest.approx([1.0, 1.02, 0.98], abs=1e-4)
    assert figures["channel_gain_error_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("quiet_ua, tone_ua, larger", [(6.0, 3.0, 19.8), (3.0, 6.0, 19.8)])
def test_power_is_the_larger_of_quiet_and_tones(tmp_path, quiet_ua, tone_ua, larger):
    figures = post.tones(tones_folder(tmp_path, quiet_ua=quiet_ua, tone_ua=tone_ua))
    assert figures["power_uw"] == pytest.approx(larger, rel=1e-3)
    assert figures["quiet_power_uw"] == pytest.approx(3.3 * quiet_ua, rel=1e-3)
    assert figures["tone_power_uw"] == pytest.approx(3.3 * tone_ua, rel=1e-3)


def asymmetry_folder(tmp_path, positive_gain_by_period):
    period = 1 / post.CARRIER
    t = np.linspace(0, 5.75e-3, 57501)
    index = np.minimum((t / period).astype(int), len(positive_gain_by_period) - 1)
    sine = 0.15 * np.sin(2 * math.pi * post.CARRIER * t)
    gain = np.where(sine > 0, np.array(positive_gain_by_period)[index], 1.0)
    out = 1.5 + gain * np.abs(sine)
    q = np.where(sine > 0, 3.3, 0.0)
    write(tmp_path / "asymmetry.dat", t, out, np.full_like(t, 1.5), np.full_like(t, 1.3),
          np.full_like(t, 1.31), q, np.full_like(t, 3.3))
    return tmp_path


def test_asymmetry_reports_the_worst_single_period(tmp_path):
    # periods 1 to 4 are measured; period 2 has a 4 % larger positive half
    figures = post.asymmetry(asymmetry_folder(tmp_path, [1.0, 1.0, 1.04, 1.0, 1.0, 1.0]))
    assert figures["asymmetry_worst_period_pct"] == pytest.approx(100 * 0.04 / 2.04, rel=1e-2)
    assert figures["asymmetry_pct"] == pytest.approx(100 * 0.01 / 2.01, rel=1e-2)
    assert figures["asymmetry_3_periods_pct"] == pytest.approx(100 * 0.04 / 3 / (2 + 0.04 / 3), rel=1e-2)
    assert figures["sf_step_mv"] == pytest.approx(10.0, rel=1e-6)


def test_asymmetry_of_an_alternating_error_shows_in_three_periods(tmp_path):
    figures = post.asymmetry(asymmetry_folder(tmp_path, [1.0, 1.03, 0.97, 1.03, 0.97, 1.0]))
    assert figures["asymmetry_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["asymmetry_3_periods_pct"] == pytest.approx(100 * 0.01 / 2.01, rel=2e-2)
    assert figures["asymmetry_worst_period_pct"] == pytest.approx(100 * 0.03 / 1.97, rel=1e-2)


def dc_folder(tmp_path, offset, pedestal=0.002, gain=1.0):
    t = np.linspace(0, 1e-3, 10001)
    level = np.where(t < 0.335e-3, 0.02, np.where(t < 0.665e-3, -0.02, 0.0))
    out = 1.5 + pedestal + 3 * gain * np.abs(level + offset)
    write(tmp_path / "dc_offset.dat", t, out, np.full_like(t, 1.5))
    return tmp_path


@pytest.mark.parametrize("offset", [1.3e-3, -1.3e-3])
def test_dc_offset_is_a_magnitude_in_both_signs(tmp_path, offset):
    figures = post.dc_offset(dc_folder(tmp_path, offset, gain=0.95))
    assert figures["offset_mv"] == pytest.approx(1.3, rel=1e-3)
    assert figures["signed_offset_mv"] == pytest.approx(offset * 1e3, rel=1e-3)
    assert figures["gain"] == pytest.approx(0.95, rel=1e-3)


def test_dc_offset_reports_its_pedestal(tmp_path):
    figures = post.dc_offset(dc_folder(tmp_path, 0.0, pedestal=0.004))
    assert figures["pedestal_mv"] == pytest.approx(4.0 + 3 * 0.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def startup_folder(tmp_path, negative_settles):
    t = np.linspace(0, 300e-6, 3001)
    vdd = np.minimum(t / 10e-6, 1.0) * 3.3
    high = np.where(t > 30e-6, vdd, 0.0)
    low = np.where((t > 10e-6) & (t < 50e-6), vdd, 0.0) if negative_settles else vdd
    current = np.full_like(t, -3e-6)
    write(tmp_path / "startup_positive.dat", t, high, vdd, current)
    write(tmp_path / "startup_negative.dat", t, low, vdd, current)
    return tmp_path


def test_startup_reports_the_later_polarity(tmp_path):
    figures = post.startup(startup_folder(tmp_path, negative_settles=True))
    assert figures["time_positive_us"] == pytest.approx(20.0, abs=0.2)
    assert figures["time_negative_us"] == pytest.approx(40.0, abs=0.2)
    assert figures["time_us"] == pytest.approx(40.0, abs=0.2)


def test_startup_with_a_dead_buffer_fails(tmp_path):
    # q follows vdd through the inverter when the buffer never starts
    with pytest.raises(MeasurementError):
        post.startup(startup_folder(tmp_path, negative_settles=False))


def test_transfer_catches_a_low_gain_at_small_signal(tmp_path):
    period = 1 / post.CARRIER
    t = np.linspace(0, 10 * period, 100001)
    amplitude = np.array(post.TRANSFER_AMPLITUDES)[np.minimum((t / (2 * period)).astype(int), 4)]
    gain = np.where(amplitude < 0.015, 0.9, 1.0)
    out = 1.5 + 3 * gain * amplitude * np.abs(np.sin(2 * math.pi * post.CARRIER * t))
    write(tmp_path / "transfer.dat", t, out, np.full_like(t, 1.5))
    figures = post.transfer(tmp_path)
    assert figures["gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["error_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["error_10mv_pct"] < 0


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.delay(tmp_path)
