#!/usr/bin/env python3
"""Threshold-crossing walk and jitter of the port model over sensors, pulse widths, ranges and corners."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SENSORS_PF = (10, 22, 33, 47, 68, 100)
WIDTHS_NS = (1, 7, 15, 30)
FULL_SCALE = {"high": 60e-6, "low": 300e-6}
THRESHOLD = 0.030   # V above Z's rest, 10 % of the 300 mV full-scale output in either range

# time grid
STEP = 50e-12
POINTS = 8192
START = 40e-9
EDGE = 0.5e-9

# trigger windows and trials
QUIET = 20e-9
LISTEN = 50e-9
TRIALS = 200

COLUMNS = ("corner", "range", "csens_pf", "width_ns", "threshold_mv", "small_ua", "full_ua", "t_small_ns",
           "t_full_ns", "walk_ps", "jitter_small_ps", "jitter_full_ps", "false_triggers", "misses", "trials",
           "seed", "status", "reason")
PLOTTED = (("walk_ps", "walk (ps)"), ("jitter_small_ps", "jitter, small pulse (ps)"))


def grid():
    return np.arange(POINTS) * STEP


def pulse(time, amplitude, width):
    """Trapezoid whose half-amplitude width is the nominal width."""
    edges = [START, START + EDGE, START + width, START + width + EDGE]
    return np.interp(time, edges, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def transient(ports, range_name, amplitude, width):
    time = grid()
    return model.response(ports, range_name, time, pulse(time, amplitude, width))


def crossing_times(records):
    """First rise through the threshold within LISTEN after the start, from the start, NaN where there is none."""
    records = np.atleast_2d(records)
    first = round(START / STEP)
    last = round((START + LISTEN) / STEP)

    # the search begins one sample early so that a rise exactly at the start is seen
    window = records[:, first - 1:last + 1]
    above = window >= THRESHOLD
    rise = ~above[:, :-1] & above[:, 1:]
    found = rise.any(axis=1)
    index = rise.argmax(axis=1)

    rows = np.arange(records.shape[0])
    before = window[rows, index]
    after = window[rows, index + 1]
    fraction = (THRESHOLD - before) / (after - before)
    times = (index - 1 + fraction) * STEP
    return np.where(found, times, np.nan)


def false_triggers(records):
    first = round((START - QUIET) / STEP)
    last = round(START / STEP)
    return int(np.count_nonzero((records[:, first:last] >= THRESHOLD).any(axis=1)))


def seed_of(corner, range_name, csens_pf, width_ns):
    """Index of the case in the fixed loop order over every corner."""
    index = CORNERS.index(corner)
    index = index * len(model.RANGES) + model.RANGES.index(range_name)
    index = index * len(SENSORS_PF) + SENSORS_PF.index(csens_pf)
    return index * len(WIDTHS_NS) + WIDTHS_NS.index(width_ns)


def measure(ports, range_name, csens_pf, width_ns, seed, trials=TRIALS):
    """One record row for a corner's ports, with status and reason."""
    full = FULL_SCALE[range_name]
    row = {"range": range_name, "csens_pf": csens_pf, "width_ns": width_ns, "threshold_mv": THRESHOLD * 1e3,
           "full_ua": full * 1e6, "trials": trials, "seed": seed}
    csens = csens_pf * 1e-12
    try:
        sensor_ports = ports.with_sensor(csens)
    except model.PortDataError as error:
        return {**row, "status": "fail", "reason": str(error)}

    # noiseless, small pulse by scaling since the model is linear
    response = transient(sensor_ports, range_name, full, width_ns * 1e-9)
    peak = response.max()
    small = full * 2 * THRESHOLD / peak
    t_small, t_full = crossing_times(np.vstack([response * small / full, response]))
    row.update(small_ua=small * 1e6, t_small_ns=t_small * 1e9, t_full_ns=t_full * 1e9,
               walk_ps=(t_small - t_full) * 1e12)

    # noise records, one set for both amplitudes
    rng = np.random.default_rng(seed)
    noise = model.output_noise_records(sensor_ports, range_name, csens, grid(), trials, rng)
    times_small = crossing_times(noise + response * small / full)
    times_full = crossing_times(noise + response)
    triggers = false_triggers(noise)

    # a trial misses when either amplitude leaves the threshold uncrossed
    misses = int(np.count_nonzero(np.isnan(times_small) | np.isnan(times_full)))
    row.update(jitter_small_ps=spread(times_small) * 1e12, jitter_full_ps=spread(times_full) * 1e12,
               false_triggers=triggers, misses=misses)

    reasons = []
    if peak < 2 * THRESHOLD:
        reasons.append(f"full-scale peak {peak * 1e3:.4g} mV is under twice the threshold")
    if math.isnan(t_small) or math.isnan(t_full):
        reasons.append(f"no noiseless crossing within {LISTEN * 1e9:g} ns")
    if triggers:
        reasons.append(f"{triggers} false triggers")
    if misses:
        reasons.append(f"{misses} misses")
    return {**row, "status": "fail" if reasons else "pass", "reason": "; ".join(reasons)}


def spread(times):
    crossed = times[np.isfinite(times)]
    return float(np.std(crossed, ddof=1)) if crossed.size > 1 else math.nan


def cases(ports_by_corner, trials=TRIALS):
    rows = []
    for corner, ports in ports_by_corner.items():
        for range_name in model.RANGES:
            for csens_pf in SENSORS_PF:
                for width_ns in WIDTHS_NS:
                    seed = seed_of(corner, range_name, csens_pf, width_ns)
                    rows.append({"corner": corner, **measure(ports, range_name, csens_pf, width_ns, seed, trials)})
    return rows


# input

def load_corners(folder, corners):
    ports_by_corner = {}
    for corner in corners:
        ports_by_corner[corner] = model.load(Path(folder) / corner / "ports.json")
    return ports_by_corner


def chosen_corners(text):
    if text is None:
        return CORNERS
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        raise model.PortDataError(f"--corners '{text}': each must be one of {', '.join(CORNERS)}")
    return tuple(corner for corner in CORNERS if corner in names)


# output

def formatted(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.6g}"
    return value


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: formatted(value) for name, value in row.items()})


def summary(rows, corner):
    mine = [row for row in rows if row["corner"] == corner]
    passed = [row for row in mine if row["status"] == "pass"]
    line = f"{corner}: {len(mine)} cases, {len(passed)} pass, {len(mine) - len(passed)} fail"
    if passed:
        walks = [row["walk_ps"] for row in passed]
        jitters = [row["jitter_small_ps"] for row in passed]
        line += (f"; passing cases walk {min(walks):.0f} to {max(walks):.0f} ps, "
                 f"small-pulse jitter {min(jitters):.1f} to {max(jitters):.1f} ps")
    return line


def series(rows, range_name, width_ns, quantity, shown):
    """Points at the shown corner, whether each fails, and the spread over every corner."""
    points = []
    for csens_pf in SENSORS_PF:
        by_corner = {row["corner"]: row for row in rows
                     if (row["range"], row["width_ns"], row["csens_pf"]) == (range_name, width_ns, csens_pf)}
        values = [row.get(quantity, math.nan) for row in by_corner.values()]
        values = [value for value in values if not math.isnan(value)]
        value = by_corner[shown].get(quantity, math.nan) if shown in by_corner else math.nan
        if not math.isnan(value):
            points.append((csens_pf, value, by_corner[shown]["status"] == "fail", min(values), max(values)))
    return points


def panel(axis, rows, range_name, quantity, shown, banded):
    for width_ns, color in zip(WIDTHS_NS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        points = series(rows, range_name, width_ns, quantity, shown)
        passing = [(sensor, value) for sensor, value, fail, _, _ in points if not fail]
        axis.plot(*zip(*passing) if passing else ([], []), "o-", color=color, lw=1.2, ms=4, label=f"{width_ns} ns")
        for sensor, value, fail, _, _ in points:
            if fail:
                axis.plot(sensor, value, "o", color=color, ms=5, mfc="white")
        if banded and points:
            sensors, _, _, low, high = zip(*points)
            axis.fill_between(sensors, low, high, color=color, alpha=0.15, lw=0)
    axis.set_xscale("log")
    axis.set_xticks(SENSORS_PF, [str(value) for value in SENSORS_PF])
    axis.minorticks_off()
    axis.grid(True, alpha=0.3)


def plot(rows, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    shown = "tt" if "tt" in corners else corners[0]
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), dpi=100, sharex=True)
    for column, range_name in enumerate(model.RANGES):
        for line, (quantity, label) in enumerate(PLOTTED):
            panel(axes[line, column], rows, range_name, quantity, shown, len(corners) > 1)
            axes[line, column].set_ylabel(label)
        axes[0, column].set_title(f"{range_name} range, {FULL_SCALE[range_name] * 1e6:g} uA full scale", fontsize=9)
        axes[1, column].set_xlabel("sensor capacitance (pF)")
    axes[0, 0].legend(fontsize=7, title="pulse width", title_fontsize=7)

    where = f"lines at {shown}, bands over {', '.join(corners)}" if len(corners) > 1 else f"{shown} only"
    unmeasured = [str(csens_pf) for csens_pf in SENSORS_PF
                  if not any(row["corner"] == shown and row["csens_pf"] == csens_pf and "walk_ps" in row for row in rows)]
    if unmeasured:
        where += f", no port data at {', '.join(unmeasured)} pF"
    figure.suptitle(f"Walk and jitter at a {THRESHOLD * 1e3:g} mV threshold, model, {run}\n"
                    f"{where}, open markers are failing cases", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": "Generated by scripts/records.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Walk and jitter records of the port model")
    parser.add_argument("--ports", required=True, help="folder with one sub-folder per corner holding ports.json")
    parser.add_argument("--out", required=True, help="folder for records.csv")
    parser.add_argument("--corners", help="comma-separated subset of " + ",".join(CORNERS))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "walk_jitter.png"))
    parser.add_argument("--run", default="make model", help="run named in the plot's title")
    arguments = parser.parse_args(argv)

    try:
        ports_by_corner = load_corners(arguments.ports, chosen_corners(arguments.corners))
    except model.PortDataError as error:
        sys.exit(f"records: {error}")

    rows = cases(ports_by_corner)
    write_csv(rows, Path(arguments.out) / "records.csv")
    for corner in ports_by_corner:
        print(summary(rows, corner))
    failing = [row for row in rows if row["status"] == "fail"]
    for row in failing:
        print(f"fail {row['corner']} {row['range']} {row['csens_pf']} pF {row['width_ns']} ns: {row['reason']}")
    print(f"failing cases: {len(failing)} of {len(rows)}")
    if arguments.plot:
        plot(rows, Path(arguments.plot), arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
