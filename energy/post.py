"""Figures of each testbench, computed from what its deck wrote in the run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from energy import measure

CARRIER = 875.0
CHOP = 4096.0
TONES = ((0.15, 375.0), (0.10, 625.0), (0.05, 875.0))
TONES_START = 2.5e-3
STEP = 0.1
STEP_LENGTH = 0.35e-3
QUIET = (2.25e-3, 2.25e-3 + 1 / CHOP)
TRANSFER_AMPLITUDES = (0.01, 0.02, 0.05, 0.10, 0.15)
CHANNELS = 3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def chop_window(start, periods=1):
    """A window of whole chop periods, so the chopped standing error averages out."""
    return start, start + periods / CHOP


def tones(folder):
    record = measure.read_wrdata(folder / "tones.dat", ["vout", "vcm", "vdd", "idd"])
    t, out = record["time"], record["vout"] - record["vcm"]
    quiet = measure.window_mean(t, out, *QUIET)

    # each channel's gain from its own +100 mV and -100 mV steps, above the quiet output
    gains = []
    for channel in range(CHANNELS):
        first = 2 * channel * STEP_LENGTH
        positive = measure.window_mean(t, out, *chop_window(first + 70e-6))
        negative = measure.window_mean(t, out, *chop_window(first + STEP_LENGTH + 70e-6))
        gains.append(((positive + negative) / 2 - quiet) / STEP)
    gain, channel_error = measure.gain_spread(gains)

    start, stop = TONES_START, TONES_START + 16e-3
    mean = measure.window_mean(t, out, start, stop)
    expected = quiet + gain * sum(2 * amplitude / math.pi for amplitude, _ in TONES)
    tone_error = (mean - expected) / (expected - quiet) * 100
    tone_power = measure.mean_power(t, record["vdd"], -record["idd"], start, stop)
    quiet_power = measure.mean_power(t, record["vdd"], -record["idd"], *QUIET)
    figures = {
        "error_pct": max(abs(tone_error), channel_error),
        "tone_error_pct": abs(tone_error),
        "signed_tone_error_pct": tone_error,
        "channel_gain_error_pct": channel_error,
        "gain_dc": gain,
    }
    for name, value in zip("abc", gains):
        figures[f"gain_{name}"] = value
    figures.update({
        "mean_mv": mean * 1e3,
        "quiet_mv": quiet * 1e3,
        "power_uw": max(tone_power, quiet_power) * 1e6,
        "tone_power_uw": tone_power * 1e6,
        "quiet_power_uw": quiet_power * 1e6,
    })
    return figures


def transfer(folder):
    record = measure.read_wrdata(folder / "transfer.dat", ["vout", "vcm"])
    t, out = record["time"], record["vout"] - record["vcm"]
    period = 1 / CARRIER
    means = [measure.window_mean(t, out, (2 * k + 1) * period, (2 * k + 2) * period)
             for k in range(len(TRANSFER_AMPLITUDES))]
    inputs = [CHANNELS * 2 * amplitude / math.pi for amplitude in TRANSFER_AMPLITUDES]
    gain, error, intercept = measure.proportional_fit(inputs, means)
    figures = {"error_pct": error, "gain": gain, "intercept_mv": intercept * 1e3}
    for amplitude, value, expected in zip(TRANSFER_AMPLITUDES, means, inputs):
        figures[f"error_{round(amplitude * 1e3)}mv_pct"] = (value - gain * expected) / (gain * expected) * 100
    return figures


def asymmetry(folder):
    record = measure.read_wrdata(folder / "asymmetry.dat", ["vout", "vcm", "s", "f", "q", "vdd"])
    t, out = record["time"], record["vout"] - record["vcm"]
    period = 1 / CARRIER
    positive, negative = measure.half_cycle_means(t, out, period, CARRIER, 4)
    three = measure.half_cycle_means(t, out, period, CARRIER, 3)
    single = [measure.asymmetry_pct(*measure.half_cycle_means(t, out, (k + 1) * period, CARRIER, 1))
              for k in range(4)]

    # S and F at each comparator swap of channel a
    level = float(np.median(record["vdd"])) / 2
    swaps = np.concatenate([measure.crossings(t, record["q"], level, edge) for edge in ("rise", "fall")])
    swaps = swaps[swaps > period]
    if swaps.size == 0:
        raise measure.MeasurementError("channel a never swapped")
    step = np.abs(np.interp(swaps, t, record["s"]) - np.interp(swaps, t, record["f"]))
    return {
        "asymmetry_pct": measure.asymmetry_pct(positive, negative),
        "asymmetry_3_periods_pct": measure.asymmetry_pct(*three),
        "asymmetry_worst_period_pct": max(single),
        "mean_positive_mv": positive * 1e3,
        "mean_negative_mv": negative * 1e3,
        "sf_step_mv": float(step.max()) * 1e3,
    }


def delay(folder):
    record = measure.read_wrdata(folder / "delay.dat", ["in", "vcm", "q", "vdd"])
    t = record["time"]
    level = float(np.median(record["vdd"])) / 2
    worst = measure.worst_delay(t, record["in"] - record["vcm"], record["q"], 0.0, level,
                                start=1 / CARRIER, stop=3.0e-3)
    return {"delay_us": worst * 1e6}


def cmp_offset(folder):
    record = measure.read_wrdata(folder / "cmp_offset.dat", ["in", "vcm", "q", "vdd"])
    level = float(np.median(record["vdd"])) / 2
    offset, up, down = measure.trip_offset(record["time"], record["in"] - record["vcm"], record["q"],
                                           level, 0.5e-3, first="fall")
    return {"offset_mv": offset * 1e3, "trip_rising_mv": up * 1e3, "trip_falling_mv": down * 1e3}


def dc_offset(folder):
    record = measure.read_wrdata(folder / "dc_offset.dat", ["vout", "vcm"])
    t, out = record["time"], record["vout"] - record["vcm"]
    positive = measure.window_mean(t, out, *chop_window(0.33e-3 - 1 / CHOP))
    negative = measure.window_mean(t, out, *chop_window(0.66e-3 - 1 / CHOP))
    zero = measure.window_mean(t, out, *chop_window(1.0e-3 - 1 / CHOP))

    # with an input offset Vos, the steps give 3G(20 mV + Vos), 3G(20 mV - Vos) and 3G|Vos| above the pedestal
    difference = (positive - negative) / 2
    gain = ((positive + negative) / 2 - zero + abs(difference)) / (CHANNELS * 0.02)
    if gain <= 0:
        raise measure.MeasurementError("no gain between the 0 mV and the 20 mV steps")
    offset = difference / (CHANNELS * gain)
    return {
        "offset_mv": abs(offset) * 1e3,
        "signed_offset_mv": offset * 1e3,
        "pedestal_mv": zero * 1e3,
        "pedestal_magnitude_mv": abs(zero) * 1e3,
        "gain": gain,
    }


def valid_after(t, q, vdd, high, ramp_end):
    """Time from the ramp's end until q enters its valid band for good."""
    valid = q > 0.9 * vdd if high else q < 0.1 * vdd
    if not valid[-1]:
        side = "high" if high else "low"
        raise measure.MeasurementError(f"q_a never settles {side}")
    invalid = np.where(~valid)[0]
    entered = t[invalid[-1] + 1] if invalid.size else t[0]
    return max(entered - ramp_end, 0.0)


def startup(folder):
    figures = {}
    times = []
    for name, high in (("positive", True), ("negative", False)):
        record = measure.read_wrdata(folder / f"startup_{name}.dat", ["q", "vdd", "idd"])
        t = record["time"]
        times.append(valid_after(t, record["q"], record["vdd"][-1], high, 10e-6))
        figures[f"supply_{name}_ua"] = -measure.window_mean(t, record["idd"], 250e-6, 300e-6) * 1e6
        figures[f"time_{name}_us"] = times[-1] * 1e6
    figures["time_us"] = max(times) * 1e6
    return figures


BENCHES = {
    "tones": tones,
    "transfer": transfer,
    "asymmetry": asymmetry,
    "delay": delay,
    "cmp_offset": cmp_offset,
    "dc_offset": dc_offset,
    "startup": startup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m energy.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = measure.require_finite(BENCHES[argv[1]](run_folder()))
    except measure.MeasurementError as error:
        print(f"{argv[1]}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
