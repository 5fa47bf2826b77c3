#!/usr/bin/env python3
"""Types out spice/atigm_rtrim.spice, the R_B trim array, from one res_high_po unit and the switch size."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "spice" / "atigm_rtrim.spice"
LIB = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

# The layout draws each unit with the kit's res_high_po generator, which makes a 5.73 um wide
# resistor a res_high_po_5p73 with l on a 0.01 um grid, so the schematic uses that device too.
DEVICE = "sky130_fd_pr__res_high_po_5p73"
UNIT_WIDTH = 5.73
LENGTH_GRID = 0.01

# res_high_po_5p73 at tt, both heads and then the body per um of length, fitted to ngspice runs at
# l = 1.23 and 1.77 with 0.1 V across. The model's rcon and rsheet alone come out 3 % low.
HEAD = 72.77
BODY = 56.63

# unit of string A, one LSB. Its width keeps the head's mismatch small.
UNIT_OHMS_A = 167.8

# String A at code 16 is 40 fixed units plus segments 8, 4, 2 and 1 (one LSB is 1.8 %).
FIXED_UNITS = 40
BITS = (1, 2, 4, 8, 16)

# Each segment carries its weight plus one switch on-resistance, made as ten units in parallel.
SHIM_PARALLEL = 10

# B = alpha * A, set from the typical runs so that both ranges centre at code 16
ALPHA = 0.82

SWITCH_LENGTH = 0.15
# drawn as fingers of one width on the 0.01 um grid
SWITCH_FINGERS = 16
# switch on-resistance is sized at its worst case (ss, 85 C, 1.62 V), source near 0.2 V
SWITCH_CORNER = ("ss", 85, 1.62, 0.2)


def unit_ohms(length):
    return HEAD + BODY * length


def length_for(ohms):
    """The length on the layout's grid that comes nearest to OHMS."""
    return round(round((ohms - HEAD) / BODY / LENGTH_GRID) * LENGTH_GRID, 2)


UNIT_LENGTH_A = length_for(UNIT_OHMS_A)
UNIT_LENGTH_B = length_for(ALPHA * unit_ohms(UNIT_LENGTH_A))


def drawn_width(width):
    """Total width of a switch drawn as SWITCH_FINGERS fingers on the 0.01 um grid."""
    return SWITCH_FINGERS * round(width / SWITCH_FINGERS, 2)


def switch_ohm_um(workdir):
    """On-resistance times width of nfet_01v8 at L = 0.15 at the switch corner, from one ngspice run."""
    corner, temp, vdd, source = SWITCH_CORNER
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = workdir / "ron.txt"
    deck = workdir / "ron.sp"
    deck.write_text("\n".join([
        "Trim switch on-resistance",
        f".lib {LIB.format(pdk=pdk)} {corner}",
        f".temp {temp}",
        f"vg g 0 {vdd}",
        f"vs s 0 {source}",
        f"vd d s 0.01",
        f"xm d g s 0 sky130_fd_pr__nfet_01v8 w=10 l={SWITCH_LENGTH} ad=2.9 as=2.9 pd=20.58 ps=20.58",
        ".control", "set num_threads=1", "op", f"wrdata {out} i(vd)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    current = abs(float(out.read_text().split()[1]))
    if not current > 0:
        raise RuntimeError(f"{out}: no switch current")
    return 0.01 / current * 10


def string(name, length, switch_width, bottom):
    """One string: fixed part, then segments 16, 8, 4, 2, 1 from rb down, each shunted by its switch."""
    unit = f"vss {DEVICE} w={UNIT_WIDTH} l={length:.2f}"
    diffusion = 0.29 * switch_width
    switch = (f"sky130_fd_pr__nfet_01v8 w={switch_width:.2f} l={SWITCH_LENGTH} "
              f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * (switch_width + 0.29):.2f} ps={2 * (switch_width + 0.29):.2f}")
    lines = [f"* string {name.upper()}, fixed part"]
    nodes = ["rb"] + [f"{name}f{index}" for index in range(1, FIXED_UNITS)] + [f"{name}16"]
    lines += [f"xr{name}f{index} {nodes[index]} {nodes[index + 1]} {unit}" for index in range(FIXED_UNITS)]

    for weight in reversed(BITS):
        top = f"{name}{weight}"
        low = f"{name}{weight // 2}" if weight > 1 else bottom
        chain = [top] + [f"{top}_{index}" for index in range(1, weight + 1)]
        lines.append(f"* segment {weight}, switch on trim{BITS.index(weight)}")
        lines += [f"xr{top}_{index} {chain[index]} {chain[index + 1]} {unit}" for index in range(weight)]
        lines += [f"xr{top}s{index} {chain[-1]} {low} {unit}" for index in range(SHIM_PARALLEL)]
        lines.append(f"xs{top} {top} trim{BITS.index(weight)} {low} vss {switch}")
    return lines


def netlist(ron_um):
    unit_a = unit_ohms(UNIT_LENGTH_A)
    unit_b = unit_ohms(UNIT_LENGTH_B)
    width_a = drawn_width(ron_um / (unit_a / SHIM_PARALLEL))
    width_b = drawn_width(ron_um / (unit_b / SHIM_PARALLEL))
    code16 = unit_a * (FIXED_UNITS + 15 + 5 / SHIM_PARALLEL)
    lines = [
        "* R_B trim array, typed out by scripts/rtrim.py; do not edit",
        f"* unit {unit_a:.1f} ohm (A) and {unit_b:.1f} ohm (B) at tt, code 16 of A {code16:.0f} ohm,",
        f"* LSB {100 * unit_a / code16:.2f} % of code 16, switch {ron_um:.0f} ohm um at ss 85 C 1.62 V",
        "",
        ".subckt atigm_rtrim rb vss rng trim0 trim1 trim2 trim3 trim4",
        *string("a", UNIT_LENGTH_A, width_a, "vss"),
        "",
        "* string B joins in the 200 uS range through its own switch on rng",
        *string("b", UNIT_LENGTH_B, width_b, "bbot"),
        f"xsrng bbot rng vss vss sky130_fd_pr__nfet_01v8 w={width_b:.2f} l={SWITCH_LENGTH} "
        f"ad={0.29 * width_b:.3f} as={0.29 * width_b:.3f} pd={2 * (width_b + 0.29):.2f} ps={2 * (width_b + 0.29):.2f}",
        ".ends atigm_rtrim",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ron-ohm-um", type=float, help="skip the ngspice run and use this on-resistance")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    ron = args.ron_ohm_um
    if ron is None:
        with tempfile.TemporaryDirectory() as folder:
            ron = switch_ohm_um(Path(folder))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(ron))
    print(f"wrote {args.output}: switch {ron:.0f} ohm um")


if __name__ == "__main__":
    main()
