# Integrated noise of a .noise sweep

import numpy as np

from analysis import bands
from analysis.spiceio import MeasurementError

BAND_START_HZ = 0.5
BAND_STOP_HZ = 250.0
REFERENCE_HZ = 2.0


def interpolate_loglog(frequency, density, at):
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrate_power(frequency, density, start, stop):
    """Integral of density squared from start to stop, in V^2.

    Each interval is taken as a power law, which is exact for white, 1/f and
    roll-off slopes, because a trapezoid over a sparse log sweep reads a 1/f
    region about 1 % high.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_sweep(frequency, density, start, stop)

    # Cut the sweep at the band edges
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    power = np.concatenate(([interpolate_loglog(frequency, density, start)], density[inside],
                            [interpolate_loglog(frequency, density, stop)])) ** 2

    # Sum the power-law pieces
    ratio = points[1:] / points[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, power[:-1] * points[:-1] * np.log(ratio),
                      power[:-1] * points[:-1] * (ratio ** exponent - 1) / exponent)
    return float(np.sum(pieces))


def check_sweep(frequency, density, start, stop):
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the noise sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"and must cover {start:g} to {stop:g} Hz")
    if np.any(frequency <= 0):
        raise MeasurementError("the noise sweep has a frequency of zero or less")
    if np.any(density <= 0):
        raise MeasurementError("a noise density is zero or negative, which ngspice gives for a broken noise model")


def measure(frequency, inoise, onoise, start=BAND_START_HZ, stop=BAND_STOP_HZ, reference=REFERENCE_HZ):
    """vn_in_uvrms and vn_out_uvrms, the second divided by the passband gain onoise/inoise."""
    input_rms = np.sqrt(integrate_power(frequency, inoise, start, stop))
    output_rms = np.sqrt(integrate_power(frequency, onoise, start, stop))
    gain = interpolate_loglog(frequency, onoise, reference) / interpolate_loglog(frequency, inoise, reference)
    return {"vn_in_uvrms": 1e6 * input_rms, "vn_out_uvrms": 1e6 * output_rms / gain}


def measure_table(table, band=bands.ECG):
    """The figures of measure over the band's noise span, from 0.5 Hz to 2.5 times its corner."""
    names = [name.lower() for name in table.names]
    if names[1:] != ["inoise_spectrum", "onoise_spectrum"]:
        raise MeasurementError(f"{table.path.name}: columns {table.names}, expected frequency, inoise_spectrum, onoise_spectrum")
    return measure(table.scale, table.column(1), table.column(2), stop=band.noise_stop_hz)
