import math

import pytest

from measure.running import NotRunning, RunningError, check, floor

# half of gm times kT/q: 0.5 * 100 uS * 25.865 mV at 27 C, 0.5 * 200 uS * 20.092 mV at -40 C
FLOOR_LOW_27 = 1.29324e-6
FLOOR_HIGH_COLD = 2.00918e-6


# the floor from physics

def test_floor_of_each_range_and_temperature():
    assert floor(0, 27) == pytest.approx(FLOOR_LOW_27, rel=1e-4)
    assert floor(1, -40) == pytest.approx(FLOOR_HIGH_COLD, rel=1e-4)


def test_floor_follows_the_absolute_temperature():
    # 85 C against -40 C is 358.15 K over 233.15 K, whichever range
    for rng in (0, 1):
        assert floor(rng, 85) / floor(rng, -40) == pytest.approx(358.15 / 233.15, rel=1e-9)
    assert floor(1, 27) / floor(0, 27) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("rng, temp", [(2, 27), ("0", 27), (0, math.nan), (0, -300.0), (0, "27"), (1, None)])
def test_garbled_range_or_temperature_fails(rng, temp):
    with pytest.raises(RunningError):
        floor(rng, temp)


# running and injectors off

def test_current_at_the_floor_runs():
    check(FLOOR_LOW_27 * 1.0001, 6e-6, 0.0, 0, 27, "here")


def test_current_under_the_floor_is_not_running():
    # a factor of 2 either way must land on the other side
    with pytest.raises(NotRunning, match="not running"):
        check(FLOOR_LOW_27 * 0.999, 6e-6, 0.0, 0, 27, "here")
    check(FLOOR_LOW_27 * 2, 6e-6, 0.0, 0, 27, "here")


@pytest.mark.parametrize("current", [5e-12, -7e-6, math.nan])
def test_leakage_negative_or_missing_current_is_not_running(current):
    with pytest.raises(NotRunning, match="not running"):
        check(current, 5e-12, 0.0, 0, 27, "here")


@pytest.mark.parametrize("injectors", [6.1e-9, -6.1e-9])
def test_injectors_over_the_leak_share_are_not_off(injectors):
    # 0.1 % of the 6 uA in M1 is 6 nA, whatever the sign
    check(7e-6, 6e-6, 5.9e-9, 0, 27, "here")
    with pytest.raises(NotRunning, match="not off"):
        check(7e-6, 6e-6, injectors, 0, 27, "here")


def test_range_floor_is_the_ranges_own():
    # 2 uA runs in the 100 uS range and not in the 200 uS range, whose floor is 2.59 uA at 27 C
    check(2e-6, 2e-6, 0.0, 0, 27, "here")
    with pytest.raises(NotRunning, match="range 1"):
        check(2e-6, 2e-6, 0.0, 1, 27, "here")


def test_cold_floor_is_lower():
    # 1.8 uA in the 200 uS range runs at -40 C only if the floor there is 2.01 uA; it is not
    with pytest.raises(NotRunning, match="-40 C"):
        check(1.8e-6, 1.8e-6, 0.0, 1, -40, "here")
    check(2.1e-6, 2.1e-6, 0.0, 1, -40, "here")
