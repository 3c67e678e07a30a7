# Post command line

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def post(folder, *arguments, environment=None):
    env = dict(os.environ) if environment is None else environment
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "analysis.post", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        found[match[1]] = float(match[2])
    return found


def copy_fixtures(folder, *names, rename=None):
    for name in names:
        shutil.copy(FIXTURES / name, folder / (rename or {}).get(name, name))


def truncate(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:keep]))


def test_response_figures(tmp_path):
    copy_fixtures(tmp_path, "ac_butterworth.txt", rename={"ac_butterworth.txt": "ac.txt"})
    code, stdout, _ = post(tmp_path, "response", "ac.txt")
    assert code == 0
    found = figures(stdout)
    assert sorted(found) == ["f0_hz", "f3db_hz", "gain_2hz_db", "peaking_db", "q"]
    assert found["f3db_hz"] == pytest.approx(100.0, rel=3e-3)
    assert found["q"] == pytest.approx(0.7071, rel=0.01)


def test_thd_figure(tmp_path):
    copy_fixtures(tmp_path, "tran_thd.txt")
    code, stdout, _ = post(tmp_path, "thd", "tran_thd.txt", "--fundamental", "20")
    assert code == 0
    assert figures(stdout)["thd_pct"] == pytest.approx(2.2361, rel=2e-3)


def test_thd_periods_option(tmp_path):
    copy_fixtures(tmp_path, "tran_thd.txt")
    code, stdout, stderr = post(tmp_path, "thd", "tran_thd.txt", "--fundamental", "20", "--periods", "5")
    assert code != 0 and stdout == ""
    assert "shorter than 5 periods" in stderr


def test_noise_figures(tmp_path):
    copy_fixtures(tmp_path, "noise_rc.txt")
    code, stdout, _ = post(tmp_path, "noise", "noise_rc.txt")
    assert code == 0
    assert sorted(figures(stdout)) == ["vn_in_uvrms", "vn_out_uvrms"]


def test_settle_with_default_final_file(tmp_path):
    copy_fixtures(tmp_path, "tran_settle.txt", "final_settle.txt", rename={"final_settle.txt": "final.txt"})
    code, stdout, _ = post(tmp_path, "settle", "tran_settle.txt")
    assert code == 0
    assert figures(stdout)["settle_ms"] == pytest.approx(11.353, rel=1e-3)


def test_selectivity_with_default_tones(tmp_path):
    copy_fixtures(tmp_path, "tran_selectivity.txt")
    code, stdout, _ = post(tmp_path, "selectivity", "tran_selectivity.txt")
    assert code == 0
    assert figures(stdout)["selectivity_db"] == pytest.approx(19.87, abs=0.05)


def test_unset_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, stdout, stderr = post(None, "response", "ac.txt", environment=environment)
    assert code != 0 and stdout == ""
    assert "SIGNOFF_DIR" in stderr


@pytest.mark.parametrize("arguments", [
    ["response", "ac.txt"],
    ["thd", "tran.txt", "--fundamental", "20"],
    ["noise", "noise.txt"],
    ["settle", "tran.txt"],
    ["selectivity", "tran.txt"],
])
def test_missing_file_fails(tmp_path, arguments):
    code, stdout, stderr = post(tmp_path, *arguments)
    assert code != 0 and stdout == ""
    assert "no such file" in stderr


def test_missing_final_file_fails(tmp_path):
    copy_fixtures(tmp_path, "tran_settle.txt")
    code, stdout, stderr = post(tmp_path, "settle", "tran_settle.txt")
    assert code != 0 and stdout == ""
    assert "final.txt" in stderr


@pytest.mark.parametrize("fixture, arguments, keep, message", [
    ("ac_butterworth.txt", ["response"], 200, "must cover"),
    ("noise_rc.txt", ["noise"], 60, "must cover"),
    ("tran_thd.txt", ["thd", "--fundamental", "20"], 2000, "shorter than 4 periods"),
    ("tran_settle.txt", ["settle", "--final", "final_settle.txt"], 300, "outside"),
    ("tran_selectivity.txt", ["selectivity"], 2000, "shorter than 1 periods"),
])
def test_cut_runs_fail(tmp_path, fixture, arguments, keep, message):
    copy_fixtures(tmp_path, fixture, "final_settle.txt")
    truncate(tmp_path / fixture, keep)
    code, stdout, stderr = post(tmp_path, arguments[0], fixture, *arguments[1:])
    assert code != 0 and stdout == ""
    assert message in stderr


@pytest.mark.parametrize("fixture, arguments", [
    ("ac_butterworth.txt", ["response"]),
    ("noise_rc.txt", ["noise"]),
    ("tran_thd.txt", ["thd", "--fundamental", "20"]),
    ("tran_settle.txt", ["settle", "--final", "final_settle.txt"]),
    ("tran_selectivity.txt", ["selectivity"]),
])
def test_row_cut_mid_line_fails(tmp_path, fixture, arguments):
    # A run killed while writing leaves a short last row
    copy_fixtures(tmp_path, fixture, "final_settle.txt")
    path = tmp_path / fixture
    path.write_text(path.read_text().rstrip("\n")[:-20] + "\n")
    code, stdout, stderr = post(tmp_path, arguments[0], fixture, *arguments[1:])
    assert code != 0 and stdout == ""
    assert "columns" in stderr or "not a number" in stderr


@pytest.mark.parametrize("fixture, arguments", [
    ("ac_butterworth.txt", ["response"]),
    ("tran_thd.txt", ["thd", "--fundamental", "20"]),
])
def test_garbled_and_empty_files_fail(tmp_path, fixture, arguments):
    copy_fixtures(tmp_path, fixture)
    path = tmp_path / fixture
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("".join(lines))
    code, stdout, stderr = post(tmp_path, arguments[0], fixture, *arguments[1:])
    assert code != 0 and stdout == "" and "not a number" in stderr

    path.write_text("")
    code, stdout, stderr = post(tmp_path, arguments[0], fixture, *arguments[1:])
    assert code != 0 and stdout == "" and "empty" in stderr


def test_wrong_vector_count_fails(tmp_path):
    copy_fixtures(tmp_path, "tran_selectivity.txt")
    code, stdout, stderr = post(tmp_path, "thd", "tran_selectivity.txt", "--fundamental", "20")
    assert code != 0 and stdout == ""
    assert "3 columns, 2 expected" in stderr


def restart_folder(folder):
    copy_fixtures(folder, "tran_restart.txt", "final_restart.txt", "events_restart.txt",
                  rename={"final_restart.txt": "final.txt"})


def rewrite_held(path, flag):
    """Replace the held column of data row number row with flag(row), where that is not None."""
    lines = path.read_text().splitlines()
    for row in range(1, len(lines)):
        text = flag(row)
        if text is not None:
            lines[row] = " ".join(lines[row].split()[:-1] + [text])
    path.write_text("\n".join(lines) + "\n")


def test_settle_windows_and_excursion(tmp_path):
    restart_folder(tmp_path)
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt")
    assert code == 0, stderr
    found = figures(stdout)
    assert sorted(found) == ["excursion_mv", "iref_settle_ms", "settle_ms", "supply_settle_ms"]
    assert found["supply_settle_ms"] == pytest.approx(7.824, rel=2e-3)
    assert found["iref_settle_ms"] == pytest.approx(6.267, rel=2e-3)
    assert found["settle_ms"] == found["supply_settle_ms"]
    assert found["excursion_mv"] == pytest.approx(5.0, rel=1e-3)


def test_settle_whole_record_with_excursion(tmp_path):
    # Without windows the last exit counts from the start of the record
    restart_folder(tmp_path)
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt")
    assert code == 0, stderr
    found = figures(stdout)
    assert sorted(found) == ["excursion_mv", "settle_ms"]
    assert found["settle_ms"] == pytest.approx(35 + 6.267, rel=1e-3)


def test_missing_events_file_fails(tmp_path):
    restart_folder(tmp_path)
    (tmp_path / "events_restart.txt").unlink()
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt")
    assert code != 0 and stdout == ""
    assert "no such file" in stderr


def test_window_past_the_record_fails(tmp_path):
    restart_folder(tmp_path)
    (tmp_path / "events_restart.txt").write_text("supply = 10e-3 30e-3\niref = 35e-3 80e-3\n")
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt")
    assert code != 0 and stdout == ""
    assert "must cover" in stderr


def test_record_without_a_hold_fails(tmp_path):
    restart_folder(tmp_path)
    rewrite_held(tmp_path / "tran_restart.txt", lambda row: "0.00000000e+00")
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt")
    assert code != 0 and stdout == ""
    assert "never held" in stderr


# Hold reported rather than required, for the ramp sweep

def test_report_hold_when_engaged(tmp_path):
    restart_folder(tmp_path)
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt",
                                "--report-hold")
    assert code == 0, stderr
    found = figures(stdout)
    assert sorted(found) == ["excursion_mv", "hold_engaged", "iref_settle_ms", "settle_ms", "supply_settle_ms"]
    assert found["hold_engaged"] == 1
    assert found["excursion_mv"] == pytest.approx(5.0, rel=1e-3)
    assert found["supply_settle_ms"] == pytest.approx(7.824, rel=2e-3)


def test_report_hold_when_never_held(tmp_path):
    # The same record with every held flag cleared settles as before, and says so
    restart_folder(tmp_path)
    rewrite_held(tmp_path / "tran_restart.txt", lambda row: "0.00000000e+00")
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt",
                                "--report-hold")
    assert code == 0, stderr
    found = figures(stdout)
    assert sorted(found) == ["hold_engaged", "iref_settle_ms", "settle_ms", "supply_settle_ms"]
    assert found["hold_engaged"] == 0
    assert found["supply_settle_ms"] == pytest.approx(7.824, rel=2e-3)


def test_report_hold_without_hold_columns_fails(tmp_path):
    copy_fixtures(tmp_path, "tran_settle.txt", "final_settle.txt", rename={"final_settle.txt": "final.txt"})
    code, stdout, stderr = post(tmp_path, "settle", "tran_settle.txt", "--report-hold")
    assert code != 0 and stdout == ""
    assert "needs the dv1, dv2 and held columns" in stderr


def test_report_hold_with_a_garbled_flag_fails(tmp_path):
    restart_folder(tmp_path)
    rewrite_held(tmp_path / "tran_restart.txt", lambda row: "5.00000000e-01" if row == 4 else None)
    code, stdout, stderr = post(tmp_path, "settle", "tran_restart.txt", "--events", "events_restart.txt",
                                "--report-hold")
    assert code != 0 and stdout == ""
    assert "only 0 and 1" in stderr


def write_record(folder, level, held, dv1=0.0, dv2=0.0, step=1e-4, count=601):
    """A settle record of level(t) and held(t), with a 0.45 V final level."""
    lines = ["time v(out) dv1 dv2 held"]
    for index in range(count):
        time = step * index
        lines.append(f"{time:.6e} {level(time):.8e} {dv1} {dv2} {held(time)}")
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "final.txt").write_text("vfinal = 0.45\n")


@pytest.mark.parametrize("extra", [[], ["--report-hold"]])
def test_window_that_never_settles_fails(tmp_path, extra):
    # A late-vcm window over a record that drifts 1 mV/ms from 20 ms, out of the band for good at 22 ms
    write_record(tmp_path, lambda time: 0.45 + max(0.0, time - 0.02), lambda time: int(0.001 <= time < 0.01))
    (tmp_path / "events.txt").write_text("vcm = 15e-3 60e-3\n")
    code, stdout, stderr = post(tmp_path, "settle", "tran.txt", "--events", "events.txt", *extra)
    assert code != 0 and stdout == ""
    assert "outside the 2 mV band" in stderr


def test_late_window_counts_from_its_start(tmp_path):
    # Held at vcm until 15 ms, then 50 mV off and decaying with 2 ms, so 2 ms ln(25) from 15 ms
    write_record(tmp_path, lambda time: 0.45 if time < 0.015 else 0.45 + 0.05 * math.exp(-(time - 0.015) / 2e-3),
                 lambda time: int(0.001 <= time < 0.015), dv1=0.0003, dv2=-0.0002, step=1e-5, count=6001)
    (tmp_path / "events.txt").write_text("vcm = 15e-3 60e-3\n")
    code, stdout, stderr = post(tmp_path, "settle", "tran.txt", "--events", "events.txt")
    assert code == 0, stderr
    found = figures(stdout)
    assert found["vcm_settle_ms"] == pytest.approx(2 * math.log(25), rel=1e-3)
    assert found["settle_ms"] == found["vcm_settle_ms"]
    assert found["excursion_mv"] == pytest.approx(0.3)
