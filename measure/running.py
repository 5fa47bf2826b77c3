"""Whether an output current is that of a running IP: at least half the range's least trimmed output
current at the corner, with the start-up injectors off."""

import argparse
import csv
import math
from pathlib import Path

from measure.gm import LEAK

TABLE = Path(__file__).with_name("trimmed_iout.csv")
SHARE = 0.5


class RunningError(RuntimeError):
    pass


class NotRunning(RunningError):
    """The IP is dead or its start-up is still on: a result that fails its row, not a bench that can't run."""


def least_trimmed(corner, rng, table=TABLE):
    """The least trimmed output current of the corner and range, in A, from the generated table."""
    table = Path(table)
    if not table.is_file():
        raise RunningError(f"{table}: no such file")
    lines = [line for line in table.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    found = []
    for number, row in enumerate(csv.DictReader(lines), 2):
        if None in row or None in row.values() or not {"corner", "range", "least_ua"} <= row.keys():
            raise RunningError(f"{table}: row {number} is not a row of the table")
        if row["corner"] != corner or row["range"] != str(rng):
            continue
        try:
            value = float(row["least_ua"]) * 1e-6
        except ValueError:
            raise RunningError(f"{table}: {corner}, range {rng}: least_ua is {row['least_ua']!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise RunningError(f"{table}: {corner}, range {rng}: least_ua is {row['least_ua']}, not a current")
        found.append(value)
    if len(found) != 1:
        raise RunningError(f"{table}: {len(found)} rows for corner {corner}, range {rng}, where one was expected")
    return found[0]


def edge_parser(name, description, edge, files):
    """Command line of a measurement timed from an en edge and judged against the running floor. Its files
    come in groups that start with the range, 0 or 1."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{name}", description=description)
    parser.add_argument("--log", help="ngspice log of the same run, checked for failures")
    parser.add_argument("--edge", type=float, required=True, help=f"start of en's {edge} edge, in s")
    parser.add_argument("--corner", required=True, help="corner whose least trimmed output current applies")
    parser.add_argument("--table", default=TABLE, help="table of least trimmed output currents")
    parser.add_argument("files", nargs="+", metavar=files)
    return parser


def groups(parser, files, size):
    """The files in groups of size, each with its range, 0 or 1, as a number ahead of the rest."""
    if len(files) % size:
        parser.error(f"files come in groups of {size}, each starting with the range")
    result = []
    for index in range(0, len(files), size):
        rng, *rest = files[index:index + size]
        if rng not in ("0", "1"):
            raise ValueError(f"range {rng}, not 0 or 1")
        result.append((int(rng), *rest))
    return result


def floor(corner, rng, table=TABLE):
    return SHARE * least_trimmed(corner, rng, table)


def check(current, m1, injectors, corner, rng, where, table=TABLE):
    """Fail unless the output current is a running one and the injectors carry at most LEAK of M1's current."""
    least = floor(corner, rng, table)
    if not current >= least:
        raise NotRunning(f"{where}: the output carries {current:.3g} A, under {least:.3g} A (half the least "
                         f"trimmed output current at {corner}, range {rng}), so the IP is not running")
    if not abs(injectors) <= LEAK * abs(m1):
        raise NotRunning(f"{where}: the start-up injectors carry {abs(injectors):.3g} A, more than {LEAK:.1%} "
                         f"of the {abs(m1):.3g} A in M1, so they are not off")
