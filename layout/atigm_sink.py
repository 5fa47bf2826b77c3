#!/usr/bin/env python3
"""Draws atigm_sink from the kit's generated devices, each net on the track listed here."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
from kit import DIFF, MCON, MET1, MET2, MET3, TAP, boxes, rect, snap, square, via  # noqa: E402

# Two fingers a unit. Both gate contacts face the middle node, so that the two gate bars lie between
# the rows and the middle node crosses them on one short met2 jumper.
DEVICES = {
    "bottom": dict(generator="sky130_fd_pr__nfet_01v8", w=7, l=2, nf=2, topc=1, botc=0),
    "cascode": dict(generator="sky130_fd_pr__nfet_01v8", w=6, l=1, nf=2, topc=0, botc=1),
}

WIRE = 0.33     # via pads and jumpers
TRACK = 0.4     # nbo, vcs and iout
STRAP = 0.6     # vss along the lower ring
# The straps run this far past the implant on either side, half of psdm's spacing, so that cells
# placed box to box keep their outer rings legally apart while nbo, vcs and vss join.
MARGIN = 0.19

# tracks below the lower ring, as offsets from its centre line
NBO_DROP = 0.9
VCS_DROP = 1.7


class Unit:
    """One generated two-finger device: its strips (source, drain, source), gate pads and tap ring."""

    def __init__(self, cell, gate_above):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        (_, diff_low), (_, diff_high) = boxes(cell, DIFF)[0]
        metal = boxes(cell, MET1)
        strips = sorted((b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
        pads = [b for b in metal if b[1][0] - b[0][0] > b[1][1] - b[0][1]]
        if len(strips) != 3 or len(pads) != 2:
            raise SystemExit(f"{cell.name}: expected three strips and two gate pads")
        self.strips = [snap((b[0][0] + b[1][0]) / 2) for b in strips]
        self.strip_low, self.strip_high = strips[0][0][1], strips[0][1][1]
        self.strip_width = strips[0][1][0] - strips[0][0][0]
        self.pad_x = (min(b[0][0] for b in pads), max(b[1][0] for b in pads))
        self.pad_y = snap((pads[0][0][1] + pads[0][1][1]) / 2)
        self.pad_height = pads[0][1][1] - pads[0][0][1]
        taps = boxes(cell, TAP)
        self.ring_x = max((b[0][0] + b[1][0]) / 2 for b in taps if b[1][1] - b[0][1] > b[1][0] - b[0][0])
        self.ring_y = max((b[0][1] + b[1][1]) / 2 for b in taps if b[1][0] - b[0][0] > b[1][1] - b[0][1])
        if (self.pad_y > diff_high) != gate_above or (self.pad_y < diff_low) == gate_above:
            raise SystemExit(f"{cell.name}: gate contacts not on the side facing the other row")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm_sink.gds")
    args = parser.parse_args()

    cells = kit.generate(args.output.parent / "atigm_sink", DEVICES)
    bottom, cascode = Unit(cells["bottom"], True), Unit(cells["cascode"], False)
    if bottom.strips[1] != cascode.strips[1]:
        raise SystemExit("the middle strips of the two rows are not in line")

    library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
    top = library.new_cell("atigm_sink")

    # unit A at x = 0, unit B one ring pitch to the right, so the two bottom rings share a side; each
    # cascode ring shares its lower side with the bottom ring's upper one
    pitch = snap(2 * bottom.ring_x)
    columns = [0.0, pitch]
    cascode_y = snap(bottom.ring_y + cascode.ring_y)
    for x in columns:
        top.add(gdstk.Reference(bottom.cell, (x, 0.0)))
        top.add(gdstk.Reference(cascode.cell, (x, cascode_y)))
    left, right = bottom.x0 - MARGIN, pitch + bottom.x1 + MARGIN
    centre = pitch / 2

    # Middle node s: each bottom drain up to its cascode's source, and A to B across the shared ring,
    # where it passes between the nbo and vcs vias.
    low = snap(bottom.strip_high - WIRE / 2)
    high = snap(cascode_y + cascode.strip_low + WIRE / 2)
    for x in columns:
        jumper = x + bottom.strips[1]
        via(top, jumper, low, "met1", "met2")
        via(top, jumper, high, "met1", "met2")
        rect(top, MET2, jumper - WIRE / 2, low, jumper + WIRE / 2, high)
    rect(top, MET2, columns[0], bottom.ring_y - WIRE / 2, columns[1], bottom.ring_y + WIRE / 2)

    # vss: bottom sources down to a met1 strap on the lower ring
    vss_y = -bottom.ring_y
    rect(top, MET1, left, vss_y - STRAP / 2, right, vss_y + STRAP / 2)
    start, end = -bottom.ring_x, pitch + bottom.ring_x
    steps = int((end - start) / 0.5)
    for step in range(steps + 1):
        square(top, MCON, start + step * (end - start) / steps, vss_y, 0.17)
    for x in columns:
        for strip in (bottom.strips[0], bottom.strips[2]):
            half = bottom.strip_width / 2
            rect(top, MET1, x + strip - half, vss_y, x + strip + half, bottom.strip_low)
    kit.label(top, "vss", left + 0.3, vss_y, "met1")

    # nbo: bottom gate bar, down the shared ring side on met2 to its track
    nbo_y = vss_y - NBO_DROP
    half = bottom.pad_height / 2
    rect(top, MET1, bottom.pad_x[0], bottom.pad_y - half, pitch + bottom.pad_x[1], bottom.pad_y + half)
    via(top, centre, bottom.pad_y, "met1", "met2")
    rect(top, MET2, centre - WIRE / 2, nbo_y, centre + WIRE / 2, bottom.pad_y)
    rect(top, MET2, left, nbo_y - TRACK / 2, right, nbo_y + TRACK / 2)
    kit.label(top, "nbo", left + 0.3, nbo_y, "met2")

    # vcs: cascode gate bar, down between the cascodes and over the shared ring side on met3
    vcs_y = vss_y - VCS_DROP
    gate_y = cascode_y + cascode.pad_y
    half = cascode.pad_height / 2
    rect(top, MET1, cascode.pad_x[0], gate_y - half, pitch + cascode.pad_x[1], gate_y + half)
    via(top, centre, gate_y, "met1", "met3")
    rect(top, MET3, centre - 0.15, vcs_y, centre + 0.15, gate_y)
    rect(top, MET3, left, vcs_y - TRACK / 2, right, vcs_y + TRACK / 2)
    kit.label(top, "vcs", left + 0.3, vcs_y, "met3")

    # iout: the cascode drains on a met2 bar at their upper ends, up to the upper edge between the cascodes
    iout_y = snap(cascode_y + cascode.strip_high - WIRE / 2)
    drains = [x + cascode.strips[index] for x in columns for index in (0, 2)]
    for x in drains:
        via(top, x, iout_y, "met1", "met2")
    rect(top, MET2, drains[0] - WIRE / 2, iout_y - WIRE / 2, drains[-1] + WIRE / 2, iout_y + WIRE / 2)
    upper = cascode_y + cascode.y1
    rect(top, MET2, centre - TRACK / 2, iout_y, centre + TRACK / 2, upper)
    kit.label(top, "iout", centre, upper - 0.2, "met2")

    library.add(*top.dependencies(True))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
