#!/usr/bin/env python3
"""gm/ID tables of the kit's MOS devices, swept in ngspice at each corner and length."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from rawfile import read_raw

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"

# process corner, model section suffix and temperature, as in the sign-off corners
CORNERS = {"typ": ("tt", 27), "slow": ("ss", -40), "fast": ("ff", 125)}

DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "lengths": [0.45, 1.0, 2.0, 4.0], "vds": 0.6},
    "sg13_hv_pmos": {"polarity": -1, "lengths": [0.4, 1.0, 2.0, 4.0], "vds": 0.6},
}

WIDTH_UM = 10.0
VDS_STEP = 0.01


def kit_device(name, length_um):
    """Instance and model lines of one kit device, its drain d, gate g, source and body 0."""
    process = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
    lines = [f"XM1 d g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1"]
    op = f"@n.xm1.n{name}"
    return lines, op, lambda corner: [f".lib {MODELS}/cornerMOShv.lib {process[corner]}"]


def deck_text(instance, library, op, polarity, vds, vgs_step, raw_path, temp):
    """Nested sweep: gate voltage inside, two drain voltages outside, for gm and gds."""
    sign = "-" if polarity < 0 else ""
    stop = 1.8
    vds2 = vds + VDS_STEP
    saves = "i(VD)"
    if op:
        saves += f" {op}[cgg]"
    return "\n".join(
        ["* gm/ID sweep"]
        + library
        + instance
        + [
            "VG g 0 0",
            "VD d 0 0",
            f".temp {temp}",
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            f"save {saves}",
            f"dc VG 0 {sign}{stop} {sign}{vgs_step} VD {sign}{vds} {sign}{vds2} {sign}{VDS_STEP}",
            f"write {raw_path}",
            ".endc",
            ".end",
            "",
        ]
    )


def table(raw, polarity, width_um, op=None):
    """gm/ID, gm/gds, ft and cgg against ID/W from the nested sweep."""
    vgs = raw["v(v-sweep)"] * polarity
    current = raw["i(vd)"] * -polarity
    half = len(vgs) // 2
    if half < 3 or not np.allclose(vgs[:half], vgs[half:]):
        raise ValueError("raw file does not hold two equal gate sweeps")
    vgs, low, high = vgs[:half], current[:half], current[half:]
    gm = np.gradient(low, vgs)
    gds = (high - low) / VDS_STEP
    valid = low > 1e-12
    rows = []
    for k in np.nonzero(valid)[0]:
        row = {
            "vgs": vgs[k],
            "id_per_um": low[k] / width_um,
            "gm_id": gm[k] / low[k],
            "gm_gds": gm[k] / gds[k] if gds[k] > 0 else float("inf"),
        }
        if op:
            cgg = abs(raw[f"{op}[cgg]".lower()][k])
            row["cgg_f_per_um"] = cgg / width_um
            row["ft_hz"] = gm[k] / (2 * np.pi * cgg) if cgg > 0 else float("nan")
        rows.append(row)
    return rows


def sweep(instance, library, op, polarity, vds, temp, vgs_step=0.01, workdir=None):
    """Runs one sweep and returns its table; raises on a failed run."""
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        raw_path = Path(folder) / "sweep.raw"
        deck = Path(folder) / "sweep.sp"
        deck.write_text(deck_text(instance, library, op, polarity, vds, vgs_step, raw_path, temp))
        spiceinit = Path(folder) / ".spiceinit"
        spiceinit.write_text(
            "".join(f"osdi {OSDI}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
        )
        environment = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, env=environment
        )
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return table(read_raw(raw_path), polarity, WIDTH_UM, op)


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--step", type=float, default=0.01, help="gate voltage step in V")
    args = parser.parse_args(argv)
    out = Path(args.out)
    for name, device in DEVICES.items():
        for length in device["lengths"]:
            instance, op, library = kit_device(name, length)
            for corner, (process, temp) in CORNERS.items():
                rows = sweep(instance, library(process), op, device["polarity"], device["vds"], temp, args.step)
                write_csv(rows, out / f"{name}_l{length}_{corner}.csv")
                print(f"{name} L={length} um {corner}: {len(rows)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
