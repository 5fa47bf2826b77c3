#!/usr/bin/env python3
"""Draws atigm_core from the kit's generated devices in matched rows, wired by met1 tracks in a
channel above each row, met2 stubs down to the device terminals and met2 trunks on the left."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rtrim  # noqa: E402

MAGICRC = "{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"

# kit layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL = (68, 5)

# wiring
WIRE = 0.33      # met1 tracks and met2 stubs, also the pad around a 0.15 um via
PITCH = 0.66     # between tracks and between trunks
GAP = 0.6        # from a row to its channel and from a channel to the next row
SPACE = 0.6      # between devices that share no guard ring
TRUNK_GAP = 1.0  # from the first trunk to the rows

PORTS = "vdd vss en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp".split()
# nets that a bench probes, labelled as extraction names them
PROBES = ["xloop_d1", "xstartup_kick", "xstartup_kick_vcp"]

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
    "unit_a": dict(generator=rtrim.DEVICE, w=rtrim.UNIT_WIDTH, l=rtrim.UNIT_LENGTH_A),
    "unit_b": dict(generator=rtrim.DEVICE, w=rtrim.UNIT_WIDTH, l=rtrim.UNIT_LENGTH_B),
}


def generate(folder, devices):
    """Runs the kit's generators in Magic and reads back one cell for each device."""
    (folder / "devices").mkdir(parents=True, exist_ok=True)
    lines = []
    for name, spec in devices.items():
        params = " ".join(f"{key} {value}" for key, value in spec.items() if key != "generator")
        lines.append(f"{name} {spec['generator']} {params}")
    (folder / "devices.txt").write_text("\n".join(lines) + "\n")
    rc = MAGICRC.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(ROOT / "layout" / "devices.tcl")],
                            env={**os.environ, "LAYOUT_DIR": str(folder)}, capture_output=True, text=True)
    cells = {}
    for name in devices:
        path = folder / "devices" / f"{name}.gds"
        if result.returncode != 0 or not path.is_file():
            raise SystemExit(f"magic did not write {path}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
        top = gdstk.read_gds(str(path)).top_level()[0]
        cells[name] = top.references[0].cell
    return cells


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def left_edge(intervals):
    """Tracks by the left-edge rule: intervals {net: (low, high)} taken by their low ends, each on
    the first track whose last wire ends a wire and a space before it. Returns ({net: track}, tracks)."""
    ends, slots = [], {}
    for net in sorted(intervals, key=lambda net: (intervals[net][0], net)):
        low, high = intervals[net]
        for slot, end in enumerate(ends):
            if end + WIRE + 0.3 < low:
                break
        else:
            slot = len(ends)
            ends.append(None)
        ends[slot] = high
        slots[net] = slot
    return slots, len(ends)


@dataclass
class Pin:
    x: float
    y: float
    net: str
    kind: str   # the layer that the device offers there: li, met1 or met2


class Device:
    """One generated device cell with its terminals, in the cell's own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        taps = sorted((b for b in boxes(cell, TAP) if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
        left = taps[0]
        self.ring_x = (left[0][0] + left[1][0]) / 2
        self.ring_top = snap(max(b[1][1] for b in boxes(cell, TAP)) - 0.085)
        self.extra = []
        self.bars = []

    @property
    def width(self):
        return self.x1 - self.x0


class Mos(Device):
    def __init__(self, cell):
        super().__init__(cell)
        (dx0, dy0), (dx1, dy1) = boxes(cell, DIFF)[0]
        metal = boxes(cell, MET1)
        strips = sorted((b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0] and b[0][1] < dy1), key=lambda b: b[0][0])
        self.strips = [(b[0][0] + b[1][0]) / 2 for b in strips]
        top = [b for b in metal if b[0][1] > dy1]
        bottom = [b for b in metal if b[1][1] < dy0]
        self.gate_y = snap((top[0][0][1] + top[0][1][1]) / 2)
        self.terminals = {"b": (self.ring_x, 0.0, "li")}
        if len(self.strips) == 2:
            self.terminals.update(s=(self.strips[0], 0.0, "met1"), d=(self.strips[1], 0.0, "met1"),
                                  g=(0.0, self.gate_y, "met1"))
            return

        # Fingers: sources and drains gathered on met2 bars that leave at the sides, and the gate
        # contacts, which alternate top and bottom, joined on met1 around the right-hand side. The
        # gate's pad sits 0.05 um up so that it keeps clear of the strips below.
        height = dy1 - dy0
        source_y, drain_y = snap(dy0 + height / 4), snap(dy1 - height / 4)
        source_x, drain_x = dx0 - 0.25, dx1 + 0.25
        sources, drains = self.strips[0::2], self.strips[1::2]
        for x in sources:
            self.extra += [(MET1, x, source_y), (VIA, x, source_y)]
        for x in drains:
            self.extra += [(MET1, x, drain_y), (VIA, x, drain_y)]
        self.bars = [(MET2, source_x - WIRE / 2, source_y - WIRE / 2, sources[-1] + WIRE / 2, source_y + WIRE / 2),
                     (MET2, drains[0] - WIRE / 2, drain_y - WIRE / 2, drain_x + WIRE / 2, drain_y + WIRE / 2)]
        side = dx1 + 0.16
        for contacts in (top, bottom):
            low = min(b[0][1] for b in contacts)
            high = max(b[1][1] for b in contacts)
            self.bars.append((MET1, min(b[0][0] for b in contacts), low, side + WIRE, high))
        self.bars.append((MET1, side, min(b[0][1] for b in bottom), side + WIRE, max(b[1][1] for b in top)))
        self.terminals = {"s": (source_x, source_y, "met2"), "d": (drain_x, drain_y, "met2"),
                          "g": (0.5, snap(self.gate_y + 0.05), "met1"), "b": (-0.5, self.ring_top, "li")}


class Resistor(Device):
    def __init__(self, cell):
        super().__init__(cell)
        pads = sorted(boxes(cell, MET1), key=lambda b: b[0][1])
        self.terminals = {"r1": (1.2, snap((pads[0][0][1] + pads[0][1][1]) / 2), "met1"),
                          "r0": (-1.2, snap((pads[1][0][1] + pads[1][1][1]) / 2), "met1"),
                          "b": (self.ring_x, 0.0, "li")}


@dataclass
class Placed:
    device: Device
    nets: dict
    name: str = ""
    x: float = 0.0
    y: float = 0.0


def draw_pin(top, x, y, kind):
    if kind == "li":
        square(top, MCON, x, y, 0.17)
        rect(top, MET1, x - 0.145, y - WIRE / 2, x + 0.145, y + WIRE / 2)
    if kind in ("li", "met1"):
        square(top, VIA, x, y, 0.15)
        if kind == "met1":
            square(top, MET1, x, y, WIRE)
    square(top, MET2, x, y, WIRE)


class Layout:
    def __init__(self, top):
        self.top = top
        self.rows = []        # (devices, pins, x span of each net, bottom of the channel)
        self.y = 0.0

    def row(self, items, shared=False):
        """Places ITEMS left to right from x = 0 above the last channel. Identical neighbours with
        SHARED set overlap their guard rings. Resistors never do, because their implant (rpm) needs
        0.84 um of space."""
        x = 0.0
        previous = None
        for item in items:
            device = item.device
            if previous is None:
                x = -device.x0
            elif shared and previous.device is device and isinstance(device, Mos):
                x += -2 * device.ring_x
            else:
                x += previous.device.x1 + SPACE - device.x0
            item.x = x
            previous = item
        bottom = self.y + GAP
        height = max(item.device.y1 - item.device.y0 for item in items)
        pins = []
        for item in items:
            device = item.device
            item.y = snap(bottom - device.y0 + (height - (device.y1 - device.y0)) / 2)
            item.x = snap(item.x)
            for terminal, net in item.nets.items():
                px, py, kind = device.terminals[terminal]
                pins.append(Pin(snap(item.x + px), snap(item.y + py), net, kind))
        self.y = bottom + height
        spans = {}
        for pin in pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        self.rows.append((items, pins, spans, self.y + GAP))

    def route(self, labels):
        """Channel tracks by the left-edge rule, then every row moved up by the channels below it."""
        rows = self.rows
        count = {}
        for _, pins, spans, _ in rows:
            for net in spans:
                count[net] = count.get(net, 0) + 1
        spine = {net for net, n in count.items() if n > 1 or net in labels}
        for _, pins, spans, _ in rows:
            for net, (low, high) in spans.items():
                if net not in spine and low == high and sum(pin.net == net for pin in pins) < 2:
                    raise SystemExit(f"net {net} has one pin")

        # channel tracks, then the rows' final heights
        placed_rows = []
        for items, pins, spans, channel in rows:
            # spine nets run the whole channel, so they take the first tracks
            intervals = {net: (-1e9 if net in spine else low, high) for net, (low, high) in spans.items()}
            assignment, used = left_edge(intervals)
            placed_rows.append((items, pins, spans, channel, assignment, used))

        # rows were placed on channels of no height; move each row up by the channels below it
        extra = 0.0
        final = []
        for items, pins, spans, channel, assignment, used in placed_rows:
            if extra:
                for item in items:
                    item.y = snap(item.y + extra)
                for pin in pins:
                    pin.y = snap(pin.y + extra)
            channel_y = channel + extra + WIRE / 2
            ys = {net: snap(channel_y + slot * PITCH) for net, slot in assignment.items()}
            final.append((items, pins, spans, ys))
            extra += used * PITCH + GAP
        return final, spine

    def draw(self, final, spine, labels):
        top = self.top
        for items, pins, spans, ys in final:
            for item in items:
                device = item.device
                top.add(gdstk.Reference(device.cell, (item.x, item.y)))
                for layer, px, py in device.extra:
                    if layer == VIA:
                        square(top, VIA, item.x + px, item.y + py, 0.15)
                        square(top, MET2, item.x + px, item.y + py, WIRE)
                    else:
                        square(top, layer, item.x + px, item.y + py, WIRE)
                for layer, bx0, by0, bx1, by1 in device.bars:
                    rect(top, layer, item.x + bx0, item.y + by0, item.x + bx1, item.y + by1)
            if any(item.device.cell.name.startswith("sky130_fd_pr__pfet") for item in items):
                low = min(item.y + item.device.y0 for item in items)
                high = max(item.y + item.device.y1 for item in items)
                rect(top, NWELL, min(item.x + item.device.x0 for item in items), low,
                     max(item.x + item.device.x1 for item in items), high)

        # trunks: one column for each spine net's span of channels, packed by the left-edge rule
        extent = {}
        for _, _, _, ys in final:
            for net, y in ys.items():
                if net in spine:
                    low, high = extent.get(net, (y, y))
                    extent[net] = (min(low, y), max(high, y))
        columns, _ = left_edge(extent)
        trunk_x = {net: round(-TRUNK_GAP - slot * PITCH, 3) for net, slot in columns.items()}
        for net, (low, high) in extent.items():
            x = trunk_x[net]
            rect(top, MET2, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

        labelled = set()
        for items, pins, spans, ys in final:
            for net, y in ys.items():
                low, high = spans[net]
                if net in spine:
                    low = trunk_x[net]
                    square(top, VIA, low, y, 0.15)
                    if net in labels and net not in labelled:
                        top.add(gdstk.Label(net, (low, y), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
                        labelled.add(net)
                rect(top, MET1, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
            for pin in pins:
                draw_pin(top, pin.x, pin.y, pin.kind)
                y = ys[pin.net]
                rect(top, MET2, pin.x - WIRE / 2, pin.y - WIRE / 2, pin.x + WIRE / 2, y + WIRE / 2)
                square(top, VIA, pin.x, y, 0.15)
        missing = set(labels) - labelled
        if missing:
            raise SystemExit(f"no metal to label {sorted(missing)} on")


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
            switches.append((name, nodes[0], nodes[1], nodes[2], len(units)))
    return units, switches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=Path, default=ROOT / "spice" / "atigm_rtrim.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm_core.gds")
    args = parser.parse_args()
    folder = args.output.parent

    widths = switch_widths(args.trim)
    per_row = 11
    specs = dict(DEVICES)
    for name, width in widths.items():
        finger = round(width / rtrim.SWITCH_FINGERS, 2)
        specs[name] = dict(generator="sky130_fd_pr__nfet_01v8", w=finger, l=rtrim.SWITCH_LENGTH, nf=rtrim.SWITCH_FINGERS)
    cells = generate(folder, specs)
    devices = {name: (Resistor if name.startswith("unit_") else Mos)(cell) for name, cell in cells.items()}

    library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
    top = library.new_cell("atigm_core")
    layout = Layout(top)

    def mos(kind, d, g, s, b="vss"):
        return Placed(devices[kind], dict(d=d, g=g, s=s, b=b))

    def pmos(kind, d, g, s):
        return mos(kind, d, g, s, "vdd")

    # R_B trim array: rows of strings A and B interleaved, a dummy at each end, each switch at the
    # end of the row that holds the middle of its segment
    def rtrim_net(net):
        return net if net in ("rb", "vss", "rng") or net.startswith("trim") else f"xrtrim_{net}"

    strings = {prefix: trim_units(prefix, widths[f"xs{prefix}1"], "vss" if prefix == "a" else "bbot")
               for prefix in "ab"}
    for index in range((len(strings["a"][0]) + per_row - 1) // per_row):
        for prefix in "ab":
            units, switches = strings[prefix]
            unit = devices[f"unit_{prefix}"]
            dummy = Placed(unit, dict(r0="vss", r1="vss", b="vss"))
            row = [dummy]
            for name, upper, lower in units[index * per_row:(index + 1) * per_row]:
                row.append(Placed(unit, dict(r0=rtrim_net(upper), r1=rtrim_net(lower), b="vss"), name))
            row.append(Placed(unit, dict(r0="vss", r1="vss", b="vss")))
            for name, drain, gate, source, end in switches:
                start = max(i for i, u in enumerate(units) if u[1] == drain)
                if (start + end) // 2 // per_row == index:
                    row.append(mos(name, rtrim_net(drain), gate, rtrim_net(source)))
            if prefix == "b" and index == len(units) // per_row - (len(units) % per_row == 0):
                row.append(mos("xsrng", "xrtrim_bbot", "rng", "vss"))
            layout.row(row, shared=True)

    # M1, the replica MR and M2's four units, two fingers each, centred on the row's middle
    m2 = ("unit", "xloop_d2", "nb", "rb")
    order = [m2, m2, ("unit", "xloop_d1", "nb", "vss"), m2, m2, ("unit", "xloop_dr", "tg", "vss")]
    order = order + order[::-1]
    dummy = ("unit", "vss", "vss", "vss")
    layout.row([mos(*item) for item in [dummy] + order + [dummy]], shared=True)

    # cascodes in the same order
    c2 = ("cascode", "pd", "vcn", "xloop_d2")
    order = [c2, c2, ("cascode", "nb", "vcn", "xloop_d1"), c2, c2, ("cascode", "td", "vcn", "xloop_dr")]
    order = order + order[::-1]
    dummy = ("cascode", "vss", "vss", "vss")
    layout.row([mos(*item) for item in [dummy] + order + [dummy]], shared=True)

    # the start-up's NMOS at the left, next to the trunks, so that its sense and kick nets stay short;
    # then the test switch, power-down pull-down on nb and the enable buffer's NMOS
    layout.row([mos("long", "xstartup_ref", "xstartup_ref", "vss"),
                mos("long", "xstartup_sense", "xstartup_ref", "vss"),
                mos("hold", "xstartup_sense", "enb", "vss"),
                mos("gate_n", "xstartup_kick", "xstartup_sense", "vss"),
                mos("gate_n", "xstartup_kick", "enb", "vss"),
                mos("injector", "pg", "xstartup_kick", "vss"),
                mos("long", "xstartup_sense_loop", "xstartup_ref", "vss"),
                mos("hold", "xstartup_sense_loop", "enb", "vss"),
                mos("gate_n", "xstartup_kick_vcp", "xstartup_sense_loop", "vss"),
                mos("gate_n", "xstartup_kick_vcp", "enb", "vss"),
                mos("long", "vcp", "xstartup_kick_vcp", "vss"),
                mos("switch_test", "nb", "tst", "tg"),
                mos("switch_n", "nb", "enb", "vss"),
                mos("gate_n", "xenable_st", "en", "xenable_sn"),
                mos("gate_n", "xenable_sn", "en", "vss"),
                mos("gate_n", "xenable_sn", "xenable_st", "vdd"),
                mos("gate_n", "enbuf", "xenable_st", "vss"),
                mos("gate_n", "enb", "enbuf", "vss")])

    # the start-up's PMOS, then its two sense copies beside MP1 and MP2, which are interdigitated in
    # four fingers each, then the enable buffer's PMOS and the pg pull-up
    p1 = ("mirror", "xloop_p1", "pg", "vdd")
    p2 = ("mirror", "xloop_p2", "pd", "vdd")
    copy = ("mirror", "xstartup_sense", "pg", "vdd")
    flow = ("mirror", "xstartup_flow", "pg", "vdd")
    dummy = ("mirror", "vdd", "vdd", "vdd")
    layout.row([pmos("pullup", "xstartup_ref", "enb", "xstartup_mu"),
                pmos("pullup", "xstartup_mu", "enb", "vdd"),
                pmos("gate_p", "xstartup_kp", "xstartup_sense", "vdd"),
                pmos("gate_p", "xstartup_kick", "enb", "xstartup_kp"),
                pmos("gate_p", "xstartup_lp", "xstartup_sense_loop", "vdd"),
                pmos("gate_p", "xstartup_kick_vcp", "enb", "xstartup_lp")]
               + [pmos(*item) for item in [dummy, flow, flow, copy, copy, p1, p2, p2, p1, p1, p2, p2, p1, dummy]]
               + [pmos("switch_p", "xenable_st", "en", "xenable_sp"),
                  pmos("switch_p", "xenable_sp", "en", "vdd"),
                  pmos("switch_p", "xenable_sp", "xenable_st", "vss"),
                  pmos("switch_p", "enbuf", "xenable_st", "vdd"),
                  pmos("switch_p", "enb", "enbuf", "vdd"),
                  pmos("switch_p", "pg", "enbuf", "vdd")], shared=True)

    # the cascode of the start-up's cascoded copy, then MP1c and MP2c in ten fingers each
    c1 = ("mirror_cascode", "nb", "vcp", "xloop_p1")
    c2 = ("mirror_cascode", "pd", "vcp", "xloop_p2")
    cs = ("mirror_cascode", "xstartup_sense_loop", "vcp", "xstartup_flow")
    dummy = ("mirror_cascode", "vdd", "vdd", "vdd")
    layout.row([pmos(*item) for item in [dummy, cs, cs, cs, cs] + [c1, c2, c2, c1] * 5 + [dummy]], shared=True)

    labels = PORTS + PROBES
    final, spine = layout.route(labels)
    layout.draw(final, spine, labels)
    library.add(*top.dependencies(True))
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
