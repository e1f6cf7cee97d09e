"""Generate the gm/ID and inverter delay tables that the block sizes are taken from."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from energy import spice

CORNERS = ("tt", "slow_cold", "fast_hot")
LENGTHS_UM = (0.5, 1, 2, 5, 10)
LOADS_FF = (5, 20, 50)
GM_ID_POINTS = (5, 10, 15, 20, 25)  # 1/V
OUT = spice.ROOT / "build" / "tables"


def gmid_run(corner, length):
    folder = OUT / "runs" / f"gmid_{corner}_{length}u"
    spice.run(spice.ROOT / "tables" / "gmid.sp", corner, folder,
              params={"length": f"{length}u", "width": "1u"})
    rows = []
    for device in ("nmos", "pmos"):
        data = np.loadtxt(folder / f"{device}.dat")
        vgs, current = data[:, 1], data[:, 3]
        gm = np.gradient(current, vgs)
        for v, i, g in zip(vgs, current, gm):
            if i > 1e-13:
                rows.append((corner, device, length, round(v, 4), i, g / i))
    return rows


def delay_run(corner, load):
    folder = OUT / "runs" / f"inverter_{corner}_{load}f"
    figures = spice.run(spice.ROOT / "tables" / "inverter_delay.sp", corner, folder,
                        params={"load": f"{load}f"})
    return corner, load, figures["fall_ps"], figures["rise_ps"]


def current_density_at(rows, gm_id):
    """ID/W where gm/ID falls through gm_id, above the weak-inversion plateau."""
    density = np.array([r[4] for r in rows])
    ratio = np.array([r[5] for r in rows])
    order = np.argsort(density)
    density, ratio = density[order], ratio[order]
    start = int(np.argmax(ratio))
    density, ratio = density[start:], ratio[start:]
    if not ratio.min() <= gm_id <= ratio.max():
        return float("nan")
    return float(np.interp(-gm_id, -ratio, density))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, length) for corner in CORNERS for length in LENGTHS_UM]
    with ThreadPoolExecutor(max_workers=4) as pool:
        sweeps = list(pool.map(lambda job: gmid_run(*job), jobs))
        delays = list(pool.map(lambda job: delay_run(*job),
                               [(corner, load) for corner in CORNERS for load in LOADS_FF]))

    rows = [row for sweep in sweeps for row in sweep]
    with open(OUT / "gmid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v"])
        writer.writerows(rows)

    # current density at round gm/ID values, the table used for sizing
    with open(OUT / "gmid_summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um"] + [f"id_per_w_na_um_at_{g}" for g in GM_ID_POINTS])
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                for length in LENGTHS_UM:
                    subset = [r for r in rows if r[:3] == (corner, device, length)]
                    densities = [current_density_at(subset, g) * 1e9 for g in GM_ID_POINTS]
                    writer.writerow([corner, device, length] + [f"{d:.4g}" for d in densities])

    with open(OUT / "inverter_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "load_ff", "fall_ps", "rise_ps"])
        writer.writerows(delays)
    print(f"tables = {len(rows)} gm/ID points, {len(delays)} delays in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
