import math

import pytest

from measure import matching
from measure.matching import MatchingError
from measure.wrdata import DataError


def write_currents(folder, currents):
    folder.mkdir(parents=True, exist_ok=True)
    for rng, values in currents.items():
        text = " " + " ".join(f"0.0 {value:.10e}" for value in values) + "\n"
        (folder / f"match_currents_{rng}.txt").write_text(text)


def run_folder(tmp_path, samples):
    """A match run's folder with one tt_sample_N folder for each sample's four currents, the same in both ranges
    but ten times larger in the 200 uS range."""
    for number, values in enumerate(samples, 1):
        write_currents(tmp_path / f"tt_sample_{number}", {0: values, 1: [10 * value for value in values]})
    return tmp_path


# pooling

def test_pooled_sigma_has_three_degrees_of_freedom_a_sample():
    # squares 2 and 18 over 3 * 2
    assert matching.pooled_sigma([[1, -1, 0, 0], [3, -3, 0, 0]]) == pytest.approx(math.sqrt(20 / 6))
    assert matching.pooled_sigma([[3, -3, 0, 0], [1, -1, 0, 0]]) == pytest.approx(math.sqrt(20 / 6))
    assert matching.pooled_sigma([[0.5, -0.5, 0.5, -0.5]] * 30) == pytest.approx(1 / math.sqrt(3))


@pytest.mark.parametrize("deviations, message", [
    ([[1, -1, 0, 0]], "two or more"),
    ([[0, 0, 0, 0], [0, 0, 0, 0]], "no mismatch"),
    ([[1, -1, 0], [1, -1, 0]], "3 outputs"),
    ([[1, 1, 0, 0], [1, -1, 0, 0]], "sum to zero"),
])
def test_bad_deviations_fail(deviations, message):
    with pytest.raises(MatchingError, match=message):
        matching.pooled_sigma(deviations)


# run folders

def test_samples_of_one_corner(tmp_path):
    for name in ("tt_sample_2", "tt_sample_1", "ss_sample_1", "tt_sample_1.txt"):
        (tmp_path / name).mkdir()
    found = matching.samples(tmp_path)
    assert sorted(found) == [1, 2]
    assert found[2].name == "tt_sample_2"


def test_a_missing_sample_fails(tmp_path):
    for name in ("tt_sample_1", "tt_sample_3"):
        (tmp_path / name).mkdir()
    with pytest.raises(MatchingError, match=r"samples \[1, 3\]"):
        matching.samples(tmp_path)
    with pytest.raises(MatchingError, match="no such folder"):
        matching.samples(tmp_path / "missing")


def test_failed_sample_fails(tmp_path):
    folder = run_folder(tmp_path, [[1e-6, 1e-6, 1e-6, 1.1e-6]])
    (folder / "tt_sample_1" / "match.failed").write_text("ngspice exited with 1\n")
    with pytest.raises(MatchingError, match="bench failed"):
        matching.sample_deviations(folder / "tt_sample_1", 0)


def test_entry_pools_each_range(entry, tmp_path):
    # deviations of 1 % and 2 %: squares 2 and 8 over 3 * 2
    folder = run_folder(tmp_path, [[20.2e-6, 19.8e-6, 20e-6, 20e-6], [20e-6, 20e-6, 19.6e-6, 20.4e-6]])
    done = entry("matching", folder, "--samples", 2)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["match_sigma_low_pct"]) == pytest.approx(math.sqrt(10 / 6), rel=1e-3)
    assert float(lines["match_sigma_high_pct"]) == pytest.approx(math.sqrt(10 / 6), rel=1e-3)
    assert float(lines["match_worst_low_pct"]) == pytest.approx(2, rel=1e-3)


def test_entry_with_fewer_samples_than_run_fails(entry, fails_quietly, tmp_path):
    folder = run_folder(tmp_path, [[20.2e-6, 19.8e-6, 20e-6, 20e-6], [20e-6, 20e-6, 19.6e-6, 20.4e-6]])
    fails_quietly(entry("matching", folder, "--samples", 30))


def test_entry_with_a_missing_or_garbled_range_fails(entry, fails_quietly, tmp_path):
    folder = run_folder(tmp_path, [[20.2e-6, 19.8e-6, 20e-6, 20e-6], [20e-6, 20e-6, 19.6e-6, 20.4e-6]])
    (folder / "tt_sample_2" / "match_currents_1.txt").unlink()
    fails_quietly(entry("matching", folder, "--samples", 2))
    (folder / "tt_sample_2" / "match_currents_1.txt").write_text(" 0.0 2e-05 0.0 2e-05 0.0 2e-05 0.0 2x-05\n")
    fails_quietly(entry("matching", folder, "--samples", 2))
    with pytest.raises(DataError, match="not a row of numbers"):
        matching.sample_deviations(folder / "tt_sample_2", 1)
