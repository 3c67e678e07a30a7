# Model sweep tables

import csv
import shutil
from pathlib import Path

import pytest

from analysis import sweep_tables
from analysis.spiceio import MeasurementError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "sweep_tables"
CORNERS = "tt,ss_cold"


def lines(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def collect_thd(out, run=RUN, corners=CORNERS):
    return sweep_tables.main(["thd", str(run), "--corners", corners, "--revision", "abc1234", "--out", str(out)])


def collect_frequency(out, run=RUN, reference=None):
    reference = reference or out / "model_thd.csv"
    return sweep_tables.main(["frequency", str(run), "--corners", CORNERS, "--revision", "abc1234",
                              "--reference", str(reference), "--out", str(out)])


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_model_thd_table_of_known_figures(tmp_path):
    print("pairing the transistors' and the model's THD at two corners")
    assert collect_thd(tmp_path) == 0
    found = lines(tmp_path / "model_thd.csv")
    assert [(line["corner"], line["bench"]) for line in found] == [
        ("tt", "thd"), ("tt", "thd_wide"), ("tt", "thd_corner"),
        ("ss_cold", "thd"), ("ss_cold", "thd_wide"), ("ss_cold", "thd_corner")]
    assert float(found[2]["thd_extracted_pct"]) == 2.0 and float(found[2]["thd_model_pct"]) == 2.2
    assert float(found[2]["difference_pct"]) == pytest.approx(10.0)
    assert float(found[3]["difference_pct"]) == pytest.approx(-25.0)
    assert [line["match"] for line in found] == ["yes", "yes", "yes", "miss", "yes", "yes"]
    assert {line["revision"] for line in found} == {"abc1234"}
    assert {line["netlist"] for line in found} == {"extracted, model"}

    print("listing the miss and the point astride the limit in the table's text")
    text = (tmp_path / "model_thd.rst").read_text()
    assert "revision abc1234" in text and "within 15 %" in text
    assert "thd at ss_cold, 0.600 % on the model against 0.800 % on the extracted OTA (-25.0 %)" in text
    assert "opposite sides of the 1 % limit at thd_wide at tt, 0.970 % on the model against 1.040 %" in text
    assert (tmp_path / "model_thd.png").stat().st_size > 0


def test_frequency_sweep_merged_and_judged(tmp_path):
    print("merging the frequency sweep and judging it against the model THD table")
    assert collect_thd(tmp_path) == 0
    assert collect_frequency(tmp_path) == 0
    found = lines(tmp_path / "sweep_frequency.csv")
    assert len(found) == 10
    assert found[3] == {"corner": "tt", "frequency_hz": "50.0", "amplitude_mvpp": "200.0", "thd_pct": "0.9",
                        "fundamental_mvpp": "185.0", "netlist": "model", "revision": "abc1234"}
    assert found[9]["corner"] == "ss_cold" and float(found[9]["thd_pct"]) == 2.5

    text = (tmp_path / "sweep_frequency.rst").read_text()
    assert "revision abc1234" in text and "Verilog-A OTA model" in text
    assert "thd at ss_cold, 0.600 % on the model against 0.800 % on the extracted OTA" in text
    assert "thd_corner at tt" not in text.split("Misses")[-1]
    assert (tmp_path / "sweep_frequency.png").stat().st_size > 0


def test_missing_corner_fails(tmp_path):
    print("refusing a corner with no run and a run with no CSV")
    assert collect_thd(tmp_path, corners="tt,ss_cold,ff_hot") == 1
    run = copied_run(tmp_path)
    (run / "spec" / "model_thd" / "ss_cold" / "model_thd.csv").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        sweep_tables.read_bench(run, "thd", ["tt", "ss_cold"])


def test_garbled_csv_fails(tmp_path):
    print("refusing a short line, a word for a number, a missing column and an empty file")
    run = copied_run(tmp_path)
    path = run / "spec" / "sweep_frequency" / "tt" / "sweep_frequency.csv"
    original = path.read_text()
    garbled = {"cells": original + "tt,model,200\n", "not a number": original.replace("0.9,", "high,"),
               "are needed": original.replace("thd_pct", "thd"), "no data lines": original.splitlines()[0] + "\n"}
    for message, text in garbled.items():
        path.write_text(text)
        with pytest.raises(MeasurementError, match=message):
            sweep_tables.read_bench(run, "frequency", ["tt", "ss_cold"])


def test_hole_in_sweep_fails(tmp_path):
    print("refusing a sweep with a point missing")
    run = copied_run(tmp_path)
    path = run / "spec" / "sweep_frequency" / "ss_cold" / "sweep_frequency.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if ",50," not in line))
    assert collect_thd(tmp_path) == 0
    assert collect_frequency(tmp_path, run=run) == 1
    records = sweep_tables.read_bench(run, "frequency", ["tt", "ss_cold"])
    with pytest.raises(MeasurementError, match=r"ss_cold: the sweep lacks \[\(50.0, 200.0\)\]"):
        sweep_tables.check_grid(records, "frequency", ["tt", "ss_cold"])


def test_sweep_without_model_thd_table_fails(tmp_path):
    print("refusing a sweep when the model THD table is missing")
    assert collect_frequency(tmp_path, reference=tmp_path / "nowhere.csv") == 1


def test_fitted_card_and_units():
    print("reading a fitted model card and naming each parameter's unit")
    pairs = sweep_tables.read_card(CASES / "sweep_card.sp")
    assert pairs == [("unit", 2.377e-10), ("vc", 0.5), ("gm_0", -19.7), ("gm_1", 0.88), ("h2p_0", -0.19)]
    assert [sweep_tables.parameter_unit(name) for name, _ in pairs] == ["A", "V", "ln S", "1", "1/V"]
    with pytest.raises(MeasurementError, match="not known"):
        sweep_tables.parameter_unit("gain_0")


def test_garbled_card_fails(tmp_path):
    print("refusing a card line that is not a parameter")
    path = tmp_path / "card.sp"
    path.write_text((CASES / "sweep_card.sp").read_text().replace("+ vc=0.5", "+ vc 0.5"))
    with pytest.raises(MeasurementError, match="line 4: not a parameter"):
        sweep_tables.read_card(path)
    path.write_text("* no card\n")
    with pytest.raises(MeasurementError, match="0 .model cards"):
        sweep_tables.read_card(path)
