import sys
from pathlib import Path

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
    assert {"off", "wake", "sleep", "leak"} <= set(crossings.BENCHES)
    assert {"ff_rhigh_cold_1v62", "ff_rhigh_cold_1v98"} <= set(crossings.crossing_corners())
