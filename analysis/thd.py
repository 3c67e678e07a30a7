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


def thd(time, value, fundamental, periods=4, harmonics=HARMONICS):
    """THD in percent: harmonics 2 to harmonics against the fundamental."""
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number of 1 or more, not {periods}")
    periods = int(periods)
    samples = resample_periods(time, value, fundamental, periods)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))

    # Read the coherent bins
    bins = [order * periods for order in range(1, harmonics + 1)]
    if bins[-1] >= len(spectrum) - 1:
        raise MeasurementError("too few samples for the harmonics asked")
    carrier = spectrum[bins[0]]
    if not carrier > 0:
        raise MeasurementError("the fundamental is absent from the output")
    return float(100 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / carrier)
