import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
from measure import wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_points_cover_every_code_at_27_c_and_the_swept_codes_over_temperature():
    points = bench.compare_points()
    assert {(rng, code) for rng, code, temp in points if temp == 27.0} == {(rng, code) for rng in (0, 1) for code in range(32)}
    swept = {(rng, code) for rng, code, temp in points if temp != 27.0}
    assert swept == {(rng, code) for rng in (0, 1) for code in (0, 4, 10, 22, 28, 31)}
    assert min(temp for *_, temp in points) == -40.0 and max(temp for *_, temp in points) == 85.0


def test_vectors_of_a_wrdata_file():
    values = bench.vectors(CASES / "model_rb.txt", 4)
    assert values.shape == (2, 4)
    assert list(values[1]) == [1.0, 16.0, -40.0, 4201.5]


def test_vectors_of_a_garbled_or_short_file():
    with pytest.raises(bench.BenchError):
        bench.vectors(CASES / "model_rb.txt", 3)
    with pytest.raises(wrdata.DataError):
        bench.vectors(CASES / "model_rb_garbled.txt", 4)
    with pytest.raises(wrdata.DataError):
        bench.vectors(CASES / "no_such.txt", 4)
