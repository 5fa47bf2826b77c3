from pathlib import Path

import numpy as np
import pytest
from conftest import run_deck

from measure.tian import loop_gain, peak, read_runs

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 8, 81)
POLE = 100e-6 / (2 * np.pi * 1e-9)


def probe_runs(gm, admittance_x, admittance_y):
    """v(x) and i(vi) of both runs for a VCCS of gm from y into x, solved by hand.
    Run 1 puts 1 V across vi, run 2 injects 1 A into x."""
    y1 = admittance_x / (gm - admittance_x - admittance_y)
    y2 = 1 / (admittance_x + admittance_y - gm)
    return y1 + 1, admittance_y * y1, y2, admittance_y * y2


def single_pole(gain):
    return gain / (1 + 1j * FREQUENCY / POLE)


# arithmetic on solved runs

@pytest.mark.parametrize("gm, expected", [(67e-6, -0.67), (-200e-6, 2.0)])
def test_known_loop_from_solved_runs(gm, expected):
    # positive feedback reads negative, negative feedback positive
    admittance_x = 1 / 12.5e3 + 2j * np.pi * FREQUENCY * 1e-9
    gain = loop_gain(*probe_runs(gm, admittance_x, 1 / 50e3))
    assert gain == pytest.approx(single_pole(expected), rel=1e-9)
    assert peak(gain) == pytest.approx(abs(expected), rel=1e-6)


def test_peak_is_the_largest_magnitude_anywhere():
    assert peak([0.3, -0.9j, 0.5 + 0.5j]) == pytest.approx(0.9)
    assert peak([0.5 + 0.5j, -0.9j, 0.3]) == pytest.approx(0.9)


@pytest.mark.parametrize("gain", [[], [0.5, np.nan], [np.inf]])
def test_empty_or_non_finite_gain_fails(gain):
    with pytest.raises(ValueError):
        peak(gain)


# the same loops in ngspice

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("tian"), CASES / "tian_loops.sp")


@pytest.mark.parametrize("loop, expected", [("positive", -0.67), ("negative", 2.0)])
def test_known_loop_in_ngspice(simulated, loop, expected):
    frequency, *runs = read_runs(simulated / f"tian_{loop}_v.txt", simulated / f"tian_{loop}_i.txt")
    assert frequency == pytest.approx(FREQUENCY, rel=1e-6)
    gain = loop_gain(*runs)
    assert gain == pytest.approx(single_pole(expected), rel=1e-4, abs=1e-9)
    assert peak(gain) == pytest.approx(abs(expected), rel=1e-6)


def test_command_on_ngspice_runs(entry, simulated):
    files = [simulated / f"tian_{loop}_{run}.txt" for loop in ("positive", "negative") for run in ("v", "i")]
    done = entry("tian", "--log", simulated / "run.log", *files)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["loop_gain_peak = 0.67", "loop_gain_peak = 2"]


# files

def test_rows_of_the_case_files():
    frequency, v1, i1, v2, i2 = read_runs(CASES / "tian_v.txt", CASES / "tian_i.txt")
    assert list(frequency) == [1, 10, 100]
    assert peak(loop_gain(v1, i1, v2, i2)) == pytest.approx(0.67, rel=1e-6)


@pytest.mark.parametrize("voltage_run, current_run, message", [
    ("tian_v.txt", "tian_i_other_frequencies.txt", "same frequencies"),
    ("tian_v.txt", "tian_i_garbled.txt", "not a row of numbers"),
    ("tian_v_real.txt", "tian_i.txt", "do not split"),
    ("tian_v.txt", "no_such_run.txt", "no such file"),
])
def test_bad_runs_fail(voltage_run, current_run, message):
    with pytest.raises(ValueError, match=message):
        read_runs(CASES / voltage_run, CASES / current_run)


@pytest.mark.parametrize("args", [
    ["tian_v.txt", "tian_i_other_frequencies.txt"],
    ["tian_v.txt", "tian_i_garbled.txt"],
    ["tian_v_real.txt", "tian_i.txt"],
    ["tian_v.txt", "no_such_run.txt"],
    ["tian_v.txt"],
    ["--log", "op_fallback.log", "tian_v.txt", "tian_i.txt"],
    ["--log", "no_such.log", "tian_v.txt", "tian_i.txt"],
])
def test_command_fails_on_bad_input(entry, fails_quietly, args):
    fails_quietly(entry("tian", *(arg if arg.startswith("--") else CASES / arg for arg in args)))


def test_command_passes_a_clean_log(entry):
    done = entry("tian", "--log", CASES / "op_clean.log", CASES / "tian_v.txt", CASES / "tian_i.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["loop_gain_peak = 0.67"]
