"""Readers for the model's parameter file and the training harness's result file."""

import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FileError(Exception):
    pass


def _lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FileError(f"{path}: {error}") from error
    lines = [line.strip() for line in text.splitlines()]
    if not any(line and not line.startswith("#") for line in lines):
        raise FileError(f"{path}: empty")
    return lines


def read_params(path):
    """Scalars and tables of a parameter file: "name value" and "name index value" lines.

    Returns (scalars, tables, first line); every index of a table from 0 up must be present.
    """
    lines = _lines(path)
    scalars, entries = {}, {}
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) == 2 and re.fullmatch(NUMBER, fields[1]):
            if fields[0] in scalars:
                raise FileError(f"{path}:{number}: {fields[0]} given twice")
            scalars[fields[0]] = float(fields[1])
        elif len(fields) == 3 and re.fullmatch(r"\d+", fields[1]) and re.fullmatch(NUMBER, fields[2]):
            table = entries.setdefault(fields[0], {})
            if int(fields[1]) in table:
                raise FileError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
            table[int(fields[1])] = float(fields[2])
        else:
            raise FileError(f"{path}:{number}: cannot read '{line}'")
    tables = {}
    for name, table in entries.items():
        if name in scalars:
            raise FileError(f"{path}: {name} is both a value and a table")
        if sorted(table) != list(range(len(table))):
            raise FileError(f"{path}: table {name} has gaps")
        tables[name] = np.array([table[index] for index in range(len(table))])
    first = next(line for line in lines if line)
    return scalars, tables, first


ROWS = ("sweep", "pair")
LINES = ("fine", "edge", "scan")


def read_training(path):
    """Values and trace rows of the training harness's result file.

    Lines are "name value" (numbers or a status word), "sweep" and "pair" rows of
    numbers, and "fine", "edge" and "scan" rows of a line, a code and a count. Returns the
    values and a dict of the rows by kind, numeric rows as arrays.
    """
    lines = _lines(path)
    values = {}
    rows = {kind: [] for kind in ROWS + LINES}
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] in ROWS:
            if len(fields) < 2 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise FileError(f"{path}:{number}: cannot read '{line}'")
            rows[fields[0]].append([float(field) for field in fields[1:]])
        elif fields[0] in LINES:
            if len(fields) != 4 or fields[1] not in ("even", "odd") or not all(
                    re.fullmatch(r"\d+", field) for field in fields[2:]):
                raise FileError(f"{path}:{number}: cannot read '{line}'")
            rows[fields[0]].append((fields[1], int(fields[2]), int(fields[3])))
        elif len(fields) == 2:
            if fields[0] in values:
                raise FileError(f"{path}:{number}: {fields[0]} given twice")
            values[fields[0]] = float(fields[1]) if re.fullmatch(NUMBER, fields[1]) else fields[1]
        else:
            raise FileError(f"{path}:{number}: cannot read '{line}'")
    for kind in ROWS:
        if rows[kind] and len({len(row) for row in rows[kind]}) != 1:
            raise FileError(f"{path}: {kind} rows differ in length")
        rows[kind] = np.array(rows[kind])
    return values, rows


def integer(values, name, low, high):
    """A whole number from read_training's values, inside [low, high]."""
    if name not in values:
        raise FileError(f"no {name}")
    value = values[name]
    if isinstance(value, str) or value != int(value) or not low <= value <= high:
        raise FileError(f"{name} is {value!r}, not a whole number from {low} to {high}")
    return int(value)
