# Two-tone selectivity

from pathlib import Path

import numpy as np
import pytest

from analysis.selectivity import selectivity_db
from analysis.spiceio import MeasurementError, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures"


def uneven_time(stop, count=20000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def tones(time, low_amplitude, high_amplitude, low_phase=0.0, high_phase=0.0):
    return (0.5 + low_amplitude * np.sin(2 * np.pi * 20 * time + low_phase)
            + high_amplitude * np.sin(2 * np.pi * 1000 * time + high_phase))


@pytest.mark.parametrize("low_gain, high_gain", [(1.0, 0.01), (0.01, 1.0), (0.8, 0.05)])
def test_known_gains(low_gain, high_gain):
    time = uneven_time(0.06)
    source = tones(time, 0.05, 0.03)
    output = tones(time, 0.05 * low_gain, 0.03 * high_gain, -0.4, -1.3)
    expected = 20 * np.log10(low_gain / high_gain)
    assert selectivity_db(time, source, output, 20, 1000) == pytest.approx(expected, abs=0.01)


def test_only_the_last_period_counts():
    time = uneven_time(0.1)
    source = tones(time, 0.05, 0.05)
    output = tones(time, 0.05, 0.0005)
    output[time < 0.05] = 0.5
    assert selectivity_db(time, source, output, 20, 1000) == pytest.approx(40.0, abs=0.01)


def test_short_record_raises():
    time = uneven_time(0.045)
    with pytest.raises(MeasurementError, match="shorter than 1 periods"):
        selectivity_db(time, tones(time, 0.05, 0.05), tones(time, 0.05, 0.05), 20, 1000)


def test_incoherent_tones_raise():
    time = uneven_time(0.06)
    with pytest.raises(MeasurementError, match="whole multiple"):
        selectivity_db(time, tones(time, 0.05, 0.05), tones(time, 0.05, 0.05), 20, 1010)


def test_silent_output_raises():
    time = uneven_time(0.06)
    with pytest.raises(MeasurementError, match="output has no tone"):
        selectivity_db(time, tones(time, 0.05, 0.05), np.full_like(time, 0.5), 20, 1000)


def test_ngspice_fixture():
    # 100 kOhm into 15.915 nF, a 100 Hz pole
    table = read_wrdata(FIXTURES / "tran_selectivity.txt", 3, "time")
    expected = 10 * np.log10(101 / 1.04)
    assert selectivity_db(table.scale, table.column(1), table.column(2), 20, 1000) == pytest.approx(expected, abs=0.05)
