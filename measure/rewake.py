"""Re-wake time and overshoot of iout0 after en returns from a low pulse or a slow rise, timed from the
internal enable's last edge and judged against the en = 1 operating point of the same deck."""

import numpy as np

from measure import running, wrdata
from measure.netlist import Netlist
from measure.settle import BAND, FINAL, settle_time
from measure.wake import Point

# the complement of the internal enable, and the new buffer's true output where the circuit has it
COMPLEMENT = "xdut.enb"
BUFFERED = "xdut.enbuf"
# A case must run this long past its clock edge, so that a dead case fails rewake_us's 5 us.
LEAST_WINDOW = 5.5e-6


def enables(netlist):
    """(net, rising) of each internal enable the netlist has, the complement always and the buffer's output
    where it exists; a rising crossing of the one and a falling one of the other both mean en went high."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist(netlist)
    nets = {net for _, ports in netlist.instances.values() for net in ports.values()}
    nets |= {net for device in netlist.devices for net in device.nets}
    if COMPLEMENT not in nets:
        raise ValueError(f"no net {COMPLEMENT} in the netlist, so the internal enable can't be timed")
    return [(COMPLEMENT, False)] + ([(BUFFERED, True)] if BUFFERED in nets else [])


def crossings(time, values, level, rising):
    """Times at which the waveform crosses level in the given direction, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    below, above = values[:-1], values[1:]
    if rising:
        found = np.nonzero((below < level) & (above >= level))[0]
    else:
        found = np.nonzero((below > level) & (above <= level))[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def clock(time, signals, level, start, fallback):
    """The last edge of the internal enable after start: the latest of each signal's last crossing of
    level in its own direction (signals holds (values, rising) pairs). Where no signal crosses, the
    enable never moved and the clock starts at fallback, the pin's return edge."""
    edges = []
    for values, rising in signals:
        found = crossings(time, values, level, rising)
        found = found[found >= start]
        if len(found):
            edges.append(found[-1])
    return max(edges) if edges else fallback


def window(time, start, edge):
    """The run after the clock edge, which must be long enough to fail a dead case."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise from row to row")
    if not time[0] < start < edge < time[-1]:
        raise ValueError(f"en's fall at {start:g} s and the clock edge at {edge:g} s do not lie in that order "
                         f"within the run ({time[0]:g} to {time[-1]:g} s)")
    whole = time[-1] - edge
    if whole < LEAST_WINDOW:
        raise ValueError(f"the run ends {whole:.3g} s after the clock edge, short of {LEAST_WINDOW:g} s")
    return whole


def rewake(final, time, values, start, edge, off_at=None):
    """(seconds from edge until iout0 stays within 1 % of final, peak after edge over final in %, at least 0,
    why the case failed or None). The IP must run within 1 % of final at start, when en begins to fall, and,
    given off_at, be off then. A case that fails either, or ends more than 0.5 % from final, gives the whole
    run after the edge."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not np.isfinite(final) or final <= 0:
        raise ValueError(f"final value {final} A is not a current into the output")
    if len(time) != len(values):
        raise ValueError("the waveform needs one time for each value")
    whole = window(time, start, edge)

    peak = float(np.max(values[time >= edge]))
    overshoot = max(0.0, (peak / final - 1) * 100)
    before = values[time < start][-1]
    if abs(before - final) > BAND * final:
        return whole, overshoot, (f"iout0 is {before:.4g} A when en begins to fall, more than 1 % from "
                                  f"{final:.4g} A, so the case did not start from a settled running state")
    if off_at is not None:
        off = values[time <= off_at][-1]
        if abs(off) > BAND * final:
            return whole, overshoot, f"iout0 is {off:.3g} A before en rises, more than 1 % of {final:.4g} A, so the IP was not off"
    if abs(values[-1] - final) > FINAL * final:
        return whole, overshoot, f"iout0 ends at {values[-1]:.4g} A, more than {FINAL:.1%} from {final:.4g} A"
    return settle_time(final, time, values, edge), overshoot, None


def measure(op_file, wave_file, rng, temp, vdd, start, back, directions, off_at=None):
    """(re-wake time, overshoot or None, why it failed or None) of one case. The wave file holds iout0 and
    then the internal enables, one for each entry of directions (True for a true enable, False for its
    complement). start is en's fall at the pin and back its return; off_at, if given, when the IP must be
    off. An operating point that is not a running IP with the injectors off gives the whole run after the
    edge and no overshoot."""
    point = Point.read(op_file)
    (time, values), *signals = wrdata.vectors(wave_file, count=1 + len(directions))
    try:
        edge = clock(time, [(signal, up) for (_, signal), up in zip(signals, directions)], vdd / 2, start, back)
        whole = window(time, start, edge)
        try:
            running.check(point.iout, point.m1, point.injectors, rng, temp, f"{op_file} (kick at {point.kick:.3g} V)")
        except running.NotRunning as error:
            return whole, None, str(error)
        return rewake(point.iout, time, values, start, edge, off_at)
    except ValueError as error:
        raise ValueError(f"{wave_file}: {error}") from None
