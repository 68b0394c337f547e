#!/usr/bin/env python3
"""Sweep the core devices of the kit at tt and write their gm/ID tables."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx.measure import read_raw  # noqa: E402
from mamut_rx.tables import COLUMNS, FOLDER, table_path  # noqa: E402

# pfet_01v8_lvt has no model below L = 0.35 um, and nfet_03v3_nvt none above L = 0.908 um
LENGTHS = {
    "sky130_fd_pr__nfet_01v8": (0.15, 0.5, 1, 2),
    "sky130_fd_pr__pfet_01v8": (0.15, 0.5, 1, 2),
    "sky130_fd_pr__pfet_01v8_lvt": (0.35, 0.5, 1, 2),
    "sky130_fd_pr__nfet_01v8_lvt": (0.15, 0.5, 1, 2),
    "sky130_fd_pr__nfet_03v3_nvt": (0.5, 0.9),
}
TEMPS = (27, 125)
DRAIN_VOLTAGES = (0.3, 0.9)
GATE_STOP = 1.8
GATE_STEP = 0.01

# the native device already conducts at VGS = 0, so its sweep starts below
GATE_START = {"sky130_fd_pr__nfet_03v3_nvt": -0.6}

WIDTH = 5.0
PARAMETERS = ("id", "gm", "gds", "cgg", "vth", "vdsat")
MAX_JOBS = 3

DECK = """gm/ID sweep of {device} at L = {length} um and {temp} C
.lib {library} tt
.temp {temp}
xm1 d g 0 0 {device} w={width} l={length} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
vd d 0 0
vg g 0 0

.control
set num_threads=1
save {saves}
{sweeps}
write sweep.raw {plots}
.endc
.end
"""

# same start-up options as the kit's own spinit
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def library():
    if "PDK_ROOT" not in os.environ:
        sys.exit("tables: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        sys.exit(f"tables: {path} is missing")
    return path


def polarity(device):
    return -1 if "pfet" in device else 1


def deck(device, length, temp):
    sign = polarity(device)
    instance = f"m.xm1.m{device}"
    sweeps = []
    for vds in DRAIN_VOLTAGES:
        sweeps.append(f"alter vd {sign * vds}")
        sweeps.append(f"dc vg {sign * GATE_START.get(device, 0)} {sign * GATE_STOP} {sign * GATE_STEP}")
    return DECK.format(
        device=device, length=length, temp=temp, library=library(), width=WIDTH,
        area=WIDTH * 0.29, perimeter=2 * (WIDTH + 0.29),
        saves=" ".join(f"@{instance}[{parameter}]" for parameter in PARAMETERS),
        sweeps="\n".join(sweeps),
        plots=" ".join(f"dc{index}.all" for index in range(1, len(DRAIN_VOLTAGES) + 1)),
    )


def vector(plot, device, parameter):
    # ngspice wraps some of them, as in i(@m.xm1.m...[id])
    key = f"@m.xm1.m{device}[{parameter}]"
    for name in plot.variables:
        if key in name:
            return plot[name]
    raise RuntimeError(f"{device}: ngspice gave no {key} (it gave {', '.join(plot.variables)})")


def sweep(device, length, temp):
    with tempfile.TemporaryDirectory(prefix="tables_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.sp").write_text(deck(device, length, temp))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
            raise RuntimeError(f"ngspice failed on {device} L = {length} at {temp} C:\n{log[-2000:]}")
        plots = read_raw(folder / "sweep.raw")

    sign = polarity(device)
    rows = []
    for vds, plot in zip(DRAIN_VOLTAGES, plots, strict=True):
        values = {parameter: np.abs(vector(plot, device, parameter)) for parameter in PARAMETERS}
        current = values["id"]
        rows.append(np.column_stack([
            np.full(current.size, temp),
            np.round(sign * plot.scale, 6) + 0.0,
            np.full(current.size, vds),
            current / WIDTH,
            values["gm"] / current,
            values["gm"] / values["gds"],
            values["gm"] / (2 * math.pi * values["cgg"]),
            values["vth"],
            values["vdsat"],
        ]))
    return np.vstack(rows)


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    arguments = parser.parse_args()
    library()

    runs = [(device, length, temp) for device, lengths in LENGTHS.items() for length in lengths for temp in TEMPS]
    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, MAX_JOBS))) as pool:
        results = dict(zip(runs, pool.map(lambda run: sweep(*run), runs)))

    for device, lengths in LENGTHS.items():
        for length in lengths:
            rows = np.vstack([results[device, length, temp] for temp in TEMPS])
            path = table_path(device, length, arguments.out)
            write_table(path, rows)
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
