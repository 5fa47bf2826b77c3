import math
from types import SimpleNamespace

import pytest

from measure import smallsignal
from measure.bench import NOISE_OUTPUTS, Deck

from conftest import run_deck

BOLTZMANN = 1.380649e-23


def circuit(held):
    made = Deck.__new__(Deck)
    made.setup = SimpleNamespace(name="held", includes=['.include "header.spice"', '.include "cells.spice"'])
    made.held = held
    return made._circuit()


def test_loads_or_held_outputs():
    plain = circuit(None)
    assert "vdd vdd 0 {vdd}" in plain
    assert sum(line.startswith("xload") for line in plain) == 4
    assert not any(line.startswith(("vhold", "vsense", "hsense")) for line in plain)

    held = circuit(0.9)
    assert "vdd vdd 0 {vdd} ac 1" in held
    assert not any(line.startswith("xload") for line in held)
    assert "vhold2 hold2 0 0.9" in held


def test_held_output_reads_sink_current_noise_and_supply_change(tmp_path):
    # iout0 sinks through 1 kOhm to vss; iout1 is fed from vdd through 10 kOhm, which the sense reads as negative
    lines = [line for line in circuit(0.9) if line.startswith(("vdd ", "vhold", "vsense", "hsense"))]
    deck = tmp_path / "held.sp"
    deck.write_text("\n".join([
        "* held outputs on resistors", ".param vdd=1.8", *lines,
        "rsink iout0 0 1k", "rsource iout1 vdd 10k", "rpark2 iout2 0 1meg", "rpark3 iout3 0 1meg",
        ".control", "set num_threads=1", "save v(sense0) v(sense1) " + " ".join(NOISE_OUTPUTS),
        "op", "wrdata op.txt v(sense0) v(sense1)",
        "ac dec 1 1e3 1e4", "wrdata ac.txt v(sense1)",
        "noise v(sense0) vdd dec 1 1e3 1e4", "setplot previous", "wrdata noise.txt onoise_spectrum",
        ".endc", ".end"]) + "\n")
    run_deck(tmp_path, deck)

    assert list(smallsignal.read_currents(tmp_path / "op.txt", count=2)) == pytest.approx([0.9e-3, -90e-6])
    _, response = smallsignal.read_response(tmp_path / "ac.txt")
    assert response == pytest.approx([-1e-4, -1e-4])
    _, density = smallsignal.read_spectrum(tmp_path / "noise.txt")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e3)
    assert density == pytest.approx([expected, expected], rel=1e-3)
