import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import model, tables, wrdata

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
    assert array.width_a == pytest.approx(78.4) and array.width_b == pytest.approx(95.52)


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


# supply current

SUPPLY = model.Supply(per_loop=4.07, fixed=0.98e-6, c1=-2.2e-3, c2=5.7e-6)
LEAKAGE = model.Leakage(floor=24e-12, current=75e-12, activation=7300.0)


def supply_points(supply=SUPPLY):
    # loop currents of codes 0, 16 and 31 in the 100 uS range, rising with temperature
    return [(temp, loop * (1 + 2e-3 * (temp - 27)), supply.at(temp, loop * (1 + 2e-3 * (temp - 27))))
            for temp in model.FIT_TEMPS for loop in (5.0e-6, 6.9e-6, 10.6e-6)]


def test_supply_at_a_known_point():
    assert SUPPLY.at(27.0, 6.9e-6) == pytest.approx(4.07 * 6.9e-6 + 0.98e-6, rel=1e-12)
    assert SUPPLY.at(85.0, 0.0) == pytest.approx(0.98e-6 * (1 - 2.2e-3 * 58 + 5.7e-6 * 58 ** 2), rel=1e-12)


def test_supply_fit_returns_the_supply_it_was_made_from_in_either_order():
    for points in (supply_points(), list(reversed(supply_points()))):
        fitted = model.fit_supply(points)
        for name in ("per_loop", "fixed", "c1", "c2"):
            assert getattr(fitted, name) == pytest.approx(getattr(SUPPLY, name), rel=1e-6), name


def test_supply_fit_tells_a_doubled_slope():
    doubled = model.Supply(per_loop=8.14, fixed=0.98e-6, c1=-2.2e-3, c2=5.7e-6)
    assert model.fit_supply(supply_points(doubled)).per_loop == pytest.approx(8.14, rel=1e-6)


def test_supply_fit_fails_on_missing_or_garbled_points():
    points = supply_points()
    with pytest.raises(model.ModelError):
        model.fit_supply([point for point in points if point[0] != 85.0])
    with pytest.raises(model.ModelError):
        model.fit_supply([point for point in points if point[0] != 27.0 or point[1] == 6.9e-6])
    with pytest.raises(model.ModelError):
        model.fit_supply(points[:-1] + [(85.0, 10.6e-6, float("nan"))])
    with pytest.raises(model.ModelError):
        model.fit_supply(points[:-1] + [(85.0, -10.6e-6, 40e-6)])
    # a supply that falls as the loop current rises
    with pytest.raises(model.ModelError):
        model.fit_supply([(temp, loop, 1e-4 - 4 * loop) for temp, loop, _ in points])


def test_leakage_at_27_c_and_its_rise():
    assert LEAKAGE.at(27.0) == pytest.approx(99e-12, rel=1e-12)
    # 7300 K from 27 to 85 C
    rise = math.exp(7300 * (1 / 300.15 - 1 / 358.15))
    assert LEAKAGE.at(85.0) == pytest.approx(24e-12 + 75e-12 * rise, rel=1e-12)
    assert LEAKAGE.at(-40.0) == pytest.approx(24e-12, rel=0.01)


def test_leakage_fit_returns_the_leakage_it_was_made_from_in_either_order():
    points = [(temp, LEAKAGE.at(temp)) for temp in model.FIT_TEMPS]
    for order in (points, list(reversed(points))):
        fitted = model.fit_leakage(order)
        assert fitted.floor == pytest.approx(24e-12, rel=1e-6)
        assert fitted.current == pytest.approx(75e-12, rel=1e-6)
        assert fitted.activation == pytest.approx(7300.0, rel=1e-6)
        assert fitted.at(60.0) == pytest.approx(LEAKAGE.at(60.0), rel=1e-6)


def test_leakage_fit_fails_on_missing_garbled_or_falling_currents():
    points = [(temp, LEAKAGE.at(temp)) for temp in model.FIT_TEMPS]
    with pytest.raises(model.ModelError):
        model.fit_leakage(points[:2])
    with pytest.raises(model.ModelError):
        model.fit_leakage([(-40.0, 24e-12), (60.0, 1e-9), (85.0, 4e-9)])
    with pytest.raises(model.ModelError):
        model.fit_leakage([points[0], (27.0, float("nan")), points[2]])
    with pytest.raises(model.ModelError):
        model.fit_leakage([points[0], points[1], (85.0, -4e-9)])
    # swapped ends: falling with temperature
    with pytest.raises(model.ModelError):
        model.fit_leakage([(-40.0, points[2][1]), points[1], (85.0, points[0][1])])
    # a straight line in 1/T rises too slowly for an activated current over a floor
    with pytest.raises(model.ModelError):
        model.fit_leakage([(-40.0, 90e-12), (27.0, 100e-12), (85.0, 101e-12)])


def test_settled_mean_of_a_real_running_supply():
    # the whole IP at tt, 27 C, 100 uS range, code 16 on the schematic: vdd ramps for 10 us
    time, current = wrdata.waveform(CASES / "model_supply_running.txt")
    assert model.settled_mean(time, current, 5e-6, 2e-3) == pytest.approx(-28.9725e-6, rel=1e-5)
    time, current = wrdata.waveform(CASES / "model_supply_ramp.txt")
    with pytest.raises(model.ModelError):
        model.settled_mean(time, current, 5e-6, 2e-3)


def test_settled_mean_weighs_by_time():
    # each 4 s window holds 1 for 1 s then 3 for 3 s, with its points crowded into the first second
    eps = 1e-9
    time = np.array([0, 0.25, 0.5, 0.75, 1, 1 + eps, 4, 4 + eps, 4.25, 4.5, 4.75, 5, 5 + eps, 8])
    values = np.array([1, 1, 1, 1, 1, 3, 3, 1, 1, 1, 1, 1, 3, 3], dtype=float)
    assert model.settled_mean(time, values, 4.0, 1e-6) == pytest.approx(2.5, rel=1e-6)
    assert model.settled_mean(time, -values, 4.0, 1e-6) == pytest.approx(-2.5, rel=1e-6)


def test_settled_mean_fails_on_a_moving_short_or_garbled_waveform():
    time = np.linspace(0, 30e-6, 601)
    with pytest.raises(model.ModelError):
        model.settled_mean(time, 1e-6 * (1 + time / 30e-6), 5e-6, 2e-3)
    with pytest.raises(model.ModelError):
        model.settled_mean(time[:150], np.ones(150), 5e-6, 2e-3)
    values = np.ones(601)
    values[-3] = float("nan")
    with pytest.raises(model.ModelError):
        model.settled_mean(time, values, 5e-6, 2e-3)
    with pytest.raises(model.ModelError):
        model.settled_mean(time[::-1], np.ones(601), 5e-6, 2e-3)
    with pytest.raises(model.ModelError):
        model.settled_mean(time, np.ones(600), 5e-6, 2e-3)


def test_every_fitted_parameter_is_a_module_parameter():
    source = (Path(__file__).resolve().parent.parent / "model" / "atigm.va").read_text()
    declared = set(re.findall(r"parameter (?:real|integer) (\w+) =", source))
    loop = model.Loop(v0=0.07, c1=3e-3, c2=1e-6, power=-0.4, power_tc=-5e-4, bend=0.18)
    loops = {(kind, rng): loop for kind in ("gm", "iref", "iloop") for rng in model.RANGES}
    loops.update({("supply", rng): SUPPLY for rng in model.RANGES})
    loops["leakage"] = LEAKAGE
    fitted = set(model.parameters(ARRAY, RESISTORS, loops))
    assert fitted == declared - {"v_edge", "vdd_min", "v_knee"}
