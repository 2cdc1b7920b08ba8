"""Headed number tables"""

import math

import numpy as np


class TableError(ValueError):
    """A table that is missing or cannot be read as numbers under its header."""


def read_table(path, header):
    """The rows of a whitespace table under a header line, as an array, once every number is checked."""
    header = list(header)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read it ({error})") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines or lines[0][1] != header:
        raise TableError(f"{path}: the first line does not read '{' '.join(header)}'")

    # Read each row as numbers
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise TableError(f"{path}: line {number}: {len(fields)} fields where the table has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: line {number}: '{' '.join(fields)}' does not hold numbers only") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}: line {number}: '{' '.join(fields)}' is not finite")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return np.array(rows)
