import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet, gain, tables
from measure.datasheet import CurveError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def loop_folder(tmp_path, cases):
    """A loopgain run folder holding the Tian case runs (peak 0.67) under the bench's names."""
    for rng, code in cases:
        shutil.copy(CASES / "tian_v.txt", tmp_path / f"loopgain_r{rng}_c{code}_v.txt")
        shutil.copy(CASES / "tian_i.txt", tmp_path / f"loopgain_r{rng}_c{code}_i.txt")
    return tmp_path


# loop gain

def test_loop_gains_of_every_case(tmp_path):
    curves = datasheet.loop_gains(loop_folder(tmp_path, [(0, 0), (0, 31), (1, 31), (1, 0)]))
    assert sorted(curves) == [(0, 0), (0, 31), (1, 0), (1, 31)]
    frequency, gain = curves[1, 31]
    assert list(frequency) == [1, 10, 100]
    assert gain.max() == pytest.approx(0.67, rel=1e-6)


def test_loop_gain_without_its_current_run_fails(tmp_path):
    folder = loop_folder(tmp_path, [(0, 0), (1, 31)])
    (folder / "loopgain_r1_c31_i.txt").unlink()
    with pytest.raises(CurveError, match="no current run"):
        datasheet.loop_gains(folder)


def test_loop_gain_of_one_range_fails(tmp_path):
    with pytest.raises(CurveError, match=r"ranges \[0\]"):
        datasheet.loop_gains(loop_folder(tmp_path, [(0, 0), (0, 31)]))
    with pytest.raises(CurveError, match="no such folder"):
        datasheet.loop_gains(tmp_path / "missing")


def test_garbled_loop_gain_run_fails(tmp_path):
    folder = loop_folder(tmp_path, [(0, 0), (1, 31)])
    shutil.copy(CASES / "tian_i_garbled.txt", folder / "loopgain_r0_c0_i.txt")
    with pytest.raises(ValueError, match="not a row of numbers"):
        datasheet.loop_gains(folder)


def test_worst_peak_in_both_orders():
    assert datasheet.worst({("tt", 0, 0): 0.45, ("ff", 1, 31): 0.69, ("ss", 1, 31): 0.60}) == ("ff", 1, 31)
    assert datasheet.worst({("ss", 1, 31): 0.60, ("ff", 1, 31): 0.69, ("tt", 0, 0): 0.45}) == ("ff", 1, 31)


@pytest.mark.parametrize("peaks", [{}, {("tt", 0, 0): 0.5, ("ff", 1, 31): math.nan}])
def test_no_peak_or_one_not_finite_fails(peaks):
    with pytest.raises(CurveError):
        datasheet.worst(peaks)


# start-up and sink

def test_startup_files():
    assert datasheet.op_current(CASES / "settle_op.txt") == pytest.approx(20e-6)
    time, current = datasheet.transient(CASES / "iq_idd.txt")
    assert len(time) == 5 and np.all(current >= 0)
    with pytest.raises(ValueError, match="does not rise"):
        datasheet.transient(CASES / "settle_time_falls.txt")
    with pytest.raises(ValueError, match="2 rows"):
        datasheet.op_current(CASES / "settle_op_two_rows.txt")


def test_sink_sweep_reads_the_current_as_delivered():
    voltage, current = datasheet.sink_sweep(CASES / "sink_slope.txt")
    assert voltage[0] == pytest.approx(0.3) and voltage[-1] == pytest.approx(1.5)
    # the bench's probe reads the sink's current negative
    assert current[0] == pytest.approx(4.995e-6)


def test_bad_sink_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="two columns"):
        datasheet.sink_sweep(CASES / "sink_one_column.txt")
    falling = tmp_path / "falling.txt"
    falling.write_text("1.4 -5e-6\n0.4 -5e-6\n")
    with pytest.raises(CurveError, match="does not rise"):
        datasheet.sink_sweep(falling)


# the generator's two model plots on a made-up run of the model and drift benches

@pytest.fixture
def generator(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("datasheet_script", ROOT / "scripts" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "DATA", tmp_path / "data")
    monkeypatch.setattr(module, "DOC", tmp_path / "doc")
    (tmp_path / "doc").mkdir()
    return module


def model_gm(rng, code, temp):
    return (1 + rng) * 100e-6 * (1 + 0.017 * (code - 16)) * (1 - 4e-4 * (temp - 27))


def write_model_runs(data):
    for corner in ("tt", "ss", "ff"):
        folder = data / "model" / corner
        folder.mkdir(parents=True)
        lines = ["# range code temp_c gm_model_s"]
        lines += [f"{rng} {code} {temp:g} {model_gm(rng, code, temp):.6e}"
                  for rng in (0, 1) for code in range(32) for temp in tables.SWEEP_TEMPS]
        (folder / "model_curves.txt").write_text("\n".join(lines) + "\n")
        lines = ["# range code temp_c gm_transistor_s gm_model_s error_pct"]
        for rng in (0, 1):
            for code in range(32):
                model = model_gm(rng, code, 27)
                transistor = model * (1 + 0.002 * (code - 16) / 16)
                lines.append(f"{rng} {code} 27 {transistor:.6e} {model:.6e} {100 * (model / transistor - 1):.4f}")
        (folder / "model_compare.txt").write_text("\n".join(lines) + "\n")

        folder = data / "drift" / corner
        folder.mkdir(parents=True)
        tables.write_drift(folder / "drift_trimmed_gm.txt",
                           {rng: (16 + rng, [(temp, model_gm(rng, 16 + rng, temp) * 1.01) for temp in tables.SWEEP_TEMPS])
                            for rng in (0, 1)})


def test_model_plots_are_drawn_small(generator, tmp_path):
    write_model_runs(tmp_path / "data")
    assert generator.plot_step(["gm_code", "gm_temp"]) == []
    for name in ("datasheet_gm_code.png", "datasheet_gm_temp.png"):
        size = (tmp_path / "doc" / name).stat().st_size
        assert 0 < size < 80_000


def test_plot_without_the_model_run_fails(generator, tmp_path):
    write_model_runs(tmp_path / "data")
    shutil.rmtree(tmp_path / "data" / "model" / "ff")
    assert generator.plot_step(["gm_code", "gm_temp"]) == ["gm_temp"]
    assert not (tmp_path / "doc" / "datasheet_gm_temp.png").exists()


# the gain plot on made-up runs of the gain bench

def write_gain_runs(data):
    spread = {"tt": 1.0, "ss": 1.12, "ff": 0.88}
    for corner, factor in spread.items():
        folder = data / "gain" / corner
        folder.mkdir(parents=True)
        rows = [(rng, use, 16 if use == gain.MID else 17, temp, (factor if use == gain.TRIMMED else 1.0) * (1 - 1e-4 * (temp - 27)))
                for rng in (0, 1) for use in gain.USES for temp in gain.TEMPS]
        gain.write_table(folder / "gain_table.txt", rows)


def test_gain_plot_is_drawn_small(generator, tmp_path, capsys):
    write_gain_runs(tmp_path / "data")
    assert generator.plot_step(["gain"]) == []
    assert 0 < (tmp_path / "doc" / "datasheet_gain.png").stat().st_size < 80_000
    printed = capsys.readouterr().out
    assert "trimmed: at 27 C tt 1.0000 (+0.00 % against tt), ss 1.1200 (+12.00 % against tt), ff 0.8800 (-12.00 %" in printed
    assert "code 16: at 27 C tt 1.0000 (+0.00 % against tt), ss 1.0000 (+0.00 % against tt)" in printed


def test_gain_plot_without_a_corner_fails(generator, tmp_path):
    write_gain_runs(tmp_path / "data")
    (tmp_path / "data" / "gain" / "ss" / "gain_table.txt").unlink()
    assert generator.plot_step(["gain"]) == ["gain"]
    assert not (tmp_path / "doc" / "datasheet_gain.png").exists()


def write_small_signal_runs(data):
    """noise at tt and psrr at three corners, as the benches write them: 1/f plus white noise, and a
    supply change that rises from 0.1 uA/V at 10 kHz."""
    frequency = 10 ** np.linspace(1, 8, 141)
    density = np.sqrt((5e-12) ** 2 + 1e-20 / frequency)
    response = 1e-7 * (1 + 1j * frequency / 1e4)
    for bench, corners in (("noise", ["tt"]), ("psrr", ["tt", "ss", "ff"])):
        for corner in corners:
            folder = data / bench / corner
            folder.mkdir(parents=True)
            for rng in (0, 1):
                (folder / f"{bench}_currents_{rng}.txt").write_text(
                    " ".join(f"0 {(1 + 2 * rng) * 7e-6:.6e}" for _ in range(4)) + "\n")
                if bench == "noise":
                    rows = [f"{f:.10e} {d:.10e}" for f, d in zip(frequency, density)]
                    (folder / f"noise_spectrum_{rng}.txt").write_text("\n".join(rows) + "\n")
                else:
                    rows = [f"{f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(frequency, response)]
                    (folder / f"psrr_response_{rng}.txt").write_text("\n".join(rows) + "\n")


def test_noise_and_supply_plots_are_drawn_small(generator, tmp_path):
    write_small_signal_runs(tmp_path / "data")
    assert generator.plot_step(["noise", "psrr"]) == []
    for name in ("datasheet_noise.png", "datasheet_psrr.png"):
        size = (tmp_path / "doc" / name).stat().st_size
        assert 0 < size < 80_000


def test_supply_plot_without_a_corner_fails(generator, tmp_path):
    write_small_signal_runs(tmp_path / "data")
    shutil.rmtree(tmp_path / "data" / "psrr" / "ss")
    (tmp_path / "data" / "noise" / "tt" / "noise_spectrum_1.txt").write_text("10 1e-12\n100 garbled\n")
    assert generator.plot_step(["noise", "psrr"]) == ["noise", "psrr"]
    assert not (tmp_path / "doc" / "datasheet_psrr.png").exists()
    assert not (tmp_path / "doc" / "datasheet_noise.png").exists()
