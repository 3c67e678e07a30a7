# Start-up settling time

import math
import re
from pathlib import Path

import numpy as np

from analysis.spiceio import MeasurementError, read_wrdata

FINAL_LINE = re.compile(r"\s*vfinal\s*=\s*(\S+)\s*")


def read_final(path):
    """The level in a file of one line, vfinal = NUMBER."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasurementError(f"{path.name}: {len(lines)} lines, one line vfinal = NUMBER expected")
    match = FINAL_LINE.fullmatch(lines[0])
    if not match:
        raise MeasurementError(f"{path.name}: not of the form vfinal = NUMBER: {lines[0].strip()[:80]}")
    try:
        value = float(match[1])
    except ValueError:
        raise MeasurementError(f"{path.name}: not a number: {match[1][:40]}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path.name}: the final level is {value}")
    return value


def settle_time(time, value, final, band):
    """The time of the last exit from final +- band, interpolated onto the band edge."""
    if not band > 0:
        raise MeasurementError(f"the band must be positive, not {band}")
    time = np.asarray(time, dtype=float)
    error = np.asarray(value, dtype=float) - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasurementError(f"the record ends {1e3 * error[-1]:+.3f} mV from the final level, "
                               f"outside the {1e3 * band:g} mV band")
    if not outside.any():
        return float(time[0])

    # Interpolate the last exit
    index = int(np.flatnonzero(outside)[-1])
    edge = band if error[index] > 0 else -band
    fraction = (edge - error[index]) / (error[index + 1] - error[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


EVENT_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s+(\S+)\s*")
HOLD_NAMES = ["dv1", "dv2", "held"]


def read_events(path):
    """Settling windows from lines NAME = START STOP, times in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path.name}: no windows, lines NAME = START STOP expected")
    windows = {}
    for number, line in enumerate(lines, start=1):
        match = EVENT_LINE.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path.name}, line {number}: not of the form NAME = START STOP: {line.strip()[:80]}")
        try:
            start, stop = float(match[2]), float(match[3])
        except ValueError:
            raise MeasurementError(f"{path.name}, line {number}: not a number: {line.strip()[:80]}") from None
        if not (math.isfinite(start) and math.isfinite(stop) and 0 <= start < stop):
            raise MeasurementError(f"{path.name}, line {number}: the window must run forward from 0 or later")
        if match[1] in windows:
            raise MeasurementError(f"{path.name}, line {number}: window {match[1]} given twice")
        windows[match[1]] = (start, stop)
    return windows


def read_record(path):
    """A start-up record: time and output, and optionally dv1, dv2 and held after them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    header = next((line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()), [])
    columns = 5 if header[2:] == HOLD_NAMES else 2
    return read_wrdata(path, columns, "time")


def window_settle(time, value, final, band, start, stop):
    """Settling time counted from start, the last exit from the band between start and stop."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the record runs from {time[0]:g} to {time[-1]:g} s "
                               f"and must cover the window {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds fewer than two samples")
    return settle_time(time[inside], np.asarray(value, dtype=float)[inside], final, band) - start


def worst(times):
    """The name and value of the longest settling time."""
    if not times:
        raise MeasurementError("no settling times to compare")
    name = max(times, key=times.get)
    return name, times[name]


def hold_excursion(dv1, dv2, held):
    """The largest distance of V1 or V2 from vcm over the samples marked held."""
    held = np.asarray(held, dtype=float)
    if not np.all((held == 0) | (held == 1)):
        raise MeasurementError("the held column must hold only 0 and 1")
    mask = held == 1
    if not mask.any():
        raise MeasurementError("no sample is marked held, so the precharge never held")
    return float(np.max(np.maximum(np.abs(np.asarray(dv1)[mask]), np.abs(np.asarray(dv2)[mask]))))
