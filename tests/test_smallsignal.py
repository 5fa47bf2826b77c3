import math
from pathlib import Path

import numpy as np
import pytest

from measure import smallsignal
from measure.smallsignal import SmallSignalError
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases"
# a log sweep of 20 points a decade, 10 Hz to 100 MHz, ending short of 1e8 as ngspice's does
FREQUENCY = 10 ** np.linspace(1, 8, 141) * (1 - 1e-15)


# spot values

def test_spot_of_a_power_law_between_points():
    density = 1e-9 / np.sqrt(FREQUENCY)
    assert smallsignal.spot(FREQUENCY, density, 1e3) == pytest.approx(1e-9 / math.sqrt(1e3), rel=1e-9)
    assert smallsignal.spot(FREQUENCY, density, 3.3e5) == pytest.approx(1e-9 / math.sqrt(3.3e5), rel=1e-9)


def test_spot_at_the_sweep_end():
    density = np.full(len(FREQUENCY), 2e-12)
    assert smallsignal.spot(FREQUENCY, density, 1e8) == pytest.approx(2e-12)
    assert smallsignal.spot(FREQUENCY, density, 10) == pytest.approx(2e-12)


def test_spot_takes_the_magnitude_of_a_response():
    response = np.full(len(FREQUENCY), 3e-7 - 4e-7j)
    assert smallsignal.spot(FREQUENCY, response, 1e6) == pytest.approx(5e-7)


@pytest.mark.parametrize("at", [5.0, 2e8])
def test_spot_outside_the_sweep_fails(at):
    with pytest.raises(SmallSignalError, match="outside the sweep"):
        smallsignal.spot(FREQUENCY, np.ones(len(FREQUENCY)), at)


def test_spot_of_a_zero_fails():
    values = np.ones(len(FREQUENCY))
    values[70] = 0
    with pytest.raises(SmallSignalError, match="zero"):
        smallsignal.spot(FREQUENCY, values, 1e3)


# integrated noise

def test_white_noise_integrates_to_its_bandwidth():
    density = np.full(len(FREQUENCY), 2e-12)
    expected = 2e-12 * math.sqrt(10e6 - 1e3)
    assert smallsignal.integrated(FREQUENCY, density, 1e3, 10e6) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_integrates_to_its_log_span():
    # 1/f power with 1e-20 A^2 at 1 Hz: 1e-20 ln(1e4) over four decades
    density = np.sqrt(1e-20 / FREQUENCY)
    expected = math.sqrt(1e-20 * math.log(1e4))
    assert smallsignal.integrated(FREQUENCY, density, 1e3, 10e6) == pytest.approx(expected, rel=1e-6)


def test_band_between_points():
    density = np.full(len(FREQUENCY), 1e-12)
    assert smallsignal.integrated(FREQUENCY, density, 1.5e3, 2.5e3) == pytest.approx(1e-12 * math.sqrt(1e3), rel=1e-6)


def test_flicker_and_white_add_in_power():
    white = 3e-12
    density = np.sqrt(white ** 2 + 1e-20 / FREQUENCY)
    expected = math.sqrt(white ** 2 * (10e6 - 1e3) + 1e-20 * math.log(1e4))
    assert smallsignal.integrated(FREQUENCY, density, 1e3, 10e6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("band", [(1, 1e3), (1e3, 1e9), (1e4, 1e3), (1e3, 1e3)])
def test_band_outside_the_sweep_or_empty_fails(band):
    with pytest.raises(SmallSignalError):
        smallsignal.integrated(FREQUENCY, np.ones(len(FREQUENCY)), *band)


def test_negative_density_fails():
    density = np.ones(len(FREQUENCY))
    density[3] = -1
    with pytest.raises(SmallSignalError, match="not positive"):
        smallsignal.integrated(FREQUENCY, density, 1e3, 10e6)


# files

def test_spectrum_file(wrdata_file):
    path = wrdata_file("spectrum.txt", [10.0, 100.0, 1000.0], [3e-11, 2e-11, 1e-11])
    frequency, density = smallsignal.read_spectrum(path)
    assert list(frequency) == [10, 100, 1000]
    assert list(density) == pytest.approx([3e-11, 2e-11, 1e-11])


@pytest.mark.parametrize("frequency, density", [([10.0, 10.0, 100.0], [1.0, 1.0, 1.0]), ([100.0, 10.0, 1.0], [1.0, 1.0, 1.0]),
                                                ([10.0, 100.0, 1000.0], [1.0, 0.0, 1.0]), ([10.0], [1.0])])
def test_bad_spectrum_fails(wrdata_file, frequency, density):
    with pytest.raises(SmallSignalError):
        smallsignal.read_spectrum(wrdata_file("spectrum.txt", frequency, density))


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        smallsignal.read_spectrum(tmp_path / "missing.txt")
    with pytest.raises(DataError, match="not a row of numbers"):
        smallsignal.read_spectrum(CASES / "wrdata_garbled_middle.txt")


def test_response_file_keeps_its_sign(wrdata_file):
    path = wrdata_file("response.txt", [10.0, 100.0], [-1e-7, 2e-7], [0.0, -3e-7])
    frequency, response = smallsignal.read_response(path)
    assert list(response) == [-1e-7 + 0j, 2e-7 - 3e-7j]


def test_real_file_is_no_response(wrdata_file):
    with pytest.raises(DataError):
        smallsignal.read_response(wrdata_file("response.txt", [10.0, 100.0], [1.0, 2.0]))


def test_currents_of_one_point(wrdata_file):
    path = wrdata_file("currents.txt", [0.0], [7e-6], [0.0], [7.1e-6], [0.0], [6.9e-6], [0.0], [7.2e-6])
    assert list(smallsignal.read_currents(path)) == pytest.approx([7e-6, 7.1e-6, 6.9e-6, 7.2e-6])


def test_currents_of_two_points_or_three_outputs_fail(wrdata_file):
    with pytest.raises(SmallSignalError, match="2 rows"):
        smallsignal.read_currents(wrdata_file("two.txt", *([[0.0, 1.0], [1e-6, 1e-6]] * 4)))
    with pytest.raises(DataError, match="3 vectors"):
        smallsignal.read_currents(wrdata_file("three.txt", *([[0.0], [1e-6]] * 3)))


# deviations

def test_deviations_from_the_mean_in_both_orders():
    assert smallsignal.deviations_pct([1e-6, 2e-6, 3e-6, 2e-6]) == pytest.approx([-50, 0, 50, 0])
    assert smallsignal.deviations_pct([3e-6, 2e-6, 1e-6, 2e-6]) == pytest.approx([50, 0, -50, 0])
    assert smallsignal.deviations_pct([20.2e-6, 19.8e-6, 20e-6, 20e-6]) == pytest.approx([1, -1, 0, 0])


@pytest.mark.parametrize("currents", [[1e-6, math.nan, 1e-6, 1e-6], [-1e-6, -1e-6, -1e-6, -1e-6], [1e-6]])
def test_bad_currents_fail(currents):
    with pytest.raises(SmallSignalError):
        smallsignal.deviations_pct(currents)


def test_total_of_one_value(wrdata_file):
    assert smallsignal.read_total(wrdata_file("total.txt", [2.7e-7], [2.7e-7])) == pytest.approx(2.7e-7)


@pytest.mark.parametrize("rows", [([1e-7, 2e-7], [1e-7, 2e-7]), ([0.0], [0.0])])
def test_bad_total_fails(wrdata_file, rows):
    with pytest.raises(SmallSignalError):
        smallsignal.read_total(wrdata_file("total.txt", *rows))
