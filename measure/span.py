"""R_B trim span and bit steps from the rspan deck's log."""

import argparse
import re
import sys

from measure import cli
from measure.gm import check_log_file

CODES = (16, 17, 18, 20, 24, 0, 31)
RANGES = ("low", "high")
LINE = re.compile(r"^rspan (\w+) (\d+) ([-+0-9.eE]+)\s*$")


def read_log(text):
    """Resistance by (range, code) from the deck's 'rspan RANGE CODE OHMS' lines."""
    table = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.startswith("rspan"):
                raise ValueError(f"unparsed line: {line!r}")
            continue
        name, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if name not in RANGES or value <= 0:
            raise ValueError(f"bad range or resistance: {line!r}")
        table[(name, code)] = value
    missing = [(name, code) for name in RANGES for code in CODES if (name, code) not in table]
    if missing:
        raise ValueError(f"missing codes: {missing}")
    return table


def figures(table):
    """Span of each range up (code 0) and down (code 31) in percent of code 16, each bit's step, and
    R_B at code 16."""
    result = []
    for name in RANGES:
        middle = table[(name, 16)]
        result.append((f"rb16_{name}_ohm", middle))
        up = 100 * (table[(name, 0)] / middle - 1)
        down = 100 * (1 - table[(name, 31)] / middle)
        result += [("span_pct", up), ("span_pct", down)]

        # bit 4 is taken out of code 16, the others are put in
        for bit in range(5):
            other = 16 ^ (1 << bit)
            step = 100 * abs(table[(name, other)] - middle) / middle
            result.append((f"step_{name}_bit{bit}_pct", step))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    check_log_file(args.log)
    with open(args.log) as handle:
        table = read_log(handle.read())
    for name, value in figures(table):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("span", main))
