#!/usr/bin/env python3
"""Loop-gain bench: Tian's double injection between pd and pg with 3 pF across R_B, and the
compensation criterion wp2/wz1, in both ranges at codes 0 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import criterion, tian  # noqa: E402
from measure.bench import main, pin_lines, simulate  # noqa: E402
from measure.netlist import Netlist  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent / "loopgain.spice"
CASES = ((0, 0), (0, 31), (1, 31), (1, 0))


def control(setup, diode, m2):
    lines = ["set num_threads=1", "save v(pd) i(vi) v(rb)"]
    gm = " + ".join(f"@{device.vector}[gm]" for device in diode)
    current = " + ".join(f"@{device.vector}[id]" for device in m2)
    for rng, code in CASES:
        stem = f"loopgain_r{rng}_c{code}"
        lines += pin_lines(rng, code, setup.vdd)

        # criterion's operating point: R_B with its switches is v(rb) over the current in M2
        lines += ["op", f"let gm_diode = {gm}", f"let i_m2 = {current}", "let c_b = @cb[capacitance]",
                  f"wrdata {stem}_op.txt gm_diode v(rb) i_m2 c_b"]

        # voltage run, then current run
        for probe, source, run in (("vi", "ii", "v"), ("ii", "vi", "i")):
            lines += [f"alter {probe} acmag=1", f"alter {source} acmag=0", "ac dec 40 1 10g",
                      f"wrdata {stem}_{run}.txt v(pd) i(vi)"]
    return lines


def measure(setup):
    circuit = setup.folder / "loopgain_circuit.spice"
    circuit.write_text("\n".join(["* Atigm loopgain bench", f'.include "{setup.header}"',
                                  f'.include "{setup.netlist}"', f'.include "{CIRCUIT}"']) + "\n")
    diode, m2 = criterion.locate(Netlist(circuit))
    stems = [setup.folder / f"loopgain_r{rng}_c{code}" for rng, code in CASES]
    for stem in stems:
        for run in ("op", "v", "i"):
            Path(f"{stem}_{run}.txt").unlink(missing_ok=True)
    simulate(setup, circuit, control(setup, diode, m2))

    peaks, ratios, details = [], [], []
    for stem in stems:
        _, *runs = tian.read_runs(f"{stem}_v.txt", f"{stem}_i.txt")
        peaks.append(("loop_gain_peak", tian.peak(tian.loop_gain(*runs))))
        ratio, gm, r_b, _, c_node = criterion.criterion(f"{stem}_op.txt", f"{stem}_v.txt", f"{stem}_i.txt")
        ratios.append(("wp2_over_wz1", ratio))
        details += [("diode_gm_us", gm * 1e6), ("rb_kohm", r_b * 1e-3), ("mirror_node_pf", c_node * 1e12)]
    return peaks + ratios + details


if __name__ == "__main__":
    sys.exit(main("loopgain", measure))
