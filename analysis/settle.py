# Start-up settling time

import argparse
import csv
import math
import re
import sys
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


HOLD_NAMES = ["dv1", "dv2", "held"]


def read_named_times(path, fields, kind):
    """Lines NAME = T1 T2 ... with len(fields) times in seconds, each later than the one before, from 0 on.

    fields names the times in the messages (START STOP), kind what a line is (window, dip).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    form = f"NAME = {' '.join(fields)}"
    if not lines:
        raise MeasurementError(f"{path.name}: no {kind}s, lines {form} expected")
    pattern = re.compile(r"\s*(\w+)\s*=\s*(\S+)" + r"\s+(\S+)" * (len(fields) - 1) + r"\s*")
    found = {}
    for number, line in enumerate(lines, start=1):
        match = pattern.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path.name}, line {number}: not of the form {form}: {line.strip()[:80]}")
        try:
            times = tuple(float(match[index]) for index in range(2, 2 + len(fields)))
        except ValueError:
            raise MeasurementError(f"{path.name}, line {number}: not a number: {line.strip()[:80]}") from None
        if not (all(math.isfinite(time) for time in times) and times[0] >= 0
                and all(early < late for early, late in zip(times, times[1:]))):
            raise MeasurementError(f"{path.name}, line {number}: {', '.join(fields)} must run forward from 0 or later")
        if match[1] in found:
            raise MeasurementError(f"{path.name}, line {number}: {kind} {match[1]} given twice")
        found[match[1]] = times
    return found


def read_events(path):
    """Settling windows from lines NAME = START STOP, times in seconds."""
    return read_named_times(path, ("START", "STOP"), "window")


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


def held_mask(held):
    """The samples marked held, from a column of 0 and 1."""
    held = np.asarray(held, dtype=float)
    if not np.all((held == 0) | (held == 1)):
        raise MeasurementError("the held column must hold only 0 and 1")
    return held == 1


def hold_engaged(held):
    """Whether any sample is marked held."""
    return bool(held_mask(held).any())


def hold_excursion(dv1, dv2, held):
    """The largest distance of V1 or V2 from vcm over the samples marked held."""
    mask = held_mask(held)
    if not mask.any():
        raise MeasurementError("no sample is marked held, so the precharge never held")
    return float(np.max(np.maximum(np.abs(np.asarray(dv1)[mask]), np.abs(np.asarray(dv2)[mask]))))


# Supply ramp sweep

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
FAILED_LINE = re.compile(r"post \w+ failed: (.*)")


def read_post_log(path):
    """The figures printed in a post's log, or a MeasurementError with the post's own complaint."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the run did not finish")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        failed = FAILED_LINE.fullmatch(line.strip())
        if failed:
            raise MeasurementError(failed[1])
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path.name}: not a number: {line.strip()[:80]}") from None
    if not figures:
        raise MeasurementError(f"{path.name}: no figures")
    return figures


def ramp_length(folder):
    """The ramp in seconds, from the ramp window that the testbench wrote."""
    ramp = read_events(Path(folder) / "events.txt").get("ramp")
    if ramp is None:
        raise MeasurementError(f"{Path(folder) / 'events.txt'}: no ramp window")
    return ramp[0]


def ramp_result(folder):
    """Whether the hold engaged, and the settling from the ramp's end in ms, of one run."""
    path = Path(folder) / "post.log"
    figures = read_post_log(path)
    for name in ("hold_engaged", "ramp_settle_ms"):
        if name not in figures:
            raise MeasurementError(f"{path}: no {name}")
    if figures["hold_engaged"] not in (0, 1):
        raise MeasurementError(f"{path}: hold_engaged is {figures['hold_engaged']:g}, not 0 or 1")
    return bool(figures["hold_engaged"]), figures["ramp_settle_ms"]


def sweep_rows(runs, ramps, corners):
    """One row a ramp and corner, from the run folders under runs[corner]; a missing or failed run is a row too."""
    rows = []
    for corner in corners:
        found = {}
        unread = []
        for folder in sorted(Path(runs[corner]).glob("spec/*/*")):
            try:
                ramp = round(ramp_length(folder), 9)
            except MeasurementError as error:
                unread.append(f"{folder.name}: {error}")
                continue
            try:
                engaged, settle_ms = ramp_result(folder)
                found[ramp] = ("yes" if engaged else "no", f"{settle_ms:.2f}", True)
            except MeasurementError as error:
                found[ramp] = ("failed", str(error), False)
        for ramp in ramps:
            engaged, settle, passed = found.get(round(ramp, 9), ("failed", "; ".join(unread) or "no run", False))
            rows.append((ramp, corner, engaged, settle, passed))
    return rows


def write_sweep(rows, csv_path, rst_path, revision):
    """Write the sweep as CSV and as an RST table."""
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ramp_ms", "corner", "hold_engaged", "settle_from_ramp_end_ms", "netlist", "revision"])
        for ramp, corner, engaged, settle, _ in rows:
            writer.writerow([f"{1e3 * ramp:g}", corner, engaged, settle, "extracted", revision])
    lines = [f".. list-table:: Start-up over supply ramps (extracted OTA, revision {revision})", "   :header-rows: 1", "",
             "   * - ramp (ms)", "     - corner", "     - hold engaged", "     - settling from the ramp's end (ms)"]
    for ramp, corner, engaged, settle, _ in rows:
        lines += [f"   * - {1e3 * ramp:g}", f"     - {corner}", f"     - {engaged}", f"     - {settle}"]
    Path(rst_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m analysis.settle",
                                  description="Tabulate a supply ramp sweep of the startup_ramp testbench.")
    top.add_argument("runs", nargs="+", help="CORNER=FOLDER, the --out folder of one signoff sim")
    top.add_argument("--ramps", required=True, help="ramps in seconds, with commas between them")
    top.add_argument("--csv", required=True)
    top.add_argument("--rst", required=True)
    top.add_argument("--revision", required=True, help="the revision that the runs were made at")
    arguments = top.parse_args(argv)

    # Read every run, then write the table even when one failed
    try:
        ramps = [float(value) for value in arguments.ramps.split(",")]
        runs = dict(item.split("=", 1) for item in arguments.runs)
    except ValueError:
        print("settle table: give --ramps as numbers and each run as CORNER=FOLDER", file=sys.stderr)
        return 2
    rows = sweep_rows(runs, ramps, list(runs))
    write_sweep(rows, arguments.csv, arguments.rst, arguments.revision)
    for ramp, corner, engaged, settle, _ in rows:
        print(f"settle table: {1e3 * ramp:g} ms at {corner}: hold engaged {engaged}, settled {settle}")
    print(f"settle table: wrote {arguments.csv} and {arguments.rst}")
    return 0 if all(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
