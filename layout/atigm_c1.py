#!/usr/bin/env python3
"""Draws atigm_c1: six MIM plates from the kit's generator in a 2 x 3 array, top plates (pg) joined
on met4 up to the pg strap above, bottom plates (vdd) joined on met3 down to the vdd strap below."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
from kit import MET3, MET4, boxes, rect  # noqa: E402

PLATE = dict(generator="sky130_fd_pr__cap_mim_m3_1", w=30, l=30)
COLUMNS, ROWS = 2, 3
SPACE = 1.2      # between bottom plates, the generator's own spacing in its arrays
STRAP = 2.0      # width of the pg and vdd straps
STRAP_GAP = 0.4  # pg strap above the bottom plates' met4 contact strips


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm_c1.gds")
    args = parser.parse_args()
    plate = kit.generate(args.output.parent / "atigm_c1", {"plate": PLATE})["plate"]

    # The plate's met3 is its bottom plate. Its met4 is the top plate's cover and, at the right,
    # a narrow strip on the bottom plate's contacts, which the pg wiring must keep clear of.
    (bx0, by0), (bx1, by1) = boxes(plate, MET3)[0]
    covers = sorted(boxes(plate, MET4), key=lambda b: b[1][0] - b[0][0])
    (tx0, ty0), (tx1, ty1) = covers[-1]
    strip_top = covers[0][1][1]
    pitch_x, pitch_y = bx1 - bx0 + SPACE, by1 - by0 + SPACE

    library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
    top = library.new_cell("atigm_c1")

    # plates, vdd strap at y = 0
    origins = [(column * pitch_x - bx0, STRAP + row * pitch_y - by0) for row in range(ROWS) for column in range(COLUMNS)]
    for x, y in origins:
        top.add(gdstk.Reference(plate, (x, y)))
    width = COLUMNS * pitch_x - SPACE
    array_top = STRAP + ROWS * pitch_y - SPACE

    # vdd: the bottom plates' gaps filled, one met3 sheet down to the strap
    rect(top, MET3, 0, 0, width, array_top)
    kit.label(top, "vdd", 1.0, STRAP / 2, "met3")

    # pg: each top-plate cover linked on met4 to the one above it, the top row's up into the strap
    pg_y = origins[-1][1] + strip_top + STRAP_GAP
    for index, (x, y) in enumerate(origins):
        above = y + pitch_y + ty0 if index < COLUMNS * (ROWS - 1) else pg_y
        rect(top, MET4, x + tx0, y + ty0, x + tx1, above)
    rect(top, MET4, 0, pg_y, width, pg_y + STRAP)
    kit.label(top, "pg", 1.0, pg_y + STRAP / 2, "met4")

    library.add(*top.dependencies(True))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
