#!/usr/bin/env python3
"""Assembles the macro atigm from the drawn cells, and atigm_open, the same without the pd-pg strap:
the core at the bottom, a channel of met4 tracks above it, then C1 at the left and the bias
generator with the four sinks at the right, with met3 lanes between them."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
from kit import MET1, MET2, MET3, MET4, VIA2, rect, snap, square, via  # noqa: E402

LANE = 0.9       # met4 tracks of the channel
WIDE = 0.3       # met3 and met4 wires
GAP = 0.6        # between cells and the wiring beside them
SINKS = 4

# channel tracks above the core, from the bottom; pg last, because it goes on up to C1's strap on met4
TRACKS = ["vss", "tg", "tst", "en", "td", "nb", "enb", "pd", "vcp", "vcn", "enbuf", "vdd", "pg"]
# Lanes between C1 and the bias generator, as offsets from C1's right edge. vdd and enbuf run up
# from the core where their tracks start (None), which falls among the lanes.
LANES = {"vss": 0.8, "nb": 1.7, "vdd": None, "enb": 3.5, "pg": 4.4, "vcp": 5.3, "vcn": 6.2,
         "enbuf": None, "nbo": 8.25, "vcs": 9.15}
# core nets to the bias generator; tg, tst and en leave at the left edge, td at the right
TO_BIAS = ["vss", "nb", "enb", "pg", "vcp", "vcn", "enbuf", "vdd"]
LEFT_PINS, RIGHT_PINS = ["tg", "tst", "en"], ["td"]
# pd leaves its track 0.9 um right of its start, where no stub crosses it, because vcn goes up
# 0.65 um to the left of that start
EXITS = {"pd": 82.43}
# from rb's track down to the via at the top of the core's rb lane
RB_DROP = 0.57
# nets that a bench or the gm reader finds by name, labelled again at the top level
PROBES = {"xloop_d1": "xcore_xloop_d1", "xstartup_kick": "xcore_xstartup_kick", "kick_vcp": "kick_vcp", "rb": "rb"}
# atigm_open's pins for the self-trim, at the left edge on their tracks; kick_vcp gets a track of its own
# below pg's, which the closed macro does not have
SEARCH_PINS = ["nb", "enbuf", "kick_vcp"]


def labels(cell):
    """Each label of CELL as {text: (x, y, layer name)}."""
    names = {value: key for key, value in kit.LABELS.items()}
    return {label.text: (label.origin[0], label.origin[1], names[(label.layer, label.texttype)])
            for label in cell.labels}


def read(name):
    path = ROOT / "build" / "layout" / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make layout")
    library = gdstk.read_gds(str(path))
    cell = library[name]
    return cell, labels(cell)


def pin(top, net, x, y, layer, edge):
    """A port: metal from (x, y) out to EDGE, its label there."""
    rect(top, {"met2": MET2, "met3": MET3, "met4": MET4}[layer],
         *((x - WIDE / 2, y, x + WIDE / 2, edge[1]) if edge[0] is None else (x, y - WIDE / 2, edge[0], y + WIDE / 2)))
    kit.label(top, net, *((x, edge[1] - 0.1) if edge[0] is None else (edge[0] + (0.1 if edge[0] < x else -0.1), y)), layer)


def lift(top, x, y, layer):
    """From a core track or lane up to met3. The met2 under via2 keeps the stub's width, clear of the
    stubs beside it."""
    if layer == "met3":
        return
    if layer == "met1":
        via(top, x, y, "met1", "met2")
    rect(top, MET2, x - 0.165, y - 0.185, x + 0.165, y + 0.185)
    square(top, VIA2, x, y, 0.2)
    square(top, MET3, x, y, 0.5)


def build(name, open_loop, cells):
    (core, core_pins), (bias, bias_pins), (c1, _), (sink, sink_pins) = cells
    top = gdstk.Cell(name)

    # core at the origin, channel above it
    top.add(gdstk.Reference(core, (0, 0)))
    (_, bottom), (core_right, core_top) = core.bounding_box()
    tracks = TRACKS[:-1] + ["kick_vcp"] + TRACKS[-1:] if open_loop else TRACKS
    track_y = {net: snap(core_top + 1.0 + index * LANE) for index, net in enumerate(tracks)}
    channel_top = track_y[tracks[-1]] + GAP
    exits = {net: (EXITS.get(net, x), y, layer) for net, (x, y, layer) in core_pins.items()}

    # C1 turned over, so that its pg strap runs along the channel
    (_, _), (c1_width, c1_height) = c1.bounding_box()
    c1_y = snap(channel_top + GAP)
    top.add(gdstk.Reference(c1, (0, c1_y + c1_height), x_reflection=True))
    pg_strap = c1_y + 1.0

    # lanes, then the bias generator and the sinks above it
    lane_x = {net: snap(c1_width + offset) if offset is not None else exits[net][0] for net, offset in LANES.items()}
    (bx0, by0), (bx1, by1) = bias.bounding_box()
    bias_x = snap(max(lane_x.values()) + GAP + 0.3 - bx0)
    bias_y = snap(channel_top + GAP - by0)
    top.add(gdstk.Reference(bias, (bias_x, bias_y)))
    (sx0, sy0), (sx1, sy1) = sink.bounding_box()
    pitch = sx1 - sx0
    first = snap(bias_x + bx0 + ((bx1 - bx0) - SINKS * pitch) / 2 - sx0)
    sink_y = snap(bias_y + by1 + GAP - sy0)
    for index in range(SINKS):
        top.add(gdstk.Reference(sink, (first + index * pitch, sink_y)))
    right = max(core_right, bias_x + bx1)
    height = max(c1_y + c1_height, sink_y + sy1 + GAP)

    # core nets up on met3 to their channel tracks, pg on up to C1's strap on met4, since met3 must
    # keep 1.2 um from C1's bottom plates
    for net in tracks:
        x, y, layer = exits[net]
        lift(top, x, y, layer)
        rect(top, MET3, x - WIDE / 2, min(y, track_y[net]) - 0.25, x + WIDE / 2, max(y, track_y[net]) + 0.25)
        via(top, x, track_y[net], "met3", "met4")
    x = exits["pg"][0]
    rect(top, MET4, x - WIDE / 2, track_y["pg"], x + WIDE / 2, pg_strap)

    # channel tracks to their lanes, to pg, or out to pins
    for net in tracks:
        x, y = exits[net][0], track_y[net]
        if net in TO_BIAS and lane_x[net] != x:
            rect(top, MET4, min(x, lane_x[net]) - 0.25, y - WIDE / 2, max(x, lane_x[net]) + 0.25, y + WIDE / 2)
            via(top, lane_x[net], y, "met3", "met4")
        if net == "pd" and not open_loop:
            rect(top, MET4, exits["pg"][0] - 0.25, y - WIDE / 2, x + 0.25, y + WIDE / 2)
            via(top, exits["pg"][0], y, "met3", "met4")
        if net in LEFT_PINS or (open_loop and net in ["pg"] + SEARCH_PINS):
            pin(top, net, x, y, "met4", (0.0, None))
        if net in RIGHT_PINS or (open_loop and net == "pd"):
            pin(top, net, x, y, "met4", (right, None))

    # bias generator ports on met1 at the left end of their tracks
    spans = {net: [track_y[net]] if net in TRACKS else [] for net in LANES}
    for net in ("vdd", "enbuf"):
        spans[net].append(exits[net][1])
    for net in LANES:
        if net in bias_pins:
            bx, by, _ = bias_pins[net]
            y = bias_y + by
            via(top, lane_x[net], y, "met1", "met3")
            rect(top, MET1, lane_x[net], y - 0.165, bias_x + bx + 0.3, y + 0.165)
            spans[net].append(y)

    # sinks' straps from the lanes: vss on met1, nbo on met2, vcs on met3
    for net, layer in (("vss", MET1), ("nbo", MET2), ("vcs", MET3)):
        y = sink_y + sink_pins[net][1]
        if layer != MET3:
            via(top, lane_x[net], y, "met1" if layer == MET1 else "met2", "met3")
        rect(top, layer, lane_x[net], y - 0.165, first + sx0 + 0.3, y + 0.165)
        spans[net].append(y)

    # vdd across on met4 and down onto C1's bottom-plate sheet along its top edge, where C1 has no top
    # plate, and up to its pin
    sheet_x = c1_width - 1.0
    sheet_y = snap(c1_y + c1_height - 1.0)
    via(top, sheet_x, sheet_y, "met3", "met4")
    via(top, lane_x["vdd"], sheet_y, "met3", "met4")
    rect(top, MET4, sheet_x, sheet_y - WIDE / 2, lane_x["vdd"], sheet_y + WIDE / 2)
    spans["vdd"].append(height)
    for net in LANES:
        low, high = min(spans[net]), max(spans[net])
        rect(top, MET3, lane_x[net] - WIDE / 2, low - 0.25, lane_x[net] + WIDE / 2, high + (0.25 if net != "vdd" else 0))
    kit.label(top, "vdd", lane_x["vdd"], height - 0.1, "met3")
    for index in range(SINKS):
        x, y, _ = sink_pins["iout"]
        pin(top, f"iout{index}", first + index * pitch + x, sink_y + y, "met2", (None, height))

    # vss pin at the left end of its track; trim and range pins at the bottom on the core's gate lanes
    rect(top, MET4, 0.0, track_y["vss"] - WIDE / 2, exits["vss"][0], track_y["vss"] + WIDE / 2)
    kit.label(top, "vss", 0.1, track_y["vss"], "met4")
    for net in ("trim0", "trim1", "trim2", "trim3", "trim4", "rng"):
        x, y, _ = core_pins[net]
        rect(top, MET3, x - 0.15, bottom, x + 0.15, y)
        kit.label(top, net, x, bottom + 0.1, "met3")
    if open_loop:
        # rb from its track down onto the top of the core's rb lane, and out at the left edge
        x, y, _ = core_pins["rb"]
        lift(top, x, y, "met1")
        rect(top, MET3, x - 0.25, y - RB_DROP, x + 0.25, y)
        rect(top, MET3, 0.0, y - WIDE / 2, x, y + WIDE / 2)
        kit.label(top, "rb", 0.1, y, "met3")

    # nets found by name, labelled in this cell on a square of their own metal
    for net, text in PROBES.items():
        if open_loop and net in ("rb", "kick_vcp"):
            continue
        x, y, layer = core_pins[net]
        kit.square(top, MET1, x, y, 0.33)
        kit.label(top, text, x, y, "met1")
    for net in ("enb", "vcn", "vcp") + (() if open_loop else ("nb",)):
        kit.label(top, net, exits[net][0], track_y[net], "met4")
    for net in ("nbo", "vcs") + (() if open_loop else ("enbuf",)):
        kit.label(top, net, lane_x[net], max(spans[net]), "met3")
    if not open_loop:
        kit.label(top, "pg", exits["pg"][0], track_y["pg"], "met4")
    return top


def write_lef(gds, name):
    """Magic's LEF of the macro, with the subcircuit's ports as pins in their order."""
    ports = (ROOT / "spice" / f"{name}.spice").read_text().split(f".subckt {name} ")[1].splitlines()[0].split()
    lef = gds.with_suffix(".lef")
    result = kit.magic("lef.tcl", LEF_GDS=str(gds), LEF_CELL=name, LEF_OUT=str(lef), LEF_PORTS=" ".join(ports))
    if result.returncode != 0 or not lef.is_file() or lef.read_text().count("\n  PIN ") != len(ports):
        raise SystemExit(f"magic did not write {lef} with {len(ports)} pins:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    print(f"wrote {lef}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout" / "atigm.gds")
    args = parser.parse_args()
    cells = [read(name) for name in ("atigm_core", "atigm_casbias", "atigm_c1", "atigm_sink")]
    for name, open_loop in (("atigm", False), ("atigm_open", True)):
        top = build(name, open_loop, cells)
        library = gdstk.Library("atigm", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        output = args.output.with_name(f"{name}.gds")
        library.write_gds(str(output))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
        write_lef(output, name)


if __name__ == "__main__":
    main()
