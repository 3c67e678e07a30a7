# Results table

from pathlib import Path

import pytest

from analysis import results
from analysis.spiceio import MeasurementError

CASES = Path(__file__).parent / "cases"
WINDOW = {"name": "f3db", "min": 70, "max": 140}
CEILING = {"name": "thd", "max": 1.0}
FLOOR = {"name": "function", "min": 30}


def test_worst_picks_nearer_bound_in_both_orders():
    print("picking the worst of a windowed row, both orders")
    low, high = ("ss_cold", 80.0, "schematic"), ("ff_hot", 135.0, "schematic")
    assert results.worst(WINDOW, [low, high]) == high
    assert results.worst(WINDOW, [high, low]) == high
    nearer_low = ("ss_cold", 72.0, "schematic")
    assert results.worst(WINDOW, [high, nearer_low]) == nearer_low
    assert results.worst(WINDOW, [nearer_low, high]) == nearer_low


def test_worst_of_ceiling_and_floor_rows():
    print("picking the largest under a ceiling and the smallest over a floor")
    small, large = ("tt", 0.4, "schematic"), ("ss_cold", 0.9, "schematic")
    assert results.worst(CEILING, [small, large]) == large
    assert results.worst(CEILING, [large, small]) == large
    assert results.worst(FLOOR, [("tt", 48.0, ""), ("ff_hot", 41.0, "")])[1] == 41.0
    assert results.worst(FLOOR, [("ff_hot", 41.0, ""), ("tt", 48.0, "")])[1] == 41.0


def test_unbounded_row_reports_largest():
    print("picking the largest of a reported row")
    row = {"name": "fbb_junction"}
    assert results.worst(row, [("tt", 60.0, ""), ("ss_cold", 80.0, "")])[1] == 80.0
    assert results.worst(row, [("ss_cold", 80.0, ""), ("tt", 60.0, "")])[1] == 80.0


def test_table_from_files():
    print("building a table from a values file")
    limits = results.read_limits([CASES / "limits_example.toml"])
    values = results.read_values([CASES / "values_example.csv"])
    text = results.table(limits, values)
    assert "| f3db | ≥ 70 and ≤ 140 | Hz | 100 | 80 | ss_cold | schematic |" in text
    assert "| thd | ≤ 1 | % | 0.5 | 0.9 | ss_cold | schematic |" in text
    assert "| offset_sigma | ≤ 6 | mV | 5 | 5 | tt, sigma of 30 samples | schematic |" in text
    assert "| model_f3db | ≤ 5 | % | not measured |" in text


def test_missing_values_file_fails(tmp_path):
    print("refusing a missing values file")
    with pytest.raises(MeasurementError):
        results.read_values([tmp_path / "values.csv"])


def test_garbled_values_file_fails(tmp_path):
    print("refusing a garbled values file")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nf3db,tt,about 100,Hz,schematic\n")
    with pytest.raises(MeasurementError):
        results.read_values([garbled])
    headless = tmp_path / "headless.csv"
    headless.write_text("f3db,tt,100,Hz,schematic\n")
    with pytest.raises(MeasurementError):
        results.read_values([headless])


def test_command_fails_without_rows(tmp_path, capsys):
    print("checking that the command exits non-zero on an empty limits file")
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = \"models\"\n")
    capsys.readouterr()
    assert results.main(["--limits", str(empty), "--values", str(CASES / "values_example.csv")]) == 1
    assert capsys.readouterr().out == ""


def test_benches_on_a_drawn_cell():
    print("finding the benches whose circuit holds a drawn cell, through includes and command cells")
    drawn = results.drawn_benches([CASES / "drawn" / "config.toml"])
    assert drawn == {"loop", "replica"}


def test_deck_cells_reads_includes_and_skips_parameters():
    print("listing the subcircuits of a deck")
    assert results.deck_cells(CASES / "drawn" / "loop.sp") == {"top", "amp", "follower"}
    assert results.deck_cells(CASES / "drawn" / "alone.sp") == {"follower"}


def test_drawn_rows_say_extracted():
    print("labelling a row of a drawn bench as extracted and leaving the others")
    limits = results.read_limits([CASES / "limits_example.toml"])
    values = results.read_values([CASES / "values_example.csv"])
    text = results.table(limits, values, drawn={"filter_ac"})
    assert "| f3db | ≥ 70 and ≤ 140 | Hz | 100 | 80 | ss_cold | extracted |" in text
    assert "| thd | ≤ 1 | % | 0.5 | 0.9 | ss_cold | schematic |" in text


def test_missing_deck_fails(tmp_path):
    print("refusing a bench whose deck is missing")
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "amp"\nlayout = "a.gds"\n\n[[bench]]\nname = "gone"\ndeck = "gone.sp"\n')
    with pytest.raises(MeasurementError, match="no such deck"):
        results.drawn_benches([config], root=tmp_path)


def test_model_rows_are_labelled_model():
    assert results.netlist_label({"figure": "model.f3db_error_pct"}, ["configured"], {"model"}) == "model against extracted"
    assert results.netlist_label({"figure": "model.gm_unit_ns"}, ["configured"], {"model"}) == "model"
    assert results.netlist_label({"figure": "filter_ac.f3db_hz"}, ["configured"], {"filter_ac"}) == "extracted"


def test_tt_column_takes_27_c_and_shows_a_sample_range():
    print("picking the typical figure at 27 C, in either order")
    entries = [("tt temp=0", 90.0, ""), ("tt temp=27", 100.0, ""), ("tt temp=70", 110.0, "")]
    assert results.typical_text(entries) == "100"
    assert results.typical_text(list(reversed(entries))) == "100"
    samples = [("tt temp=27 sample 1", 99.0, ""), ("tt temp=27 sample 2", 102.5, ""), ("tt temp=0 sample 1", 88.0, "")]
    assert results.typical_text(samples) == "99 to 102.5"
    assert results.typical_text([("ss_cold", 80.0, "")]) == ""
