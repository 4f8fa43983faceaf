"""Linearized transient records of the benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from name_values import RawError, number, read_text  # noqa: E402


# the transient benches' name for the shared error
DataError = RawError


def read_tran(path, columns, grid_s, end_s):
    """The columns of what wrdata writes after linearize (wr_vecnames, wr_singlescale), by name, each on a
    fixed grid of grid_s from 0 to end_s."""
    lines = read_text(path).splitlines()
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise DataError(f"{path}:1: columns {' '.join(header) or 'none'}, not {' '.join(columns)}")

    # parse every row
    rows = []
    for count, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(columns):
            raise DataError(f"{path}:{count}: {len(words)} values, not {len(columns)}")
        rows.append([number(word, f"{path}:{count}") for word in words])

    # the grid, from 0 to the end of the run
    expected = round(end_s / grid_s) + 1
    if len(rows) != expected:
        raise DataError(f"{path}: {len(rows)} rows, not {expected} ({grid_s:g} s steps to {end_s:g} s)")
    for index, row in enumerate(rows):
        if abs(row[0] - index * grid_s) > 1e-3 * grid_s:
            raise DataError(f"{path}:{index + 2}: time {row[0]!r}, not {index * grid_s:g} on the fixed grid")
    return {name: [row[column] for row in rows] for column, name in enumerate(columns)}
