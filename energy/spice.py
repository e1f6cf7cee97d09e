"""Run a plain ngspice deck at one corner of the project's limits file, outside sign-off."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "energy.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

RES = {"tt": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP = {"tt": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, mismatch=False, seed=1):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib {RES[corner.get('res', 'tt')]}{suffix}",
        f".lib {models}/cornerCAP.lib {CAP[corner.get('cap', 'tt')]}{suffix}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(deck, corner, folder=None, mismatch=False, seed=1, params=None, timeout=1800):
    """Simulate deck at a corner, named or given as a dict, and return its printed figures;
    raise on any failure."""
    if isinstance(corner, str):
        corner = corners()[corner]
    deck = Path(deck).resolve()
    folder = Path(folder or ROOT / "build" / "run" / deck.stem / corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())

    # title line first, then the corner, then the deck's body
    title, _, body = deck.read_text().partition("\n")
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    (folder / "run.sp").write_text(title + "\n" + header(corner, mismatch, seed) + extra + body)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", result.stdout
                                           + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {deck.name} at {corner['name']}, see {folder}/run.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    figures = run(args.deck, args.corner, args.folder, args.mismatch, args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
