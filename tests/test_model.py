import math
import re
from pathlib import Path

import pytest

from measure import model, tables

CASES = Path(__file__).parent / "cases"
ARRAY = model.Array(fixed=40, shim=10, length_a=1.68, length_b=1.15, width_a=78.4, width_b=95.44)
# heads and body near the kit's res_high_po_5p73, switches near the kit's nfet_01v8 at L = 0.15
RESISTORS = model.Resistors(head=72.8, head_tc1=-4.3e-4, head_tc2=1.2e-5, body=56.6, body_tc1=-1.1e-3,
                            body_tc2=3.5e-6, ron=900.0, ron_tc1=3.2e-3, ron_tc2=2e-6)


def unpowered(resistors=RESISTORS):
    return {(rng, code, temp): model.rb_ohms(code, rng, temp, resistors, ARRAY)
            for rng in model.RANGES for code in model.FIT_CODES for temp in model.FIT_TEMPS}


def test_code_16_of_string_a():
    # 40 fixed units, segments 8, 4, 2 and 1 with four shims, and segment 16 shunted by one switch
    unit = 72.8 + 56.6 * 1.68
    ron = 900 / 78.4
    segment16 = 1 / (1 / (16.1 * unit) + 1 / ron)
    expected = unit * (40 + 15 + 0.4) + segment16
    assert model.rb_ohms(16, 0, 27, RESISTORS, ARRAY) == pytest.approx(expected, rel=1e-12)


def test_code_raises_r_b_down_and_range_halves_it():
    low = [model.rb_ohms(code, 0, 27, RESISTORS, ARRAY) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(low, low[1:]))
    assert low[0] / low[16] == pytest.approx(1.29, abs=0.01)
    high = model.rb_ohms(16, 1, 27, RESISTORS, ARRAY)
    assert 0.4 < high / low[16] < 0.5


def test_resistor_fit_returns_the_resistors_it_was_made_from():
    fitted = model.fit_resistors(unpowered(), ARRAY)
    for name, value in vars(RESISTORS).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-5), name


def test_resistor_fit_tells_heads_from_body():
    # a swapped pair of coefficients must come back swapped
    swapped = model.Resistors(head=72.8, head_tc1=-1.1e-3, head_tc2=3.5e-6, body=56.6, body_tc1=-4.3e-4,
                              body_tc2=1.2e-5, ron=900.0, ron_tc1=3.2e-3, ron_tc2=2e-6)
    fitted = model.fit_resistors(unpowered(swapped), ARRAY)
    assert fitted.head_tc1 == pytest.approx(-1.1e-3, rel=1e-4)
    assert fitted.body_tc1 == pytest.approx(-4.3e-4, rel=1e-4)


def test_resistor_fit_needs_three_temperatures_and_both_ranges():
    table = unpowered()
    with pytest.raises(model.ModelError):
        model.fit_resistors({key: value for key, value in table.items() if key[2] != 85.0}, ARRAY)
    with pytest.raises(model.ModelError):
        model.fit_resistors({key: value for key, value in table.items() if key[0] == 0}, ARRAY)
    table[(0, 16, 27.0)] = -1.0
    with pytest.raises(model.ModelError):
        model.fit_resistors(table, ARRAY)


def test_loop_fit_returns_the_loop_it_was_made_from():
    loop = model.Loop(v0=0.92, c1=-4e-4, c2=3e-6, power=0.09)
    points = [(ratio, temp, loop.at(temp, ratio)) for ratio in (1.29, 1.0, 0.73) for temp in model.FIT_TEMPS]
    fitted = model.fit_loop(points)
    assert fitted.v0 == pytest.approx(0.92, rel=1e-9)
    assert fitted.c1 == pytest.approx(-4e-4, rel=1e-6)
    assert fitted.c2 == pytest.approx(3e-6, rel=1e-6)
    assert fitted.power == pytest.approx(0.09, rel=1e-6)
    assert fitted.at(60.0, 0.9) == pytest.approx(loop.at(60.0, 0.9), rel=1e-9)


def test_loop_fit_sign_of_the_power():
    # gm R_B that falls as R_B rises gives a negative power
    points = [(ratio, temp, 0.9 * ratio ** -0.05) for ratio in (1.29, 1.0, 0.73) for temp in model.FIT_TEMPS]
    assert model.fit_loop(points).power == pytest.approx(-0.05, rel=1e-9)


def test_loop_fit_fails_on_missing_points():
    points = [(ratio, temp, 0.9) for ratio in (1.29, 1.0, 0.73) for temp in (-40.0, 27.0)]
    with pytest.raises(model.ModelError):
        model.fit_loop(points)
    points = [(1.0, temp, 0.9) for temp in model.FIT_TEMPS]
    with pytest.raises(model.ModelError):
        model.fit_loop(points)
    with pytest.raises(model.ModelError):
        model.fit_loop([(1.29, 27.0, float("nan"))] + [(ratio, temp, 0.9) for ratio in (1.0, 0.73) for temp in model.FIT_TEMPS])


def test_array_from_the_trim_netlist():
    array = model.array_from_netlist(Path(__file__).resolve().parent.parent / "spice" / "atigm_rtrim.spice")
    assert (array.fixed, array.shim) == (40, 10)
    assert (array.length_a, array.length_b) == (1.68, 1.15)
    assert array.width_a == pytest.approx(78.4) and array.width_b == pytest.approx(95.44)


def test_array_from_a_garbled_or_missing_netlist(tmp_path):
    with pytest.raises(model.ModelError):
        model.array_from_netlist(tmp_path / "no_such.spice")
    with pytest.raises(model.ModelError):
        model.array_from_netlist(CASES / "rtrim_no_switch.spice")


def test_error_of_the_model():
    assert model.error_pct(101e-6, 100e-6) == pytest.approx(1.0)
    assert model.error_pct(99e-6, 100e-6) == pytest.approx(-1.0)
    with pytest.raises(model.ModelError):
        model.error_pct(99e-6, 0.0)
    assert math.isclose(model.error_pct(200e-6, 100e-6), 100.0)


def test_shaped_loop_fit_returns_the_loop_it_was_made_from():
    loop = model.Loop(v0=0.11, c1=4e-3, c2=2.7e-6, power=-0.9, power_tc=-2e-3, bend=0.6)
    points = [(ratio, temp, loop.at(temp, ratio)) for ratio in (1.29, 1.0, 0.73) for temp in model.FIT_TEMPS]
    fitted = model.fit_loop(points, shaped=True)
    for name in ("v0", "c1", "c2", "power", "power_tc", "bend"):
        assert getattr(fitted, name) == pytest.approx(getattr(loop, name), rel=1e-6), name
    # the plain fit can't follow a power that changes with temperature
    assert model.fit_loop(points).at(-40.0, 1.29) != pytest.approx(loop.at(-40.0, 1.29), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_loop([point for point in points if point[0] != 1.0], shaped=True)


def test_module_defaults_are_the_drawn_array():
    source = (Path(__file__).resolve().parent.parent / "model" / "atigm.va").read_text()
    defaults = dict(re.findall(r"parameter (?:real|integer) (\w+) = ([-0-9.e]+)", source))
    array = model.array_from_netlist(Path(__file__).resolve().parent.parent / "spice" / "atigm_rtrim.spice")
    for name, value in (("n_fixed", array.fixed), ("shim", array.shim), ("length_a", array.length_a),
                        ("length_b", array.length_b), ("width_a", array.width_a), ("width_b", array.width_b)):
        assert float(defaults[name]) == pytest.approx(value), name


def test_comparison_report_names_the_worst_in_either_order():
    table = tables.read_compare(CASES / "model_compare.txt", codes=(0, 16, 31))
    rows = [(int(rng), int(code), *values) for rng, code, *values in zip(*(table[name] for name in tables.COMPARE))]
    lines = model.report(rows)
    assert lines[-1].startswith("worst +1.695 % in range 0 at code 31, 85 C, of 8 comparisons")
    assert "-1.23" in "\n".join(lines) and "16: -0.35" in "\n".join(lines)
    assert model.report(list(reversed(rows)))[-1] == lines[-1]
    larger = rows + [(1, 31, -40.0, 2.6e-4, 2.5948e-4, -2.0)]
    assert model.report(larger)[-1].startswith("worst -2.000 % in range 1 at code 31, -40 C")
    assert model.report(list(reversed(larger)))[-1].startswith("worst -2.000 % in range 1 at code 31, -40 C")


def test_comparison_report_needs_both_ranges():
    with pytest.raises(model.ModelError):
        model.report([(0, 16, 27.0, 1e-4, 1.001e-4, 0.1)])
