"""Text tables that the drift and model benches leave for the datasheet: one '# name ...' header line,
then rows of numbers separated by whitespace."""

import math
from pathlib import Path

import numpy as np

RANGES = (0, 1)
CODES = tuple(range(32))
TRIM_TEMP = 27.0
SWEEP_TEMPS = tuple(float(temp) for temp in range(-40, 86, 5))
# The model compare's error is model against transistor; the table prints it rounded.
ERROR_TOLERANCE = 0.01

DRIFT = ["range", "code", "temp_c", "gm_s"]
COMPARE = ["range", "code", "temp_c", "gm_transistor_s", "gm_model_s", "error_pct"]
CURVES = ["range", "code", "temp_c", "gm_model_s"]


class TableError(ValueError):
    pass


def read(path, columns):
    """Columns by name, each a numpy array, from a table whose header names exactly these columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    header, rows = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if header is None:
            if words[0] != "#" or words[1:] != columns:
                raise TableError(f"{path}:{number}: header {line.strip()[:80]!r} where '# {' '.join(columns)}' was expected")
            header = line
            continue
        if len(words) != len(columns):
            raise TableError(f"{path}:{number}: {len(words)} fields where {len(columns)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: holds a value that is not finite")
        rows.append(values)
    if header is None:
        raise TableError(f"{path}: empty")
    if not rows:
        raise TableError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def _keys(path, table, gm_columns):
    """(range, code, temp) of every row, checked for range, code, positive gm and repeats."""
    keys = []
    for index, (rng, code, temp) in enumerate(zip(table["range"], table["code"], table["temp_c"])):
        where = f"{path}: row {index + 1}"
        if rng not in RANGES:
            raise TableError(f"{where}: range {rng:g}, not 0 or 1")
        if code not in CODES:
            raise TableError(f"{where}: code {code:g}, not 0 to 31")
        for name in gm_columns:
            if table[name][index] <= 0:
                raise TableError(f"{where}: {name} {table[name][index]:g}")
        keys.append((int(rng), int(code), float(temp)))
    if len(set(keys)) != len(keys):
        repeated = sorted({key for key in keys if keys.count(key) > 1})[0]
        raise TableError(f"{path}: range {repeated[0]} code {repeated[1]} at {repeated[2]:g} C is given twice")
    return keys


def _require(path, keys, wanted, what):
    missing = sorted(set(wanted) - set(keys))
    if missing:
        rng, code, temp = missing[0]
        raise TableError(f"{path}: {len(missing)} points of {what} missing, the first range {rng} code {code} at {temp:g} C")


def read_drift(path, temps=SWEEP_TEMPS):
    """{range: (code, temps, gm)} from the drift bench's table: the 27 C trim code and gm over the sweep."""
    table = read(path, DRIFT)
    keys = _keys(path, table, ["gm_s"])
    result = {}
    for rng in RANGES:
        rows = [index for index, key in enumerate(keys) if key[0] == rng]
        codes = {keys[index][1] for index in rows}
        if len(codes) > 1:
            raise TableError(f"{path}: range {rng} holds codes {sorted(codes)}, where the trim keeps one")
        code = codes.pop() if codes else 0
        _require(path, [keys[index] for index in rows], [(rng, code, temp) for temp in temps],
                 f"range {rng}'s temperature sweep")
        if len(rows) != len(temps):
            raise TableError(f"{path}: range {rng} holds {len(rows)} points where the sweep has {len(temps)}")
        order = sorted(rows, key=lambda index: keys[index][2])
        result[rng] = (code, table["temp_c"][order], table["gm_s"][order])
    return result


def write(path, columns, rows):
    """A table with its '# name ...' header, to nine digits."""
    lines = ["# " + " ".join(columns)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_drift(path, swept):
    """The drift bench's table from {range: (code, [(temp, gm), ...])}."""
    write(path, DRIFT, [(rng, code, round(temp, 6), gm) for rng, (code, points) in sorted(swept.items()) for temp, gm in points])


def read_compare(path, codes=CODES):
    """The model bench's comparison, checked to hold every code at 27 C in both ranges and errors that
    agree with its two gm columns."""
    table = read(path, COMPARE)
    keys = _keys(path, table, ["gm_transistor_s", "gm_model_s"])
    _require(path, keys, [(rng, code, TRIM_TEMP) for rng in RANGES for code in codes], "every code at 27 C")
    error = 100 * (table["gm_model_s"] / table["gm_transistor_s"] - 1)
    wrong = np.nonzero(np.abs(error - table["error_pct"]) > ERROR_TOLERANCE)[0]
    if len(wrong):
        index = wrong[0]
        raise TableError(f"{path}: row {index + 1} gives an error of {table['error_pct'][index]:g} % where its gm "
                         f"columns give {error[index]:.4g} %")
    return table


def read_curves(path, codes=CODES, temps=SWEEP_TEMPS):
    """The model's gm from the model bench, checked to hold every code from -40 to 85 C in 5 C steps in both ranges."""
    table = read(path, CURVES)
    keys = _keys(path, table, ["gm_model_s"])
    _require(path, keys, [(rng, code, temp) for rng in RANGES for code in codes for temp in temps],
             "the model's curves")
    return table


def select(table, column, rng, code=None, temp=None):
    """(temps or codes, values) of one range at one code or one temperature, in rising order."""
    rows = table["range"] == rng
    if code is not None:
        rows &= table["code"] == code
        scale = table["temp_c"]
    else:
        rows &= table["temp_c"] == temp
        scale = table["code"]
    order = np.argsort(scale[rows])
    return scale[rows][order], table[column][rows][order]
