# Start-up settling

import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis.settle import (hold_engaged, hold_excursion, main, ramp_length, ramp_result, read_events, read_final,
                             read_post_log, read_record, settle_time, sweep_rows, window_settle, worst)
from analysis.spiceio import MeasurementError, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"


def test_exponential_from_below():
    time = np.linspace(0, 0.03, 30001)
    value = 0.45 * (1 - np.exp(-time / 2e-3))
    assert settle_time(time, value, 0.45, 0.002) == pytest.approx(2e-3 * np.log(0.45 / 0.002), rel=1e-4)


def test_exponential_from_above():
    time = np.linspace(0, 0.03, 30001)
    value = 0.45 + 0.1 * np.exp(-time / 4e-3)
    assert settle_time(time, value, 0.45, 0.002) == pytest.approx(4e-3 * np.log(0.1 / 0.002), rel=1e-4)


@pytest.mark.parametrize("first, last", [(+1, -1), (-1, +1)])
def test_last_exit_of_two_excursions(first, last):
    # Out of the band at 2 ms and again at 6 ms, back inside for good at 6.67 ms
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * 1e-3
    error = np.array([0, 0, 5 * first, 0, 0, 0, 4 * last, last, 0, 0]) * 1e-3
    assert settle_time(time, 0.5 + error, 0.5, 0.002) == pytest.approx(6e-3 + 2 / 3 * 1e-3, rel=1e-9)


def test_band_width_matters():
    time = np.linspace(0, 0.05, 50001)
    value = 0.3 * (1 - np.exp(-time / 5e-3))
    narrow = settle_time(time, value, 0.3, 0.001)
    wide = settle_time(time, value, 0.3, 0.002)
    assert narrow - wide == pytest.approx(5e-3 * np.log(2), rel=1e-3)


def test_always_inside_settles_at_start():
    time = np.linspace(0.001, 0.01, 11)
    assert settle_time(time, np.full_like(time, 0.5005), 0.5, 0.002) == pytest.approx(0.001)


def test_ending_outside_raises():
    time = np.linspace(0, 0.01, 101)
    value = 0.45 * (1 - np.exp(-time / 2e-3))
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, value, 0.45, 0.002)


def test_final_level_file(tmp_path):
    path = tmp_path / "final.txt"
    path.write_text("vfinal = 4.4987e-01\n")
    assert read_final(path) == pytest.approx(0.44987)
    path.write_text("vfinal = 0.45\n")
    assert read_final(path) == 0.45


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("vfinal = 0.45\nvfinal = 0.46\n", "2 lines"),
    ("vout = 0.45\n", "not of the form"),
    ("vfinal = \n", "not of the form"),
    ("vfinal = 0.4x\n", "not a number"),
    ("vfinal = nan\n", "final level is nan"),
])
def test_bad_final_file_raises(tmp_path, text, message):
    path = tmp_path / "final.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_final(path)


def test_missing_final_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_final(tmp_path / "final.txt")


def test_ngspice_fixture():
    # Divider RC of 2 ms on a 1 ms ramp to 0.9 V
    final = read_final(FIXTURES / "final_settle.txt")
    table = read_wrdata(FIXTURES / "tran_settle.txt", 2, "time")
    expected = 2e-3 * np.log(0.45 * 2e-3 * (np.exp(0.5) - 1) / (1e-3 * 0.002))
    assert final == pytest.approx(0.45)
    assert settle_time(table.scale, table.column(1), final, 0.002) == pytest.approx(expected, rel=1e-3)


# Settling windows and the hold excursion

def decay_after(time, start, final, step, tau, before):
    """final + step e^-(t - start)/tau from start on, and before ahead of it."""
    return np.where(time < start, before, final + step * np.exp(-(time - start) / tau))


def test_window_counts_from_its_start():
    # The large error before 20 ms lies outside the window and must not count
    time = np.linspace(0, 0.06, 60001)
    value = decay_after(time, 0.02, 0.3, 0.05, 3e-3, 0.0)
    expected = 3e-3 * np.log(0.05 / 0.002)
    assert window_settle(time, value, 0.3, 0.002, 0.02, 0.06) == pytest.approx(expected, rel=1e-4)


def test_window_stops_at_its_stop():
    # A second disturbance after the stop belongs to the next window
    time = np.linspace(0, 0.06, 60001)
    value = decay_after(time, 0.01, 0.3, -0.04, 2e-3, 0.3)
    value = np.where(time > 0.04, 0.3 + 0.01, value)
    expected = 2e-3 * np.log(0.04 / 0.002)
    assert window_settle(time, value, 0.3, 0.002, 0.01, 0.04) == pytest.approx(expected, rel=1e-4)


def test_window_never_disturbed_settles_at_zero():
    time = np.linspace(0, 0.02, 2001)
    assert window_settle(time, np.full_like(time, 0.3005), 0.3, 0.002, 0.005, 0.02) == pytest.approx(0, abs=1e-5)


def test_window_ending_outside_raises():
    time = np.linspace(0, 0.03, 3001)
    value = decay_after(time, 0.01, 0.3, 0.05, 5e-3, 0.3)
    with pytest.raises(MeasurementError, match="outside"):
        window_settle(time, value, 0.3, 0.002, 0.01, 0.015)


@pytest.mark.parametrize("start, stop", [(0.01, 0.05), (-0.001, 0.02)])
def test_window_beyond_the_record_raises(start, stop):
    time = np.linspace(0, 0.03, 3001)
    with pytest.raises(MeasurementError, match="must cover"):
        window_settle(time, np.full_like(time, 0.3), 0.3, 0.002, start, stop)


@pytest.mark.parametrize("times, name", [
    ({"supply": 0.0135, "iref": 0.0082}, "supply"),
    ({"supply": 0.0082, "iref": 0.0135}, "iref"),
])
def test_worst_picks_the_longer_either_way(times, name):
    assert worst(times) == (name, 0.0135)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError, match="no settling times"):
        worst({})


@pytest.mark.parametrize("scale_v1, scale_v2, expected", [(1, 1, 0.004), (2, 1, 0.006), (1, 2, 0.008)])
def test_excursion_over_the_hold_only(scale_v1, scale_v2, expected):
    # V1 peaks +3 mV and V2 -4 mV inside the hold, both far larger outside it
    held = np.array([0, 0, 1, 1, 1, 1, 0, 0])
    dv1 = scale_v1 * np.array([0.3, 0.1, 0.001, 0.003, -0.002, 0.0, 0.05, 0.2])
    dv2 = scale_v2 * np.array([-0.3, 0.1, -0.002, 0.001, -0.004, 0.001, -0.05, 0.2])
    assert hold_excursion(dv1, dv2, held) == pytest.approx(expected)


def test_excursion_without_a_hold_raises():
    with pytest.raises(MeasurementError, match="never held"):
        hold_excursion(np.zeros(4), np.zeros(4), np.zeros(4))


def test_excursion_with_a_garbled_flag_raises():
    with pytest.raises(MeasurementError, match="only 0 and 1"):
        hold_excursion(np.zeros(4), np.zeros(4), np.array([0, 1, 0.5, 1]))


def test_events_file(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("supply = 32.1e-3 62.1e-3\niref = 64.2e-3 95e-3\n")
    assert read_events(path) == {"supply": (0.0321, 0.0621), "iref": (0.0642, 0.095)}


@pytest.mark.parametrize("text, message", [
    ("", "no windows"),
    ("supply = 32.1e-3\n", "not of the form"),
    ("supply 32.1e-3 62.1e-3\n", "not of the form"),
    ("supply = 32.1e-3 6x.1e-3\n", "not a number"),
    ("supply = 62.1e-3 32.1e-3\n", "run forward"),
    ("supply = -1e-3 32.1e-3\n", "run forward"),
    ("supply = 1e-3 nan\n", "run forward"),
    ("supply = 1e-3 2e-3\nsupply = 3e-3 4e-3\n", "given twice"),
])
def test_bad_events_file_raises(tmp_path, text, message):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_events(path)


def test_missing_events_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_events(tmp_path / "events.txt")


def test_record_with_and_without_hold_columns():
    plain = read_record(FIXTURES / "tran_settle.txt")
    assert plain.names == ["time", "v(out)"]
    restart = read_record(FIXTURES / "tran_restart.txt")
    assert restart.names == ["time", "v(out)", "dv1", "dv2", "held"]


def test_record_with_other_columns_raises(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(out) dv1 dv3 held\n0 0 0 0 0\n1 0 0 0 0\n2 0 0 0 0\n")
    with pytest.raises(MeasurementError, match="5 columns, 2 expected"):
        read_record(path)


def test_ngspice_restart_fixture():
    # Windows after a step at 10 ms and after a 5 ms dip from 30 ms, both through 2 ms
    final = read_final(FIXTURES / "final_restart.txt")
    table = read_record(FIXTURES / "tran_restart.txt")
    windows = read_events(FIXTURES / "events_restart.txt")
    times = {name: window_settle(table.scale, table.column(1), final, 0.002, start, stop)
             for name, (start, stop) in windows.items()}
    dip = 0.05 * (1 - np.exp(-2.5))
    assert times["supply"] == pytest.approx(2e-3 * np.log(0.1 / 0.002), rel=2e-3)
    assert times["iref"] == pytest.approx(2e-3 * np.log(dip / 0.002), rel=2e-3)
    assert hold_excursion(table.column(2), table.column(3), table.column(4)) == pytest.approx(0.005, rel=1e-3)


# Hold engaged or not, for the ramp sweep

@pytest.mark.parametrize("held, expected", [([0, 0, 1, 1, 0], True), ([0, 0, 0, 0, 0], False), ([1, 0, 0, 0, 0], True)])
def test_hold_engaged(held, expected):
    assert hold_engaged(np.array(held)) is expected


@pytest.mark.parametrize("held", [[0, 1, 2, 1], [0, -1, 0, 0], [0, np.nan, 1, 1]])
def test_hold_engaged_with_a_garbled_flag_raises(held):
    with pytest.raises(MeasurementError, match="only 0 and 1"):
        hold_engaged(np.array(held, dtype=float))


# Sweep table from the runs' folders

SWEEP = CASES / "sweep_ramp"
RAMP_FOLDER = SWEEP / "ff_hot" / "spec" / "startup_ramp"


def copy_sweep(folder):
    shutil.copytree(SWEEP, folder / "sweep_ramp")
    return folder / "sweep_ramp"


def test_post_log_figures():
    figures = read_post_log(RAMP_FOLDER / "ff_hot_ramp_0.001" / "post.log")
    assert figures == {"ramp_settle_ms": 7.1201, "settle_ms": 7.1201, "hold_engaged": 1, "excursion_mv": 0.038572}


@pytest.mark.parametrize("text, message", [
    ("post settle: reading tran.txt\npost settle failed: no sample is marked held\n", "no sample is marked held"),
    ("post settle: reading tran.txt\n", "no figures"),
    ("", "no figures"),
    ("ramp_settle_ms = 7.1x\n", "not a number"),
])
def test_bad_post_log_raises(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_post_log(path)


def test_missing_post_log_raises(tmp_path):
    with pytest.raises(MeasurementError, match="did not finish"):
        read_post_log(tmp_path / "post.log")


@pytest.mark.parametrize("name, ramp, expected", [
    ("ff_hot_ramp_0.0001", 1e-4, (True, 7.4947)),
    ("ff_hot_ramp_0.01", 1e-2, (False, 8.0824)),
])
def test_ramp_result(name, ramp, expected):
    assert ramp_length(RAMP_FOLDER / name) == ramp
    assert ramp_result(RAMP_FOLDER / name) == expected


@pytest.mark.parametrize("text, message", [
    ("ramp_settle_ms = 8.0\nsettle_ms = 8.0\n", "no hold_engaged"),
    ("settle_ms = 8.0\nhold_engaged = 1\n", "no ramp_settle_ms"),
    ("ramp_settle_ms = 8.0\nhold_engaged = 0.5\n", "not 0 or 1"),
])
def test_ramp_result_with_missing_figures_raises(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        ramp_result(tmp_path)


def test_ramp_length_without_a_ramp_window_raises(tmp_path):
    (tmp_path / "events.txt").write_text("vcm = 0.01 60e-3\n")
    with pytest.raises(MeasurementError, match="no ramp window"):
        ramp_length(tmp_path)


def test_sweep_rows_in_order_of_corner_and_ramp():
    runs = {"ss_cold": SWEEP / "ss_cold", "ff_hot": SWEEP / "ff_hot"}
    rows = sweep_rows(runs, [1e-4, 1e-3, 1e-2], ["ss_cold", "ff_hot"])
    assert [row[:4] for row in rows] == [
        (1e-4, "ss_cold", "yes", "6.35"), (1e-3, "ss_cold", "yes", "5.92"), (1e-2, "ss_cold", "yes", "1.50"),
        (1e-4, "ff_hot", "yes", "7.49"), (1e-3, "ff_hot", "yes", "7.12"), (1e-2, "ff_hot", "no", "8.08")]
    assert all(row[4] for row in rows)


def test_sweep_table_written(tmp_path, capsys):
    sweep = copy_sweep(tmp_path)
    code = main([f"ss_cold={sweep / 'ss_cold'}", f"ff_hot={sweep / 'ff_hot'}", "--ramps", "1e-4,1e-3,1e-2",
                 "--csv", str(tmp_path / "sweep.csv"), "--rst", str(tmp_path / "sweep.rst"), "--revision", "abc1234"])
    assert code == 0
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "ramp_ms,corner,hold_engaged,settle_from_ramp_end_ms,netlist,revision"
    assert lines[1:] == [f"{line},extracted,abc1234" for line in (
        "0.1,ss_cold,yes,6.35", "1,ss_cold,yes,5.92", "10,ss_cold,yes,1.50",
        "0.1,ff_hot,yes,7.49", "1,ff_hot,yes,7.12", "10,ff_hot,no,8.08")]
    table = (tmp_path / "sweep.rst").read_text()
    assert table.startswith(".. list-table::")
    assert table.count("   * - ") == 7
    assert "wrote" in capsys.readouterr().out


def test_sweep_with_a_failed_run_fails_and_lists_it(tmp_path):
    sweep = copy_sweep(tmp_path)
    log = sweep / "ss_cold" / "spec" / "startup_ramp" / "ss_cold_ramp_0.001" / "post.log"
    log.write_text("post settle failed: the record ends +3.000 mV from the final level, outside the 2 mV band\n")
    code = main([f"ss_cold={sweep / 'ss_cold'}", f"ff_hot={sweep / 'ff_hot'}", "--ramps", "1e-4,1e-3,1e-2",
                 "--csv", str(tmp_path / "sweep.csv"), "--rst", str(tmp_path / "sweep.rst"), "--revision", "abc1234"])
    assert code == 1
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[2].startswith("1,ss_cold,failed,")
    assert "outside the 2 mV band" in lines[2]
    assert lines[3] == "10,ss_cold,yes,1.50,extracted,abc1234"


def test_sweep_with_a_missing_ramp_fails(tmp_path):
    sweep = copy_sweep(tmp_path)
    shutil.rmtree(sweep / "ff_hot" / "spec" / "startup_ramp" / "ff_hot_ramp_0.01")
    code = main([f"ss_cold={sweep / 'ss_cold'}", f"ff_hot={sweep / 'ff_hot'}", "--ramps", "1e-4,1e-3,1e-2",
                 "--csv", str(tmp_path / "sweep.csv"), "--rst", str(tmp_path / "sweep.rst"), "--revision", "abc1234"])
    assert code == 1
    assert (tmp_path / "sweep.csv").read_text().splitlines()[-1] == "10,ff_hot,failed,no run,extracted,abc1234"


def test_sweep_with_an_unreadable_run_fails(tmp_path):
    sweep = copy_sweep(tmp_path)
    (sweep / "ff_hot" / "spec" / "startup_ramp" / "ff_hot_ramp_0.01" / "events.txt").write_text("ramp = 0.01\n")
    code = main([f"ss_cold={sweep / 'ss_cold'}", f"ff_hot={sweep / 'ff_hot'}", "--ramps", "1e-4,1e-3,1e-2",
                 "--csv", str(tmp_path / "sweep.csv"), "--rst", str(tmp_path / "sweep.rst"), "--revision", "abc1234"])
    assert code == 1
    last = (tmp_path / "sweep.csv").read_text().splitlines()[-1]
    assert last.startswith("10,ff_hot,failed,") and "not of the form" in last


def test_sweep_with_a_garbled_ramp_list_fails(tmp_path):
    sweep = copy_sweep(tmp_path)
    code = main([f"ss_cold={sweep / 'ss_cold'}", "--ramps", "1e-4,1x-3",
                 "--csv", str(tmp_path / "sweep.csv"), "--rst", str(tmp_path / "sweep.rst"), "--revision", "abc1234"])
    assert code == 2
