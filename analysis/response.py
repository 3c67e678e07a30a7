# Filter frequency response

import numpy as np

from analysis import bands
from analysis.spiceio import MeasurementError

REFERENCE_HZ = 2.0
SWEEP_START_HZ = 0.5
SWEEP_STOP_HZ = 10e3
FIT_START_HZ = 1.0
FIT_STOP_HZ = 400.0
FIT_SCALE_HZ = 100.0
FIT_ORDER = 4
FIT_RESIDUAL = 0.02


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


def pole_pair(frequency, gain, start_hz=FIT_START_HZ, stop_hz=FIT_STOP_HZ, scale_hz=FIT_SCALE_HZ):
    """Q and natural frequency of the dominant pole pair.

    The response is fitted as K / D(s) with D of fourth order, whose higher
    poles take up the lag of slow transconductors in the loop, by least squares
    on H(s) D(s) = 1 so that every frequency counts by its relative error. The
    pair is the two roots of D nearest the origin.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = (frequency >= start_hz * (1 - 1e-9)) & (frequency <= stop_hz * (1 + 1e-9))
    if frequency[0] > start_hz * (1 + 1e-9) or frequency[-1] < stop_hz * (1 - 1e-9) or inside.sum() < 20:
        raise MeasurementError(f"the pole-pair fit needs at least 20 points from {start_hz:g} to {stop_hz:g} Hz")

    # Solve for the denominator, in s scaled to the band's corner
    s = 1j * frequency[inside] / scale_hz
    response = gain[inside]
    columns = np.stack([response * s ** power for power in range(FIT_ORDER + 1)], axis=1)
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = np.abs(columns @ coefficients - 1)
    if np.sqrt(np.mean(residual ** 2)) > FIT_RESIDUAL:
        raise MeasurementError(f"the response is not a low-pass of fourth order or less "
                               f"(fit error {100 * np.sqrt(np.mean(residual ** 2)):.1f} %)")

    # Take the pair nearest the origin
    roots = np.roots(coefficients[::-1])
    roots = roots[np.argsort(np.abs(roots))]
    product, total = (roots[0] * roots[1]).real, (roots[0] + roots[1]).real
    if product <= 0 or total >= 0:
        raise MeasurementError(f"the fitted poles {roots[0]:.3g} and {roots[1]:.3g} are not a stable pair")
    natural = np.sqrt(product)
    return float(natural / -total), float(natural * scale_hz)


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


def measure_table(table, band=bands.ECG):
    """The figures of measure, and the Q and natural frequency of the pole pair."""
    gain = table.complex_column(1)
    figures = measure(table.scale, gain)
    figures["q"], figures["f0_hz"] = pole_pair(table.scale, gain, band.fit_start_hz, band.fit_stop_hz,
                                                  FIT_SCALE_HZ * band.scale)
    return figures
