# Filter frequency response

import numpy as np

from analysis.spiceio import MeasurementError

REFERENCE_HZ = 2.0
SWEEP_START_HZ = 0.5
SWEEP_STOP_HZ = 10e3


def gain_db(gain):
    magnitude = np.abs(np.asarray(gain))
    if np.any(magnitude <= 0):
        raise MeasurementError("the gain is exactly zero at some frequency, so the sweep is not a real response")
    return 20 * np.log10(magnitude)


def interpolate_log(frequency, values, at):
    """values at the frequency at, linear in log frequency."""
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def corner(frequency, level_db, reference_hz, reference_db, drop_db=3.0):
    """The first frequency above reference_hz where the gain is drop_db below reference_db."""
    target = reference_db - drop_db
    above = np.flatnonzero(frequency > reference_hz)
    below = above[level_db[above] <= target]
    if below.size == 0:
        raise MeasurementError(f"the gain never falls {drop_db:g} dB below its {reference_hz:g} Hz value in the sweep")
    index = below[0]

    # Interpolate from the reference point when the crossing is in its own interval
    if index == above[0]:
        low_hz, low_db = reference_hz, reference_db
    else:
        low_hz, low_db = frequency[index - 1], level_db[index - 1]
    high_hz, high_db = frequency[index], level_db[index]
    fraction = (low_db - target) / (low_db - high_db)
    return float(10 ** (np.log10(low_hz) + fraction * (np.log10(high_hz) - np.log10(low_hz))))


def peak_db(frequency, level_db):
    """The largest gain, refined by a parabola in log frequency through the largest sample and its neighbours."""
    index = int(np.argmax(level_db))
    if index == 0 or index == len(level_db) - 1:
        return float(level_db[index])
    x = np.log10(frequency[index - 1:index + 2])
    a, b, c = np.polyfit(x - x[1], level_db[index - 1:index + 2], 2)
    if a >= 0:
        return float(level_db[index])
    return float(max(c - b * b / (4 * a), level_db[index]))


def measure(frequency, gain, start_hz=SWEEP_START_HZ, stop_hz=SWEEP_STOP_HZ, reference_hz=REFERENCE_HZ):
    """gain_2hz_db, f3db_hz and peaking_db of a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > start_hz * (1 + 1e-9) or frequency[-1] < stop_hz * (1 - 1e-9):
        raise MeasurementError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"and must cover {start_hz:g} to {stop_hz:g} Hz")
    level = gain_db(gain)
    reference = interpolate_log(frequency, level, reference_hz)
    return {
        "gain_2hz_db": reference,
        "f3db_hz": corner(frequency, level, reference_hz, reference),
        "peaking_db": max(peak_db(frequency, level) - reference, 0.0),
    }


def measure_table(table):
    return measure(table.scale, table.complex_column(1))
