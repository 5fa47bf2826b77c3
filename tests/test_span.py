from pathlib import Path

import pytest

from measure import span

CASES = Path(__file__).parent / "cases"


def figures(name):
    return span.figures(span.read_log((CASES / name).read_text()))


def test_span_and_steps_of_both_ranges():
    values = figures("rspan_good.log")
    spans = [value for name, value in values if name == "span_pct"]
    assert spans == pytest.approx([30.0, 27.0, 28.0, 26.0])
    steps = dict(values)
    assert steps["step_low_bit0_pct"] == pytest.approx(1.8)
    assert steps["step_low_bit3_pct"] == pytest.approx(14.4)
    assert steps["step_low_bit4_pct"] == pytest.approx(30.0)
    assert steps["step_high_bit2_pct"] == pytest.approx(7.2)
    assert steps["rb16_low_ohm"] == pytest.approx(10000)
    assert steps["rb16_high_ohm"] == pytest.approx(5000)


def test_missing_code_fails():
    with pytest.raises(ValueError, match="missing"):
        figures("rspan_missing.log")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        figures("rspan_garbled.log")


def test_cli_prints_every_figure(capsys):
    assert span.main([str(CASES / "rspan_good.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "rb16_low_ohm = 1e+04"
    assert lines[1] == "span_pct = 30"
    assert sum(line.startswith("span_pct") for line in lines) == 4
    assert len(lines) == 16


def test_transient_op_fallback_fails(entry, fails_quietly):
    done = entry("span", CASES / "rspan_fallback.log")
    fails_quietly(done)
    assert "transient" in done.stderr
