# Two-tone selectivity

import numpy as np

from analysis.spiceio import MeasurementError
from analysis.thd import resample_periods

SAMPLES = 8192


def selectivity_db(time, source, output, low, high):
    """Gain at the low tone less gain at the high tone, over the last period of the low tone."""
    ratio = high / low
    if not ratio > 1 or abs(ratio - round(ratio)) > 1e-9:
        raise MeasurementError(f"the high tone ({high:g} Hz) must be a whole multiple of the low tone ({low:g} Hz)")
    high_bin = int(round(ratio))
    if 2 * high_bin >= SAMPLES // 2:
        raise MeasurementError(f"the high tone is too far above the low tone for {SAMPLES} samples")

    # Take both spectra over one low-tone period
    source_spectrum = np.fft.rfft(resample_periods(time, source, low, 1, SAMPLES))
    output_spectrum = np.fft.rfft(resample_periods(time, output, low, 1, SAMPLES))

    gains = []
    for index, frequency in ((1, low), (high_bin, high)):
        drive = abs(source_spectrum[index])
        if not drive > 0:
            raise MeasurementError(f"the source has no tone at {frequency:g} Hz")
        response = abs(output_spectrum[index])
        if not response > 0:
            raise MeasurementError(f"the output has no tone at {frequency:g} Hz")
        gains.append(20 * np.log10(response / drive))
    return float(gains[0] - gains[1])
