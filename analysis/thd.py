# Harmonic distortion of a transient

import numpy as np

from analysis.spiceio import MeasurementError

SAMPLES_PER_PERIOD = 1024
HARMONICS = 10


def resample_periods(time, value, frequency, periods, samples_per_period=SAMPLES_PER_PERIOD):
    """Uniform samples over the last whole periods of the record, end point excluded."""
    time = np.asarray(time, dtype=float)
    length = periods / frequency
    start = time[-1] - length
    if start < time[0] - 1e-12 * length:
        raise MeasurementError(f"the record is {1e3 * (time[-1] - time[0]):g} ms long, "
                               f"shorter than {periods:g} periods of {frequency:g} Hz")
    count = int(round(periods * samples_per_period))
    grid = start + np.arange(count) * (length / count)
    return np.interp(grid, time, np.asarray(value, dtype=float))


def harmonic_spectrum(time, value, fundamental, periods, harmonics):
    """Magnitudes of the fundamental and its harmonics, in volts peak, from coherent bins."""
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number of 1 or more, not {periods}")
    periods = int(periods)
    samples = resample_periods(time, value, fundamental, periods)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / len(samples)

    # Read the coherent bins
    bins = [order * periods for order in range(1, harmonics + 1)]
    if bins[-1] >= len(spectrum) - 1:
        raise MeasurementError("too few samples for the harmonics asked")
    if not spectrum[bins[0]] > 0:
        raise MeasurementError("the fundamental is absent from the output")
    return spectrum[bins]


def thd(time, value, fundamental, periods=4, harmonics=HARMONICS):
    """THD in percent: harmonics 2 to harmonics against the fundamental."""
    lines = harmonic_spectrum(time, value, fundamental, periods, harmonics)
    return float(100 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0])


def fundamental_amplitude(time, value, fundamental, periods=4):
    """Peak amplitude of the fundamental, in the unit of value."""
    return float(harmonic_spectrum(time, value, fundamental, periods, 2)[0])
