from pathlib import Path

import pytest

from measure import criterion, gm
from measure.netlist import Netlist, NetlistError, mos_devices

CASES = Path(__file__).parent / "cases"


# one walk of the MOS devices

def test_mos_nets_come_in_port_order():
    found = {mos.device.name: mos for mos in mos_devices(Netlist(CASES / "gm_top_extracted.spice"))}
    swapped = found["x2"]
    # ports are named as the top sees them, and the flat core's xloop_d1 compares as xloop.d1
    assert (swapped.drain, swapped.gate, swapped.source, swapped.body) == ("0", "xdut.nb", "xdut.xcore.xloop.d1", "0")
    assert swapped.channel == {"0", "xdut.xcore.xloop.d1"}


def test_resistors_are_not_mos():
    names = {mos.device.name for mos in mos_devices(Netlist(CASES / "gm_top_standin.spice"))}
    assert "xsa4" in names
    assert not any(name.startswith(("xra", "xrb")) for name in names)


@pytest.mark.parametrize("locate, case", [
    (lambda netlist: mos_devices(netlist), "netlist_top_three_nets.spice"),
    (gm.locate, "netlist_top_three_nets.spice"),
    (criterion.locate, "netlist_core_three_nets.spice"),
])
def test_mos_with_three_nets_is_an_error_for_every_reader(locate, case):
    # The bad device sits outside the core, where criterion's search never looks.
    with pytest.raises(NetlistError, match=r"xbad: sky130_fd_pr__[np]fet_01v8(_lvt)? with 3 nets"):
        locate(Netlist(CASES / case))


# a net spelled as the netlist has it

@pytest.mark.parametrize("case, spelling", [("gm_top_extracted.spice", "xdut.xcore.xstartup_kick"),
                                            ("gm_top_standin.spice", "xdut.xcore.xstartup.kick")])
def test_kick_is_spelled_as_the_netlist_has_it(case, spelling):
    assert Netlist(CASES / case).spelled("xdut.xcore.xstartup", "kick") == spelling


def test_net_on_no_device_fails():
    with pytest.raises(NetlistError, match="0 spellings"):
        Netlist(CASES / "gm_top_standin.spice").spelled("xdut.xcore.xstartup", "nokick")
