"""The gm model's R_B, loop term and supply current, and their fit from block runs."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from measure import cli, tables

# trim0 .. trim4
WEIGHTS = (1, 2, 4, 8, 16)
MID_CODE = 16
FIT_CODES = (0, 16, 31)
FIT_TEMPS = (-40.0, 27.0, 85.0)
REFERENCE_TEMP = 27.0
KELVIN = 273.15
RANGES = (0, 1)
RANGE_NAMES = {0: "low", 1: "high"}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Array:
    """The trim array as drawn: fixed units, units in parallel in each shim, unit lengths (um) and
    switch widths (um) of strings A and B."""
    fixed: int
    shim: int
    length_a: float
    length_b: float
    width_a: float
    width_b: float


@dataclass(frozen=True)
class Resistors:
    """Unit heads (ohm) and body (ohm/um), and switch on-resistance times width (ohm um), at 27 C
    with their first- and second-order temperature coefficients."""
    head: float
    head_tc1: float
    head_tc2: float
    body: float
    body_tc1: float
    body_tc2: float
    ron: float
    ron_tc1: float
    ron_tc2: float


@dataclass(frozen=True)
class Loop:
    """value = v0 (1 + c1 dT + c2 dT^2) exp((power + power_tc dT) x + bend x^2), with
    x = ln(R_B / R_B16): gm R_B, or the sink current over gm."""
    v0: float
    c1: float
    c2: float
    power: float
    power_tc: float = 0.0
    bend: float = 0.0

    def at(self, temp, ratio):
        dt = temp - REFERENCE_TEMP
        x = math.log(ratio)
        return self.v0 * (1 + self.c1 * dt + self.c2 * dt * dt) * math.exp((self.power + self.power_tc * dt) * x + self.bend * x * x)


@dataclass(frozen=True)
class Supply:
    """Running supply current = per_loop * loop current + fixed (1 + c1 dT + c2 dT^2), in A."""
    per_loop: float
    fixed: float
    c1: float
    c2: float

    def at(self, temp, loop_current):
        dt = temp - REFERENCE_TEMP
        return self.per_loop * loop_current + self.fixed * (1 + self.c1 * dt + self.c2 * dt * dt)


@dataclass(frozen=True)
class Leakage:
    """Power-down supply current = floor + current exp(activation (1/T0 - 1/T)), in A, with T and
    T0 = 27 C in kelvin: an activated leakage over a floor that does not follow temperature."""
    floor: float
    current: float
    activation: float

    def at(self, temp):
        return self.floor + self.current * arrhenius(self.activation, temp)


def arrhenius(activation, temp):
    return math.exp(activation * (1 / (REFERENCE_TEMP + KELVIN) - 1 / (temp + KELVIN)))


def array_from_netlist(path):
    """The trim array's counts and sizes, read from its typed-out netlist."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    instances = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances[words[0].lower()] = dict(word.split("=", 1) for word in words if "=" in word)

    def size(name, key):
        try:
            return float(instances[name][key])
        except (KeyError, ValueError):
            raise ModelError(f"{path}: no {key} on {name}") from None

    fixed = sum(1 for name in instances if re.fullmatch(r"xraf\d+", name))
    shim = sum(1 for name in instances if re.fullmatch(r"xra16s\d+", name))
    if fixed == 0 or shim == 0 or fixed != sum(1 for name in instances if re.fullmatch(r"xrbf\d+", name)):
        raise ModelError(f"{path}: {fixed} fixed units and {shim} shim units in string A, or string B unlike it")
    return Array(fixed, shim, size("xraf0", "l"), size("xrbf0", "l"), size("xsa16", "w"), size("xsb16", "w"))


def bits(code):
    if not 0 <= code <= 31 or code != int(code):
        raise ModelError(f"code {code} is not 0 to 31")
    return [int(code) >> bit & 1 for bit in range(len(WEIGHTS))]


def string_ohms(code, unit, switch, array):
    """One string: the fixed part and each segment of its weight plus a shim, shunted where its bit is 1."""
    total = array.fixed * unit
    for weight, on in zip(WEIGHTS, bits(code)):
        total += 1 / (1 / (weight * unit + unit / array.shim) + on / switch)
    return total


def rb_units(code, rng, unit_a, unit_b, ron, array):
    """R_B from the unit resistances of both strings and the switches' on-resistance times width."""
    string_a = string_ohms(code, unit_a, ron / array.width_a, array)
    if rng == 0:
        return string_a
    branch = string_ohms(code, unit_b, ron / array.width_b, array) + ron / array.width_b
    return 1 / (1 / string_a + 1 / branch)


def scaled(value, tc1, tc2, temp):
    dt = temp - REFERENCE_TEMP
    return value * (1 + tc1 * dt + tc2 * dt * dt)


def rb_ohms(code, rng, temp, resistors, array):
    """R_B as the model computes it."""
    head = scaled(resistors.head, resistors.head_tc1, resistors.head_tc2, temp)
    body = scaled(resistors.body, resistors.body_tc1, resistors.body_tc2, temp)
    ron = scaled(resistors.ron, resistors.ron_tc1, resistors.ron_tc2, temp)
    return rb_units(code, rng, head + body * array.length_a, head + body * array.length_b, ron, array)


def polynomial(temps, values):
    """(a0, a1, a2) of the quadratic a0 + a1 dT + a2 dT^2 in dT = T - 27 C through three points."""
    if len(temps) != 3 or len(set(temps)) != 3 or len(values) != 3:
        raise ModelError(f"a quadratic needs three values at three temperatures, not {list(temps)}")
    dt = np.array(temps, dtype=float) - REFERENCE_TEMP
    return tuple(float(value) for value in np.linalg.solve(np.vander(dt, 3, increasing=True), np.array(values, dtype=float)))


def quadratic(temps, values):
    """(value at 27 C, tc1, tc2) of the quadratic in T - 27 C through three points."""
    c0, c1, c2 = polynomial(temps, values)
    if not c0 > 0:
        raise ModelError(f"values {list(values)} give {c0:g} at 27 C")
    return c0, c1 / c0, c2 / c0


def fit_units(measured, array, iterations=50):
    """(unit_a, unit_b, ron) at one temperature, from R_B of both ranges at codes that differ, by
    Gauss-Newton on the logarithm of R_B."""
    points = sorted(measured)
    if {rng for rng, _ in points} != set(RANGES) or len(points) < 4:
        raise ModelError(f"R_B at {points}: both ranges are needed, at two codes or more each")
    for key in points:
        if not measured[key] > 0:
            raise ModelError(f"R_B at {key} is {measured[key]}")
    wanted = np.log([measured[key] for key in points])

    def model(x):
        unit_a, unit_b, ron = np.exp(x)
        return np.log([rb_units(code, rng, unit_a, unit_b, ron, array) for rng, code in points])

    low = sorted(code for rng, code in points if rng == 0)
    if low != sorted(code for rng, code in points if rng == 1):
        raise ModelError(f"R_B at {points}: both ranges need the same codes")

    # start from string A alone with the switches open, and the switches at a tenth of a unit
    first = low[0]
    units = array.fixed + sum((weight + 1 / array.shim) for weight, on in zip(WEIGHTS, bits(first)) if not on)
    unit_a = measured[(0, first)] / units
    x = np.log([unit_a, unit_a * array.length_b / array.length_a, unit_a / array.shim * array.width_a])

    for _ in range(iterations):
        residual = model(x) - wanted
        jacobian = np.empty((len(points), 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6
            jacobian[:, column] = (model(x + step) - model(x - step)) / 2e-6
        change = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        x = x + change
        if np.max(np.abs(change)) < 1e-10:
            return tuple(np.exp(x))
    raise ModelError(f"the R_B fit did not settle in {iterations} steps")


def fit_resistors(table, array):
    """Resistors from R_B with the core unpowered, keyed (range, code, temperature)."""
    temps = sorted({temp for _, _, temp in table})
    if len(temps) != 3:
        raise ModelError(f"R_B at {len(temps)} temperatures, where the fit takes three")
    heads, bodies, rons = [], [], []
    for temp in temps:
        measured = {(rng, code): value for (rng, code, at), value in table.items() if at == temp}
        unit_a, unit_b, ron = fit_units(measured, array)
        body = (unit_a - unit_b) / (array.length_a - array.length_b)
        heads.append(unit_a - body * array.length_a)
        bodies.append(body)
        rons.append(ron)
    return Resistors(*quadratic(temps, heads), *quadratic(temps, bodies), *quadratic(temps, rons))


def fit_loop(points, shaped=False):
    """Loop from (code's R_B over R_B16, temperature, value) at three temperatures, by least squares
    on the logarithm: a power of the ratio and one level per temperature, whose three levels set v0,
    c1 and c2. SHAPED adds the power's change with temperature and a bend, and needs three codes at
    each temperature."""
    temps = sorted({temp for _, temp, _ in points})
    if len(temps) != 3 or REFERENCE_TEMP not in temps:
        raise ModelError(f"loop points at {temps} C, where the fit takes three temperatures with 27 C")
    for ratio, temp, value in points:
        if not (ratio > 0 and value > 0):
            raise ModelError(f"loop point at {temp} C: ratio {ratio}, value {value}")
    codes = 3 if shaped else 2
    for temp in temps:
        if len({ratio for ratio, at, _ in points if at == temp}) < codes:
            raise ModelError(f"loop points at {temp} C need {codes} codes or more")

    def terms(ratio, temp):
        x = math.log(ratio)
        return [x, x * (temp - REFERENCE_TEMP), x * x] if shaped else [x]

    matrix = np.array([terms(ratio, at) + [1.0 if at == temp else 0.0 for temp in temps] for ratio, at, _ in points])
    solution = np.linalg.lstsq(matrix, np.log([value for _, _, value in points]), rcond=None)[0]
    shape = len(terms(1.0, REFERENCE_TEMP))
    levels = dict(zip(temps, solution[shape:]))
    _, c1, c2 = quadratic(temps, [math.exp(levels[temp]) for temp in temps])
    return Loop(math.exp(levels[REFERENCE_TEMP]), c1, c2, *solution[:shape])


def fit_supply(points):
    """Supply from (temperature, loop current, supply current) at three temperatures, by least squares
    on the relative error: one current per loop current and one fixed level per temperature, whose
    three levels set fixed, c1 and c2."""
    temps = sorted({temp for temp, _, _ in points})
    if len(temps) != 3 or REFERENCE_TEMP not in temps:
        raise ModelError(f"supply points at {temps} C, where the fit takes three temperatures with 27 C")
    for temp, loop, supply in points:
        if not (loop > 0 and supply > 0 and math.isfinite(loop) and math.isfinite(supply)):
            raise ModelError(f"supply point at {temp} C: loop current {loop}, supply current {supply}")
    for temp in temps:
        if len({loop for at, loop, _ in points if at == temp}) < 2:
            raise ModelError(f"supply points at {temp} C need two loop currents or more")

    # each row divided by its supply current, so that every point weighs by its relative error
    matrix = np.array([[loop / supply] + [1.0 / supply if at == temp else 0.0 for temp in temps]
                       for at, loop, supply in points])
    solution = np.linalg.lstsq(matrix, np.ones(len(points)), rcond=None)[0]
    per_loop, levels = solution[0], solution[1:]
    if not per_loop > 0:
        raise ModelError(f"supply current per loop current {per_loop:g}")
    fixed, c1, c2 = quadratic(temps, levels)
    return Supply(float(per_loop), float(fixed), float(c1), float(c2))


def fit_leakage(points, iterations=200):
    """Leakage through (temperature, power-down supply current) at three temperatures, one of them
    27 C, which must rise with temperature faster than any floor with an activated current can't."""
    points = sorted(points)
    temps = [temp for temp, _ in points]
    if len(points) != 3 or len(set(temps)) != 3 or temps[1] != REFERENCE_TEMP:
        raise ModelError(f"power-down points at {temps} C, where the fit takes one below 27 C, 27 C and one above")
    for temp, current in points:
        if not (current > 0 and math.isfinite(current)):
            raise ModelError(f"power-down supply current {current} at {temp} C")
    (cold, low), (_, middle), (hot, high) = points
    if not low < middle < high:
        raise ModelError(f"power-down supply currents {low:g}, {middle:g}, {high:g} A do not rise with temperature")

    # the rise above 27 C over the rise below it grows with the activation from its value at zero
    wanted = (high - middle) / (middle - low)

    def ratio(activation):
        return (arrhenius(activation, hot) - 1) / (1 - arrhenius(activation, cold))

    least = (1 / (REFERENCE_TEMP + KELVIN) - 1 / (hot + KELVIN)) / (1 / (cold + KELVIN) - 1 / (REFERENCE_TEMP + KELVIN))
    if not wanted > least:
        raise ModelError(f"power-down supply currents {low:g}, {middle:g}, {high:g} A at {temps} C rise too slowly "
                         f"for a floor and an activated current")
    lower, upper = 0.0, 1.0
    while ratio(upper) < wanted:
        upper *= 2
        if upper > 1e6:
            raise ModelError(f"power-down supply currents {low:g}, {middle:g}, {high:g} A need an activation above 1e6 K")
    for _ in range(iterations):
        activation = (lower + upper) / 2
        lower, upper = (activation, upper) if ratio(activation) < wanted else (lower, activation)
    activation = (lower + upper) / 2
    current = (high - middle) / (arrhenius(activation, hot) - 1)
    floor = middle - current
    if floor < 0:
        raise ModelError(f"power-down supply currents {low:g}, {middle:g}, {high:g} A give a floor of {floor:g} A")
    return Leakage(floor, current, activation)


def settled_mean(time, values, window, tolerance):
    """Time-weighted mean over the last WINDOW seconds, which must agree with the mean over the
    window before it within TOLERANCE of its size."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 2 or len(time) != len(values) or np.any(np.diff(time) <= 0):
        raise ModelError("the waveform needs rising times, one for each value")
    if not np.all(np.isfinite(values)):
        raise ModelError("the waveform holds a value that is not finite")
    if not window > 0:
        raise ModelError(f"window {window}")
    if time[-1] - 2 * window < time[0]:
        raise ModelError(f"the run lasts {time[-1] - time[0]:g} s, less than two windows of {window:g} s")

    def mean(start, end):
        inside = (time > start) & (time < end)
        times = np.concatenate(([start], time[inside], [end]))
        points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
        return np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)) / (end - start)

    end = time[-1]
    last, before = mean(end - window, end), mean(end - 2 * window, end - window)
    if abs(last - before) > tolerance * abs(last):
        raise ModelError(f"not settled: {last:.6g} over the last {window:g} s, {before:.6g} over the {window:g} s before")
    return float(last)


def parameters(array, resistors, loops):
    """The model's instance parameters, by their names in the Verilog-A module."""
    values = {"n_fixed": array.fixed, "shim": array.shim, "length_a": array.length_a, "length_b": array.length_b,
              "width_a": array.width_a, "width_b": array.width_b}
    values.update({field.name: getattr(resistors, field.name) for field in fields(Resistors)})
    for rng, name in RANGE_NAMES.items():
        gm, current = loops[("gm", rng)], loops[("iref", rng)]
        values.update({f"f0_{name}": gm.v0, f"a1_{name}": gm.c1, f"a2_{name}": gm.c2, f"p_{name}": gm.power,
                       f"v0_{name}": current.v0, f"b1_{name}": current.c1, f"b2_{name}": current.c2,
                       f"q_{name}": current.power, f"qt_{name}": current.power_tc, f"q2_{name}": current.bend})
        if ("iloop", rng) in loops:
            loop, supply = loops[("iloop", rng)], loops[("supply", rng)]
            values.update({f"w0_{name}": loop.v0, f"d1_{name}": loop.c1, f"d2_{name}": loop.c2,
                           f"r_{name}": loop.power, f"rt_{name}": loop.power_tc, f"r2_{name}": loop.bend,
                           f"k_{name}": supply.per_loop, f"i0_{name}": supply.fixed,
                           f"e1_{name}": supply.c1, f"e2_{name}": supply.c2})
    if "leakage" in loops:
        leakage = loops["leakage"]
        values.update({"ioff_floor": leakage.floor, "ioff": leakage.current, "ioff_activation": leakage.activation})
    return {name: value if isinstance(value, int) else float(value) for name, value in values.items()}


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistor figure {transistors}")
    return 100 * (model / transistors - 1)


def report(rows):
    """The comparison as text: each range's codes at 27 C, its swept codes over temperature, and the worst."""
    lines = []
    for rng in RANGES:
        found = [row for row in rows if row[0] == rng]
        if not found:
            raise ModelError(f"no comparison in range {rng}")
        lines.append(f"range {rng} ({100 * (rng + 1)} uS), model gm against the transistors in %")
        flat = sorted((code, error) for code, temp, error in ((r[1], r[2], r[5]) for r in found) if temp == REFERENCE_TEMP)
        for start in range(0, len(flat), 8):
            lines.append("  27 C  " + "  ".join(f"{code:2d}: {error:+.2f}" for code, error in flat[start:start + 8]))
        temps = sorted({row[2] for row in found if row[2] != REFERENCE_TEMP})
        swept = sorted({row[1] for row in found if row[2] != REFERENCE_TEMP})
        if swept:
            errors = {(row[1], row[2]): row[5] for row in found}
            lines.append("  code " + "".join(f"{temp:>8g} C" for temp in temps))
            for code in swept:
                lines.append(f"  {code:4d} " + "".join(f"{errors[(code, temp)]:>+10.2f}" if (code, temp) in errors else f"{'':>10}"
                                                       for temp in temps))
    worst = max(rows, key=lambda row: abs(row[5]))
    lines.append(f"worst {worst[5]:+.3f} % in range {worst[0]} at code {worst[1]}, {worst[2]:g} C, of {len(rows)} comparisons")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description="Print the model bench's comparison.")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    table = tables.read_compare(args.table)
    rows = [(int(rng), int(code), *values) for rng, code, *values in zip(*(table[name] for name in tables.COMPARE))]
    print("\n".join(report(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("model", main))
