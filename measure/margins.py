"""Worst saturation margin of each device, from the output of the margins block deck.

The deck (benches/block/margins.sp) prints a header ``range R, code C, vdd V`` before each
operating point and then one line ``margin DEVICE VALUE [id CURRENT]`` per device, where VALUE is
vds - vdsat in volts. For each file this keeps, per device, the lowest margin over the codes of a
window (the codes the trim reaches at that corner) and names the point where it falls.

    python3 -m measure.margins build/block/margins_tt/run.log:12-20 ...

prints one row per device with one column per file, in mV. The triode halves of the
self-cascodes and the start-up devices are left out with --skip, supplies below the
specification's with --vdd-min.
"""

import argparse
import re
import sys

HEADER = re.compile(r"^range (\d+), code (\d+), vdd ([0-9.]+)$")
MARGIN = re.compile(r"^margin (\S+) (\S+)(?: id (\S+))?$")


class MarginError(Exception):
    """The deck's output is missing, incomplete or garbled."""


def parse(text):
    """Return a list of (range, code, vdd, device, margin in V) from the deck's output."""
    points = []
    where = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = HEADER.match(line)
        if header:
            where = (int(header.group(1)), int(header.group(2)), float(header.group(3)))
            continue
        if not line.startswith("margin "):
            continue
        found = MARGIN.match(line)
        if not found or where is None:
            raise MarginError(f"line {number} cannot be read as a margin")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MarginError(f"line {number} has no number for {found.group(1)}") from None
        points.append(where + (found.group(1), value))
    if not points:
        raise MarginError("no margin lines in the output")
    return points


def worst(points, low, high, skip=(), vdd_min=0.0):
    """Per device, the lowest margin over codes low..high and supplies from vdd_min up.

    Returns {device: (margin, range, code, vdd)}.
    """
    result = {}
    for rng, code, vdd, device, value in points:
        if device in skip or not low <= code <= high or vdd < vdd_min:
            continue
        if device not in result or value < result[device][0]:
            result[device] = (value, rng, code, vdd)
    if not result:
        raise MarginError(f"no point with a code from {low} to {high}")
    return result


def window(argument):
    """Split FILE:LOW-HIGH."""
    path, _, codes = argument.rpartition(":")
    match = re.fullmatch(r"(\d+)-(\d+)", codes)
    if not path or not match:
        raise argparse.ArgumentTypeError(f"{argument!r} is not FILE:LOW-HIGH")
    return path, int(match.group(1)), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=window, help="FILE:LOW-HIGH, one per corner")
    parser.add_argument("--skip", default="", help="comma-separated devices to leave out")
    parser.add_argument("--vdd-min", type=float, default=0.0, help="leave out lower supplies")
    args = parser.parse_args(argv)
    skip = set(filter(None, args.skip.split(",")))
    tables = []
    try:
        for path, low, high in args.runs:
            with open(path, encoding="utf-8") as handle:
                tables.append(worst(parse(handle.read()), low, high, skip, args.vdd_min))
    except (OSError, MarginError) as error:
        sys.stderr.write(f"margins: {error}\n")
        return 1
    devices = list(tables[0])
    for table in tables[1:]:
        if set(table) != set(devices):
            sys.stderr.write("margins: the runs do not hold the same devices\n")
            return 1
    for device in devices:
        cells = []
        for table in tables:
            value, rng, code, vdd = table[device]
            cells.append(f"{round(value * 1e3) + 0:d} (r{rng}, {code}, {vdd:g} V)")
        print(f"{device:24s} " + " | ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
