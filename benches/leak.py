#!/usr/bin/env python3
"""Start-up leak bench: the injectors' current into the running loop over M1's, from a settled transient,
in both ranges at codes 0 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import leak, powerdown  # noqa: E402
from measure.bench import main  # noqa: E402

CASES = ((0, 0), (0, 31), (1, 0), (1, 31))
END = 60e-6


def measure(setup):
    # en rises with the supply, as in use
    circuit = powerdown.write(setup, f"dc {{vdd}} pwl(0 0 {powerdown.RAMP:g} {{vdd}})")
    saved = [f"v({circuit.kick})", *circuit.saved]
    control = []
    for rng, code in CASES:
        stem = f"{setup.name}_r{rng}_c{code}"
        control += powerdown.case_lines(rng, code, saved)
        control += [f"tran 100n {END:g}", f"let m1 = {circuit.m1}", f"let injectors = {circuit.injectors}",
                    f"wrdata {stem}_tran.txt m1 injectors v({circuit.kick})"]
    powerdown.run(setup, circuit, control)

    return [("startup_leak_pct", leak.measure(setup.folder / f"{setup.name}_r{rng}_c{code}_tran.txt", powerdown.RAMP))
            for rng, code in CASES]


if __name__ == "__main__":
    sys.exit(main("leak", measure))
