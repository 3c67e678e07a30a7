# Start-up settling

from pathlib import Path

import numpy as np
import pytest

from analysis.settle import read_final, settle_time
from analysis.spiceio import MeasurementError, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures"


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
