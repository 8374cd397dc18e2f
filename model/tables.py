# Bench data tables

import csv
import math
from pathlib import Path


class TableError(ValueError):
    pass


def write_table(path, columns, rows):
    """Write rows of numbers under a header of column names as CSV."""
    path = Path(path)
    columns = list(columns)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            row = list(row)
            if len(row) != len(columns):
                raise TableError(f"{path}: row of {len(row)} values under {len(columns)} columns")
            writer.writerow([repr(float(value)) if not isinstance(value, int) else str(value) for value in row])
    return path


def read_table(path, required=()):
    """Columns of a CSV table as lists of floats, keyed on their header names.

    Every cell must be a finite number, every row full, and every required
    column present, else the table is refused with its path in the message.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or not lines[0]:
        raise TableError(f"{path}: no header")
    header = [name.strip() for name in lines[0]]
    if len(set(header)) != len(header) or not all(header):
        raise TableError(f"{path}: empty or repeated column names in {header}")
    missing = [name for name in required if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {missing}")
    body = [line for line in lines[1:] if line]
    if not body:
        raise TableError(f"{path}: no rows")
    columns = {name: [] for name in header}
    for number, line in enumerate(body, start=2):
        if len(line) != len(header):
            raise TableError(f"{path} line {number}: {len(line)} values under {len(header)} columns")
        for name, cell in zip(header, line):
            try:
                value = float(cell)
            except ValueError:
                raise TableError(f"{path} line {number}: {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {cell!r} is not finite")
            columns[name].append(value)
    return columns
