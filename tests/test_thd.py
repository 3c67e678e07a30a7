# THD measurement

from pathlib import Path

import numpy as np
import pytest

from analysis.spiceio import MeasurementError, read_wrdata
from analysis.thd import thd

FIXTURES = Path(__file__).parent / "fixtures"


def uneven_time(stop, count=6000, seed=3):
    """A sorted time grid with steps that vary by ten times, as a transient's do."""
    steps = np.random.default_rng(seed).uniform(0.1, 1.0, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def tone(time, amplitudes, fundamental=20.0, offset=0.5):
    value = np.full_like(time, offset)
    for order, amplitude in amplitudes.items():
        value += amplitude * np.sin(2 * np.pi * order * fundamental * time + 0.3 * order)
    return value


def test_known_second_and_third():
    time = uneven_time(0.25)
    value = tone(time, {1: 0.1, 2: 0.002, 3: 0.001})
    assert thd(time, value, 20.0) == pytest.approx(100 * np.sqrt(5e-6) / 0.1, rel=2e-3)


@pytest.mark.parametrize("second, third", [(0.003, 0.0005), (0.0005, 0.003)])
def test_harmonics_add_in_power(second, third):
    time = uneven_time(0.25)
    value = tone(time, {1: 0.1, 2: second, 3: third})
    assert thd(time, value, 20.0) == pytest.approx(100 * np.hypot(second, third) / 0.1, rel=2e-3)


def test_tenth_counts_and_eleventh_does_not():
    time = np.linspace(0, 0.2, 40001)
    assert thd(time, tone(time, {1: 0.1, 10: 0.001}), 20.0) == pytest.approx(1.0, rel=1e-3)
    assert thd(time, tone(time, {1: 0.1, 11: 0.001}), 20.0) < 1e-3


def test_only_the_last_periods_count():
    # Heavy distortion in the first 100 ms, clean tone after it
    time = uneven_time(0.3)
    value = tone(time, {1: 0.1, 3: 0.001})
    value[time < 0.1] += 0.02 * np.sin(2 * np.pi * 60 * time[time < 0.1])
    assert thd(time, value, 20.0, periods=4) == pytest.approx(1.0, rel=2e-3)
    assert thd(time, value, 20.0, periods=5) > 2.0


def test_offset_does_not_count():
    time = uneven_time(0.25)
    low = thd(time, tone(time, {1: 0.1, 2: 0.001}, offset=0.0), 20.0)
    high = thd(time, tone(time, {1: 0.1, 2: 0.001}, offset=0.7), 20.0)
    assert low == pytest.approx(high, rel=1e-6)
    assert low == pytest.approx(1.0, rel=2e-3)


def test_short_record_raises():
    time = uneven_time(0.19)
    with pytest.raises(MeasurementError, match="shorter than 4 periods"):
        thd(time, tone(time, {1: 0.1}), 20.0)


def test_flat_output_raises():
    time = uneven_time(0.25)
    with pytest.raises(MeasurementError, match="fundamental"):
        thd(time, np.full_like(time, 0.4), 20.0)


def test_ngspice_fixture():
    table = read_wrdata(FIXTURES / "tran_thd.txt", 2, "time")
    assert thd(table.scale, table.column(1), 20.0) == pytest.approx(2.2361, rel=2e-3)
