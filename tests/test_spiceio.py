# wrdata reader

from pathlib import Path

import numpy as np
import pytest

from analysis.spiceio import MeasurementError, check_span, read_wrdata, run_folder

FIXTURES = Path(__file__).parent / "fixtures"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_real_ac_output():
    table = read_wrdata(FIXTURES / "ac_butterworth.txt", 3, "frequency")
    assert table.names == ["frequency", "v(outb)", "v(outb)"]
    assert table.scale[0] == pytest.approx(0.5)
    assert table.scale[-1] == pytest.approx(10e3)
    gain = table.complex_column(1)
    assert abs(gain[0]) == pytest.approx(1.0, abs=1e-6)
    assert gain[-1].real < 0


def test_reads_real_noise_output():
    table = read_wrdata(FIXTURES / "noise_rc.txt", 3, "frequency")
    assert [name.lower() for name in table.names[1:]] == ["inoise_spectrum", "onoise_spectrum"]
    assert np.all(table.column(1) > 0)


def test_real_column_is_not_complex():
    table = read_wrdata(FIXTURES / "noise_rc.txt", 3, "frequency")
    with pytest.raises(MeasurementError, match="not a complex vector"):
        table.complex_column(1)


def test_repeated_time_is_dropped(tmp_path):
    path = write(tmp_path / "t.txt", " time v(out)\n 0 1\n 1e-3 2\n 1e-3 2\n 2e-3 3\n")
    table = read_wrdata(path, 2, "time")
    assert list(table.scale) == [0, 1e-3, 2e-3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "too few"),
    (" time v(out)\n 0 1\n 1e-3 2\n 2e-3\n", "1 columns"),
    (" time v(out)\n 0 1\n 1e-3 2\n 2e-3 3 4\n", "3 columns"),
    (" time v(out)\n 0 1\n 1e-3 abc\n 2e-3 3\n", "not a number"),
    (" time v(out)\n 0 1\n 1e-3 2.5e\n 2e-3 3\n", "not a number"),
    (" time v(out)\n 0 1\n 1e-3 nan\n 2e-3 3\n", "NaN"),
    (" time v(out)\n 0 1\n 1e-3 inf\n 2e-3 3\n", "NaN"),
    (" time v(out)\n 0 1\n 2e-3 2\n 1e-3 3\n", "backwards"),
    (" time v(out) v(in)\n 0 1 1\n 1e-3 2 2\n 2e-3 3 3\n", "header has 3"),
    (" frequency v(out)\n 0 1\n 1e-3 2\n 2e-3 3\n", "not time"),
])
def test_garbled_files_raise(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, 2, "time")


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 2, "time")


def test_span_check_in_both_directions(tmp_path):
    path = write(tmp_path / "f.txt", " frequency v(out)\n 1 1\n 10 1\n 100 1\n")
    table = read_wrdata(path, 2, "frequency")
    check_span(table, 1, 100, "Hz")
    with pytest.raises(MeasurementError, match="must cover"):
        check_span(table, 0.5, 100, "Hz")
    with pytest.raises(MeasurementError, match="must cover"):
        check_span(table, 1, 101, "Hz")


def test_run_folder_needs_the_variable(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="not set"):
        run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasurementError, match="does not exist"):
        run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path
