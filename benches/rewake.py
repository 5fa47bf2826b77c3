#!/usr/bin/env python3
"""Re-wake bench: from the running IP, en low for 5 ns to 2 us, a runt on en that stays above the buffer's
falling threshold, or en down and back up over 100 us each way, in both ranges at codes 0 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, powerdown, rewake  # noqa: E402
from measure.bench import main  # noqa: E402

CODES = ((0, 0), (0, 31), (1, 0), (1, 31))
PULSES = (5e-9, 20e-9, 50e-9, 100e-9, 300e-9, 2e-6)
SLOW = 100e-6
EDGE = 1e-9
# A runt: en sags to this share of vdd for 2 us, above the buffer's falling threshold at every corner
# (0.40 to 0.59 V, benches/block/enable.sp), so the IP must ride it out.
RUNT = 0.4
RUNT_LOW = 2e-6
RUNT_EDGE = 10e-9
# Every case is its own transient from the en = 1 operating point; en falls after a short run there.
FALL = 0.5e-6
# power-down ahead of the slow rise, twice sleep_us's limit
DOWN = 2e-6
# each case runs on this long after en is back at vdd
WINDOW = 6e-6
# With 10 ns steps (signoff sim at tt) no rewake_us moved by more than 0.02 us, nor an overshoot by more
# than 0.3 points, and the run took twice as long.
STEP = 50e-9


def cases():
    """(label, share of vdd that en falls to, length of the falling edge, time from the start of en's fall
    to the start of its return, length of the return edge, whether the IP must be off before the return)."""
    return [(f"en low for {width * 1e9:g} ns", 0.0, EDGE, width, EDGE, False) for width in PULSES] + \
           [(f"en at {RUNT:g} vdd for {RUNT_LOW * 1e6:g} us", RUNT, RUNT_EDGE, RUNT_LOW, RUNT_EDGE, False),
            (f"en falling and rising over {SLOW * 1e6:g} us", 0.0, SLOW, SLOW + DOWN, SLOW, True)]


def waveform(vdd, level, fall, low, rise):
    times = [0, FALL, FALL + fall, FALL + low, FALL + low + rise]
    values = [vdd, vdd, level * vdd, level * vdd, vdd]
    return "[ " + " ".join(f"{time:.6g} {value:g}" for time, value in zip(times, values)) + " ]"


def measure(setup):
    circuit = powerdown.write(setup, "dc {vdd}", ramp=False)
    signals = rewake.enables(circuit.path)
    probes = [f"v({net})" for net, _ in signals]

    # the en = 1 operating point, then each case from it
    saved = ["i(vout0)", f"v({circuit.kick})", *probes, *circuit.saved]
    control = []
    for rng, code in CODES:
        stem = f"{setup.name}_r{rng}_c{code}"
        control += powerdown.case_lines(rng, code, saved)
        control += ["op", "let i0 = -i(vout0)", f"let m1 = {circuit.m1}", f"let injectors = {circuit.injectors}",
                    f"wrdata {stem}_op.txt i0 m1 injectors v({circuit.kick})"]
        for index, (_, level, fall, low, rise, _) in enumerate(cases()):
            control += [f"alter @ven[pwl] = {waveform(setup.vdd, level, fall, low, rise)}",
                        f"tran {STEP:g} {FALL + low + rise + WINDOW:.6g}", "let i0 = -i(vout0)",
                        f"wrdata {stem}_case{index}.txt i0 {' '.join(probes)}"]
    powerdown.run(setup, circuit, control)

    figures = []
    directions = [rising for _, rising in signals]
    for rng, code in CODES:
        stem = setup.folder / f"{setup.name}_r{rng}_c{code}"
        for index, (label, _, _, low, _, off) in enumerate(cases()):
            off_at = FALL + low if off else None
            time, overshoot, failure = rewake.measure(f"{stem}_op.txt", f"{stem}_case{index}.txt", rng, setup.temp,
                                                      setup.vdd, FALL, FALL + low, directions, off_at)
            figures.append(("rewake_us", time * 1e6))
            said = f"rewake: range {rng}, code {code}, {label}: {time * 1e6:.3g} us"
            if overshoot is not None:
                figures.append(("rewake_overshoot_pct", overshoot))
                said += f", overshoot {overshoot:.3g} %"
            if failure:
                said += f"; {failure}, so rewake_us is the whole run after the edge"
            print(cli.quiet(said), file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main("rewake", measure))
