#!/usr/bin/env python3
"""Start-up with cal = 1: the supply ramps over 10 us with en tied high on atigm_cal, the sequencer's registers
started at all zeros and at all ones, both ranges. settle_us is startup.sp's figure, against the operating point
at the code the search ends at."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import selftrim, wrdata  # noqa: E402
from measure.bench import BenchError, main, simulate  # noqa: E402
from measure.settle import settle_time  # noqa: E402
from selftrim import (CODES, EDGE, LOAD, PINS, R_EXT, TRAN_OPTIONS, block_files, clocked,  # noqa: E402
                      conditions, find, op_circuit, sequencer_sources, setup_named)

ROOT = Path(__file__).resolve().parent.parent
START = "atigm_seq_start.sv"
RAMP = 10e-6
# the ramp, a search of both ranges within its 100 us, and the code's settling
END = RAMP + 110e-6
CODE = 16
# Each run searches both ranges, so the two starting states take one range each.
CASES = [("zeros", 0), ("ones", 1)]
WAVES = ["i(vout0)", "v(done)", *[f"v({pin})" for pin in CODES]]


def compile_start(folder):
    """The sequencer under the bench-only top that sets every register from +start_zeros or +start_ones."""
    target = folder / "atigm_seq_start.vvp"
    target.unlink(missing_ok=True)
    sources = [*sequencer_sources(), *find([START], ROOT / "benches" / "seq")]
    done = subprocess.run(["iverilog", "-g2012", "-s", "atigm_seq_start", "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def ramp(level):
    return f"dc {level} pwl(0 0 {RAMP:g} {level})"


def circuit(setup, vvp, start, rng):
    # ngspice reads "name=value" inside a .model line as a parameter, so the plusarg has no "="
    lines = [f"* Atigm startup_cal bench, registers at {start}, range {rng}", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', *[f'.include "{path}"' for path in block_files()],
             f'.model atigm_seq d_cosim(simulation="ivlng" sim_args=["{vvp}" "+start_{start}"])', TRAN_OPTIONS,
             "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 cal rext done err "
             + " ".join(CODES) + " atigm_cal",
             f"vdd vdd_source 0 {ramp('{vdd}')}", "rvdd vdd_source vdd 1", f"vload vload 0 {ramp('{vdd}')}"]

    # every pin rises with the supply
    levels = {"en": 1, "cal": 1, "rng": rng, **{pin: CODE >> bit & 1 for bit, pin in enumerate(PINS)}}
    for pin, high in levels.items():
        lines += [f"v{pin} {pin}_drive 0 {ramp('{vdd}' if high else 0)}", f"r{pin} {pin}_drive {pin} 1k"]
    lines += ["rtst tst 0 1k", "rtg tg 0 1k", "rtd td 0 1k", f"rext_board rext 0 {R_EXT:g}",
              "vout0 iout0 l0 0", f"xload0 l0 l0 vload vload {LOAD}",
              *[f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in (1, 2, 3)],
              *[f"c{pin} {pin} 0 1p" for pin in ["done", "err", *CODES]]]
    return lines


def case(setup, vvp, start, rng):
    stem = f"startup_cal_{start}_r{rng}"
    path = setup.folder / f"{stem}_tran.txt"
    path.unlink(missing_ok=True)
    deck = setup.folder / f"{stem}_circuit.spice"
    deck.write_text("\n".join(circuit(setup, vvp, start, rng)) + "\n")
    control = [*conditions(setup.vdd, setup.temp), "set numdgt=15", "save " + " ".join(WAVES),
               f"tran 10n {END:g}", f"wrdata {path} {' '.join(WAVES)}"]
    clocked(setup, stem, deck, control)
    columns = wrdata.vectors(path, count=len(WAVES))
    time = columns[0][0]
    waves = {name: values for name, (_, values) in zip(WAVES, columns)}

    # the code in use at the end, and iout0's final value there
    if not selftrim.level(selftrim.at(time, waves["v(done)"], END - EDGE), setup.vdd, "done"):
        print(f"startup_cal {start} range {rng}: done is low at the end; settle_us is the whole run", file=sys.stderr)
        return END - RAMP
    code = selftrim.code([selftrim.at(time, waves[f"v({pin})"], END - EDGE) for pin in CODES], setup.vdd)
    op_deck = setup.folder / f"{stem}_op_circuit.spice"
    op_deck.write_text("\n".join(op_circuit(setup)) + "\n")
    op_file = setup.folder / f"{stem}_op.txt"
    op_file.unlink(missing_ok=True)
    simulate(setup_named(setup, f"{stem}_op"), op_deck,
             [*conditions(setup.vdd, setup.temp), "save i(vout0)", f"alter vrng dc={setup.vdd * rng:g}",
              *[f"alter v{pin} dc={setup.vdd * (code >> bit & 1):g}" for bit, pin in enumerate(PINS)],
              "op", f"wrdata {op_file} i(vout0)"])
    final = -wrdata.single(op_file)
    settle = settle_time(final, time, -waves["i(vout0)"], RAMP)
    print(f"startup_cal {start} range {rng}: code {code}, settle {settle * 1e6:.3g} us", file=sys.stderr)
    return settle


def measure(setup):
    vvp = compile_start(setup.folder)
    # the cases are independent runs, each ngspice on one thread, so they run side by side
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        runs = {(start, rng): pool.submit(case, setup, vvp, start, rng) for start, rng in CASES}
    settles = {key: run.result() * 1e6 for key, run in runs.items()}
    return [("settle_us", max(settles.values())),
            *[(f"settle_us_{start}_r{rng}", value) for (start, rng), value in settles.items()]]


if __name__ == "__main__":
    sys.exit(main("startup_cal", measure))
