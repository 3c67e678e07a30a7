# Tests of the model sweeps' measurements and decks

import math

import numpy as np
import pytest

from analysis import sweeps
from analysis.spiceio import MeasurementError


def write_tone(path, amplitude, frequency, second=0.0, third=0.0, stop=None):
    stop = stop or sweeps.SETTLE_S + sweeps.PERIODS / frequency
    time = np.linspace(0, stop, 20001)
    phase = 2 * math.pi * frequency * time
    value = 0.25 + amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))
    lines = ["time v(out)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_reads_thd_and_peak_to_peak(tmp_path):
    write_tone(tmp_path / "tran.txt", 0.1, 20.0, second=0.006, third=0.008)
    distortion, fundamental = sweeps.tone(tmp_path / "tran.txt", 20.0)
    assert distortion == pytest.approx(1.0, rel=1e-3)
    assert fundamental == pytest.approx(0.2, rel=1e-4)


def test_tone_refuses_a_short_or_garbled_record(tmp_path):
    write_tone(tmp_path / "tran.txt", 0.1, 20.0, stop=0.1)
    with pytest.raises(MeasurementError):
        sweeps.tone(tmp_path / "tran.txt", 20.0)
    (tmp_path / "tran.txt").write_text("time v(out)\n0 0.25\n1e-3 nan\n2e-3 0.25\n")
    with pytest.raises(MeasurementError):
        sweeps.tone(tmp_path / "tran.txt", 20.0)


def test_sndr_of_noise_alone_and_of_distortion_alone():
    # 200 mVpp is 70.7 mVrms
    assert sweeps.sndr_db(0.2, 0.0, 70.71e-6) == pytest.approx(60.0, abs=0.01)
    assert sweeps.sndr_db(0.2, 1.0, 1e-12) == pytest.approx(40.0, abs=0.01)
    assert sweeps.sndr_db(0.2, 1.0, 707.1e-6) == pytest.approx(40.0 - 10 * math.log10(2), abs=0.01)


def test_amplitude_at_a_level_interpolates_between_points():
    amplitudes = [100, 200, 400]
    assert sweeps.amplitude_at(amplitudes, [0.25, 0.5, 2.0], 1.0) == pytest.approx(200 * 2 ** 0.5, rel=1e-9)
    assert math.isnan(sweeps.amplitude_at(amplitudes, [0.1, 0.2, 0.3], 1.0))
    with pytest.raises(MeasurementError):
        sweeps.amplitude_at([200, 100, 400], [0.25, 0.5, 2.0], 1.0)
    with pytest.raises(MeasurementError):
        sweeps.amplitude_at(amplitudes, [1.5, 2.0, 3.0], 1.0)


def test_tone_deck_sets_the_tone_and_the_run_length(tmp_path):
    deck = sweeps.tone_deck("thd", tmp_path / "header.spice", [tmp_path / "ota.sp"], 0.25, 5.0)
    assert "vsrc src 0 dc 0.5 sin(0.5 0.25 5.0)" in deck
    stop = sweeps.SETTLE_S + sweeps.PERIODS / 5.0
    assert f"tran 5e-05 {stop!r} 0 5e-05" in deck
    fast = sweeps.tone_deck("thd", tmp_path / "header.spice", [tmp_path / "ota.sp"], 0.1, 100.0)
    assert "tran 2.5e-05 0.09 0 2.5e-05" in fast


def test_bench_amplitudes_come_from_the_decks():
    assert sweeps.bench_amplitude("thd") == pytest.approx(0.1)
    assert sweeps.bench_amplitude("thd_wide") == pytest.approx(0.15)
