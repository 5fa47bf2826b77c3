import math
from pathlib import Path

import numpy as np
import pytest

from measure.netlist import NetlistError
from measure.rewake import LEAST_WINDOW, clock, crossings, enables, measure, rewake

CASES = Path(__file__).parent / "cases"
VDD = 1.8
FINAL = 7e-6
TAU = 0.3e-6
START = 0.5e-6
BACK = 0.55e-6
EDGE = 0.6e-6
TIME = np.linspace(0, 7e-6, 7001)
TOLERANCE = 10e-9


def recovering(edge=EDGE, final=FINAL, depth=0.0):
    """Running at final, down to depth times final while en is low, then an exponential back from edge."""
    after = np.clip(TIME - edge, 0, None)
    low = final * depth
    values = np.where(TIME < START, final, low + (final - low) * (1 - np.exp(-after / TAU)))
    return np.where((TIME >= START) & (TIME < edge), low, values)


def overshooting(peak=1.2, rise=0.5e-6):
    """Off until EDGE, a straight rise to peak times FINAL over rise, then an exponential back to FINAL."""
    after = np.clip(TIME - EDGE, 0, None)
    back = FINAL * (1 + (peak - 1) * np.exp(-(after - rise) / TAU))
    values = np.where(after < rise, FINAL * peak * after / rise, back)
    return np.where(TIME < START, FINAL, values)


def step(at, rising):
    """An enable that switches at at over 2 ns, rising or falling, between 0 and VDD."""
    share = np.clip((TIME - at) / 2e-9 + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def low_pulse(fall, back):
    """The complement of an enable that went low at fall and came back at back: high in between."""
    return np.minimum(step(fall, True), step(back, False))


# the internal enable's edge

def test_crossings_interpolate_in_their_own_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, values, 0.25, True)) == pytest.approx([0.25, 2.25])
    assert list(crossings(time, values, 0.25, False)) == pytest.approx([1.75])


def test_clock_is_the_complement_falling_not_rising():
    edge = clock(TIME, [(low_pulse(0.52e-6, 0.73e-6), False)], VDD / 2, START, BACK)
    assert edge == pytest.approx(0.73e-6, abs=1e-12)


def test_clock_takes_the_last_of_several_falls():
    chatter = np.maximum(low_pulse(0.52e-6, 0.6e-6), low_pulse(0.8e-6, 1.1e-6))
    assert clock(TIME, [(chatter, False)], VDD / 2, START, BACK) == pytest.approx(1.1e-6, abs=1e-12)


@pytest.mark.parametrize("complement, buffered, later", [(0.7e-6, 0.9e-6, 0.9e-6), (0.9e-6, 0.7e-6, 0.9e-6)])
def test_clock_takes_the_later_of_the_complement_and_the_buffer(complement, buffered, later):
    signals = [(low_pulse(0.52e-6, complement), False), (step(buffered, True), True)]
    assert clock(TIME, signals, VDD / 2, START, BACK) == pytest.approx(later, abs=1e-12)


def test_clock_ignores_crossings_before_en_falls():
    # the buffer settling at power-up, long before the pulse
    buffered = step(0.1e-6, True)
    assert clock(TIME, [(buffered, True)], VDD / 2, START, BACK) == BACK


def test_clock_starts_at_the_pin_where_the_enable_never_moved():
    # a 5 ns glitch that moved enb to 0.6 V only
    small = np.where((TIME > 0.5e-6) & (TIME < 0.51e-6), 0.6, 0.0)
    assert clock(TIME, [(small, False)], VDD / 2, START, BACK) == BACK


def test_enables_of_today_and_of_the_buffered_circuit():
    assert enables(CASES / "rewake_top.spice") == [("xdut.enb", False)]
    assert enables(CASES / "rewake_top_buffered.spice") == [("xdut.enb", False), ("xdut.enbuf", True)]


def test_circuit_with_no_complement_at_the_top_fails():
    with pytest.raises(ValueError, match="no net xdut.enb"):
        enables(CASES / "rewake_top_enb_inside.spice")


def test_missing_netlist_fails():
    with pytest.raises(NetlistError):
        enables(CASES / "no_such_top.spice")


# known answers

def test_exponential_rewake_timed_from_the_edge():
    time, overshoot, failure = rewake(FINAL, TIME, recovering(), START, EDGE)
    assert time == pytest.approx(TAU * math.log(100), abs=TOLERANCE)
    assert (overshoot, failure) == (0.0, None)


def test_the_same_rewake_against_an_earlier_edge_takes_that_much_longer():
    time, _, _ = rewake(FINAL, TIME, recovering(), START, EDGE - 0.05e-6)
    assert time == pytest.approx(0.05e-6 + TAU * math.log(100), abs=TOLERANCE)


def test_a_dip_that_stays_in_the_band_reads_zero():
    time, overshoot, failure = rewake(FINAL, TIME, recovering(depth=0.995), START, EDGE)
    assert (time, overshoot, failure) == (0.0, 0.0, None)


def test_overshoot_and_its_settling():
    time, overshoot, failure = rewake(FINAL, TIME, overshooting(), START, EDGE)
    assert overshoot == pytest.approx(20.0, abs=0.01)
    assert time == pytest.approx(0.5e-6 + TAU * math.log(20), abs=TOLERANCE)
    assert failure is None


def test_overshoot_scales_with_the_peak():
    _, small, _ = rewake(FINAL, TIME, overshooting(peak=1.05), START, EDGE)
    _, large, _ = rewake(FINAL, TIME, overshooting(peak=1.1), START, EDGE)
    assert (small, large) == (pytest.approx(5.0, abs=0.01), pytest.approx(10.0, abs=0.01))


def test_overshoot_counts_only_after_the_edge():
    values = recovering()
    values[(TIME > START) & (TIME < EDGE)] = 1.5 * FINAL
    assert rewake(FINAL, TIME, values, START, EDGE)[1] == 0.0


# cases that fail with the whole run after the edge

def test_dead_ip_gives_the_whole_run():
    values = np.where(TIME < START, FINAL, 1e-9)
    time, overshoot, failure = rewake(FINAL, TIME, values, START, EDGE)
    assert time == pytest.approx(TIME[-1] - EDGE)
    assert overshoot == 0.0
    assert "ends at" in failure


@pytest.mark.parametrize("end", [0.99, 1.01])
def test_run_that_ends_away_from_the_operating_point_gives_the_whole_run(end):
    values = recovering()
    values[-1] = end * FINAL
    time, _, failure = rewake(FINAL, TIME, values, START, EDGE)
    assert time == pytest.approx(TIME[-1] - EDGE)
    assert "ends at" in failure


@pytest.mark.parametrize("before", [0.98, 1.02])
def test_case_that_did_not_start_settled_gives_the_whole_run(before):
    values = recovering()
    values[TIME <= START] = before * FINAL
    time, _, failure = rewake(FINAL, TIME, values, START, EDGE)
    assert time == pytest.approx(TIME[-1] - EDGE)
    assert "settled running state" in failure


def test_slow_rise_that_never_powered_down_gives_the_whole_run():
    values = recovering(depth=0.02)
    time, _, failure = rewake(FINAL, TIME, values, START, EDGE, off_at=BACK)
    assert time == pytest.approx(TIME[-1] - EDGE)
    assert "not off" in failure
    assert rewake(FINAL, TIME, recovering(), START, EDGE, off_at=BACK)[2] is None


# inputs that give no figure

@pytest.mark.parametrize("final", [-FINAL, 0.0, float("nan")])
def test_final_value_that_is_no_current_into_the_output_fails(final):
    with pytest.raises(ValueError, match="final value"):
        rewake(final, TIME, recovering(), START, EDGE)


@pytest.mark.parametrize("start, edge", [(START, 0.4e-6), (START, 8e-6), (-1e-6, EDGE)])
def test_edges_out_of_order_or_outside_the_run_fail(start, edge):
    with pytest.raises(ValueError, match="in that order"):
        rewake(FINAL, TIME, recovering(), start, edge)


def test_run_too_short_to_fail_a_dead_case_fails():
    short = TIME < EDGE + LEAST_WINDOW - 0.1e-6
    with pytest.raises(ValueError, match="short of"):
        rewake(FINAL, TIME[short], recovering()[short], START, EDGE)


def test_waveform_whose_time_does_not_rise_fails():
    time = TIME.copy()
    time[100] = time[99]
    with pytest.raises(ValueError, match="does not rise"):
        rewake(FINAL, time, recovering(), START, EDGE)


# the files of one case

def point(wrdata_file, iout, m1=None, injectors=1e-13, kick=0.02):
    m1 = iout if m1 is None else m1
    return wrdata_file("op.txt", *[column for value in (iout, m1, injectors, kick) for column in ([1.2], [value])])


def wave(wrdata_file, values, *enables, name="case.txt"):
    return wrdata_file(name, *[column for signal in (values, *enables) for column in (TIME, signal)])


def test_files_give_the_known_rewake(wrdata_file):
    op = point(wrdata_file, FINAL)
    case = wave(wrdata_file, recovering(), low_pulse(0.52e-6, EDGE))
    time, overshoot, failure = measure(op, case, 0, 27.0, VDD, START, BACK, [False])
    assert time == pytest.approx(TAU * math.log(100), abs=TOLERANCE)
    assert (overshoot, failure) == (0.0, None)


def test_files_with_the_buffer_take_its_later_edge(wrdata_file):
    op = point(wrdata_file, FINAL)
    case = wave(wrdata_file, recovering(), low_pulse(0.52e-6, 0.57e-6), step(EDGE, True))
    time, _, _ = measure(op, case, 0, 27.0, VDD, START, BACK, [False, True])
    assert time == pytest.approx(TAU * math.log(100), abs=TOLERANCE)


def test_operating_point_of_a_dead_ip_gives_the_whole_run(wrdata_file):
    # a pA leakage at the en = 1 point: the band around it would be meaningless
    op = point(wrdata_file, 3e-12, m1=2e-12)
    case = wave(wrdata_file, np.full_like(TIME, 3e-12), low_pulse(0.52e-6, EDGE))
    time, overshoot, failure = measure(op, case, 0, 27.0, VDD, START, BACK, [False])
    assert (time, overshoot) == (pytest.approx(TIME[-1] - EDGE), None)
    assert "not running" in failure


def test_operating_point_held_up_by_the_injectors_gives_the_whole_run(wrdata_file):
    op = point(wrdata_file, FINAL, injectors=1e-6, kick=1.7)
    case = wave(wrdata_file, recovering(), low_pulse(0.52e-6, EDGE))
    time, overshoot, failure = measure(op, case, 0, 27.0, VDD, START, BACK, [False])
    assert (time, overshoot) == (pytest.approx(TIME[-1] - EDGE), None)
    assert "kick at 1.7 V" in failure and "not off" in failure


@pytest.mark.parametrize("op_case, case_case", [("no_such_op.txt", None), ("wrdata_garbled_middle.txt", None),
                                                 ("settle_op.txt", None), (None, "wrdata_garbled_middle.txt"),
                                                 (None, "no_such_case.txt"), (None, "settle_op.txt")])
def test_missing_or_garbled_files_fail(wrdata_file, op_case, case_case):
    op = CASES / op_case if op_case else point(wrdata_file, FINAL)
    case = CASES / case_case if case_case else wave(wrdata_file, recovering(), low_pulse(0.52e-6, EDGE))
    with pytest.raises(ValueError):
        measure(op, case, 0, 27.0, VDD, START, BACK, [False])


def test_case_file_without_the_buffer_column_fails(wrdata_file):
    op = point(wrdata_file, FINAL)
    case = wave(wrdata_file, recovering(), low_pulse(0.52e-6, EDGE))
    with pytest.raises(ValueError, match="2 vectors where 3"):
        measure(op, case, 0, 27.0, VDD, START, BACK, [False, True])
