"""gm/ID lookup on the device tables that scripts/tables.py writes."""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent.parent / "build" / "tables"
COLUMNS = ("temp", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat")


def table_path(device, length, folder=FOLDER):
    return Path(folder) / f"{device}_{format(length, 'g').replace('.', 'p')}.csv"


@lru_cache(maxsize=None)
def _load(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {column: np.array([float(row[column]) for row in rows]) for column in COLUMNS}


def curve(device, length, temp=27, vds=0.9, folder=FOLDER):
    path = table_path(device, length, folder)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (make tables writes it)")
    table = _load(path)
    chosen = np.isclose(table["temp"], temp) & np.isclose(table["vds"], vds)
    if not chosen.any():
        raise ValueError(f"{path.name} has no sweep at {temp} C and VDS = {vds} V")
    order = np.argsort(table["vgs"][chosen])
    return {column: values[chosen][order] for column, values in table.items()}


def _branch(gm_id):
    # Walking down from the top VGS, gm/ID climbs to its weak-inversion peak. Short PMOS devices dip
    # and climb again at low current, so the walk stops at the first real dip and each gm/ID keeps one bias.
    start = len(gm_id) - 1
    peak = gm_id[start]
    while start > 0 and gm_id[start - 1] >= 0.99 * peak:
        start -= 1
        peak = max(peak, gm_id[start])
    return start, np.maximum.accumulate(gm_id[start:][::-1])


def lookup(device, length, column, gm_id, temp=27, vds=0.9, folder=FOLDER):
    sweep = curve(device, length, temp, vds, folder)
    start, branch = _branch(sweep["gm_id"])
    values = sweep[column][start:][::-1]
    if not branch[0] <= gm_id <= branch[-1]:
        raise ValueError(f"gm/ID = {gm_id} is outside {branch[0]:.3g} to {branch[-1]:.3g} for {device} at L = {length}")
    if column == "id_per_um":
        return float(np.exp(np.interp(gm_id, branch, np.log(values))))
    return float(np.interp(gm_id, branch, values))


def width_for(device, length, gm_id, current, temp=27, vds=0.9, folder=FOLDER):
    """Width in um that carries current (A) at the given gm/ID."""
    return current / lookup(device, length, "id_per_um", gm_id, temp, vds, folder)


def gm_id_at(device, length, id_per_um, temp=27, vds=0.9, folder=FOLDER):
    sweep = curve(device, length, temp, vds, folder)
    density = np.log(sweep["id_per_um"])
    if not density[0] <= np.log(id_per_um) <= density[-1]:
        raise ValueError(f"{id_per_um:.3g} A/um is outside the sweep of {device} at L = {length}")
    return float(np.interp(np.log(id_per_um), density, sweep["gm_id"]))
