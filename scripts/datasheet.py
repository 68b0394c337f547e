#!/usr/bin/env python3
"""The channel's datasheet, from the CI sign-off runs, the supply-rejection run, the model's records and the discriminator's runs."""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx import measure, model  # noqa: E402

LIMITS = ROOT / "signoff" / "mamut_rx.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CI_RUN = "signoff run signoff/mamut_rx.toml"
PSR_RUN = "signoff sim signoff/mamut_rx.toml psr"
MODEL_RUN = "make model"
PIXEL_CONFIG = ROOT / "signoff" / "mamut_rx_pixel.toml"
PIXEL_RUN = "signoff run signoff/mamut_rx_pixel.toml"
DISC_RUN = "signoff sim signoff/rx_disc.toml disc"
WALK_RUN = "signoff sim signoff/mamut_rx_pixel.toml walk"
CODES = (2, 10, 31)
DARK_LEVELS = ("0.84", "1.3")
WALK_FIGURES = ("walk_ns", "delay_full_ns", "delay_small_ns", "noise_z_mv", "jitter_small_ps", "jitter_full_ps")
PULSE_START = 0.3e-6
PSR_FIGURES = ("psr_1meg_a_per_v", "psr_10meg_a_per_v")
RINGING_FIGURES = ("overshoot_high_pct", "undershoot_high_pct", "overshoot_low_pct", "undershoot_low_pct")
RECORD_COLUMNS = ("corner", "range", "csens_pf", "width_ns", "threshold_mv", "small_ua", "full_ua", "t_small_ns",
                  "t_full_ns", "walk_ps", "jitter_small_ps", "jitter_full_ps", "false_triggers", "misses", "trials",
                  "seed", "status", "reason")
RECORD_SETTINGS = ("csens_pf", "width_ns", "threshold_mv", "small_ua", "full_ua")
RECORD_TIMES = ("t_small_ns", "t_full_ns", "walk_ps", "jitter_small_ps", "jitter_full_ps")
RECORD_COUNTS = ("false_triggers", "misses", "trials", "seed")
TRANSISTOR_ARRAYS = ("freq_hz", "in_a")
TRANSISTOR_NUMBERS = ("in_10meg_pa", "zt_1meg_ohm", "bw_high_mhz", "bw_low_mhz")
PLOTS = {
    "transimpedance": "datasheet_transimpedance.png",
    "noise": "datasheet_noise.png",
    "pulses": "datasheet_pulses.png",
    "walk_jitter": "walk_jitter.png",
    "layout": "layout_core.png",
    "delay": "datasheet_delay.png",
}

# rows whose source differs from the rest of the CI run
SOURCES = {
    "power": "extracted layout (specified on the typical schematic)",
    "model_noise": "model against extracted layout",
}


class DatasheetError(Exception):
    """An input that is missing, garbled or at odds with another."""


# Numbers

def number(value, digits=4):
    """value to digits significant figures, in plain notation unless it is very large or small."""
    value = float(value)
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    if not 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    rounded = float(f"{value:.{digits}g}")
    text = f"{rounded:.{max(0, digits - 1 - math.floor(math.log10(abs(rounded))))}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def scaled(values, unit):
    """A prefix for unit that puts the largest of values between 1 and 1000, and the factor that goes with it."""
    largest = max((abs(value) for value in values if math.isfinite(value)), default=0)
    for prefix, factor in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if largest >= factor:
            return prefix + unit, factor
    return "f" + unit, 1e-15


def place(where):
    match = re.fullmatch(r"(\S+) csens=(\S+)", where)
    if match:
        return f"{match[1]}, {number(float(match[2]) * 1e12)} pF sensor"
    return where


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Inputs

def required_inputs(ci, psr, records, plots, corners):
    spec = ci / "spec"
    inputs = [(LIMITS, "limits"), (PENDING, "open items"), (spec / "values.csv", "CI values"),
              (spec / "table.md", "CI table"), (records, "model records from make model"),
              (psr, "supply-rejection run"), (plots / PLOTS["walk_jitter"], "walk and jitter plot from make model"),
              (plots / PLOTS["layout"], "layout plot from make plots")]
    for corner in corners:
        inputs += [(spec / "ac" / corner / "ac.raw", "ac run"),
                   (spec / "pulse" / corner / "pulse_high.raw", "pulse run"),
                   (spec / "pulse" / corner / "pulse_low.raw", "pulse run"),
                   (spec / "pulse" / corner / "post.log", "pulse figures"),
                   (spec / "follower" / corner / "follower.raw", "follower run"),
                   (spec / "model" / corner / "ports.json", "port runs of the model bench")]
        if psr.is_dir():
            inputs.append((psr / "spec" / "psr" / corner / "run.log", "supply-rejection run"))
    return inputs


def pixel_inputs(pixel, disc, walk, corners):
    inputs = [(PIXEL_CONFIG, "pixel configuration"), (pixel / "spec" / "values.csv", "pixel CI values")]
    for corner in corners:
        inputs.append((walk / "spec" / "walk" / corner / "run.log", "walk run"))
        for level in DARK_LEVELS:
            inputs.append((disc / "spec" / "disc" / f"{corner}_zdark_{level}" / "run.log", "discriminator run"))
    return inputs


def check_inputs(inputs):
    missing = [f"{shown(path)} ({what})" for path, what in inputs if not Path(path).exists()]
    if missing:
        raise DatasheetError(f"{len(missing)} input{'s' * (len(missing) > 1)} missing: " + ", ".join(missing))


def load_limits(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: not readable ({error})") from None
    corners, rows = limits.get("corner", []), limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] entries")
    return corners, rows


def load_pending(path=PENDING):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def read_values(path):
    """{row: [(where, value)]} from a sign-off values.csv, failing on any line without a number."""
    found = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        absent = [column for column in ("row", "where", "value", "unit") if column not in (reader.fieldnames or [])]
        if absent:
            raise DatasheetError(f"{path}: no column {', '.join(absent)}")
        for line, entry in enumerate(reader, start=2):
            name, where, text = entry["row"], entry["where"], (entry["value"] or "").strip()
            if not name or not where:
                raise DatasheetError(f"{path} line {line}: no row name or no place")
            if not text:
                raise DatasheetError(f"{path} line {line}: row {name} at {where} has no value")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {line}: row {name} at {where} has value {text!r}, not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line}: row {name} at {where} has value {text!r}, not a number")
            found.setdefault(name, []).append((where, value))
    return found


def read_table(path):
    """{row text: {column: cell}} from the table.md that sign-off writes."""
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if not cells or cells[0] != header:
        raise DatasheetError(f"{path}: header is not {' | '.join(header)}")
    rows = {}
    for row in cells[2:]:
        if len(row) != len(header):
            raise DatasheetError(f"{path}: line '{' | '.join(row)[:60]}' has {len(row)} cells, not {len(header)}")
        rows[row[0]] = dict(zip(header, row))
    return rows


def figures(path, names):
    """{name: value} from the 'name = value' lines of a log, each name exactly once or with one value."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {match[1]} is {match[2]}")
        if match[1] in found and found[match[1]] != value:
            raise DatasheetError(f"{path}: {match[1]} is given twice, as {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    absent = [name for name in names if name not in found]
    if absent:
        raise DatasheetError(f"{path}: no line {', '.join(absent)}")
    return found


def read_thresholds(pixel, corners):
    """{code: {corner: sensor current in uA}} from the pixel's CI run."""
    values = read_values(pixel / "spec" / "values.csv")
    found = {}
    for code in CODES:
        entries = dict(values.get(f"threshold_{code}", []))
        found[code] = {}
        for corner in corners:
            key = f"{corner} thr={code}"
            if key not in entries:
                raise DatasheetError(f"{shown(pixel)}: no threshold_{code} at {corner}")
            found[code][corner] = entries[key]
    return found


def read_pixel_train(pixel, corners):
    """(corner, residual in %) of the worst gap in the pixel's CI run, over every corner."""
    values = read_values(pixel / "spec" / "values.csv").get("pixel_train_residual", [])
    absent = [corner for corner in corners if corner not in {where for where, _ in values}]
    if absent:
        raise DatasheetError(f"{shown(pixel)}: no pixel_train_residual at {', '.join(absent)}")
    return worst_of(pixel_rows()["pixel_train_residual"], [entry for entry in values if entry[0] in corners])


def pixel_rows():
    return {row["name"]: row for row in tomllib.loads(PIXEL_CONFIG.read_text())["spec"]}


def pixel_limits():
    rows = pixel_rows()
    return {code: (rows[f"threshold_{code}"]["min"], rows[f"threshold_{code}"]["max"]) for code in CODES}


def read_delays(path):
    """[(overdrive in mV, delay in ns)] from a disc run's log, in the order the bench ran them."""
    pairs, overdrive = [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(overdrive_mv|delay_ns)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        if match[1] == "overdrive_mv":
            if overdrive is not None:
                raise DatasheetError(f"{path}: no delay for an overdrive of {overdrive:g} mV")
            # the bench echoes its loop value as written, 5m for 5 mV
            text = match[2]
            try:
                overdrive = float(text[:-1]) if text.endswith("m") else float(text) * 1e3
            except ValueError:
                raise DatasheetError(f"{path}: overdrive {text!r} is not a number") from None
        else:
            if overdrive is None:
                raise DatasheetError(f"{path}: a delay before any overdrive")
            try:
                delay = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: delay {match[2]!r} is not a number") from None
            pairs.append((overdrive, delay))
            overdrive = None
    if overdrive is not None:
        raise DatasheetError(f"{path}: no delay for an overdrive of {overdrive:g} mV")
    if not pairs:
        raise DatasheetError(f"{path}: no delay against overdrive")
    return pairs


def read_disc(disc, corners):
    return {corner: {level: read_delays(disc / "spec" / "disc" / f"{corner}_zdark_{level}" / "run.log")
                     for level in DARK_LEVELS} for corner in corners}


def read_walk(walk, corners):
    return {corner: figures(walk / "spec" / "walk" / corner / "run.log", WALK_FIGURES) for corner in corners}


def read_psr(psr, corners):
    return {corner: figures(psr / "spec" / "psr" / corner / "run.log", PSR_FIGURES) for corner in corners}


def read_ringing(ci, corners):
    return {corner: figures(ci / "spec" / "pulse" / corner / "post.log", RINGING_FIGURES) for corner in corners}


def read_ports(ci, corners):
    """{corner: (Ports, transistors entry)} from each corner's ports.json."""
    found = {}
    for corner in corners:
        path = ci / "spec" / "model" / corner / "ports.json"
        try:
            data = model.read(path)
            ports = model.from_dict(data, str(path))
        except model.PortDataError as error:
            raise DatasheetError(str(error)) from None
        if data.get("corner") != corner:
            raise DatasheetError(f"{path}: written for corner {data.get('corner')!r}, not {corner}")
        for key in ("vdd", "temp_c", "csens_f"):
            if not isinstance(data.get(key), (int, float)):
                raise DatasheetError(f"{path}: no number {key}")
        found[corner] = (ports, data, transistors(data, path))
    return found


def transistors(data, path):
    entry = data.get("transistors")
    if not isinstance(entry, dict):
        raise DatasheetError(f"{path}: no 'transistors' entry")
    result = {}
    try:
        for key in TRANSISTOR_ARRAYS:
            result[key] = np.asarray(entry[key], dtype=float)
        for key in TRANSISTOR_NUMBERS:
            result[key] = float(entry[key])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: transistors entry has no readable {error}") from None
    arrays = [result[key] for key in TRANSISTOR_ARRAYS]
    if arrays[0].ndim != 1 or arrays[0].size < 2 or any(array.shape != arrays[0].shape for array in arrays):
        raise DatasheetError(f"{path}: transistors arrays differ in length or have under two points")
    if any(not np.all(np.isfinite(array)) or np.any(array <= 0) for array in arrays):
        raise DatasheetError(f"{path}: a transistors array holds a value that is not a positive number")
    return result


def read_records(path):
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        absent = [column for column in RECORD_COLUMNS if column not in (reader.fieldnames or [])]
        if absent:
            raise DatasheetError(f"{path}: no column {', '.join(absent)}")
        records = []
        for line, entry in enumerate(reader, start=2):
            records.append(record(entry, f"{path} line {line}"))
    if not records:
        raise DatasheetError(f"{path}: no records")
    return records


def record(entry, where):
    result = {key: (entry[key] or "").strip() for key in RECORD_COLUMNS}
    if not result["corner"] or result["range"] not in model.RANGES or not result["status"]:
        raise DatasheetError(f"{where}: needs a corner, a range of high or low, and a status")
    passed = result["status"] == "pass"
    for key in RECORD_SETTINGS + RECORD_TIMES + RECORD_COUNTS:
        text = result[key]
        # a failing case may lack its crossing times, because the threshold was never crossed
        if key in RECORD_TIMES and not passed and text.lower() in ("", "nan"):
            result[key] = math.nan
            continue
        try:
            result[key] = int(text) if key in RECORD_COUNTS else float(text)
        except ValueError:
            raise DatasheetError(f"{where}: {key} is {text!r}, not a number") from None
        if not math.isfinite(result[key]):
            raise DatasheetError(f"{where}: {key} is {text!r} in a passing case")
    return result


def read_ac(ci, corners):
    found = {}
    for corner in corners:
        path = ci / "spec" / "ac" / corner / "ac.raw"
        try:
            sweep = measure.read_raw(path)[0]
            found[corner] = (sweep.scale, sweep.vector("zt_high"), sweep.vector("zt_low"))
        except (measure.RawFileError, KeyError, IndexError) as error:
            raise DatasheetError(f"{path}: {error}") from None
    return found


# the follower bench's four points, as benches/follower.sp names its vectors
FOLLOWER_POINTS = {"high_rest": "high range, no current from Y", "high_full": "high range, 60 uA drawn from Y",
                   "low_rest": "low range, no current from Y", "low_full": "low range, 300 uA drawn from Y"}


def read_follower(ci, corners):
    """{corner: {point: phase margin in deg}} from the follower bench's raw files."""
    found = {}
    for corner in corners:
        path = ci / "spec" / "follower" / corner / "follower.raw"
        try:
            found[corner] = measure.injected_margins(measure.read_raw(path)[0])
        except (measure.RawFileError, KeyError, IndexError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        if set(found[corner]) != set(FOLLOWER_POINTS):
            raise DatasheetError(f"{path}: points {', '.join(found[corner])}, not {', '.join(FOLLOWER_POINTS)}")
    return found


def follower_point(margins, where, value):
    """The range and current of the follower row's worst value, which the raw files must give as values.csv does."""
    if where not in margins:
        raise DatasheetError(f"the follower row's worst is at {where}, which has no follower run")
    point = min(margins[where], key=margins[where].get)
    if f"{margins[where][point]:.5g}" != f"{value:.5g}":
        raise DatasheetError(f"the follower runs give {margins[where][point]:.5g} deg at {where}, "
                             f"values.csv {value:.5g}")
    return FOLLOWER_POINTS[point]


def read_pulses(ci, corners):
    """{corner: {range: (time from the pulse start in s, Z above its baseline in V, peak input in A)}}."""
    found = {}
    for corner in corners:
        found[corner] = {}
        for range_name in model.RANGES:
            path = ci / "spec" / "pulse" / corner / f"pulse_{range_name}.raw"
            try:
                run = measure.read_raw(path)[0]
                time, z, current = run.scale, run.vector("z"), run.vector("iin")
                base = measure.mean_over(time, z, PULSE_START - 0.1e-6, PULSE_START)
            except (measure.RawFileError, KeyError, IndexError, ValueError) as error:
                raise DatasheetError(f"{path}: {error}") from None
            found[corner][range_name] = (time - PULSE_START, z - base, float(np.max(current)))
    return found


# Specification rows

def limits_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at {word} {row[key]:g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words)


def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row], default=0)


def worst_of(row, values):
    """(where, value) closest to failing the row's limits, taking each limit's side with measure.worst."""
    picks = []
    for sense in ("min", "max"):
        if sense not in row:
            continue
        extremes = {}
        for where, value in values:
            if where not in extremes or (value < extremes[where]) == (sense == "min"):
                extremes[where] = value
        where, value = measure.worst(extremes, sense)
        picks.append((margin(row, value), where, value))
    if not picks:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    _, where, value = min(picks, key=lambda pick: pick[0])
    return where, value


def spec_rows(rows, values, signed, pending, table_path="table.md"):
    """Each limits row with its worst value, checked against the table that sign-off wrote."""
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the limits file lacks: {', '.join(unknown)}")
    result = []
    for row in rows:
        text = row.get("about") or row["name"]
        if text not in signed:
            raise DatasheetError(f"{table_path} has no line for row {row['name']} ({text})")
        theirs = signed[text]
        entry = {"row": row, "text": text, "source": SOURCES.get(row["name"], "extracted layout")}
        if row["name"] not in values:
            if theirs["Worst"]:
                raise DatasheetError(f"{table_path} gives row {row['name']} a worst of {theirs['Worst']}, "
                                     "but values.csv has no value for it")
            entry.update(where=None, value=None, status="not measured",
                         reason=pending.get(f"mamut_rx:spec:{row['name']}"))
            result.append(entry)
            continue
        where, value = worst_of(row, values[row["name"]])
        if theirs["Worst"] != f"{value:.5g}" or theirs["Where"] != where:
            raise DatasheetError(f"row {row['name']}: worst is {value:.5g} at {where} from values.csv, "
                                 f"but {table_path} gives {theirs['Worst'] or 'none'} at {theirs['Where'] or 'nowhere'}")
        status = "met" if margin(row, value) >= 0 else "missed"
        entry.update(where=where, value=value, status=status + " (stretch)" * bool(row.get("stretch")))
        result.append(entry)
    return result


# Plots

def plot_transimpedance(ac, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for axis, range_name, nominal in ((axes[0], "high", "5 kOhm"), (axes[1], "low", "1 kOhm")):
        for corner, (freq, high, low) in ac.items():
            response = high if range_name == "high" else low
            axis.semilogx(freq, 20 * np.log10(np.abs(response)), label=corner)
        axis.set_title(f"{range_name} range ({nominal})", fontsize=9)
        axis.set_xlim(1e5, 1e10)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylim(20, 80)
    axes[0].set_ylabel("Z over sensor current (dB Ohm)")
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Transimpedance, 33 pF sensor, extracted layout, {CI_RUN}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_noise(ports, path):
    figure, axis = plt.subplots(figsize=(9, 4), dpi=100)
    for index, (corner, (channel, data, transistor)) in enumerate(ports.items()):
        color = f"C{index}"
        freq = transistor["freq_hz"]
        predicted = model.input_noise(channel, freq, "high", data["csens_f"])
        axis.loglog(freq, transistor["in_a"] * 1e12, color=color, label=f"{corner} transistors")
        axis.loglog(freq, predicted * 1e12, "--", color=color, label=f"{corner} model")
    axis.plot([10e6], [10], "kv", label="limit at 10 MHz")

    # the input-referred noise climbs steeply past the bandwidth, so the view stops at 100 MHz
    axis.set_xlim(1e5, 1e8)
    axis.set_ylim(1, 100)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.set_title(f"High range, 33 pF sensor: transistors (.noise) and model, extracted layout, {CI_RUN}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_pulses(pulses, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for axis, range_name, nominal in ((axes[0], "high", 5000), (axes[1], "low", 1000)):
        peak = 0.0
        for corner, runs in pulses.items():
            time, above, peak = runs[range_name]
            chosen = (time > -10e-9) & (time < 60e-9)
            axis.plot(time[chosen] * 1e9, above[chosen] * 1e3, lw=0.9, label=corner)
        axis.axhline(peak * nominal * 1e3, color="k", ls=":", lw=0.8)
        axis.set_title(f"{range_name} range, {number(peak * 1e6, 3)} uA for 7 ns", fontsize=9)
        axis.set_xlabel("time from pulse start (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Z above its baseline (mV)")
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Pulse responses, dotted at the nominal level, extracted layout, {CI_RUN}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Sections

def header(args, date):
    return [f"Generated by scripts/datasheet.py from the CI run in {shown(args.ci)} ({CI_RUN}, values.csv of {date}), "
            f"the supply-rejection run in {shown(args.psr)} ({PSR_RUN}), the model records in {shown(args.records)} "
            f"({MODEL_RUN}), the pixel's CI run in {shown(args.pixel)} ({PIXEL_RUN}), the discriminator's delay run "
            f"in {shown(args.disc)} ({DISC_RUN}) and the walk run in {shown(args.walk)} ({WALK_RUN}). "
            "Edit the script, not this file.", ""]


def introduction():
    return [
        "# mamut-rx receive channel", "",
        "mamut-rx is one receive channel for an automotive lidar chip on SKY130. A silicon photomultiplier (SiPM) "
        "drives the current input Y, and a second-generation voltage conveyor (VCII) used as a transimpedance "
        "amplifier turns the photocurrent into a voltage at Z, which drives a 0.5 pF comparator input. Y is held at "
        "VREF by a regulated input, a cascoded mirror copies the sensor current to the high-impedance node X, a "
        "resistor string turns it into a voltage and a super source follower buffers X to Z.", "",
        "RANGE selects one of two ranges. The high range (RANGE = 1) uses 5 kOhm for a 60 uA full scale, and the low "
        "range (RANGE = 0) uses 1 kOhm for 300 uA, so both give about 300 mV at Z at full scale. The channel is "
        "designed for a 33 pF SiPM and works with 10 to 100 pF at Y.", "",
    ]


def pins():
    rows = [("VDD", "supply", "1.7 to 1.9 V"),
            ("VSS", "supply", "ground"),
            ("Y", "input", "sensor current, drawn out of the pin, 60 uA full scale in the high range, 300 uA in the low range"),
            ("Z", "output", "X plus the follower's VSG, into 0.5 pF"),
            ("RANGE", "input", "1 for 5 kOhm, 0 for 1 kOhm"),
            ("VREF", "input", "0.6 V reference for the Y loop and the range string"),
            ("IBIAS", "input", "20 uA into the pin")]
    return ["## Pins", "", *table(("Pin", "Direction", "Function"), rows), ""]


def conditions(corners):
    rows = [("Supply VDD", "1.7", "1.8", "1.9", "V"),
            ("Temperature", "-40", "27", "125", "C"),
            ("IBIAS, into the pin", "", "20", "", "uA"),
            ("VREF", "", "0.6", "", "V"),
            ("Sensor capacitance at Y", "10", "33", "100", "pF"),
            ("Load at Z", "", "0.5", "", "pF"),
            ("Sensor current, high range", "0", "", "60", "uA"),
            ("Sensor current, low range", "0", "", "300", "uA")]
    corner_rows = [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                    corner.get("res", "typical")) for corner in corners]
    return ["## Operating conditions", "", *table(("Parameter", "Min", "Typ", "Max", "Unit"), rows), "",
            "Every figure below is taken at the five locked corners of the specification, where resistors and "
            "capacitors move together with the transistors.", "",
            *table(("Corner", "Transistors", "VDD (V)", "Temperature (C)", "Resistors and capacitors"), corner_rows), ""]


def specification(entries, date):
    rows = []
    for entry in entries:
        row = entry["row"]
        unit = f" {row['unit']}" if row.get("unit") else ""
        if entry["value"] is None:
            rows.append((entry["text"], limits_text(row), "not measured", "-", entry["status"], entry["source"]))
        else:
            rows.append((entry["text"], limits_text(row), number(entry["value"]) + unit, place(entry["where"]),
                         entry["status"], entry["source"]))
    lines = ["## Specification", "",
             f"Extracted layout, {CI_RUN} (the CI run of {date}). Every row simulates rx_core as Magic extracts it "
             "from the drawn layout, with capacitance only. Worst is the value closest to failing over the five "
             "corners, and over the mismatch samples where a row has them.", "",
             *table(("Row", "Limit", "Worst", "Where", "Status", "Source"), rows), "",
             "Power is specified on the typical schematic, but it is measured on the same extracted netlist as "
             "every other row. The train row drives full-scale pulses, 60 uA in the high range and 300 uA in the "
             "low range, 10 ns long with 0.5 ns edges every 20 ns. Every bench feeds exactly 20 uA into IBIAS.", ""]
    for entry in entries:
        if entry["value"] is None:
            reason = (f"because {entry['reason']} (signoff/pending)" if entry["reason"]
                      else "and signoff/pending gives no reason")
            lines += [f"The row {entry['row']['name']} ({entry['text']}) is not measured in this run, {reason}.", ""]
    return lines


def port_values(channel, data, transistor):
    """(parameter, unit, text) for one corner's ports and the model and transistor figures beside them."""
    noise = model.input_noise(channel, np.array([10e6]), "high", data["csens_f"])[0]
    return [
        ("Supply, temperature", "V, C", f"{data['vdd']:g}, {data['temp_c']:g}"),
        ("beta0, current gain Y to X", "", number(channel.beta0)),
        ("p_beta, its pole", "MHz", number(channel.p_beta / 1e6)),
        ("alpha0, voltage gain X to Z", "", number(channel.alpha0)),
        ("p_alpha, its pole", "MHz", number(channel.p_alpha / 1e6)),
        ("r_y, resistance at Y", "Ohm", number(channel.r_y)),
        ("r_x, resistance at X", "MOhm", number(channel.r_x / 1e6)),
        ("C_x, capacitance at X", "fF", number(channel.c_x * 1e15)),
        ("String, high range", "kOhm", number(channel.r_string["high"] / 1e3)),
        ("String capacitance, high range", "fF", number(channel.c_string["high"] * 1e15)),
        ("String, low range", "kOhm", number(channel.r_string["low"] / 1e3)),
        ("String capacitance, low range", "fF", number(channel.c_string["low"] * 1e15)),
        ("High-range bandwidth, model", "MHz", number(model.bandwidth_hz(channel, "high") / 1e6)),
        ("High-range bandwidth, transistors", "MHz", number(transistor["bw_high_mhz"])),
        ("Low-range bandwidth, model", "MHz", number(model.bandwidth_hz(channel, "low") / 1e6)),
        ("Low-range bandwidth, transistors", "MHz", number(transistor["bw_low_mhz"])),
        ("Noise at 10 MHz, model", "pA/rtHz", number(noise * 1e12)),
        ("Noise at 10 MHz, transistors", "pA/rtHz", number(transistor["in_10meg_pa"])),
    ]


def port_table(ports):
    columns = {corner: port_values(*found) for corner, found in ports.items()}
    first = next(iter(columns.values()))
    rows = [(name, unit, *(column[index][2] for column in columns.values()))
            for index, (name, unit, _) in enumerate(first)]
    return table(("Parameter", "Unit", *columns), rows)


def port_section(ports):
    sensors = sorted({number(data["csens_f"] * 1e12) for _, data, _ in ports.values()})
    return ["## Port parameters", "",
            f"Extracted layout, port runs of the model bench in {CI_RUN}. The conveyor's ports are taken with the "
            f"string off X and a {' or '.join(sensors)} pF sensor at Y, and the model (mamut_rx/model.py) adds the "
            "string back as the load at X. The model rows evaluate it on these parameters, and the transistors rows "
            "come from the whole channel at the same corner. Noise is input-referred, in the high range.", "",
            *port_table(ports), ""]


def psr_section(psr):
    values = [value for corner in psr.values() for value in corner.values()]
    unit, factor = scaled(values, "A/V")
    rows = [(corner, number(figures_["psr_1meg_a_per_v"] / factor), number(figures_["psr_10meg_a_per_v"] / factor))
            for corner, figures_ in psr.items()]
    lines = ["## Supply rejection", "",
             f"Extracted layout, {PSR_RUN}. The figure is the sensor current at Y that gives the same output as "
             "1 V of sine on VDD, in the high range.", "",
             *table(("Corner", f"1 MHz ({unit})", f"10 MHz ({unit})"), rows), ""]
    if "tt" in psr:
        ripple = abs(psr["tt"]["psr_10meg_a_per_v"]) * 10e-3
        example, example_factor = scaled([ripple], "A")
        lines += [f"For example, 10 mV of ripple at 10 MHz on VDD at tt looks like {number(ripple / example_factor, 3)} "
                  f"{example} of sensor current, against 60 uA of full scale in the high range.", ""]
    return lines


def ringing_section(ringing, pulses):
    rows = [(corner, *(number(values[name], 3) for name in RINGING_FIGURES)) for corner, values in ringing.items()]
    first = next(iter(pulses.values()))
    high, low = (number(first[name][2] * 1e6, 3) for name in model.RANGES)
    return ["## Ringing", "",
            f"Extracted layout, pulse bench of {CI_RUN}. A 7 ns pulse of {high} uA in the high range or {low} uA in "
            "the low range drives Y. Overshoot is the peak above the level that the pulse would give at DC through "
            "the nominal 5 kOhm or 1 kOhm, so the resistors' own spread shows up as overshoot at the ss corners "
            "(resistors high) and is hidden at the ff corners. Undershoot is the deepest dip below the baseline "
            "after the peak. Both are in percent of that level.", "",
            *table(("Corner", "High range overshoot (%)", "High range undershoot (%)", "Low range overshoot (%)",
                    "Low range undershoot (%)"), rows), ""]


def worst_record(records, key):
    """(corner, record) with the largest magnitude of key, or None when every value is missing."""
    found = {entry["corner"]: entry for entry in records if math.isfinite(entry[key])}
    if not found:
        return None
    corner, _ = measure.worst({corner: abs(entry[key]) for corner, entry in found.items()}, "max")
    return corner, found[corner]


def spread(records, key, unit, digits=3):
    values = sorted({entry[key] for entry in records if math.isfinite(entry[key])})
    if not values:
        raise DatasheetError(f"records: no {key} in any case")
    if values[0] == values[-1]:
        return f"{number(values[0], digits)} {unit}"
    return f"{number(values[0], digits)} to {number(values[-1], digits)} {unit}"


def times(value):
    return number(value, 3) if math.isfinite(value) else "none"


def shortfall(ports):
    """Least and most that the model's high-range bandwidth falls under the transistors', in percent."""
    shares = [100 * (1 - model.bandwidth_hz(channel, "high") / 1e6 / transistor["bw_high_mhz"])
              for channel, _, transistor in ports.values()]
    return min(shares), max(shares)


def records_section(records, bandwidth_shortfall):
    cases = {}
    for entry in records:
        cases.setdefault((entry["range"], entry["csens_pf"], entry["width_ns"]), []).append(entry)
    corners = list(dict.fromkeys(entry["corner"] for entry in records))

    rows = []
    order = sorted(cases, key=lambda case: (model.RANGES.index(case[0]), case[1], case[2]))
    for range_name, csens, width in order:
        group = cases[(range_name, csens, width)]
        typical = [entry for entry in group if entry["corner"] == "tt"]
        if len(typical) != 1:
            raise DatasheetError(f"records: {len(typical)} cases at tt for the {range_name} range, "
                                 f"{number(csens)} pF and {number(width)} ns, not one")
        typical = typical[0]
        for entry in group:
            finite = [entry[key] for key in ("jitter_small_ps", "jitter_full_ps") if math.isfinite(entry[key])]
            entry["jitter_ps"] = max(finite, default=math.nan)
        # failing cases are listed on their own below, so the worst is taken over the passing ones
        passing = [entry for entry in group if entry["status"] == "pass"]
        walk, jitter = worst_record(passing, "walk_ps"), worst_record(passing, "jitter_ps")
        rows.append((range_name, number(csens), number(width), times(typical["walk_ps"]),
                     times(typical["jitter_small_ps"]), times(typical["jitter_full_ps"]),
                     f"{times(walk[1]['walk_ps'])} ({walk[0]})" if walk else "none",
                     f"{times(jitter[1]['jitter_ps'])} ({jitter[0]})" if jitter else "none"))

    by_range = {name: [entry for entry in records if entry["range"] == name] for name in model.RANGES}
    settings = [f"In the {name} range the threshold is {spread(group, 'threshold_mv', 'mV')} above the rest level, "
                f"the full pulse is {spread(group, 'full_ua', 'uA')} and the small pulse, sized in each case so that "
                f"its noiseless peak is twice the threshold, is {spread(group, 'small_ua', 'uA')}."
                for name, group in by_range.items() if group]
    failing = [entry for entry in records if entry["status"] != "pass"]
    trials = sorted({entry["trials"] for entry in records})
    seeds = sorted({entry["seed"] for entry in records})

    lines = ["## Walk and jitter", "",
             f"Model, {MODEL_RUN}. The model (mamut_rx/model.py) drives its transfer function with each pulse and "
             "adds noise records shaped by its own output density, so every case runs on the port parameters above. "
             "Walk is the shift of the threshold crossing between the small and the full pulse, and jitter is the "
             "spread of the crossing time over the trials. " + " ".join(settings), "",
             f"The records cover {', '.join(corners)}, with {' or '.join(str(count) for count in trials)} trials a case "
             f"and fixed seeds {seeds[0]} to {seeds[-1]}, one a case. The table gives the values at tt and the worst "
             "over the corners where the case passes, with the corner in parentheses. Worst jitter is the larger of "
             "the two amplitudes.", "",
             "Note that the model's single poles roll off earlier than the channel's current gain, whose response "
             "stays flat up to its -3 dB point, so the model's high-range bandwidth sits "
             f"{number(bandwidth_shortfall[0], 2)} to {number(bandwidth_shortfall[1], 2)} % under the "
             "transistors' (see the port parameters). The records' walk is smaller than the channel's on "
             "transistors, so it is no bound for a timing budget. A 1 ns pulse fails where even full scale cannot "
             "reach twice the threshold, because its charge is too small for the bandwidth. Its small pulse is then above full scale, which is why "
             "such cases show a negative walk.", "",
             *table(("Range", "Sensor (pF)", "Width (ns)", "Walk at tt (ps)", "Jitter at tt, small (ps)",
                     "Jitter at tt, full (ps)", "Worst walk (ps)", "Worst jitter (ps)"), rows), ""]
    if failing:
        lines += [f"{len(failing)} of {len(records)} cases fail:", "",
                  *table(("Corner", "Range", "Sensor (pF)", "Width (ns)", "Status", "Misses", "False triggers", "Reason"),
                         [(entry["corner"], entry["range"], number(entry["csens_pf"]), number(entry["width_ns"]),
                           entry["status"], f"{entry['misses']} of {entry['trials']}",
                           f"{entry['false_triggers']} of {entry['trials']}", entry["reason"] or "none given")
                          for entry in failing]), ""]
    else:
        lines += [f"Every one of the {len(records)} cases passes.", ""]
    return lines


def plot_delay(delays, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=110)
    for corner, levels in delays.items():
        worst = {}
        for pairs in levels.values():
            for overdrive, delay in pairs:
                worst[overdrive] = max(delay, worst.get(overdrive, delay))
        overdrives = sorted(worst)
        axis.semilogx(overdrives, [worst[value] for value in overdrives], "o-", ms=3, label=corner)
    axis.set_xlabel("overdrive at Z (mV)")
    axis.set_ylabel("delay to HIT (ns)")
    axis.set_title("Discriminator delay, extracted rx_disc, worse of Z's two dark levels", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def discriminator_section(thresholds, limits, delays, walk, train, corners):
    threshold_rows = [(corner, *(number(thresholds[code][corner], 3) for code in CODES)) for corner in corners]
    threshold_rows.append(("limits", *(f"{number(limits[code][0], 3)} to {number(limits[code][1], 3)}"
                                       for code in CODES)))
    overdrives = sorted({overdrive for levels in delays.values() for pairs in levels.values()
                         for overdrive, _ in pairs})
    delay_rows = []
    for overdrive in overdrives:
        cells = []
        for corner in corners:
            found = [delay for pairs in delays[corner].values() for value, delay in pairs if value == overdrive]
            cells.append(number(max(found), 3) if found else "-")
        delay_rows.append((number(overdrive, 3), *cells))
    walk_rows = [(corner, *(number(walk[corner][name], 3) for name in WALK_FIGURES)) for corner in corners]
    return [
        "## Discriminator", "",
        "In the pixel (rx_pixel), rx_disc sits at Z as its comparator load and gives a timing edge, HIT, on its own "
        "supply VDDD. A baseline holder keeps ZB on Z's dark level, a 5-bit DAC puts the threshold THR x 0.96 uA "
        "through R_t above ZB, and the comparator drives HIT high while Z is above the threshold, with 2 to 6 mV "
        "of hysteresis on the falling trip. For about 1 us after EN rises or RANGE changes, HIT is held low and "
        "the holder runs fast. After the supply comes up, HIT stays low until the discriminator's bias line has "
        "settled, which takes longer: the pixel's power-up row holds after a 1 us supply ramp, but after a 10 ns "
        "ramp the first HIT comes later than 2 us and that row fails. The channel takes its range from rx_disc, "
        "5 ns after RANGE.", "",
        f"With rx_disc as Z's only load, the full-scale train of the specification row leaves at most "
        f"{number(train[1], 3)} % of the peak at the end of a gap ({train[0]}, extracted pixel, {PIXEL_RUN}).", "",
        "### Threshold per code", "",
        f"Extracted pixel, {PIXEL_RUN} (CI). Sensor current in uA that just fires a 30 ns pulse in the high range, "
        "against THR x 1 uA within half a step plus 3 %.", "",
        *table(("Corner", *(f"Code {code} (uA)" for code in CODES)), threshold_rows), "",
        "### Delay against overdrive", "",
        f"Extracted rx_disc, {DISC_RUN} at the five corners. Z is ramped in 1 ns from its dark level to the "
        "threshold plus the overdrive, and the delay runs from the crossing to HIT at half VDDD into 20 fF. Each "
        "value is the worse of Z's dark levels 0.84 V and 1.3 V.", "",
        *table(("Overdrive (mV)", *(f"{corner} (ns)" for corner in corners)), delay_rows), "",
        f"![Discriminator delay](plots/{PLOTS['delay']})", "",
        "### Walk and jitter estimate", "",
        f"Extracted pixel, {WALK_RUN}. Code 6, 7 ns pulses into 33 pF in the high range, at full scale and at "
        "twice the threshold. Delays run from the pulse's start to HIT. The jitter is an estimate, the rms noise "
        "at Z from .noise above 100 kHz over Z's slope where HIT fires, since ngspice's devices are silent in a "
        "transient.", "",
        *table(("Corner", "Walk (ns)", "Delay, full (ns)", "Delay, small (ns)", "Noise at Z (mV rms)",
                "Jitter, small (ps)", "Jitter, full (ps)"), walk_rows), "",
    ]


def plot_section():
    figures_ = [
        ("Transimpedance over frequency", PLOTS["transimpedance"],
         f"Transimpedance at the five corners in both ranges, with a 33 pF sensor (extracted layout, ac bench of {CI_RUN})."),
        ("Input-referred noise density", PLOTS["noise"],
         f"Input-referred noise density in the high range with a 33 pF sensor, from .noise on the whole channel "
         f"(transistors, solid) and from the model on the port parameters (dashed), both on the extracted layout "
         f"in the model bench of {CI_RUN}."),
        ("Pulse responses", PLOTS["pulses"],
         f"Response at Z to the 7 ns pulse at the five corners in both ranges (extracted layout, pulse bench of "
         f"{CI_RUN})."),
        ("Walk and jitter", PLOTS["walk_jitter"],
         f"Threshold-crossing walk and jitter over sensor capacitance and pulse width (model, {MODEL_RUN})."),
        ("Layout", PLOTS["layout"],
         "Drawn rx_core, from the layout that make layout builds (build/layout/rx_core.gds), drawn by make plots. "
         "rx_input and rx_bias are below, rx_mirror and rx_range above, rx_follower over rx_range."),
    ]
    lines = ["## Plots", ""]
    for title, name, caption in figures_:
        lines += [f"### {title}", "", f"![{title}](plots/{name})", "", caption, ""]
    return lines


# Entry

def build(args):
    ci, psr, records_path, out = Path(args.ci), Path(args.psr), Path(args.records), Path(args.out)
    pixel, disc, walk_run = Path(args.pixel), Path(args.disc), Path(args.walk)
    plots = out.parent / "plots"
    corners, rows = load_limits()
    names = [corner["name"] for corner in corners]
    check_inputs(required_inputs(ci, psr, records_path, plots, names) + pixel_inputs(pixel, disc, walk_run, names))

    values_path, table_path = ci / "spec" / "values.csv", ci / "spec" / "table.md"
    date = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    entries = spec_rows(rows, read_values(values_path), read_table(table_path), load_pending(), shown(table_path))
    follower = read_follower(ci, names)
    for entry in entries:
        if entry["row"]["name"] == "follower_pm" and entry["value"] is not None:
            entry["where"] = f"{entry['where']}, {follower_point(follower, entry['where'], entry['value'])}"
    ports = read_ports(ci, names)
    psr_figures = read_psr(psr, names)
    ringing = read_ringing(ci, names)
    records = read_records(records_path)
    ac = read_ac(ci, names)
    pulses = read_pulses(ci, names)
    thresholds = read_thresholds(pixel, names)
    delays = read_disc(disc, names)
    walk = read_walk(walk_run, names)
    train = read_pixel_train(pixel, names)

    # every section before any file is written, so a failure leaves the old datasheet whole
    lines = (header(args, date) + introduction() + pins() + conditions(corners) + specification(entries, date)
             + port_section(ports) + psr_section(psr_figures) + ringing_section(ringing, pulses)
             + records_section(records, shortfall(ports))
             + discriminator_section(thresholds, pixel_limits(), delays, walk, train, names) + plot_section())

    plot_transimpedance(ac, plots / PLOTS["transimpedance"])
    plot_noise(ports, plots / PLOTS["noise"])
    plot_pulses(pulses, plots / PLOTS["pulses"])
    plot_delay(delays, plots / PLOTS["delay"])
    out.write_text("\n".join(lines).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ci", required=True, help="folder of the CI run of signoff/mamut_rx.toml")
    parser.add_argument("--records", required=True, help="records.csv from make model")
    parser.add_argument("--psr", required=True, help="folder of the supply-rejection run")
    parser.add_argument("--pixel", required=True, help="folder of the CI run of signoff/mamut_rx_pixel.toml")
    parser.add_argument("--disc", required=True, help="folder of the discriminator's delay run")
    parser.add_argument("--walk", required=True, help="folder of the pixel's walk run")
    parser.add_argument("--out", required=True, help="datasheet to write, with its plots in plots/ beside it")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
