#!/usr/bin/env python3
"""States bench: the two states of a decision as a loop-open .dc at code 16 in each range, with pg held at
its closed-loop value, the currents that must not change between them, and a .noise run of nb and of the
comparator's summing node x."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import decide, wrdata  # noqa: E402
from measure.bench import NOISE_OUTPUTS, PINS, Setup, main, simulate  # noqa: E402
from measure.gm import locate  # noqa: E402
from measure.netlist import Netlist  # noqa: E402
from decide import BLOCKS, harness  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODE = 16
RANGES = {0: "low", 1: "high"}
STATES = ["closed", "a", "b"]
NODES = ["v(nb)", "v(pg)", "v(rxi)", "v(rext)"]
HALVES = ["@m.xchord.xmh1k.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xchord.xmh2k.msky130_fd_pr__pfet_01v8_lvt[id]"]
SINK = "@m.xchord.xmsink.msky130_fd_pr__nfet_01v8[id]"
R_EXT = 10e3
# the comparator's sampling capacitors on x: nb's 2.5 + 7.5 pF and rxi's 10 pF
C_X = 20e-12
# time from the zero's release to the strobe, over which the decision takes nb's and rxi's difference
GAP = decide.STROBE_START - decide.ZERO_END
# Stage 1 of the comparator as one pole, an estimate: gain near 70 and about 350 uS into 0.6 pF at tt.
STAGE_POLE = 1e6
# noise outputs: nb itself, and x, the sum that the comparator sees, with x let go as in state B
NOISE_NODES = {"nb": "v(nb)", "x": "v(xcmp.x)"}
BOLTZMANN = 1.380649e-23


def circuit(setup):
    vdd = setup.vdd
    lines = harness(setup, "states", R_EXT)
    # pg held at its closed-loop value once the switch opens, as C1 holds it
    lines += ["rhold pg hold 1e15", "vhold hold 0 0"]
    # the comparator zeroed and its latch open, so that every node has a defined operating point
    lines += [f"vrun run 0 {vdd:g}", "vopen open 0 0", "vsteer steer 0 0", f"vzero zero 0 {vdd:g}",
              f"vstrobe strobe 0 {vdd:g}", "vchkopen chkopen 0 0", "vchkshort chkshort 0 0"]
    # the input that a noise run asks for
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k"]
    return lines


def columns(probe, mp1):
    return NODES + probe.columns + [f"@{device.vector}[id]" for device in mp1] + HALVES + [SINK]


def control(setup, probe, mp1):
    vdd = setup.vdd
    saved = columns(probe, mp1)
    lines = ["set num_threads=1", "save " + " ".join(saved + NOISE_OUTPUTS)]
    for rng, label in RANGES.items():
        lines += [f"alter vrng dc={vdd * rng:g}", f"alter vsrng dc={vdd * rng:g}"]
        lines += [f"alter v{pin} dc={vdd * (CODE >> bit & 1):g}" for bit, pin in enumerate(PINS)]
        lines += ["alter rhold resistance=1e15", "alter vopen dc=0", "alter vsteer dc=0", "op",
                  f"wrdata {label}_closed.txt {' '.join(saved)}", "let held = v(pg)", "alter vhold dc = held",
                  "alter rhold resistance=1e-3", f"alter vopen dc={vdd:g}", "op",
                  f"wrdata {label}_a.txt {' '.join(saved)}"]
        # noise in state A with x let go, as the comparator sees it from the zero's release
        lines += ["alter vzero dc=0", "op"]
        for node, vector in NOISE_NODES.items():
            lines += [f"noise {vector} vin dec 20 1e3 1e9", "setplot previous",
                      f"wrdata {label}_noise_{node}.txt onoise_spectrum"]
        lines += [f"alter vzero dc={vdd:g}", f"alter vsteer dc={vdd:g}", "op", f"wrdata {label}_b.txt {' '.join(saved)}"]
    return lines


def read_state(path, probe, mp1, where):
    row, = wrdata.values(path, len(columns(probe, mp1)))
    nb, pg, rxi, rext = row[:len(NODES)]
    rest = row[len(NODES):]
    count = len(probe.columns)
    gm = probe.read(rest[:count], where)
    m1 = sum(abs(value) for value in rest[len(probe.fingers):2 * len(probe.fingers)])
    rest = rest[count:]
    mirror = sum(abs(value) for value in rest[:len(mp1)])
    half1, half2, sink = (abs(value) for value in rest[len(mp1):])
    return dict(nb=nb, pg=pg, rxi=rxi, rext=rext, gm=gm, m1=m1, mirror=mirror, half1=half1, half2=half2, sink=sink)


def measure(setup):
    path = setup.folder / "states_circuit.spice"
    path.write_text("\n".join(circuit(setup)) + "\n")
    netlist = Netlist(path)
    probe, mp1 = locate(netlist), decide.mirror(netlist)
    for label in RANGES.values():
        for name in [*STATES, *(f"noise_{node}" for node in NOISE_NODES)]:
            (setup.folder / f"{label}_{name}.txt").unlink(missing_ok=True)
    simulate(setup, path, control(setup, probe, mp1))

    kelvin = setup.temp + 273.15
    # x's reset on both sides' capacitors, referred to the decision's input: x takes half of it
    ktc = 2 * math.sqrt(BOLTZMANN * kelvin / C_X)
    figures = [("ktc_uv", ktc * 1e6)]
    for rng, label in RANGES.items():
        closed, a, b = (read_state(setup.folder / f"{label}_{state}.txt", probe, mp1, f"{label} range, {state}")
                        for state in STATES)
        if abs(a["pg"] - closed["pg"]) > 1e-4 or abs(b["pg"] - closed["pg"]) > 1e-4:
            raise decide.DecisionError(f"{label} range: pg not held at its closed-loop {closed['pg']:g} V")
        chord = a["half1"] + a["half2"]
        into_rext = a["rext"] / R_EXT
        dv_nb = b["nb"] - a["nb"]
        if chord <= 0 or dv_nb <= 0 or into_rext <= 0:
            raise decide.DecisionError(f"{label} range: chord {chord:g} A, nb step {dv_nb:g} V, "
                                       f"{into_rext:g} A into rext: the states did not step")
        # what the decision reads: the current into rext (twice it in the 200 uS range) over nb's step
        reading = (1 + rng) * into_rext / dv_nb
        chord_gm = (b["m1"] - a["m1"]) / dv_nb

        # x carries half of the decision's input, so its noise counts twice
        noise = {}
        for node in NOISE_NODES:
            (frequency, density), = wrdata.vectors(setup.folder / f"{label}_noise_{node}.txt", count=1)
            noise[node] = decide.cds_noise(frequency, density, GAP, STAGE_POLE)
        total = math.sqrt(ktc ** 2 + (2 * noise["x"]) ** 2)

        figures += [(f"{label}_gm_us", closed["gm"] * 1e6), (f"{label}_chord_ua", chord * 1e6),
                    (f"{label}_dv_nb_mv", dv_nb * 1e3), (f"{label}_dv_r_mv", (a["rxi"] - b["rxi"]) * 1e3),
                    (f"{label}_source_pct", 100 * (b["half1"] + b["half2"] - chord) / chord),
                    (f"{label}_sink_pct", 100 * (b["sink"] - a["sink"]) / chord),
                    (f"{label}_mp1_pct", 100 * (b["mirror"] - a["mirror"]) / chord),
                    (f"{label}_centre_pct", 100 * (closed["m1"] - (a["m1"] + b["m1"]) / 2) / chord),
                    (f"{label}_chord_gm_pct", 100 * (chord_gm / closed["gm"] - 1)),
                    (f"{label}_reading_pct", 100 * (reading / closed["gm"] - 1)),
                    (f"{label}_nb_noise_uv", noise["nb"] * 1e6), (f"{label}_x_noise_uv", noise["x"] * 1e6),
                    (f"{label}_decision_noise_uv", total * 1e6),
                    (f"{label}_decision_noise_3sigma_pct", 300 * total / dv_nb),
                    (f"{label}_trrandom_uv", total / math.sqrt(2) * 1e6)]
        if rng:
            figures.append((f"{label}_half_pct", 100 * (2 * a["half1"] / chord - 1)))
    return figures


if __name__ == "__main__":
    sys.exit(main("states", measure))
