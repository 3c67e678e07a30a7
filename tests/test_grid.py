# Grid table

import csv
from pathlib import Path

import pytest

from analysis import grid
from analysis.results import drawn_benches, read_values
from analysis.spiceio import MeasurementError

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "grid_config.toml"
VALUES = CASES / "grid_values.csv"
RUNS = CASES / "grid_runs"
SUPPLIES = [0.855, 0.945]
TEMPERATURES = [0, 70]


def points(values=None, corners=None, supplies=SUPPLIES, temperatures=TEMPERATURES):
    config_corners, rows = grid.read_grid(CONFIG)
    values = values or read_values([VALUES])
    return grid.grid_points(values, rows, corners or config_corners, supplies, temperatures,
                            drawn_benches([CONFIG])), rows


def run(tmp_path, values=VALUES, status=1, runs=RUNS):
    return grid.main([str(values), "--config", str(CONFIG), "--ac-runs", str(runs),
                      "--supplies", "0.855,0.945", "--temperatures", "0,70",
                      "--revision", "abc1234", "--status", str(status),
                      "--csv", str(tmp_path / "grid.csv"), "--rst", str(tmp_path / "grid.rst")])


def test_place_reads_corner_supply_and_temperature():
    print("splitting a place into corner, supply and temperature")
    assert grid.place("fs_rc_high temp=70.0 vdd=0.855") == ("fs_rc_high", 0.855, 70.0)
    assert grid.place("fs_rc_high vdd=0.945 temp=-20") == ("fs_rc_high", 0.945, -20.0)
    for where in ["fs_rc_high", "fs_rc_high temp=0.0", "fs_rc_high temp=0.0 vdd=0.855 sample 3",
                  "fs_rc_high temp=0.0 cload=2p", "fs_rc_high temp=cold vdd=0.855"]:
        with pytest.raises(MeasurementError):
            grid.place(where)


def test_grid_of_known_figures():
    print("collecting a two-corner, two-supply, two-temperature grid")
    found, _ = points()
    assert [(point["corner"], point["vdd"], point["temp"]) for point in found] == [
        ("fs_rc_high", 0.855, 0.0), ("fs_rc_high", 0.855, 70.0), ("fs_rc_high", 0.945, 0.0),
        ("fs_rc_high", 0.945, 70.0), ("sf_rc_low", 0.855, 0.0), ("sf_rc_low", 0.855, 70.0),
        ("sf_rc_low", 0.945, 0.0), ("sf_rc_low", 0.945, 70.0)]
    assert found[1]["values"] == {"f3db": 86.4, "thd": 6.02}
    assert found[6]["values"] == {"f3db": 141.2, "thd": 0.41}
    assert (found[6]["process"], found[6]["rc"]) == ("sf", "low")
    assert {label for point in found for label in point["netlists"]} == {"extracted"}


def test_misses_on_both_bounds():
    print("finding the misses below a floor and above a ceiling")
    found, rows = points()
    missed = [(point["corner"], point["vdd"], point["temp"], name) for point, name in grid.misses(found, rows)]
    assert missed == [("fs_rc_high", 0.855, 0.0, "f3db"), ("fs_rc_high", 0.855, 70.0, "thd"),
                      ("fs_rc_high", 0.945, 0.0, "f3db"), ("sf_rc_low", 0.945, 0.0, "f3db")]


def test_worst_point_in_both_orders():
    print("picking each row's worst point with the values in both orders")
    values = read_values([VALUES])
    reversed_values = {name: entries[::-1] for name, entries in values.items()}
    for ordered in (values, reversed_values):
        found, rows = points(values=ordered, corners=grid.read_grid(CONFIG)[0][::-1])
        assert grid.worst_points(found, rows) == {"f3db": ("fs_rc_high 0.855 V 0 C", 67.9),
                                                  "thd": ("fs_rc_high 0.855 V 70 C", 6.02)}

    # The high bound binds once the low miss is lifted
    for ordered in (values, reversed_values):
        lifted = {name: [(where, 72.0 if value == 67.9 else value, netlist) for where, value, netlist in entries]
                  for name, entries in ordered.items()}
        lifted["f3db"] = [(where, 70.5 if value == 68.7 else value, netlist) for where, value, netlist in lifted["f3db"]]
        found, rows = points(values=lifted)
        assert grid.worst_points(found, rows)["f3db"] == ("sf_rc_low 0.945 V 0 C", 141.2)


def test_hole_stray_twice_or_nan_fails():
    print("refusing a grid with a missing, stray, repeated or non-numeric point")
    with pytest.raises(MeasurementError, match="fs_rc_high at 0.9 V and 0 C has no f3db, thd"):
        points(supplies=[0.855, 0.9, 0.945])
    with pytest.raises(MeasurementError, match="outside the grid"):
        points(temperatures=[0])
    values = read_values([VALUES])
    values["thd"] = [entry for entry in values["thd"] if entry[0] != "sf_rc_low temp=70.0 vdd=0.945"]
    with pytest.raises(MeasurementError, match="sf_rc_low at 0.945 V and 70 C has no thd"):
        points(values=values)
    values = read_values([VALUES])
    values["thd"].append(values["thd"][0])
    with pytest.raises(MeasurementError, match="twice"):
        points(values=values)
    values = read_values([VALUES])
    values["f3db"][2] = ("fs_rc_high temp=70.0 vdd=0.855", float("nan"), "schematic")
    with pytest.raises(MeasurementError, match="reads nan"):
        points(values=values)
    values = read_values([VALUES])
    del values["thd"]
    with pytest.raises(MeasurementError, match="no thd values"):
        points(values=values)


def test_command_writes_marked_table(tmp_path):
    print("running the command on a known values file")
    assert run(tmp_path) == 0
    with open(tmp_path / "grid.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert len(lines) == 8
    assert lines[1] == {"corner": "fs_rc_high", "process": "fs", "rc": "high", "vdd_v": "0.855", "temp_c": "70",
                        "f3db_hz": "86.4", "thd_pct": "6.02", "q": "0.6875", "missed": "thd", "netlist": "extracted",
                        "revision": "abc1234"}
    text = (tmp_path / "grid.rst").read_text()
    assert "revision abc1234 (extracted)" in text
    assert "     - 141.2 (miss)\n     - 0.41\n     - 0.787\n" in text
    assert "spans 0.688 at fs_rc_high 0.855 V 70 C to 0.787 at sf_rc_low 0.945 V 0 C." in text
    assert "     - 6.02 (miss)" in text and "     - 141.2 (miss)" in text and "     - 138\n" in text
    assert sum(line.endswith(" (miss)") for line in text.splitlines()) == 4 + 2
    assert "     - 3 of 8" in text and "     - 1 of 8" in text


def test_command_fails_on_missing_or_garbled_values(tmp_path):
    print("refusing a missing values file, a garbled value and a short grid, and leaving no table")
    (tmp_path / "grid.rst").write_text("an earlier table\n")
    assert run(tmp_path, values=tmp_path / "values.csv") == 1
    assert not (tmp_path / "grid.rst").exists()

    garbled = tmp_path / "garbled.csv"
    garbled.write_text(VALUES.read_text().replace("130.25", "13o.25"))
    assert run(tmp_path, values=garbled) == 1
    assert not (tmp_path / "grid.csv").exists()

    short = tmp_path / "short.csv"
    short.write_text("".join(VALUES.read_text().splitlines(keepends=True)[:-1]))
    assert run(tmp_path, values=short) == 1
    assert not (tmp_path / "grid.rst").exists()


def test_failed_sim_without_a_miss_fails(tmp_path):
    print("refusing a failed signoff sim that no miss explains")
    inside = tmp_path / "inside.csv"
    text = VALUES.read_text()
    for old, new in [("67.9", "71.9"), ("68.7", "72.7"), ("141.2", "139.2"), ("6.02", "0.96")]:
        text = text.replace(old, new)
    inside.write_text(text)
    assert run(tmp_path, values=inside, status=0) == 0
    assert run(tmp_path, values=inside, status=1) == 1
    assert run(tmp_path, status=2) == 1


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    for folder in RUNS.iterdir():
        (runs / folder.name).mkdir(parents=True)
        (runs / folder.name / "post.log").write_text((folder / "post.log").read_text())
    return runs


def test_q_of_each_point_from_its_run_folder():
    print("reading each point's Q from the post log of its filter_ac run")
    assert grid.place_folder("fs_rc_high temp=0.0 vdd=0.855") == "fs_rc_high_temp_0.0_vdd_0.855"
    assert grid.place_folder("ss_cold emg=1 sample 4") == "ss_cold_emg_1_sample_4"
    found, rows = points()
    grid.add_q(found, rows, RUNS)
    assert [point["q"] for point in found] == [0.7125, 0.6875, 0.7301, 0.6944, 0.7712, 0.7408, 0.7875, 0.7533]


def test_q_extremes_in_both_orders():
    print("picking the least and greatest Q with the points in both orders")
    found, rows = points()
    grid.add_q(found, rows, RUNS)
    for ordered in (found, found[::-1]):
        assert grid.q_extremes(ordered) == (("fs_rc_high 0.855 V 70 C", 0.6875), ("sf_rc_low 0.945 V 0 C", 0.7875))


def test_missing_or_garbled_q_fails(tmp_path):
    print("refusing a point whose Q is missing, garbled, zero or whose folder is gone")
    found, rows = points()
    broken = "sf_rc_low_temp_70.0_vdd_0.945"
    for number, text in enumerate(["q = o.7533\n", "post response failed: the fit did not converge\n",
                                   "q = 0\n", "q = nan\n", ""]):
        runs = copy_runs(tmp_path / str(number))
        (runs / broken / "post.log").write_text("post response: reading ac.txt\nf3db_hz = 138\n" + text)
        with pytest.raises(MeasurementError):
            grid.add_q(found, rows, runs)
    runs = copy_runs(tmp_path / "gone")
    (runs / broken / "post.log").unlink()
    with pytest.raises(MeasurementError, match="post.log"):
        grid.add_q(found, rows, runs)
    with pytest.raises(MeasurementError, match="no such folder"):
        grid.add_q(found, rows, tmp_path / "nothing")


def test_command_fails_without_q(tmp_path):
    print("refusing to write the table when a point has no Q")
    runs = copy_runs(tmp_path)
    (runs / "fs_rc_high_temp_0.0_vdd_0.945" / "post.log").write_text("post response: reading ac.txt\n")
    assert run(tmp_path, runs=runs) == 1
    assert not (tmp_path / "grid.csv").exists() and not (tmp_path / "grid.rst").exists()
