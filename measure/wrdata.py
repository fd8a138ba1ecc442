import math

import numpy as np


def read(path, scale=None):
    """Return (scale name, scale, {vector name: values}), checking the scale name when given."""
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    _, header = lines[0]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line, write the file with 'set wr_vecnames'")
    if scale is not None and header[0] != scale:
        raise ValueError(f"{path}: scale is {header[0]}, expected {scale}")
    if len(header) < 2:
        raise ValueError(f"{path}: header names a scale but no vectors")
    columns = _columns(path, header[1:])

    # rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for column, field in enumerate(fields):
            table[index, column] = _number(path, number, field)

    # scale
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path}:{number}: {header[0]} does not increase")

    vectors = {}
    for name, (first, width) in columns.items():
        if width == 2:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()
    return header[0], table[:, 0].copy(), vectors


def _columns(path, names):
    columns = {}
    column = 1
    while column <= len(names):
        name = names[column - 1]
        width = 2 if column < len(names) and names[column] == name else 1
        if name in columns:
            raise ValueError(f"{path}: vector {name} appears twice in the header")
        columns[name] = (column, width)
        column += width
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(path, line, field):
    try:
        value = float(field)
    except ValueError:
        raise ValueError(f"{path}:{line}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line}: non-finite value '{field}'")
    return value
