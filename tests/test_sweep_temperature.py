# Temperature sweep table

import csv
from pathlib import Path

import pytest

from analysis import sweep_temperature
from analysis.results import drawn_benches, read_limits, read_values
from analysis.spiceio import MeasurementError

CASES = Path(__file__).parent / "cases"
CONFIG = [CASES / "temperature_config.toml"]


def records(corners=("tt", "ss_cold"), temperatures=(0, 70), values=None):
    values = values or read_values([CASES / "temperature_values.csv"])
    return sweep_temperature.sweep_records(values, read_limits(CONFIG), drawn_benches(CONFIG),
                                           list(corners), list(temperatures), "abc1234")


def test_place_reads_corner_and_temperature():
    print("splitting a place into corner and temperature")
    assert sweep_temperature.place("ss_cold temp=-20.0") == ("ss_cold", -20.0)
    with pytest.raises(MeasurementError):
        sweep_temperature.place("ss_cold")
    with pytest.raises(MeasurementError):
        sweep_temperature.place("tt temp=hot")


def test_grid_of_known_figures():
    print("collecting a two-corner, two-temperature grid")
    found = records()
    assert [(record["corner"], record["temp_c"]) for record in found] == [
        ("tt", 0.0), ("tt", 70.0), ("ss_cold", 0.0), ("ss_cold", 70.0)]
    assert found[1]["f3db_hz"] == 114.5 and found[1]["gain_2hz_db"] == -0.15 and found[1]["power_uw"] == 0.37
    assert found[2]["power_uw"] == 0.26
    assert {record["netlist"] for record in found} == {"extracted, schematic"}


def test_hole_or_stray_point_fails():
    print("refusing a grid with a missing or an unexpected point")
    with pytest.raises(MeasurementError, match="85 C has no"):
        records(temperatures=(0, 70, 85))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        records(corners=("tt",))
    values = read_values([CASES / "temperature_values.csv"])
    values["power"] = [entry for entry in values["power"] if entry[0] != "ss_cold temp=70.0"]
    with pytest.raises(MeasurementError, match="ss_cold at 70 C has no power_uw"):
        records(values=values)


def test_command_writes_table_and_plot(tmp_path):
    print("running the command on a known values file")
    assert sweep_temperature.main([str(CASES / "temperature_values.csv"), "--limits", str(CONFIG[0]),
                                   "--corners", "tt,ss_cold", "--temperatures=0,70", "--revision", "abc1234",
                                   "--out", str(tmp_path)]) == 0
    with open(tmp_path / "temperature.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert lines[0] == {"corner": "tt", "temp_c": "0", "f3db_hz": "98.5", "gain_2hz_db": "-0.125",
                        "power_uw": "0.27", "netlist": "extracted, schematic", "revision": "abc1234"}
    assert "revision abc1234" in (tmp_path / "temperature.rst").read_text()
    assert (tmp_path / "temperature.png").stat().st_size > 1000


def test_command_fails_on_missing_values(tmp_path):
    print("refusing a missing values file")
    assert sweep_temperature.main([str(tmp_path / "values.csv"), "--limits", str(CONFIG[0]), "--corners", "tt",
                                   "--temperatures=0", "--revision", "abc1234", "--out", str(tmp_path)]) == 1
