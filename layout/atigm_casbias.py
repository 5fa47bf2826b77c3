#!/usr/bin/env python3
"""Draws atigm_casbias from the kit's generated devices: the PMOS copies on pg side by side between
dummies in one row with the vcp stack and the nbo cascode, the NMOS diode stacks in a row below,
and each signal net on its own met1 track in the channel between the rows."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
from kit import DIFF, MCON, MET1, MET2, NWELL, TAP, boxes, rect, snap, via  # noqa: E402

WIRE = 0.33     # met1 tracks, met2 stubs and jumpers
PITCH = 0.66    # between tracks
GAP = 0.5       # from a row to the channel
SPACE = 0.6     # between devices with rings of their own
RAIL = 0.8      # vdd and vss rails over the rings

LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
DEVICES = {
    "copy": dict(generator=LVT, w=10, l=2, nf=1),
    "cascode": dict(generator=LVT, w=10, l=2, nf=5),
    "triode_p": dict(generator=LVT, w=2.6, l=1, nf=1),
    "pullup": dict(generator="sky130_fd_pr__pfet_01v8", w=1, l=0.5, nf=1),
    "mirror_n": dict(generator=NFET, w=3.75, l=4, nf=1),
    "diode_n": dict(generator=NFET, w=3.75, l=1, nf=1),
    "triode_n": dict(generator=NFET, w=2, l=4, nf=1),
    "diode_s": dict(generator=NFET, w=6, l=1, nf=1),
    "triode_s": dict(generator=NFET, w=1.5, l=1, nf=1),
    "sink": dict(generator=NFET, w=7, l=2, nf=1),
    "off_short": dict(generator=NFET, w=1, l=0.5, nf=1),
    "off_long": dict(generator=NFET, w=0.42, l=8, nf=1),
    "off_nbo": dict(generator=NFET, w=0.42, l=1, nf=1),
}

# Each device as (kind, net of each strip from the left, gate). Neighbours of one kind share their
# guard ring. Every finger keeps its source on the left, so that the copies all carry current the
# same way.
# The copies on pg are single fingers of MP1's drawn finger (w = 10) and not two of w = 5, which
# carry 6 % more current at pg's bias (tt) and made the sinks deliver 5 % more than the schematic.
# They stand in one row with B in the middle and a dummy at each end.
DUMMY = ("copy", ("vdd", "vdd"), "vdd")
VCN, VCS, PO = (("copy", ("vdd", net), "pg") for net in ("vcn", "vcs", "po"))
PMOS = [
    ("pullup", ("vdd", "vcp"), "enbuf"),                 # xmpvcp
    ("triode_p", ("vdd", "sq"), "vcp"),                  # xmpb
    ("triode_p", ("sq", "sp"), "vcp"),                   # xmpbb
    ("cascode", ("sp", "vcp") * 3, "vcp"),               # xmpt
    DUMMY, VCN, VCS, PO, DUMMY,                          # xmpn, xmps, xmpo
    ("cascode", ("po", "nbo") * 3, "vcp"),               # xmpoc
]
NMOS = [
    ("off_short", ("vss", "vcn"), "enb"),                # xmnvcn
    ("mirror_n", ("vss", "vcp"), "nb"),                  # xmnp
    ("triode_n", ("vss", "sm"), "vcn"),                  # xmnb
    ("triode_n", ("sm", "sn"), "vcn"),                   # xmnbb
    ("diode_n", ("sn", "vcn"), "vcn"),                   # xmnt
    ("triode_s", ("vss", "sr"), "vcs"),                  # xmsb
    ("triode_s", ("sr", "ss"), "vcs"),                   # xmsbb
    ("diode_s", ("ss", "vcs"), "vcs"),                   # xmst
    ("off_long", ("vss", "vcs"), "enb"),                 # xmnvcs
    ("sink", ("vss", "so"), "nbo"),                      # xmob
    ("diode_s", ("so", "nbo"), "vcs"),                   # xmoc
    ("off_nbo", ("vss", "nbo"), "enb"),                  # xmnnbo
]

# stacked devices' inner nodes, joined on met1 from one strip to the next
LOCAL = {"sq", "sm", "sn", "sr", "ss", "so"}

# channel tracks from the bottom; the ports run the cell's whole width
TRACKS = ["enb", "nb", "vcs", "nbo", "vcn", "vcp", ("sp", "po"), "pg", "enbuf"]
PORTS = "vdd vss enbuf enb pg nb vcn vcp vcs nbo".split()


class Device:
    """One generated device cell: its strips, gate pads and guard ring, in its own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        (_, self.diff_low), (_, self.diff_high) = boxes(cell, DIFF)[0]
        metal = boxes(cell, MET1)
        self.strips = sorted((b[0][0] + b[1][0]) / 2 for b in metal if b[0][1] < self.diff_high and b[1][1] > self.diff_low)
        self.pads = {"top": sorted((b for b in metal if b[0][1] >= self.diff_high), key=lambda b: b[0][0]),
                     "bottom": sorted((b for b in metal if b[1][1] <= self.diff_low), key=lambda b: b[0][0])}
        taps = boxes(self.cell, TAP)
        self.ring_x = min((b[0][0] + b[1][0]) / 2 for b in taps)
        rings = [(b[0][1] + b[1][1]) / 2 for b in taps if b[1][0] - b[0][0] > b[1][1] - b[0][1]]
        self.ring_low, self.ring_high = min(rings), max(rings)


def place(top, devices, row, level, align):
    """Places ROW left to right from x = 0 with its rings' top (or bottom) centre line at LEVEL and
    returns each device as (device, x, y, strip nets, gate)."""
    placed = []
    for index, (kind, nets, gate) in enumerate(row):
        device = devices[kind]
        if len(nets) != len(device.strips):
            raise SystemExit(f"{kind}: {len(device.strips)} strips, {len(nets)} nets")
        if index == 0:
            x = -device.x0
        elif row[index - 1][0] == kind:
            x += -2 * device.ring_x
        else:
            previous = placed[-1]
            x = previous[1] + previous[0].x1 + SPACE - device.x0
        y = level - (device.ring_high if align == "top" else device.ring_low)
        placed.append((device, snap(x), snap(y), nets, gate))
        top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
    return placed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm_casbias.gds")
    args = parser.parse_args()
    cells = kit.generate(args.output.parent / "atigm_casbias", DEVICES)
    devices = {name: Device(cell) for name, cell in cells.items()}

    library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
    top = library.new_cell("atigm_casbias")

    # rows and channel: NMOS on the vss rail at y = 0, the tracks, then PMOS under the vdd rail
    nmos = place(top, devices, NMOS, 0.0, "bottom")
    low = max(y + device.y1 for device, _, y, _, _ in nmos) + GAP + WIRE / 2
    track_y = {}
    for index, entry in enumerate(TRACKS):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            track_y[net] = snap(low + index * PITCH)
    bottom = low + (len(TRACKS) - 1) * PITCH + WIRE / 2 + GAP
    height = max(d.ring_high - d.y0 for d in (devices[item[0]] for item in PMOS))
    vdd_y = snap(bottom + height)
    pmos = place(top, devices, PMOS, vdd_y, "top")
    rect(top, NWELL, min(x + d.x0 for d, x, *_ in pmos), min(y + d.y0 for d, _, y, *_ in pmos),
         max(x + d.x1 for d, x, *_ in pmos), max(y + d.y1 for d, _, y, *_ in pmos))
    x0 = min(x + d.x0 for d, x, *_ in nmos + pmos)
    x1 = max(x + d.x1 for d, x, *_ in nmos + pmos)

    # rails over the rings, tied to each ring along its length
    rails = {"vss": (0.0, -1), "vdd": (vdd_y, 1)}
    for name, (y, side) in rails.items():
        rect(top, MET1, x0, y - side * WIRE / 2, x1, y + side * (RAIL - WIRE / 2))
        kit.label(top, name, x0 + 0.3, y, "met1")
    for row, (y, _) in ((nmos, rails["vss"]), (pmos, rails["vdd"])):
        for device, x, *_ in row:
            position = x + device.ring_x + 0.3
            while position < x - device.ring_x - 0.2:
                kit.square(top, MCON, position, y, 0.17)
                position += 0.6

    # Two stubs of one net that land closer than a via's pad and space share the first one's via.
    landed = []

    def land(x, y, net):
        for other_x, other_y, other in landed:
            if other == net and other_y == y and abs(other_x - x) < WIRE + 0.14:
                rect(top, MET2, other_x, y - WIRE / 2, x, y + WIRE / 2)
                return
        via(top, x, y, "met1", "met2")
        landed.append((x, y, net))

    # terminals: supplies to their rail, inner nodes to the next strip, the rest to their track
    stubs = []
    inner = {}
    for row, channel in ((nmos, 1), (pmos, -1)):
        for device, x, y, nets, gate in row:
            strip_low, strip_high = y + device.diff_low, y + device.diff_high
            near, far = (strip_high, strip_low) if channel == 1 else (strip_low, strip_high)
            for strip, net in zip(device.strips, nets):
                sx = snap(x + strip)
                if net in LOCAL:
                    inner.setdefault(net, []).append((sx, strip_low, strip_high))
                    continue
                if net in rails:
                    end, start = rails[net][0], far + channel * WIRE / 2
                else:
                    end, start = track_y[net], near - channel * WIRE / 2
                via(top, sx, start, "met1", "met2")
                land(sx, end, net)
                stubs.append((sx, min(start, end), max(start, end), net))

            # gates from the pads on the channel's side; those on a supply go straight up to the rail
            pads = device.pads["top" if channel == 1 else "bottom"]
            (px0, py0), _ = pads[0]
            _, (px1, py1) = pads[-1]
            rect(top, MET1, x + px0, y + py0, x + px1, y + py1)
            # the via's pad flush with the gate pad's inner edge, which stands nearest the strips
            gx = snap(x + (pads[0][0][0] + pads[0][1][0]) / 2)
            gy = snap(y + (py0 + WIRE / 2 if channel == 1 else py1 - WIRE / 2))
            if gate in rails:
                rect(top, MET1, gx - WIRE / 2, y + device.pads["top"][0][0][1], gx + WIRE / 2, rails[gate][0])
                continue
            # A gate whose strips stand closer than a stub's width and space takes its via over the
            # left strip, which leaves the other way, to its rail.
            if min(abs(x + strip - gx) for strip in device.strips) < WIRE + 0.14:
                if nets[0] not in rails:
                    raise SystemExit(f"no room for the gate of {device.cell.name}")
                gx = snap(x + pads[0][0][0] + 0.03)
            via(top, gx, gy, "met1", "met2")
            land(gx, track_y[gate], gate)
            stubs.append((gx, min(gy, track_y[gate]), max(gy, track_y[gate]), gate))

    # inner nodes of the stacks: two strips side by side, joined across the rings
    for net, strips in inner.items():
        if len(strips) != 2:
            raise SystemExit(f"{net}: {len(strips)} strips")
        (ax, alow, ahigh), (bx, blow, bhigh) = sorted(strips)
        y = (max(alow, blow) + min(ahigh, bhigh)) / 2
        rect(top, MET1, ax - 0.115, y - WIRE / 2, bx + 0.115, y + WIRE / 2)

    # stubs, which must keep met2's spacing from those of other nets
    for x, low, high, _ in stubs:
        rect(top, MET2, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    stubs.sort()
    for index, (x, low, high, net) in enumerate(stubs):
        for other_x, other_low, other_high, other in stubs[index + 1:]:
            if other_x - x >= WIRE + 0.14:
                break
            if other != net and other_low < high + WIRE + 0.14 and low < other_high + WIRE + 0.14:
                raise SystemExit(f"stubs of {net} and {other} meet at x = {x}, {other_x}")

    # tracks: ports from edge to edge, inner nets over their stubs only
    spans = {}
    for net, y in track_y.items():
        xs = [x for x, _, _, other in stubs if other == net]
        if not xs:
            raise SystemExit(f"no stub on the track of {net}")
        spans[net] = (x0, x1) if net in PORTS else (min(xs) - WIRE / 2, max(xs) + WIRE / 2)
        rect(top, MET1, spans[net][0], y - WIRE / 2, spans[net][1], y + WIRE / 2)
        if net in PORTS:
            kit.label(top, net, x0 + 0.3, y, "met1")
    for entry in TRACKS:
        if isinstance(entry, tuple):
            ordered = sorted(spans[net] + (net,) for net in entry)
            for (_, high, net), (following, _, other) in zip(ordered, ordered[1:]):
                if following - high < 0.3:
                    raise SystemExit(f"{net} and {other} meet on their track")

    library.add(*top.dependencies(True))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"wrote {args.output}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um")


if __name__ == "__main__":
    main()
