# Integrated noise

from pathlib import Path

import numpy as np
import pytest

from analysis.noise import integrate_power, measure, measure_table
from analysis.spiceio import MeasurementError, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures"
K_T_300 = 1.380649e-23 * 300.15


def sweep(points_per_decade=10, start=0.1, stop=1e3):
    count = int(round(np.log10(stop / start) * points_per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def test_white_noise_band_ends_interpolated():
    frequency = sweep()
    density = np.full_like(frequency, 3e-8)
    assert integrate_power(frequency, density, 0.5, 250) == pytest.approx(9e-16 * 249.5, rel=1e-9)


def test_flicker_and_white():
    frequency = sweep()
    white, corner = 1e-15, 30.0
    density = np.sqrt(white * (1 + corner / frequency))
    expected = white * (249.5 + corner * np.log(500))
    assert integrate_power(frequency, density, 0.5, 250) == pytest.approx(expected, rel=5e-3)


def test_pure_flicker_is_exact():
    frequency = sweep()
    density = np.sqrt(1e-14 / frequency)
    assert integrate_power(frequency, density, 0.5, 250) == pytest.approx(1e-14 * np.log(500), rel=1e-9)


def test_single_pole_roll_off():
    frequency = sweep(20)
    pole = 100.0
    density = np.sqrt(1e-15 / (1 + (frequency / pole) ** 2))
    expected = 1e-15 * pole * (np.arctan(250 / pole) - np.arctan(0.5 / pole))
    assert integrate_power(frequency, density, 0.5, 250) == pytest.approx(expected, rel=2e-3)


def test_input_and_output_figures():
    # Output is three times the input in the passband and rolls off at 100 Hz
    frequency = sweep(20)
    inoise = np.full_like(frequency, 2e-8)
    onoise = 3 * inoise / np.sqrt(1 + (frequency / 100) ** 2)
    figures = measure(frequency, inoise, onoise)
    assert figures["vn_in_uvrms"] == pytest.approx(1e6 * 2e-8 * np.sqrt(249.5), rel=1e-6)
    gain = 3 / np.sqrt(1 + (2 / 100) ** 2)
    output = 3 * 2e-8 * np.sqrt(100 * (np.arctan(2.5) - np.arctan(0.005)))
    assert figures["vn_out_uvrms"] == pytest.approx(1e6 * output / gain, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(1.0, 1e3), (0.1, 200.0)])
def test_short_sweep_raises(start, stop):
    frequency = sweep(start=start, stop=stop)
    density = np.full_like(frequency, 1e-8)
    with pytest.raises(MeasurementError, match="must cover"):
        measure(frequency, density, density)


@pytest.mark.parametrize("bad", [0.0, -1e-8])
def test_broken_density_raises(bad):
    frequency = sweep()
    density = np.full_like(frequency, 1e-8)
    density[12] = bad
    with pytest.raises(MeasurementError, match="zero or negative"):
        measure(frequency, density, density)


def test_swapped_columns_raise(tmp_path):
    text = (FIXTURES / "noise_rc.txt").read_text().replace("inoise_spectrum onoise_spectrum", "onoise_spectrum inoise_spectrum")
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasurementError, match="expected frequency"):
        measure_table(read_wrdata(tmp_path / "noise.txt", 3, "frequency"))


def test_ngspice_fixture():
    # 100 kOhm at 27 C through a 159.15 Hz RC low-pass
    figures = measure_table(read_wrdata(FIXTURES / "noise_rc.txt", 3, "frequency"))
    white = 4 * K_T_300 * 1e5
    pole = 1 / (2 * np.pi * 1e-3)
    output = np.sqrt(white * pole * (np.arctan(250 / pole) - np.arctan(0.5 / pole)))
    assert figures["vn_in_uvrms"] == pytest.approx(1e6 * np.sqrt(white * 249.5), rel=1e-4)
    assert figures["vn_out_uvrms"] == pytest.approx(1e6 * output * np.sqrt(1 + (2 / pole) ** 2), rel=1e-3)
