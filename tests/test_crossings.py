# Crossing table

from pathlib import Path

import pytest

from analysis import crossings
from analysis.results import read_values
from analysis.spiceio import MeasurementError

CASES = Path(__file__).parent / "cases"


def lines_of(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:] for line in lines[start + 1:start + 5]]


def test_values_land_in_their_corner_columns():
    print("placing each value under its own corner")
    corners, rows = crossings.read_config(CASES / "crossing_config.toml")
    text = crossings.table(corners, rows, read_values([CASES / "crossing_values.csv"]))
    assert corners == ["cold", "hot"]
    assert lines_of(text, "f3db") == ["≥ 70 and ≤ 140 Hz", "65.5 (miss)", "121.2", "extracted"]
    assert lines_of(text, "startup") == ["≤ 20 ms", "21 (miss)", "12.5", "extracted"]


def test_drawn_bench_says_extracted():
    print("labelling the rows of a drawn bench as extracted")
    corners, rows = crossings.read_config(CASES / "crossing_config.toml")
    values = read_values([CASES / "crossing_values.csv"])
    values = {name: [(where, value, "schematic") for where, value, _ in entries] for name, entries in values.items()}
    text = crossings.table(corners, rows, values, drawn={"startup"})
    assert lines_of(text, "startup")[-1] == "extracted"
    assert lines_of(text, "f3db")[-1] == "schematic"


@pytest.mark.parametrize("value, missed", [(69.9, True), (70.1, False), (139.9, False), (140.1, True)])
def test_both_bounds_mark_a_miss(value, missed):
    print(f"checking the mark at {value} Hz")
    row = {"name": "f3db", "min": 70, "max": 140}
    assert crossings.cell(row, [("hot", value, "extracted")], "hot").endswith("(miss)") == missed


def test_samples_show_their_range_and_any_miss_in_either_order():
    print("tabulating mismatch samples and a sigma row")
    row = {"name": "f3db_mismatch", "min": 70, "max": 140}
    entries = [("hot sample 1", 121.0, "extracted"), ("hot sample 2", 69.0, "extracted"), ("cold sample 1", 90.0, "extracted")]
    assert crossings.cell(row, entries, "hot") == "69 to 121 (2 samples) (miss)"
    assert crossings.cell(row, list(reversed(entries)), "hot") == "69 to 121 (2 samples) (miss)"
    assert crossings.cell(row, entries, "cold") == "90"
    sigma = {"name": "offset_sigma", "max": 6}
    assert crossings.cell(sigma, [("cold, sigma of 30 samples", 4.6, "extracted")], "cold") == "4.6"


def test_missing_corner_fails():
    print("refusing a row with no value at one corner")
    corners, rows = crossings.read_config(CASES / "crossing_config.toml")
    values = read_values([CASES / "crossing_values.csv"])
    values["startup"] = [entry for entry in values["startup"] if entry[0] != "cold"]
    with pytest.raises(MeasurementError, match="no value at cold"):
        crossings.table(corners, rows, values)


def test_garbled_values_fail(tmp_path):
    print("refusing a values file with a word for a number")
    path = tmp_path / "values.csv"
    path.write_text((CASES / "crossing_values.csv").read_text().replace("121.25", "12x.25"))
    code = crossings.main([str(path), str(CASES / "crossing_config.toml")])
    assert code == 1



def test_binding_benches_in_the_crossing_table():
    print("tabulating the thd, noise and model rows of the crossing configuration")
    root = Path(__file__).parent.parent
    config = root / "crossings" / "crossings.toml"
    corners, rows = crossings.read_config(config)
    values = {name: [(corner, 1.0, "schematic") for corner in corners] for name in rows}
    values["thd"] = [(corner, 6.02 if corner == "fs_70c_lv" else 0.75, "schematic") for corner in corners]
    values["noise"] = [(corner, 171.0 if corner == "fs_0c_lv" else 125.4, "schematic") for corner in corners]
    values["model_f3db"] = [(corner, 0.25, "schematic") for corner in corners]
    text = crossings.table(corners, rows, values, crossings.drawn_benches([config], root=root))

    # Take a row's limit, corner cells and netlist
    lines = text.splitlines()

    def cells(label):
        start = lines.index(f"   * - {label}")
        return [line.strip()[2:] for line in lines[start + 1:start + len(corners) + 3]]

    thd = cells("thd")
    assert thd[0] == "≤ 1 %" and thd[-1] == "extracted"
    assert thd[1 + corners.index("fs_70c_lv")] == "6.02 (miss)" and thd[1 + corners.index("fs_0c_lv")] == "0.75"
    noise = cells("noise (stretch)")
    assert noise[0] == "≤ 150 uVrms" and noise[1 + corners.index("fs_0c_lv")] == "171 (miss)"
    model = cells("model_f3db")
    assert model[0] == "≤ 5 %" and model[1] == "0.25" and model[-1] == "model against extracted"
