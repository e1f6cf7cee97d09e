"""Figures of each testbench, computed from what its deck wrote in the run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from energy import measure

CARRIER = 875.0
TONES = ((0.15, 375.0), (0.10, 625.0), (0.05, 875.0))
TONES_START = 0.55e-3
TRANSFER_AMPLITUDES = (0.01, 0.02, 0.05, 0.10, 0.15)
CHANNELS = 3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def tones(folder):
    record = measure.read_wrdata(folder / "tones.dat", ["vout", "vcm", "vdd", "idd"])
    t, out = record["time"], record["vout"] - record["vcm"]

    # DC gain from the +100 mV and -100 mV steps, every input
    positive = measure.window_mean(t, out, 0.14e-3, 0.24e-3)
    negative = measure.window_mean(t, out, 0.39e-3, 0.49e-3)
    gain_dc = (positive + negative) / 2 / (CHANNELS * 0.1)

    start, stop = TONES_START, TONES_START + 16e-3
    mean = measure.window_mean(t, out, start, stop)
    expected = gain_dc * sum(2 * amplitude / math.pi for amplitude, _ in TONES)
    power = measure.mean_power(t, record["vdd"], -record["idd"], start, stop)
    return {
        "error_pct": abs(mean - expected) / expected * 100,
        "signed_error_pct": (mean - expected) / expected * 100,
        "gain_dc": gain_dc,
        "mean_mv": mean * 1e3,
        "power_uw": power * 1e6,
    }


def transfer(folder):
    record = measure.read_wrdata(folder / "transfer.dat", ["vout", "vcm"])
    t, out = record["time"], record["vout"] - record["vcm"]
    period = 1 / CARRIER
    means = [measure.window_mean(t, out, (3 * k + 1) * period, (3 * k + 3) * period)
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
    positive, negative = measure.half_cycle_means(t, out, 1 / CARRIER, CARRIER, 4)

    # S and F at each swap of channel a
    level = float(np.median(record["vdd"])) / 2
    swaps = np.concatenate([measure.crossings(t, record["q"], level, edge) for edge in ("rise", "fall")])
    swaps = swaps[swaps > 1 / CARRIER]
    if swaps.size == 0:
        raise measure.MeasurementError("channel a never swapped")
    step = np.abs(np.interp(swaps, t, record["s"]) - np.interp(swaps, t, record["f"]))
    return {
        "asymmetry_pct": measure.asymmetry_pct(positive, negative),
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
                                           level, 1e-3)
    return {"offset_mv": offset * 1e3, "trip_rising_mv": up * 1e3, "trip_falling_mv": down * 1e3}


def dc_offset(folder):
    record = measure.read_wrdata(folder / "dc_offset.dat", ["vout", "vcm"])
    t, out = record["time"], record["vout"] - record["vcm"]
    positive = measure.window_mean(t, out, 0.23e-3, 0.33e-3)
    negative = measure.window_mean(t, out, 0.56e-3, 0.66e-3)
    zero = measure.window_mean(t, out, 0.9e-3, 1.0e-3)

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
        figures = BENCHES[argv[1]](run_folder())
    except measure.MeasurementError as error:
        print(f"{argv[1]}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
