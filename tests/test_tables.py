from pathlib import Path

import pytest

from measure import tables
from measure.tables import TableError

CASES = Path(__file__).parent / "cases"
# the case files hold a small grid of the real tables
TEMPS = (-40.0, 25.0, 85.0)
CODES = (0, 16, 31)


# drift bench's table

def test_drift_codes_and_sorted_sweeps_of_both_ranges():
    drift = tables.read_drift(CASES / "drift_trimmed_gm.txt", temps=TEMPS)
    code, temps, gm = drift[0]
    assert code == 16
    assert list(temps) == [-40, 25, 85]
    assert list(gm) == pytest.approx([102.5e-6, 99.4e-6, 96.2e-6])
    code, temps, gm = drift[1]
    assert code == 17
    assert list(temps) == [-40, 25, 85]
    assert list(gm) == pytest.approx([209.6e-6, 200.1e-6, 191.2e-6])


def test_drift_written_by_the_bench_reads_back(tmp_path):
    path = tmp_path / "drift_trimmed_gm.txt"
    tables.write_drift(path, {1: (9, [(85.0, 190e-6), (-40.0, 210e-6), (25.0000000001, 200e-6)]),
                              0: (23, [(-40.0, 104e-6), (25.0, 100e-6), (85.0, 97e-6)])})
    assert path.read_text().splitlines()[0] == "# range code temp_c gm_s"
    drift = tables.read_drift(path, temps=TEMPS)
    assert drift[0][0] == 23 and drift[1][0] == 9
    assert list(drift[0][2]) == pytest.approx([104e-6, 100e-6, 97e-6], rel=1e-9)
    assert list(drift[1][2]) == pytest.approx([210e-6, 200e-6, 190e-6], rel=1e-9)


def test_drift_needs_the_whole_sweep():
    # the case holds three temperatures, the bench's sweep 26
    with pytest.raises(TableError, match="temperature sweep missing"):
        tables.read_drift(CASES / "drift_trimmed_gm.txt")
    with pytest.raises(TableError, match="range 0's temperature sweep missing"):
        tables.read_drift(CASES / "drift_trimmed_gm_missing.txt", temps=TEMPS)


@pytest.mark.parametrize("name, message", [
    ("drift_trimmed_gm_two_codes.txt", r"holds codes \[16, 17\]"),
    ("drift_trimmed_gm_garbled.txt", ":6: not a row of numbers"),
    ("model_curves.txt", "header"),
    ("no_such_table.txt", "no such file"),
])
def test_bad_drift_table_fails(name, message):
    with pytest.raises(TableError, match=message):
        tables.read_drift(CASES / name, temps=TEMPS)


# model bench's tables

def test_compare_rows_of_one_range_at_27_c():
    compare = tables.read_compare(CASES / "model_compare.txt", codes=CODES)
    codes, transistor = tables.select(compare, "gm_transistor_s", 1, temp=27)
    assert list(codes) == [0, 16, 31]
    assert list(transistor) == pytest.approx([160e-6, 197.2e-6, 256e-6])
    codes, model = tables.select(compare, "gm_model_s", 0, temp=27)
    assert list(codes) == [0, 16, 31]
    assert list(model) == pytest.approx([78.5e-6, 99.0e-6, 125e-6])
    codes, error = tables.select(compare, "error_pct", 0, temp=-40)
    assert list(codes) == [0] and list(error) == pytest.approx([-1.2346])


def test_compare_needs_every_code_at_27_c():
    with pytest.raises(TableError, match="every code at 27 C missing, the first range 0 code 1 at 27 C"):
        tables.read_compare(CASES / "model_compare.txt")
    with pytest.raises(TableError, match="range 1 code 31 at 27 C"):
        tables.read_compare(CASES / "model_compare_missing.txt", codes=CODES)


@pytest.mark.parametrize("name, message", [
    # gm columns swapped in one row: its error keeps the other sign
    ("model_compare_swapped.txt", "row 2 gives an error of -0.3523 % where its gm columns give 0.3535 %"),
    ("model_compare_header.txt", "header"),
    ("drift_trimmed_gm.txt", "header"),
    ("no_such_table.txt", "no such file"),
])
def test_bad_compare_fails(name, message):
    with pytest.raises(TableError, match=message):
        tables.read_compare(CASES / name, codes=CODES)


def test_curves_of_one_range_and_code_over_temperature():
    curves = tables.read_curves(CASES / "model_curves.txt", codes=CODES, temps=TEMPS)
    temps, gm = tables.select(curves, "gm_model_s", 1, code=16)
    assert list(temps) == [-40, 25, 85]
    assert list(gm) == pytest.approx([204e-6, 198.2e-6, 193e-6])
    temps, gm = tables.select(curves, "gm_model_s", 0, code=16)
    assert list(gm) == pytest.approx([101e-6, 99.1e-6, 97e-6])


@pytest.mark.parametrize("name, message", [
    ("model_curves_not_finite.txt", ":14: holds a value that is not finite"),
    ("model_curves_repeated.txt", "range 1 code 16 at 25 C is given twice"),
    ("model_compare.txt", "header"),
    ("no_such_table.txt", "no such file"),
])
def test_bad_curves_fail(name, message):
    with pytest.raises(TableError, match=message):
        tables.read_curves(CASES / name, codes=CODES, temps=TEMPS)


def test_curves_need_the_whole_grid():
    with pytest.raises(TableError, match="the model's curves missing"):
        tables.read_curves(CASES / "model_curves.txt")


# rows the reader refuses, written here because each needs only a line or two

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("# range code temp_c gm_s\n", "no rows"),
    ("0 16 25 1e-4\n", "header"),
    ("# range code temp_c gm_s\n0 16 25\n", "3 fields where 4"),
    ("# range code temp_c gm_s\n2 16 25 1e-4\n", "range 2"),
    ("# range code temp_c gm_s\n0 32 25 1e-4\n", "code 32"),
    ("# range code temp_c gm_s\n0 15.5 25 1e-4\n", "code 15.5"),
    ("# range code temp_c gm_s\n0 16 25 -1e-4\n", "gm_s -0.0001"),
])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_drift(path, temps=(25.0,))
