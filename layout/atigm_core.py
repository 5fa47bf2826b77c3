#!/usr/bin/env python3
"""Draws atigm_core from the kit's generated devices: the R_B trim array packed in interleaved rows
with its switches beside it, then the loop, start-up and enable in matched rows, each row's nets on
the tracks listed here."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
import rtrim  # noqa: E402
from kit import LI, MET1, MET2, MET3, NPC, NWELL, PSDM, RPM, TAP, VIA1, boxes, rect, snap, square, via  # noqa: E402

# wiring
WIRE = 0.33      # met1 tracks and met2 stubs, also the pad around a 0.15 um via
PITCH = 0.66     # between tracks and between trunks
GAP = 0.4        # from a row to its channel and from a channel to the next row
SPACE = 0.6      # between devices that share no guard ring
TRUNK_GAP = 1.0  # from the first trunk to the rows

# trim array
ACTIVE = 14      # units in a row between its two dummies
LANE = 0.8       # met3 lanes beside the array
BAND = 0.6       # met2 tracks across a resistor head
RING = 0.17      # tap ring, as the kit's generators draw it
TOP, BOTTOM = 1, -1

PORTS = "vdd vss en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp kick_vcp".split()
# nets that a bench probes, labelled as extraction names them
PROBES = ["xloop_d1", "xstartup_kick"]

MIRROR = dict(generator="sky130_fd_pr__pfet_01v8_lvt", w=10, l=2, nf=1)
DEVICES = {
    "unit": dict(generator="sky130_fd_pr__nfet_01v8", w=7.5, l=4, nf=1),
    "cascode": dict(generator="sky130_fd_pr__nfet_01v8", w=7.5, l=1, nf=1),
    "mirror": MIRROR,
    "mirror_cascode": dict(generator="sky130_fd_pr__pfet_01v8_lvt", w=20, l=2, nf=1),
    "switch_test": dict(generator="sky130_fd_pr__nfet_01v8", w=1, l=1, nf=1),
    "long": dict(generator="sky130_fd_pr__nfet_01v8", w=0.42, l=4, nf=1),
    "injector": dict(generator="sky130_fd_pr__nfet_01v8", w=0.84, l=4, nf=1),
    "hold": dict(generator="sky130_fd_pr__nfet_01v8", w=0.42, l=1, nf=1),
    "pullup": dict(generator="sky130_fd_pr__pfet_01v8", w=0.42, l=20, nf=1),
    "gate_n": dict(generator="sky130_fd_pr__nfet_01v8", w=0.42, l=1, nf=1),
    "gate_p": dict(generator="sky130_fd_pr__pfet_01v8", w=0.42, l=1, nf=1),
    "switch_n": dict(generator="sky130_fd_pr__nfet_01v8", w=1, l=1, nf=1),
    "switch_p": dict(generator="sky130_fd_pr__pfet_01v8", w=1, l=1, nf=1),
}


def trim_devices(widths):
    """Two resistor rows (strings A and B, a dummy at each end, no ring of their own) and the switches."""
    devices = {}
    for prefix in "ab":
        devices[f"row_{prefix}"] = dict(generator=rtrim.DEVICE, w=rtrim.UNIT_WIDTH,
                                        l=getattr(rtrim, f"UNIT_LENGTH_{prefix.upper()}"), nx=ACTIVE + 2, guard=0)
    for name, width in widths.items():
        devices[name] = dict(generator="sky130_fd_pr__nfet_01v8", w=round(width / rtrim.SWITCH_FINGERS, 2),
                             l=rtrim.SWITCH_LENGTH, nf=rtrim.SWITCH_FINGERS)
    return devices


class Device:
    """One generated device cell with its terminals, in the cell's own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        taps = sorted((b for b in boxes(cell, TAP) if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
        self.ring_x = (taps[0][0][0] + taps[0][1][0]) / 2
        rings = [b for b in boxes(cell, TAP) if b[1][0] - b[0][0] > b[1][1] - b[0][1]]
        self.ring_low = min((b[0][1] + b[1][1]) / 2 for b in rings)
        self.ring_high = max((b[0][1] + b[1][1]) / 2 for b in rings)
        self.ring_top = snap(max(b[1][1] for b in boxes(cell, TAP)) - 0.085)
        self.extra = []
        self.bars = []

    @property
    def width(self):
        return self.x1 - self.x0


class Mos(Device):
    def __init__(self, cell, drain_left=False):
        super().__init__(cell)
        (dx0, dy0), (dx1, dy1) = boxes(cell, kit.DIFF)[0]
        metal = boxes(cell, MET1)
        strips = sorted((b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0] and b[0][1] < dy1), key=lambda b: b[0][0])
        self.strips = [(b[0][0] + b[1][0]) / 2 for b in strips]
        top = [b for b in metal if b[0][1] > dy1]
        bottom = [b for b in metal if b[1][1] < dy0]
        self.gate_y = snap((top[0][0][1] + top[0][1][1]) / 2)
        self.gate_low = snap((bottom[0][0][1] + bottom[0][1][1]) / 2) if bottom else None
        self.terminals = {"b": (self.ring_x, 0.0, "li")}
        if len(self.strips) == 2:
            self.terminals.update(s=(self.strips[0], 0.0, "met1"), d=(self.strips[1], 0.0, "met1"),
                                  g=(0.0, self.gate_y, "met1"))
            return

        # Fingers: sources and drains gathered on met2 bars that leave at the sides (both at the
        # left with DRAIN_LEFT), and the gate contacts, which alternate top and bottom, joined on
        # met1 around the right-hand side. The gate's pad sits 0.05 um up so that it keeps clear
        # of the strips below.
        height = dy1 - dy0
        source_y, drain_y = snap(dy0 + height / 4), snap(dy1 - height / 4)
        source_x, drain_x = dx0 - 0.25, dx1 + 0.25
        sources, drains = self.strips[0::2], self.strips[1::2]
        for x in sources:
            self.extra += [(MET1, x, source_y), (VIA1, x, source_y)]
        for x in drains:
            self.extra += [(MET1, x, drain_y), (VIA1, x, drain_y)]
        self.bars = [(MET2, source_x - WIRE / 2, source_y - WIRE / 2, sources[-1] + WIRE / 2, source_y + WIRE / 2)]
        if drain_left:
            self.bars.append((MET2, source_x - WIRE / 2, drain_y - WIRE / 2, drains[-1] + WIRE / 2, drain_y + WIRE / 2))
            drain_x = source_x
        else:
            self.bars.append((MET2, drains[0] - WIRE / 2, drain_y - WIRE / 2, drain_x + WIRE / 2, drain_y + WIRE / 2))
        side = dx1 + 0.16
        for contacts in (top, bottom):
            low = min(b[0][1] for b in contacts)
            high = max(b[1][1] for b in contacts)
            self.bars.append((MET1, min(b[0][0] for b in contacts), low, side + WIRE, high))
        self.bars.append((MET1, side, min(b[0][1] for b in bottom), side + WIRE, max(b[1][1] for b in top)))
        self.terminals = {"s": (source_x, source_y, "met2"), "d": (drain_x, drain_y, "met2"),
                          "g": (side + WIRE / 2, snap(self.gate_y + 0.05), "met1"), "b": (-0.5, self.ring_top, "li")}

    def draw(self, top, x, y):
        top.add(gdstk.Reference(self.cell, (x, y)))
        for layer, px, py in self.extra:
            if layer == VIA1:
                via(top, x + px, y + py, "met1", "met2")
            else:
                square(top, layer, x + px, y + py, WIRE)
        for layer, bx0, by0, bx1, by1 in self.bars:
            rect(top, layer, x + bx0, y + by0, x + bx1, y + by1)


class ResistorRow:
    """A row of resistor units from one generator call, with each unit's head pads."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        pads = boxes(cell, MET1)
        self.pads = {TOP: sorted((b for b in pads if b[0][1] > 0), key=lambda b: b[0][0]),
                     BOTTOM: sorted((b for b in pads if b[1][1] < 0), key=lambda b: b[0][0])}
        self.npc = sorted(boxes(cell, NPC), key=lambda b: b[0][0])
        if len(self.pads[TOP]) != ACTIVE + 2 or len(self.npc) != ACTIVE + 2:
            raise SystemExit(f"{cell.name}: expected {ACTIVE + 2} units")


def switch_widths(netlist):
    """Drawn width of each trim switch, from the trim array that LVS compares against."""
    widths = {}
    for line in Path(netlist).read_text().splitlines():
        if match := re.match(r"(xs\w+) .* w=([\d.]+) ", line):
            widths[match[1]] = float(match[2])
    if len(widths) != 2 * len(rtrim.BITS) + 1:
        raise SystemExit(f"{netlist}: {len(widths)} trim switches")
    return widths


def trim_units(prefix, width, bottom):
    """Resistor units and switches of one string, in the order that rtrim.py types them out."""
    units, switches = [], []
    for line in rtrim.string(prefix, getattr(rtrim, f"UNIT_LENGTH_{prefix.upper()}"), width, bottom):
        if line.startswith("*"):
            continue
        name, *nodes = line.split()[:5]
        if name.startswith("xr"):
            units.append((name, nodes[0], nodes[1]))
        else:
            switches.append((name, nodes[0], nodes[1], nodes[2]))
    return units, switches


def string_rows(units):
    """The string as elements (a series unit, or a segment's parallel units) filled into rows."""
    elements = []
    for name, upper, lower in units:
        if elements and elements[-1][1:] == (upper, lower):
            elements[-1][0].append(name)
        else:
            elements.append(([name], upper, lower))
    rows = [[]]
    for element in elements:
        if sum(len(e[0]) for e in rows[-1]) + len(element[0]) > ACTIVE:
            rows.append([])
        rows[-1].append(element)
    return rows


class TrimArray:
    """R_B's two strings in rows of one generator call each, A and B alternating, inside one implant
    and one tap ring. Each string snakes through its rows: units join head to head on met1, and the
    chain steps to its next row on a met3 lane at the array's side. Taps for the switches leave on
    met2 across the heads to their own lanes on the right, where the switches stand in one column."""

    def __init__(self, top, cells, widths, x, y):
        self.top = top
        self.rows = {prefix: ResistorRow(cells[f"row_{prefix}"]) for prefix in "ab"}
        self.lanes = {}     # lane name: [(net, y)]
        self.bands = {}     # (row, side, track): [(x0, x1, net)]
        strings = {}
        for prefix, bottom in (("a", "vss"), ("b", "bbot")):
            units, switches = trim_units(prefix, widths[f"xs{prefix}1"], bottom)
            strings[prefix] = (string_rows(units), switches)
        count = len(strings["a"][0])
        if len(strings["b"][0]) != count:
            raise SystemExit("strings A and B fill different numbers of rows")

        # lanes: left of the ring for the chain's steps and rb, right of it for the steps, the taps
        # and vss; the switch column after them and the gate lanes last
        row_a, row_b = self.rows["a"], self.rows["b"]
        left = ["rb", "link_b", "link_a"]
        right = ["link_a", "link_b", "a16", "a8", "a4", "a2", "a1", "b16", "b8", "b4", "b2", "b1", "bbot", "vss"]
        gates = ["trim4", "trim3", "trim2", "trim1", "trim0", "rng"]
        self.lane_x = {("left", name): snap(x + 0.45 + index * LANE) for index, name in enumerate(left)}
        ring_left = x + len(left) * LANE + 0.3
        self.centre_x = snap(ring_left + RING + 0.28 - row_a.x0)
        ring_right = self.centre_x + row_a.x1 + 0.28
        self.lane_x.update({("right", name): snap(ring_right + RING + 0.6 + index * LANE)
                            for index, name in enumerate(right)})
        switch_x = ring_right + RING + 0.6 + len(right) * LANE

        # rows from the bottom, A and B alternating, their implants abutting
        self.centre_y = []
        level = y + RING + 0.28
        for index in range(count):
            for prefix in "ab":
                row = self.rows[prefix]
                self.centre_y.append((prefix, index, snap(level - row.y0)))
                level += row.y1 - row.y0
        self.ring = (ring_left, y, ring_right + RING, level + 0.28 + RING)
        ends = {}
        self.tap = {}
        for position, (prefix, index, centre) in enumerate(self.centre_y):
            rows, _ = strings[prefix]
            first = sum(len(row) for row in rows[:index])
            ends[prefix, index] = self.draw_row(position, prefix, centre, rows[index], first, index % 2 == 0)
        self.draw_implants()

        # the chain's step from each row to the next of its string
        for prefix in "ab":
            rows, _ = strings[prefix]
            for index in range(count - 1):
                column, side, net = ends[prefix, index][1]
                entry = ends[prefix, index + 1][0]
                edge = "right" if index % 2 == 0 else "left"
                self.hook(net, self.position(prefix, index), column, side, 0, (edge, f"link_{prefix}"))
                self.hook(net, self.position(prefix, index + 1), entry[0], entry[1], 0, (edge, f"link_{prefix}"))

        # rb at the first unit of both strings
        for prefix in "ab":
            column, side, net = ends[prefix, 0][0]
            self.hook(net, self.position(prefix, 0), column, side, 0, ("left", "rb"))

        self.tap_switches([name for name in right[2:-1]])

        # switches in one column, each net to its lane on met1, each gate to its gate lane
        switch_list = strings["a"][1][:] + strings["b"][1][:]
        order = []
        for weight in reversed(rtrim.BITS):
            order += [s for s in switch_list if s[0] in (f"xsa{weight}", f"xsb{weight}")]
        order.append(("xsrng", "bbot", "rng", "vss"))
        gate_x = {}
        level = self.centre_y[SWITCH_ROW][2]
        for name, drain, gate, source in order:
            device = Mos(cells[name], drain_left=True)
            sy = snap(level - device.ring_low)
            sx = snap(switch_x - device.x0)
            device.draw(top, sx, sy)
            level = sy + device.ring_high
            for terminal, net in (("d", drain), ("s", source)):
                px, py, _ = device.terminals[terminal]
                lane = self.lane_x["right", net]
                # down to met1 clear of the first strip
                end = sx + px - 0.4
                rect(top, MET2, end, sy + py - WIRE / 2, sx + px, sy + py + WIRE / 2)
                via(top, end, sy + py, "met1", "met2")
                rect(top, MET1, lane, sy + py - WIRE / 2, end, sy + py + WIRE / 2)
                via(top, lane, sy + py, "met1", "met3")
                self.lanes.setdefault(("right", net), []).append((net, sy + py))
                if net != "vss" and net not in self.tap:
                    raise SystemExit(f"no tap for {net}")
            gx, gy, _ = device.terminals["g"]
            gate_x.setdefault(gate, []).append((sx + gx, sy + gy))
        self.right_edge = switch_x + device.width + 0.6
        for index, name in enumerate(gates):
            lane = snap(self.right_edge + 0.45 + index * LANE)
            for gx, gy in gate_x.get(name, []):
                rect(top, MET1, gx, gy - WIRE / 2, lane, gy + WIRE / 2)
                via(top, lane, gy, "met1", "met3")
            ys = [gy for _, gy in gate_x.get(name, [])]
            if ys:
                rect(top, MET3, lane - 0.15, min(ys) - 0.25, lane + 0.15, max(ys) + 0.25)
                kit.label(top, name, lane, min(ys), "met3")
        self.right_edge += len(gates) * LANE

        # vss lane to the ring, below the switches
        lane = self.lane_x["right", "vss"]
        low = self.ring[1] + 0.6
        via(top, lane, low, "met1", "met3")
        rect(top, MET1, self.ring[2] - RING / 2 - 0.145, low - WIRE / 2, lane, low + WIRE / 2)
        self.lanes.setdefault(("right", "vss"), []).append(("vss", low))
        self.draw_lanes()

    def position(self, prefix, index):
        return 2 * index + (prefix == "b")

    def pad(self, position, column, side):
        prefix, _, centre = self.centre_y[position]
        (x0, y0), (x1, y1) = self.rows[prefix].pads[side][column]
        return self.centre_x + x0, centre + y0, self.centre_x + x1, centre + y1

    def strap(self, position, first, last, side):
        a, b = self.pad(position, first, side), self.pad(position, last, side)
        rect(self.top, MET1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])

    def draw_row(self, position, prefix, centre, elements, first, forward):
        """Places one row and joins its elements; returns the first entry and the last exit as (column, side, net)."""
        row = self.rows[prefix]
        self.top.add(gdstk.Reference(row.cell, (self.centre_x, centre)))
        columns = list(range(1, ACTIVE + 1)) if forward else list(range(ACTIVE, 0, -1))
        used = []
        previous = None
        entry = exit = None
        for offset, (names, upper, lower) in enumerate(elements):
            index = first + offset
            side = TOP if index % 2 == 0 else BOTTOM
            cols = columns[len(used):len(used) + len(names)]
            used += cols
            if len(cols) > 1:
                self.strap(position, cols[0], cols[-1], TOP)
                self.strap(position, cols[0], cols[-1], BOTTOM)
            if previous is not None:
                self.strap(position, previous, cols[0], side)
            previous = cols[-1]
            entry = entry or (cols[0], side, upper)
            exit = (cols[-1], -side, lower)
            self.tap.setdefault(upper, (position, cols[0], side))
            self.tap.setdefault(lower, (position, cols[-1], -side))

        # dummies at both ends and spare units, on vss through the ring
        spare = [column for column in range(ACTIVE + 2) if column not in used]
        for end, ring_x in ((0, self.ring[0] + RING / 2), (ACTIVE + 1, self.ring[2] - RING / 2)):
            run = [end]
            step = 1 if end == 0 else -1
            while run[-1] + step in spare:
                run.append(run[-1] + step)
            for side in (TOP, BOTTOM):
                self.strap(position, run[0], run[-1], side)
                x0, y0, x1, y1 = self.pad(position, end, side)
                rect(self.top, MET1, ring_x - 0.145 if end == 0 else x1, y0, x0 if end == 0 else ring_x + 0.145, y1)
            for column in run:
                spare.remove(column)
        if spare:
            raise SystemExit(f"row {position}: spare units {spare} reach no dummy")
        if exit[2] == "vss":
            step = 1 if forward else -1
            self.strap(position, exit[0], exit[0] + step, exit[1])
        return entry, exit

    def hook(self, net, position, column, side, track, lane):
        """A via on a head pad and a met2 track across the heads to LANE, then up to met3."""
        x0, y0, x1, y1 = self.pad(position, column, side)
        y = snap((y0 + y1) / 2 + track * BAND)
        x = snap((x0 + x1) / 2)
        lane_x = self.lane_x[lane]
        via(self.top, x, y, "met1", "met2")
        rect(self.top, MET2, x, y - 0.15, lane_x, y + 0.15)
        via(self.top, lane_x, y, "met2", "met3")
        self.lanes.setdefault(lane, []).append((net, y))
        key = (position, side, track)
        span = (min(x, lane_x) - 0.5, max(x, lane_x) + 0.5)
        for low, high, other in self.bands.get(key, []):
            if other != net and low < span[1] and span[0] < high:
                raise SystemExit(f"{net} and {other} share track {track} of row {position}")
        self.bands.setdefault(key, []).append((*span, net))

    def tap_switches(self, nets):
        for net in nets:
            position, column, side = self.tap[net]
            self.hook(net, position, column, side, 1, ("right", net))

    def draw_lanes(self):
        for (edge, name), points in self.lanes.items():
            x = self.lane_x[edge, name]
            spans = {}
            for net, y in points:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
            ordered = sorted(spans.items(), key=lambda item: item[1])
            for (net, (low, high)), following in zip(ordered, ordered[1:] + [None]):
                if following and following[1][0] - high < 1.0:
                    raise SystemExit(f"lane {name}: {net} meets {following[0]}")
                rect(self.top, MET3, x - 0.15, low - 0.25, x + 0.15, high + 0.25)

    def draw_implants(self):
        """One poly-resistor implant and one p+ implant over every row, nitride cut joined down each
        column, and the tap ring around them."""
        x0, y0, x1, y1 = self.ring
        first, last = self.centre_y[0], self.centre_y[-1]
        bottom = first[2] + self.rows[first[0]].y0
        top = last[2] + self.rows[last[0]].y1
        rect(self.top, RPM, self.centre_x + self.rows["a"].x0, bottom, self.centre_x + self.rows["a"].x1, top)
        rect(self.top, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for (nx0, _), (nx1, _) in self.rows["a"].npc:
            for (prefix, _, centre), (following, _, above) in zip(self.centre_y, self.centre_y[1:]):
                rect(self.top, NPC, self.centre_x + nx0, centre, self.centre_x + nx1, above)
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                   (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            rect(self.top, TAP, bx0, by0, bx1, by1)
            rect(self.top, LI, bx0, by0, bx1, by1)
            along_x = bx1 - bx0 > by1 - by0
            length = (bx1 - bx0) if along_x else (by1 - by0)
            for step in range(1, int((length - 0.34) / 0.34)):
                cx = bx0 + 0.17 + step * 0.34 if along_x else (bx0 + bx1) / 2
                cy = (by0 + by1) / 2 if along_x else by0 + 0.17 + step * 0.34
                square(self.top, kit.LICON, cx, cy, 0.17)
        for edge in (x0 + RING / 2, x1 - RING / 2):
            rect(self.top, MET1, edge - 0.145, y0, edge + 0.145, y1)
            for step in range(1, int((y1 - y0) / 2.0)):
                square(self.top, kit.MCON, edge, y0 + step * 2.0, 0.17)


# The PMOS cascodes share the mirror row's channel. Moved right by this much, none of their stubs
# falls on a stub of another net from the mirror row.
CASCODE_SHIFT = 2.9
# the row beside which the lowest switch starts
SWITCH_ROW = 3


@dataclass
class Pin:
    x: float
    y: float
    net: str
    kind: str   # the layer that the device offers there: li, met1 or met2


@dataclass
class Placed:
    device: Device
    nets: dict
    name: str = ""
    x: float = 0.0
    y: float = 0.0


def draw_pin(top, x, y, kind):
    if kind == "li":
        square(top, kit.MCON, x, y, 0.17)
        rect(top, MET1, x - 0.145, y - WIRE / 2, x + 0.145, y + WIRE / 2)
    if kind in ("li", "met1"):
        square(top, VIA1, x, y, 0.15)
        if kind == "met1":
            square(top, MET1, x, y, WIRE)
    square(top, MET2, x, y, WIRE)


class Rows:
    """Devices in rows from x = 0 up, each row with a channel above it whose met1 tracks are listed
    by the caller, net by net; met2 stubs drop from the tracks to the terminals, and nets that reach
    more than one row run on the met2 trunks listed right of the rows."""

    def __init__(self, top, y):
        self.top = top
        self.rows = []        # (pins, tracks, track heights)
        self.y = y
        self.right = 0.0

    def row(self, items, tracks, shared=False, start=0.0):
        """Places ITEMS left to right from x = 0 above the last channel. Identical neighbours with
        SHARED set overlap their guard rings. With TRACKS None the row has no channel of its own and
        its pins reach down to the channel below, from the gates' lower contacts."""
        x = 0.0
        previous = None
        for item in items:
            device = item.device
            if previous is None:
                x = start - device.x0
            elif shared and previous.device is device:
                x += -2 * device.ring_x
            else:
                x += previous.device.x1 + SPACE - device.x0
            item.x = x
            previous = item
        bottom = self.y + GAP
        height = max(item.device.y1 - item.device.y0 for item in items)
        pins = []
        for index, item in enumerate(items):
            device = item.device
            item.y = snap(bottom - device.y0 + (height - (device.y1 - device.y0)) / 2)
            item.x = snap(item.x)
            device.draw(self.top, item.x, item.y)
            for terminal, net in item.nets.items():
                # guard rings that overlap form one ring, tied once
                if terminal == "b" and shared and index and items[index - 1].device is device:
                    continue
                px, py, kind = device.terminals[terminal]
                if tracks is None and terminal == "g":
                    py = device.gate_low
                pins.append(Pin(snap(item.x + px), snap(item.y + py), net, kind))
        if any(item.device.cell.name.startswith("sky130_fd_pr__pfet") for item in items):
            rect(self.top, NWELL, min(item.x + item.device.x0 for item in items), bottom,
                 max(item.x + item.device.x1 for item in items), bottom + height)
        self.y = bottom + height
        self.right = max(self.right, max(item.x + item.device.x1 for item in items))
        if tracks is None:
            below, tracks, ys = self.rows.pop()
            self.rows.append((below + pins, tracks, ys))
        else:
            self.channel(pins, tracks)

    def block(self, pins, height, tracks):
        """A block drawn elsewhere, HEIGHT tall from the current level, whose PINS leave at its top."""
        self.y += height
        self.channel(pins, tracks)

    def channel(self, pins, tracks):
        level = self.y + GAP + WIRE / 2
        ys = {}
        for index, entry in enumerate(tracks):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                ys[net] = snap(level + index * PITCH)
        self.rows.append((pins, tracks, ys))
        self.y += GAP + len(tracks) * PITCH

    def draw(self, trunks, labels):
        top = self.top
        count = {}
        for pins, _, ys in self.rows:
            for net in ys:
                count[net] = count.get(net, 0) + 1
        spine = {net for net, n in count.items() if n > 1}
        trunk_x = {}
        for index, entry in enumerate(trunks):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                trunk_x[net] = snap(self.right + TRUNK_GAP + index * PITCH)
        if set(trunk_x) != spine:
            raise SystemExit(f"no trunk for {sorted(spine - set(trunk_x))}, unused {sorted(set(trunk_x) - spine)}")

        # trunks, checked for overlap where two nets share a column
        extent = {}
        for _, _, ys in self.rows:
            for net, y in ys.items():
                if net in spine:
                    low, high = extent.get(net, (y, y))
                    extent[net] = (min(low, y), max(high, y))
        for entry in trunks:
            if isinstance(entry, tuple):
                spans = sorted(extent[net] + (net,) for net in entry)
                for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                    if low - high < PITCH:
                        raise SystemExit(f"trunks {net} and {other} overlap")
        for net, (low, high) in extent.items():
            x = trunk_x[net]
            rect(top, MET2, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

        # tracks from the trunk or the first pin to the last pin, shared tracks checked for overlap
        labelled = set()
        for pins, tracks, ys in self.rows:
            nets = {pin.net for pin in pins}
            if nets != set(ys):
                raise SystemExit(f"channel {tracks}: no track for {sorted(nets - set(ys))}, unused {sorted(set(ys) - nets)}")
            spans = {}
            for pin in pins:
                low, high = spans.get(pin.net, (pin.x, pin.x))
                spans[pin.net] = (min(low, pin.x), max(high, pin.x))
            for net in spine & set(ys):
                spans[net] = (spans[net][0], trunk_x[net])
                via(top, trunk_x[net], ys[net], "met1", "met2")
            for entry in tracks:
                if isinstance(entry, tuple):
                    ordered = sorted(spans[net] + (net,) for net in entry)
                    for (_, high, net), (low, _, other) in zip(ordered, ordered[1:]):
                        if low - high < WIRE + 0.3:
                            raise SystemExit(f"{net} and {other} overlap on their track")
            for net, y in ys.items():
                low, high = spans[net]
                rect(top, MET1, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
                if net in labels and net not in labelled:
                    kit.label(top, net, low, y, "met1")
                    labelled.add(net)
            stubs = sorted((pin.x, min(pin.y, ys[pin.net]), max(pin.y, ys[pin.net]), pin.net) for pin in pins)
            for index, (x, low, high, net) in enumerate(stubs):
                for other_x, other_low, other_high, other in stubs[index + 1:]:
                    if other_x - x >= WIRE + 0.14:
                        break
                    if other != net and other_low < high + 0.47 and low < other_high + 0.47:
                        raise SystemExit(f"stubs of {net} and {other} meet: {(x, low, high)} {(other_x, other_low, other_high)}")
            for pin in pins:
                draw_pin(top, pin.x, pin.y, pin.kind)
                y = ys[pin.net]
                rect(top, MET2, pin.x - WIRE / 2, min(pin.y, y) - WIRE / 2, pin.x + WIRE / 2, max(pin.y, y) + WIRE / 2)
                via(top, pin.x, y, "met1", "met2")
        return labelled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=Path, default=ROOT / "spice" / "atigm_rtrim.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm_core.gds")
    args = parser.parse_args()
    folder = args.output.parent / "atigm_core"

    widths = switch_widths(args.trim)
    cells = kit.generate(folder, {**DEVICES, **trim_devices(widths)})
    devices = {name: Mos(cells[name]) for name in DEVICES}

    library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
    top = library.new_cell("atigm_core")

    # R_B trim array at the bottom; rb and vss leave at its top-left corner
    array = TrimArray(top, cells, widths, 0.0, 0.0)
    rb_x = array.lane_x["left", "rb"]
    height = array.ring[3] + 0.6
    rect(top, MET3, rb_x - 0.15, max(y for _, y in array.lanes["left", "rb"]), rb_x + 0.15, height)
    via(top, rb_x, height, "met2", "met3")
    vss_x = array.ring[0] + RING / 2
    rect(top, MET1, vss_x - 0.145, array.ring[3] - 0.3, vss_x + 0.145, height)
    via(top, vss_x, height, "met1", "met2")
    rows = Rows(top, 0.0)
    rows.block([Pin(rb_x, height, "rb", "met2"), Pin(vss_x, height, "vss", "met2")], height, ["rb", "vss"])

    def mos(kind, d, g, s, b="vss"):
        return Placed(devices[kind], dict(d=d, g=g, s=s, b=b))

    def pmos(kind, d, g, s):
        return mos(kind, d, g, s, "vdd")

    # M1, the replica MR and M2's four units, two fingers each, centred on their middle, and beside
    # them the cascodes in the same order
    m2 = ("unit", "xloop_d2", "nb", "rb")
    order = [m2, m2, ("unit", "xloop_d1", "nb", "vss"), m2, m2, ("unit", "xloop_dr", "tg", "vss")]
    loop = [("unit", "vss", "vss", "vss")] + order + order[::-1] + [("unit", "vss", "vss", "vss")]
    c2 = ("cascode", "pd", "vcn", "xloop_d2")
    order = [c2, c2, ("cascode", "nb", "vcn", "xloop_d1"), c2, c2, ("cascode", "td", "vcn", "xloop_dr")]
    cascodes = [("cascode", "vss", "vss", "vss")] + order + order[::-1] + [("cascode", "vss", "vss", "vss")]
    rows.row([mos(*item) for item in loop + cascodes],
             ["vss", "rb", "nb", "tg", "xloop_d1", "xloop_d2", "xloop_dr", "pd", "vcn", "td"], shared=True)

    # the start-up's NMOS at the left, next to the trunks, so that its sense and kick nets stay short;
    # then the test switch, power-down pull-down on nb and the enable buffer's NMOS
    rows.row([mos("long", "xstartup_ref", "xstartup_ref", "vss"),
              mos("long", "xstartup_sense", "xstartup_ref", "vss"),
              mos("hold", "xstartup_sense", "enb", "vss"),
              mos("gate_n", "xstartup_kick", "xstartup_sense", "vss"),
              mos("gate_n", "xstartup_kick", "enb", "vss"),
              mos("injector", "pg", "xstartup_kick", "vss"),
              mos("long", "xstartup_sense_loop", "xstartup_ref", "vss"),
              mos("hold", "xstartup_sense_loop", "enb", "vss"),
              mos("gate_n", "kick_vcp", "xstartup_sense_loop", "vss"),
              mos("gate_n", "kick_vcp", "enb", "vss"),
              mos("long", "vcp", "kick_vcp", "vss"),
              mos("switch_test", "nb", "tst", "tg"),
              mos("switch_n", "nb", "enb", "vss"),
              mos("gate_n", "xenable_st", "en", "xenable_sn"),
              mos("gate_n", "xenable_sn", "en", "vss"),
              mos("gate_n", "xenable_sn", "xenable_st", "vdd"),
              mos("gate_n", "enbuf", "xenable_st", "vss"),
              mos("gate_n", "enb", "enbuf", "vss")],
             ["vss", "xstartup_ref", "xstartup_sense", "xstartup_kick", "enb", "pg", "xstartup_sense_loop",
              "kick_vcp", "vcp", "nb", "tst", "tg", "en", "xenable_sn", "xenable_st", "vdd", "enbuf"])

    # the start-up's PMOS, then its two sense copies beside MP1 and MP2, which are interdigitated in
    # four fingers each, then the enable buffer's PMOS and the pg pull-up
    p1 = ("mirror", "xloop_p1", "pg", "vdd")
    p2 = ("mirror", "xloop_p2", "pd", "vdd")
    copy = ("mirror", "xstartup_sense", "pg", "vdd")
    flow = ("mirror", "xstartup_flow", "pg", "vdd")
    dummy = ("mirror", "vdd", "vdd", "vdd")
    rows.row([pmos("pullup", "xstartup_ref", "enb", "xstartup_mu"),
              pmos("pullup", "xstartup_mu", "enb", "vdd"),
              pmos("gate_p", "xstartup_kp", "xstartup_sense", "vdd"),
              pmos("gate_p", "xstartup_kick", "enb", "xstartup_kp"),
              pmos("gate_p", "xstartup_lp", "xstartup_sense_loop", "vdd"),
              pmos("gate_p", "kick_vcp", "enb", "xstartup_lp")]
             + [pmos(*item) for item in [dummy, flow, flow, copy, copy, p1, p2, p2, p1, p1, p2, p2, p1, dummy]]
             + [pmos("switch_p", "xenable_st", "en", "xenable_sp"),
                pmos("switch_p", "xenable_sp", "en", "vdd"),
                pmos("switch_p", "xenable_sp", "xenable_st", "vss"),
                pmos("switch_p", "enbuf", "xenable_st", "vdd"),
                pmos("switch_p", "enb", "enbuf", "vdd"),
                pmos("switch_p", "pg", "enbuf", "vdd")],
             ["vdd", "xstartup_ref", "enb", ("xstartup_mu", "xstartup_kp", "xstartup_lp", "xenable_sp"), "xstartup_sense",
              "xstartup_kick", "kick_vcp", "pg", "en", "xenable_st", "vss", "enbuf",
              "xloop_p1", "xloop_p2", "xstartup_flow", "xstartup_sense_loop", "pd", "nb", "vcp"], shared=True)

    # the cascode of the start-up's cascoded copy, then MP1c and MP2c in ten fingers each, wired in
    # the channel below
    c1 = ("mirror_cascode", "nb", "vcp", "xloop_p1")
    c2 = ("mirror_cascode", "pd", "vcp", "xloop_p2")
    cs = ("mirror_cascode", "xstartup_sense_loop", "vcp", "xstartup_flow")
    dummy = ("mirror_cascode", "vdd", "vdd", "vdd")
    rows.row([pmos(*item) for item in [dummy, cs, cs, cs, cs] + [c1, c2, c2, c1] * 5 + [dummy]], None, shared=True,
             start=CASCODE_SHIFT)

    # trunks from the rows outward; nets on rows far apart share a column
    labelled = rows.draw(["vss", "nb", "vdd", "pd", ("rb", "xstartup_sense_loop"), "tg", "pg", "en", "enb",
                          "enbuf", "xenable_st", "vcp", "xstartup_kick", "kick_vcp", "xstartup_ref",
                          "xstartup_sense"], PORTS + PROBES)
    missing = set(PORTS + PROBES) - labelled - {"trim0", "trim1", "trim2", "trim3", "trim4", "rng"}
    if missing:
        raise SystemExit(f"no metal to label {sorted(missing)} on")
    library.add(*top.dependencies(True))
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
