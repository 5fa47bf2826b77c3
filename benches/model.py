#!/usr/bin/env python3
"""Model bench: the gm model fitted from block runs at this corner, compiled, and compared with the transistors.

Besides gm and the sinks' current it compares the model's vdd current with the whole IP's, both
taken from transients with the loads on their own supply: running in both ranges at the fit's codes
and temperatures and at codes and temperatures left out of the fit (idd_model_error_pct), and in
power-down over temperature (idd_off_model_error_pct). No row judges these two figures."""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, tables, wrdata  # noqa: E402
from measure.bench import KEYS, LOAD, PIN_OHMS, PINS, BenchError, Deck, main, pin_lines, simulate  # noqa: E402
from measure.gm import locate  # noqa: E402
from measure.netlist import Netlist  # noqa: E402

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

# Supply runs. A running point ramps vdd from 0 V, so the loop starts as it does in use, and is
# read once the start-up is long over. A power-down point starts from its operating point with vdd
# up and the transient must hold it, because after a ramp the nodes between off devices were still
# relaxing 20 ms later at tt, -40 C.
RAMP = 10e-6
RUN_STEP, RUN_STOP, RUN_WINDOW, RUN_SETTLED = 50e-9, 30e-6, 5e-6, 2e-3
OFF_STEP, OFF_STOP, OFF_WINDOW, OFF_SETTLED = 1e-6, 1e-3, 0.25e-3, 1e-2
HELD_OUT = ((8, 27.0), (24, 27.0), (16, -15.0), (16, 60.0))
OFF_TEMPS = (-40.0, -15.0, 27.0, 60.0, 85.0)
OFF_CODE = 16
# the model's supply current, which holds no state, from a short transient
MODEL_STOP = 10e-9


def compare_points():
    points = [(rng, code, model.REFERENCE_TEMP) for rng in model.RANGES for code in range(32)]
    points += [(rng, code, temp) for rng in model.RANGES for code in SWEPT_CODES for temp in SWEPT_TEMPS]
    return points


def supply_points():
    """(en, range, code, temperature) of the supply runs: running at the fit's codes and temperatures
    and at the held-out points in both ranges, then power-down over temperature and in the other range."""
    running = [(1, rng, code, temp) for rng in model.RANGES for temp in model.FIT_TEMPS for code in model.FIT_CODES]
    running += [(1, rng, code, temp) for rng in model.RANGES for code, temp in HELD_OUT]
    off = [(0, 0, OFF_CODE, temp) for temp in OFF_TEMPS] + [(0, 1, OFF_CODE, model.REFERENCE_TEMP)]
    return running + off


def supply_runs(setup):
    """The whole IP's vdd current and loop current at each supply point, from settled transients.

    Returns (en, range, code, temperature, vdd current, loop current, M1's gm); the loop current and
    gm of a power-down point are 0."""
    run = replace(setup, name="model_supply")
    circuit = run.folder / "model_supply_circuit.spice"
    vdd = setup.vdd
    lines = ["* Atigm supply current", *setup.includes,
             "xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm",
             f"vdd vdd 0 dc {vdd:g} pwl(0 0 {RAMP!r} {vdd:g})", f"vload vload 0 dc {vdd:g} pwl(0 0 {RAMP!r} {vdd:g})"]
    lines += [line for pin in ["en", "rng", *PINS] for line in (f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} {PIN_OHMS:g}")]
    lines += [f"r{pin} {pin} 0 {PIN_OHMS:g}" for pin in ("tst", "tg", "td")]
    lines += [f"xload{index} iout{index} iout{index} vload vload {LOAD}" for index in range(SINKS)]
    circuit.write_text("\n".join(lines) + "\n")
    probe = locate(Netlist(circuit))

    control = ["set num_threads=1", "save i(vdd) " + " ".join(probe.columns)]
    paths, ramped = [], True
    for index, (en, rng, code, temp) in enumerate(supply_points()):
        if not en and ramped:
            control += [f"alter @vdd[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]", f"alter @vload[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]"]
            ramped = False
        elif en and not ramped:
            raise BenchError("a running point after the power-down points would start without its ramp")
        path = run.folder / f"model_supply_{index}.txt"
        path.unlink(missing_ok=True)
        step, stop = (RUN_STEP, RUN_STOP) if en else (OFF_STEP, OFF_STOP)
        control += [f"option temp={temp:g}", *pin_lines(rng, code, vdd), f"alter ven dc={vdd * en:g}",
                    f"tran {step!r} {stop!r}", f"wrdata {path} i(vdd) {' '.join(probe.columns)}", "destroy all"]
        paths.append(path)
    simulate(run, circuit, control)

    fingers = len(probe.fingers)
    found = []
    for (en, rng, code, temp), path in zip(supply_points(), paths):
        where = f"{'running' if en else 'power-down'}, range {rng} code {code} at {temp:g} C"
        columns = wrdata.vectors(path, count=1 + len(probe.columns))
        time = columns[0][0]
        values = [column for _, column in columns]
        window, tolerance = (RUN_WINDOW, RUN_SETTLED) if en else (OFF_WINDOW, OFF_SETTLED)
        try:
            # ngspice counts the supply's current into its positive node
            supply = -model.settled_mean(time, values[0], window, tolerance)
            loop = gm = 0.0
            if en:
                gm = probe.read([column[-1] for column in values[1:]], where)
                loop = model.settled_mean(time, sum(abs(column) for column in values[1 + fingers:1 + 2 * fingers]),
                                          window, tolerance)
        except (ValueError, RuntimeError) as error:
            raise BenchError(f"{where}: {error}") from None
        found.append((en, rng, code, temp, supply, loop, gm))
    return found


def unpowered(setup):
    """R_B with the core unpowered at the fit's codes and temperatures, keyed (range, code, temperature)."""
    run = replace(setup, name="model_rb")
    circuit = run.folder / "model_rb_circuit.spice"
    table_path = run.folder / "model_rb.txt"
    lines = ["* Atigm unpowered, with the loop open so that rb is on a pin", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', "vdd vdd 0 0", "iforce 0 rb dc 0",
             "xopen vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td 0 0 0 0 pg pg rb nb_open enbuf_open kick_vcp_open atigm_open"]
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


def fit(table, points, supplies, array):
    resistors = model.fit_resistors(table, array)
    loops = {}
    fit_points = {(rng, code, temp) for rng in model.RANGES for code in model.FIT_CODES for temp in model.FIT_TEMPS}
    for rng in model.RANGES:
        loop_points, drawn = [], []
        for en, at_range, code, temp, supply, loop, gm in supplies:
            if en and at_range == rng and (rng, code, temp) in fit_points:
                rb = model.rb_ohms(code, rng, temp, resistors, array)
                loop_points.append((rb / model.rb_ohms(model.MID_CODE, rng, temp, resistors, array), temp, loop / gm))
                drawn.append((temp, loop, supply))
        loops[("iloop", rng)] = model.fit_loop(loop_points, shaped=True)
        loops[("supply", rng)] = model.fit_supply(drawn)
    loops["leakage"] = model.fit_leakage([(temp, supply) for en, rng, code, temp, supply, _, _ in supplies
                                          if not en and rng == 0 and temp in model.FIT_TEMPS])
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

    Returns (range, code, temperature, gm, R_B, one sink's current) at each comparison point,
    (range, code, temperature, gm) along the curves, and (vdd current, iout0) at each supply point."""
    run = replace(setup, name="model_va")
    circuit = run.folder / "model_va_circuit.spice"
    compare_path = run.folder / "model_va_points.txt"
    curves_path = run.folder / "model_va_curves.txt"
    supply_path = run.folder / "model_va_supply.txt"
    sink = setup.vdd / 2
    lines = ["* Atigm model", ".model atigm_fit atigm"]
    lines += [f"+ {name}={value!r}" for name, value in values.items()]
    lines += [f"vdd vdd 0 {setup.vdd:g}", f"ven en 0 {setup.vdd:g}"]
    lines += [f"v{pin} {pin} 0 0" for pin in ["rng", *PINS, "tst", "tg", "td"]]
    lines += [f"vout{index} iout{index} 0 {sink:g}" for index in range(SINKS)]
    lines.append("n1 vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm_fit")
    circuit.write_text("\n".join(lines) + "\n")

    control = [f"pre_osdi {osdi}", "set num_threads=1", "set appendwrite", "set numdgt=15",
               "save @n1[gm] @n1[rb] i(vout0) i(vdd)"]
    # each transient's mean is written from a plot of its own, one row a point
    control += ["setplot new", "set rows = $curplot"]
    for en, rng, code, temp in supply_points():
        control += [f"option temp={temp:g}", *pin_lines(rng, code, setup.vdd), f"alter ven dc={setup.vdd * en:g}",
                    f"tran {MODEL_STOP / 10!r} {MODEL_STOP!r}", "set last = $curplot", "setplot $rows",
                    f"let row_en = {en}", f"let row_range = {rng}", f"let row_code = {code}", f"let row_temp = {temp:g}",
                    "let row_idd = -mean({$last}.i(vdd))", "let row_iout = -mean({$last}.i(vout0))",
                    f"wrdata {supply_path} row_en row_range row_code row_temp row_idd row_iout", "destroy $last"]
    control.append(f"alter ven dc={setup.vdd:g}")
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
    for path in (compare_path, curves_path, supply_path):
        path.unlink(missing_ok=True)
    simulate(run, circuit, control)

    supplies = [(int(en), int(rng), int(code), temp, idd, iout)
                for en, rng, code, temp, idd, iout in wrdata.values(supply_path, 6)]
    if [(en, rng, code, temp) for en, rng, code, temp, *_ in supplies] != supply_points():
        raise BenchError(f"{supply_path}: the points are not those run")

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
    return compared, curve_rows, [(idd, iout) for *_, idd, iout in supplies]


def measure(setup):
    array = model.array_from_netlist(TRIM_NETLIST)
    table = unpowered(setup)
    points = transistors(setup)
    supplies = supply_runs(setup)
    resistors, loops = fit(table, points, supplies, array)
    values = model.parameters(array, resistors, loops)
    compared, curves, model_supplies = simulate_model(setup, compile_model(setup), values)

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
    supply_rows = [(en, rng, code, temp, idd, idd_model, model.error_pct(idd_model, idd), iout_model)
                   for (en, rng, code, temp, idd, _, _), (idd_model, iout_model) in zip(supplies, model_supplies)]
    tables.write(setup.folder / "model_idd.txt", ["en", "range", "code", "temp_c", "idd_transistor_a", "idd_model_a",
                                                  "error_pct", "iout0_model_a"], supply_rows)
    (setup.folder / "model_params.txt").write_text("# name value\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()))

    figures += [("gm_model_error_pct", row[-1]) for row in rows]
    figures += [("iout_model_error_pct", row[-1]) for row in currents]
    figures += [("idd_model_error_pct", row[6]) for row in supply_rows if row[0]]
    figures += [("idd_off_model_error_pct", row[6]) for row in supply_rows if not row[0]]
    figures += [("iout_off_model_a", row[7]) for row in supply_rows if not row[0]]
    figures += [(f"fit_{name}", float(value)) for name, value in values.items()
                if name not in ("n_fixed", "shim", "length_a", "length_b", "width_a", "width_b")]
    return figures


if __name__ == "__main__":
    sys.exit(main("model", measure))
