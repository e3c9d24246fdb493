"""Helpers shared by the record generators under runs/."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_lines(path, error):
    """Lines of a file, or the given exception class naming the file."""
    try:
        return pathlib.Path(path).read_text().splitlines()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def list_tables(path, error):
    """Body of every list-table of an rst record, each a list of rows of cells, header row first."""
    tables, rows = [], None
    for line in read_lines(path, error):
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif rows is not None and line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
    return tables
