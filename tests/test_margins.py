from pathlib import Path

import pytest

from measure import margins

CASES = Path(__file__).parent / "cases"


def table(name, low, high, skip=()):
    return margins.worst(margins.parse((CASES / name).read_text()), low, high, skip)


def test_known_worst_and_its_point():
    result = table("margins_two_points.txt", 12, 20)
    assert result["xcore.xloop.xm1"] == (pytest.approx(0.050), 0, 20, 1.98)
    assert result["xcore.xloop.xmp2c"] == (pytest.approx(0.300), 1, 16, 1.62)


def test_worst_picked_in_either_order():
    text = (CASES / "margins_two_points.txt").read_text()
    blocks = text.split("range ")[1:]
    reordered = "".join("range " + block for block in reversed(blocks))
    result = margins.worst(margins.parse(reordered), 12, 20)
    assert result["xcore.xloop.xm1"] == (pytest.approx(0.050), 0, 20, 1.98)


def test_codes_outside_the_window_are_left_out():
    # code 31 holds the lowest MP2c margin, below zero
    assert table("margins_two_points.txt", 12, 20)["xcore.xloop.xmp2c"][0] > 0
    assert table("margins_two_points.txt", 12, 31)["xcore.xloop.xmp2c"][0] == pytest.approx(-0.006)


def test_skipped_devices_are_left_out():
    assert "xcasbias.xmnb" not in table("margins_two_points.txt", 0, 31, {"xcasbias.xmnb"})


def test_garbled_line_fails():
    with pytest.raises(margins.MarginError, match="line 3"):
        table("margins_garbled.txt", 0, 31)


def test_empty_window_fails():
    with pytest.raises(margins.MarginError, match="no point"):
        table("margins_two_points.txt", 21, 30)


def test_output_without_margins_fails():
    with pytest.raises(margins.MarginError, match="no margin lines"):
        margins.parse("range 1, code 16, vdd 1.62\n")


def test_command_prints_millivolts(entry):
    result = entry("margins", CASES / "margins_two_points.txt:12-20", "--skip", "xcasbias.xmnb")
    assert result.returncode == 0, result.stderr
    assert "xcore.xloop.xm1" in result.stdout and "50 (r0, 20, 1.98 V)" in result.stdout
    assert "xmnb" not in result.stdout


def test_command_on_missing_file_fails(entry):
    result = entry("margins", CASES / "no_such_run.txt:12-20")
    assert result.returncode == 1 and "margins:" in result.stderr


def test_supplies_below_the_floor_are_left_out():
    points = margins.parse((CASES / "margins_two_points.txt").read_text())
    assert margins.worst(points, 12, 20, vdd_min=1.7)["xcore.xloop.xm1"][2] == 20
    assert margins.worst(points, 12, 20, vdd_min=1.5)["xcore.xloop.xm1"][0] == pytest.approx(0.050)
    with pytest.raises(margins.MarginError, match="no point"):
        margins.worst(points, 16, 16, vdd_min=1.7)
