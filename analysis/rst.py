# RST list tables


def list_table(header, rows, widths=None):
    """An RST list-table with one header row; every cell is already text."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + list(rows):
        if len(cells) != len(header):
            raise ValueError(f"a table line has {len(cells)} cells, {len(header)} expected: {cells}")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)
