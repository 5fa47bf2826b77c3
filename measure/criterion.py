"""Compensation criterion wp2/wz1 of the constant-gm loop, from the operating point and the Tian probe's runs.

wp2 is the mirror-node pole, gm of the PMOS diode over all capacitance on that node, and wz1 the zero
1/(R_B Cb) of R_B with the parasitic Cb across it, so wp2/wz1 = gm R_B Cb / C_node. gm, R_B and Cb are
read at the operating point. C_node is read from the probe's two AC runs, which give the admittance of
each side of the break on its own (the loop's transfer split out), summed over a band where it is a
capacitance.
"""

import argparse
import re
import sys

import numpy as np

from measure import cli, tian, wrdata
from measure.gm import check_log_file
from measure.netlist import Netlist, mos_devices, normal

# C_node is read from a decade below wz1 up to wz1, where wp2 must lie for the criterion to hold
BAND_DECADES = 1.0
# Im(Y)/w may move this much across the band before the node counts as not capacitive there
FLATNESS = 0.05
BAND_POINTS = 5
# below this the loop has not left its zero-current state
LEAST_CURRENT = 1e-6


PMOS = re.compile(r"^sky130_fd_pr__pfet_\w+$")
NMOS = re.compile(r"^sky130_fd_pr__nfet_\w+$")


class LocateError(RuntimeError):
    pass


def locate(netlist, core="xcore"):
    """Fingers of the PMOS diode MP2 (gate pd, source vdd) and of M2 (gate nb, source rb) inside the
    core, found by their nets so that the schematic and the extracted core read alike."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist(*netlist)
    pd, vdd, nb, rb = (normal(netlist.net(core, name)) for name in ("pd", "vdd", "nb", "rb"))
    diode, m2 = [], []
    for mos in mos_devices(netlist):
        device = mos.device
        if not (device.path == core or device.path.startswith(core + ".")):
            continue
        if PMOS.match(device.cell) and mos.gate == pd and vdd in mos.channel:
            diode.append(device)
        if NMOS.match(device.cell) and mos.gate == nb and rb in mos.channel:
            m2.append(device)
    if not diode:
        raise LocateError(f"no PMOS in {core} with gate {pd} and source {vdd}: the mirror diode MP2 not found")
    if not m2:
        raise LocateError(f"no NMOS in {core} with gate {nb} and source {rb}: M2 not found")
    return diode, m2


def admittances(v1, i1, v2, i2):
    """Admittance of the x side, of the y side, and the loop's transfer from v(y) into x.

    Run 1 holds 1 V across the probe's source from x to y, run 2 injects 1 A into x. At each frequency
    the y side gives Yy = i(vi) / v(y), and KCL at x in both runs, G v(y) = Yx v(x) + i(vi) - i_injected,
    solves for Yx and G.
    """
    v1, i1, v2, i2 = (np.asarray(value, complex) for value in (v1, i1, v2, i2))
    if np.any(v2 == 0):
        raise ValueError("v(x) of the current run is zero, so the sides cannot be split")
    y_side = i2 / v2
    # G (v1 - 1) - Yx v1 = i1 and G v2 - Yx v2 = i2 - 1, whose determinant is v2
    transfer = (v1 * (i2 - 1) - i1 * v2) / v2
    x_side = transfer - (i2 - 1) / v2
    return x_side, y_side, transfer


def node_capacitance(frequency, admittance, zero_hz):
    """Im(Y)/w averaged from a decade below zero_hz up to zero_hz, checked to be a capacitance there."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if not zero_hz > 0 or not np.isfinite(zero_hz):
        raise ValueError(f"the zero frequency {zero_hz} Hz is not a positive number")
    band = (frequency >= zero_hz / 10 ** BAND_DECADES) & (frequency <= zero_hz)
    if np.count_nonzero(band) < BAND_POINTS:
        raise ValueError(f"the runs hold {np.count_nonzero(band)} points between {zero_hz / 10 ** BAND_DECADES:.3g} "
                         f"and {zero_hz:.3g} Hz, fewer than {BAND_POINTS}")
    capacitance = admittance[band].imag / (2 * np.pi * frequency[band])
    mean = float(np.mean(capacitance))
    if not mean > 0:
        raise ValueError(f"the mirror node is not capacitive between {zero_hz / 10 ** BAND_DECADES:.3g} and {zero_hz:.3g} Hz")
    spread = float(np.max(np.abs(capacitance - mean))) / mean
    if spread > FLATNESS:
        raise ValueError(f"Im(Y)/w of the mirror node moves {100 * spread:.1f} % across its band, "
                         "so it is not a capacitance there")
    return mean


def read_operating_point(path):
    """gm of the diode, v(rb), the current in M2 and Cb, the four vectors of one wrdata file."""
    values = []
    for _, column in wrdata.vectors(path, count=4):
        if len(column) != 1:
            raise wrdata.DataError(f"{path}: {len(column)} rows where an operating point has one")
        values.append(float(column[0]))
    gm, v_rb, current, c_b = values
    if current < LEAST_CURRENT:
        raise ValueError(f"{path}: M2 carries {current:.3g} A, so the loop has not started")
    for name, value in (("gm", gm), ("v(rb)", v_rb), ("Cb", c_b)):
        if not value > 0:
            raise ValueError(f"{path}: {name} is {value:.3g}, not positive")
    return gm, v_rb / current, c_b


def criterion(operating_point, voltage_run, current_run):
    """wp2/wz1 and the values behind it: gm (S), R_B (Ohm), Cb (F), C_node (F)."""
    gm, r_b, c_b = read_operating_point(operating_point)
    frequency, *runs = tian.read_runs(voltage_run, current_run)
    x_side, y_side, _ = admittances(*runs)
    c_node = node_capacitance(frequency, x_side + y_side, 1 / (2 * np.pi * r_b * c_b))
    return gm * r_b * c_b / c_node, gm, r_b, c_b, c_node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.criterion",
                                     description="Print wp2_over_wz1 for each operating point and its pair of probe runs.")
    parser.add_argument("--log", help="ngspice log of the same run, checked for a transient-op fallback")
    parser.add_argument("files", nargs="+", metavar="OP VRUN IRUN")
    args = parser.parse_args(argv)
    if len(args.files) % 3:
        parser.error("files come in threes: OP VRUN IRUN")
    if args.log:
        check_log_file(args.log)

    results = [criterion(*args.files[index:index + 3]) for index in range(0, len(args.files), 3)]
    for ratio, gm, r_b, _, c_node in results:
        print(f"wp2_over_wz1 = {ratio:.6g}")
        print(f"diode_gm_us = {gm * 1e6:.6g}")
        print(f"rb_kohm = {r_b * 1e-3:.6g}")
        print(f"mirror_node_pf = {c_node * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("criterion", main))
