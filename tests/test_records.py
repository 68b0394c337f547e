import csv
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402
from mamut_rx import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
R_HIGH = 5e3
C_X = 1e-12
TAU = R_HIGH * C_X


def one_pole(en_z=1e-18):
    """Ports whose transimpedance is R_g / (1 + s R_g C_x), the other poles at 10 THz."""
    far = 1e13
    return model.Ports(
        beta0=1.0, p_beta=far, alpha0=1.0, p_alpha=far, r_y=1.0, r_x=1e15, c_x=C_X,
        r_string={"high": R_HIGH, "low": 1e3}, c_string={"high": 0.0, "low": 0.0},
        temp_c=27.0, csens=33e-12, noise_freq=np.array([1e5, 1e9]),
        in_x=np.full(2, 1e-18), en_y=np.full(2, 1e-18), en_z=np.full(2, en_z),
        beta_by_sensor={33e-12: (1.0, far)},
    )


def edge_crossing(current):
    """Threshold crossing of a one-pole response to a ramp of EDGE, then flat, past the ramp's end."""
    ratio = records.THRESHOLD / (current * R_HIGH)
    ramp = records.EDGE
    return -TAU * math.log(1 - ratio) + TAU * math.log(TAU / ramp * math.expm1(ramp / TAU))


# Noiseless crossing

def test_one_pole_crossing():
    current = 60e-6
    response = records.transient(one_pole(), "high", current, 100e-9)
    crossing = records.crossing_times(response)[0]
    expected = edge_crossing(current)
    assert expected > records.EDGE
    assert crossing == pytest.approx(expected, abs=1e-12)

    # the edge's own delay is about half the ramp
    assert crossing == pytest.approx(-TAU * math.log(1 - records.THRESHOLD / (current * R_HIGH)) + records.EDGE / 2,
                                     abs=5e-12)


def test_walk_of_one_pole():
    row = records.measure(one_pole(), "high", 33, 100, seed=7, trials=20)
    small = row["small_ua"] * 1e-6
    assert small == pytest.approx(2 * records.THRESHOLD / R_HIGH, rel=1e-3)
    assert row["t_full_ns"] * 1e-9 == pytest.approx(edge_crossing(60e-6), abs=1e-12)
    assert row["t_small_ns"] * 1e-9 == pytest.approx(edge_crossing(small), abs=2e-12)
    assert row["walk_ps"] == pytest.approx((edge_crossing(small) - edge_crossing(60e-6)) * 1e12, abs=3)
    assert row["status"] == "pass"


def test_crossing_sits_on_the_rising_edge():
    records_in = np.zeros((2, records.POINTS))
    first = round(records.START / records.STEP)
    records_in[0, first + 10:first + 20] = 2 * records.THRESHOLD
    records_in[1, first + 30:first + 40] = 2 * records.THRESHOLD
    times = records.crossing_times(records_in)
    assert times == pytest.approx([9.5 * records.STEP, 29.5 * records.STEP])


# Jitter

def test_jitter_is_noise_over_slope():
    ports = one_pole(en_z=20e-9)
    time = records.grid()
    freq = np.fft.rfftfreq(time.size, records.STEP)
    sigma = math.sqrt(np.sum(model.output_noise(ports, freq, "high", 33e-12)["total"][1:]) * freq[1])
    row = records.measure(ports, "high", 33, 100, seed=11)

    # on the one-pole edge the slope at the threshold is (I R_g - V_th) / tau
    slope_full = (60e-6 * R_HIGH - records.THRESHOLD) / TAU
    slope_small = (2 * records.THRESHOLD - records.THRESHOLD) / TAU
    assert row["jitter_full_ps"] * 1e-12 == pytest.approx(sigma / slope_full, rel=0.15)
    assert row["jitter_small_ps"] * 1e-12 == pytest.approx(sigma / slope_small, rel=0.15)
    assert row["false_triggers"] == 0 and row["misses"] == 0


def test_weak_full_scale_fails():
    # the 1 ns pulse through the 5 ns pole peaks near 0.3 V x (1 - exp(-1/5)), under twice the threshold
    row = records.measure(one_pole(), "high", 33, 1, seed=3, trials=20)
    assert row["status"] == "fail"
    assert "under twice the threshold" in row["reason"]


# Missing and garbled input

def test_missing_sensor_fails_its_case():
    ports = model.load(CASES / "ports_ss_hot.json")
    row = records.measure(ports, "high", 22, 7, seed=records.seed_of("ss_hot", "high", 22, 7))
    assert row["status"] == "fail"
    assert "22 pF" in row["reason"]
    assert records.measure(ports, "high", 33, 7, seed=5, trials=20)["status"] == "pass"


def test_missing_ports_file_fails(tmp_path):
    folder = tmp_path / "ports"
    (folder / "ss_hot").mkdir(parents=True)
    shutil.copy(CASES / "ports_ss_hot.json", folder / "ss_hot" / "ports.json")
    with pytest.raises(SystemExit) as failure:
        records.main(["--ports", str(folder), "--out", str(tmp_path / "out"), "--plot", ""])
    assert "tt/ports.json" in str(failure.value.code)
    with pytest.raises(SystemExit) as failure:
        records.main(["--ports", str(folder), "--out", str(tmp_path / "out"), "--corners", "ss_hot,ff_hot",
                      "--plot", ""])
    assert "ff_hot/ports.json" in str(failure.value.code)
    assert not (tmp_path / "out" / "records.csv").exists()


def test_garbled_ports_file_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "ports.json").write_text('{"beta0": 1.0,')
    with pytest.raises(SystemExit) as failure:
        records.main(["--ports", str(tmp_path), "--out", str(tmp_path / "out"), "--corners", "tt", "--plot", ""])
    assert "not readable" in str(failure.value.code)


def test_seeds_follow_the_fixed_order():
    assert records.seed_of("tt", "high", 10, 1) == 0
    assert records.seed_of("tt", "high", 10, 7) == 1
    assert records.seed_of("ss_hot", "low", 100, 30) == 143
    assert records.seed_of("ff_hot", "low", 100, 30) == 239


# Whole run

def test_run_on_one_corner(tmp_path, capsys):
    folder = tmp_path / "ports"
    (folder / "ss_hot").mkdir(parents=True)
    shutil.copy(CASES / "ports_ss_hot.json", folder / "ss_hot" / "ports.json")
    assert records.main(["--ports", str(folder), "--out", str(tmp_path / "out"), "--corners", "ss_hot",
                         "--plot", str(tmp_path / "walk_jitter.png")]) == 0

    with open(tmp_path / "out" / "records.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert tuple(rows[0]) == records.COLUMNS
    assert len(rows) == 2 * len(records.SENSORS_PF) * len(records.WIDTHS_NS)
    assert {row["corner"] for row in rows} == {"ss_hot"}
    missing = [row for row in rows if row["csens_pf"] in ("22", "47", "68")]
    assert missing and all(row["status"] == "fail" and "pF sensor" in row["reason"] for row in missing)
    assert (tmp_path / "walk_jitter.png").stat().st_size > 0

    printed = capsys.readouterr().out
    assert printed.splitlines()[0].startswith("ss_hot: 48 cases")
    assert "fail ss_hot high 22 pF 1 ns" in printed
