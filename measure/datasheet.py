"""Curves for the datasheet's plots, read from what the loopgain, startup and sink benches leave in their run folders."""

import re
from pathlib import Path

import numpy as np

from measure import swing, tian, wrdata

LOOP_FILE = re.compile(r"^loopgain_r([01])_c(\d+)_v\.txt$")


class CurveError(ValueError):
    pass


def loop_gains(folder):
    """{(range, code): (frequency, |loop gain|)} of every case whose two Tian runs the loopgain bench left."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    curves = {}
    for path in sorted(folder.iterdir()):
        match = LOOP_FILE.match(path.name)
        if not match:
            continue
        current_run = path.with_name(path.name[:-len("_v.txt")] + "_i.txt")
        if not current_run.is_file():
            raise CurveError(f"{path} has no current run beside it ({current_run.name})")
        frequency, *runs = tian.read_runs(path, current_run)
        curves[int(match.group(1)), int(match.group(2))] = (frequency, np.abs(tian.loop_gain(*runs)))
    ranges = {rng for rng, _ in curves}
    if ranges != {0, 1}:
        raise CurveError(f"{folder}: loop-gain runs of ranges {sorted(ranges)}, where both were expected")
    return curves


def worst(peaks):
    """The key of the highest peak in {key: peak}; a peak that is not finite fails."""
    if not peaks:
        raise CurveError("no loop-gain peaks")
    for key, value in peaks.items():
        if not np.isfinite(value):
            raise CurveError(f"{key}: peak {value}")
    return max(peaks, key=lambda key: peaks[key])


def op_current(path):
    """|i| of the operating point that the startup bench writes before each transient."""
    return abs(wrdata.single(path))


def transient(path):
    """Time and |i| of a startup transient."""
    time, values = wrdata.waveform(path)
    return time, np.abs(values)


def sink_sweep(path):
    """Voltage and |i| of a sink sweep, checked for a rising voltage."""
    voltage, current = swing.read_sweep(path)
    if np.any(np.diff(voltage) <= 0):
        raise CurveError(f"{path}: the voltage does not rise from row to row")
    return voltage, current

