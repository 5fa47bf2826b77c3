import math
from pathlib import Path

import numpy as np
import pytest

from measure import gain
from measure.gain import GainError

CASES = Path(__file__).parent / "cases"
FREQUENCIES = [1e3, 1e4, 1e5]
TEMPS = (-40.0, 27.0, 85.0)


def inverting(value, count=3):
    return [-value + 0j] * count


# gain at the centre of an .ac run

def test_gain_of_an_inverting_stage():
    assert gain.stage_gain(FREQUENCIES, inverting(1.12), 1e4) == pytest.approx(1.12)
    assert gain.stage_gain(FREQUENCIES, [-2.0 + 1e-4j, -2.0 + 1e-3j, -2.0 + 1e-2j], 1e4) == pytest.approx(2.0, rel=1e-4)


def test_gain_is_read_at_the_centre():
    assert gain.stage_gain(FREQUENCIES, [-1.0005, -1.0, -0.9995], 1e4) == pytest.approx(1.0)
    assert gain.stage_gain([1e2, 1e3, 1e4], [-1.0005, -1.0, -0.9995], 1e3) == pytest.approx(1.0)


def test_non_inverting_output_fails():
    with pytest.raises(GainError, match="from antiphase"):
        gain.stage_gain(FREQUENCIES, [1.12] * 3, 1e4)
    with pytest.raises(GainError, match="from antiphase"):
        gain.stage_gain(FREQUENCIES, [-1.0, -1.0, -1.0 + 0.03j], 1e4)


@pytest.mark.parametrize("responses", [[-2.0, -1.0, -1.0], [-1.0, -1.0, -2.0], [-1.0, -1.0, -0.99]])
def test_response_that_is_not_flat_fails(responses):
    with pytest.raises(GainError, match="not flat"):
        gain.stage_gain(FREQUENCIES, responses, 1e4)


def test_flatness_is_the_worst_point_in_both_orders():
    assert gain.flatness_pct(FREQUENCIES, [-1.0004, -1.0, -0.9993], 1e4) == pytest.approx(-0.07)
    assert gain.flatness_pct(FREQUENCIES, [-0.9993, -1.0, -1.0004], 1e4) == pytest.approx(-0.07)
    assert gain.flatness_pct(FREQUENCIES, [-1.0008, -1.0, -0.9997], 1e4) == pytest.approx(0.08)


@pytest.mark.parametrize("frequencies, responses, centre, message", [
    (FREQUENCIES, inverting(1.0), 2e4, "not one of"),
    (FREQUENCIES, inverting(1.0), 1e3, "both sides"),
    (FREQUENCIES[:2], inverting(1.0, 2), 1e4, "three or more"),
    (FREQUENCIES, inverting(1.0, 2), 1e4, "three or more"),
    (FREQUENCIES, [-1.0, math.nan, -1.0], 1e4, "not finite"),
    (FREQUENCIES, [0j, 0j, 0j], 1e4, "no response"),
])
def test_bad_run_fails(frequencies, responses, centre, message):
    with pytest.raises(GainError, match=message):
        gain.stage_gain(frequencies, responses, centre)


# spread over temperature and process

def test_temperature_spread_against_27_c_in_both_orders():
    assert gain.temperature_pct([-40, 27, 85], [1.12, 1.10, 1.045]) == pytest.approx(-5.0)
    assert gain.temperature_pct([85, 27, -40], [1.045, 1.10, 1.12]) == pytest.approx(-5.0)
    assert gain.temperature_pct([-40, 27, 85], [1.21, 1.10, 1.045]) == pytest.approx(10.0)
    assert gain.temperature_pct([85, 27, -40], [1.045, 1.10, 1.21]) == pytest.approx(10.0)


def test_temperature_spread_without_27_c_fails():
    with pytest.raises(GainError, match="0 points at 27 C"):
        gain.temperature_pct([-40, 25, 85], [1.0, 1.0, 1.0])
    with pytest.raises(GainError, match="2 points at 27 C"):
        gain.temperature_pct([27, 27, 85], [1.0, 1.0, 1.0])
    with pytest.raises(GainError, match="3 temperatures and 2 gains"):
        gain.temperature_pct([-40, 27, 85], [1.0, 1.0])


def test_process_spread_against_tt():
    spread = gain.process_pct({"ss": 1.232, "tt": 1.10, "ff": 0.968})
    assert spread["ss"] == pytest.approx(12.0)
    assert spread["ff"] == pytest.approx(-12.0)
    assert spread["tt"] == 0


def test_process_spread_without_tt_fails():
    with pytest.raises(GainError, match="no gain at tt"):
        gain.process_pct({"ss": 1.2, "ff": 1.0})


# the bench's table

def test_table_of_both_ranges_and_uses():
    table = gain.read_table(CASES / "gain_table.txt", temps=TEMPS)
    code, temps, gains = table[1, gain.TRIMMED]
    assert code == 17
    assert list(temps) == list(TEMPS)
    assert list(gains) == pytest.approx([1.09, 1.07, 1.04])
    code, temps, gains = table[0, gain.TRIMMED]
    assert list(gains) == pytest.approx([1.12, 1.11, 1.10])
    assert table[1, gain.MID][0] == 16


def test_table_written_by_the_bench_reads_back(tmp_path):
    path = tmp_path / "gain_table.txt"
    rows = [(rng, use, 16 if use else 9, temp, 1.0 + rng + temp / 1000)
            for rng in (1, 0) for use in (gain.MID, gain.TRIMMED) for temp in reversed(TEMPS)]
    gain.write_table(path, rows)
    table = gain.read_table(path, temps=TEMPS)
    assert table[0, gain.TRIMMED][0] == 9
    assert list(table[1, gain.MID][2]) == pytest.approx([1.96, 2.027, 2.085])


@pytest.mark.parametrize("name, message", [
    ("gain_table_garbled.txt", ":9: not a row of numbers"),
    ("gain_table_missing.txt", "range 1, code 16: 2 temperatures"),
    ("gain_table_code16_wrong.txt", "range 1, code 16: code 17"),
    ("gain_table_two_codes.txt", r"range 0, trimmed: codes \[15, 16\]"),
    ("gain_table_half_code.txt", "not a whole number"),
    ("no_such_gain_table.txt", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        gain.read_table(CASES / name, temps=TEMPS)


def test_table_of_the_wrong_sweep_fails():
    with pytest.raises(GainError, match="not the sweep's"):
        gain.read_table(CASES / "gain_table.txt")


def test_default_sweep_holds_27_c_once():
    assert gain.TEMPS.count(27.0) == 1 and gain.TEMPS[0] == -40 and gain.TEMPS[-1] == 85
    assert np.all(np.diff(gain.TEMPS) > 0)
