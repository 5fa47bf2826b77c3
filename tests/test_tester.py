import math

import pytest

from measure import tester
from measure.tester import (IDEAL, MINUS, PLUS, PROBE_MINUS, PROBE_PLUS, CENTRE, READ, Instruments, binary_codes,
                            code_gm, difference_gm, quantize)

# A replica whose td current is linear in tg: 100 uS through 6 uA at 0.65 V
GM = 100e-6
NB = 0.65
CURRENT = 6e-6
FINE = Instruments(volt_resolution=100e-6, volt_offset=0.0, source_resolution=50e-6, current_resolution=1e-9)


def replica(volts, gm=GM):
    return CURRENT + gm * (volts - NB)


def plain_steps(instruments, gm=GM, nb=NB):
    centre = instruments.volts(nb)
    minus, plus = instruments.setting(centre - 5e-3), instruments.setting(centre + 5e-3)
    return {READ: (0.0, nb, replica(nb, gm)), MINUS: (minus, minus, replica(minus, gm)),
            PLUS: (plus, plus, replica(plus, gm))}


def matched_steps(instruments, gm=GM, nb=NB):
    volts = instruments.volts(nb)
    steps = {READ: (0.0, nb, replica(nb, gm))}
    for step, wanted in ((PROBE_MINUS, volts - 5e-3), (PROBE_PLUS, volts + 5e-3), (CENTRE, volts)):
        setting = instruments.setting(wanted)
        steps[step] = (setting, setting, replica(setting, gm))
    slope = (instruments.amps(steps[PROBE_PLUS][2]) - instruments.amps(steps[PROBE_MINUS][2])) / 10e-3
    centre = steps[CENTRE][0] + (instruments.amps(steps[READ][2]) - instruments.amps(steps[CENTRE][2])) / slope
    for step, wanted in ((MINUS, centre - 5e-3), (PLUS, centre + 5e-3)):
        setting = instruments.setting(wanted)
        steps[step] = (setting, setting, replica(setting, gm))
    return steps


def test_quantize_to_the_nearest_step():
    assert quantize(0.65432, 1e-4) == pytest.approx(0.6543, abs=1e-12)
    assert quantize(0.65438, 1e-4) == pytest.approx(0.6544, abs=1e-12)
    assert quantize(-0.65438, 1e-4) == pytest.approx(-0.6544, abs=1e-12)
    assert quantize(6.0004e-6, 1e-9) == pytest.approx(6.000e-6, abs=1e-15)
    assert quantize(0.65438, 0.0) == 0.65438


@pytest.mark.parametrize("value, resolution", [(math.nan, 1e-4), (0.6, math.inf), (0.6, -1e-4), (math.inf, 1e-4)])
def test_quantize_of_bad_input_fails(value, resolution):
    with pytest.raises(ValueError):
        quantize(value, resolution)


def test_bad_instruments_fail():
    with pytest.raises(ValueError, match="current_resolution"):
        Instruments(volt_resolution=1e-4, volt_offset=0.0, source_resolution=5e-5, current_resolution=-1e-9)
    with pytest.raises(ValueError, match="volt_offset"):
        Instruments(volt_resolution=1e-4, volt_offset=math.nan, source_resolution=5e-5, current_resolution=1e-9)


def test_voltmeter_adds_its_offset():
    meter = Instruments(volt_resolution=1e-4, volt_offset=1e-3, source_resolution=5e-5, current_resolution=1e-9)
    assert meter.volts(0.65) == pytest.approx(0.651, abs=1e-12)


def test_difference_gm_sign_and_size():
    assert difference_gm(5.5e-6, 6.5e-6) == pytest.approx(100e-6)
    assert difference_gm(6.5e-6, 5.5e-6) == pytest.approx(-100e-6)
    assert difference_gm(5e-6, 7e-6) == pytest.approx(200e-6)
    with pytest.raises(ValueError):
        difference_gm(math.nan, 6e-6)


@pytest.mark.parametrize("procedure, steps", [("plain", plain_steps), ("matched", matched_steps)])
@pytest.mark.parametrize("gm", [100e-6, 200e-6, 73e-6])
def test_code_gm_of_a_linear_replica(procedure, steps, gm):
    # 1 nA in 10 uA over 10 mV is 0.1 uS at most
    assert code_gm(steps(FINE, gm), FINE, procedure) == pytest.approx(gm, abs=0.2e-6)
    assert code_gm(steps(IDEAL, gm), IDEAL, procedure) == pytest.approx(gm, rel=1e-9)


def test_matched_procedure_steps_around_the_read_current():
    # a square law, whose slope depends on where the step is taken
    def square(volts):
        return 50e-6 * (volts - 0.45) ** 2

    meter = Instruments(volt_resolution=0.0, volt_offset=2e-3, source_resolution=0.0, current_resolution=0.0)
    volts = meter.volts(NB)
    steps = {READ: (0.0, NB, square(NB))}
    for step, wanted in ((PROBE_MINUS, volts - 5e-3), (PROBE_PLUS, volts + 5e-3), (CENTRE, volts)):
        steps[step] = (wanted, wanted, square(wanted))
    slope = (steps[PROBE_PLUS][2] - steps[PROBE_MINUS][2]) / 10e-3
    centre = volts + (square(NB) - square(volts)) / slope
    for step, wanted in ((MINUS, centre - 5e-3), (PLUS, centre + 5e-3)):
        steps[step] = (wanted, wanted, square(wanted))

    # the voltmeter reads 2 mV high; one step back lands within 10 uV of nb
    assert abs(centre - NB) < 20e-6
    assert code_gm(steps, meter, "matched") == pytest.approx(100e-6 * (NB - 0.45), rel=1e-4)
    plain = {READ: steps[READ], MINUS: (volts - 5e-3, 0, square(volts - 5e-3)), PLUS: (volts + 5e-3, 0, square(volts + 5e-3))}
    # 2 mV on 0.2 V of overdrive is 1 %
    assert code_gm(plain, meter, "plain") == pytest.approx(100e-6 * (NB + 2e-3 - 0.45), rel=1e-4)


def test_forced_voltage_not_the_procedures_fails():
    steps = plain_steps(FINE)
    setting, volts, amps = steps[PLUS]
    steps[PLUS] = (setting + 1e-4, volts, amps)
    with pytest.raises(ValueError, match="forced"):
        code_gm(steps, FINE, "plain")


def test_missing_step_fails():
    steps = matched_steps(FINE)
    del steps[CENTRE]
    with pytest.raises(ValueError, match="steps"):
        code_gm(steps, FINE, "matched")


def test_garbled_reading_fails():
    steps = plain_steps(FINE)
    steps[MINUS] = (steps[MINUS][0], steps[MINUS][1], math.nan)
    with pytest.raises(ValueError):
        code_gm(steps, FINE, "plain")
    with pytest.raises(ValueError, match="procedure"):
        code_gm(plain_steps(FINE), FINE, "nokit")


def test_current_falling_with_tg_fails():
    steps = matched_steps(FINE, gm=-GM)
    with pytest.raises(ValueError, match="rise"):
        code_gm(steps, FINE, "matched")


def linear_codes(start, step=2e-6):
    return lambda code: start + step * code


@pytest.mark.parametrize("start, kept", [(68.5e-6, [15, 16]), (71.5e-6, [14, 15]), (100e-6, [0]), (30e-6, [31])])
def test_binary_search_keeps_the_codes_around_the_target(start, kept):
    visited, found = binary_codes(linear_codes(start), 100e-6)
    assert found == kept
    assert visited[0] == 16
    assert len(visited) <= tester.CODES[-1].bit_length() + 1
    # the full search's nearest code is one of those kept
    full = min(tester.CODES, key=lambda code: abs(linear_codes(start)(code) - 100e-6))
    assert full in found


def test_binary_search_path():
    # 16 is above, 8 below, then 12, 10, 11
    visited, found = binary_codes(linear_codes(78.5e-6), 100e-6)
    assert visited == [16, 8, 12, 10, 11]
    assert found == [10, 11]


def test_binary_search_of_a_bad_target_fails():
    with pytest.raises(ValueError):
        binary_codes(linear_codes(70e-6), math.nan)
