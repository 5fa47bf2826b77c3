"""Wake time and overshoot of iout0 after en rises, against the en = 1 operating point of the same deck."""

import sys
from dataclasses import dataclass

import numpy as np

from measure import cli, running, wrdata
from measure.gm import check_log_file
from measure.settle import BAND, FINAL, settle_time


@dataclass
class Point:
    """The en = 1 operating point: iout0, M1's current, the injectors' current (A) and kick (V)."""
    iout: float
    m1: float
    injectors: float
    kick: float

    @classmethod
    def read(cls, path):
        values = []
        for _, column in wrdata.vectors(path, count=4):
            if len(column) != 1:
                raise wrdata.DataError(f"{path}: {len(column)} rows where an operating point has one")
            values.append(float(column[0]))
        return cls(*values)


def wake(final, time, values, edge):
    """(seconds from the edge until iout0 stays within 1 % of final, peak over final in %, at least 0). A run
    that ends more than 0.5 % from final never woke: it gives the whole time after the edge and no overshoot."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not np.isfinite(final) or final <= 0:
        raise ValueError(f"final value {final} A is not a current into the output")
    if len(time) < 2 or len(time) != len(values) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform needs rising times, one for each value")
    if not time[0] < edge < time[-1]:
        raise ValueError(f"the edge at {edge:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    # the IP must be off at the edge, and end at its operating point
    before = values[time <= edge][-1]
    if abs(before) > BAND * final:
        raise ValueError(f"iout0 carries {before:.3g} A at the edge, more than 1 % of {final:.3g} A, so it was not off")
    if abs(values[-1] - final) > FINAL * final:
        return time[-1] - edge, None

    peak = float(np.max(values[time >= edge]))
    return settle_time(final, time, values, edge), max(0.0, (peak / final - 1) * 100)


def measure(op_file, wave_file, edge, rng, temp):
    """(wake time, overshoot, why it failed or None) of one case. An operating point that is not a running IP
    with the injectors off gives the whole time after the edge, which fails the row, and no overshoot."""
    point = Point.read(op_file)
    time, values = wrdata.waveform(wave_file)
    if not len(time) or not time[0] < edge < time[-1]:
        raise ValueError(f"{wave_file}: the edge at {edge:g} s lies outside the run")
    try:
        running.check(point.iout, point.m1, point.injectors, rng, temp, f"{op_file} (kick at {point.kick:.3g} V)")
    except running.NotRunning as error:
        return time[-1] - edge, None, str(error)
    try:
        settle, overshoot = wake(point.iout, time, values, edge)
    except ValueError as error:
        raise ValueError(f"{wave_file}: {error}") from None
    if overshoot is None:
        return settle, None, f"{wave_file}: iout0 ends more than {FINAL:.1%} from the operating point's {point.iout:.4g} A"
    return settle, overshoot, None


def main(argv=None):
    parser = running.edge_parser("wake", "Print wake_us and wake_overshoot_pct for each operating point and transient.",
                                 "rising", "RANGE OPFILE WAVEFILE")
    args = parser.parse_args(argv)
    cases = running.groups(parser, args.files, 3)
    if args.log:
        check_log_file(args.log)

    results = [measure(op_file, wave_file, args.edge, rng, args.temp) for rng, op_file, wave_file in cases]
    for time, overshoot, failure in results:
        print(f"wake_us = {time * 1e6:.6g}")
        if failure:
            print(cli.quiet(f"wake: {failure}; wake_us is the whole run after the edge"), file=sys.stderr)
        else:
            print(f"wake_overshoot_pct = {overshoot:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("wake", main))
