"""Waveform tables written by ngspice."""

import math
from pathlib import Path

import numpy as np


def read_table(path, names):
    """Read a wrdata table (one scale, vector names in the first line) and return the named columns.

    Raises ValueError on a missing column, a short or unparsed row, a non-finite value or a time axis
    that does not rise.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: columns {missing} missing from {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed row {line[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: table[:, header.index(name)] for name in names}


def write_table(path, columns):
    """Write named columns of equal length in the same layout."""
    names = list(columns)
    length = {len(columns[name]) for name in names}
    if len(length) != 1:
        raise ValueError("columns differ in length")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
