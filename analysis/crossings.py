# Crossing table from sign-off values

import argparse
import sys
import tomllib

from analysis.results import corner_of, drawn_benches, limit_text, margin, netlist_label, read_values
from analysis.spiceio import MeasurementError


def read_config(path):
    """Corner names and [[spec]] rows of a configuration, in file order."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = {row["name"]: row for row in data.get("spec", [])}
    if not corners or not rows:
        raise MeasurementError(f"{path}: no [[corner]] or no [[spec]] entries")
    return corners, rows


def cell(row, entries, corner):
    """The value of a row at a corner, or the range of its mismatch samples, marked when it misses its limit."""
    found = [value for where, value, _ in entries if corner_of(where) == corner]
    if not found:
        raise MeasurementError(f"row {row['name']} has no value at {corner}")
    if len(found) == 1:
        text = f"{found[0]:.4g}"
    else:
        text = f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)"
    return text + " (miss)" if min(margin(row, value) for value in found) < 0 else text


def table(corners, rows, values, drawn=()):
    """An RST list-table: a line for each row, a column for each corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - netlist")
    for name, row in rows.items():
        entries = values.get(name)
        if not entries:
            raise MeasurementError(f"row {name} has no value")
        unit = f" {row['unit']}" if row.get("unit") else ""
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {limit_text(row)}{unit}"]
        lines += [f"     - {cell(row, entries, corner)}" for corner in corners]
        lines.append(f"     - {netlist_label(row, [netlist for _, _, netlist in entries], drawn)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the crossing table of a sign-off run as RST")
    parser.add_argument("values")
    parser.add_argument("config")
    arguments = parser.parse_args(argv)
    try:
        corners, rows = read_config(arguments.config)
        drawn = drawn_benches([arguments.config])
        print(table(corners, rows, read_values([arguments.values]), drawn))
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
