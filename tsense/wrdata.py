"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames, and the lines of its print."""

import math
from pathlib import Path

import numpy as np


def read_table(path, scale, columns, error):
    """The scale column and the named columns of a table, as arrays.

    scale is the expected start of the first column's name (temp, frequency, time),
    and every fault in the file raises the caller's error class.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as fault:
        raise error(f"{path}: cannot read the table ({fault.strerror or fault})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise error(f"{path}: empty file")

    # header
    _, names = rows[0]
    names = [name.lower() for name in names]
    if not names[0].startswith(scale):
        raise error(f"{path}: the first column is {names[0]!r}, not the {scale} scale "
                    "(write it with wr_singlescale and wr_vecnames)")
    missing = [column for column in columns if column.lower() not in names]
    if missing:
        raise error(f"{path}: no column {missing[0]!r} among {' '.join(names)}")

    # data rows
    if len(rows) == 1:
        raise error(f"{path}: header only, no data")
    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None

    table = np.array(table)
    used = [0] + [names.index(column.lower()) for column in columns]
    for index in used:
        bad = ~np.isfinite(table[:, index])
        if bad.any():
            row = int(np.argmax(bad))
            raise error(f"{path}:{rows[1 + row][0]}: {names[index]} is {table[row, index]} (NaN or inf)")
    return [table[:, index] for index in used]


def checked_pair(scale, values, names, least, purpose, error, kind=float):
    """A scale and its values as one-dimensional arrays of one length, finite and at least least long."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=kind)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise error(f"{names[0]} {scale.shape} and {names[1]} {values.shape} do not pair up")
    if scale.size < least:
        raise error(f"{scale.size} points; {purpose} needs at least {least}")
    if not (np.isfinite(scale).all() and np.isfinite(values).all()):
        raise error(f"the {names[0]} or {names[1]} hold NaN or inf")
    return scale, values


def read_printed(path, names, error, what):
    """The named values of 'name = number' lines, as ngspice's print writes them to a file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as fault:
        raise error(f"{path}: cannot read the {what} ({fault.strerror or fault})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise error(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        found[name.strip().lower()] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}
