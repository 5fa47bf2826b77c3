"""Sleep time after en falls: until every output is below 1 % of its on-current, read just before the edge."""

import sys

import numpy as np

from measure import cli, running, wrdata
from measure.gm import check_log_file
from measure.settle import BAND, FINAL

OUTPUTS = 4
# the on-current is the mean over this long before the edge
WINDOW = 1e-6


def before(time, edge, window=WINDOW):
    """Mask of the points in the window before the edge."""
    time = np.asarray(time, float)
    if not time[0] <= edge - window or not edge < time[-1]:
        raise ValueError(f"the {window:g} s before the edge at {edge:g} s lie outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= edge - window) & (time <= edge)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points in the {window:g} s before the edge")
    return inside


def on_currents(time, outputs, edge, window=WINDOW):
    """Each output's mean over the window before the edge; every output must hold within 0.5 % of its mean there."""
    time, outputs = np.asarray(time, float), np.atleast_2d(np.asarray(outputs, float))
    if len(time) < 2 or outputs.shape[1] != len(time) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveforms need rising times, one for each value")
    inside = before(time, edge, window)
    means = []
    for index, row in enumerate(outputs):
        mean = float(np.mean(row[inside]))
        if np.max(np.abs(row[inside] - mean)) > FINAL * abs(mean):
            raise ValueError(f"iout{index} moves more than {FINAL:.1%} about {mean:.4g} A in the {window:g} s before "
                             "the edge, so it has not settled")
        means.append(mean)
    return np.array(means)


def sleep(time, outputs, edge, on):
    """Seconds from the edge until every output stays below 1 % of its on-current, or the whole time after
    the edge when one is still above it as the run ends."""
    time, outputs, on = np.asarray(time, float), np.atleast_2d(np.asarray(outputs, float)), np.asarray(on, float)
    if len(time) < 2 or outputs.shape[1] != len(time) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveforms need rising times, one for each value")
    if len(on) != len(outputs) or not np.all(np.isfinite(on)) or np.any(on <= 0):
        raise ValueError(f"on-currents {on} are not one positive current for each output")
    if not time[0] <= edge < time[-1]:
        raise ValueError(f"the edge at {edge:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    band = BAND * on
    above = (outputs > band[:, None]) & (time >= edge)
    late = np.nonzero(above.any(axis=0))[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    if last == len(time) - 1:
        # still on when the run ends: the whole time after the edge, which fails the row
        return time[-1] - edge

    # the latest crossing into the band over the step after the last point above it
    crossings = []
    for index in np.nonzero(above[:, last])[0]:
        start, end = outputs[index, last], outputs[index, last + 1]
        crossings.append(time[last] + (band[index] - start) / (end - start) * (time[last + 1] - time[last]))
    return max(crossings) - edge


def measure(wave_file, edge, rng, temp):
    """(sleep time, why it failed or None) of one case. The file holds iout0 to iout3, M1's current, the
    injectors' current and kick. Outputs that are not a running IP's before the edge give the whole time
    after the edge, which fails the row."""
    columns = wrdata.vectors(wave_file, count=OUTPUTS + 3)
    time = columns[0][0]
    if any(len(scale) != len(time) or np.any(scale != time) for scale, _ in columns):
        raise wrdata.DataError(f"{wave_file}: the vectors do not share one time scale")
    values = np.array([value for _, value in columns])
    try:
        # running first, so that a dead IP says so rather than that its leakage moves
        inside = before(time, edge)
        m1, injectors = (float(np.mean(values[row][inside])) for row in (OUTPUTS, OUTPUTS + 1))
        kick = float(np.interp(edge, time, values[OUTPUTS + 2]))
        try:
            for index in range(OUTPUTS):
                running.check(float(np.mean(values[index][inside])), m1, injectors, rng, temp,
                              f"iout{index} before the edge (kick at {kick:.3g} V)")
        except running.NotRunning as error:
            return time[-1] - edge, f"{wave_file}: {error}"
        return sleep(time, values[:OUTPUTS], edge, on_currents(time, values[:OUTPUTS], edge)), None
    except (ValueError, RuntimeError) as error:
        raise ValueError(f"{wave_file}: {error}") from None


def main(argv=None):
    parser = running.edge_parser("sleep", "Print sleep_us for each transient.", "falling", "RANGE WAVEFILE")
    args = parser.parse_args(argv)
    cases = running.groups(parser, args.files, 2)
    if args.log:
        check_log_file(args.log)

    results = [measure(wave_file, args.edge, rng, args.temp) for rng, wave_file in cases]
    for time, failure in results:
        print(f"sleep_us = {time * 1e6:.6g}")
        if failure:
            print(cli.quiet(f"sleep: {failure}; sleep_us is the whole run after the edge"), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("sleep", main))
