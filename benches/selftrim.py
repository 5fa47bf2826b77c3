#!/usr/bin/env python3
"""Self-trim bench: atigm_cal with the sequencer in the loop searches both ranges against R_ext = 10.0 kOhm
in one clocked transient per case, then gm of M1 at each range's code comes from an operating point."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cosim, selftrim, wrdata  # noqa: E402
from measure.bench import BenchError, main, simulate  # noqa: E402
from measure.gm import locate  # noqa: E402
from measure.netlist import Netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["atigm_pgswitch", "atigm_chord", "atigm_cmp", "atigm_osc", "atigm_aon", "atigm_search", "atigm_cal"]
SOURCES = ["atigm_seq.sv", "atigm_seq_cosim.sv"]
PINS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
CODES = ["code0", "code1", "code2", "code3", "code4"]
LOAD = "sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58"

R_EXT = 10.0e3
TARGETS = (1 / R_EXT, 2 / R_EXT)
# The comparator's input noise stands in series with R_ext at the pin: 42.5 uV rms, a new value every 250 ns
# (one clock period), which is the design notes' estimate at tt ("The comparator's noise, an estimate") over
# the square root of two, since a decision differences two samples. Its steps start 37 ns off the grid of en's
# and rng's edges, because a step that lands on another source's breakpoint stalled the time step at the edge.
NOISE_RMS = 42.5e-6
NOISE_STEP = 250e-9
NOISE_DELAY = 37e-9
SEED = 1

# XSPICE cuts trtol to 1 once A devices are present; the clocked runs take the standard 7, which cut their CPU
# time by about 2.3. Over the eight cases 15 of the 16 codes came out the same; the other one's decision lay
# 0.2 % from the threshold, inside the comparator's noise. d_cosim cannot take Icarus back over a point that
# ngspice rejects, which the 1 ps bridge keeps off the sequencer's input events and measure.cosim checks in
# every run (design notes, "The sequencer ran ahead of ngspice under d_cosim").
TRAN_OPTIONS = ".option klu xtrtol=7"

# en rises at EN_AT; the search has until FLIP_AT, where rng goes to the 200 uS range and done follows
EN_AT = 1e-6
EDGE = 10e-9
LIMIT = 100e-6
FLIP_AT = EN_AT + LIMIT
# rng's edge after done is slow, as a board's would be: with a 10 ns edge, ngspice rejected a time step at
# rng's crossing after the sequencer had been advanced over it (d_cosim cannot go back), at 1.62 V
FLIP_EDGE = 1e-6
# after rng changes, the other code settles over APPLY cycles, 10 us at ss
AFTER_FLIP = 20e-6
# cal = 0 raises done APPLY cycles after the wake: at most 12.3 us after en (ss) in the CI run at 3bf1459
PINS_RUN = 20e-6
# idle current over the last 2 us of each run, with done high throughout
IDLE = 2e-6

TT_CASES = (("1v8_27c", 1.8, 27.0), ("1v62_27c", 1.62, 27.0), ("1v98_27c", 1.98, 27.0),
            ("1v8_m40c", 1.8, -40.0), ("1v8_85c", 1.8, 85.0))
# the sequencer's inputs, as d_cosim sees them
SEQ_INPUTS = ["xdut.d_clk", "xdut.d_rst_n", "xdut.d_cal", "xdut.d_rng", "xdut.d_cmp"]
WAVES = ["v(xdut.enbuf)", "v(done)", "i(vout0)", "i(vdd)", "v(err)", *[f"v({pin})" for pin in CODES]]


def find(names, folder):
    files = [folder / name for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")
    return files


def block_files():
    return find([f"{block}.spice" for block in BLOCKS], ROOT / "spice" / "selftrim")


def sequencer_sources():
    return find(SOURCES, ROOT / "rtl")


def compile_sequencer(folder):
    target = folder / "atigm_seq.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sequencer_sources())],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def pwl(*points):
    return "pwl(" + " ".join(f"{time:g} {value}" for time, value in points) + ")"


def cal_circuit(setup, vvp, cal, rng, code):
    """atigm_cal on its pins as a board would drive them. rng is 'flip' for the search run."""
    lines = [f"* Atigm selftrim bench, cal = {cal}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             *[f'.include "{path}"' for path in block_files()],
             f'.model atigm_seq d_cosim(simulation="ivlng" sim_args=["{vvp}"])', TRAN_OPTIONS,
             "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 cal rext done err "
             + " ".join(CODES) + " atigm_cal",
             "vdd vdd 0 {vdd}", "vload vload 0 {vdd}",
             f"ven en_drive 0 {pwl((0, 0), (EN_AT, 0), (EN_AT + EDGE, '{vdd}'))}", "ren en_drive en 1k",
             f"vcal cal_drive 0 {'{vdd}' if cal else 0}", "rcal cal_drive cal 1k"]
    if rng == "flip":
        lines.append(f"vrng rng_drive 0 {pwl((0, 0), (FLIP_AT, 0), (FLIP_AT + FLIP_EDGE, '{vdd}'))}")
    else:
        lines.append(f"vrng rng_drive 0 {'{vdd}' if rng else 0}")
    lines.append("rrng rng_drive rng 1k")
    for bit, pin in enumerate(PINS):
        lines += [f"v{pin} {pin}_drive 0 {'{vdd}' if code >> bit & 1 else 0}", f"r{pin} {pin}_drive {pin} 1k"]

    # test pins as in use; outputs into the next stage's mirror, iout0 through a probe
    lines += ["vtst tst 0 0", "vtg tg 0 0", "vtd td 0 0", "vout0 iout0 l0 0", f"xload0 l0 l0 vload vload {LOAD}",
              *[f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in (1, 2, 3)]]

    # R_ext to vss with the comparator's noise in series, on the pin's own trace
    lines += [f"vnoise rext rext_noise 0 trrandom(1 {NOISE_STEP:g} {NOISE_DELAY:g} {NOISE_RMS:g} 0)",
              f"rext_board rext_noise 0 {R_EXT:g}"]
    # done, err and the code pins into 1 pF each
    lines += [f"c{pin} {pin} 0 1p" for pin in ["done", "err", *CODES]]
    return lines


def op_circuit(setup):
    """atigm_open with pd strapped to pg, as atigm runs with cal = 0."""
    return [f"* Atigm selftrim bench, operating points", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
            ".option klu",
            "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 pg pg rb nb enbuf kick_vcp "
            "atigm_open",
            "vdd vdd 0 {vdd}", "vload vload 0 {vdd}", "ven en_drive 0 {vdd}", "ren en_drive en 1k",
            "vrng rng_drive 0 0", "rrng rng_drive rng 1k",
            *[line for pin in PINS for line in (f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k")],
            "vtst tst 0 0", "vtg tg 0 0", "vtd td 0 0", "vout0 iout0 l0 0", f"xload0 l0 l0 vload vload {LOAD}",
            *[f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in (1, 2, 3)]]


def conditions(vdd, temp):
    return ["set num_threads=1", f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]


def clocked(setup, stem, circuit, control):
    """A transient with the sequencer in the loop. d_cosim's time reversals pass only where no input of the
    sequencer changed inside them (measure.cosim); their number goes to stderr."""
    listing = setup.folder / f"{stem}_events.txt"
    listing.unlink(missing_ok=True)
    run = setup_named(setup, stem)
    simulate(run, circuit, [*control, f"eprint {' '.join(SEQ_INPUTS)} > {listing}"], ignore=cosim.REVERSAL)
    count = cosim.check((setup.folder / f"{stem}.log").read_text(errors="replace"), listing, SEQ_INPUTS, stem)
    print(f"{stem}: {count} time reversals of the sequencer, none with an input event inside", file=sys.stderr)


def transient(setup, stem, circuit_lines, vdd, temp, end):
    circuit = setup.folder / f"{stem}_circuit.spice"
    circuit.write_text("\n".join(circuit_lines) + "\n")
    path = setup.folder / f"{stem}_tran.txt"
    path.unlink(missing_ok=True)
    control = [*conditions(vdd, temp), "set numdgt=15", f"setseed {SEED}", "save " + " ".join(WAVES),
               f"tran 10n {end:g}", f"wrdata {path} {' '.join(WAVES)}"]
    clocked(setup, stem, circuit, control)
    columns = wrdata.vectors(path, count=len(WAVES))
    time = columns[0][0]
    return time, {name: values for name, (_, values) in zip(WAVES, columns)}


def setup_named(setup, stem):
    return type(setup)(stem, setup.folder, setup.header, setup.netlist, setup.top, setup.vdd, setup.temp)


def code_at(time, waves, moment, vdd, what):
    if not selftrim.level(selftrim.at(time, waves["v(done)"], moment), vdd, f"done {what}"):
        raise BenchError(f"done is low {what}")
    return selftrim.code([selftrim.at(time, waves[f"v({pin})"], moment) for pin in CODES], vdd)


def idle_current(time, waves, vdd, end, what):
    end -= EDGE
    start = end - IDLE
    done = waves["v(done)"][(time >= start) & (time <= end)]
    if not len(done) or min(done) < 0.9 * vdd:
        raise BenchError(f"done is not high throughout the idle window {what}")
    return -selftrim.mean(time, waves["i(vdd)"], start, end)


def case(setup, vvp, name, vdd, temp):
    stem = f"selftrim_{name}"

    # the search, 100 uS range selected; then the 200 uS range
    end = FLIP_AT + AFTER_FLIP
    time, waves = transient(setup, f"{stem}_cal", cal_circuit(setup, vvp, 1, "flip", 0), vdd, temp, end)
    codes = (code_at(time, waves, FLIP_AT - EDGE, vdd, "before rng changes"),
             code_at(time, waves, end - EDGE, vdd, "at the end of the run"))
    errs = [selftrim.level(selftrim.at(time, waves["v(err)"], moment), vdd, "err")
            for moment in (FLIP_AT - EDGE, end - EDGE)]
    idle_cal = idle_current(time, waves, vdd, end, "with cal = 1")

    # M1's gm and iout0 at each range's code
    circuit = setup.folder / f"{stem}_op_circuit.spice"
    circuit.write_text("\n".join(op_circuit(setup)) + "\n")
    probe = locate(Netlist(circuit), core="xdut.xcore")
    points = setup.folder / f"{stem}_op.txt"
    points.unlink(missing_ok=True)
    control = [*conditions(vdd, temp), "set appendwrite", "save i(vout0) " + " ".join(probe.columns)]
    for rng, code in enumerate(codes):
        control += [f"alter vrng dc={vdd * rng:g}",
                     *[f"alter v{pin} dc={vdd * (code >> bit & 1):g}" for bit, pin in enumerate(PINS)],
                     "op", f"wrdata {points} i(vout0) {' '.join(probe.columns)}"]
    simulate(setup_named(setup, f"{stem}_op"), circuit, control)
    rows = wrdata.values(points, 1 + len(probe.columns))
    if len(rows) != 2:
        raise BenchError(f"{points}: {len(rows)} operating points where there are 2")
    errors = [selftrim.error_pct(probe.read(row[1:], f"range {rng} code {code}"), TARGETS[rng])
              for rng, (row, code) in enumerate(zip(rows, codes))]
    final = -rows[0][0]

    # the same code from the pins with cal = 0
    time_pins, waves_pins = transient(setup, f"{stem}_pins", cal_circuit(setup, vvp, 0, 1, codes[1]), vdd, temp,
                                      EN_AT + PINS_RUN)
    if code_at(time_pins, waves_pins, EN_AT + PINS_RUN - EDGE, vdd, "with cal = 0") != codes[1]:
        raise BenchError("with cal = 0 the code pins do not show the trim pins' code")
    idle_pins = idle_current(time_pins, waves_pins, vdd, EN_AT + PINS_RUN, "with cal = 0")

    search = selftrim.search_time(time, waves["v(xdut.enbuf)"], waves["v(done)"], -waves["i(vout0)"], final, vdd, LIMIT)
    for rng, (code, err, error) in enumerate(zip(codes, errs, errors)):
        print(f"selftrim {name}: range {rng} code {code} err {err} gm error {error:+.3f} %", file=sys.stderr)
    return {"gm_selftrim_run": selftrim.signed_worst(errors), "selftrim_us": search * 1e6,
            "selftrim_idle": (idle_cal - idle_pins) * 1e6,
            "selftrim_code_low": codes[0], "selftrim_code_high": codes[1]}


def measure(setup):
    cases = TT_CASES if os.environ.get("SIGNOFF_CORNER") == "tt" else ((os.environ.get("SIGNOFF_CORNER", "corner"),
                                                                         setup.vdd, setup.temp),)
    vvp = compile_sequencer(setup.folder)
    # the cases are independent runs, each ngspice on one thread, so they run side by side
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = {name: pool.submit(case, setup, vvp, name, vdd, temp) for name, vdd, temp in cases}
    found = {name: run.result() for name, run in runs.items()}

    figures = [("gm_selftrim_run", selftrim.signed_worst([values["gm_selftrim_run"] for values in found.values()])),
               ("selftrim_us", max(values["selftrim_us"] for values in found.values())),
               ("selftrim_idle", max(values["selftrim_idle"] for values in found.values()))]
    for name, values in found.items():
        figures += [(f"{figure}_{name}", value) for figure, value in values.items()]
    return figures


if __name__ == "__main__":
    sys.exit(main("selftrim", measure))
