#!/usr/bin/env python3
"""Model bench: the gm model fitted from block runs at this corner, compiled, and compared with the transistors."""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, tables, wrdata  # noqa: E402
from measure.bench import KEYS, PINS, BenchError, Deck, main, pin_lines, simulate  # noqa: E402

SOURCE = ROOT / "model" / "atigm.va"
TRIM_NETLIST = ROOT / "spice" / "atigm_rtrim.spice"

# the core unpowered, about the loop's own current forced into rb
FORCED = {0: 7e-6, 1: 22e-6}

FIT, COMPARE = 2, 3
SWEPT_CODES = (0, 4, 10, 22, 28, 31)
SWEPT_TEMPS = (-40.0, -15.0, 10.0, 35.0, 60.0, 85.0)
CURVE_TEMPS = (-40.0, 85.0, 5.0)
SINKS = 4

# the compiled model's R_B against the fit's own, which are the same equations
SAME = 1e-6


def compare_points():
    points = [(rng, code, model.REFERENCE_TEMP) for rng in model.RANGES for code in range(32)]
    points += [(rng, code, temp) for rng in model.RANGES for code in SWEPT_CODES for temp in SWEPT_TEMPS]
    return points


def unpowered(setup):
    """R_B with the core unpowered at the fit's codes and temperatures, keyed (range, code, temperature)."""
    run = replace(setup, name="model_rb")
    circuit = run.folder / "model_rb_circuit.spice"
    table_path = run.folder / "model_rb.txt"
    lines = ["* Atigm core unpowered", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             "vdd vdd 0 0", "iforce 0 rb dc 0",
             "xcore vdd 0 en enb rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pg nb rb vdd vdd atigm_core"]
    lines += [f"v{pin} {pin} 0 0" for pin in ["en", "rng", *PINS, "tst", "tg", "td"]]
    circuit.write_text("\n".join(lines) + "\n")

    control = ["set num_threads=1", "set appendwrite", "set numdgt=15"]
    for temp in model.FIT_TEMPS:
        control.append(f"option temp={temp:g}")
        for rng in model.RANGES:
            control.append(f"alter iforce dc={FORCED[rng]!r}")
            for code in model.FIT_CODES:
                control += [*pin_lines(rng, code, setup.vdd), "op",
                            f"let row_range = {rng}", f"let row_code = {code}", f"let row_temp = {temp:g}",
                            f"let row_ohms = v(rb) / {FORCED[rng]!r}",
                            f"wrdata {table_path} row_range row_code row_temp row_ohms"]
    table_path.unlink(missing_ok=True)
    simulate(run, circuit, control)

    rows = wrdata.values(table_path, 4)
    table = {(int(rng), int(code), temp): ohms for rng, code, temp, ohms in rows}
    wanted = {(rng, code, temp) for rng in model.RANGES for code in model.FIT_CODES for temp in model.FIT_TEMPS}
    if set(table) != wanted or len(rows) != len(wanted):
        raise BenchError(f"{table_path}: R_B at {sorted(table)}, where {sorted(wanted)} were run")
    return table


def transistors(setup):
    """(phase, range, code, temperature, M1's gm, one sink's current) at the loop's fit and comparison points."""
    deck = Deck(setup)
    for temp in model.FIT_TEMPS:
        for rng in model.RANGES:
            for code in model.FIT_CODES:
                deck.point(FIT, rng, code, setup.vdd, temp)
    for rng, code, temp in compare_points():
        deck.point(COMPARE, rng, code, setup.vdd, temp)
    deck.run()

    keys = len(KEYS)
    found = []
    for row in deck.rows():
        phase, rng, code, temp = int(row[0]), int(row[1]), int(row[2]), row[4]
        where = f"range {rng} code {code} at {temp:g} C"
        found.append((phase, rng, code, temp, deck.probe.read(row[keys:], where), row[keys - 1] / SINKS))
    expected = len(model.FIT_TEMPS) * len(model.RANGES) * len(model.FIT_CODES) + len(compare_points())
    if len(found) != expected:
        raise BenchError(f"{deck.points}: {len(found)} points where {expected} were run")
    return found


def fit(table, points, array):
    resistors = model.fit_resistors(table, array)
    loops = {}
    for rng in model.RANGES:
        gm_points, current_points = [], []
        for phase, at_range, code, temp, gm, current in points:
            if phase != FIT or at_range != rng:
                continue
            rb = model.rb_ohms(code, rng, temp, resistors, array)
            ratio = rb / model.rb_ohms(model.MID_CODE, rng, temp, resistors, array)
            gm_points.append((ratio, temp, gm * rb))
            current_points.append((ratio, temp, current / gm))
        loops[("gm", rng)] = model.fit_loop(gm_points)
        loops[("iref", rng)] = model.fit_loop(current_points, shaped=True)
    return resistors, loops


def compile_model(setup):
    osdi = setup.folder / "atigm.osdi"
    osdi.unlink(missing_ok=True)
    with open(setup.folder / "openvaf.log", "w") as log:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf exited with {done.returncode} on {SOURCE}; see {setup.folder / 'openvaf.log'}")
    return osdi


def simulate_model(setup, osdi, values):
    """The compiled model at the comparison points, then at every code over temperature.

    Returns (range, code, temperature, gm, R_B, one sink's current) at each comparison point, and
    (range, code, temperature, gm) along the curves."""
    run = replace(setup, name="model_va")
    circuit = run.folder / "model_va_circuit.spice"
    compare_path = run.folder / "model_va_points.txt"
    curves_path = run.folder / "model_va_curves.txt"
    sink = setup.vdd / 2
    lines = ["* Atigm model", ".model atigm_fit atigm"]
    lines += [f"+ {name}={value!r}" for name, value in values.items()]
    lines += [f"vdd vdd 0 {setup.vdd:g}"] + [f"v{pin} {pin} 0 0" for pin in ["rng", *PINS, "tst", "tg", "td"]]
    lines += [f"vout{index} iout{index} 0 {sink:g}" for index in range(SINKS)]
    lines.append("n1 vdd 0 rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm_fit")
    circuit.write_text("\n".join(lines) + "\n")

    control = [f"pre_osdi {osdi}", "set num_threads=1", "set appendwrite", "set numdgt=15",
               "save @n1[gm] @n1[rb] i(vout0)"]
    for rng, code, temp in compare_points():
        control += [f"option temp={temp:g}", *pin_lines(rng, code, setup.vdd), "op",
                    f"let row_range = {rng}", f"let row_code = {code}", f"let row_temp = {temp:g}",
                    "let row_gm = @n1[gm]", "let row_rb = @n1[rb]", "let row_iout = -i(vout0)",
                    f"wrdata {compare_path} row_range row_code row_temp row_gm row_rb row_iout"]
    first, last, step = CURVE_TEMPS
    for rng in model.RANGES:
        for code in range(32):
            control += [*pin_lines(rng, code, setup.vdd), f"dc temp {first:g} {last:g} {step:g}",
                        f"wrdata {curves_path} @n1[gm]"]
    for path in (compare_path, curves_path):
        path.unlink(missing_ok=True)
    simulate(run, circuit, control)

    compared = [(int(rng), int(code), temp, gm, rb, current) for rng, code, temp, gm, rb, current in wrdata.values(compare_path, 6)]
    if [(rng, code, temp) for rng, code, temp, *_ in compared] != compare_points():
        raise BenchError(f"{compare_path}: the points are not those run")

    curves = wrdata.table(curves_path)
    temps = [first + step * index for index in range(round((last - first) / step) + 1)]
    blocks = [(rng, code) for rng in model.RANGES for code in range(32)]
    if curves.shape != (len(blocks) * len(temps), 2) or any(abs(curves[:, 0] - temps * len(blocks)) > 1e-9):
        raise BenchError(f"{curves_path}: not {len(blocks)} sweeps over {len(temps)} temperatures")
    curve_rows = [(rng, code, temp, gm) for (rng, code), block in zip(blocks, curves[:, 1].reshape(len(blocks), -1))
                  for temp, gm in zip(temps, block)]
    return compared, curve_rows


def measure(setup):
    array = model.array_from_netlist(TRIM_NETLIST)
    table = unpowered(setup)
    points = transistors(setup)
    resistors, loops = fit(table, points, array)
    values = model.parameters(array, resistors, loops)
    compared, curves = simulate_model(setup, compile_model(setup), values)

    figures = []
    for (rng, code, temp), ohms in sorted(table.items()):
        figures.append(("model_rb_fit_error_pct", model.error_pct(model.rb_ohms(code, rng, temp, resistors, array), ohms)))

    measured = [(rng, code, temp, gm, current) for phase, rng, code, temp, gm, current in points if phase == COMPARE]
    rows, currents = [], []
    for (rng, code, temp, gm, current), (_, _, _, gm_model, rb_model, current_model) in zip(measured, compared):
        rb = model.rb_ohms(code, rng, temp, resistors, array)
        if abs(rb_model / rb - 1) > SAME:
            raise BenchError(f"range {rng} code {code} at {temp:g} C: the compiled model's R_B {rb_model:.6g} ohm, "
                             f"the fit's {rb:.6g} ohm")
        rows.append((rng, code, temp, gm, gm_model, model.error_pct(gm_model, gm)))
        currents.append((rng, code, temp, current, current_model, model.error_pct(current_model, current)))
    tables.write(setup.folder / "model_compare.txt", tables.COMPARE, rows)
    tables.write(setup.folder / "model_iout.txt", ["range", "code", "temp_c", "iout_transistor_a", "iout_model_a", "error_pct"], currents)
    tables.write(setup.folder / "model_curves.txt", tables.CURVES, curves)
    (setup.folder / "model_params.txt").write_text("# name value\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()))

    figures += [("gm_model_error_pct", row[-1]) for row in rows]
    figures += [("iout_model_error_pct", row[-1]) for row in currents]
    figures += [(f"fit_{name}", float(value)) for name, value in values.items()
                if name not in ("n_fixed", "shim", "length_a", "length_b", "width_a", "width_b")]
    return figures


if __name__ == "__main__":
    sys.exit(main("model", measure))
