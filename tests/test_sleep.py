import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure.sleep import measure, on_currents, sleep

CASES = Path(__file__).parent / "cases"
TEMP = 27.0
EDGE = 30e-6
ON = 7e-6
TAU = 20e-9
TIME = np.linspace(0, 40e-6, 4001)
AFTER = np.clip(TIME - EDGE, 0, None)
TOLERANCE = 1e-9


def falling(on=ON, tau=TAU):
    return on * np.exp(-AFTER / tau)


def outputs(*taus):
    return np.array([falling(tau=tau) for tau in taus])


# known answers

def test_exponential_sleep():
    # 10 ns samples, so the straight line between them lands within a few ns of tau ln 100
    assert sleep(TIME, outputs(TAU), EDGE, [ON]) == pytest.approx(TAU * math.log(100), abs=3e-9)


def test_slower_decay_takes_longer():
    assert sleep(TIME, outputs(1e-6), EDGE, [ON]) == pytest.approx(1e-6 * math.log(100), abs=TOLERANCE)


@pytest.mark.parametrize("taus", [(1e-6, 0.1e-6, 0.1e-6, 0.1e-6), (0.1e-6, 0.1e-6, 0.1e-6, 1e-6)])
def test_slowest_output_decides_in_either_place(taus):
    assert sleep(TIME, outputs(*taus), EDGE, [ON] * 4) == pytest.approx(1e-6 * math.log(100), abs=TOLERANCE)


def test_each_output_against_its_own_on_current():
    # iout1 carries twice the current and falls alike: its band is twice as wide, so it takes as long
    values = np.array([falling(), falling(2 * ON)])
    assert sleep(TIME, values, EDGE, [ON, 2 * ON]) == pytest.approx(sleep(TIME, outputs(TAU), EDGE, [ON]))
    # read against iout0's on-current it would take tau ln 2 longer
    assert sleep(TIME, values, EDGE, [ON, ON]) == pytest.approx(TAU * math.log(200), abs=3e-9)


def test_output_that_dips_back_up_counts_from_its_last_exit():
    values = outputs(0.1e-6)
    values[0, (TIME > 35e-6) & (TIME < 36e-6)] = 0.05 * ON
    assert sleep(TIME, values, EDGE, [ON]) == pytest.approx(6e-6, abs=20e-9)


def test_on_current_is_the_mean_before_the_edge():
    values = outputs(TAU, TAU)
    values[1, TIME <= EDGE] *= 2
    assert on_currents(TIME, values, EDGE) == pytest.approx([ON, 2 * ON])


# waveforms that give no figure

def test_output_still_on_at_the_end_gives_the_whole_run():
    values = outputs(TAU, TAU)
    values[1] = ON
    assert sleep(TIME, values, EDGE, [ON, ON]) == pytest.approx(TIME[-1] - EDGE)


def test_output_that_moves_before_the_edge_fails():
    values = outputs(TAU)
    values[0, TIME <= EDGE] *= 1 + 0.02 * np.sin(TIME[TIME <= EDGE] / 1e-7)
    with pytest.raises(ValueError, match="not settled"):
        on_currents(TIME, values, EDGE)


@pytest.mark.parametrize("on", [[0.0], [-ON], [float("nan")], [ON, ON]])
def test_on_current_that_is_no_current_fails(on):
    with pytest.raises(ValueError, match="on-currents"):
        sleep(TIME, outputs(TAU), EDGE, on)


# files

def whole_run(result, reason):
    """A dead IP gives the whole 10 us after the edge, which fails the row's 1 us, and says why."""
    time, failure = result
    assert time == pytest.approx(10e-6)
    assert re.search(reason, failure)


def tran(wrdata_file, values, m1=ON, injectors=1e-13, kick=0.02):
    columns = []
    for row in [*values, np.full_like(TIME, m1), np.full_like(TIME, injectors), np.full_like(TIME, kick)]:
        columns += [TIME, row]
    return wrdata_file("tran.txt", *columns)


def test_file_gives_the_known_sleep(wrdata_file):
    path = tran(wrdata_file, outputs(TAU, TAU, TAU, 1e-6))
    assert measure(path, EDGE, 0, TEMP) == (pytest.approx(1e-6 * math.log(100), abs=TOLERANCE), None)


def test_dead_ip_fails(wrdata_file):
    # on-current of zero before the edge: nothing to fall from
    path = tran(wrdata_file, np.zeros((4, len(TIME))), m1=0.0)
    whole_run(measure(path, EDGE, 0, TEMP), "iout0 before the edge.*not running")


def test_pa_leakage_before_the_edge_is_not_running(wrdata_file):
    path = tran(wrdata_file, np.array([falling(3e-12)] * 4), m1=3e-12)
    whole_run(measure(path, EDGE, 0, TEMP), "not running")


def test_one_output_under_the_floor_fails(wrdata_file):
    # the floor in the 100 uS range at 27 C is 1.29 uA
    values = outputs(TAU, TAU, TAU, TAU)
    values[2] *= 1.2 / 7
    whole_run(measure(tran(wrdata_file, values), EDGE, 0, TEMP), "iout2 before the edge.*not running")


def test_injectors_on_before_the_edge_fail(wrdata_file):
    path = tran(wrdata_file, outputs(TAU, TAU, TAU, TAU), injectors=1e-7, kick=1.6)
    whole_run(measure(path, EDGE, 0, TEMP), "kick at 1.6 V.*not off")


@pytest.mark.parametrize("case", ["no_such_tran.txt", "wrdata_garbled_middle.txt", "settle_op.txt"])
def test_missing_or_garbled_file_fails(case):
    with pytest.raises(ValueError):
        measure(CASES / case, EDGE, 0, TEMP)


def test_entry_prints_the_figure(entry, wrdata_file):
    path = tran(wrdata_file, outputs(TAU, TAU, TAU, 1e-6))
    done = entry("sleep", "--edge", EDGE, "--temp", TEMP, 0, path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert (name, float(value)) == ("sleep_us", pytest.approx(1e6 * 1e-6 * math.log(100), abs=1e-3))


def test_entry_on_a_dead_ip_prints_the_whole_run(entry, wrdata_file):
    path = tran(wrdata_file, np.zeros((4, len(TIME))), m1=0.0)
    done = entry("sleep", "--edge", EDGE, "--temp", TEMP, 0, path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["sleep_us = 10"]
    assert "not running" in done.stderr and "=" not in done.stderr


@pytest.mark.parametrize("args", [[], ["--edge", EDGE, "--temp", TEMP, 0],
                                  ["--edge", EDGE, "--temp", TEMP, 0, CASES / "wrdata_garbled_middle.txt"]])
def test_entry_with_wrong_arguments_prints_no_figure(entry, fails_quietly, args):
    fails_quietly(entry("sleep", *args))


def test_dead_ip_whose_leakage_moves_says_it_is_not_running(wrdata_file):
    values = np.array([falling(3e-12) * (1 + 0.1 * np.sin(TIME / 1e-7))] * 4)
    whole_run(measure(tran(wrdata_file, values, m1=ON), EDGE, 0, TEMP), "not running")
