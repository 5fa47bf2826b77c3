import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure.running import RunningError
from measure.wake import measure, wake

CASES = Path(__file__).parent / "cases"
TEMP = 27.0
EDGE = 30e-6
FINAL = 7e-6
TAU = 0.3e-6
TIME = np.linspace(0, 80e-6, 8001)
AFTER = np.clip(TIME - EDGE, 0, None)
TOLERANCE = 10e-9


def rising(final=FINAL):
    return final * (1 - np.exp(-AFTER / TAU))


def overshooting(final=FINAL, peak=1.2, rise=0.5e-6):
    """A straight rise to peak times final over rise, then an exponential back to final."""
    ramp = final * peak * AFTER / rise
    back = final * (1 + (peak - 1) * np.exp(-(AFTER - rise) / TAU))
    return np.where(AFTER < rise, ramp, back)


# known answers

def test_exponential_wake():
    time, overshoot = wake(FINAL, TIME, rising(), EDGE)
    assert time == pytest.approx(TAU * math.log(100), abs=TOLERANCE)
    assert overshoot == 0.0


def test_wake_is_timed_from_the_edge():
    # the same wake read against an edge 1 us early takes 1 us longer
    time, _ = wake(FINAL, TIME, rising(), EDGE - 1e-6)
    assert time == pytest.approx(1e-6 + TAU * math.log(100), abs=TOLERANCE)


def test_overshoot_and_its_settling():
    time, overshoot = wake(FINAL, TIME, overshooting(), EDGE)
    assert overshoot == pytest.approx(20.0, abs=0.01)
    # 0.2 exp(-t / tau) = 0.01
    assert time == pytest.approx(0.5e-6 + TAU * math.log(20), abs=TOLERANCE)


def test_overshoot_scales_with_the_peak():
    _, small = wake(FINAL, TIME, overshooting(peak=1.05), EDGE)
    _, large = wake(FINAL, TIME, overshooting(peak=1.1), EDGE)
    assert (small, large) == (pytest.approx(5.0, abs=0.01), pytest.approx(10.0, abs=0.01))


# waveforms that give no figure

def test_ip_that_was_not_off_at_the_edge_fails():
    values = rising()
    values[TIME <= EDGE] = 0.02 * FINAL
    with pytest.raises(ValueError, match="not off"):
        wake(FINAL, TIME, values, EDGE)


@pytest.mark.parametrize("end", [0.99, 1.01])
def test_run_that_ends_away_from_the_operating_point_gives_the_whole_run(end):
    values = rising()
    values[-1] = end * FINAL
    assert wake(FINAL, TIME, values, EDGE) == (pytest.approx(TIME[-1] - EDGE), None)


@pytest.mark.parametrize("final", [-FINAL, 0.0, float("nan")])
def test_final_value_that_is_no_current_into_the_output_fails(final):
    with pytest.raises(ValueError, match="final value"):
        wake(final, TIME, rising(), EDGE)


def test_edge_outside_the_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        wake(FINAL, TIME, rising(), 90e-6)


# the operating point and the files

def point(wrdata_file, name, iout, m1=None, injectors=1e-13, kick=0.02):
    m1 = iout if m1 is None else m1
    return wrdata_file(name, *[column for value in (iout, m1, injectors, kick) for column in ([1.2], [value])])


def test_files_give_the_known_wake(wrdata_file):
    op = point(wrdata_file, "op.txt", FINAL)
    wave = wrdata_file("tran.txt", TIME, rising())
    assert measure(op, wave, EDGE, 0, TEMP) == (pytest.approx(TAU * math.log(100), abs=TOLERANCE), 0.0, None)


def test_dead_ip_gives_the_whole_run(wrdata_file):
    # a pull-down on the wrong phase of en: the en = 1 point is a pA leakage, and the transient sits there too.
    # The whole 50 us after the edge fails the row's 5 us.
    op = point(wrdata_file, "op.txt", 3e-12, m1=2e-12)
    wave = wrdata_file("tran.txt", TIME, rising(3e-12))
    time, overshoot, failure = measure(op, wave, EDGE, 0, TEMP)
    assert (time, overshoot) == (pytest.approx(50e-6), None)
    assert "not running" in failure


def test_operating_point_held_up_by_the_injectors_fails(wrdata_file):
    op = point(wrdata_file, "op.txt", FINAL, injectors=1e-6, kick=1.7)
    wave = wrdata_file("tran.txt", TIME, rising())
    time, overshoot, failure = measure(op, wave, EDGE, 0, TEMP)
    assert (time, overshoot) == (pytest.approx(50e-6), None)
    assert re.search("kick at 1.7 V.*not off", failure)


def test_floor_is_the_ranges_gm_times_ut_at_the_temperature(wrdata_file):
    # 2 uA runs in the 100 uS range (floor 1.29 uA at 27 C), not in the 200 uS range (2.59 uA)
    op = point(wrdata_file, "op.txt", 2e-6)
    wave = wrdata_file("tran.txt", TIME, rising(2e-6))
    assert measure(op, wave, EDGE, 0, TEMP)[2] is None
    time, overshoot, failure = measure(op, wave, EDGE, 1, TEMP)
    assert (time, overshoot) == (pytest.approx(50e-6), None)
    assert "range 1 at 27 C" in failure


def test_garbled_temperature_fails(wrdata_file):
    op = point(wrdata_file, "op.txt", FINAL)
    wave = wrdata_file("tran.txt", TIME, rising())
    with pytest.raises(RunningError, match="temperature"):
        measure(op, wave, EDGE, 0, -400.0)


@pytest.mark.parametrize("op_case, wave_case", [("no_such_op.txt", None), ("wrdata_garbled_middle.txt", None),
                                                 ("settle_op.txt", None), (None, "wrdata_garbled_middle.txt"),
                                                 (None, "no_such_tran.txt")])
def test_missing_or_garbled_files_fail(wrdata_file, op_case, wave_case):
    op = CASES / op_case if op_case else point(wrdata_file, "op.txt", FINAL)
    wave = CASES / wave_case if wave_case else wrdata_file("tran.txt", TIME, rising())
    with pytest.raises(ValueError):
        measure(op, wave, EDGE, 0, TEMP)


def test_entry_prints_both_figures(entry, wrdata_file):
    op = point(wrdata_file, "op.txt", FINAL)
    wave = wrdata_file("tran.txt", TIME, overshooting())
    done = entry("wake", "--edge", EDGE, "--temp", TEMP, 0, op, wave)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["wake_us", "wake_overshoot_pct"]
    assert float(lines[1].split(" = ")[1]) == pytest.approx(20.0, abs=0.01)


def test_entry_on_a_dead_ip_prints_the_whole_run(entry, wrdata_file):
    op = point(wrdata_file, "op.txt", 3e-12)
    wave = wrdata_file("tran.txt", TIME, rising(3e-12))
    done = entry("wake", "--edge", EDGE, "--temp", TEMP, 0, op, wave)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["wake_us = 50"]
    assert "not running" in done.stderr and "=" not in done.stderr


@pytest.mark.parametrize("args", [[], ["--edge", EDGE, "--temp", TEMP, 0, CASES / "no_such_op.txt"],
                                  ["--edge", EDGE, "--temp", TEMP, 2, CASES / "settle_op.txt", CASES / "settle_op.txt"]])
def test_entry_with_wrong_arguments_prints_no_figure(entry, fails_quietly, args):
    fails_quietly(entry("wake", *args))
