"""Bench figures from synthetic run folders with known answers."""

import math

import numpy as np
import pytest

from energy import post
from energy.measure import MeasurementError


def write(path, time, *columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def tones_folder(tmp_path, scale):
    """A unit of gain 1 whose tone output is scaled by scale."""
    t = np.linspace(0, 16.55e-3, 165501)
    step = np.where(t < 0.25e-3, 0.1, np.where(t < 0.5e-3, -0.1, 0.0))
    tone = sum(amplitude * np.abs(np.sin(2 * math.pi * frequency * (t - post.TONES_START)))
               for amplitude, frequency in post.TONES)
    out = 1.5 + 3 * np.abs(step) + np.where(t > post.TONES_START, scale * tone, 0.0)
    write(tmp_path / "tones.dat", t, out, np.full_like(t, 1.5), np.full_like(t, 3.3),
          np.full_like(t, -3e-6))
    return tmp_path


@pytest.mark.parametrize("scale, signed", [(0.9, -10.0), (1.05, 5.0)])
def test_tones_error_is_a_magnitude(tmp_path, scale, signed):
    figures = post.tones(tones_folder(tmp_path, scale))
    assert figures["gain_dc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["signed_error_pct"] == pytest.approx(signed, abs=0.02)
    assert figures["error_pct"] == pytest.approx(abs(signed), abs=0.02)
    assert figures["power_uw"] == pytest.approx(9.9, rel=1e-6)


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
    t = np.linspace(0, 15 * period, 150001)
    amplitude = np.array(post.TRANSFER_AMPLITUDES)[np.minimum((t / (3 * period)).astype(int), 4)]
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
