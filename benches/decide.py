#!/usr/bin/env python3
"""Decision bench: the loop closed through the pd-pg switch at code 16 in each range, M1's gm from its
operating point, then one two-state decision with R_ext 5 % under and 5 % over that gm's threshold."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import decide, wrdata  # noqa: E402
from measure.bench import PINS, Setup, main, simulate  # noqa: E402
from measure.gm import locate  # noqa: E402
from measure.netlist import Netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["atigm_pgswitch", "atigm_chord", "atigm_cmp"]
CODE = 16
RANGES = {0: "low", 1: "high"}
SIDES = {-1: "under", 1: "over"}
OFFSET = 0.05
# the threshold resistor's line in the chord block, copied beside the loop to read its value at the run's corner
THRESHOLD_LINE = re.compile(r"^xrthr\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\S+\s.*)$", re.M)
PROBE_AMPS = 1e-6


def pwl(*points):
    """A PWL source's points: (time, level) pairs with each step taking decide.EDGE."""
    words = []
    for time, volts in points:
        words += [f"{time:g}", f"{volts:g}"]
    return f"pwl({' '.join(words)})"


def steps(vdd, *edges, start=0.0):
    """Levels that start at start and toggle between 0 and vdd at each edge."""
    points, high = [(0.0, start)], start > 0
    for edge in edges:
        points += [(edge, vdd if high else 0.0), (edge + decide.EDGE, 0.0 if high else vdd)]
        high = not high
    return pwl(*points)


def threshold_resistor():
    """Cell and parameters of the chord block's threshold resistor."""
    path = ROOT / "spice" / "selftrim" / "atigm_chord.spice"
    found = THRESHOLD_LINE.findall(path.read_text())
    if len(found) != 1:
        raise decide.DecisionError(f"{path}: {len(found)} threshold resistors xrthr, where one was expected")
    return found[0].strip()


def harness(setup, title, rext):
    """atigm_open with the switch, the chord and the comparator on its nets, R_ext, and the supplies, pins
    and loads, as the decide and states benches both use them."""
    vdd = setup.vdd
    lines = [f"* Atigm {title} bench", f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    lines += [f'.include "{ROOT / "spice" / "selftrim" / block}.spice"' for block in BLOCKS]
    lines += ["xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 0 tg td iout0 iout1 iout2 iout3 pd pg rb nb enbuf "
              "kick_vcp atigm_open",
              "xswitch vdd 0 pd pg open atigm_pgswitch",
              "xchord vdd 0 pg nb rext run open steer srng chkopen chkshort rxi atigm_chord",
              "xcmp vdd 0 nb rxi run zero strobe chkopen chkshort cmp atigm_cmp",
              f"rext rext 0 {rext:g}"]
    lines += [f"vdd vdd 0 {vdd:g}", f"vload vload 0 {vdd:g}", f"ven en 0 {vdd:g}", "vrng rng 0 0", "vsrng srng 0 0",
              *[f"v{pin} {pin} 0 0" for pin in PINS], "vtg tg 0 0", "vtd td 0 0"]
    lines += [f"xload{index} iout{index} iout{index} vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 "
              "pd=80.58 ps=80.58" for index in range(4)]
    return lines


def circuit(setup):
    vdd = setup.vdd
    lines = harness(setup, "decide", 10e3) + ["ccmp cmp 0 10f"]
    # a copy of the threshold resistor on its own, so that its value comes from this run even if the
    # chord's current never reaches it
    lines += [f"xrthr thr 0 0 {threshold_resistor()}", f"ithr 0 thr {PROBE_AMPS:g}"]

    # one decision as the sequencer clocks it; zero and strobe start high, so that the operating point
    # has the comparator's stages and latch defined
    lines += [f"vrun run 0 {vdd:g}", "vchkopen chkopen 0 0", "vchkshort chkshort 0 0",
              f"vopen open 0 {steps(vdd, decide.CLOSED_END, decide.STROBE_END)}",
              f"vzero zero 0 {steps(vdd, decide.ZERO_END, start=vdd)}",
              f"vsteer steer 0 {steps(vdd, decide.STEER_START, decide.STROBE_END)}",
              f"vstrobe strobe 0 {steps(vdd, 0.1e-6, decide.STROBE_START, decide.STROBE_END, start=vdd)}"]
    return lines


def stem(rng, side):
    return f"decide_{RANGES[rng]}_{SIDES[side]}"


def control(setup, probe):
    vdd = setup.vdd
    lines = ["set num_threads=1", "save " + " ".join(probe.columns + decide.VECTORS + ["v(thr)"])]
    gm = " + ".join(probe.gm_columns)
    for rng in RANGES:
        lines += [f"alter vrng dc={vdd * rng:g}", f"alter vsrng dc={vdd * rng:g}"]
        lines += [f"alter v{pin} dc={vdd * (CODE >> bit & 1):g}" for bit, pin in enumerate(PINS)]
        lines += ["op", "set closed = $curplot", f"wrdata {RANGES[rng]}_op.txt {' '.join(probe.columns)}",
                  f"let r_thr = v(thr) / {PROBE_AMPS:g}", f"wrdata {RANGES[rng]}_thr.txt r_thr",
                  f"let threshold = {(1 + rng) * (1 - decide.HALF_STEP):g} / ({gm})"]
        for side in SIDES:
            name = stem(rng, side)
            lines += ["setplot $closed", f"let ohms = threshold * {1 + side * OFFSET:g}", f"wrdata {name}_ohms.txt ohms",
                      "alter rext resistance = ohms", f"tran 2n {decide.STOP:g}",
                      f"wrdata {name}.txt {' '.join(decide.VECTORS)}", "destroy $curplot"]
    return lines


def measure(setup):
    path = setup.folder / "decide_circuit.spice"
    path.write_text("\n".join(circuit(setup)) + "\n")
    probe = locate(Netlist(path))
    for rng in RANGES:
        for suffix in ("op", "thr"):
            (setup.folder / f"{RANGES[rng]}_{suffix}.txt").unlink(missing_ok=True)
        for side in SIDES:
            for suffix in ("", "_ohms"):
                (setup.folder / f"{stem(rng, side)}{suffix}.txt").unlink(missing_ok=True)
    simulate(setup, path, control(setup, probe))

    errors, figures = 0, []
    for rng, label in RANGES.items():
        row, = wrdata.values(setup.folder / f"{label}_op.txt", len(probe.columns))
        gm = probe.read(row, f"{label} range, code {CODE}")
        r_thr = wrdata.single(setup.folder / f"{label}_thr.txt")
        figures += [(f"gm_{label}_us", gm * 1e6), (f"r_thr_{label}_ohm", r_thr)]
        for side, where in SIDES.items():
            name = stem(rng, side)
            ohms = wrdata.single(setup.folder / f"{name}_ohms.txt")
            found = decide.read(setup.folder / f"{name}.txt", setup.vdd)
            wanted = decide.wanted(gm, ohms, rng)
            # an undecided cmp counts as a wrong decision and prints as 0.5
            errors += found.bit != wanted
            figures += [(f"rext_{label}_{where}_ohm", ohms), (f"dv_nb_{label}_{where}_mv", found.dv_nb * 1e3),
                        (f"dv_r_{label}_{where}_mv", found.dv_r * 1e3), (f"wanted_{label}_{where}", wanted),
                        (f"cmp_{label}_{where}", 0.5 if found.bit is None else found.bit)]
    return [("decision_errors", errors)] + figures


if __name__ == "__main__":
    sys.exit(main("decide", measure))
