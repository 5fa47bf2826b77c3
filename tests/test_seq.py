import os
import subprocess
import sys

import pytest
from conftest import ROOT, figure_lines

sys.path.insert(0, str(ROOT / "benches"))

import seq  # noqa: E402

CASES = ROOT / "tests/cases"


def log(name):
    return (CASES / name).read_text()


def test_failures_leave_out_listed_misses():
    assert seq.parse(log("seq_log.txt"), "seq") == 1


def test_unknowns_add_up_over_the_cases():
    assert seq.parse(log("seq_reset_log.txt"), "reset") == 3


@pytest.mark.parametrize("name", ["seq_log_garbled.txt", "seq_log_no_total.txt", "seq_log_short.txt",
                                  "seq_log_total_wrong.txt", "seq_log_vvp_error.txt"])
def test_a_broken_testbench_log_fails(name):
    with pytest.raises(seq.BenchError):
        seq.parse(log(name), "seq")


@pytest.mark.parametrize("name", ["seq_reset_log_garbled.txt", "seq_reset_log_no_count.txt"])
def test_a_broken_reset_log_fails(name):
    with pytest.raises(seq.BenchError):
        seq.parse(log(name), "reset")


def test_a_log_of_the_other_bench_fails():
    with pytest.raises(seq.BenchError):
        seq.parse(log("seq_log.txt"), "reset")


def test_an_empty_log_fails():
    with pytest.raises(seq.BenchError):
        seq.parse("", "seq")


def test_the_bench_prints_its_two_figures(tmp_path):
    result = subprocess.run([sys.executable, "benches/seq.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)},
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["logic_failures = 0", "reset_unknowns = 0"]
