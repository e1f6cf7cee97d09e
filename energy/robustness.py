"""The runs that once stopped at comparator decisions, rerun with the time step and stop time moved.

Each case is taken from a whole sign-off run folder as signoff wrote it (deck, netlist and
start-up file). Its own run there is the first variant; the others change one number of the
transient line, so a run that holds only because the time step happened to suit shows up here.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from energy.cost import run_cost
from energy.records import RecordError, folder_netlist, read_figures

ROOT = Path(__file__).resolve().parent.parent

# bench, run, figure judged by its row
CASES = (
    ("tones", "slow_cold", "error_pct"),
    ("transfer", "slow_cold", "error_pct"),
    ("delay", "slow_cold", "delay_us"),
    ("asymmetry", "tt_sample_10", "asymmetry_pct"),
    ("cmp_offset", "tt_sample_14", "offset_mv"),
)

# name, factor on the maximum step, factor on the stop time
VARIANTS = (
    ("as run", 1.0, 1.0),
    ("maximum step x0.98", 0.98, 1.0),
    ("maximum step x1.02", 1.02, 1.0),
    ("stop time +0.01 %", 1.0, 1.0001),
)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?$", re.I)
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise RecordError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def moved_deck(deck, step_factor, stop_factor):
    """The deck with its one transient line's maximum step and stop time scaled."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise RecordError(f"the deck has {len(lines)} transient lines of four numbers, not one")
    step, stop, start, maximum = (spice_number(value) for value in lines[0])
    moved = f"tran {step:.9g} {stop * stop_factor:.9g} {start:.9g} {maximum * step_factor:.9g}"
    return TRAN.sub(moved, deck)


def finished(target):
    """A variant folder whose simulation ended, by running through or by stopping."""
    log = target / "run.log"
    return log.exists() and ("Total analysis time" in log.read_text() or "Timestep too small" in log.read_text())


def rerun(source, spiceinit, target, step_factor, stop_factor, bench, reuse=False):
    """Simulate one variant of a run folder in target, then its bench's post script."""
    if reuse and finished(target):
        return
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "cells.spice", target / "cells.spice")
    shutil.copy(spiceinit, target / ".spiceinit")
    deck = (source / "run.sp").read_text()
    (target / "run.sp").write_text(moved_deck(deck, step_factor, stop_factor))
    with open(target / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "HOME": str(target)}, check=False)
    post = subprocess.run([sys.executable, "-m", "energy.post", bench], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(target)}, check=False)
    if post.returncode == 0:
        (target / "post.log").write_text(post.stdout)


def outcome(run, figure):
    """(figure or None, cost) of a run folder; a run without a figure must have stopped."""
    cost = run_cost(run)
    value = None
    if (run / "post.log").exists():
        figures = read_figures(run / "post.log")
        if figure not in figures:
            raise RecordError(f"{run}: post.log has no {figure}")
        value = figures[figure]
    elif cost["stop_ms"] is None:
        raise RecordError(f"{run}: no figure and no stop in run.log")
    return value, cost


def study(folder, work, jobs, reuse=False):
    folder, work = Path(folder), Path(work)
    spiceinit = folder / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise RecordError(f"{spiceinit} is missing")
    tasks = []
    for bench, run, _ in CASES:
        source = folder / "spec" / bench / run
        if not (source / "run.sp").exists():
            raise RecordError(f"{source} holds no run")
        for name, step_factor, stop_factor in VARIANTS[1:]:
            target = work / f"{bench}_{run}" / name.replace(" ", "_").replace("%", "pct").replace("+", "")
            tasks.append((source, spiceinit, target, step_factor, stop_factor, bench, reuse))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for done in pool.map(lambda task: rerun(*task), tasks):
            pass

    rows = []
    index = 0
    for bench, run, figure in CASES:
        reference, cost = outcome(folder / "spec" / bench / run, figure)
        rows.append((bench, run, figure, VARIANTS[0][0], reference, None, cost))
        for name, *_ in VARIANTS[1:]:
            value, cost = outcome(tasks[index][2], figure)
            index += 1
            difference = value - reference if value is not None and reference is not None else None
            rows.append((bench, run, figure, name, value, difference, cost))
    return rows


def table(rows, title, simulated):
    lines = [title, "=" * len(title), "",
             "Generated by ``python3 -m energy.robustness`` from a whole sign-off run folder. Do not edit.", "",
             f"Simulated: {simulated}. Each case is the deck that signoff wrote for that run, with its "
             "maximum time step or its stop time moved and nothing else.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - bench", "     - run", "     - variant", "     - end", "     - figure",
             "     - change from the run as made", "     - time points", "     - CPU s"]
    stopped = 0
    for bench, run, figure, variant, value, difference, cost in rows:
        if cost["stop_ms"] is not None:
            stopped += 1
            end = f"stopped at {cost['stop_ms']:.3f} ms"
        else:
            end = "ran to the end"
        lines += [f"   * - {bench}", f"     - {run}", f"     - {variant}", f"     - {end}",
                  f"     - {figure} = {value:.4g}" if value is not None else "     - no figure",
                  f"     - {difference:+.3g}" if difference is not None else "     - ",
                  f"     - {cost['points']}", f"     - {cost['cpu_s']:.0f}"]
    lines += ["", f"{len(rows) - stopped} of {len(rows)} runs ran to the end; {stopped} stopped."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a whole run of signoff/energy.toml, for example build/signoff/energy")
    parser.add_argument("output")
    parser.add_argument("--work", default="build/robustness")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="keep variants already simulated in --work")
    args = parser.parse_args(argv)
    try:
        rows = study(args.folder, args.work, args.jobs, args.reuse)
        text = table(rows, "Stop cases with the time step and stop time moved", folder_netlist(args.folder))
    except RecordError as error:
        print(f"robustness: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(text)
    stopped = sum(1 for row in rows if row[-1]["stop_ms"] is not None)
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())
