"""Small drawing helpers shared by the layout scripts: the kit's layers, rectangles, vias, labels
and the calls of Magic, for the kit's device generators and for a macro's LEF."""

import os
import subprocess
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
MAGICRC = "{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"

# kit layers
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
PSDM, NPC, RPM = (94, 20), (95, 20), (86, 20)
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and the metal square around it on each side of the cut; the met3 square meets met3's
# minimum area on its own
CUTS = {
    "li": (MCON, 0.17, (LI, 0.17 + 0.16), (MET1, 0.17 + 0.12)),
    "met1": (VIA1, 0.15, (MET1, 0.33), (MET2, 0.33)),
    "met2": (VIA2, 0.2, (MET2, 0.37), (MET3, 0.5)),
    "met3": (VIA3, 0.2, (MET3, 0.5), (MET4, 0.5)),
}
ORDER = ["li", "met1", "met2", "met3", "met4"]


def generate(folder, devices):
    """Runs the kit's generators in Magic, DEVICES {name: dict(generator=..., key=value, ...)},
    and returns {name: device cell} read back from the GDS that Magic writes into FOLDER."""
    folder = Path(folder)
    (folder / "devices").mkdir(parents=True, exist_ok=True)
    lines = []
    for name, spec in devices.items():
        params = " ".join(f"{key} {value}" for key, value in spec.items() if key != "generator")
        lines.append(f"{name} {spec['generator']} {params}")
    (folder / "devices.txt").write_text("\n".join(lines) + "\n")
    result = magic("devices.tcl", LAYOUT_DIR=str(folder))
    cells = {}
    for name in devices:
        path = folder / "devices" / f"{name}.gds"
        if result.returncode != 0 or not path.is_file():
            raise SystemExit(f"magic did not write {path}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
        top = gdstk.read_gds(str(path)).top_level()[0]
        cells[name] = top.references[0].cell
    return cells


def magic(script, **env):
    """Runs SCRIPT of this folder in Magic in batch with the kit's setup, ENV added to the environment."""
    rc = MAGICRC.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(HERE / script)],
                          env={**os.environ, **env}, capture_output=True, text=True)


def boxes(cell, layer):
    """Bounding boxes of CELL's own shapes on LAYER."""
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high):
    """The cuts and metal squares that join layer LOW to layer HIGH at (x, y), e.g. via(c, x, y, "li", "met2")."""
    for name in ORDER[ORDER.index(low):ORDER.index(high)]:
        cut, size, (below, pad_below), (above, pad_above) = CUTS[name]
        square(cell, cut, x, y, size)
        square(cell, below, x, y, pad_below)
        square(cell, above, x, y, pad_above)


def label(cell, text, x, y, layer="met1"):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))
