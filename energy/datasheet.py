"""Datasheet of the unit, generated from one sign-off run folder and the committed records."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator, NullFormatter, ScalarFormatter
from PIL import Image, PngImagePlugin

from energy import measure, post, records
from energy.records import RecordError

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m energy.datasheet"
UNITS = {"us": "µs", "uW": "µW", "deg": "°", "ohm": "Ω"}
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted"}
STOPPED_AT = re.compile(r"stopped at ([-+0-9.eE]+) ms")
SAMPLE = re.compile(r"^(?:\w+?_sample_)?(\d+)$")
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100


# numbers and cells

def number(value):
    return f"{value:.4g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(value, unit):
    unit = unit_text(unit)
    return f"{number(value)}{unit}" if unit == "°" else f"{number(value)} {unit}"


def stopped_text(reason):
    """records' stop reason in the datasheet's words, keeping its stop time."""
    match = STOPPED_AT.search(reason)
    if match:
        return f"no figure (ngspice stopped the run at {match.group(1)} ms)"
    return "no figure (ngspice stopped the run)"


def words(items):
    items = [str(item) for item in items]
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def escape(text):
    """Text for reStructuredText, where a bare |x| would be a substitution."""
    return text.replace("|", "\\|")


def display_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# run folders

def load_run(folder):
    """A sign-off run folder: its values.csv, its report.json if any, and its name."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise RecordError(f"{folder}: not a sign-off run folder (no spec/)")
    values = records.read_values(folder / "spec" / "values.csv")
    report = None
    if (folder / "report.json").exists():
        try:
            report = json.loads((folder / "report.json").read_text())
        except (OSError, ValueError) as error:
            raise RecordError(f"{folder}/report.json: {error}") from error
    return {"folder": folder, "name": folder.name, "values": values, "report": report}


def run_netlist(run):
    """What the run simulated: from its netlists/ folder where it has one, else from values.csv."""
    if (run["folder"] / "netlists").is_dir():
        return records.folder_netlist(run["folder"])
    kinds = sorted({NETLISTS.get(netlist, netlist) for *_, netlist in run["values"]})
    if not kinds:
        raise RecordError(f"{run['folder']}: values.csv names no netlist")
    return " and ".join(kinds)


def bench_figure(folder, name):
    """(value, None) from one bench run's post.log or run.log, or (None, why there is none)."""
    for log in ("post.log", "run.log"):
        if (folder / log).exists():
            figures = records.read_figures(folder / log)
            if name in figures:
                return figures[name], None
    if (folder / "post.log").exists():
        return None, f"no figure (its post.log holds no {name})"
    try:
        return None, stopped_text(records.stop_reason(folder))
    except RecordError:
        if not (folder / "run.log").exists():
            raise
        return None, f"no figure (its run.log holds no {name} and names no stop)"


def corner_figure(run, row_name, figure, corner):
    """(value, None) or (None, reason) of one row at one corner: values.csv first, then the bench's own print."""
    for name, where, value, *_ in run["values"]:
        if name == row_name and where == corner:
            return value, None
    bench, name = figure.split(".", 1)
    bench_folder = run["folder"] / "spec" / bench
    if not bench_folder.is_dir():
        return None, f"no figure (the run has no {bench} bench)"
    if not (bench_folder / corner).is_dir():
        return None, f"no figure (no {bench} run at {corner})"
    return bench_figure(bench_folder / corner, name)


def sample_runs(run, bench, name):
    """records' rows of every mismatch sample of bench, or an empty list when the run has none."""
    folder = run["folder"] / "spec" / bench
    if not folder.is_dir() or not any("_sample_" in path.name for path in folder.iterdir()):
        return []
    return records.run_figures(run["folder"], bench, [name], samples_only=True)


def stopped_samples(stops):
    """'2, 4 (at 4.639 ms); 6 (at 2.857 ms)' for (sample, stop reason) pairs, grouped by stop time."""
    groups = {}
    for sample, reason in stops:
        match = STOPPED_AT.search(reason or "")
        key = f"at {match.group(1)} ms" if match else "stop time not given"
        groups.setdefault(key, []).append(str(sample))
    return "; ".join(f"{', '.join(numbers)} ({key})" for key, numbers in groups.items())


def sample_number(run_name):
    return int(run_name.rsplit("_", 1)[1])


def sample_cell(rows, unit, statistic, lower_limit):
    measured = [values[0] for _, values, _ in rows if values is not None]
    stops = [(sample_number(name), reason) for name, values, reason in rows if values is None]
    total = len(rows)
    unit = unit_text(unit)
    if not measured:
        return f"no figure in any of the {total} samples (ngspice stopped every run: samples {stopped_samples(stops)})"
    if statistic == "sigma":
        if len(measured) < 2:
            text = f"no sigma (one sample of {total} gave a figure: {number(measured[0])} {unit})"
        else:
            _, sigma, least, greatest = records.summary(measured)
            text = (f"sigma {number(sigma)} {unit} over {len(measured)} of {total} samples "
                    f"({number(least)} to {number(greatest)} {unit})")
    else:
        worst = min(measured) if lower_limit else max(measured)
        label = "least" if lower_limit else "greatest"
        text = f"{label} {number(worst)} {unit} over {len(measured)} of {total} samples"
    if stops:
        text += (f"; no figure (ngspice stopped the run) in sample{'s' if len(stops) > 1 else ''} "
                 f"{stopped_samples(stops)}")
    return text


# specification rows

def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if "corner" not in limits or "spec" not in limits:
        raise RecordError(f"{path}: no corners or no spec rows")
    return limits


def limit_text(row):
    unit = unit_text(row["unit"])
    parts = []
    if "max" in row:
        parts.append(f"≤ {with_unit(row['max'], row['unit'])}")
    if "min" in row:
        parts.append(f"≥ {with_unit(row['min'], row['unit'])}")
    text = " and ".join(parts) if parts else f"no limit, reported in {unit}"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    elif row.get("samples") and parts:
        text += f" in each of {row['samples']} samples"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def status_text(run, row):
    if not run["report"]:
        return "no report in the run"
    items = run["report"].get("checks", {}).get("spec", {}).get("items", [])
    found = [item for item in items if item.get("name") == row["name"]]
    if not found:
        return "printed only (stretch)" if row.get("stretch") else "not in the run's report"
    item = found[0]
    labels = {"pass": "met", "fail": "failed", "error": "runs without a figure"}
    text = labels.get(item.get("status"), item.get("status", "no status"))
    if item.get("pending"):
        text += ", pending"
    return text


def spec_line(run, row, corners):
    """Cells of one row: name and what it holds, limit, one cell a corner, netlist, run, status."""
    bench, name = row["figure"].split(".", 1)
    wanted = row.get("corners", corners)
    lower_limit = "min" in row and "max" not in row
    cells = []
    if row.get("samples"):
        rows = sample_runs(run, bench, name)
        where = {run_name.split("_sample_")[0] for run_name, *_ in rows}
        for corner in corners:
            if corner in where:
                cells.append(sample_cell([r for r in rows if r[0].startswith(f"{corner}_sample_")],
                                         row["unit"], row.get("statistic"), lower_limit))
            elif not rows:
                cells.append(f"no figure (the run has no {bench} samples)")
            else:
                cells.append("samples at " + ", ".join(sorted(where)) + " only")
    else:
        for corner in corners:
            if corner not in wanted:
                cells.append("not required at this corner")
                continue
            value, reason = corner_figure(run, row["name"], row["figure"], corner)
            cells.append(with_unit(value, row["unit"]) if value is not None else reason)
    if bench == "model":
        netlist = f"model (blocks on their schematics) against the unit, {run_netlist(run)}"
    elif (run["folder"] / "netlists").is_dir():
        netlist = run_netlist(run)
    else:
        own = {NETLISTS.get(n, n) for r, _, _, _, n in run["values"] if r == row["name"]}
        netlist = " and ".join(sorted(own)) if own else run_netlist(run)
    return [f"**{row['name']}**: {escape(row['about'])}", limit_text(row)] + cells + \
        [netlist, f"{run['name']}, {bench}", status_text(run, row)]


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            cell = str(cell).strip()
            if not cell:
                raise RecordError(f"blank cell in a table row starting {line[0]!r}")
            text.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(text) + "\n"


def spec_table(runs, corners):
    """The spec rows of every (run, limits) pair as one table."""
    header = ["Row", "Limit"] + corners + ["Netlist", "Run", "Status in the run"]
    lines = []
    for run, limits in runs:
        for row in limits["spec"]:
            lines.append(spec_line(run, row, corners))
    return list_table(header, lines, [30, 10] + [12] * len(corners) + [8, 8, 8])


# committed records

def parse_list_tables(text):
    """Every list-table of a generated .rst as (header, rows), each a list of cell strings."""
    tables = []
    current = None
    in_table = False
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
            in_table = True
        elif in_table and line.startswith("   * - "):
            current.append([line[7:].strip()])
        elif in_table and line.rstrip().startswith("     -"):
            if not current:
                raise RecordError("a table cell before its row")
            current[-1].append(line[7:].strip())
        elif in_table and line.strip() and not line.startswith("   "):
            in_table = False
    return [(table[0], table[1:]) for table in tables if table]


def read_record(path):
    """A record of mismatch samples: its title, and {figure: [(sample, value or None, stop)]}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    title = text.splitlines()[0].strip() if text.strip() else ""
    tables = parse_list_tables(text)
    if not title or not tables:
        raise RecordError(f"{path}: not a record of samples")
    # a record made before records named their netlist was made on an earlier design, whose
    # netlist the present configuration no longer tells
    simulated = (records.record_simulated(text, path) if "Simulated:" in text
                 else "not named by the record, which is older than the present design "
                      "(doc/results/mismatch.rst names the design it was made on)")
    header, rows = tables[0]
    figures = {name: [] for name in header[1:]}
    for row in rows:
        match = SAMPLE.match(row[0])
        if not match:
            continue
        sample = int(match.group(1))
        if len(row) != len(header):
            raise RecordError(f"{path}: sample {sample} has {len(row)} cells, not {len(header)}")
        if row[1].startswith("no value"):
            for name in header[1:]:
                figures[name].append((sample, None, row[1]))
            continue
        try:
            for name, cell in zip(header[1:], row[1:]):
                figures[name].append((sample, float(cell), None))
        except ValueError as error:
            raise RecordError(f"{path}: sample {sample}: {error}") from error
    if not any(figures.values()):
        raise RecordError(f"{path}: no samples")
    return title, figures, simulated


def spread_text(values, unit):
    measured = [value for _, value, _ in values if value is not None]
    unit = unit_text(unit)
    if len(measured) < 2:
        raise RecordError("a spread needs two samples with figures or more")
    mean, sigma, least, greatest = records.summary(measured)
    return (f"{number(least)} to {number(greatest)} {unit}, mean {number(mean)} {unit}, "
            f"sigma {number(sigma)} {unit}")


def stopped_count(values):
    stops = [(sample, reason) for sample, value, reason in values if value is None]
    if not stops:
        return "none"
    return f"{len(stops)}: sample{'s' if len(stops) > 1 else ''} {stopped_samples(stops)}"


RECORD_FIGURES = (
    ("mismatch_asymmetry.rst", "asymmetry_pct", "asymmetry (channel a alone)", "%", "make mismatch-asymmetry"),
    ("mismatch_offset.rst", "offset_mv", "unit offset, input-referred", "mV", "make mismatch-offset"),
    ("mismatch_offset.rst", "pedestal_mv", "0 mV output pedestal", "mV", "make mismatch-offset"),
    ("mismatch_transfer.rst", "error_10mv_pct", "transfer error at the 10 mV point", "%",
     "make mismatch-transfer"),
)
RUN_SAMPLE_FIGURES = (
    ("asymmetry", "asymmetry_pct", "asymmetry (channel a alone)", "%"),
    ("cmp_offset", "offset_mv", "comparator offset", "mV"),
    ("dc_offset", "offset_mv", "unit offset, input-referred", "mV"),
    ("dc_offset", "pedestal_mv", "0 mV output pedestal", "mV"),
    ("transfer", "error_10mv_pct", "transfer error at the 10 mV point", "%"),
)


def mismatch_lines(run, results):
    """One line a mismatch figure: the records in results/ and the samples of the run."""
    lines = []
    missing = []
    for file_name, name, label, unit, command in RECORD_FIGURES:
        path = Path(results) / file_name
        if not path.exists():
            missing.append((label, command))
            continue
        title, figures, netlist = read_record(path)
        if name not in figures:
            raise RecordError(f"{path}: no column {name}")
        values = figures[name]
        measured = sum(1 for _, value, _ in values if value is not None)
        lines.append([label, f"record *{title}* ({command})", netlist,
                      f"{measured} of {len(values)}", spread_text(values, unit), stopped_count(values)])
    for bench, name, label, unit in RUN_SAMPLE_FIGURES:
        rows = sample_runs(run, bench, name)
        if not rows:
            continue
        values = [(sample_number(name), None if figures is None else figures[0], reason)
                  for name, figures, reason in rows]
        measured = sum(1 for _, value, _ in values if value is not None)
        lines.append([label, f"{run['name']}, {bench}", run_netlist(run), f"{measured} of {len(values)}",
                      spread_text(values, unit), stopped_count(values)])
    return lines, missing


def crossings_tables(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    tables = parse_list_tables(text)
    corners = [table for table in tables if table[0][:2] == ["Corner", "MOS"]]
    results = [table for table in tables if table[0][:3] == ["Block", "Bench", "Corner"]]
    if not corners or not results:
        raise RecordError(f"{path}: no corner table or no result table")
    title = text.splitlines()[0].strip()
    header, rows = results[0]
    works = header.index("Works")
    names = [row[0] for row in corners[0][1]]
    blocks = list(dict.fromkeys(row[0] for row in rows))
    lines = []
    for block in blocks:
        line = [block]
        for corner in names:
            found = [row[works] for row in rows if row[0] == block and row[2] == corner]
            line.append(found[0] if found else "not run")
        lines.append(line)
    return title, corners[0], (["Block"] + names, lines)


# waveforms

def transfer_means(folder):
    """Mean output over the measured period of each transfer amplitude, as post.transfer takes it."""
    record = measure.read_wrdata(Path(folder) / "transfer.dat", ["vout", "vcm"])
    t, out = record["time"], record["vout"] - record["vcm"]
    period = 1 / post.CARRIER
    means = [measure.window_mean(t, out, (2 * k + 1) * period, (2 * k + 2) * period)
             for k in range(len(post.TRANSFER_AMPLITUDES))]
    return list(post.TRANSFER_AMPLITUDES), means


def running_mean(t, y, start):
    """Time average of y from start to each later time point."""
    keep = t >= start
    t, y = t[keep], y[keep]
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    elapsed = t - t[0]
    with np.errstate(invalid="ignore", divide="ignore"):
        mean = np.where(elapsed > 0, area / np.where(elapsed > 0, elapsed, 1), y)
    return t, mean


def envelope(t, y, columns=1500):
    """Least and greatest y in each of columns time slots, in time order, to keep a dense trace small."""
    slots = np.minimum(((t - t[0]) / (t[-1] - t[0]) * columns).astype(int), columns - 1)
    starts = np.searchsorted(slots, np.arange(columns))
    points = []
    for start, stop in zip(starts, np.append(starts[1:], len(t))):
        if stop > start:
            low, high = start + np.argmin(y[start:stop]), start + np.argmax(y[start:stop])
            points += sorted({low, high})
    return t[points], y[points]


def finish(figure, path, source):
    note = f"Generated by {COMMAND} from {source}"
    figure.text(0.995, 0.005, note, ha="right", va="bottom", fontsize=6, color="0.45")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.canvas.draw()
    pixels = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)

    # a 64-colour palette keeps each plot near a third of its full-colour size
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", note)
    info.add_text("Software", COMMAND)
    pixels.quantize(colors=64).save(path, optimize=True, pnginfo=info)


def plot_transfer(run, path, source):
    """Mean output against amplitude at every corner whose run finished; returns (drawn, left out)."""
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    drawn, left_out = [], []
    for corner in records.CORNER_ORDER:
        folder = run["folder"] / "spec" / "transfer" / corner
        if not folder.is_dir():
            left_out.append((corner, "not run"))
            continue
        if not (folder / "post.log").exists():
            left_out.append((corner, stopped_text(records.stop_reason(folder))))
            continue
        amplitudes, means = transfer_means(folder)
        inputs = [post.CHANNELS * 2 * amplitude / math.pi for amplitude in amplitudes]
        gain, error, _ = measure.proportional_fit(inputs, means)
        colour = CORNER_COLOURS.get(corner)
        millivolts = [amplitude * 1e3 for amplitude in amplitudes]
        axes.loglog(millivolts, [mean * 1e3 for mean in means], "o", color=colour,
                    label=f"{corner}: gain {gain:.3f} V/V, worst {error:.2f} % from the fit")
        axes.loglog(millivolts, [gain * value * 1e3 for value in inputs], "--", color=colour, linewidth=0.8)
        drawn.append(corner)
    if not drawn:
        plt.close(figure)
        return drawn, left_out
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xticks([amplitude * 1e3 for amplitude in post.TRANSFER_AMPLITUDES])
    axes.set_yticks([20, 50, 100, 200, 300])
    axes.set_xlabel("amplitude on each of the three inputs (mV peak, 875 Hz)")
    axes.set_ylabel("mean of vout − vcm (mV)")
    axes.set_title("Mean-absolute transfer, points measured, dashed the proportional fit", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, path, source)
    return drawn, left_out


def plot_asymmetry(groups, limit, path, source):
    """Histogram of the asymmetry of every sample that gave a figure, one bar colour a source.

    The sets share seeds, so they are drawn side by side and never stacked."""
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    data = [values for _, values in groups]
    top = max(max(values) for values in data)
    edges = np.linspace(0, max(0.5, top * 1.05), 16)
    axes.hist(data, bins=edges, label=[f"{label} ({len(values)})" for label, values in groups],
              color=["tab:blue", "tab:orange", "tab:green"][:len(groups)], edgecolor="white")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("asymmetry |M+ − M−| / (M+ + M−) (%), 150 mV peak at 875 Hz")
    axes.set_ylabel("samples")
    axes.set_title(f"Asymmetry over the mismatch samples (limit {number(limit)} % each, off the scale)"
                   if limit > edges[-1] else "Asymmetry over the mismatch samples", fontsize=9)
    if limit <= edges[-1]:
        axes.axvline(limit, color="black", linewidth=0.8)
    axes.legend(fontsize=7)
    finish(figure, path, source)


def plot_tones(folder, path, source):
    record = measure.read_wrdata(Path(folder) / "tones.dat", ["vout", "vcm", "vdd", "idd"])
    figures = records.read_figures(Path(folder) / "post.log")
    t, out = record["time"], record["vout"] - record["vcm"]
    expected = figures["quiet_mv"] + figures["gain_dc"] * 1e3 * sum(2 * amplitude / math.pi
                                                                   for amplitude, _ in post.TONES)
    mean_t, mean = running_mean(t, out, post.TONES_START)
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    trace_t, trace = envelope(t, out)
    axes.plot(trace_t * 1e3, trace * 1e3, color="0.6", linewidth=0.4, label="vout − vcm")
    axes.plot(mean_t * 1e3, mean * 1e3, color="tab:blue", linewidth=1.2, label="running mean from 2.5 ms")
    axes.axhline(expected, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"expected from the DC gain, {expected:.1f} mV")
    settled = out[t > 50e-6] * 1e3
    axes.set_ylim(min(settled.min(), 0) - 10, settled.max() * 1.1)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("mV")
    axes.set_title("Three tones (150 mV at 375 Hz, 100 mV at 625 Hz, 50 mV at 875 Hz) after the DC steps",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, path, source)
    return expected


DELAY_AT = re.compile(r"^delay_(\d+)mv_us$")


def delay_points(run, bench="delay"):
    """{corner: {amplitude in mV: delay in µs}} from every delay run that gave figures, and the stops."""
    points, stops = {}, {}
    for corner in records.CORNER_ORDER:
        folder = run["folder"] / "spec" / bench / corner
        if not folder.is_dir():
            continue
        if not (folder / "post.log").exists():
            stops[corner] = stopped_text(records.stop_reason(folder))
            continue
        figures = records.read_figures(folder / "post.log")
        found = {int(match.group(1)): value for name, value in figures.items()
                 if (match := DELAY_AT.match(name))}
        if "delay_us" in figures:
            found.setdefault(10, figures["delay_us"])
        if found:
            points[corner] = found
    return points, stops


def plot_delay(sources, limit, path, source):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for label, filled, points in sources:
        for corner, found in points.items():
            colour = CORNER_COLOURS.get(corner)
            amplitudes = sorted(found)
            axes.plot(amplitudes, [found[a] for a in amplitudes], "o-" if len(amplitudes) > 1 else "o",
                      color=colour, markerfacecolor=colour if filled else "white", markersize=7,
                      label=f"{corner}, {label}")
    axes.axhline(limit, color="black", linewidth=0.8)
    axes.text(6, limit * 1.02, f"limit {number(limit)} µs", fontsize=7, va="bottom")
    axes.set_xscale("log")
    axes.set_xlim(5, 200)
    axes.set_ylim(0, limit * 1.25)
    axes.set_xlabel("input amplitude (mV peak, 875 Hz)")
    axes.set_ylabel("delay, zero crossing to q at vdd/2 (µs)")
    axes.set_title("Comparator delay, worst of both edges", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, path, source)


# sources from the repository

def readme_diagram(path):
    text = Path(path).read_text()
    match = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not match:
        raise RecordError(f"{path}: no block diagram")
    return match.group(1).rstrip("\n")


def unit_ports(path):
    match = re.search(r"^\.subckt\s+energy_unit\s+(.+)$", Path(path).read_text(), re.M)
    if not match:
        raise RecordError(f"{path}: no .subckt energy_unit line")
    return match.group(1).split()


def port_lines(ports, readme):
    """Rows of the README's port table, in the order of the subcircuit's pins; every pin must be there."""
    rows = {}
    lines = Path(readme).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("| Port |")), None)
    if start is None:
        raise RecordError(f"{readme}: no port table")
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        for name in cells[0].split(","):
            rows[name.strip()] = cells
    missing = [port for port in ports if port not in rows]
    if missing:
        raise RecordError(f"pins without a row in the README's port table: {', '.join(missing)}")
    ordered = []
    for port in ports:
        if rows[port] not in ordered:
            ordered.append(rows[port])
    return ordered


def model_noise(run):
    """Noise figures of the run's model bench, if it has one: {name: value}."""
    found = {}
    for name, where, value, unit, _ in run["values"]:
        if "noise" in name:
            found[f"{name} at {where}"] = (value, unit)
    model = run["folder"] / "spec" / "model"
    if model.is_dir():
        for corner in sorted((path for path in model.iterdir() if path.is_dir()), key=records.run_key):
            for log in ("post.log", "run.log", "command.log"):
                if (corner / log).exists():
                    for name, value in records.read_figures(corner / log).items():
                        if "noise" in name or "band" in name:
                            found.setdefault(f"{name} at {corner.name}", (value, ""))
    return found, model.is_dir() or any(row.startswith("model") for row, *_ in run["values"])


# the document

REFERENCE = "*Design of a calculation unit used in the detection of firearm shots*"

CHANGES = [
    ["Process and supply",
     "0.5 µm CMOS through MOSIS, simulated at 3.3 V and 4 V (sections 1.3 and 5.8.4)",
     "IHP SG13G2 sg13_hv 3.3 V devices, rhigh resistors and MIM capacitors, 3.0 to 3.6 V from −40 to 85 °C",
     "the supply and temperature range of the monitor chip"],
    ["Thresholds",
     "no device threshold is given. The decision circuit is described with a little hysteresis against "
     "noise, set by β_B > β_A (section 4.2.3)",
     "|Vth| reaches about 0.93 V at slow_cold, so the degeneration resistor sits between the pair's "
     "sources and carries no DC. The decision circuit has equal β and no hysteresis",
     "the pair keeps its headroom at 3.0 V and −40 °C. With unequal β the hysteresis exceeded the 10 mV "
     "input of the delay bench (design notes, Planted fault that crashed)"],
    ["Mismatch coefficients",
     "no mismatch analysis was made. Unit transistors, interdigitation, dummies and guard rings are relied "
     "on (sections 4.4, 4.7 and 5.11), and a variability analysis is recommended (section 6.2, item 7)",
     "the kit's own statistical models in fixed-seed runs. An NMOS output mirror of two 1/5 µm units at "
     "75 nA matched to about 5 %, and strings of 1/10 µm units to about 1.4 %, which took the "
     "transconductor's input-referred error from about 11 to about 4.5 mV sigma (8 seeds)",
     "the asymmetry limit of 1.5 % holds in every fixed-seed sample, and the first mirrors gave 0.95 to "
     "9.6 % over 8 seeds (design review, R3)"],
    ["Chopping",
     "none. The offset is attacked through the comparator's systematic offset (25 µV after optimisation, "
     "section 5.6) and the layout",
     "the transconductor is chopped at 4.096 kHz from complementary clocks (clk, clkb), at its gates and "
     "at its outputs. The comparator is not chopped",
     "a mirror error of a few nA alternates instead of adding to one half cycle, and a clock independent "
     "of q chops DC and quiet inputs too (design review, R3 and R4). The clock went from 32.768 to 8.192 "
     "and then 4.096 kHz because every chop edge costs the simulator 100 to 200 time points "
     "(design notes, Chopper)"],
    ["Bias",
     "a 20 nA reference copied by PMOS mirrors into 20.2 nA for the transconductors and 14.5 nA for the "
     "comparators (sections 5.8.2 and 5.9)",
     "a 100 nA bench reference into a cascoded NMOS diode stack, eleven 20 nA sinks by unit counts, each "
     "block mirroring its sink up by unit counts",
     "the specification's 100 nA bench reference, and ratios that depend on unit counts only"],
    ["Transconductor and output",
     "a 64 nS OTA from the filter work, modified for a dual output, whose layout was not redone "
     "(sections 5.8.1 and 5.10.2), and a 64 nS OTA as the current-to-voltage converter (section 5.8.3)",
     "a source-degenerated PMOS pair (R_eff about 9 MΩ) with complementary ±2i outputs, and a two-stage "
     "Miller OTA with Rf ∥ Cf",
     "a single-stage converter leaves a 9 % gain term and about 3 mV of offset (design review, DR3)"],
    ["Results of the 0.5 µm unit",
     "332 µV of systematic offset and 1.94 µW on the schematic, 548 µV and 1.995 µW after layout, both at "
     "3.3 V (tables 5.10 and 5.13)",
     "the specification rows above",
     "for comparison only, since the benches differ"],
]


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def caption(text):
    return "\n".join("   " + line for line in text.splitlines())


def image(relative, alt, text):
    return f".. figure:: {relative}\n   :alt: {alt}\n\n{caption(text)}\n"


def build(run_folder, out, channel_folder=None, results=None):
    """Write datasheet.rst and its plots under out, and return the text."""
    results = Path(results or ROOT / "doc" / "results")
    run = load_run(run_folder)
    limits = read_limits(ROOT / "signoff" / "energy.limits.toml")
    corners = [corner["name"] for corner in limits["corner"]]
    source = display_path(run["folder"])
    runs = [(run, limits)]
    channel = None
    if channel_folder and not Path(channel_folder).is_dir():
        raise RecordError(f"{channel_folder}: no such run folder")
    channel_folder = Path(channel_folder) if channel_folder else run["folder"].parent / "channel"
    if channel_folder.is_dir():
        channel = load_run(channel_folder)
        runs.append((channel, read_limits(ROOT / "signoff" / "channel.limits.toml")))

    out = Path(out)
    images = out / "images"
    images.mkdir(parents=True, exist_ok=True)
    relative = os.path.relpath(images, out)
    layout_picture = os.path.relpath(ROOT / "doc" / "images" / "channel_layout.png", out)

    text = [heading("jalon-energy datasheet", "="),
            f"Generated by ``{COMMAND} {source}`` from the sign-off run folder ``{source}``"
            + (f" and ``{display_path(channel['folder'])}``" if channel else "")
            + f", and from the records in ``{display_path(results)}``. Do not edit.\n"]

    # the unit
    text += [
        "jalon-energy is a three-channel current-mode energy estimator built from IHP SG13G2 sg13_hv "
        "3.3 V devices. Each band-limited input is turned into a current by a chopped, "
        "source-degenerated transconductor, full-wave rectified by pass switches that a comparator "
        "steers, and sent to its own 2:1 cascode summing mirror. The summed current is turned back into "
        "one voltage by an OTA with Rf ∥ Cf feedback, so that ``vout = vcm + G·(|v_a| + |v_b| + |v_c|)`` "
        "with ``v_k = v(in_k) − v(vcm)`` and G close to 1 V/V. A detector outside the unit compares vout "
        f"with an adaptive threshold. The circuit is carried from the 0.5 µm calculation unit of {REFERENCE} "
        "(Instituto Tecnológico de Costa Rica, 2011, chapter 5).\n",
        "::\n",
        "\n".join("   " + line for line in readme_diagram(ROOT / "README.md").splitlines()) + "\n",
    ]

    # ports and conditions
    ports = unit_ports(ROOT / "circuits" / "energy_unit.spice")
    text += [heading("Ports", "-"),
             f"The pins are those of the subcircuit ``energy_unit``, in order: {', '.join(ports)}.\n",
             list_table(["Port", "Direction", "Level", "Notes"], port_lines(ports, ROOT / "README.md"))]
    supplies = [corner["vdd"] for corner in limits["corner"]]
    temperatures = [corner["temp"] for corner in limits["corner"]]
    conditions = [
        ["supply", f"{min(supplies):.1f} to {max(supplies):.1f} V", "3.3 V at tt"],
        ["temperature", f"{number(min(temperatures))} to {number(max(temperatures))} °C", "27 °C at tt"],
        ["inputs", "about 1.5 V, ±150 mV linear", "each through 50 kΩ, vcm too"],
        ["reference",
         "100 nA source from vdd with 100 MΩ ∥ 0.5 pF across it, so 100 nA + (vdd − v(iref))/100 MΩ flows into iref",
         "every figure here is taken so. With exactly 100 nA into iref the comparator is slower and the unit draws less"],
        ["chop clock", "4.096 kHz, complementary, 50 % duty", "2 kΩ drivers, 20 ns edges"],
        ["load", "1 pF on vout", "cap_cmim, 25.8 µm square, as in every testbench"],
    ]
    corner_lines = [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", number(corner["temp"]),
                     corner.get("res", "tt"), corner.get("cap", "tt")] for corner in limits["corner"]]
    text += [heading("Operating conditions", "-"),
             list_table(["Condition", "Range", "Notes"], conditions), "",
             "The figures are taken at the sign-off corners below.\n",
             list_table(["Corner", "MOS", "Supply (V)", "Temperature (°C)", "Resistors", "Capacitors"],
                        corner_lines)]

    # specification
    verdicts = [f"``{r['name']}``: SIGNOFF {r['report']['verdict']}" for r, _ in runs
                if r["report"] and "verdict" in r["report"]]
    text += [heading("Specification", "-"),
             "Every row of the specification is listed at each corner with the figure of this run. A "
             "figure comes from signoff's values table of the run and, where the row has none at that "
             "corner, from the bench's own print in that run. A run that ngspice stopped has no figure, "
             "and its stop time is given. The row texts are the specification's own. The netlist column "
             "tells what was simulated in this run: the whole unit's rows on the extracted channel with "
             "the other blocks' schematics, comparator_delay and comparator_offset_sigma on the extracted "
             "channel alone with its bias bank and one summing input, comparator_delay also in "
             "signoff/channel.toml, and the model rows as the model, whose block benches run on "
             "schematics, against the unit. The status is signoff's own, from the run's report, and a "
             "row marked pending is on the pending list in ``signoff/pending`` with its reason and best "
             "figures.\n",
             spec_table(runs, corners), ""]
    if verdicts:
        text.append("signoff's verdicts on these runs: " + ", ".join(verdicts)
                    + ". Only SIGNOFF PASS is a sign-off.\n")

    # curves
    text.append(heading("Curves", "-"))
    transfer_png = images / "datasheet_transfer.png"
    drawn, left_out = plot_transfer(run, transfer_png, source)
    if drawn:
        note = "".join(f" {corner} is left out: {reason}." for corner, reason in left_out)
        text.append(image(f"{relative}/{transfer_png.name}", "Mean-absolute transfer",
                          f"Mean of vout − vcm against the amplitude on all three inputs, from the transfer "
                          f"bench of run {run['name']} ({run_netlist(run)}), at {words(drawn)}.{note}"))
    else:
        text.append("No transfer run of this run finished, so there is no transfer plot: "
                    + "; ".join(f"{corner}: {reason}" for corner, reason in left_out) + ".\n")

    tones_folder = run["folder"] / "spec" / "tones" / "tt"
    if tones_folder.is_dir() and (tones_folder / "post.log").exists():
        tones_png = images / "datasheet_tones.png"
        plot_tones(tones_folder, tones_png, source)
        text.append(image(f"{relative}/{tones_png.name}", "Three-tone output",
                          f"Output of the tones bench at tt, run {run['name']} ({run_netlist(run)}). The "
                          "first 2.1 ms hold the ±100 mV DC steps of each channel in turn, then come a quiet "
                          "interval and the three tones from 2.5 ms. In the steps, the deep dips are the "
                          "reversals from +100 to −100 mV and the short ticks fall on the chop clock's edges."))
    else:
        reason = (stopped_text(records.stop_reason(tones_folder)) if tones_folder.is_dir()
                  else "no tones run at tt")
        text.append(f"There is no three-tone plot: {reason}.\n")

    delay_limit = next(row["max"] for row in limits["spec"] if row["name"] == "comparator_delay")
    unit_points, unit_stops = delay_points(run)
    delay_sources = [(f"channel in its bench, {run_netlist(run)}", True, unit_points)]
    described = [f"the delay bench of run {run['name']}, the channel with its bias bank and one summing input ({run_netlist(run)}), at "
                 + (words(unit_points) or "no corner")]
    if channel:
        channel_points, channel_stops = delay_points(channel)
        delay_sources.append((f"channel alone, {run_netlist(channel)}", False, channel_points))
        described.append(f"the channel alone, extracted, from run {channel['name']} at "
                         + (words(channel_points) or "no corner"))
        unit_stops.update({f"{corner} (channel)": reason for corner, reason in channel_stops.items()})
    amplitudes = sorted({a for _, _, points in delay_sources for found in points.values() for a in found})
    delay_png = images / "datasheet_delay.png"
    plot_delay(delay_sources, delay_limit, delay_png, source)
    sentences = [f"Comparator delay from {' and from '.join(described)}.",
                 "Filled markers are the whole unit, open ones the channel alone."]
    if amplitudes == [10]:
        sentences.append("Only the 10 mV point exists, because no bench sweeps the comparator's input amplitude.")
    else:
        sentences.append(f"Points exist at {words(amplitudes)} mV.")
    sentences += [f"{corner} is left out: {reason}." for corner, reason in unit_stops.items()]
    text.append(image(f"{relative}/{delay_png.name}", "Comparator delay", " ".join(sentences)))

    # mismatch
    lines, missing = mismatch_lines(run, results)
    text += [heading("Mismatch", "-"),
             "The spreads below come from fixed-seed mismatch runs at tt. The records are tables "
             "committed from longer runs made outside CI, and the other lines are the mismatch samples "
             "of this run. A sample that ngspice stopped gives no figure and is left out of the spread.\n",
             list_table(["Figure", "Run or record", "Netlist", "Samples with a figure", "Spread",
                         "Stopped"], lines)]
    for label, command in missing:
        text.append(f"\nThere is no record of the {label} yet ({command} writes it), so its spread over "
                    "mismatch samples is not available.\n")

    groups = []
    netlists = {}
    asymmetry_record = results / "mismatch_asymmetry.rst"
    if asymmetry_record.exists():
        title, figures, simulated = read_record(asymmetry_record)
        netlists[f"record: {title}"] = simulated
        groups.append((f"record: {title}", {n: v for n, v, _ in figures["asymmetry_pct"] if v is not None}))
    run_rows = sample_runs(run, "asymmetry", "asymmetry_pct")
    if run_rows:
        groups.append((f"run {run['name']}: {len(run_rows)} samples",
                       {sample_number(name): values[0] for name, values, _ in run_rows if values is not None}))
    groups = [group for group in groups if group[1]]
    if groups:
        limit = next(row["max"] for row in limits["spec"] if row["name"] == "asymmetry_mismatch")
        asymmetry_png = images / "datasheet_asymmetry.png"
        plot_asymmetry([(label, list(values.values())) for label, values in groups], limit, asymmetry_png,
                       source)
        counts = "; ".join(f"{label}, {len(values)} with a figure, {netlists.get(label) or run_netlist(run)}"
                           for label, values in groups)
        sentences = [f"Asymmetry of channel a alone over the mismatch samples that gave a figure "
                     f"({counts}). Stopped samples are not drawn."]
        if len(groups) == 2:
            shared = sorted(n for n, value in groups[1][1].items()
                            if n in groups[0][1] and math.isclose(value, groups[0][1][n], rel_tol=1e-3))
            if shared:
                sentences.append(f"Sample{'s' if len(shared) > 1 else ''} {words(shared)} of "
                                 "the run give the same figure as in the record, so they are drawn in both.")
        text.append(image(f"{relative}/{asymmetry_png.name}", "Asymmetry histogram", " ".join(sentences)))

    # crossings
    crossings = results / "crossings.rst"
    text.append(heading("Corner crossings", "-"))
    if crossings.exists():
        title, (corner_header, corner_rows), (works_header, works_lines) = crossings_tables(crossings)
        text += [f"Each block's shortest bench was also run at the crossings that the ranges allow, on the "
                 f"schematic (record *{title}*, ``python3 -m energy.crossings``). A block works at a "
                 "corner when every limit of its bench holds there. The record names no commit, and "
                 "the README's Corner crossings section says which design it was made on.\n",
                 list_table(corner_header, corner_rows), "",
                 list_table(works_header, works_lines)]
    else:
        text.append("There is no record of the corner crossings.\n")

    # power
    power_lines = []
    for corner in corners:
        line = [corner]
        for name in ("power_uw", "tone_power_uw", "quiet_power_uw"):
            value, reason = corner_figure(run, "power" if name == "power_uw" else None, f"tones.{name}", corner)
            line.append(with_unit(value, "uW") if value is not None else reason)
        power_lines.append(line)
    text += [heading("Power", "-"),
             "The supply power includes the reference. The tones bench takes the mean over the 16 ms of "
             "tones and over one chop period of a quiet interval with every input exactly at the common "
             "mode, and the power figure is the larger of the two. The limit applies at tt only.\n",
             list_table(["Corner", "Power", "With the tones", "Quiet input"], power_lines), "",
             f"Run {run['name']}, tones bench, {run_netlist(run)}.\n"]

    # noise
    noise, has_model = model_noise(run)
    text.append(heading("Noise", "-"))
    if noise:
        text.append("The noise is an estimate from a .noise analysis in the model bench, because ngspice has "
                    "no periodic noise analysis and its devices are silent in a transient. It is a model "
                    f"figure of run {run['name']}.\n")
        text.append(list_table(["Figure", "Value"],
                               [[name, with_unit(value, unit) if unit else number(value)]
                                for name, (value, unit) in noise.items()]))
    elif has_model:
        text.append(f"The model bench of run {run['name']} printed no noise figure, so the noise estimate "
                    "is not available.\n")
    else:
        text.append(f"The noise estimate is not yet available: run {run['name']} has no model figures, "
                    "because the model bench that will make the .noise estimate is not built.\n")

    # changes
    text += [heading("Changes from the 0.5 µm design", "-"),
             f"The 0.5 µm unit is that of {REFERENCE}. Sections and tables below are that report's. The "
             "reasons on this side come from the design review and the design notes.\n",
             list_table(["Item", "0.5 µm design", "This unit", "Why"],
                        [[escape(cell) for cell in line] for line in CHANGES], [14, 30, 30, 26])]

    # layout
    text += [heading("Layout", "-"),
             image(layout_picture, "Channel layout",
                   "The drawn channel (chopper, transconductor, comparator and rectifier) with the kit's "
                   "PCells. The picture is drawn by ``make layout-png``. Its comparator_delay, extracted, "
                   "is the channel row of the specification table.")]

    document = "\n".join(text)
    (out / "datasheet.rst").write_text(document)
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff's run folder of signoff/energy.toml, for example build/signoff/energy")
    parser.add_argument("--out", default=str(ROOT / "doc"),
                        help="folder for datasheet.rst and images/ (default doc)")
    parser.add_argument("--channel", help="run folder of signoff/channel.toml (default: channel beside the run)")
    parser.add_argument("--results", help="folder of the committed records (default doc/results)")
    args = parser.parse_args(argv)
    try:
        build(args.run, args.out, args.channel, args.results)
    except (RecordError, measure.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(args.out) / 'datasheet.rst'} and its plots in {Path(args.out) / 'images'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
