import math
from pathlib import Path

import numpy as np
import pytest

from measure import decide
from measure.netlist import Netlist
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def waveform(at, before, after):
    """A level that steps from before to after at time at, on a 10 ns grid from 0 to 4 us."""
    time = np.arange(0, 4.0001e-6, 10e-9)
    return time, np.where(time < at, before, after)


def decision_file(wrdata_file, nb_step=0.020, r_step=0.018, cmp_level=VDD):
    time, nb = waveform(decide.STEER_START, 0.645, 0.645 + nb_step)
    _, rxi = waveform(decide.STEER_START, 0.020, 0.020 - r_step)
    _, cmp = waveform(decide.STROBE_START, 0.0, cmp_level)
    return wrdata_file("decision.txt", time, nb, time, rxi, time, cmp)


# one decision from its waveforms

def test_steps_and_bit_are_read(wrdata_file):
    found = decide.read(decision_file(wrdata_file), VDD)
    assert found.dv_nb == pytest.approx(0.020)
    assert found.dv_r == pytest.approx(0.018)
    assert found.bit == 1


def test_swapped_steps_read_negative(wrdata_file):
    found = decide.read(decision_file(wrdata_file, nb_step=-0.020, r_step=-0.018, cmp_level=0.0), VDD)
    assert found.dv_nb == pytest.approx(-0.020)
    assert found.dv_r == pytest.approx(-0.018)
    assert found.bit == 0


def test_cmp_between_the_rails_is_undecided(wrdata_file):
    assert decide.read(decision_file(wrdata_file, cmp_level=VDD / 2), VDD).bit is None


@pytest.mark.parametrize("name, error, message", [
    ("decide_garbled.txt", DataError, "not a row of numbers"),
    ("decide_cut_short.txt", decide.DecisionError, "covers 0 to 3e-06 s"),
    ("no_such_file.txt", DataError, "no such file"),
])
def test_bad_decision_file_fails(name, error, message):
    with pytest.raises(error, match=message):
        decide.read(CASES / name, VDD)


def test_decision_file_of_two_vectors_fails(wrdata_file):
    time, nb = waveform(decide.STEER_START, 0.645, 0.665)
    with pytest.raises(DataError, match="2 vectors where 3"):
        decide.read(wrdata_file("two.txt", time, nb, time, nb), VDD)


# the right answer from gm

def test_wanted_bit_either_side_of_the_threshold():
    # 100 uS against 0.992 / R_ext: 3 % more resistance puts gm above the threshold
    assert decide.wanted(100e-6, 10.3e3, 0) == 1
    assert decide.wanted(100e-6, 9.7e3, 0) == 0


def test_wanted_bit_in_the_200_us_range_takes_twice_the_conductance():
    assert decide.wanted(200e-6, 10.3e3, 1) == 1
    assert decide.wanted(200e-6, 9.7e3, 1) == 0
    # the 200 uS range's threshold calls a gm of 100 uS far below
    assert decide.wanted(100e-6, 10.3e3, 1) == 0


def test_threshold_sits_half_a_step_under_the_target():
    # 0.99 / R_ext lies 0.2 % under the threshold, too near for a known answer; a threshold at the
    # target itself would put it 1 % away and call it 0
    with pytest.raises(decide.DecisionError, match="within"):
        decide.wanted(100e-6, 9.9e3, 0)
    assert decide.wanted(100e-6, 10.1e3, 0) == 1


@pytest.mark.parametrize("gm, ohms", [(100e-6, 9.92e3), (0.0, 10e3), (100e-6, -1.0), (-100e-6, 10e3)])
def test_unknown_answer_fails(gm, ohms):
    with pytest.raises(decide.DecisionError):
        decide.wanted(gm, ohms, 0)


# noise of a two-sample difference

def test_white_noise_through_one_pole():
    # integral of S^2 4 sin^2(pi f T) / (1 + (f / fc)^2) over all f is S^2 pi fc (1 - exp(-2 pi fc T))
    frequency = np.linspace(0, 2e9, 2_000_001)
    density, corner, gap = 10e-9, 1e6, 1.25e-6
    expected = density * math.sqrt(math.pi * corner * (1 - math.exp(-2 * math.pi * corner * gap)))
    found = decide.cds_noise(frequency, np.full_like(frequency, density), gap, corner)
    assert found == pytest.approx(expected, rel=2e-3)


def test_white_noise_in_a_band():
    # integral of S^2 4 sin^2(pi f T) from 0 to F is S^2 (2 F - sin(2 pi F T) / (pi T))
    frequency = np.linspace(0, 10e6, 200_001)
    density, gap = 10e-9, 1.25e-6
    band = frequency[-1]
    expected = density * math.sqrt(2 * band - math.sin(2 * math.pi * band * gap) / (math.pi * gap))
    assert decide.cds_noise(frequency, np.full_like(frequency, density), gap) == pytest.approx(expected, rel=1e-4)


def test_slow_noise_cancels_in_the_difference():
    # far below 1 / T, 4 sin^2(pi f T) is (2 pi f T)^2, so the rms is S 2 pi T sqrt(F^3 / 3): 0.14 uV of the
    # 32 uV that the noise carries on its own
    frequency = np.linspace(0, 1e3, 1001)
    density, gap = 1e-6, 1.25e-6
    expected = density * 2 * math.pi * gap * math.sqrt(frequency[-1] ** 3 / 3)
    assert decide.cds_noise(frequency, np.full_like(frequency, density), gap) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, density, gap", [
    ([1e3, 1e3], [1e-9, 1e-9], 1e-6),
    ([1e4, 1e3], [1e-9, 1e-9], 1e-6),
    ([1e3, 1e4], [1e-9, -1e-9], 1e-6),
    ([1e3, 1e4], [1e-9, float("nan")], 1e-6),
    ([1e3], [1e-9], 1e-6),
    ([1e3, 1e4], [1e-9, 1e-9], 0.0),
])
def test_bad_noise_input_fails(frequency, density, gap):
    with pytest.raises(decide.DecisionError):
        decide.cds_noise(frequency, density, gap)


# MP1 by its nets

def test_mirror_copy_on_pg_is_found():
    assert [device.instance for device in decide.mirror(Netlist(CASES / "gm_top_standin.spice"))] == \
        ["xdut.xcore.xloop.xmp1"]


def test_mirror_copy_in_a_flat_core_is_found():
    assert [device.name for device in decide.mirror(Netlist(CASES / "gm_top_extracted.spice"))] == ["x8"]


def test_missing_mirror_fails():
    with pytest.raises(decide.DecisionError, match="MP1 not found"):
        decide.mirror(Netlist(CASES / "gm_top_no_m1.spice"), core="xdut.nocore")
