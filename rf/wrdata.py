# ==========================================================================
# wrdata.py  reader for ngspice wrdata tables
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def run(main):
    """Command-line entry: exit 2 with the reason on stderr when the input is bad."""
    try:
        sys.exit(main())
    except DataError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(2)


def read(path, names=(), min_rows=2, scale=None):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames.

    Returns (scale, vectors). The scale is the first column. vectors maps
    every other column name, in lower case, to a numpy array. A name that
    heads two adjacent columns is a complex vector (real, then imaginary).
    Vector names are case-insensitive in ngspice, so names and scale are
    matched in lower case. DataError is raised on anything malformed.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise DataError(f"{path}: empty file")

    # header
    header_number, header = numbered[0]
    if _is_number(header[0]):
        raise DataError(f"{path}: no header line (is wr_vecnames set?)")
    header = [name.lower() for name in header]
    scale_name = header[0]
    if scale is not None and scale_name != scale.lower():
        raise DataError(f"{path}: scale is '{scale_name}', expected '{scale.lower()}'")
    if len(header) > 1 and header[1] == scale_name:
        raise DataError(f"{path}: complex scale '{scale_name}' (is wr_singlescale set?)")

    columns = {}
    position = 1
    while position < len(header):
        name = header[position]
        if name in columns:
            raise DataError(f"{path}: column name '{name}' appears twice")
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        columns[name] = (position, width)
        position += width

    # rows
    table = np.empty((len(numbered) - 1, len(header)))
    for row, (number, fields) in enumerate(numbered[1:]):
        if len(fields) != len(header):
            raise DataError(
                f"{path}: line {number} has {len(fields)} columns, "
                f"the header has {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}: line {number} holds '{field}', not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}: line {number} holds '{field}'")
            table[row, column] = value

    if len(table) < min_rows:
        raise DataError(f"{path}: {len(table)} data rows, at least {min_rows} needed")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")

    scale_values = table[:, 0]
    if np.any(np.diff(scale_values) < 0):
        row = int(np.argmax(np.diff(scale_values) < 0)) + 1
        raise DataError(
            f"{path}: {scale_name} decreases at data row {row + 1} "
            "(several sweeps in one file?)")

    vectors = {}
    for name, (position, width) in columns.items():
        if width == 2:
            vectors[name] = table[:, position] + 1j * table[:, position + 1]
        else:
            vectors[name] = table[:, position].copy()
    return scale_values, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
