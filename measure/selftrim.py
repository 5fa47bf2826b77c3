"""Self-trim figures of a clocked transient: the search time, the codes on the pins, gm against target and idle current."""

import numpy as np

# a logic level must sit within this share of the supply from its rail
LEVEL = 0.1
BAND = 0.01


class SelftrimError(ValueError):
    pass


def _waveform(time, *columns):
    time = np.asarray(time, float)
    columns = [np.asarray(column, float) for column in columns]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SelftrimError("the waveform needs at least two points at rising times")
    for column in columns:
        if column.shape != time.shape:
            raise SelftrimError("every signal needs one value for each time")
        if not np.all(np.isfinite(column)):
            raise SelftrimError("a signal holds a value that is not finite")
    return time, columns


def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards, interpolated between points."""
    time, (values,) = _waveform(time, values)
    above = values > threshold
    where = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - values[where]) / (values[where + 1] - values[where])
    return time[where] + share * (time[where + 1] - time[where])


def level(value, vdd, name="a pin"):
    """0 or 1 of a logic level, which must lie within 10 % of the supply from a rail."""
    if not np.isfinite(value) or vdd <= 0:
        raise SelftrimError(f"{name}: {value} V against a {vdd} V supply is no level")
    if abs(value) <= LEVEL * vdd:
        return 0
    if abs(value - vdd) <= LEVEL * vdd:
        return 1
    raise SelftrimError(f"{name}: {value:.3g} V is neither low nor high on a {vdd:g} V supply")


def code(levels, vdd):
    """The code on pins code0 to code4, given their voltages in that order."""
    levels = list(levels)
    if len(levels) != 5:
        raise SelftrimError(f"{len(levels)} code pins where there are 5")
    return sum(level(value, vdd, f"code{bit}") << bit for bit, value in enumerate(levels))


def at(time, values, moment):
    """The value of a waveform at a moment inside the run, interpolated."""
    time, (values,) = _waveform(time, values)
    if not time[0] <= moment <= time[-1]:
        raise SelftrimError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, values))


def search_time(time, enbuf, done, iout, final, vdd, window):
    """Seconds from enbuf's last rising edge to done's first rising edge after it. A done that never comes
    within the window, or an iout that is not within 1 % of final when it does, gives the whole run after
    the edge, which must outlast the window, so that such a search reads beyond it."""
    time, (enbuf, done, iout) = _waveform(time, enbuf, done, iout)
    if not np.isfinite(final) or final <= 0:
        raise SelftrimError(f"final value {final} A is not a current into the output")
    starts = rising_edges(time, enbuf, 0.5 * vdd)
    if not len(starts):
        raise SelftrimError("enbuf never rises")
    start = starts[-1]
    whole = float(time[-1] - start)
    if not whole > window:
        raise SelftrimError(f"the run ends {whole:g} s after enbuf's edge, inside the {window:g} s window")
    if level(done[time <= start][-1], vdd, "done at enbuf's edge"):
        raise SelftrimError("done is high at enbuf's rising edge")
    ends = rising_edges(time, done, 0.5 * vdd)
    ends = ends[ends > start]
    if not len(ends) or ends[0] - start > window:
        return whole
    if abs(at(time, iout, ends[0]) - final) > BAND * final:
        return whole
    return float(ends[0] - start)


def mean(time, values, start, end):
    """Time average of a waveform between two moments inside the run."""
    time, (values,) = _waveform(time, values)
    if not time[0] <= start < end <= time[-1]:
        raise SelftrimError(f"window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (end - start))


def error_pct(gm, target):
    """Signed error of gm against its target, in %."""
    if not (np.isfinite(gm) and np.isfinite(target)) or target <= 0 or gm <= 0:
        raise SelftrimError(f"gm {gm} S against a target of {target} S gives no error")
    return (gm / target - 1) * 100


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise SelftrimError(f"no worst among {values}")
    return max(values, key=abs)
