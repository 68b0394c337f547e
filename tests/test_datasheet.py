import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

ROWS = [
    {"name": "bw_high", "figure": "ac.bw_high_mhz", "min": 40, "unit": "MHz", "about": "High-range bandwidth"},
    {"name": "noise_high", "figure": "noise.in_10meg_pa", "max": 10, "unit": "pA/rtHz", "about": "High-range noise at 10 MHz"},
    {"name": "pulse", "figure": "pulse.gain_ratio", "min": 0.75, "max": 1.25, "about": "Pulse charge over nominal transimpedance"},
    {"name": "model_noise", "figure": "model.noise_error_pct", "max": 15, "unit": "%", "about": "Model against transistors"},
]
PENDING = {"mamut_rx:spec:model_noise": "the model bench is not built yet"}


# Worst pick

@pytest.mark.parametrize("row, values, expected", [
    (ROWS[0], [("ss_hot", 54.5), ("ff_cold", 108.6)], ("ss_hot", 54.5)),
    (ROWS[1], [("tt", 7.3), ("ff_hot", 8.7)], ("ff_hot", 8.7)),
    (ROWS[2], [("ss_hot", 1.23), ("ff_cold", 0.80)], ("ss_hot", 1.23)),
    (ROWS[2], [("ss_hot", 1.15), ("ff_cold", 0.80)], ("ff_cold", 0.80)),
    (ROWS[0], [("tt", 70.0), ("tt", 45.0), ("ff_hot", 50.0)], ("tt", 45.0)),
])
def test_worst_pick_in_both_orders(row, values, expected):
    assert datasheet.worst_of(row, values) == expected
    assert datasheet.worst_of(row, values[::-1]) == expected


def test_worst_record_in_both_orders():
    records = [{"corner": "tt", "walk_ps": 250.0}, {"corner": "ss_hot", "walk_ps": -310.0},
               {"corner": "ff_cold", "walk_ps": math.nan}]
    assert datasheet.worst_record(records, "walk_ps")[0] == "ss_hot"
    assert datasheet.worst_record(records[::-1], "walk_ps")[0] == "ss_hot"


# Follower row's worst point

MARGINS = {"ff_hot": {"high_rest": 101.3, "high_full": 94.3, "low_rest": 72.8, "low_full": 67.4},
           "tt": {"high_rest": 112.6, "high_full": 105.9, "low_rest": 82.3, "low_full": 77.5}}


def test_follower_point_names_range_and_current():
    assert datasheet.follower_point(MARGINS, "ff_hot", 67.4) == "low range, 300 uA drawn from Y"


def test_follower_point_that_disagrees_with_the_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="follower runs give 77.5 deg at tt, values.csv 82.3"):
        datasheet.follower_point(MARGINS, "tt", 82.3)


def test_follower_point_without_its_run_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss_cold, which has no follower run"):
        datasheet.follower_point(MARGINS, "ss_cold", 80.0)


# Values and table

def test_rows_agree_with_the_table():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    signed = datasheet.read_table(CASES / "datasheet_table.md")
    entries = {entry["row"]["name"]: entry for entry in datasheet.spec_rows(ROWS, values, signed, PENDING)}
    assert (entries["bw_high"]["where"], entries["bw_high"]["value"]) == ("ss_hot", 54.5454)
    assert (entries["noise_high"]["where"], entries["noise_high"]["value"]) == ("ff_hot", 8.66394)
    assert (entries["pulse"]["where"], entries["pulse"]["value"]) == ("ff_cold", 0.801537)
    assert entries["model_noise"]["status"] == "not measured"
    assert entries["model_noise"]["reason"] == PENDING["mamut_rx:spec:model_noise"]


def test_table_that_disagrees_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    signed = datasheet.read_table(CASES / "datasheet_table_disagrees.md")
    with pytest.raises(datasheet.DatasheetError, match="noise_high: worst is 8.6639 at ff_hot"):
        datasheet.spec_rows(ROWS, values, signed, PENDING)


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_blank.csv", "row noise_high at ff_hot has no value"),
    ("datasheet_values_garbled.csv", "row bw_high at ss_hot has value '54.5x', not a number"),
])
def test_bad_value_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / name)


# Other inputs

def test_psr_log_without_its_figure_fails():
    with pytest.raises(datasheet.DatasheetError, match="no line psr_10meg_a_per_v"):
        datasheet.figures(CASES / "datasheet_psr_run.log", datasheet.PSR_FIGURES)


def test_failing_record_is_listed():
    records = datasheet.read_records(CASES / "datasheet_records.csv")
    text = "\n".join(datasheet.records_section(records, (15.0, 23.0)))
    assert "| high | 33 | 7 | 250 | 44 | 7.4 | 310 (ss_hot) | 52 (ss_hot) |" in text
    assert "| ff_cold | high | 33 | 7 | fail | 500 of 500 | 0 of 500 | small pulse never crosses the threshold |" in text


def test_missing_inputs_fail(tmp_path, capsys):
    out = tmp_path / "doc" / "datasheet.md"
    code = datasheet.main(["--ci", str(ROOT / "tests" / "cases"), "--records", str(tmp_path / "records.csv"),
                           "--psr", str(tmp_path / "mamut_rx.sim.psr"), "--pixel", str(tmp_path / "mamut_rx_pixel"),
                           "--disc", str(tmp_path / "rx_disc.sim.disc"), "--walk", str(tmp_path / "walk"),
                           "--out", str(out)])
    message = capsys.readouterr().err
    assert code == 1
    assert "records.csv (model records" in message
    assert "mamut_rx.sim.psr (supply-rejection run)" in message
    assert "mamut_rx_pixel/spec/values.csv (pixel CI values)" in message
    assert "tt_zdark_0.84/run.log (discriminator run)" in message
    assert not out.exists()


def test_delay_against_overdrive_from_a_disc_log():
    pairs = datasheet.read_delays(CASES / "datasheet_disc_run.log")
    assert pairs == [(5.0, 2.0177), (10.0, 1.5044), (200.0, 0.80155)]


def test_disc_log_with_a_blank_delay_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("overdrive_mv = 5m\ndelay_ns = \noverdrive_mv = 10m\ndelay_ns = 1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="no delay for an overdrive of 5 mV"):
        datasheet.read_delays(log)


def test_disc_log_without_delays_fails():
    with pytest.raises(datasheet.DatasheetError, match="no delay against overdrive"):
        datasheet.read_delays(CASES / "datasheet_psr_run.log")


# Pixel train residual

def write_pixel_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"pixel_train_residual,{where},{value},%,configured\n" for where, value in lines))
    return folder


@pytest.mark.parametrize("lines", [
    [("tt", 0.4), ("tt", 2.1), ("ss_hot", 9.1), ("ss_hot", 1.4)],
    [("ss_hot", 1.4), ("ss_hot", 9.1), ("tt", 2.1), ("tt", 0.4)],
])
def test_pixel_train_takes_the_worst_gap_in_both_orders(tmp_path, lines):
    pixel = write_pixel_values(tmp_path / "pixel", lines)
    assert datasheet.read_pixel_train(pixel, ["tt", "ss_hot"]) == ("ss_hot", 9.1)


def test_pixel_train_without_a_corner_fails(tmp_path):
    pixel = write_pixel_values(tmp_path / "pixel", [("tt", 0.4)])
    with pytest.raises(datasheet.DatasheetError, match="no pixel_train_residual at ss_hot"):
        datasheet.read_pixel_train(pixel, ["tt", "ss_hot"])
