"""Quiescent current of the IP's own supply, once iout0 has reached its operating point."""

import sys

import numpy as np

from measure import cli, wrdata
from measure.gm import check_log_file
from measure.off import window_mean
from measure.settle import FINAL


def mean_current(time, current, window):
    """Time-weighted mean of the source current over the last WINDOW seconds, in A drawn from the supply.
    ngspice counts a source's current into its positive node, so a supply that delivers reads negative."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 2 or len(time) != len(current) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform needs rising times, one for each value")
    if not window > 0:
        raise ValueError(f"window {window}")
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"the run lasts {time[-1] - time[0]:g} s, less than the {window:g} s window")
    return -window_mean(time, current, start, time[-1])


def settled(final, last):
    if not np.isfinite(final) or final == 0:
        raise ValueError(f"operating point {final} of iout0")
    return abs(last - final) <= FINAL * abs(final)


def groups(argv):
    """[--log LOG] then --name NAME [--window S] OPFILE IOUTWAVE IDDWAVE, repeated."""
    result, current = [], None
    words = list(argv)
    while words:
        word = words.pop(0)
        if word == "--log" and current is None:
            if not words:
                raise ValueError("--log needs a file")
            check_log_file(words.pop(0), "the iq log")
        elif word == "--name":
            if not words:
                raise ValueError("--name needs a figure name")
            current = {"name": words.pop(0), "window": 10e-6, "files": []}
            result.append(current)
        elif current is None:
            raise ValueError(f"{word}: each group starts with --name")
        elif word == "--window":
            if not words:
                raise ValueError("--window needs a time in s")
            current["window"] = float(words.pop(0))
        elif word.startswith("--"):
            raise ValueError(f"unknown option {word}")
        else:
            current["files"].append(word)
    if not result:
        raise ValueError("usage: python3 -m measure.iq --name NAME [--window S] OPFILE IOUTWAVE IDDWAVE [--name ...]")
    for group in result:
        if len(group["files"]) != 3:
            raise ValueError(f"{group['name']}: needs OPFILE IOUTWAVE IDDWAVE, got {len(group['files'])} files")
    return result


def main(argv=None):
    lines, unsettled = [], 0
    for group in groups(sys.argv[1:] if argv is None else argv):
        op_file, iout_file, idd_file = group["files"]
        final = wrdata.single(op_file)
        _, iout = wrdata.waveform(iout_file)
        time, idd = wrdata.waveform(idd_file)
        if not settled(final, iout[-1]):
            # Left unprinted, so that the row fails as unmeasured, and the exit status says so.
            print(cli.quiet(f"{group['name']}: not printed, iout0 ends at {iout[-1]:.4g} "
                            f"against {final:.4g} at its operating point"), file=sys.stderr)
            unsettled += 1
            continue
        lines.append(f"{group['name']} = {mean_current(time, idd, group['window']) * 1e6:.6g}")
    for line in lines:
        print(line)
    return 1 if unsettled else 0


if __name__ == "__main__":
    sys.exit(cli.run("iq", main))
