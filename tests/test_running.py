from pathlib import Path

import pytest

from measure import running
from measure.running import RunningError, check, floor, least_trimmed

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "running_table.csv"


# the table

@pytest.mark.parametrize("corner, rng, amps", [("tt", 0, 6e-6), ("tt", 1, 20e-6), ("ss", 0, 5e-6)])
def test_least_current_of_each_corner_and_range(corner, rng, amps):
    assert least_trimmed(corner, rng, TABLE) == pytest.approx(amps)
    assert floor(corner, rng, TABLE) == pytest.approx(amps / 2)


@pytest.mark.parametrize("corner, rng", [("ff", 0), ("ss", 1), ("nocorner", 0)])
def test_corner_or_range_the_table_lacks_fails(corner, rng):
    with pytest.raises(RunningError, match="0 rows"):
        least_trimmed(corner, rng, TABLE)


@pytest.mark.parametrize("case, message", [("running_table_garbled.csv", "'six'"),
                                           ("running_table_short_row.csv", "not a row"),
                                           ("running_table_twice.csv", "2 rows"),
                                           ("no_such_table.csv", "no such file")])
def test_garbled_or_missing_table_fails(case, message):
    with pytest.raises(RunningError, match=message):
        least_trimmed("tt", 0, CASES / case)


def test_committed_table_covers_the_three_corners():
    for corner in ("tt", "ss", "ff"):
        for rng in (0, 1):
            assert 1e-6 < least_trimmed(corner, rng) < 50e-6


# running and injectors off

def test_current_at_the_floor_runs():
    check(3e-6, 6e-6, 0.0, "tt", 0, "here", TABLE)


def test_current_under_the_floor_is_not_running():
    # half of 6 uA; a factor of 2 either way must land on the other side
    with pytest.raises(RunningError, match="not running"):
        check(2.99e-6, 6e-6, 0.0, "tt", 0, "here", TABLE)


def test_pa_leakage_is_not_running():
    with pytest.raises(RunningError, match="not running"):
        check(5e-12, 5e-12, 0.0, "tt", 0, "here", TABLE)


def test_negative_current_is_not_running():
    with pytest.raises(RunningError, match="not running"):
        check(-7e-6, 6e-6, 0.0, "tt", 0, "here", TABLE)


@pytest.mark.parametrize("injectors", [6.1e-9, -6.1e-9])
def test_injectors_over_the_leak_share_are_not_off(injectors):
    # 0.1 % of the 6 uA in M1 is 6 nA, whatever the sign
    check(7e-6, 6e-6, 5.9e-9, "tt", 0, "here", TABLE)
    with pytest.raises(RunningError, match="not off"):
        check(7e-6, 6e-6, injectors, "tt", 0, "here", TABLE)


def test_range_floor_is_the_ranges_own():
    # 8 uA runs in the 100 uS range and not in the 200 uS range, whose floor is 10 uA
    check(8e-6, 8e-6, 0.0, "tt", 0, "here", TABLE)
    with pytest.raises(RunningError, match="range 1"):
        check(8e-6, 8e-6, 0.0, "tt", 1, "here", TABLE)
    assert running.SHARE == 0.5
