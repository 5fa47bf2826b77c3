import shutil
import subprocess
from pathlib import Path

import pytest

from measure.gm import GmError, check_log, locate
from measure.netlist import Netlist, NetlistError, normal

CASES = Path(__file__).parent / "cases"


def probe(name):
    return locate(Netlist(CASES / name))


# M1 by its nets

def test_both_fingers_of_the_stand_in_are_found():
    found = probe("gm_top_standin.spice")
    assert sorted(device.instance for device in found.fingers) == ["xdut.xcore.xloop.xm1a", "xdut.xcore.xloop.xm1b"]
    assert sorted(device.instance for device in found.injectors) == ["xdut.xcore.xstartup.xmi1",
                                                                     "xdut.xcore.xstartup.xmi2"]
    assert found.gm_columns == ["@m.xdut.xcore.xloop.xm1a.msky130_fd_pr__nfet_01v8[gm]",
                                "@m.xdut.xcore.xloop.xm1b.msky130_fd_pr__nfet_01v8[gm]"]


def test_fingers_are_summed():
    found = probe("gm_top_standin.spice")
    # gm of each finger, their drain currents, then both injectors
    assert found.read([40e-6, 70e-6, 5e-6, 6e-6, 1e-12, 1e-12]) == pytest.approx(110e-6)
    assert found.read([70e-6, 40e-6, 6e-6, 5e-6, 1e-12, 1e-12]) == pytest.approx(110e-6)


def test_sense_device_on_nb_and_vss_is_not_m1():
    # The sense device comes first and has M1's size, gate and source, but its own drain.
    found = probe("gm_top_extracted.spice")
    assert sorted(device.name for device in found.fingers) == ["x1", "x2"]
    assert [device.name for device in found.injectors] == ["x7", "x10"]


def test_standin_sense_device_is_not_m1():
    found = probe("gm_top_standin.spice")
    assert "xdut.xcore.xstartup.xms" not in [device.instance for device in found.fingers]


@pytest.mark.parametrize("other", ["xloop_d1", "xloop/d1", "XLOOP.D1"])
def test_net_separators_compare_equal(other):
    assert normal(other) == normal("xloop.d1")
    assert normal(other) != normal("xloop.d2")


def test_flat_core_net_is_reached_through_the_folded_path():
    netlist = Netlist(CASES / "gm_top_extracted.spice")
    assert normal(netlist.net("xdut.xcore.xloop", "d1")) == normal("xdut.xcore.xloop_d1")


# start-up injector

LEAK_ROW = [50e-6, 50e-6, 10e-6, 10e-6]


def test_injector_just_under_the_limit_passes():
    found = probe("gm_top_standin.spice")
    assert found.read(LEAK_ROW + [19.9e-9, -19.9e-9]) == pytest.approx(100e-6)


@pytest.mark.parametrize("leak", [20.1e-9, -20.1e-9])
def test_injector_over_the_limit_fails(leak):
    # 0.1 % of the 20 uA in M1 is 20 nA, whatever the sign of the injector's current
    found = probe("gm_top_standin.spice")
    with pytest.raises(GmError, match="xmi2"):
        found.read(LEAK_ROW + [0.0, leak])
    with pytest.raises(GmError, match="xmi1"):
        found.read(LEAK_ROW + [leak, 0.0])


def test_row_of_the_wrong_length_fails():
    found = probe("gm_top_standin.spice")
    with pytest.raises(GmError, match="5 values where 6"):
        found.read(LEAK_ROW + [0.0])


# missing or wrong netlists

def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="no such file"):
        probe("no_such_netlist.spice")


def test_netlist_without_m1_fails():
    with pytest.raises(GmError, match="M1 not found"):
        probe("gm_top_no_m1.spice")


def test_netlist_without_injector_fails():
    with pytest.raises(GmError, match="injectors"):
        probe("gm_top_no_injector.spice")


def test_netlist_without_the_vcp_injector_fails():
    # the pg injector alone is not enough: the one on kick_vcp would go unchecked
    with pytest.raises(GmError, match="kick.vcp.*injectors"):
        probe("gm_top_no_vcp_injector.spice")


# ngspice log

@pytest.mark.parametrize("log", ["op_fallback.log", "op_ladder.log"])
def test_transient_op_fallback_fails(log):
    with pytest.raises(GmError, match="Transient op started"):
        check_log((CASES / log).read_text(), log)


def test_clean_log_passes():
    check_log((CASES / "op_clean.log").read_text(), "op_clean.log")


def test_installed_ngspice_still_prints_the_fallback_note(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    log = tmp_path / "op_fallback.log"
    subprocess.run(["ngspice", "-b", "-o", str(log), str(CASES / "op_fallback.sp")], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=60, check=True)
    with pytest.raises(GmError, match="fell back"):
        check_log(log.read_text(), str(log))


def test_both_injectors_of_the_schematic_core_are_found(tmp_path):
    # the pg injector on kick and the vcp injector on kick_vcp, and no sense device as M1
    root = Path(__file__).resolve().parent.parent
    top = tmp_path / "top.spice"
    top.write_text("\n".join([f'.include "{root / "spice" / name}"'
                              for name in ("atigm_core.spice", "atigm_casbias.spice", "atigm_c1.spice",
                                           "atigm_sink.spice", "atigm.spice")]
                             + ["xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm"])
                   + "\n")
    found = locate(Netlist(top))
    assert [device.instance for device in found.fingers] == ["xdut.xcore.xloop.xm1"]
    assert [device.instance for device in found.injectors] == ["xdut.xcore.xstartup.xmip", "xdut.xcore.xstartup.xmic"]
