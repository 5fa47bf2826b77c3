from pathlib import Path

import numpy as np
import pytest
from conftest import run_deck

from measure.criterion import LocateError, admittances, criterion, locate, node_capacitance, read_operating_point
from measure.netlist import Netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 9, 181)
OMEGA = 2 * np.pi * FREQUENCY


def solved_runs(transfer, x_side, y_side):
    """v(x) and i(vi) of both probe runs for a loop of transfer from v(y) into x, solved by hand."""
    y1 = x_side / (transfer - x_side - y_side)
    y2 = 1 / (x_side + y_side - transfer)
    return y1 + 1, y_side * y1, y2, y_side * y2


# splitting the probe's runs

@pytest.mark.parametrize("transfer", [100e-6, -100e-6, 100e-6 / (1 + 1j * FREQUENCY / 8e6)])
def test_sides_split_from_solved_runs(transfer):
    x_side = 200e-6 + 1j * OMEGA * 1e-12
    y_side = 1j * OMEGA * 9e-12
    found_x, found_y, found_transfer = admittances(*solved_runs(transfer, x_side, y_side))
    assert found_x == pytest.approx(x_side, rel=1e-9)
    assert found_y == pytest.approx(y_side, rel=1e-9)
    assert found_transfer == pytest.approx(transfer * np.ones_like(FREQUENCY), rel=1e-9)


def test_zero_voltage_in_the_current_run_fails():
    with pytest.raises(ValueError, match="zero"):
        admittances([1.0], [0.0], [0.0], [1.0])


# capacitance in the band

def test_capacitance_is_read_in_its_band_only():
    # 30 pF up to 150 kHz and 10 pF above, read by the bands of zeros at 100 kHz and 10 MHz
    admittance = 1e-4 + 1j * OMEGA * np.where(FREQUENCY < 1.5e5, 30e-12, 10e-12)
    assert node_capacitance(FREQUENCY, admittance, 1e7) == pytest.approx(10e-12, rel=1e-12)
    assert node_capacitance(FREQUENCY, admittance, 1e5) == pytest.approx(30e-12, rel=1e-12)


@pytest.mark.parametrize("admittance, zero_hz, message", [
    (1e-4 + 0j * OMEGA, 1e7, "not capacitive"),
    (-1j * OMEGA * 1e-12, 1e7, "not capacitive"),
    (1j * OMEGA * np.where(FREQUENCY < 3e6, 10e-12, 5e-12), 1e7, "moves"),
    (1j * OMEGA * 1e-12, 1e11, "fewer than"),
    (1j * OMEGA * 1e-12, -1e7, "not a positive"),
    (1j * OMEGA * 1e-12, np.nan, "not a positive"),
])
def test_capacitance_that_is_not_there_fails(admittance, zero_hz, message):
    with pytest.raises(ValueError, match=message):
        node_capacitance(FREQUENCY, admittance, zero_hz)


# operating point

@pytest.mark.parametrize("values, message", [
    ([200e-6, 0.1, 1e-12, 3e-12], "not started"),
    ([-200e-6, 0.1, 20e-6, 3e-12], "gm"),
    ([200e-6, -0.1, 20e-6, 3e-12], "v\\(rb\\)"),
    ([200e-6, 0.1, 20e-6, 0.0], "Cb"),
])
def test_operating_point_out_of_sense_fails(wrdata_file, values, message):
    columns = [column for value in values for column in ([0.0], [value])]
    with pytest.raises(ValueError, match=message):
        read_operating_point(wrdata_file("op.txt", *columns))


def test_operating_point_of_three_vectors_fails(wrdata_file):
    with pytest.raises(ValueError, match="3 vectors"):
        read_operating_point(wrdata_file("op.txt", [0.0], [200e-6], [0.0], [0.1], [0.0], [20e-6]))


# the same nodes in ngspice

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("criterion"), CASES / "criterion_node.sp")


def files(folder, loop):
    return [folder / f"criterion_{loop}_{run}.txt" for run in ("op", "v", "i")]


@pytest.mark.parametrize("loop, expected, gm", [("positive", 0.3, 200e-6), ("negative", 0.6, 400e-6)])
def test_known_node_in_ngspice(simulated, loop, expected, gm):
    ratio, found_gm, r_b, c_b, c_node = criterion(*files(simulated, loop))
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert found_gm == pytest.approx(gm, rel=1e-9)
    assert r_b == pytest.approx(5e3, rel=1e-9)
    assert c_b == pytest.approx(3e-12, rel=1e-9)
    assert c_node == pytest.approx(10e-12, rel=1e-3)


@pytest.mark.parametrize("order", [("positive", "negative"), ("negative", "positive")])
def test_command_prints_each_node_in_order(entry, simulated, order):
    done = entry("criterion", "--log", simulated / "run.log", *files(simulated, order[0]), *files(simulated, order[1]))
    assert done.returncode == 0, done.stderr
    ratios = [line for line in done.stdout.splitlines() if line.startswith("wp2_over_wz1")]
    expected = {"positive": 0.3, "negative": 0.6}
    assert [float(line.split("=")[1]) for line in ratios] == pytest.approx([expected[loop] for loop in order], rel=1e-3)


def test_runs_swapped_with_the_operating_point_fail(simulated):
    op, voltage_run, current_run = files(simulated, "positive")
    with pytest.raises(ValueError):
        criterion(voltage_run, op, current_run)


@pytest.mark.parametrize("args", [
    ["criterion_positive_op.txt", "criterion_positive_v.txt"],
    ["criterion_positive_op.txt", "criterion_positive_v.txt", "no_such_run.txt"],
    ["no_such_op.txt", "criterion_positive_v.txt", "criterion_positive_i.txt"],
    ["criterion_positive_op.txt", "criterion_positive_v.txt", "criterion_negative_garbled.txt"],
    ["--log", "fallback.log", "criterion_positive_op.txt", "criterion_positive_v.txt", "criterion_positive_i.txt"],
    ["--log", "no_such.log", "criterion_positive_op.txt", "criterion_positive_v.txt", "criterion_positive_i.txt"],
])
def test_command_fails_on_bad_input(entry, fails_quietly, simulated, args):
    (simulated / "fallback.log").write_text((CASES / "op_fallback.log").read_text())
    garbled = (simulated / "criterion_negative_i.txt").read_text().splitlines()
    garbled[10] = garbled[10][:20] + " x" + garbled[10][22:]
    (simulated / "criterion_negative_garbled.txt").write_text("\n".join(garbled) + "\n")
    fails_quietly(entry("criterion", *(arg if arg.startswith("--") else simulated / arg for arg in args)))


# the devices behind gm and R_B, found by their nets

def test_locate_finds_the_fingers_of_the_diode_and_m2():
    diode, m2 = locate(Netlist(CASES / "criterion_core.spice"))
    assert sorted(device.instance for device in diode) == ["xcore.x0", "xcore.x1"]
    assert sorted(device.instance for device in m2) == ["xcore.x4", "xcore.x5"]


def test_locate_in_the_schematic_core(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("\n".join([f'.include "{ROOT / "spice" / name}"' for name in ("atigm_core.spice", "atigm_casbias.spice")]
                             + ["xcore vdd 0 en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp kick_vcp atigm_core",
                                "xcasbias vdd 0 enbuf enb pg nb vcn vcp vcs nbo atigm_casbias"]) + "\n")
    diode, m2 = locate(Netlist(top))
    assert [device.instance for device in diode] == ["xcore.xloop.xmp2"]
    assert sorted(device.instance for device in m2) == [f"xcore.xloop.xm2{unit}" for unit in "abcd"]


def test_locate_without_the_diode_fails():
    with pytest.raises(LocateError, match="MP2"):
        locate(Netlist(CASES / "criterion_core_no_diode.spice"))
