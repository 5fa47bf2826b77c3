#!/usr/bin/env python3
"""Sizes of the start-up, the cascode bias generator and the sinks from the gm/ID tables."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# loop as given to the bias blocks
GM_HIGH = 200e-6
GM_LOW = 100e-6
M1 = (15.0, 4.0)
M1_CASCODE = (15.0, 1.0)
PMOS_UNIT = (40.0, 2.0)
PMOS_CASCODE = (200.0, 2.0)

# budgets
MARGIN = 0.05
GUARD = 0.025
HEADROOM_VDD = 1.45
SINK_FLOOR = 0.32
UNTRIMMED_SS = 0.90
CODE31_GM = UNTRIMMED_SS * 1.33
STARTUP_SUPPLY_MAX = 3e-6
INJECTION_MIN = 5e-6
LEAK_FRACTION_MAX = 1e-3

# chosen here
BRANCH_SHARE = 0.25
# each triode bottom is two devices in series, each at the width of one device at twice the share
TRIODE_STACK = 2
SINK_BOTTOM_L = 2.0
SINK_BOTTOM_GMID = 18.0
SINK_CASCODE_L = 1.0
SINK_CASCODE_GMID = 20.0
VCN_BOTTOM_L = 4.0
VCP_BOTTOM_L = 1.0
VCS_BOTTOM_L = 1.0
PULLUP = (0.42, 20.0)
SENSE = (2.0, 1.0)
INJECTOR = (0.42, 4.0)

CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (85, 1.98)}


def load_gmid():
    spec = importlib.util.spec_from_file_location("gmid", ROOT / "scripts" / "gmid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GMID = load_gmid()
TABLES = {name: GMID.load(name) for name in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")}


def curve(device, corner, length):
    """|VGS|, ID/W and gm/ID of one corner and length, in rising |VGS|."""
    table = TABLES[device]
    pick = (table["corner"] == corner) & (table["l"] == length)
    if not pick.any():
        raise KeyError(f"{device} has no rows at {corner}, L = {length}")
    return table["vgs"][pick], table["id_per_w"][pick], table["gm_id"][pick]


def density_at(device, corner, length, vgs):
    voltage, density, _ = curve(device, corner, length)
    if not voltage[0] <= vgs <= voltage[-1]:
        raise ValueError(f"|VGS| = {vgs:.3f} V is outside the {device} table at {corner}, L = {length}")
    return float(np.exp(np.interp(vgs, voltage, np.log(density))))


def vgs_at(device, corner, length, density):
    voltage, table_density, _ = curve(device, corner, length)
    return float(np.interp(np.log(density), np.log(table_density), voltage))


def gmid_at(device, corner, length, density):
    _, table_density, ratio = curve(device, corner, length)
    return float(np.interp(np.log(density), np.log(table_density), ratio))


def density_at_gmid(device, corner, length, ratio):
    _, density, table_ratio = curve(device, corner, length)
    # gm/ID falls as |VGS| rises
    return float(np.interp(ratio, table_ratio[::-1], density[::-1]))


def loop_current(corner, gm):
    """Current at which M1 reaches the given gm."""
    width, length = M1
    _, density, ratio = curve("nfet_01v8", corner, length)
    transconductance = ratio * density * width
    return float(np.exp(np.interp(np.log(gm), np.log(transconductance), np.log(density * width))))


def saturation_estimate(ratio):
    """VDS at the edge of saturation, taken as 2/(gm/ID)."""
    return 2.0 / ratio


def triode_width(device, corner, bottom_length, top_length, top_density, drop, current):
    """Bottom width of a self-cascode stack whose bottom carries the current with the given drop.

    Both devices share one gate and the top one is a diode, so the gate sits at the drop plus the
    top device's VGS.  The bottom current is taken as the table's current at VGS less its current
    at VGD (source-referenced forward and reverse parts of a long channel).
    """
    gate = drop + vgs_at(device, corner, top_length, top_density)
    forward = density_at(device, corner, bottom_length, gate)
    reverse = density_at(device, corner, bottom_length, gate - drop)
    return current / (forward - reverse), gate


def report():
    print("Loop current where M1 (W = 15, L = 4) reaches the reference gm")
    current = {}
    for corner in CORNERS:
        high = loop_current(corner, GM_HIGH)
        low = loop_current(corner, GM_LOW)
        current[corner] = (high, low)
        ratio = GM_HIGH / high
        print(f"  {corner}: 200 uS {high * 1e6:5.1f} uA (gm/ID {ratio:4.1f}),"
              f" 100 uS {low * 1e6:5.1f} uA (gm/ID {GM_LOW / low:4.1f})")
    code31 = loop_current("ss", GM_HIGH * CODE31_GM)
    print(f"  ss at code 31: gm {GM_HIGH * CODE31_GM * 1e6:.0f} uS, {code31 * 1e6:.1f} uA")

    print("\nLoop PMOS mirror and its cascodes at I_ref, 200 uS range")
    for corner in CORNERS:
        mirror = gmid_at("pfet_01v8_lvt", corner, PMOS_UNIT[1], current[corner][0] / PMOS_UNIT[0])
        cascode = gmid_at("pfet_01v8_lvt", corner, PMOS_CASCODE[1], current[corner][0] / PMOS_CASCODE[0])
        vsg = vgs_at("pfet_01v8_lvt", corner, PMOS_UNIT[1], current[corner][0] / PMOS_UNIT[0])
        print(f"  {corner}: mirror W = {PMOS_UNIT[0]:g}, L = {PMOS_UNIT[1]:g} at gm/ID {mirror:.1f} (|VGS| {vsg:.2f} V),"
              f" cascode W = {PMOS_CASCODE[0]:g}, L = {PMOS_CASCODE[1]:g} at gm/ID {cascode:.1f}")

    print(f"\nBias branches at I_ref/{1 / BRANCH_SHARE:g}")
    copy_width = PMOS_UNIT[0] * BRANCH_SHARE
    print(f"  PMOS copies pfet_01v8_lvt W = {copy_width:g}, L = {PMOS_UNIT[1]:g}; cascode of the nbo branch"
          f" W = {PMOS_CASCODE[0] * BRANCH_SHARE:g}, L = {PMOS_CASCODE[1]:g}")
    print(f"  NMOS on nb for vcp: nfet_01v8 W = {M1[0] * BRANCH_SHARE:g}, L = {M1[1]:g}")
    total = 4 * BRANCH_SHARE * current["tt"][0] + 2 * current["tt"][0]
    print(f"  loop and branches at tt, 200 uS: {total * 1e6:.0f} uA")

    print("\nvcn: diode copy of M1c over a triode device on the same gate")
    ss_high = loop_current("ss", GM_HIGH * UNTRIMMED_SS)
    print(f"  design point ss at code 16 before trim: gm {GM_HIGH * UNTRIMMED_SS * 1e6:.0f} uS, {ss_high * 1e6:.1f} uA")
    ratio = GM_HIGH / ss_high
    drop = saturation_estimate(ratio) + MARGIN + GUARD
    top = (M1_CASCODE[0] * BRANCH_SHARE, M1_CASCODE[1])
    top_density = ss_high / M1_CASCODE[0]
    width, gate = triode_width("nfet_01v8", "ss", VCN_BOTTOM_L, top[1], top_density, drop,
                               ss_high * BRANCH_SHARE * TRIODE_STACK)
    print(f"  top W = {top[0]:g}, L = {top[1]:g} (M1c at its density)")
    print(f"  ss: VDS(M1) target {drop:.3f} V = 2/(gm/ID) {saturation_estimate(ratio):.3f} + {MARGIN} + {GUARD} V")
    print(f"  bottom {TRIODE_STACK} in series, L = {VCN_BOTTOM_L:g}: W = {width:.2f} um, vcn about {gate:.2f} V")
    for corner in ("tt", "ff"):
        density = current[corner][0] / M1_CASCODE[0]
        edge = saturation_estimate(GM_HIGH / current[corner][0])
        print(f"  {corner}: M1 edge {edge:.3f} V, M1c VGS {vgs_at('nfet_01v8', corner, M1_CASCODE[1], density):.3f} V")

    print("\nvcp: diode copy of MP1c under a triode device on the same gate")
    lvt_density = ss_high / PMOS_UNIT[0]
    ratio_p = gmid_at("pfet_01v8_lvt", "ss", PMOS_UNIT[1], lvt_density)
    drop_p = saturation_estimate(ratio_p) + MARGIN + GUARD
    top_p = (PMOS_CASCODE[0] * BRANCH_SHARE, PMOS_CASCODE[1])
    width_p, gate_p = triode_width("pfet_01v8_lvt", "ss", VCP_BOTTOM_L, top_p[1], ss_high / PMOS_CASCODE[0],
                                        drop_p, ss_high * BRANCH_SHARE * TRIODE_STACK)
    print(f"  top W = {top_p[0]:g}, L = {top_p[1]:g} (MP1c at its density)")
    print(f"  ss: MP1 gm/ID {ratio_p:.1f}, VSD(MP1) target {drop_p:.3f} V")
    print(f"  bottom {TRIODE_STACK} in series, L = {VCP_BOTTOM_L:g}: W = {width_p:.2f} um, vdd - vcp about {gate_p:.2f} V")
    vgs_mp2 = vgs_at("pfet_01v8_lvt", "ss", PMOS_UNIT[1], lvt_density)
    print(f"  ss at {HEADROOM_VDD} V: pd = {HEADROOM_VDD - vgs_mp2:.2f} V, vcp about {HEADROOM_VDD - gate_p:.2f} V")

    print("\nSink at ss, code 31")
    bottom_width = code31 / density_at_gmid("nfet_01v8", "ss", SINK_BOTTOM_L, SINK_BOTTOM_GMID)
    cascode_width = code31 / density_at_gmid("nfet_01v8", "ss", SINK_CASCODE_L, SINK_CASCODE_GMID)
    bottom_unit = round(bottom_width / 2)
    cascode_unit = round(cascode_width / 2)
    bottom_gmid = gmid_at("nfet_01v8", "ss", SINK_BOTTOM_L, code31 / (2 * bottom_unit))
    cascode_gmid = gmid_at("nfet_01v8", "ss", SINK_CASCODE_L, code31 / (2 * cascode_unit))
    bottom_edge = saturation_estimate(bottom_gmid)
    cascode_edge = saturation_estimate(cascode_gmid)
    print(f"  bottom L = {SINK_BOTTOM_L:g} at gm/ID {SINK_BOTTOM_GMID:g}: W = {bottom_width:.1f}, two units of {bottom_unit}"
          f" (gm/ID {bottom_gmid:.1f}, edge {bottom_edge:.3f} V)")
    print(f"  cascode L = {SINK_CASCODE_L:g} at gm/ID {SINK_CASCODE_GMID:g}: W = {cascode_width:.1f}, two units of {cascode_unit}"
          f" (gm/ID {cascode_gmid:.1f}, edge {cascode_edge:.3f} V)")
    slack = SINK_FLOOR - bottom_edge - cascode_edge
    target_s = bottom_edge + slack / 2
    print(f"  at {SINK_FLOOR} V: {slack * 1e3:.0f} mV above both edges, so VDS(bottom) target {target_s:.3f} V")
    nbo_ratio = (bottom_unit / SINK_BOTTOM_L) / (M1[0] / M1[1])
    print(f"  nbo replica is {BRANCH_SHARE * 2:g} of a bottom and a cascode unit at I_ref/{1 / BRANCH_SHARE:g},"
          f" {nbo_ratio * 2:.1f} times the W/L of M1 per unit current")

    print("\nvcs: diode copy of the sink cascode over a triode device on the same gate")
    width_s, gate_s = triode_width("nfet_01v8", "ss", VCS_BOTTOM_L, SINK_CASCODE_L, code31 / (2 * cascode_unit),
                                        target_s, code31 * BRANCH_SHARE * TRIODE_STACK)
    print(f"  top W = {cascode_unit * BRANCH_SHARE * 2:g}, L = {SINK_CASCODE_L:g}; bottom {TRIODE_STACK} in series,"
          f" L = {VCS_BOTTOM_L:g}: W = {width_s:.2f} um,"
          f" vcs about {gate_s:.2f} V at ss, code 31")

    print("\nStart-up (pull-up from the L = 4 rows scaled to L = 20, gate drive capped at the table's 1.8 V)")
    for corner, (temp, vdd) in CORNERS.items():
        drive = min(vdd, 1.8)
        pullup = density_at("pfet_01v8", corner, 4.0, drive) * PULLUP[0] * 4.0 / PULLUP[1]
        nb = vgs_at("nfet_01v8", corner, M1[1], current[corner][1] / M1[0])
        sense = density_at("nfet_01v8", corner, SENSE[1], nb) * SENSE[0]
        inject = density_at("nfet_01v8", corner, INJECTOR[1], drive) * INJECTOR[0]
        print(f"  {corner}: pull-up {pullup * 1e6:.2f} uA at {drive} V (max {STARTUP_SUPPLY_MAX * 1e6:g}),"
              f" sense at nb = {nb:.2f} V (100 uS) {sense * 1e6:.1f} uA or {sense / pullup:.0f} times the pull-up,"
              f" injector {inject * 1e6:.1f} uA at {drive} V (min {INJECTION_MIN * 1e6:g})")
    voltage, density, _ = curve("nfet_01v8", "ff", INJECTOR[1])
    leak = float(np.interp(0.0, voltage, density)) * INJECTOR[0]
    print(f"  ff: injector at VGS = 0 {leak * 1e12:.2g} pA, limit {LEAK_FRACTION_MAX * current['ff'][1] * 1e9:.1f} nA"
          f" (0.1 % of I_ref, 100 uS)")
    return 0


if __name__ == "__main__":
    sys.exit(report())
