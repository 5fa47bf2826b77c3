"""Time reversals of the sequencer under d_cosim, and whether any of them could change a result.

d_cosim advances Icarus to each time point once ngspice has solved it, before ngspice's truncation-error
check, and cannot take Icarus back when ngspice rejects the point. Icarus then logs "time reversal (B->A)":
it stands at B, the end of the rejected step, while ngspice goes on from A. Icarus acts only on its inputs
(the sequencer has no delays of its own), and ngspice ends a time step at every event on a digital node, so
a reversal can change the sequencer's inputs or outputs only if an input event lies between A and B. One
that does voids the run; the others moved Icarus' idle time and nothing else.
"""

import re
from pathlib import Path

# ngspice's own line, and the shim's, as they stand in the log
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$", re.M)
# Icarus keeps time in ps (the sequencer's `timescale 1ns/1ps), and the shim prints it to that grain
GRAIN = 1e-12

ROW = re.compile(r"^\s*([-+0-9.eE]+)((?:\s+[01Uu][srzuSRZU])+)\s*$")
# eprint's closing sections: XSPICE's messages, which the log holds too, and its counts
SECTION = re.compile(r"^\*\*\*\* (Results Data|Messages|Statistics) \*\*\*\*$")
COUNT = re.compile(r"^[A-Za-z][A-Za-z /]*:\s*\d+$")


class CosimError(RuntimeError):
    pass


def reversals(text):
    """The (from, to) times of every reversal line in a log."""
    found = []
    for match in REVERSAL.finditer(text):
        try:
            later, earlier = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise CosimError(f"unreadable time reversal line: {match.group(0).strip()}") from None
        if not earlier < later:
            raise CosimError(f"a time reversal that does not go back: {match.group(0).strip()}")
        found.append((later, earlier))
    if text.count("time reversal") != len(found):
        raise CosimError("a time reversal line that is not in the shim's form")
    return found


def events(path, nodes):
    """Times of the rows of an ngspice eprint of the given event nodes, which must all be listed."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"no event listing at {path}")
    names = []
    times = []
    section = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if match := SECTION.match(stripped):
            section = match.group(1)
        elif not stripped or section == "Messages":
            continue
        elif section == "Statistics":
            if not COUNT.match(stripped):
                raise CosimError(f"{path}:{number}: unexpected count {stripped!r}")
        elif section != "Results Data":
            raise CosimError(f"{path}:{number}: {stripped!r} before the results")
        elif match := ROW.match(line):
            if len(match.group(2).split()) != len(nodes):
                raise CosimError(f"{path}:{number}: {len(match.group(2).split())} columns for {len(nodes)} nodes")
            times.append(float(match.group(1)))
        elif stripped == "Time or Step" and not names and not times:
            continue
        elif not times and stripped.lower() in (node.lower() for node in nodes):
            names.append(stripped.lower())
        else:
            raise CosimError(f"{path}:{number}: unexpected line {stripped!r}")
    if names != [node.lower() for node in nodes]:
        raise CosimError(f"{path}: lists {names}, not {list(nodes)}")
    if not times:
        raise CosimError(f"{path}: no events")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CosimError(f"{path}: event times out of order")
    return times


def check(text, listing, nodes, where):
    """Number of reversals in a log; fails if an input event of the sequencer lies in any of them."""
    times = events(listing, nodes)
    found = reversals(text)
    for later, earlier in found:
        inside = [time for time in times if earlier - GRAIN <= time <= later + GRAIN]
        if inside:
            raise CosimError(f"{where}: the sequencer's input changed at {inside[0]:.12g} s inside a rejected "
                             f"time step ({earlier:.12g} to {later:.12g} s), which d_cosim cannot take back")
    return len(found)
