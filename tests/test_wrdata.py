from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

CASES = Path(__file__).parent / "cases"


def test_named_complex_vectors():
    (frequency, voltage), (scale, current) = wrdata.vectors(CASES / "wrdata_named_complex.txt", complex_values=True,
                                                            count=2)
    assert list(frequency) == [1e3, 1e4]
    assert np.array_equal(frequency, scale)
    # 1 kOhm and 1 nF: v(b) = 1 / (1 + j w R C)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert voltage == pytest.approx(expected, rel=1e-6)
    # i(v1) flows into its positive node, so the source that drives the RC reads negative
    assert current == pytest.approx(-(1 - expected) / 1e3, rel=1e-6)


def test_header_repeated_by_appendwrite_is_skipped():
    (time, current), = wrdata.vectors(CASES / "wrdata_named_appended.txt", count=1)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(current) == [-1e-6, -2e-6, -3e-6]


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled_first.txt", ":1: not a row of numbers"),
    ("wrdata_garbled_middle.txt", ":2: not a row of numbers"),
    ("wrdata_bad_header.txt", "not a header"),
    ("wrdata_other_header.txt", ":3: not a row of numbers"),
    ("wrdata_unequal.txt", "unequal"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_empty.txt", "no data"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.table(CASES / name)


def test_vector_count_is_checked():
    with pytest.raises(wrdata.DataError, match="1 vectors where 2"):
        wrdata.vectors(CASES / "wrdata_named_appended.txt", count=2)
    with pytest.raises(wrdata.DataError, match="do not split"):
        wrdata.vectors(CASES / "wrdata_named_appended.txt", complex_values=True)


def test_single_value():
    assert wrdata.single(CASES / "settle_op.txt") == 20e-6
    with pytest.raises(wrdata.DataError, match="2 rows"):
        wrdata.single(CASES / "settle_op_two_rows.txt")


def test_waveform_needs_rising_time():
    time, values = wrdata.waveform(CASES / "iq_idd.txt")
    assert len(time) == len(values) == 5
    with pytest.raises(wrdata.DataError, match="does not rise"):
        wrdata.waveform(CASES / "settle_time_falls.txt")


def test_values_of_a_wrdata_file():
    values = wrdata.values(CASES / "model_rb.txt", 4)
    assert values.shape == (2, 4)
    assert list(values[1]) == [1.0, 16.0, -40.0, 4201.5]


def test_values_of_a_garbled_or_short_file():
    with pytest.raises(wrdata.DataError):
        wrdata.values(CASES / "model_rb.txt", 3)
    with pytest.raises(wrdata.DataError):
        wrdata.values(CASES / "model_rb_garbled.txt", 4)
    with pytest.raises(wrdata.DataError):
        wrdata.values(CASES / "no_such.txt", 4)
