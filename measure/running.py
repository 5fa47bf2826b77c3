"""Whether an output current is that of a running IP: at least half of the range's gm times U_T at the run's
temperature, with the start-up injectors off."""

import argparse
import math

from measure.gm import LEAK

# nominal reference gm of each range, in S
GM = {0: 100e-6, 1: 200e-6}
SHARE = 0.5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# below absolute zero, or far outside the kit's range, a temperature is a garbled input
TEMPERATURES = (-100.0, 200.0)


class RunningError(RuntimeError):
    pass


class NotRunning(RunningError):
    """The IP is dead or its start-up is still on: a result that fails its row, not a bench that can't run."""


def floor(rng, temp):
    """Least output current of a running IP in the range at temp (C), in A. No MOS carries a gm at less
    current than gm times U_T, whatever its inversion level, so half of it parts a running loop from a
    dead IP's leakage."""
    if rng not in GM:
        raise RunningError(f"range {rng!r}, not 0 or 1")
    if not (isinstance(temp, (int, float)) and TEMPERATURES[0] <= temp <= TEMPERATURES[1]):
        raise RunningError(f"temperature {temp!r} C is not one the IP runs at")
    return SHARE * GM[rng] * BOLTZMANN * (temp + 273.15) / CHARGE


def edge_parser(name, description, edge, files):
    """Command line of a measurement timed from an en edge and judged against the running floor. Its files
    come in groups that start with the range, 0 or 1."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{name}", description=description)
    parser.add_argument("--log", help="ngspice log of the same run, checked for failures")
    parser.add_argument("--edge", type=float, required=True, help=f"start of en's {edge} edge, in s")
    parser.add_argument("--temp", type=float, required=True, help="temperature of the run, in C, for the floor")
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


def check(current, m1, injectors, rng, temp, where):
    """Fail unless the output current is a running one and the injectors carry at most LEAK of M1's current."""
    least = floor(rng, temp)
    if not (math.isfinite(current) and current >= least):
        raise NotRunning(f"{where}: the output carries {current:.3g} A, under {least:.3g} A (half of gm times U_T "
                         f"in range {rng} at {temp:g} C), so the IP is not running")
    if not abs(injectors) <= LEAK * abs(m1):
        raise NotRunning(f"{where}: the start-up injectors carry {abs(injectors):.3g} A, more than {LEAK:.1%} "
                         f"of the {abs(m1):.3g} A in M1, so they are not off")
