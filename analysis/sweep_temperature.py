# Temperature sweep of the filter

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from analysis.results import drawn_benches, netlist_label, read_limits, read_values
from analysis.rst import list_table
from analysis.spiceio import MeasurementError

FIGURES = {"f3db": "f3db_hz", "gain_2hz": "gain_2hz_db", "power": "power_uw"}
COLUMNS = ["corner", "temp_c", "f3db_hz", "gain_2hz_db", "power_uw", "netlist", "revision"]


def place(where):
    """Corner and temperature of a values.csv place such as 'ss_cold temp=-20.0'."""
    words = where.split()
    temperatures = [word[len("temp="):] for word in words[1:] if word.startswith("temp=")]
    if not words or len(temperatures) != 1:
        raise MeasurementError(f"the place {where!r} names no single temperature")
    try:
        return words[0], float(temperatures[0])
    except ValueError:
        raise MeasurementError(f"the place {where!r} has no numeric temperature") from None


def sweep_records(values, rows, drawn, corners, temperatures, revision):
    """One record for each corner and temperature, holding every figure of the sweep."""
    found, labels = {}, {}
    for name, column in FIGURES.items():
        entries = values.get(name)
        if not entries:
            raise MeasurementError(f"the sweep has no {name} values")
        for where, value, netlist in entries:
            key = place(where)
            figures = found.setdefault(key, {})
            if column in figures:
                raise MeasurementError(f"{name} appears twice at {where}")
            figures[column] = value
            labels.setdefault(key, set()).add(netlist_label(rows[name], [netlist], drawn))

    # Refuse a grid with a hole, so a failed run never drops out of the table unseen
    records = []
    for corner in corners:
        for temperature in temperatures:
            key = (corner, float(temperature))
            figures = found.get(key, {})
            missing = [column for column in FIGURES.values() if column not in figures]
            if missing:
                raise MeasurementError(f"{corner} at {temperature:g} C has no {', '.join(missing)}")
            records.append({"corner": corner, "temp_c": float(temperature), **figures,
                            "netlist": ", ".join(sorted(labels[key])), "revision": revision})
    extra = set(found) - {(corner, float(temperature)) for corner in corners for temperature in temperatures}
    if extra:
        raise MeasurementError(f"the values hold points outside the sweep: {sorted(extra)}")
    return records


def write_csv(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for record in records:
            writer.writerow({**record, "temp_c": f"{record['temp_c']:g}"})


def sweep_table(records):
    rows = [[record["corner"], f"{record['temp_c']:g}", f"{record['f3db_hz']:.4g}",
             f"{record['gain_2hz_db']:.3f}", f"{record['power_uw']:.4g}", record["netlist"]]
            for record in records]
    return list_table(["corner", "temperature (°C)", "f3db (Hz)", "gain at 2 Hz (dB)", "power (µW)", "netlist"], rows)


def plot_temperature(records, path, title):
    """f3db and supply power against temperature, a line for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    corners = list(dict.fromkeys(record["corner"] for record in records))
    for corner in corners:
        mine = sorted((record for record in records if record["corner"] == corner), key=lambda record: record["temp_c"])
        temperatures = [record["temp_c"] for record in mine]
        top.plot(temperatures, [record["f3db_hz"] for record in mine], marker="o", label=corner)
        bottom.plot(temperatures, [record["power_uw"] for record in mine], marker="o", label=corner)

    # Shade the specified range
    for axes in (top, bottom):
        axes.axvspan(0, 70, color="0.92", zorder=0)
        axes.grid(True, color="0.8", linewidth=0.5)
    top.set_ylabel("f3db (Hz)")
    bottom.set_ylabel("supply power (µW)")
    bottom.set_xlabel("temperature (°C)")
    top.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate and plot the filter's temperature sweep")
    parser.add_argument("values", help="spec/values.csv of the sweep's signoff sim")
    parser.add_argument("--limits", nargs="+", required=True, help="the configuration and its limits")
    parser.add_argument("--corners", required=True, help="the swept corners, with commas between them")
    parser.add_argument("--temperatures", required=True, help="the swept temperatures in C, with commas")
    parser.add_argument("--revision", required=True, help="the revision that the sweep ran at")
    parser.add_argument("--out", required=True, help="folder for temperature.csv, .rst and .png")
    arguments = parser.parse_args(argv)
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        temperatures = [float(text) for text in arguments.temperatures.split(",") if text]
        if not arguments.revision.strip():
            raise MeasurementError("no revision given")

        # Collect the grid
        print(f"sweep_temperature: reading {arguments.values}")
        rows = read_limits(arguments.limits)
        records = sweep_records(read_values([arguments.values]), rows, drawn_benches(arguments.limits),
                                corners, temperatures, arguments.revision)

        # Write the table and the plot
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        write_csv(records, out / "temperature.csv")
        netlists = ", ".join(sorted({record["netlist"] for record in records}))
        heading = (f"Generated by make sweep-temperature from signoff sim at revision {arguments.revision} "
                   f"({netlists}). Each corner keeps its own process, supply and R and C corner, "
                   f"and only the temperature is swept.")
        (out / "temperature.rst").write_text(heading + "\n\n" + sweep_table(records) + "\n")
        plot_temperature(records, out / "temperature.png", f"revision {arguments.revision}, {netlists}")
        print(f"sweep_temperature: wrote {len(records)} points to {out}/temperature.csv, .rst and .png")
    except (MeasurementError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_temperature: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
