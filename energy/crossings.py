"""Each block's shortest bench at the crossings of the supply, temperature and process ranges."""

import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from energy import spice

OUT = spice.ROOT / "build" / "crossings"
TABLE = spice.ROOT / "doc" / "results" / "crossings.rst"

CROSSINGS = [
    {"name": "slow_cold_typ", "process": "ss", "vdd": 3.0, "temp": -40, "res": "tt", "cap": "tt"},
    {"name": "fast_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs", "cap": "bcs"},
    {"name": "slow_cold_bcs", "process": "ss", "vdd": 3.0, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "fast_hot_wcs", "process": "ff", "vdd": 3.6, "temp": 85, "res": "wcs", "cap": "wcs"},
]


def bias_copy_error(figures):
    # the bench's 100 nA source plus its 100 MOhm shunt, shared by five input units
    expected = (100 + 10 * figures["pin_drop_corner_v"]) / 5
    return 100 * max(abs(figures[name] / expected - 1)
                     for name in ("iout_min_corner_na", "iout_max_corner_na"))


# figure label, unit, value, least, greatest, reason of the limit (None: reported only)
BLOCKS = [
    ("chopper", "tb/blocks/chopper_tran.sp", [
        ("c low", "nA", lambda f: f["idiff_c_low_na"], None, None, None),
        ("c high", "nA", lambda f: f["idiff_c_high_na"], None, None, None),
        ("sign c low", "", lambda f: f["sign_c_low"], 1, 1, "the sign of the input"),
        ("sign c high", "", lambda f: f["sign_c_high"], 1, 1, "the sign of the input"),
        ("c high / c low", "", lambda f: f["phase_ratio"], 0.9, 1.1,
         "both sides swap at the input and the output"),
    ]),
    ("gm", "tb/blocks/gm_dc.sp", [
        ("R_eff", "MΩ", lambda f: f["r_eff_ohm"] / 1e6, None, None, None),
        ("i at 150 mV", "nA", lambda f: f["i_150mv_a"] * 1e9, None, None, None),
        ("compression at +150 mV", "%", lambda f: 100 * f["compression_pos"], -1.5, 1.5,
         "design review DR7, pair headroom"),
        ("compression at −150 mV", "%", lambda f: 100 * f["compression_neg"], -1.5, 1.5,
         "design review DR7, pair headroom"),
        ("common-mode error", "% of i", lambda f: 100 * f["e_cm_max_a"] / f["i_150mv_a"], None, 0.5,
         "design review DR2, copy error of the output mirrors"),
        ("ro at 0.4 V", "GΩ", lambda f: f["ro_at_0v4_ohm"] / 1e9, 1, None,
         "cascodes and mirrors in saturation"),
        ("ro at 0.8 V", "GΩ", lambda f: f["ro_at_0v8_ohm"] / 1e9, 1, None,
         "cascodes and mirrors in saturation"),
    ]),
    ("rectifier", "tb/blocks/rectifier_dc.sp", [
        ("iout at +150 mV", "nA", lambda f: f["iout_pos150_a"] * 1e9, None, None, None),
        ("symmetry", "%", lambda f: 100 * f["symmetry"], -1.5, 1.5, "asymmetry row"),
        ("gain to 10 mV / to 150 mV", "", lambda f: f["rel_10mv"], 0.97, 1.03, "transfer row, 3 %"),
        ("gain to 50 mV / to 150 mV", "", lambda f: f["rel_50mv"], 0.97, 1.03, "transfer row, 3 %"),
        ("F − S at rest", "mV", lambda f: 1e3 * f["f_minus_s_rest_v"], -50, 50,
         "design review DR5, F within 50 mV of S"),
        ("isum residue", "pA", lambda f: 1e12 * f["isum_residue_a"], -40, 40,
         "3 % of the 10 mV mean of isum"),
    ]),
    ("sum_mirror", "tb/blocks/sum_mirror_dc.sp", [
        ("ratio at 10 nA", "", lambda f: f["ratio_10n"], None, None, None),
        ("ratio change to 70 nA", "%", lambda f: 100 * (f["ratio_70n"] / f["ratio_10n"] - 1), -1, 1,
         "bottom devices in saturation"),
        ("residue", "pA", lambda f: 1e12 * f["residue_a"], -40, 40, "3 % of the 10 mV mean of isum"),
        ("s at rest", "V", lambda f: f["s_rest_v"], 0.3, 1.3, "output window of the transconductor"),
        ("s at 70 nA", "V", lambda f: f["s_70n_v"], 0.3, 1.3, "output window of the transconductor"),
        ("isum ro", "GΩ", lambda f: f["isum_ro_ohm"] / 1e9, 1, None, "output cascodes in saturation"),
    ]),
    ("bias_bank", "tb/blocks/bias_dc.sp", [
        ("output", "nA", lambda f: f["iout_min_corner_na"], None, None, None),
        ("copy error", "%", bias_copy_error, None, 1, "every cascoded output in saturation"),
        ("supply", "nA", lambda f: f["supply_corner_na"], None, None, None),
        ("supply sensitivity", "%/V", lambda f: f["supply_sensitivity_pct_per_v"], None, None, None),
    ]),
    ("iv_ota, iv_feedback", "tb/blocks/iv_dc.sp", [
        ("Rt", "MΩ", lambda f: f["transimpedance_mohm"], None, None, None),
        ("linearity", "%", lambda f: f["linearity_pct"], None, 0.3, "a tenth of the transfer row"),
        ("large-signal gain", "dB", lambda f: f["gain_large_signal_db"], 80, None,
         "design review DR3"),
        ("vout at 100 nA", "V", lambda f: f["vout_at_100na_v"], None, None, None),
        ("supply at idle", "nA", lambda f: f["supply_idle_na"], None, None, None),
    ]),
    ("iv loop", "tb/stability.sp", [
        ("phase margin", "°", lambda f: f["phase_margin_deg"], 45, None, "output_stability row"),
        ("unity gain", "kHz", lambda f: f["unity_gain_hz"] / 1e3, None, None, None),
        ("loop gain at 1 Hz", "dB",
         lambda f: min(f["loop_gain_1hz_idle_db"], f["loop_gain_1hz_mid_db"]), 80, None,
         "design review DR3"),
    ]),
    ("comparator", "tb/blocks/comparator_delay.sp", [
        ("rise", "µs", lambda f: f["rise_us"], 0, 5, "comparator_delay row, both decisions"),
        ("fall", "µs", lambda f: f["fall_us"], 0, 5, "comparator_delay row, both decisions"),
    ]),
]


def simulate(deck, corner):
    """Figures, failure text and ngspice CPU seconds of one run, in a worker of its own."""
    folder = OUT / corner["name"] / Path(deck).stem
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, failure = spice.run(spice.ROOT / deck, corner, folder), None
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        figures, failure = {}, str(error).replace(f"{spice.ROOT}/", "")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures, failure, cpu


def limit_text(least, greatest):
    if least is not None and greatest is not None:
        return f"= {least:g}" if least == greatest else f"{least:g} to {greatest:g}"
    return f"≥ {least:g}" if least is not None else f"≤ {greatest:g}"


def judge(rows, figures):
    """Key figures as text, and whether every limit holds. A missing figure fails."""
    shown, works = [], True
    for label, unit, value_of, least, greatest, _ in rows:
        try:
            value = float(value_of(figures))
        except (KeyError, ZeroDivisionError):
            shown.append(f"**{label}: no figure**")
            works = False
            continue
        held = (math.isfinite(value) and (least is None or value >= least)
                and (greatest is None or value <= greatest))
        text = f"{label} {value:.4g} {unit}".rstrip()
        if not held:
            text = f"**{text} (limit {limit_text(least, greatest)})**"
            works = False
        shown.append(text)
    return ", ".join(shown), works


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def document(corners, results, total_cpu):
    title = "Block benches at the corner crossings"
    lines = [title, "=" * len(title), "",
             "Generated by ``python3 -m energy.crossings``. Do not edit.", "",
             "The sign-off corners move process, supply, temperature and passives together. Here each",
             "block's shortest bench is also run at the crossings that the ranges allow (3.0 to 3.6 V,",
             "−40 to 85 °C), with tt as the reference. All runs are on the schematic.", ""]

    lines += list_table(["Corner", "MOS", "Supply (V)", "Temperature (°C)", "Resistors", "Capacitors"],
                        [[c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "tt"), c.get("cap", "tt")]
                         for c in corners], [16, 8, 10, 14, 10, 10])

    lines += ["A block works at a corner when every limit below holds. The other figures are reported.", ""]
    lines += list_table(["Block", "Figure", "Limit", "Reason"],
                        [[block, label, f"{limit_text(least, greatest)} {unit}".rstrip(), reason]
                         for block, _, rows in BLOCKS
                         for label, unit, _, least, greatest, reason in rows if reason],
                        [12, 24, 14, 40])

    lines += ["Failing figures are in bold.", ""]
    lines += list_table(["Block", "Bench", "Corner", "Key figures", "CPU (s)", "Works"],
                        [[block, f"``{Path(deck).name}``", corner, shown, f"{cpu:.1f}", "yes" if works else "**no**"]
                         for block, deck, corner, shown, cpu, works in results],
                        [10, 16, 14, 48, 7, 6])
    lines += [f"The CPU column is the user and system time of each ngspice run. The {len(results)} runs",
              f"took {total_cpu:.0f} s in all, two at a time.", ""]
    return "\n".join(lines)


def main():
    corners = [spice.corners()["tt"]] + CROSSINGS
    jobs = [(block, deck, rows, corner) for block, deck, rows in BLOCKS for corner in corners]
    started = time.monotonic()

    # two ngspice processes at a time, the machine is shared
    with ProcessPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(simulate, deck, corner) for _, deck, _, corner in jobs]
        results = []
        for (block, deck, rows, corner), future in zip(jobs, futures):
            figures, failure, cpu = future.result()
            shown, works = judge(rows, figures)
            if failure:
                shown, works = f"**run failed**: {failure}", False
            results.append((block, deck, corner["name"], shown, cpu, works))
            print(f"{block:20} {corner['name']:14} {cpu:7.1f} s  {'works' if works else 'FAILS'}  {shown}")

    total_cpu = sum(result[4] for result in results)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(document(corners, results, total_cpu))
    failing = [f"{block} at {corner}" for block, _, corner, _, _, works in results if not works]
    print(f"{len(results)} runs, {total_cpu:.0f} s CPU, {time.monotonic() - started:.0f} s wall, "
          f"table in {TABLE.relative_to(spice.ROOT)}")
    if failing:
        print("not working: " + ", ".join(failing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
