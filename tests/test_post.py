import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx.measure import phase_margin_deg  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post.py"


def run_case(bench, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", str(CASES / f"post_{bench}.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=300)


def run_post(bench, folder):
    return subprocess.run([sys.executable, str(POST), bench], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=120)


def figures(bench, folder):
    run_case(bench, folder)
    result = run_post(bench, folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values.setdefault(name, []).append(float(value))
    return values


def test_ac_post_on_two_poles(tmp_path):
    values = figures("ac", tmp_path)
    assert values["bw_high_mhz"] == [pytest.approx(40, rel=1e-3)]
    assert values["bw_low_mhz"] == [pytest.approx(120, rel=1e-3)]
    ratio = 5 * abs(1 + 1j / 120) / abs(1 + 1j / 40)
    assert values["range_ratio"] == [pytest.approx(ratio, rel=1e-4)]
    assert values["rx_mohm"] == [pytest.approx(1.0, rel=1e-6)]
    assert values["ron_ohm"] == [pytest.approx(1 / (1 / 4e3 + 1 / 10), rel=1e-6)]


def known_loop(freq, c2):
    s = 2j * math.pi * freq
    load = 1 / (1 / 10e3 + s * 2e-12)
    return 100 * load / (1e3 + load) / (1 + s * 1e3 * c2)


def test_loop_and_follower_posts_on_a_known_loop(tmp_path):
    freq = np.logspace(3, 10, 7001)
    expected = [phase_margin_deg(freq, known_loop(freq, c2)) for c2 in (1e-9, 3e-9)]

    # the two differ, so a swap of rest and full scale would show
    assert abs(expected[0] - expected[1]) > 5
    values = figures("loop", tmp_path)
    assert values["pm_deg"] == [pytest.approx(margin, abs=0.1) for margin in expected]

    result = run_post("follower", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(expected[0], abs=0.1)


def train_residuals(level, tau):
    # one pole, pulses of 10 ns every 20 ns, from rest, with edges short enough to ignore
    peaks, gaps, value = [], [], 0.0
    for _ in range(5):
        value = level + (value - level) * math.exp(-10e-9 / tau)
        peaks.append(value)
        value *= math.exp(-10e-9 / tau)
        gaps.append(value)
    return [100 * gap / max(peaks) for gap in gaps[:4]]


def test_train_post_on_single_poles(tmp_path):
    values = figures("train", tmp_path)
    expected = train_residuals(48e-6 * 5e3, 4e-9) + train_residuals(240e-6 * 1e3, 1.6e-9)
    assert expected[0] == pytest.approx(8.2, abs=0.1)
    assert values["residual_pct"] == [pytest.approx(value, rel=5e-3, abs=2e-3) for value in expected]


def test_pulse_post_gain_and_ringing(tmp_path):
    values = figures("pulse", tmp_path)
    assert values["gain_ratio"] == [pytest.approx(1.1, rel=1e-3), pytest.approx(0.9, rel=1e-3)]

    # 5.5k against 5k peaks 10 % high, 0.9k against 1k never reaches the nominal level
    assert values["overshoot_high_pct"] == [pytest.approx(10, abs=0.05)]
    assert values["overshoot_low_pct"] == [pytest.approx(0, abs=1e-9)]
    assert values["undershoot_high_pct"] == [pytest.approx(0, abs=1e-6)]
    assert values["undershoot_low_pct"] == [pytest.approx(0, abs=1e-6)]


def test_channel_post_follows_the_range_switch(tmp_path):
    values = figures("channel", tmp_path)
    assert values["gain_ratio"] == [pytest.approx(1.05, rel=1e-3)] * 4 + [pytest.approx(0.95, rel=1e-3)] * 4


def test_powerup_post_on_an_exponential(tmp_path):
    values = figures("powerup", tmp_path)
    assert values["settle_us"] == [pytest.approx(0.4 * math.log(1.2 / 5e-3), rel=2e-3)]


def test_pulse_post_refuses_an_unsettled_output(tmp_path):
    run_case("unsettled", tmp_path)
    result = run_post("pulse", tmp_path)
    assert result.returncode == 1
    assert "had not settled" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("bench, name", [("ac", "ac.raw"), ("loop", "loop.raw"), ("follower", "follower.raw"),
                                         ("train", "train_low.raw"), ("pulse", "pulse_high.raw"),
                                         ("channel", "channel.raw"), ("powerup", "powerup.raw")])
def test_post_fails_without_its_raw_file(tmp_path, bench, name):
    run_case("loop" if bench == "follower" else bench, tmp_path)
    (tmp_path / name).unlink()
    result = run_post(bench, tmp_path)
    assert result.returncode == 1
    assert name in result.stderr
    assert result.stdout == ""


def test_post_fails_on_a_cut_raw_file(tmp_path):
    run_case("ac", tmp_path)
    raw = tmp_path / "ac.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    result = run_post("ac", tmp_path)
    assert result.returncode == 1
    assert "cut short" in result.stderr


def test_post_refuses_an_unknown_bench(tmp_path):
    result = run_post("noise", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr
