# ok pin through supply dips

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis.dips import count_faults, dip_fault, read_dips, read_ok_record, supply_gaps
from analysis.spiceio import MeasurementError, Table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

VDD = 0.9
VDDD = 1.8
EDGE = 2e-6
STEP = 2e-6
HOLD = 1e-3

# Synthetic windows: start, back, stop, the dip's floor and its edge time
WINDOWS = {
    "supply": (5e-3, 6e-3, 15e-3, 0.0, 0.5e-3),
    "glitch": (15e-3, 15.03e-3, 25e-3, 0.0, 10e-6),
    "dip": (25e-3, 27e-3, 35e-3, 0.3, 100e-6),
    "brownout": (35e-3, 37e-3, 45e-3, 0.3, 100e-6),
}


def ramp_points(points, time):
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def hold_end(name):
    _, back, _, _, edge = WINDOWS[name]
    return back + edge + HOLD


def logic(transitions, time):
    """A 0 or vddd waveform from (time, high) steps, each with a short linear edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for moment, high in sorted(transitions):
        points += [(moment, level), (moment + EDGE, VDDD if high else 0.0)]
        level = VDDD if high else 0.0
    points.append((1.0, level))
    return ramp_points(points, time)


def record(falls=None, rises=None, pulses=(), stop=45e-3):
    """A synthetic ok record over the four windows.

    falls and rises give each window's ok fall and rise times (None leaves
    the fall out), pulses are extra (on, off) stretches of a high ok.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)

    # Ramp vdd up, then dip it in each window
    supply = [(0.0, 0.0), (1e-3, VDD)]
    for start, back, _, floor, edge in WINDOWS.values():
        supply += [(start, VDD), (start + edge, floor), (back, floor), (back + edge, VDD)]
    vdd = ramp_points(supply, time)

    # Follow vdd with the release, low from a late re-arm to the hold's end
    gate = np.ones_like(time)
    gate[time < 3e-3] = 0
    for name, (start, back, _, _, edge) in WINDOWS.items():
        gate[(time >= back + 0.8 * edge) & (time < hold_end(name))] = 0
    release = vdd * gate

    # Step ok down in each dip and up after each hold
    falls = {name: WINDOWS[name][0] + WINDOWS[name][4] / 2 for name in WINDOWS} | (falls or {})
    rises = {name: hold_end(name) + 20e-6 for name in WINDOWS} | (rises or {})
    transitions = [(3e-3 + 20e-6, True)]
    for name in WINDOWS:
        if falls[name] is not None:
            transitions.append((falls[name], False))
        transitions.append((rises[name], True))
    for on, off in pulses:
        transitions += [(on, True), (off, False)]
    ok = logic(transitions, time)
    return Table("ok.txt", ["time", "ok", "vddd", "release", "vdd"],
                 np.column_stack([time, ok, np.full_like(time, VDDD), release, vdd]))


def windows(*names):
    return {name: WINDOWS[name][:3] for name in (names or WINDOWS)}


def write_record(path, table):
    lines = [" ".join(table.names)] + [" ".join(f"{value:.9e}" for value in row) for row in table.data]
    path.write_text("\n".join(lines) + "\n")


def write_windows(path, dips):
    path.write_text("".join(f"{name} = {start:g} {back:g} {stop:g}\n" for name, (start, back, stop) in dips.items()))


# Known answers

def test_case_record_reads_zero():
    faults, verdicts = count_faults(read_ok_record(CASES / "dips_record.txt"), read_dips(CASES / "dips_windows.txt"))
    assert faults == 0
    assert verdicts == {"supply": False, "glitch": False, "dip": False, "brownout": False}


def test_ok_that_falls_in_every_dip_reads_zero():
    faults, verdicts = count_faults(record(), windows())
    assert faults == 0 and not any(verdicts.values())


@pytest.mark.parametrize("name", list(WINDOWS))
def test_ok_high_through_one_dip_reads_one(name):
    faults, verdicts = count_faults(record(falls={name: None}), windows())
    assert faults == 1
    assert [key for key, wrong in verdicts.items() if wrong] == [name]


@pytest.mark.parametrize("name", list(WINDOWS))
def test_ok_following_the_release_during_the_return_reads_one(name):
    # The release is high from vdd's half level until the re-arm, and ok follows it
    _, back, _, floor, edge = WINDOWS[name]
    on = back + edge * (0.5 - floor / VDD) / (1 - floor / VDD) + 1e-6
    faults, verdicts = count_faults(record(pulses=[(on, back + 0.8 * edge)]), windows())
    assert faults == 1 and verdicts[name]


@pytest.mark.parametrize("name", list(WINDOWS))
def test_ok_rising_during_the_hold_reads_one(name):
    faults, verdicts = count_faults(record(rises={name: hold_end(name) - 0.5e-3}), windows())
    assert faults == 1 and verdicts[name]


@pytest.mark.parametrize("offset, expected", [(-6e-6, 1), (0.0, 0), (6e-6, 0)])
def test_rise_just_before_and_after_the_hold_end(offset, expected):
    faults, _ = count_faults(record(rises={"dip": hold_end("dip") + offset}), windows())
    assert faults == expected


def test_two_wrong_dips_read_two():
    faults, verdicts = count_faults(record(falls={"supply": None}, rises={"brownout": hold_end("brownout") - 0.2e-3}),
                                    windows())
    assert faults == 2
    assert verdicts == {"supply": True, "glitch": False, "dip": False, "brownout": True}


@pytest.mark.parametrize("wrong, right", [("glitch", "dip"), ("dip", "glitch")])
def test_unequal_dips_in_both_orders(wrong, right):
    table = record(falls={wrong: None})
    rest = [name for name in WINDOWS if name not in (wrong, right)]
    for order in ([wrong, right], [right, wrong]):
        faults, verdicts = count_faults(table, windows(*order, *rest))
        assert faults == 1
        assert verdicts[wrong] and not verdicts[right]


def test_swapped_edges_do_not_read_zero():
    # ok falls where it should rise and rises after that, so it stayed high while vdd was down
    faults, verdicts = count_faults(record(falls={"glitch": hold_end("glitch")},
                                           rises={"glitch": hold_end("glitch") + 0.1e-3}), windows())
    assert faults == 1 and verdicts["glitch"]


def test_inverted_ok_fails():
    table = record()
    table.data[:, 1] = VDDD - table.data[:, 1]
    with pytest.raises(MeasurementError, match="not high before"):
        count_faults(table, windows())


# Records that cannot be judged

def test_ok_that_never_rises_after_a_return_fails():
    with pytest.raises(MeasurementError, match="never rose"):
        count_faults(record(rises={"dip": 50e-3}), windows())


def test_window_left_out_fails():
    dips = windows()
    del dips["glitch"]
    with pytest.raises(MeasurementError, match="outside every dip window"):
        count_faults(record(), dips)


def test_window_without_a_dip_fails():
    dips = windows() | {"iref": (46e-3, 47e-3, 49e-3)}
    table = record(stop=50e-3)
    with pytest.raises(MeasurementError, match="does not hold a dip"):
        count_faults(table, dips)


def test_window_past_the_record_fails():
    with pytest.raises(MeasurementError, match="must cover"):
        count_faults(record(stop=40e-3), windows())


def test_vddd_down_fails():
    table = record()
    table.data[(table.scale > 26e-3) & (table.scale < 27e-3), 2] = 0.0
    with pytest.raises(MeasurementError, match="vddd is not up"):
        count_faults(table, windows())


def test_single_window_needs_samples_on_both_sides():
    time = np.array([0.0, 1e-3, 2e-3])
    with pytest.raises(MeasurementError, match="too few samples"):
        dip_fault(time, time, time, time, time, 0.5e-3, 1.5e-3, 2e-3)


def test_supply_gaps_skip_the_first_ramp():
    table = record()
    gaps = supply_gaps(table.scale, table.column(4))
    assert len(gaps) == 4
    assert gaps[0][0] > WINDOWS["supply"][0] and gaps[-1][1] < WINDOWS["brownout"][1] + WINDOWS["brownout"][4]


@pytest.mark.parametrize("text, message", [
    ("", "no dips"),
    ("glitch = 95e-3 95.03e-3\n", "not of the form"),
    ("glitch = 95e-3 95.03x-3 120e-3\n", "not a number"),
    ("glitch = 95e-3 94e-3 120e-3\n", "run forward"),
    ("glitch = 95e-3 95.03e-3 nan\n", "run forward"),
    ("dip = 120e-3 122.1e-3 147e-3\ndip = 150e-3 151e-3 160e-3\n", "given twice"),
    ("dip = 120e-3 122.1e-3 147e-3\nbrownout = 140e-3 177.1e-3 202e-3\n", "overlap"),
])
def test_bad_dips_file_fails(tmp_path, text, message):
    path = tmp_path / "dips.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_dips(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_dips(tmp_path / "dips.txt")
    with pytest.raises(MeasurementError, match="no such file"):
        read_ok_record(tmp_path / "ok.txt")


@pytest.mark.parametrize("header", [
    "time vddd release vdd",
    "time release ok vddd vdd",
    "time v(ok) v(vddd) release v(vdd)",
])
def test_record_without_the_ok_column_fails(tmp_path, header):
    path = tmp_path / "ok.txt"
    lines = (CASES / "dips_record.txt").read_text().splitlines()
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="the columns are"):
        read_ok_record(path)


def test_garbled_and_cut_records_fail(tmp_path):
    path = tmp_path / "ok.txt"
    lines = (CASES / "dips_record.txt").read_text().splitlines()
    path.write_text("\n".join(lines[:20] + [lines[20].replace("1.8", "1.x", 1)] + lines[21:]) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_ok_record(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_ok_record(path)


# Through the post

def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "analysis.post", "settle", "tran_restart.txt", "--events",
                           "events_restart.txt", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        found[match[1]] = float(match[2])
    return done.returncode, found, done.stderr


@pytest.fixture
def folder(tmp_path):
    for name in ("tran_restart.txt", "events_restart.txt"):
        shutil.copy(FIXTURES / name, tmp_path / name)
    shutil.copy(FIXTURES / "final_restart.txt", tmp_path / "final.txt")
    shutil.copy(CASES / "dips_windows.txt", tmp_path / "dips.txt")
    shutil.copy(CASES / "dips_record.txt", tmp_path / "ok.txt")
    return tmp_path


def test_post_adds_ok_in_dips_to_the_settle_figures(folder):
    code, found, stderr = post(folder)
    assert code == 0, stderr
    assert found["ok_in_dips"] == 0

    # The settle figures are the ones printed without the ok files
    (folder / "dips.txt").unlink()
    (folder / "ok.txt").unlink()
    code, alone, stderr = post(folder)
    assert code == 0, stderr
    assert "ok_in_dips" not in alone
    assert {name: value for name, value in found.items() if name != "ok_in_dips"} == alone


def test_post_counts_a_wrong_dip(folder):
    write_record(folder / "ok.txt", record(falls={"dip": None}))
    write_windows(folder / "dips.txt", windows())
    code, found, stderr = post(folder)
    assert code == 0, stderr
    assert found["ok_in_dips"] == 1
    assert "ok wrong in window dip" in stderr


@pytest.mark.parametrize("removed", ["dips.txt", "ok.txt"])
def test_post_with_one_ok_file_fails(folder, removed):
    (folder / removed).unlink()
    code, found, stderr = post(folder)
    assert code != 0 and not found
    assert "no such file" in stderr


def test_post_with_a_named_dips_file_that_is_missing_fails(folder):
    code, found, stderr = post(folder, "--dips", "other.txt")
    assert code != 0 and not found
    assert "other.txt: no such file" in stderr


def test_post_with_a_record_lacking_ok_fails(folder):
    lines = (folder / "ok.txt").read_text().splitlines()
    (folder / "ok.txt").write_text("\n".join(["time vddd release vdd"] + [line.split(" ", 2)[0] + " " + line.split(" ", 2)[2]
                                              for line in lines[1:]]) + "\n")
    code, found, stderr = post(folder)
    assert code != 0 and not found
    assert "the columns are" in stderr
