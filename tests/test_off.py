from pathlib import Path

import numpy as np
import pytest

from measure.off import currents, settled_mean, window_mean

CASES = Path(__file__).parent / "cases"
RAMP = 10e-6
WINDOW = 200e-6
TIME = np.linspace(0, 2e-3, 2001)


def decaying(final, extra, tau):
    return final + extra * np.exp(-TIME / tau)


# known answers

def test_mean_of_a_ramp_over_a_window():
    assert window_mean(TIME, TIME * 1e-6, 1e-3, 1.5e-3) == pytest.approx(1.25e-9)


def test_mean_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert window_mean(time, np.array([0.0, 2.0, 2.0]), 0.5, 1.5) == pytest.approx(1.75)


def test_settled_leakage():
    assert settled_mean(TIME, decaying(100e-12, 1e-9, 50e-6), WINDOW, RAMP, "idd") == pytest.approx(100e-12, rel=1e-6)


def test_large_current_settled_within_two_percent():
    # 40 nA with a tail of 2 % of it at 1.6 ms, falling by a factor e every 400 us
    values = decaying(40e-9, 0.8e-9 * np.exp(1.6e-3 / 400e-6), 400e-6)
    assert settled_mean(TIME, values, WINDOW, RAMP, "idd") == pytest.approx(40e-9, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_current_still_moving_fails(sign):
    # 40 nA with 10 nA left at the end, which moves about 4 % of the figure a window, from above or below
    values = 40e-9 + sign * 10e-9 * np.exp(-(TIME - TIME[-1]) / 1e-3)
    with pytest.raises(ValueError, match="not settled"):
        settled_mean(TIME, values, WINDOW, RAMP, "idd")


def test_pa_that_move_less_than_ten_pa_count_as_settled():
    values = decaying(5e-12, 20e-12, 1e-3)
    assert settled_mean(TIME, values, WINDOW, RAMP, "iout0") == pytest.approx(window_mean(TIME, values, 1.8e-3, 2e-3))


def test_run_too_short_for_two_windows_after_the_ramp_fails():
    with pytest.raises(ValueError, match="too soon"):
        settled_mean(TIME, decaying(1e-9, 0, 1), 1e-3, RAMP, "idd")


# files

def off_file(wrdata_file, supply, outputs):
    columns = []
    for values in (supply, *outputs):
        columns += [TIME, values]
    return wrdata_file("off.txt", *columns)


def test_file_gives_each_current(wrdata_file):
    path = off_file(wrdata_file, decaying(25e-9, 0, 1), [decaying(scale * 1e-11, 0, 1) for scale in (1, 2, 3, 4)])
    supply, outputs = currents(path, WINDOW, RAMP)
    assert supply == pytest.approx(25e-9)
    assert outputs == pytest.approx([1e-11, 2e-11, 3e-11, 4e-11])


def test_entry_prints_nanoamps(entry, wrdata_file):
    path = off_file(wrdata_file, decaying(25e-9, 0, 1), [decaying(scale * 1e-11, 0, 1) for scale in (1, 2, 3, 4)])
    done = entry("off", "--after", RAMP, "--window", WINDOW, path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["iq_off_na = 25", "iout_off_na = 0.01", "iout_off_na = 0.02",
                                        "iout_off_na = 0.03", "iout_off_na = 0.04"]


def test_entry_with_one_output_unsettled_prints_no_figure(entry, fails_quietly, wrdata_file):
    outputs = [decaying(1e-11, 0, 1)] * 3 + [decaying(1e-9, 1e-9, 1e-3)]
    path = off_file(wrdata_file, decaying(25e-9, 0, 1), outputs)
    done = entry("off", "--after", RAMP, "--window", WINDOW, path)
    fails_quietly(done)
    assert "iout3: not settled" in done.stderr


@pytest.mark.parametrize("case", ["no_such_off.txt", "wrdata_garbled_middle.txt", "settle_op.txt"])
def test_entry_on_a_missing_or_garbled_file_prints_no_figure(entry, fails_quietly, case):
    fails_quietly(entry("off", "--after", RAMP, "--window", WINDOW, CASES / case))
