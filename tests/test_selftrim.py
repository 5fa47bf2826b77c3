import numpy as np
import pytest

from measure import selftrim
from measure.selftrim import SelftrimError

VDD = 1.8
TIME = np.linspace(0, 100e-6, 10001)
EN_EDGE = 5e-6
DONE_AT = 65e-6
FINAL = 7e-6
WINDOW = 80e-6
# a failed search reads as the whole run after enbuf's edge, beyond the window
WHOLE = TIME[-1] - EN_EDGE


def step(at, high=VDD):
    return np.where(TIME >= at, high, 0.0)


def settled():
    return np.where(TIME >= EN_EDGE, FINAL * (1 - np.exp(-(TIME - EN_EDGE) / 2e-6)), 0.0)


# search time

def test_search_time_from_enbuf_to_done():
    time = selftrim.search_time(TIME, step(EN_EDGE), step(DONE_AT), settled(), FINAL, VDD, WINDOW)
    assert time == pytest.approx(DONE_AT - EN_EDGE, abs=20e-9)


def test_search_time_from_last_enbuf_edge():
    # enbuf drops and comes back at 20 us: the search restarts there
    enbuf = step(EN_EDGE) - step(19e-6) + step(20e-6)
    time = selftrim.search_time(TIME, enbuf, step(DONE_AT), settled(), FINAL, VDD, WINDOW)
    assert time == pytest.approx(DONE_AT - 20e-6, abs=20e-9)


def test_swapped_edges_fail():
    # done high before enbuf rises is no search
    with pytest.raises(SelftrimError):
        selftrim.search_time(TIME, step(DONE_AT), step(EN_EDGE), settled(), FINAL, VDD, WINDOW)


def test_no_done_gives_the_whole_run():
    found = selftrim.search_time(TIME, step(EN_EDGE), np.zeros_like(TIME), settled(), FINAL, VDD, WINDOW)
    assert found == pytest.approx(WHOLE, abs=20e-9) and found > WINDOW


def test_unsettled_output_at_done_gives_the_whole_run():
    # iout0 2 % low at done
    found = selftrim.search_time(TIME, step(EN_EDGE), step(DONE_AT), 0.98 * settled(), FINAL, VDD, WINDOW)
    assert found == pytest.approx(WHOLE, abs=20e-9)


def test_late_done_gives_the_whole_run():
    assert selftrim.search_time(TIME, step(EN_EDGE), step(DONE_AT), settled(), FINAL, VDD, 50e-6) == pytest.approx(WHOLE, abs=20e-9)


def test_a_run_inside_the_window_fails():
    # a failed search could then read inside the limit
    with pytest.raises(SelftrimError, match="window"):
        selftrim.search_time(TIME, step(EN_EDGE), step(DONE_AT), settled(), FINAL, VDD, 100e-6)


def test_enbuf_never_rising_fails():
    with pytest.raises(SelftrimError):
        selftrim.search_time(TIME, np.zeros_like(TIME), step(DONE_AT), settled(), FINAL, VDD, WINDOW)


def test_garbled_waveform_fails():
    done = step(DONE_AT)
    done[500] = np.nan
    with pytest.raises(SelftrimError):
        selftrim.search_time(TIME, step(EN_EDGE), done, settled(), FINAL, VDD, WINDOW)
    with pytest.raises(SelftrimError):
        selftrim.search_time(TIME[::-1], step(EN_EDGE), step(DONE_AT), settled(), FINAL, VDD, WINDOW)
    with pytest.raises(SelftrimError):
        selftrim.search_time(TIME, step(EN_EDGE)[:-1], step(DONE_AT), settled(), FINAL, VDD, WINDOW)


# code pins

def test_code_reads_code0_as_lsb():
    assert selftrim.code([VDD, 0, 0, 0, 0], VDD) == 1
    assert selftrim.code([0, 0, 0, 0, VDD], VDD) == 16
    assert selftrim.code([0.01, VDD, 0.02, 1.75, 0], VDD) == 10


def test_code_fails_between_levels_and_on_a_missing_pin():
    with pytest.raises(SelftrimError):
        selftrim.code([0, 0.9, 0, 0, 0], VDD)
    with pytest.raises(SelftrimError):
        selftrim.code([0, 0, 0, 0], VDD)
    with pytest.raises(SelftrimError):
        selftrim.code([0, np.nan, 0, 0, 0], VDD)


# averages and errors

def test_mean_of_a_step_over_a_window():
    # 0 until 50 us, 2 uA after: the window 40 to 60 us averages 1 uA
    assert selftrim.mean(TIME, step(50e-6, 2e-6), 40e-6, 60e-6) == pytest.approx(1e-6, rel=1e-3)


def test_mean_outside_the_run_fails():
    with pytest.raises(SelftrimError):
        selftrim.mean(TIME, step(50e-6), 90e-6, 110e-6)
    with pytest.raises(SelftrimError):
        selftrim.mean(TIME, step(50e-6), 60e-6, 40e-6)


def test_error_is_signed():
    assert selftrim.error_pct(102e-6, 100e-6) == pytest.approx(2.0)
    assert selftrim.error_pct(98e-6, 100e-6) == pytest.approx(-2.0)
    assert selftrim.error_pct(204e-6, 200e-6) == pytest.approx(2.0)


def test_error_without_a_target_fails():
    with pytest.raises(SelftrimError):
        selftrim.error_pct(100e-6, 0)
    with pytest.raises(SelftrimError):
        selftrim.error_pct(float("nan"), 100e-6)


@pytest.mark.parametrize("values", [[-1.5, 0.7], [0.7, -1.5]])
def test_signed_worst_in_both_orders(values):
    assert selftrim.signed_worst(values) == -1.5


@pytest.mark.parametrize("values", [[1.5, -0.7], [-0.7, 1.5]])
def test_signed_worst_keeps_a_positive_sign(values):
    assert selftrim.signed_worst(values) == 1.5


def test_signed_worst_of_nothing_fails():
    with pytest.raises(SelftrimError):
        selftrim.signed_worst([])
    with pytest.raises(SelftrimError):
        selftrim.signed_worst([1.0, float("nan")])
