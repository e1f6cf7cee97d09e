"""Model bench: block decks at the corner, the model from their parameters, and the unit at 100 mV."""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from energy import measure, model, spice
from energy.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "tb" / "model"
BLOCK_DECKS = ("chain_dc", "sum_iv_dc", "swap_tran", "chop_tran")
UNIT_DECK = "unit_tran"
# the channel's blocks, which the block decks instantiate one by one; with the channel drawn, the
# sign-off netlist holds the channel extracted and flat, and these come from their schematics
CHANNEL_BLOCKS = ("chopper", "gm", "comparator", "rectifier")
# two ngspice processes at a time, the machine is shared
PARALLEL = 2
FAILURE = re.compile(r"^Error|simulation\(s\) aborted|doAnalyses|Timestep too small|singular matrix",
                     re.M | re.I)


class BenchError(RuntimeError):
    """A deck that could not be written or simulated."""


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def unit_options(common):
    lines = [line for line in common.splitlines() if line.startswith(".options")]
    if len(lines) != 1:
        raise BenchError("tb/common.inc must hold exactly one .options line")
    return lines[0][len(".options"):].strip()


def unit_surroundings(common, top):
    """The unit's bench surroundings of tb/common.inc, with the top level's subcircuit in place of
    its include, so that every block comes from the sign-off netlist."""
    match = re.search(r"^\.subckt energy_unit .*?^\.ends energy_unit", top, re.M | re.S)
    if not match:
        raise BenchError("no energy_unit subcircuit in circuits/energy_unit.spice")
    include = ".include circuits/energy_unit.spice"
    if include not in common:
        raise BenchError(f"tb/common.inc has no line '{include}'")
    return common.replace(include, match.group(0))


def block_includes(netlist):
    """.include lines for the channel's blocks that the sign-off netlist does not define."""
    missing = [name for name in CHANNEL_BLOCKS
               if not re.search(rf"^\.subckt {name}\s", netlist, re.M | re.I)]
    return "\n".join(f".include {ROOT / 'circuits' / (name + '.spice')}" for name in missing)


def write_decks(env, folder):
    common = (ROOT / "tb" / "common.inc").read_text()
    top = (ROOT / "circuits" / "energy_unit.spice").read_text()
    tokens = {
        "@HEADER@": env["SIGNOFF_HEADER"],
        "@NETLIST@": env["SIGNOFF_NETLIST"],
        "@OPTIONS@": unit_options(common),
        "@VDD@": env["SIGNOFF_VDD"],
        "@UNIT@": unit_surroundings(common, top),
        "@BLOCKS@": block_includes(Path(env["SIGNOFF_NETLIST"]).read_text()),
    }
    for name in BLOCK_DECKS + (UNIT_DECK,):
        text = (TEMPLATES / f"{name}.sp").read_text()
        for token, value in tokens.items():
            text = text.replace(token, value)
        leftover = re.findall(r"@[A-Z]+@", text)
        if leftover:
            raise BenchError(f"{name}.sp: unknown tokens {leftover}")
        (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.spiceinit())


def simulate(folder, name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    stop = FAILURE.search(log)
    if result.returncode != 0 or stop:
        reason = stop.group(0) if stop else f"exit status {result.returncode}"
        raise BenchError(f"{name}.sp failed ({reason}), see {folder / (name + '.log')}")
    return name


def run_all(folder, names):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for future in [pool.submit(simulate, folder, name) for name in names]:
            future.result()


CHAIN_NAMES = ["vin"] + [f"{part}_{name}" for name in model.CHANNELS for part in ("oa", "ob", "s")] + \
    ["isum", "vo", "fs_a"] + [f"stand_{name}" for name in model.CHANNELS]
SWAP_AMPLITUDES = (0.1, 0.01, 0.002, 0.0005)
CHOP_LEVELS = ((0.1, True), (0.0, True), (0.0, False), (-0.1, False))
CHOP_SEGMENT = 1.5 / model.CHOP
MEASURED_PERIODS = (1, 3)


def chain_records(folder):
    records = {}
    for high in (True, False):
        prefix = "qhigh" if high else "qlow"
        records[high] = [measure.read_wrdata(folder / f"chain_{prefix}_c{phase}.dat", CHAIN_NAMES)
                         for phase in (0, 1)]
    return records


def comparator_and_swap(folder):
    record = measure.read_wrdata(folder / "swap.dat", ["vin", "q", "vdd", "current"])
    t = record["time"]
    level = float(np.median(record["vdd"])) / 2
    omega = 2 * math.pi * model.CARRIER

    def slope_of(moment):
        return SWAP_AMPLITUDES[min(int(moment * model.CARRIER), len(SWAP_AMPLITUDES) - 1)] * omega

    delays = model.comparator_delays(t, record["vin"], record["q"], level)
    comparator = model.comparator_from_delays(delays, slope_of)
    return comparator, model.swap_charges(t, record["q"], record["current"], level), delays


def chopped_means(folder):
    record = measure.read_wrdata(folder / "chop.dat", ["vin", "current"])
    t = record["time"]
    means = []
    for index, (level, high) in enumerate(CHOP_LEVELS):
        stop = (index + 1) * CHOP_SEGMENT
        means.append(measure.window_mean(t, record["current"], stop - 1 / model.CHOP, stop))
    return means


def build(folder):
    records = chain_records(folder)
    transconductors = [model.transconductor_from_chain(records[True], records[False], name)
                       for name in model.CHANNELS]
    rectifiers = [model.rectifier_from_chain(records[True], records[False], name) for name in model.CHANNELS]

    sweeps = []
    for name in model.CHANNELS:
        record = measure.read_wrdata(folder / f"sum_{name}.dat", ["isum", "s"])
        sweeps.append((record["time"], record["isum"]))
    mirror = model.mirror_from_sweeps(sweeps)

    sweep = measure.read_wrdata(folder / "iv.dat", ["isum", "vo"])
    band = measure.read_wrdata(folder / "iv_ac.dat", ["magnitude"])
    iv = model.transimpedance_from_sweep(sweep["time"] + sweep["isum"], sweep["vo"], band["time"],
                                         band["magnitude"])
    comparator, swap, delays = comparator_and_swap(folder)

    # the chopper's residual on channel a, against the static phases of the same steering
    chopped = chopped_means(folder)
    static = {}
    for (level, high), mean in zip(CHOP_LEVELS, chopped):
        outa, outb = transconductors[0].outputs(level)
        static.setdefault(high, {})[level] = (rectifiers[0].current(outa, outb, high), mean)
    pairs_static = {high: (static[high][0.0][0], static[high][0.1 if high else -0.1][0]) for high in static}
    pairs_chopped = {high: (static[high][0.0][1], static[high][0.1 if high else -0.1][1]) for high in static}
    chopper = model.chopper_from_means(pairs_static, pairs_chopped)

    spectrum = measure.read_wrdata(folder / "noise.dat", ["output", "input"])
    noise = model.noise_from_spectrum(spectrum["time"], spectrum["output"], spectrum["input"], iv.band)

    unit = model.Unit(transconductors, rectifiers, mirror, iv, comparator, chopper, swap, noise)
    unit.extras["static_check"] = static_check(unit, records)
    unit.extras["delays"] = delays
    return unit


def static_check(unit, records):
    """Largest difference in mV between the chain's own vout and the model's static composition."""
    worst = 0.0
    for high in (True, False):
        record = records[high][0]
        keep = (record["vin"] >= 0) if high else (record["vin"] <= 0)
        keep &= np.abs(record["vin"]) <= 0.15 + 1e-9
        v = record["vin"][keep]
        currents = []
        for index in range(len(model.CHANNELS)):
            outa, outb = unit.transconductors[index].outputs(v)
            currents.append(unit.rectifiers[index].current(outa, outb, high))
        predicted = unit.iv.output(unit.mirror.isum(currents))
        worst = max(worst, float(np.abs(predicted - record["vo"][keep]).max()))
    return worst * 1e3


def transistors(folder):
    record = measure.read_wrdata(folder / "unit.dat", ["vout", "vcm"])
    period = 1 / model.CARRIER
    start, stop = (n * period for n in MEASURED_PERIODS)
    return measure.window_mean(record["time"], record["vout"] - record["vcm"], start, stop)


def figures(unit, measured):
    predicted = model.transfer(unit, 0.1)
    if measured <= 0:
        raise MeasurementError("the unit's 100 mV mean is not positive")
    amin, amax, gain = model.dynamic_range(unit)
    result = {
        "agreement_pct": abs(predicted - measured) / measured * 100,
        "dynamic_range_db": 20 * math.log10(amax / amin),
        "model_mv": predicted * 1e3,
        "transistors_mv": measured * 1e3,
        "model_gain": gain,
        "range_min_mv": amin * 1e3,
        "range_max_mv": amax * 1e3,
        "pedestal_mv": model.transfer(unit, 0.0) * 1e3,
        "asymmetry_pct": model.asymmetry(unit, 0.15) * 100,
        "static_check_mv": unit.extras["static_check"],
    }
    for name, gm, rectifier, ratio in zip(model.CHANNELS, unit.transconductors, unit.rectifiers,
                                          unit.mirror.ratios):
        result[f"r_eff_{name}_mohm"] = gm.r_eff / 1e6
        result[f"gm_compression_150mv_{name}_pct"] = gm.compression(0.15) * 100
        result[f"output_ratio_{name}"] = gm.output_ratio
        result[f"standing_error_{name}_na"] = gm.standing_error * 1e9
        result[f"flip_ratio_{name}"] = rectifier.flip_ratio
        result[f"flip_standing_{name}_na"] = rectifier.standing * 1e9
        result[f"flip_sink_{name}_na"] = rectifier.sink * 1e9
        result[f"sum_ratio_{name}"] = ratio
    result.update({
        "sum_residue_na": unit.mirror.residue * 1e9,
        "transimpedance_mohm": unit.iv.rt / 1e6,
        "iv_compression_100na_pct": unit.iv.compression(100e-9) * 100,
        "iv_offset_uv": unit.iv.offset * 1e6,
        "output_band_khz": unit.iv.band / 1e3,
        "cmp_offset_uv": unit.comparator.offset * 1e6,
        "cmp_delay_55v_per_s_us": unit.comparator.delay(55.0) * 1e6,
        "cmp_delay_exponent": unit.comparator.exponent,
        "cmp_skew_us": unit.comparator.skew * 1e6,
        "swap_charge_rise_fc": unit.swap.rise * 1e15,
        "swap_charge_fall_fc": unit.swap.fall * 1e15,
        "chop_loss_high_pct": unit.chopper.loss[True] * 100,
        "chop_loss_low_pct": unit.chopper.loss[False] * 100,
        "chop_edge_high_pa": unit.chopper.edge[True] * 1e12,
        "chop_edge_low_pa": unit.chopper.edge[False] * 1e12,
        "noise_input_uv_rms": unit.noise.input_rms * 1e6,
        "noise_output_uv_rms": unit.noise.output_rms * 1e6,
        "noise_input_1khz_nv_per_rthz": float(np.interp(1e3, unit.noise.frequency, unit.noise.output))
        / unit.noise.gain * 1e9,
    })
    return result


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        write_decks(env, folder)
        # the unit's run is the longest, so it starts first
        run_all(folder, (UNIT_DECK,) + BLOCK_DECKS)
        unit = build(folder)
        result = measure.require_finite(figures(unit, transistors(folder)))
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("# model figures; noise is a .noise estimate, since ngspice devices are silent in transient")
    print(f"# noise band: 1 Hz to the IV converter's -3 dB frequency, {unit.iv.band / 1e3:.4g} kHz "
          "(no detector band is stated)")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
