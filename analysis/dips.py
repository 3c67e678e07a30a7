# ok pin through supply dips

from pathlib import Path

import numpy as np

from analysis.settle import read_named_times
from analysis.spiceio import MeasurementError, read_wrdata

RECORD_NAMES = ["time", "ok", "vddd", "release", "vdd"]

# Logic levels of ok as fractions of vddd
LOW = 0.3
HIGH = 0.7


def read_dips(path):
    """Supply dips from lines NAME = START BACK STOP, in seconds.

    START is where vdd begins to fall, BACK where it begins to return, and
    STOP the end of the window (the next event or the end of the record).
    """
    path = Path(path)
    dips = read_named_times(path, ("START", "BACK", "STOP"), "dip")

    # Refuse windows that overlap, so each dip is judged once
    ordered = sorted(dips.items(), key=lambda item: item[1][0])
    for (first, (_, _, stop)), (second, (start, _, _)) in zip(ordered, ordered[1:]):
        if start < stop:
            raise MeasurementError(f"{path.name}: dips {first} and {second} overlap")
    return dips


def read_ok_record(path):
    """The ok record: time, ok, vddd, release and vdd, in that order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    header = next((line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()), [])
    if header != RECORD_NAMES:
        raise MeasurementError(f"{path.name}: the columns are {header}, not {RECORD_NAMES}")
    return read_wrdata(path, len(RECORD_NAMES), "time")


def dip_fault(time, ok, vddd, release, vdd, start, back, stop, name="dip"):
    """Whether ok failed to fall while vdd was down, or left its low level before the hold ended.

    The hold ends at the last rise of release above half of vdd's level
    before the dip. A record in which the dip cannot be judged raises instead: vdd that
    never falls, ok low before the dip, or ok not high at the window's end.
    """
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the record runs from {time[0]:g} to {time[-1]:g} s "
                               f"and must cover the {name} window, {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop * (1 + 1e-12))
    down = inside & (time <= back)
    if down.sum() < 2 or (inside & (time > back)).sum() < 2:
        raise MeasurementError(f"the {name} window holds too few samples on one side of {back:g} s")
    time = time[inside]
    level = np.asarray(ok, dtype=float)[inside]
    logic = np.asarray(vddd, dtype=float)[inside]
    release = np.asarray(release, dtype=float)[inside]
    supply = np.asarray(vdd, dtype=float)[inside]
    down = down[inside]

    # Check the supplies around the dip
    if not np.all(logic > 0):
        raise MeasurementError(f"vddd is not up through the {name} window")
    half = 0.5 * supply[0]
    if not half > 0:
        raise MeasurementError(f"vdd is not up when the {name} dip begins at {start:g} s")
    if not np.any(supply[down] < half):
        raise MeasurementError(f"vdd never falls below half its level between {start:g} and {back:g} s, "
                               f"so the {name} window does not hold a dip")
    ratio = level / logic
    if not ratio[0] > HIGH:
        raise MeasurementError(f"ok is {ratio[0]:.2f} of vddd when the {name} dip begins, so it was not high before it")
    if not ratio[-1] > HIGH:
        raise MeasurementError(f"ok is {ratio[-1]:.2f} of vddd at the end of the {name} window, "
                               f"so it never rose to stay after the supply returned")

    # Find the fall of ok while vdd is down
    fallen = np.flatnonzero(down & (ratio < LOW))
    if fallen.size == 0:
        return True

    # Find the end of the hold, the start of release's last high stretch
    released = release > half
    if not released[-1]:
        return True
    low = np.flatnonzero(~released)
    end = int(low[-1]) + 1 if low.size else 0
    return bool(np.any(ratio[fallen[0]:end] > LOW))


def supply_gaps(time, vdd):
    """The (first, last) times of each stretch with vdd under half its highest value, after the first rise."""
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    below = vdd < 0.5 * np.max(vdd)
    risen = np.flatnonzero(~below)
    if risen.size == 0:
        raise MeasurementError("vdd never rises to half its highest value")
    time, below = time[risen[0]:], below[risen[0]:]
    steps = np.diff(below.astype(int))
    starts = np.flatnonzero(steps == 1) + 1
    stops = np.flatnonzero(steps == -1)
    if below[-1]:
        stops = np.append(stops, len(below) - 1)
    return [(float(time[first]), float(time[last])) for first, last in zip(starts, stops)]


def count_faults(table, dips):
    """The number of dips in which ok misbehaved, and each dip's verdict by name."""
    if not dips:
        raise MeasurementError("no dips to judge")
    time = table.scale
    columns = [table.column(index) for index in range(1, len(RECORD_NAMES))]

    # Every dip in the record must lie in a window, so a window left out cannot read as a pass
    for first, last in supply_gaps(time, columns[3]):
        if not any(start <= first and last <= stop for start, _, stop in dips.values()):
            raise MeasurementError(f"vdd is under half its level from {first:g} to {last:g} s, outside every dip window")

    verdicts = {name: dip_fault(time, *columns, start, back, stop, name) for name, (start, back, stop) in dips.items()}
    return sum(verdicts.values()), verdicts
