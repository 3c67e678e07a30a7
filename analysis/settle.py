# Start-up settling time

import math
import re
from pathlib import Path

import numpy as np

from analysis.spiceio import MeasurementError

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
