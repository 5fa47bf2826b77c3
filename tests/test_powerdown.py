from pathlib import Path

from measure import powerdown
from measure.bench import Setup

CASES = Path(__file__).parent / "cases"


def circuit(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    setup = Setup("wake", tmp_path, header, CASES / netlist, CASES / "powerdown_top.spice", 1.8, 27.0)
    return powerdown.write(setup, "dc 0")


def test_extracted_core_is_read_by_its_nets(tmp_path):
    found = circuit(tmp_path, "gm_core_extracted.spice")
    assert found.kick == "xdut.xcore.xstartup_kick"
    assert found.m1 == ("abs(@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id]) + "
                        "abs(@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[id])")
    assert found.injectors == ("abs(@m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[id]) + "
                               "abs(@m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8[id])")
    assert found.saved == [f"@m.xdut.xcore.x{index}.msky130_fd_pr__nfet_01v8[id]" for index in (1, 2, 7, 10)]


def test_every_output_is_probed_into_its_load(tmp_path):
    text = circuit(tmp_path, "gm_core_extracted.spice").path.read_text()
    for index in range(4):
        assert f"vout{index} iout{index} l{index} 0" in text
        assert f"xload{index} l{index} l{index} vload vload" in text
    assert "ven en_drive 0 dc 0" in text


def test_case_lines_save_after_the_reset():
    # reset drops saved device parameters, so the save must come after it
    lines = powerdown.case_lines(1, 31, ["i(vout0)", "@m.x1[id]"])
    assert lines == ["alterparam rng=1", "alterparam code=31", "reset", "save i(vout0) @m.x1[id]"]


def test_supplies_and_pins_ramp_unless_told_otherwise(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    setup = Setup("rewake", tmp_path, header, CASES / "gm_core_extracted.spice", CASES / "powerdown_top.spice", 1.8, 27.0)
    ramped = powerdown.write(setup, "dc 0").path.read_text()
    assert "vdd vdd_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})" in ramped
    assert "vtrim4 trim4_drive 0 dc {b4*vdd} pwl(0 0 {tramp} {b4*vdd})" in ramped
    standing = powerdown.write(setup, "dc 0", ramp=False).path.read_text()
    sources = [line for line in standing.splitlines() if line.startswith(("vdd ", "vload ", "vrng ", "vtrim"))]
    assert len(sources) == 8
    assert all("pwl" not in line for line in sources)
    assert "vrng rng_drive 0 dc {rng*vdd}" in sources
