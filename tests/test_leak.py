from pathlib import Path

import numpy as np
import pytest

from measure.leak import leak_pct, measure

CASES = Path(__file__).parent / "cases"
RAMP = 10e-6
TIME = np.linspace(0, 60e-6, 601)


def run(wrdata_file, m1, injectors):
    m1, injectors = (np.broadcast_to(values, TIME.shape) for values in (m1, injectors))
    return wrdata_file("leak.txt", TIME, m1, TIME, injectors, TIME, np.full_like(TIME, 0.02))


def test_known_share():
    # 3.8 nA of injector current over 3.8 uA in M1 is 0.1 %
    assert leak_pct(3.8e-6, 3.8e-9) == pytest.approx(0.1)
    assert leak_pct(7.6e-6, 3.8e-9) == pytest.approx(0.05)


@pytest.mark.parametrize("m1", [0.0, -3.8e-6, float("nan")])
def test_loop_that_does_not_run_has_no_figure(m1):
    with pytest.raises(ValueError, match="not running"):
        leak_pct(m1, 1e-12)


def test_negative_injector_sum_fails():
    with pytest.raises(ValueError, match="magnitudes"):
        leak_pct(3.8e-6, -1e-9)


def test_file_reads_the_last_window(wrdata_file):
    # the injectors fall off after the ramp; the figure is their settled share
    injectors = 2e-9 + 1e-6 * np.exp(-TIME / 1e-6)
    assert measure(run(wrdata_file, 4e-6, injectors), RAMP) == pytest.approx(0.05, rel=1e-6)


def test_injectors_still_falling_fail(wrdata_file):
    injectors = 2e-9 + 1e-6 * np.exp(-TIME / 10e-6)
    with pytest.raises(ValueError, match="injectors: not settled"):
        measure(run(wrdata_file, 4e-6, injectors), RAMP)


def test_loop_still_rising_fails(wrdata_file):
    m1 = 4e-6 * (1 - np.exp(-TIME / 20e-6))
    with pytest.raises(ValueError, match="M1: not settled"):
        measure(run(wrdata_file, m1, 1e-12), RAMP)


@pytest.mark.parametrize("case", ["no_such_leak.txt", "wrdata_garbled_middle.txt", "settle_op.txt"])
def test_missing_or_garbled_file_fails(case):
    with pytest.raises(ValueError):
        measure(CASES / case, RAMP)


def test_entry_prints_the_figure(entry, wrdata_file):
    done = entry("leak", "--after", RAMP, run(wrdata_file, 4e-6, 2e-9))
    assert (done.returncode, done.stdout) == (0, "startup_leak_pct = 0.05\n")


@pytest.mark.parametrize("args", [[], ["--after", RAMP, CASES / "wrdata_garbled_middle.txt"]])
def test_entry_failure_prints_no_figure(entry, fails_quietly, args):
    fails_quietly(entry("leak", *args))
