# Frequency response measurements

from pathlib import Path

import numpy as np
import pytest

from analysis.response import measure, measure_table, pole_pair
from analysis.spiceio import MeasurementError, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures"


def lowpass(frequency, f0=100.0, q=1 / np.sqrt(2), gain=1.0):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def sweep(points_per_decade=40, start=0.5, stop=10e3):
    count = int(round(np.log10(stop / start) * points_per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def test_butterworth_corner_and_flat_passband():
    frequency = sweep()
    figures = measure(frequency, lowpass(frequency))
    assert figures["f3db_hz"] == pytest.approx(100.0, rel=2e-3)
    assert figures["gain_2hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert 0 <= figures["peaking_db"] < 1e-3


def test_corner_moves_with_f0():
    frequency = sweep()
    assert measure(frequency, lowpass(frequency, f0=50.0))["f3db_hz"] == pytest.approx(50.0, rel=2e-3)
    assert measure(frequency, lowpass(frequency, f0=200.0))["f3db_hz"] == pytest.approx(200.0, rel=2e-3)


def test_gain_sign_and_size():
    frequency = sweep()
    assert measure(frequency, lowpass(frequency, gain=0.5))["gain_2hz_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert measure(frequency, lowpass(frequency, gain=2.0))["gain_2hz_db"] == pytest.approx(6.0206, abs=1e-3)


def test_gain_at_2hz_is_interpolated_in_log_frequency():
    # Gain that rises 20 dB a decade, sampled at 1 and 4 Hz only near 2 Hz
    frequency = np.array([0.5, 1.0, 4.0, 100.0, 1e3, 10e3])
    level = np.array([-20 * np.log10(2), 0.0, 20 * np.log10(4), 40.0, 40.0, 0.0])
    figures = measure(frequency, 10 ** (level / 20))
    assert figures["gain_2hz_db"] == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_peaking_of_q_two():
    frequency = sweep()
    expected = 20 * np.log10(2 / np.sqrt(1 - 1 / 16))
    figures = measure(frequency, lowpass(frequency, q=2.0))
    assert figures["peaking_db"] == pytest.approx(expected, abs=5e-3)
    assert figures["f3db_hz"] == pytest.approx(148.45, rel=2e-3)


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_peaking_takes_the_larger_of_two_peaks(first, second):
    frequency = sweep(200)
    bumps = 10 ** ((first * np.exp(-np.log(frequency / 20) ** 2 / 0.01)
                    + second * np.exp(-np.log(frequency / 60) ** 2 / 0.01)) / 20)
    figures = measure(frequency, bumps * lowpass(frequency, f0=300.0))
    assert figures["peaking_db"] == pytest.approx(max(first, second), abs=0.02)


def test_first_crossing_wins():
    # A notch near 30 Hz dips 6 dB before the real roll-off
    frequency = sweep(200)
    notch = 10 ** (-6 * np.exp(-np.log(frequency / 30) ** 2 / 0.02) / 20)
    figures = measure(frequency, notch * lowpass(frequency))
    assert 20 < figures["f3db_hz"] < 30


def test_narrow_sweep_raises():
    frequency = sweep(start=1.0)
    with pytest.raises(MeasurementError, match="must cover"):
        measure(frequency, lowpass(frequency))
    frequency = sweep(stop=5e3)
    with pytest.raises(MeasurementError, match="must cover"):
        measure(frequency, lowpass(frequency))


def test_no_roll_off_raises():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="never falls"):
        measure(frequency, lowpass(frequency, f0=1e6))


def test_zero_gain_raises():
    frequency = sweep()
    gain = lowpass(frequency)
    gain[10] = 0
    with pytest.raises(MeasurementError, match="zero"):
        measure(frequency, gain)


def test_ngspice_butterworth_fixture():
    figures = measure_table(read_wrdata(FIXTURES / "ac_butterworth.txt", 3, "frequency"))
    assert figures["f3db_hz"] == pytest.approx(100.0, rel=3e-3)
    assert figures["gain_2hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["peaking_db"] < 1e-3


def test_ngspice_peaked_fixture():
    figures = measure_table(read_wrdata(FIXTURES / "ac_peaked.txt", 3, "frequency"))
    assert figures["peaking_db"] == pytest.approx(6.3009, abs=0.01)
    assert figures["f3db_hz"] == pytest.approx(148.45, rel=3e-3)


# Pole pair

def with_extra_pole(frequency, pole_hz, **kwargs):
    return lowpass(frequency, **kwargs) / (1 + 1j * frequency / pole_hz)


@pytest.mark.parametrize("q", [0.5, 1 / np.sqrt(2), 1.0])
def test_pair_q_with_far_pole(q):
    frequency = sweep()
    quality, natural = pole_pair(frequency, with_extra_pole(frequency, 2e3, q=q))
    assert quality == pytest.approx(q, rel=0.02)
    assert natural == pytest.approx(100.0, rel=0.02)


def test_pair_q_with_near_pole():
    # A pole at three times f0, as a slow transconductor adds, must not move the pair
    frequency = sweep()
    quality, natural = pole_pair(frequency, with_extra_pole(frequency, 300.0, q=0.9, f0=80.0))
    assert quality == pytest.approx(0.9, rel=0.01)
    assert natural == pytest.approx(80.0, rel=0.01)


def test_pair_q_is_not_inverted():
    frequency = sweep()
    low = pole_pair(frequency, lowpass(frequency, q=0.6))[0]
    high = pole_pair(frequency, lowpass(frequency, q=1.2))[0]
    assert low == pytest.approx(0.6, rel=1e-3)
    assert high == pytest.approx(1.2, rel=1e-3)


def test_pair_needs_the_fit_band():
    frequency = sweep(stop=300.0)
    with pytest.raises(MeasurementError, match="at least 20 points"):
        pole_pair(frequency, lowpass(frequency))


def test_pair_rejects_a_garbled_response():
    frequency = sweep()
    gain = lowpass(frequency) * (1 + 0.3 * np.random.default_rng(7).standard_normal(len(frequency)))
    with pytest.raises(MeasurementError, match="not a low-pass"):
        pole_pair(frequency, gain)


def test_pair_rejects_an_unstable_pair():
    frequency = sweep()
    s = 1j * frequency / 100.0
    with pytest.raises(MeasurementError, match="stable pair"):
        pole_pair(frequency, 1 / (s * s - s / 2 + 1))


def test_ngspice_fixtures_pair_q():
    butterworth = measure_table(read_wrdata(FIXTURES / "ac_butterworth.txt", 3, "frequency"))
    peaked = measure_table(read_wrdata(FIXTURES / "ac_peaked.txt", 3, "frequency"))
    assert butterworth["q"] == pytest.approx(1 / np.sqrt(2), rel=0.01)
    assert peaked["q"] == pytest.approx(2.0, rel=0.01)
    assert butterworth["f0_hz"] == pytest.approx(100.0, rel=0.01)
