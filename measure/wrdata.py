"""Reader of the tables that ngspice's wrdata writes."""

import re
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def table(path):
    """The numbers of a wrdata file as rows, less an optional header line (set wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    header, rows = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            # appendwrite repeats the header before each block
            if header is None and not rows and not any(map(number_like, words)) or line == header:
                header = line
                continue
            raise DataError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
    if not rows:
        raise DataError(f"{path}: no data")
    if len({len(row) for row in rows}) != 1:
        raise DataError(f"{path}: rows of unequal length")
    data = np.array(rows)
    # wr_vecnames names every column, the scale and both parts of a complex vector included
    if header is not None and len(header.split()) != data.shape[1]:
        raise DataError(f"{path}: not a header of {data.shape[1]} columns: {header.strip()[:80]}")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds a value that is not finite")
    return data


def number_like(word):
    """A word that starts as a number does, so that a line holding it is a garbled row, not a header."""
    return bool(re.match(r"[-+]?(\d|\.\d)", word))


def vectors(path, complex_values=False, count=None):
    """(scale, values) for each vector of the file; wrdata writes a scale column before each one."""
    data = table(path)
    width = 3 if complex_values else 2
    if data.shape[1] % width:
        raise DataError(f"{path}: {data.shape[1]} columns do not split into vectors of {width}")
    found = data.shape[1] // width
    if count is not None and found != count:
        raise DataError(f"{path}: {found} vectors where {count} were expected")
    result = []
    for index in range(found):
        block = data[:, index * width:(index + 1) * width]
        values = block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1]
        result.append((block[:, 0], values))
    return result


def values(path, count):
    """The values of COUNT vectors as columns, a row for each point, without their scales."""
    return np.array([values for _, values in vectors(path, count=count)]).T


def single(path):
    """The one value of an operating-point file that holds one vector."""
    (scale, values), = vectors(path, count=1)
    if len(values) != 1:
        raise DataError(f"{path}: {len(values)} rows where an operating point has one")
    return float(values[0])


def waveform(path):
    """Time and value of a transient file that holds one vector, checked for rising time."""
    (time, values), = vectors(path, count=1)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise from row to row")
    return time, values
