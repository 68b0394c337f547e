import itertools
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

from mamut_rx.measure import (  # noqa: E402
    RawFileError,
    bandwidth_hz,
    linearity_pct,
    phase_margin_deg,
    pulse_gain_ratio,
    read_raw,
    residual_pct,
    settle_time,
    worst,
)

CASES = ROOT / "tests" / "cases"
RC_POLE_HZ = 1 / (2 * math.pi * 2e3 * 1.5e-9)


def run_deck(name, folder):
    # a missing simulator must fail the test, never skip it
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", str(CASES / name)], cwd=folder, check=True, capture_output=True, timeout=300)


def run_post_linearity(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "linearity"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


# Bandwidth

def test_rc_deck_gives_its_pole(tmp_path):
    run_deck("rc_pole.sp", tmp_path)
    for name in ("rc_pole.raw", "rc_pole_ascii.raw"):
        ac = read_raw(tmp_path / name)[0]
        assert ac.name == "AC Analysis"
        assert bandwidth_hz(ac.scale, ac["v(out)"]) == pytest.approx(RC_POLE_HZ, rel=0.01)


def test_single_pole_bandwidth():
    freq = np.logspace(3, 9, 601)
    response = 2e4 / (1 + 1j * freq / 8.2e6)
    assert bandwidth_hz(freq, np.abs(response)) == pytest.approx(8.2e6, rel=1e-3)
    with pytest.raises(ValueError):
        bandwidth_hz(freq[:300], np.abs(response[:300]))


# Linearity

def test_quadratic_ramp_linearity():
    # The best line through t^2 on N even steps of [0, 1] misses the ends by (N - 2) / (6 (N - 1)).
    # Here that is k 99 / 600 over a span of 1 + k, which is 1.5 %.
    x = np.linspace(0, 1, 101)
    k = 0.1
    assert linearity_pct(x, x + k * x**2) == pytest.approx(1.5, rel=1e-9)
    assert linearity_pct(x, -(x + k * x**2)) == pytest.approx(1.5, rel=1e-9)
    assert linearity_pct(60e-6 * x, 0.4 - 2e4 * 60e-6 * x) < 1e-9


def test_post_linearity_on_known_curves(tmp_path):
    run_deck("linearity.sp", tmp_path)
    result = run_post_linearity(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, _, value in
               (line.partition(" = ") for line in result.stdout.splitlines())}

    # with u = c r I at full scale and N = 61 points, (N - 2) u / (6 (N - 1) (1 + u))
    assert figures["lin_high_pct"] == pytest.approx(100 * 59 * 0.06 / (360 * 1.06), rel=1e-5)
    assert figures["lin_low_pct"] == pytest.approx(100 * 59 * 0.12 / (360 * 1.12), rel=1e-5)


def test_post_linearity_fails_without_files(tmp_path):
    run_deck("linearity.sp", tmp_path)
    (tmp_path / "lin_low.raw").unlink()
    result = run_post_linearity(tmp_path)
    assert result.returncode != 0
    assert "lin_low.raw" in result.stderr


# Worst corner

MARGINS = {"tt": 61.5, "ss_cold": 57.2, "ss_hot": 55.8, "ff_cold": 66.0, "ff_hot": 63.1}


def test_worst_ignores_feeding_order():
    for order in itertools.permutations(MARGINS.items()):
        assert worst(dict(order), "min") == ("ss_hot", 55.8)
        assert worst(dict(order), "max") == ("ff_cold", 66.0)


def test_worst_breaks_ties_by_name():
    tied = {"tt": 2.0, "ss_hot": 3.5, "ff_cold": 3.5, "ff_hot": 2.0}
    for order in itertools.permutations(tied.items()):
        assert worst(dict(order), "max") == ("ff_cold", 3.5)
        assert worst(dict(order), "min") == ("ff_hot", 2.0)


# Raw files

def test_binary_and_ascii_raw_agree(tmp_path):
    run_deck("rc_pole.sp", tmp_path)
    binary = read_raw(tmp_path / "rc_pole.raw")
    ascii = read_raw(tmp_path / "rc_pole_ascii.raw")
    assert [plot.name for plot in binary] == ["AC Analysis", "Transient Analysis"]
    for left, right in zip(binary, ascii, strict=True):
        assert left.variables == right.variables
        for name in left.variables:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-12, atol=1e-300)


def test_truncated_raw_fails(tmp_path):
    run_deck("rc_pole.sp", tmp_path)
    cut = tmp_path / "cut.raw"
    for name in ("rc_pole.raw", "rc_pole_ascii.raw"):
        whole = (tmp_path / name).read_bytes()
        start = whole.index(b"\n", whole.index(b"Values:" if "ascii" in name else b"Binary:")) + 1
        line_end = whole.rindex(b"\n", 0, len(whole) - 50) + 1
        for length in (len(whole) - 2, len(whole) - 50, line_end, start + 700, start, start - 30, 20):
            cut.write_bytes(whole[:length])
            with pytest.raises(RawFileError):
                read_raw(cut)


def test_empty_and_garbled_raw_fail(tmp_path):
    run_deck("rc_pole.sp", tmp_path)
    binary = (tmp_path / "rc_pole.raw").read_bytes()
    ascii = (tmp_path / "rc_pole_ascii.raw").read_bytes()
    broken = [
        b"",
        b"\n\n",
        b"\x89\x00\x17garbage\xff\n" * 4,
        binary.replace(b"Flags: complex", b"Flags: c0mplex"),
        binary.replace(b"No. Points:", b"No. Pints:"),
        binary.replace(b"No. Variables: 4", b"No. Variables: four", 1),
        ascii.replace(b"e+02,", b"q+02,", 1),
        ascii.replace(b"\n 7\t", b"\n 9\t", 1),
        binary + b"\x00" * 24,
    ]
    bad = tmp_path / "bad.raw"
    for content in broken:
        bad.write_bytes(content)
        with pytest.raises(RawFileError):
            read_raw(bad)


# Loop and transient figures

def test_two_pole_phase_margin():
    gain, pole1, pole2 = 1e3, 1e3, 1e6
    freq = np.logspace(1, 9, 1601)
    loop = gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))

    # unity gain where (1 + f^2/p1^2)(1 + f^2/p2^2) = A^2, a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.05)
    with pytest.raises(ValueError):
        phase_margin_deg(freq, loop / 1e4)


def test_pulse_gain_ratio_through_resistor():
    time = np.linspace(0, 100e-9, 4001)
    edges = np.array([0, 10, 11, 17, 18, 100]) * 1e-9
    current = np.interp(time, edges, [0, 0, 30e-6, 30e-6, 0, 0])
    output = 0.9 + 18e3 * np.interp(time, edges + 3e-9, [0, 0, 30e-6, 30e-6, 0, 0])
    assert pulse_gain_ratio(time, output, 0.9, current, 20e3) == pytest.approx(0.9, rel=1e-3)


def test_residual_of_exponential_decay():
    time = np.linspace(0, 60e-9, 6001)
    tau = 8e-9
    above = np.where(time < 10e-9, 0.4 * time / 10e-9, 0.4 * np.exp(-(time - 10e-9) / tau))
    expected = 100 * math.exp(-20e-9 / tau)
    assert residual_pct(time, 1.1 + above, 1.1, (0, 20e-9), 30e-9) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_exponentials():
    time = np.linspace(0, 10e-6, 20001)
    tau = 0.4e-6
    rising = 1.2 * (1 - np.exp(-time / tau))
    falling = 0.3 + 0.9 * np.exp(-time / tau)
    assert settle_time(time, rising, 5e-3) == pytest.approx(tau * math.log(1.2 / 5e-3), rel=1e-3)
    assert settle_time(time, falling, 5e-3) == pytest.approx(tau * math.log(0.9 / 5e-3), rel=1e-3)

    # a late glitch moves the settling time to its end
    glitch = rising + np.where((time > 6e-6) & (time < 6.5e-6), 0.02, 0)
    assert settle_time(time, glitch, 5e-3) == pytest.approx(6.5e-6, abs=1e-9)
