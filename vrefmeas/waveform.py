"""Waveforms written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform is missing, garbled or does not hold what a figure needs."""


def _table(path, columns):
    """The numbers of a wrdata file, which must have exactly this many columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return table


def read(path, names):
    """Read a wrdata file of one or more vectors against one scale.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    Returns (scale, {name: values}).
    """
    table = _table(path, 2 * len(names))
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_complex(path, names):
    """Read a wrdata file of complex vectors from an AC run: scale, real and imaginary parts per vector."""
    table = _table(path, 3 * len(names))
    return table[:, 0], {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index, name in enumerate(names)}
