"""The gm reader on the extraction of the drawn macro, and the top cell's labels of the nets it finds by
name, which a layout-fault run keeps where it loses the subcells' labels."""

import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from measure.gm import GmError, locate
from measure.netlist import Netlist

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "atigm.gds"
CONFIG = """kind = "analog"
kit = "sky130"
[library]
cells = ["atigm"]
layout = "build/{cell}.gds"
schematic = "spice/atigm*.spice"
parasitics = "c"
"""
INSTANCE = "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm"


# the nets that the gm reader and the benches find by name, labelled in the macro's top cell
NAMED = ("xcore_xloop_d1", "xcore_xstartup_kick", "kick_vcp", "nb", "enb", "enbuf", "pg")


def top_labels(path):
    """The labels of the top cell of PATH, each on metal drawn in that cell."""
    top = gdstk.read_gds(str(path))["atigm"]
    found = set()
    for label in top.labels:
        x, y = label.origin
        if any((polygon.layer, polygon.datatype) == (label.layer, 20) and polygon.contain(x, y)
               for polygon in top.polygons):
            found.add(label.text)
    return found


def missing(path):
    return sorted(set(NAMED) - top_labels(path))


def extract(tmp_path, gds):
    """The macro extracted by signoff in a copy of the project's schematics."""
    assert shutil.which("signoff"), "signoff is not installed"
    (tmp_path / "build").mkdir()
    shutil.copy(gds, tmp_path / "build" / "atigm.gds")
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "macro.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "extract", "signoff/macro.toml", "atigm"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = tmp_path / "build" / "extracted" / "atigm.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    deck = tmp_path / "top.spice"
    deck.write_text(f'.include "{netlist}"\n{INSTANCE}\n')
    return Netlist(deck)


def test_reader_finds_m1_and_the_injectors_in_the_macro_extraction(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make layout"
    found = locate(extract(tmp_path, GDS))
    assert len(found.fingers) == 2
    assert len(found.injectors) == 2
    assert all(device.path == "xdut" for device in found.fingers + found.injectors)


def test_top_cell_labels_every_net_found_by_name():
    assert GDS.is_file(), f"{GDS} is missing: run make layout"
    assert missing(GDS) == []


@pytest.mark.parametrize("name", ["xcore_xloop_d1", "kick_vcp"])
def test_a_label_left_out_is_missed(tmp_path, name):
    library = gdstk.read_gds(str(GDS))
    top = library["atigm"]
    top.remove(*[label for label in top.labels if label.text == name])
    copy = tmp_path / "atigm.gds"
    library.write_gds(str(copy))
    assert missing(copy) == [name]
