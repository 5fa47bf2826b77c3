#!/usr/bin/env python3
"""Wake bench: vdd up with en at 0, then en from 0 to 1 in 10 ns, in both ranges at codes 16 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, powerdown, wake  # noqa: E402
from measure.bench import main  # noqa: E402

CASES = ((0, 16), (0, 31), (1, 16), (1, 31))
# the run goes on 50 us past the edge
END = 80e-6


def measure(setup):
    circuit = powerdown.write(setup, f"dc {{vdd}} pwl(0 0 {powerdown.EDGE_AT:g} 0 {powerdown.EDGE_AT + powerdown.EDGE:g} {{vdd}})")

    # the en = 1 operating point, then the wake from the ramp on
    saved = ["i(vout0)", f"v({circuit.kick})", *circuit.saved]
    control = []
    for rng, code in CASES:
        stem = f"{setup.name}_r{rng}_c{code}"
        control += powerdown.case_lines(rng, code, saved)
        control += ["op", "let i0 = -i(vout0)", f"let m1 = {circuit.m1}", f"let injectors = {circuit.injectors}",
                    f"wrdata {stem}_op.txt i0 m1 injectors v({circuit.kick})",
                    f"tran 10n {END:g}", "let i0 = -i(vout0)", f"wrdata {stem}_tran.txt i0"]
    powerdown.run(setup, circuit, control)

    times, overshoots = [], []
    for rng, code in CASES:
        stem = setup.folder / f"{setup.name}_r{rng}_c{code}"
        time, overshoot, failure = wake.measure(f"{stem}_op.txt", f"{stem}_tran.txt", powerdown.EDGE_AT, rng, setup.temp)
        times.append(("wake_us", time * 1e6))
        if failure:
            # the row fails on the whole time after the edge; there is no overshoot to give
            print(cli.quiet(f"wake: {failure}; wake_us is the whole run after the edge"), file=sys.stderr)
        else:
            overshoots.append(("wake_overshoot_pct", overshoot))
    return times + overshoots


if __name__ == "__main__":
    sys.exit(main("wake", measure))
