"""The gm model's R_B and loop term, and their fit from block runs."""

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


def quadratic(temps, values):
    """(value at 27 C, tc1, tc2) of the quadratic in T - 27 C through three points."""
    if len(temps) != 3 or len(set(temps)) != 3 or len(values) != 3:
        raise ModelError(f"a quadratic needs three values at three temperatures, not {list(temps)}")
    dt = np.array(temps, dtype=float) - REFERENCE_TEMP
    c0, c1, c2 = np.linalg.solve(np.vander(dt, 3, increasing=True), np.array(values, dtype=float))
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
    return {name: value if isinstance(value, int) else float(value) for name, value in values.items()}


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistor gm {transistors}")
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
