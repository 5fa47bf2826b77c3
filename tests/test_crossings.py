import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402


def result(rows, code=0):
    return {"rows": rows, "code": code}


def test_a_bench_fails_on_a_missed_row_no_row_or_an_error_exit():
    assert not crossings.failure(result({"startup": ("met", "0.1 us")}))
    assert crossings.failure(result({"startup": ("met", ""), "iq_off": ("missed", "")}))
    assert crossings.failure(result({"iq_off": ("not measured", "")}))
    assert crossings.failure(result({}))
    assert crossings.failure(result({"startup": ("met", "")}, code=1))


def test_trim_runs_first_and_the_power_down_benches_run_at_every_crossing():
    assert crossings.BENCHES[0] == "trim"
    assert {"off", "wake", "sleep", "rewake", "leak"} <= set(crossings.BENCHES)


def test_fast_cold_high_resistance_is_a_crossing_at_the_low_supply_and_a_corner_at_the_high_one():
    corners = crossings.crossing_corners()
    assert "ff_rhigh_cold_1v62" in corners
    assert "ff_rhigh_cold_1v98" not in corners
    with open(crossings.ROOT / crossings.SIGNOFF, "rb") as handle:
        own = {corner["name"]: corner for corner in crossings.tomllib.load(handle)["corner"]}
    assert own["ff_rhigh_cold"] == {"name": "ff_rhigh_cold", "process": "ff", "vdd": 1.98, "temp": -40,
                                    "res": "high", "cap": "high"}


@pytest.mark.parametrize("value, shown", [("2.1497e-09..1.5178e-08", "1.5e-08"), ("4.2e-05", "4.2e-05"),
                                          ("1.5178e-08..2.1497e-09", "1.5e-08")])
def test_most_takes_the_larger_end(value, shown):
    assert crossings.most(value) == shown


def test_most_of_a_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.most("1e-5..x")
