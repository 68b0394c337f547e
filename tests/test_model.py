import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from mamut_rx import measure, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
KELVIN = 300.0
R_G = 2000.0
C_X = 1e-12
FAR = 1e13


def one_pole(in_x=3e-12, en_y=1e-30, en_z=1e-30):
    """The string as R_G with C_X at X, every other pole far out, white port noise."""
    freq = np.array([1.0, 1e12])
    return model.Ports(
        beta0=1.0, p_beta=FAR, alpha0=1.0, p_alpha=FAR, r_y=10.0, r_x=1e15, c_x=C_X,
        r_string={"high": R_G, "low": R_G / 5}, c_string={"high": 0.0, "low": 0.0},
        temp_c=KELVIN - 273.15, csens=33e-12, noise_freq=freq,
        in_x=np.full(2, in_x), en_y=np.full(2, en_y), en_z=np.full(2, en_z),
    )


# Known answers

def test_one_pole_gives_its_bandwidth():
    expected = 1 / (2 * math.pi * R_G * C_X)
    assert model.bandwidth_hz(one_pole(), "high") == pytest.approx(expected, rel=2e-3)
    assert model.bandwidth_hz(one_pole(), "low") == pytest.approx(5 * expected, rel=2e-3)


def test_known_sources_give_their_input_noise():
    ports = one_pole(in_x=3e-12)
    thermal = 4 * model.BOLTZMANN * KELVIN / R_G
    expected = math.sqrt(3e-12 ** 2 + thermal)
    assert model.input_noise(ports, [1e3], "high", 33e-12)[0] == pytest.approx(expected, rel=1e-6)

    # with no current noise, the Y voltage noise alone reads as en times the sensor admittance
    ports = model.Ports(**{**one_pole().__dict__, "in_x": np.full(2, 1e-30), "r_string": {"high": 1e12, "low": 1e12},
                           "c_x": 1e-24})
    frequency = 10e6
    expected = 2e-9 * 2 * math.pi * frequency * 33e-12
    ports = model.Ports(**{**ports.__dict__, "en_y": np.full(2, 2e-9)})
    assert model.input_noise(ports, [frequency], "high", 33e-12)[0] == pytest.approx(expected, rel=1e-3)


def test_output_voltage_noise_is_divided_by_the_transimpedance():
    ports = one_pole(in_x=1e-30, en_z=5e-9)
    ports = model.Ports(**{**ports.__dict__, "r_string": {"high": 1e12, "low": 1e12}, "r_x": 1e12})
    # R_G of 1 TOhm with 1 pF sits at 0.16 Hz, so at 1 kHz the gain is 1/(2 pi f C)
    gain = 1 / (2 * math.pi * 1e3 * C_X)
    assert model.input_noise(ports, [1e3], "high", 33e-12)[0] == pytest.approx(5e-9 / gain, rel=1e-3)


def test_response_settles_at_the_transimpedance():
    time = np.arange(8192) * 50e-12
    current = np.where(time > 20e-9, 10e-6, 0.0)
    output = model.response(one_pole(), "high", time, current)
    assert output[-1] == pytest.approx(10e-6 * R_G, rel=5e-3)
    assert output[300] == pytest.approx(0.0, abs=1e-6)

    # one time constant after the step, 1 - 1/e of the final value
    tau = R_G * C_X
    index = int(round((20e-9 + tau) / 50e-12))
    assert output[index] / output[-1] == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_noise_records_have_the_density_they_were_sized_from():
    ports = one_pole(in_x=1e-30, en_z=10e-9)
    step = 50e-12
    time = np.arange(4096) * step
    records = model.output_noise_records(ports, "high", 33e-12, time, 400, np.random.default_rng(7))

    # white 10 nV/rtHz up to Nyquist, less the one empty bin at DC
    expected = 10e-9 * math.sqrt(1 / (2 * step))
    assert records.std() == pytest.approx(expected, rel=0.03)


def test_sensor_swap_takes_that_sensors_gain():
    ports = model.load(CASES / "ports_ss_hot.json")
    swapped = ports.with_sensor(100e-12)
    assert swapped.p_beta < ports.p_beta
    with pytest.raises(model.PortDataError, match="55 pF"):
        ports.with_sensor(55e-12)


# Missing or garbled port runs

def test_missing_port_file_fails(tmp_path):
    with pytest.raises(model.PortDataError, match="no port-run results"):
        model.load(tmp_path / "ports.json")


def test_garbled_port_file_fails(tmp_path):
    path = tmp_path / "ports.json"
    path.write_text('{"beta0": 1.0, "noise": ')
    with pytest.raises(model.PortDataError, match="not readable as JSON"):
        model.load(path)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("r_x_ohm"), "missing or garbled"),
    (lambda data: data.update(c_x_f="wide"), "missing or garbled"),
    (lambda data: data.update(p_beta_hz=-1.0), "p_beta is -1.0"),
    (lambda data: data["noise"]["en_y_v"].pop(), "differ in length"),
    (lambda data: data["noise"]["in_x_a"].__setitem__(3, 0.0), "not a positive number"),
])
def test_bad_entries_fail(tmp_path, edit, message):
    data = json.loads((CASES / "ports_ss_hot.json").read_text())
    edit(data)
    path = tmp_path / "ports.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.PortDataError, match=message):
        model.load(path)


def test_bench_fails_on_missing_raw_file(tmp_path):
    settings = {"corner": "tt", "vdd": "1.8", "temp": "27"}
    with pytest.raises((measure.RawFileError, FileNotFoundError), match="beta_33p.raw"):
        bench.ports(tmp_path, settings)


def test_bench_fails_on_truncated_raw_file(tmp_path):
    source = CASES / "post_ac.sp"
    assert source.exists()
    subprocess.run(["ngspice", "-b", str(source)], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    raw = tmp_path / "ac.raw"
    content = raw.read_bytes()
    raw.write_bytes(content[: len(content) // 2])
    with pytest.raises(measure.RawFileError):
        measure.read_raw(raw)


@pytest.mark.parametrize("log", ["in_10meg_pa = 7.1\nin_10meg_pa = 7.3\n", "noise done\n"])
def test_bench_refuses_a_figure_printed_twice_or_never(log):
    with pytest.raises(bench.BenchError, match="in_10meg_pa"):
        bench.printed(log, "in_10meg_pa")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
