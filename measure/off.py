"""Power-down currents of the IP's own supply and of each output, from a settled transient with en at 0."""

import argparse
import sys

import numpy as np

from measure import cli, wrdata
from measure.gm import check_log_file

OUTPUTS = 4
# A current has settled once its mean over the last window is within 2 % or 10 pA of its mean over the
# window before. Leakage of pA sets node voltages with time constants of a millisecond at tt, and an
# unsettled figure is left unprinted.
SETTLE_SHARE = 0.02
SETTLE_FLOOR = 10e-12


def window_mean(time, values, start, end):
    """Time-weighted mean from start to end, with the ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)) / (end - start))


def settled_mean(time, values, window, after, name):
    """Mean over the last window, once it agrees with the window before; both lie after `after`."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 2 or len(time) != len(values) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: the waveform needs rising times, one for each value")
    if not window > 0:
        raise ValueError(f"window {window}")
    end = time[-1]
    if end - 2 * window < max(after, time[0]):
        raise ValueError(f"{name}: the run ends at {end:g} s, too soon for two {window:g} s windows after {after:g} s")
    last = window_mean(time, values, end - window, end)
    before = window_mean(time, values, end - 2 * window, end - window)
    if abs(last - before) > max(SETTLE_SHARE * abs(last), SETTLE_FLOOR):
        raise ValueError(f"{name}: not settled, {before:.4g} A then {last:.4g} A over the last two {window:g} s windows")
    return last


def currents(path, window, after):
    """(vdd current, [output currents]) of one run, in A; the file holds the vdd current, then iout0 to iout3."""
    columns = wrdata.vectors(path, count=1 + OUTPUTS)
    names = ["vdd", *(f"iout{index}" for index in range(OUTPUTS))]
    means = [settled_mean(time, values, window, after, f"{path}: {name}") for (time, values), name in zip(columns, names)]
    return means[0], means[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.off",
                                     description="Print iq_off_na and iout_off_na of each run with en at 0.")
    parser.add_argument("--log", help="ngspice log of the same run, checked for failures")
    parser.add_argument("--after", type=float, required=True, help="end of the supply ramp, in s")
    parser.add_argument("--window", type=float, required=True, help="length of each averaging window, in s")
    parser.add_argument("files", nargs="+", metavar="WAVEFILE")
    args = parser.parse_args(argv)
    if args.log:
        check_log_file(args.log)

    results = [currents(path, args.window, args.after) for path in args.files]
    for supply, outputs in results:
        print(f"iq_off_na = {supply * 1e9:.6g}")
        for output in outputs:
            print(f"iout_off_na = {output * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("off", main))
