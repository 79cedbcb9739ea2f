"""Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames.

A complex vector comes as two columns of the same name, its real and imaginary parts.
"""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or window that no figure can be taken from."""


def read_table(path):
    """Return {vector name: numpy array}, the first column under its own name (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: the waveform file is empty")

    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a line is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: the lines do not all have the {len(names)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: the table holds a value that is not finite")

    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise MeasurementError(f"{path}: the column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            table[name] = rows[:, index]
            index += 1
    return table


def column(table, name, path=""):
    """One vector of a table, by its ngspice name."""
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"{path}: no vector {name} (there are {', '.join(table)})") from None
