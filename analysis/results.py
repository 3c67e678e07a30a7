# Results table from sign-off values

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from analysis.spiceio import MeasurementError


def read_limits(paths):
    """Rows of the limits and configuration files, by name."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if not rows:
        raise MeasurementError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return rows


def deck_cells(path, seen=()):
    """Names of the subcircuits that a deck and the files it includes instantiate."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith(".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            other = path.parent / name
            # Skip the kit's files, which a deck names by absolute path
            if not Path(name).is_absolute() and other.resolve() not in seen:
                names |= deck_cells(other, seen + (path.resolve(),))
        elif re.match(r"x", words[0], re.I):
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def drawn_benches(paths, root="."):
    """Benches whose circuit holds a cell that the configuration simulates from its layout."""
    benches, cells = [], []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        benches += data.get("bench", [])
        cells += data.get("cell", [])
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    found = set()
    for bench in benches:
        if bench.get("cell") in drawn or ("deck" in bench and drawn & deck_cells(Path(root) / bench["deck"])):
            found.add(bench["name"])
    return found


def read_revision(revision, path):
    """The revision of the sign-off run, from the command line or a one-word file."""
    if revision is not None:
        if not revision.strip():
            raise MeasurementError("the run's revision is empty")
        return revision.strip()
    if path is None:
        raise MeasurementError("give the run's revision with --revision or --revision-file")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; give the run's revision with --revision or --revision-file")
    words = path.read_text().split()
    if len(words) != 1:
        raise MeasurementError(f"{path}: one revision expected, found {words[:4]}")
    return words[0]


def read_values(paths):
    """Values of every row and place, from signoff's values.csv files."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: not a values file (columns {reader.fieldnames})")
            for record in reader:
                try:
                    number = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
                values.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    return values


def margin(row, value):
    """Distance to the nearer bound, in the row's unit; larger is safer."""
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps) if gaps else -value


def worst(row, entries):
    """The entry nearest a bound; for a row with no bound, the largest."""
    if not entries:
        raise MeasurementError(f"row {row['name']} has no value")
    return min(entries, key=lambda entry: margin(row, entry[1]))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) if parts else "reported"


# The model bench compares the filter on the model with the filter on the extracted OTA,
# except for the model's own fitted parameters.
MODEL_BENCH = "model"
MODEL_OWN_FIGURES = {"gm_unit_ns"}


def netlist_label(row, netlists, drawn=()):
    """'extracted' for a row whose bench holds a drawn cell, else the netlists signoff named.

    Rows of the model bench read 'model', or 'model against extracted' where
    they compare the two filters.
    """
    bench, _, figure = row["figure"].partition(".")
    if bench == MODEL_BENCH:
        return "model" if figure in MODEL_OWN_FIGURES else "model against extracted"
    if bench in drawn:
        return "extracted"
    return ", ".join(sorted(set(netlists)))


def corner_of(where):
    """The corner of a values.csv place such as 'tt temp=27' or 'tt, sigma of 30 samples'."""
    return where.replace(",", " ").split()[0]


def typical_entries(entries):
    """Entries at tt, those at 27 C or at the corner's own temperature first."""
    found = [entry for entry in entries if corner_of(entry[0]) == "tt"]
    nominal = [entry for entry in found if "temp=" not in entry[0] or "temp=27" in entry[0]]
    return nominal or found


def typical_text(entries):
    """The tt figure, or the range of its samples."""
    found = typical_entries(entries)
    if not found:
        return ""
    if len(found) > 1 and all(" sample " in entry[0] for entry in found):
        return f"{min(entry[1] for entry in found):.4g} to {max(entry[1] for entry in found):.4g}"
    return f"{found[0][1]:.4g}"


def table(limits, values, drawn=()):
    lines = ["| row | limit | unit | tt | worst | at | from |", "|---|---|---|---|---|---|---|"]
    for name, row in limits.items():
        entries = values.get(name, [])
        unit = row.get("unit", "")
        label = name + (" (stretch)" if row.get("stretch") else "")
        if not entries:
            lines.append(f"| {label} | {limit_text(row)} | {unit} | not measured | | | |")
            continue
        place, value, netlist = worst(row, entries)
        netlist = netlist_label(row, [netlist], drawn)
        lines.append(f"| {label} | {limit_text(row)} | {unit} | {typical_text(entries)} | {value:.4g} | {place} | {netlist} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the results table of a sign-off run")
    parser.add_argument("--limits", nargs="+", required=True)
    parser.add_argument("--values", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        drawn = drawn_benches(arguments.limits)
        print(table(read_limits(arguments.limits), read_values(arguments.values), drawn))
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
