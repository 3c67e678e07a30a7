# Grid of the filter's response and distortion

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from analysis.results import drawn_benches, limit_text, margin, netlist_label, read_values, worst
from analysis.rst import list_table
from analysis.spiceio import MeasurementError, read_printed

Q_FIGURE = "q"


def read_grid(path):
    """Corners and [[spec]] rows of the grid's configuration, in file order."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    rows = {row["name"]: row for row in data.get("spec", [])}
    if not corners or not rows:
        raise MeasurementError(f"{path}: no [[corner]] or no [[spec]] entries")
    for corner in corners:
        if corner.get("res") != corner.get("cap") or "process" not in corner:
            raise MeasurementError(f"{path}: corner {corner['name']} needs a process and res equal to cap")
    for name, row in rows.items():
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"{path}: row {name} has no limit to judge")
    return corners, rows


def place(where):
    """Corner, supply and temperature of a values.csv place such as 'fs_rc_high temp=0.0 vdd=0.855'."""
    words = where.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not words or len(settings) != len(words) - 1 or set(settings) != {"vdd", "temp"}:
        raise MeasurementError(f"the place {where!r} names no single supply and temperature")
    try:
        return words[0], float(settings["vdd"]), float(settings["temp"])
    except ValueError:
        raise MeasurementError(f"the place {where!r} has no numeric supply or temperature") from None


def place_folder(where):
    """The run folder that signoff names after a values.csv place, such as tt_eeg_1 for 'tt eeg=1'."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_q(folder):
    """The pole-pair Q that the filter_ac post printed into a run folder's post.log."""
    value = read_printed(Path(folder) / "post.log", [Q_FIGURE], f"the filter_ac run {folder}")[Q_FIGURE]
    if value <= 0:
        raise MeasurementError(f"{folder}: Q reads {value:g}, and a pole pair's Q is positive")
    return value


def grid_points(values, rows, corners, supplies, temperatures, drawn=()):
    """One point for each corner, supply and temperature, holding a value of every row."""
    found = {}
    places = {}
    for name, row in rows.items():
        entries = values.get(name)
        if not entries:
            raise MeasurementError(f"the grid has no {name} values")
        for where, value, netlist in entries:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} reads {value} at {where}")
            key = place(where)
            figures = found.setdefault(key, {})
            if name in figures:
                raise MeasurementError(f"{name} appears twice at {where}")
            figures[name] = (value, netlist_label(row, [netlist], drawn))
            places.setdefault(key, {})[name] = where

    # Refuse a grid with a hole, so a failed run never drops out of the table unseen
    points = []
    for corner in corners:
        for supply in supplies:
            for temperature in temperatures:
                key = (corner["name"], float(supply), float(temperature))
                figures = found.get(key, {})
                missing = [name for name in rows if name not in figures]
                if missing:
                    raise MeasurementError(f"{corner['name']} at {supply:g} V and {temperature:g} C has no "
                                           + ", ".join(missing))
                points.append({"corner": corner["name"], "process": corner["process"], "rc": corner["res"],
                               "vdd": float(supply), "temp": float(temperature),
                               "values": {name: value for name, (value, _) in figures.items()},
                               "places": places[key],
                               "netlists": {label for _, label in figures.values()}})
    expected = {(corner["name"], float(supply), float(temperature))
                for corner in corners for supply in supplies for temperature in temperatures}
    extra = set(found) - expected
    if extra:
        raise MeasurementError(f"the values hold points outside the grid: {sorted(extra)}")
    return points


def add_q(points, rows, runs):
    """Each point's Q, read from the filter_ac run folder of the point's first filter_ac row."""
    names = [name for name, row in rows.items() if row["figure"].partition(".")[0] == "filter_ac"]
    if not names:
        raise MeasurementError("the grid has no filter_ac row, so no run folder holds its Q")
    runs = Path(runs)
    if not runs.is_dir():
        raise MeasurementError(f"{runs}: no such folder, so filter_ac left no runs to read Q from")
    for point in points:
        point["q"] = read_q(runs / place_folder(point["places"][names[0]]))
    return points


def q_extremes(points):
    """The points of least and greatest Q, each as (point name, Q)."""
    if not points:
        raise MeasurementError("the grid has no points")
    low = min(points, key=lambda point: point["q"])
    high = max(points, key=lambda point: point["q"])
    return (point_name(low), low["q"]), (point_name(high), high["q"])


def point_name(point):
    return f"{point['corner']} {point['vdd']:g} V {point['temp']:g} C"


def misses(points, rows):
    """Each (point, row name) whose value is outside the row's limits."""
    return [(point, name) for point in points for name, row in rows.items()
            if margin(row, point["values"][name]) < 0]


def worst_points(points, rows):
    """For each row, the point nearest a limit and its value."""
    found = {}
    for name, row in rows.items():
        where, value, _ = worst(row, [(point_name(point), point["values"][name], "") for point in points])
        found[name] = (where, value)
    return found


def figure_column(row):
    return row["figure"].partition(".")[2]


def write_csv(points, rows, revision, path):
    columns = ["corner", "process", "rc", "vdd_v", "temp_c"] + [figure_column(row) for row in rows.values()]
    columns += [Q_FIGURE, "missed", "netlist", "revision"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for point in points:
            record = {"corner": point["corner"], "process": point["process"], "rc": point["rc"],
                      "vdd_v": f"{point['vdd']:g}", "temp_c": f"{point['temp']:g}",
                      "missed": " ".join(name for name, row in rows.items() if margin(row, point["values"][name]) < 0),
                      "netlist": ", ".join(sorted(point["netlists"])), "revision": revision}
            record.update({figure_column(row): f"{point['values'][name]:.6g}" for name, row in rows.items()})
            record[Q_FIGURE] = f"{point['q']:.6g}"
            writer.writerow(record)


def cell(row, value):
    text = f"{value:.4g}"
    return text + " (miss)" if margin(row, value) < 0 else text


def heading(row):
    return f"{row['name']} ({row['unit']})" if row.get("unit") else row["name"]


def grid_table(points, rows):
    header = ["process", "R and C", "supply (V)", "temperature (°C)"] + [heading(row) for row in rows.values()] + ["Q"]
    lines = [[point["process"], point["rc"], f"{point['vdd']:g}", f"{point['temp']:g}"]
             + [cell(row, point["values"][name]) for name, row in rows.items()] + [f"{point['q']:.3f}"]
             for point in points]
    return list_table(header, lines)


def worst_table(points, rows):
    missed = misses(points, rows)
    lines = []
    for name, (where, value) in worst_points(points, rows).items():
        row = rows[name]
        count = sum(1 for _, missed_name in missed if missed_name == name)
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append([name, limit_text(row) + unit, cell(row, value), where, f"{count} of {len(points)}"])
    return list_table(["row", "limit", "worst", "at", "missed"], lines)


def q_text(points):
    (low_where, low), (high_where, high) = q_extremes(points)
    return f"Q is reported without a limit, and spans {low:.3f} at {low_where} to {high:.3f} at {high_where}."


def point_line(point, rows):
    figures = [f"{name} {point['values'][name]:.4g}" + (f" {row['unit']}" if row.get("unit") else "")
               for name, row in rows.items()]
    return f"grid: {point_name(point)}: " + ", ".join(figures + [f"Q {point['q']:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate the filter's grid of filter_ac and thd")
    parser.add_argument("values", help="spec/values.csv of the grid's signoff sim")
    parser.add_argument("--config", required=True, help="the grid's configuration")
    parser.add_argument("--ac-runs", required=True, help="the filter_ac run folders of the same signoff sim "
                                                         "(spec/filter_ac), whose post logs hold each point's Q")
    parser.add_argument("--supplies", required=True, help="the swept supplies in V, with commas")
    parser.add_argument("--temperatures", required=True, help="the swept temperatures in C, with commas")
    parser.add_argument("--revision", required=True, help="the revision that the grid ran at")
    parser.add_argument("--status", type=int, required=True, help="exit status of the signoff sim")
    parser.add_argument("--csv", required=True, help="the table as CSV")
    parser.add_argument("--rst", required=True, help="the table as RST")
    arguments = parser.parse_args(argv)
    outputs = [Path(arguments.csv), Path(arguments.rst)]
    try:
        # Remove an earlier table, so a failed grid leaves none behind
        for path in outputs:
            path.unlink(missing_ok=True)
        supplies = [float(text) for text in arguments.supplies.split(",") if text]
        temperatures = [float(text) for text in arguments.temperatures.split(",") if text]
        if not supplies or not temperatures:
            raise MeasurementError("no supplies or no temperatures given")
        if not arguments.revision.strip():
            raise MeasurementError("no revision given")

        # Collect the grid
        print(f"grid: reading {arguments.values}")
        corners, rows = read_grid(arguments.config)
        points = grid_points(read_values([arguments.values]), rows, corners, supplies, temperatures,
                             drawn_benches([arguments.config]))

        # Read each point's Q from its filter_ac run
        add_q(points, rows, arguments.ac_runs)
        for point in points:
            print(point_line(point, rows))

        # Write the tables
        for path in outputs:
            path.parent.mkdir(parents=True, exist_ok=True)
        write_csv(points, rows, arguments.revision, outputs[0])
        netlists = ", ".join(sorted(set().union(*(point["netlists"] for point in points))))
        text = (f"Generated by make grid from signoff sim at revision {arguments.revision} ({netlists}). "
                f"Each line is one point of {len(corners)} process and R and C corners, "
                f"{len(supplies)} supplies and {len(temperatures)} temperatures, and a value outside "
                f"its row's limit is marked (miss).")
        outputs[1].write_text(text + "\n\n" + grid_table(points, rows) + "\n\n"
                              + "The worst point of each row:\n\n" + worst_table(points, rows) + "\n\n"
                              + q_text(points) + "\n")
        print(f"grid: wrote {len(points)} points to {outputs[0]} and {outputs[1]}")

        # Print the misses and the worst of each row
        missed = misses(points, rows)
        for point, name in missed:
            row = rows[name]
            print(f"grid: {name} missed at {point_name(point)}: {point['values'][name]:.4g} {row.get('unit', '')} "
                  f"against {limit_text(row)}")
        for name, (where, value) in worst_points(points, rows).items():
            print(f"grid: worst {name} is {value:.4g} {rows[name].get('unit', '')} at {where}")
        print(f"grid: {q_text(points)}")
        print(f"grid: {len(missed)} misses over {len(points)} points")

        # A failed signoff sim with every figure inside its limits failed for another reason
        if arguments.status != 0 and not missed:
            raise MeasurementError(f"signoff sim exited with status {arguments.status} and no point missed a limit")
        if arguments.status not in (0, 1):
            raise MeasurementError(f"signoff sim exited with status {arguments.status}")
    except (MeasurementError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
