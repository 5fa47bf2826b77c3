import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import bench, cli
from measure.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]


@pytest.mark.parametrize("name, args", [
    ("span", ["rspan_garbled.log"]),
    ("span", ["rspan_missing.log"]),
    ("span", ["no_such.log"]),
    ("span", []),
    ("swing", ["sink_short.txt"]),
    ("swing", ["sink_one_column.txt"]),
    ("swing", ["sink_slope.txt", "no_such_sweep.txt"]),
    ("swing", ["wrdata_garbled_middle.txt"]),
    ("swing", []),
    ("settle", []),
    ("tian", []),
    ("iq", []),
    ("model", ["model_compare_header.txt"]),
    ("model", ["no_such.txt"]),
    ("model", []),
])
def test_failing_entry_prints_no_figure(entry, fails_quietly, name, args):
    fails_quietly(entry(name, *(CASES / arg for arg in args)))


def test_span_and_swing_still_print_their_figures(entry):
    done = entry("swing", CASES / "sink_slope.txt")
    assert (done.returncode, done.stdout) == (0, "iout_change_pct = 1\n")
    done = entry("span", CASES / "rspan_good.log")
    assert done.returncode == 0
    assert done.stdout.splitlines()[:2] == ["rb16_low_ohm = 1e+04", "span_pct = 30"]


def test_message_with_an_equals_sign_is_quieted(capsys):
    def main(argv):
        raise ValueError("doAnalyses: TRAN: Timestep too small; time = 1.2e-05, timestep=1e-20")

    assert cli.run("tian", main) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "tian: doAnalyses: TRAN: Timestep too small; time: 1.2e-05, timestep: 1e-20\n"


def test_crash_is_a_quiet_failure(capsys):
    def main(argv):
        settle_us = {}["missing"]
        return settle_us

    assert cli.run("settle", main) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "KeyError" in captured.err
    assert "settle_us: {}" in captured.err
    assert "=" not in captured.err


def test_command_bench_outside_signoff_fails_quietly(monkeypatch, capsys):
    for key in SIGNOFF:
        monkeypatch.delenv(key, raising=False)
    assert bench.main("trim", lambda setup: [("trim_code", 16)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_command_bench_error_is_quieted(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def measure(setup):
        raise NetlistError("instance with no nodes or subckt: xm1 w=7.5 l=4")

    monkeypatch.setattr(bench.Setup, "from_environment", classmethod(lambda cls, name: None))
    assert bench.main("trim", measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "=" not in captured.err
    assert "w: 7.5" in captured.err
    assert (tmp_path / "trim.failed").read_text().startswith("instance with no nodes")


@pytest.mark.parametrize("script", ["trim", "drift", "supply", "gain", "noise", "psrr", "match"])
def test_bench_script_outside_signoff_fails_quietly(fails_quietly, script):
    environment = {key: value for key, value in os.environ.items() if key not in SIGNOFF}
    environment.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)
    fails_quietly(done)
