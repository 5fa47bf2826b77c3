import numpy as np
import pytest

from measure import tester
from measure.bench import KEYS, READ, SEARCH, BenchError, Deck
from measure.gm import Probe


class Device:
    def __init__(self, vector):
        self.vector = vector
        self.instance = vector

INSTRUMENTS = tester.TESTER
NB = 0.65
CURRENT = 6e-6
# the four loads' current, which the trim never reads
LOAD = 28e-6


def replica_gm(code):
    # 2 uS a code, 98.3 uS (the tester's target) between codes 19 and 20
    return 60.1e-6 + 2e-6 * code


def m1_gm(code):
    return replica_gm(code) * 1.017


def deck(procedure="matched", full=False):
    """A Deck with no circuit behind it, whose trim() reads hand-made rows."""
    made = Deck.__new__(Deck)
    made.instruments = INSTRUMENTS
    made.procedure = procedure
    made.full = full
    made.probe = Probe(fingers=[Device("m1")], injectors=[Device("injector")])
    return made


def code_rows(code, rng=0, procedure="matched"):
    """Rows of one code as the tester takes it, from a replica linear in tg."""
    gm = replica_gm(code)

    def amps(volts):
        return CURRENT + gm * (volts - NB)

    def row(step, setting, volts):
        return [SEARCH, rng, code, 1.8, 27, step, setting, volts, amps(volts), LOAD, m1_gm(code), CURRENT, 0.0]

    rows = [row(tester.READ, 0.0, NB)]
    read = INSTRUMENTS.volts(NB)
    centre = read
    if procedure == "matched":
        readings = {}
        for step, wanted in ((tester.PROBE_MINUS, read - tester.HALF_STEP), (tester.PROBE_PLUS, read + tester.HALF_STEP),
                             (tester.CENTRE, read)):
            setting = INSTRUMENTS.setting(wanted)
            rows.append(row(step, setting, setting))
            readings[step] = (setting, INSTRUMENTS.amps(amps(setting)))
        slope = (readings[tester.PROBE_PLUS][1] - readings[tester.PROBE_MINUS][1]) / tester.STEP
        start, current = readings[tester.CENTRE]
        centre = start + (INSTRUMENTS.amps(amps(NB)) - current) / slope
    for step, wanted in ((tester.MINUS, centre - tester.HALF_STEP), (tester.PLUS, centre + tester.HALF_STEP)):
        setting = INSTRUMENTS.setting(wanted)
        rows.append(row(step, setting, setting))
    return rows


def read_row(code, rng=0):
    return [READ, rng, code, 1.8, 27, -1, 0, 0, 0, LOAD, m1_gm(code), CURRENT, 0.0]


def table(codes, chosen, procedure="matched"):
    rows = [row for code in codes for row in code_rows(code, procedure=procedure)]
    rows.append(read_row(chosen))
    data = np.array(rows, dtype=float)
    assert data.shape[1] == len(KEYS) + 3
    return data


def test_binary_search_picks_the_nearest_code():
    # 16: 92.1, 24: 108.1, 20: 100.1, 18: 96.1, 19: 98.1 uS against 98.3 uS
    trim = deck().trim(table([16, 24, 20, 18, 19], 19), 0)
    assert trim.code == 19
    assert trim.tester[19] == pytest.approx(replica_gm(19), abs=0.2e-6)
    assert trim.m1[19] == pytest.approx(m1_gm(19))
    assert sorted(trim.tester) == [16, 18, 19, 20, 24]


def test_plain_procedure_reads_the_same_codes():
    trim = deck("plain").trim(table([16, 24, 20, 18, 19], 19, "plain"), 0)
    assert trim.code == 19


def test_ngspice_keeping_another_code_fails():
    with pytest.raises(BenchError, match="kept code 20"):
        deck().trim(table([16, 24, 20, 18, 19], 20), 0)


def test_search_that_strays_from_the_binary_path_fails():
    with pytest.raises(BenchError, match="visited"):
        deck().trim(table([16, 24, 20, 18, 19, 17], 19), 0)


def test_search_missing_a_code_fails():
    with pytest.raises(BenchError, match="never measured code 19"):
        deck().trim(table([16, 24, 20, 18], 19), 0)


def test_code_measured_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        deck().trim(table([16, 24, 16, 20, 18, 19], 19), 0)


def test_forced_voltage_off_the_procedure_fails():
    data = table([16, 24, 20, 18, 19], 19)
    plus = np.flatnonzero((data[:, 2] == 20) & (data[:, 5] == tester.PLUS))[0]
    data[plus, 6] += 1e-3
    with pytest.raises(BenchError, match="forced"):
        deck().trim(data, 0)


def test_full_search_needs_every_code():
    with pytest.raises(BenchError, match="0 to 31"):
        deck(full=True).trim(table([16, 24, 20, 18, 19], 19), 0)
    trim = deck(full=True).trim(table(range(32), 19), 0)
    assert trim.code == 19
