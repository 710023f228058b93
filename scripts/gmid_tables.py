#!/usr/bin/env python3
"""gm/ID tables for sg13_hv_nmos and sg13_hv_pmos, swept in ngspice.

Writes build/gmid/<corner>_<device>_l<L>.csv with vgs, id_per_w (A/um), gm_id (1/V),
gm_gds, ft_hz and vth. `lookup` interpolates a table at a given gm/ID.
"""
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": ("mos_tt", 27),
    "slow": ("mos_ss", -40),
    "fast": ("mos_ff", 85),
}
LENGTHS = {"nmos": [0.45, 1.0, 2.0, 4.0], "pmos": [0.4, 1.0, 2.0, 4.0]}
WIDTH = 10.0
VDS = 0.8
COLUMNS = ["vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth"]


def deck(device, length, corner):
    section, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm1.nsg13_hv_{device}"
    lines = [
        f"gm/id sweep {device} l={length}u {corner}",
        f".lib {KIT}/models/cornerMOShv.lib {section}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm1 d g 0 0 sg13_hv_{device} w={WIDTH}u l={length}u ng=1",
        ".control",
        "set num_threads=1",
        f"save v(g) @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]",
        f"dc vg 0 {sign * 2.0} {sign * 0.01}",
        f"wrdata table.txt abs(v(g)) abs(@{inst}[ids]) @{inst}[gm] @{inst}[gds] @{inst}[cgg] abs(@{inst}[vth])",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text):
    """wrdata repeats the sweep column before every vector: keep the first and every value."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(f) for f in fields]
        except ValueError as error:
            raise ValueError(f"unparsed line in sweep output: {line!r}") from error
        if len(numbers) != 12:
            raise ValueError(f"expected 12 columns, got {len(numbers)}: {line!r}")
        rows.append([numbers[1], numbers[3], numbers[5], numbers[7], numbers[9], numbers[11]])
    if not rows:
        raise ValueError("sweep output is empty")
    return np.array(rows)


def figures(raw, width_um):
    """Rows of vgs, id, gm, gds, cgg, vth into the table's columns, dropping unusable points."""
    vgs, ids, gm, gds, cgg, vth = raw.T
    keep = (ids > 0) & (gm > 0) & (gds > 0) & (cgg > 0)
    if not keep.any():
        raise ValueError("no operating point with positive current, gm, gds and cgg")
    vgs, ids, gm, gds, cgg, vth = (column[keep] for column in (vgs, ids, gm, gds, cgg, vth))
    return np.column_stack([vgs, ids / width_um, gm / ids, gm / gds, gm / (2 * math.pi * cgg), vth])


def sweep(device, length, corner, workdir):
    (workdir / "run.sp").write_text(deck(device, length, corner))
    shutil.copy(KIT / ".spiceinit", workdir / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=300)
    output = workdir / "table.txt"
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed for {device} l={length} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures(parse_wrdata(output.read_text()), WIDTH)


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path):
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {COLUMNS}")
        rows = [[float(value) for value in row] for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return np.array(rows)


def lookup(table, gm_id, column):
    """Value of a column where the table's gm/ID equals gm_id, on the falling branch above threshold."""
    table = table[np.argsort(table[:, COLUMNS.index("vgs")])]
    peak = int(np.argmax(table[:, COLUMNS.index("gm_id")]))
    falling = table[peak:]
    values = falling[:, COLUMNS.index("gm_id")]
    if not values.min() <= gm_id <= values.max():
        raise ValueError(f"gm/ID {gm_id} outside {values.min():.3g} to {values.max():.3g}")
    order = np.argsort(values)
    return float(np.interp(gm_id, values[order], falling[order, COLUMNS.index(column)]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corners:
        for device, lengths in LENGTHS.items():
            for length in lengths:
                with tempfile.TemporaryDirectory() as scratch:
                    table = sweep(device, length, corner, Path(scratch))
                path = out / f"{corner}_{device}_l{length:g}.csv"
                write_table(path, table)
                print(f"{path}: {len(table)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
