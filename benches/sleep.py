#!/usr/bin/env python3
"""Sleep bench: the IP running and settled, then en from 1 to 0 in 10 ns, in both ranges at codes 16 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, powerdown, sleep  # noqa: E402
from measure.bench import main  # noqa: E402

CASES = ((0, 16), (0, 31), (1, 16), (1, 31))
# the run goes on 10 us past the edge
END = 40e-6


def measure(setup):
    ramp = f"{powerdown.RAMP:g}"
    circuit = powerdown.write(setup, f"dc {{vdd}} pwl(0 0 {ramp} {{vdd}} {powerdown.EDGE_AT:g} {{vdd}} "
                                     f"{powerdown.EDGE_AT + powerdown.EDGE:g} 0)")

    saved = [*(f"i(vout{index})" for index in range(powerdown.OUTPUTS)), f"v({circuit.kick})", *circuit.saved]
    control = []
    for rng, code in CASES:
        stem = f"{setup.name}_r{rng}_c{code}"
        control += powerdown.case_lines(rng, code, saved)
        control += [f"tran 10n {END:g}", *powerdown.outputs(), f"let m1 = {circuit.m1}",
                    f"let injectors = {circuit.injectors}",
                    f"wrdata {stem}_tran.txt i0 i1 i2 i3 m1 injectors v({circuit.kick})"]
    powerdown.run(setup, circuit, control)

    figures = []
    for rng, code in CASES:
        time, failure = sleep.measure(setup.folder / f"{setup.name}_r{rng}_c{code}_tran.txt", powerdown.EDGE_AT, rng, setup.temp)
        if failure:
            print(cli.quiet(f"sleep: {failure}; sleep_us is the whole run after the edge"), file=sys.stderr)
        figures.append(("sleep_us", time * 1e6))
    return figures


if __name__ == "__main__":
    sys.exit(main("sleep", measure))
